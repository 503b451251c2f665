* umbcsa bias cell alone, start-up of every output
* ------------------------------------------------------------------
* bias.sp  settle time of the bias outputs after ramp and release
* ------------------------------------------------------------------
* Two copies of the cell, as in the channel's start-up bench: one sees
* a 100 us supply ramp, the other is released at 20 us from the
* zero-current state at full supply. Each output drives a kit diode,
* or a source that follows the supply where the channel holds that
* pin. A case settles at the last sample outside 1 % of the final
* current of any output.

.param t_ramp    = 100u
.param t_release = 20u
.param t_stop    = 260u
.csparam t_ramp    = {t_ramp}
.csparam t_release = {t_release}
.csparam t_stop    = {t_stop}

* Gear integration, because trapezoidal ringing in the ammeter currents
* of the source-held iped node alternates from step to step.
.option method=gear

* ------------------------------------------------------------------
* Case 1: supply ramp
* ------------------------------------------------------------------

vramp vdd_ramp_src 0 pwl(0 0 1u 0 {1u + t_ramp} {vdd})
rramp vdd_ramp_src vdd_ramp 1
xramp vdd_ramp 0 csa_n1 csa_p1 otan1 otap1 sh1 inj1 ped1 dac1 pedsink1 bias

* sourced pins
vcsa_n1  csa_n1 load_csa_n1 0
xlcsa_n1 load_csa_n1 load_csa_n1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
votan1   otan1 load_otan1 0
xlotan1  load_otan1 load_otan1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vinj1    inj1 load_inj1 0
xlinj1   load_inj1 load_inj1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* sunk pins
vcsa_p1  load_csa_p1 csa_p1 0
xlcsa_p1 load_csa_p1 load_csa_p1 vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
votap1   load_otap1 otap1 0
xlotap1  load_otap1 load_otap1 vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vsh1     load_sh1 sh1 0
xlsh1    load_sh1 load_sh1 vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* The pedestal lines end on nodes that the supply sets in the channel,
* so they follow the ramp here.
vped1     ped1 ped_node1 0
eped1     ped_node1 0 vdd_ramp 0 {1.3/vdd}
vdac1     dac1 dac_node1 0
edac1     dac_node1 0 vdd_ramp 0 {0.4/vdd}
vpedsink1 pedsink1 vdd_ramp 0

* ------------------------------------------------------------------
* Case 2: release from the zero-current state at full supply
* ------------------------------------------------------------------

vhold vdd_hold_src 0 {vdd}
rhold vdd_hold_src vdd_hold 1
xhold vdd_hold 0 csa_n2 csa_p2 otan2 otap2 sh2 inj2 ped2 dac2 pedsink2 bias

vcsa_n2  csa_n2 load_csa_n2 0
xlcsa_n2 load_csa_n2 load_csa_n2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
votan2   otan2 load_otan2 0
xlotan2  load_otan2 load_otan2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vinj2    inj2 load_inj2 0
xlinj2   load_inj2 load_inj2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vcsa_p2  load_csa_p2 csa_p2 0
xlcsa_p2 load_csa_p2 load_csa_p2 vdd_hold vdd_hold sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
votap2   load_otap2 otap2 0
xlotap2  load_otap2 load_otap2 vdd_hold vdd_hold sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vsh2     load_sh2 sh2 0
xlsh2    load_sh2 load_sh2 vdd_hold vdd_hold sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vped2     ped2 ped_node2 0
eped2     ped_node2 0 vdd_hold 0 {1.3/vdd}
vdac2     dac2 dac_node2 0
edac2     dac_node2 0 vdd_hold 0 {0.4/vdd}
vpedsink2 pedsink2 vdd_hold 0

* Bench-only clamps hold pbias at vdd and nbias at vss until the
* release. Kit devices are used because an ideal switch opening on
* these nodes stalls the time step.
vclamp_n clamp_n 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 100n} 0)
vclamp_p clamp_p 0 pwl(0 0 {t_release} 0 {t_release + 100n} {vdd})
xclamp_n xhold.nbias clamp_n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_p xhold.pbias clamp_p vdd_hold vdd_hold sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------
* Run and settle times
* ------------------------------------------------------------------

.control
set num_threads=1
save i(vcsa_n1) i(votan1) i(vinj1) i(vcsa_p1) i(votap1) i(vsh1) i(vped1) i(vdac1) i(vpedsink1)
save i(vcsa_n2) i(votan2) i(vinj2) i(vcsa_p2) i(votap2) i(vsh2) i(vped2) i(vdac2) i(vpedsink2)
tran 50n $&t_stop 0 100n

let n_last = length(time) - 1

* each output of a case, from the end of the ramp or the release; an
* output that stays near zero never started
let settle_ramp = 0
let t_from = 1u + t_ramp
foreach out vcsa_n1 votan1 vinj1 vcsa_p1 votap1 vsh1 vped1 vdac1 vpedsink1
  let current = i($out)
  let final   = current[n_last]
  let last    = vecmax((abs(current - final) gt (0.01 * abs(final))) * time)
  let wait    = (last - t_from) * 1e6
  if abs(final) < 1n
    let wait = (t_stop - t_from) * 1e6
  end
  if wait > settle_ramp
    let settle_ramp = wait
  end
end

let settle_release = 0
let t_from = t_release
foreach out vcsa_n2 votan2 vinj2 vcsa_p2 votap2 vsh2 vped2 vdac2 vpedsink2
  let current = i($out)
  let final   = current[n_last]
  let last    = vecmax((abs(current - final) gt (0.01 * abs(final))) * time)
  let wait    = (last - t_from) * 1e6
  if abs(final) < 1n
    let wait = (t_stop - t_from) * 1e6
  end
  if wait > settle_release
    let settle_release = wait
  end
end

let settle = max(settle_ramp, settle_release)

* A run cut short by the simulator counts as never settled.
if time[n_last] < (t_stop - 1u)
  let settle = t_stop * 1e6
end

let iped_ua    = abs(i(vped1)[n_last]) * 1e6
let ibn_csa_ua = abs(i(vcsa_n1)[n_last]) * 1e6
let ibp_csa_ua = abs(i(vcsa_p1)[n_last]) * 1e6
echo iped_ua = $&iped_ua
echo ibn_csa_ua = $&ibn_csa_ua
echo ibp_csa_ua = $&ibp_csa_ua
echo settle_ramp_us = $&settle_ramp
echo settle_release_us = $&settle_release
echo settle_us = $&settle
.endc
.end
