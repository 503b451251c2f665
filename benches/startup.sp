umbcsa bias cell start-up
* ------------------------------------------------------------------
* startup.sp  bias cell start-up after ramp and release
* ------------------------------------------------------------------

.param t_ramp    = 100u
.param t_release = 20u
.param t_stop    = 260u
.csparam t_ramp    = {t_ramp}
.csparam t_release = {t_release}
.csparam t_stop    = {t_stop}

* Gear integration, because trapezoidal ringing in the ammeter currents
* of the source-held iped node alternates by 0.4 uA from step to step.
.option method=gear

* ------------------------------------------------------------------
* Case 1: supply ramp
* ------------------------------------------------------------------

vramp  vdd_ramp_src 0 pwl(0 0 1u 0 {1u + t_ramp} {vdd})
rramp  vdd_ramp_src vdd_ramp 1
xramp  vdd_ramp 0 csa_n1 csa_p1 otan1 otap1 sh1 inj1 ped1 dac1 pedsink1 bias

* sourced pins
vcsa_n1  csa_n1  load_csa_n1  0
xlcsa_n1 load_csa_n1 load_csa_n1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
votan1   otan1   load_otan1   0
xlotan1  load_otan1 load_otan1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vinj1    inj1    load_inj1    0
xlinj1   load_inj1 load_inj1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* sunk pins
vcsa_p1  load_csa_p1 csa_p1   0
xlcsa_p1 load_csa_p1 load_csa_p1 vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
votap1   load_otap1  otap1    0
xlotap1  load_otap1 load_otap1 vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vsh1     load_sh1    sh1      0
xlsh1    load_sh1 load_sh1 vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* The pedestal lines end on nodes that the same supply sets in the
* channel, so they follow the ramp here to keep the drain junctions off.
vped1    ped1 ped_node1 0
eped1    ped_node1 0 vdd_ramp 0 {1.3/vdd}
edac1    dac1 0 vdd_ramp 0 {0.4/vdd}
vpedsink1 pedsink1 vdd_ramp 0

* ------------------------------------------------------------------
* Case 2: release from the zero-current state at full supply
* ------------------------------------------------------------------

vhold  vdd_hold_src 0 {vdd}
rhold  vdd_hold_src vdd_hold 1
xhold  vdd_hold 0 csa_n2 csa_p2 otan2 otap2 sh2 inj2 ped2 dac2 pedsink2 bias

* sourced pins
vcsa_n2  csa_n2  load_csa_n2  0
xlcsa_n2 load_csa_n2 load_csa_n2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
votan2   otan2   load_otan2   0
xlotan2  load_otan2 load_otan2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vinj2    inj2    load_inj2    0
xlinj2   load_inj2 load_inj2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* sunk pins
vcsa_p2  load_csa_p2 csa_p2   0
xlcsa_p2 load_csa_p2 load_csa_p2 vdd_hold vdd_hold sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
votap2   load_otap2  otap2    0
xlotap2  load_otap2 load_otap2 vdd_hold vdd_hold sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vsh2     load_sh2    sh2      0
xlsh2    load_sh2 load_sh2 vdd_hold vdd_hold sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

vped2    ped2 ped_node2 0
eped2    ped_node2 0 vdd_hold 0 {1.3/vdd}
edac2    dac2 0 vdd_hold 0 {0.4/vdd}
vpedsink2 pedsink2 vdd_hold 0

* Bench-only clamps tie the core gates to their off rails (pbias to
* vdd, nbias to vss) until t_release, which is the zero-current state.
* Kit devices are used because an ideal switch opening on these nodes
* stalls the time step.
vclamp_n clamp_n 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 100n} 0)
vclamp_p clamp_p 0 pwl(0 0 {t_release} 0 {t_release + 100n} {vdd})
xclamp_n xhold.nbias clamp_n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_p xhold.pbias clamp_p vdd_hold vdd_hold sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------
* Run and settle times
* ------------------------------------------------------------------

.control
set num_threads=1
save i(vped1) i(vped2)
tran 50n $&t_stop 0 100n

* Each case settles at the last sample outside 5 % of the final iped
* current. A core that never starts leaves iped near zero, so its
* settle time is the whole window after the ramp or the release.
let t_end      = 1u + t_ramp
let t_rel      = t_release
let window_ram = t_stop - t_end
let window_rel = t_stop - t_rel
let started    = 0.1u

let i_ramp     = i(vped1)
let i_hold     = i(vped2)
let n_last     = length(time) - 1
let final_ramp = i_ramp[n_last]
let final_hold = i_hold[n_last]

let out_ramp   = abs(i_ramp - final_ramp) gt (0.05 * abs(final_ramp))
let out_hold   = abs(i_hold - final_hold) gt (0.05 * abs(final_hold))
let last_ramp  = vecmax(out_ramp * time)
let last_hold  = vecmax(out_hold * time)

let settle_ramp = (last_ramp - t_end) * 1e6
let settle_hold = (last_hold - t_rel) * 1e6
if settle_ramp < 0
  let settle_ramp = 0
end
if settle_hold < 0
  let settle_hold = 0
end
if final_ramp < started
  let settle_ramp = window_ram * 1e6
end
if final_hold < started
  let settle_hold = window_rel * 1e6
end

* A run cut short by the simulator counts as never settled.
if time[n_last] < (t_stop - 1u)
  let settle_ramp = window_ram * 1e6
  let settle_hold = window_rel * 1e6
end

let settle = settle_ramp
if settle_hold > settle_ramp
  let settle = settle_hold
end

echo "ramp case: iped $&final_ramp A, settled $&settle_ramp us after the ramp"
echo "release case: iped $&final_hold A, settled $&settle_hold us after release"
echo "settle_us = $&settle"
.endc

.end
