* umbcsa hold-node settling after a tau code change and after power-up at a code
* ------------------------------------------------------------------
* trim_change.sp  out settling after a tau code change and power-up
* ------------------------------------------------------------------
* Both supplies ramp from 0 V in 100 us, and the code bits rise with
* vdd, as a register on vdd would drive them. The first run powers up
* at tau_code and switches every bit to 1 (code 7) at 6 ms, and
* the second powers up at code 7. Power-up times count from the end of
* the ramp. The 0.2 us step cap sets the resolution of the times; with a
* 2 us cap the first run stopped on a too-small step at the end of the
* ramp at ff_hot (Benches, design notes, section 2).
* Gear integration, as in the powerup bench, because the trapezoidal
* rule stops on a replica stack node while the bias rises.

.include ../../spice/channel.spice

.param tau_code = 0

* supplies
vsupply    vdd    0 pwl(0 0 1u 0 101u {vdd})
vsupply_in vdd_in 0 pwl(0 0 1u 0 101u {vdd_in})

* detector on vdd_in: 100 pF and 2 nA of leakage into the input
cdetector  in vdd_in 100p
ileak      vdd_in in dc 2n

* tau_trim[2:0] at tau_code, then 7 from 6 ms
vtau2 tau2 0 pwl(0 0 1u 0 101u {vdd * floor(tau_code / 4)}
+                6m {vdd * floor(tau_code / 4)} 6.000002m {vdd})
vtau1 tau1 0 pwl(0 0 1u 0 101u {vdd * (floor(tau_code / 2) - 2 * floor(tau_code / 4))}
+                6m {vdd * (floor(tau_code / 2) - 2 * floor(tau_code / 4))} 6.000002m {vdd})
vtau0 tau0 0 pwl(0 0 1u 0 101u {vdd * (tau_code - 2 * floor(tau_code / 2))}
+                6m {vdd * (tau_code - 2 * floor(tau_code / 2))} 6.000002m {vdd})

* ped_trim[5:0] at the untrimmed 32
vped5 ped5 0 pwl(0 0 1u 0 101u {vdd})
vped4 ped4 0 0
vped3 ped3 0 0
vped2 ped2 0 0
vped1 ped1 0 0
vped0 ped0 0 0

xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front

* next stages as the load, in track mode
xhold  shaper_out out 0 ibp_sh vdd 0 sample_hold
cload  out 0 2p
xinj   in vtest 0 ibn_inj vdd 0 injection
vtest  vtest_source 0 0.5
rtest  vtest_source vtest 50
.option sparse method=gear

.control
set num_threads=1

* power-up at code 0, then the change to code 7
save v(out)
tran 1u 8m 0 0.2u uic
meas tran code0_v find v(out) at = 5.99m
let last = length(time) - 1
let held = v(out)
let final_v = held[last]
let before = time lt 6m
let after = time gt 6m
* last sample outside 1 mV of the level that each part of the run ends at
let away0 = (abs(held - code0_v) gt 1m) * before
let away7 = (abs(held - final_v) gt 1m) * after
let powerup0_us = (vecmax(away0 * time) - 101u) * 1e6
let settle_us = (vecmax(away7 * time) - 6m) * 1e6

* Settling is read against the level at the end of each part, so a node
* still moving in its last part would read as settled. Such a run is void.
if powerup0_us > 3899 or settle_us > 1000
  echo Error: out is still settling near the end of a part of the first run
  quit 1
end
if settle_us < 0
  let settle_us = 0
end
let change_mv = (final_v - code0_v) * 1e3
echo powerup_code0_us = $&powerup0_us
echo code7_v = $&final_v
echo change_mv = $&change_mv
echo settle_us = $&settle_us

* power-up at code 7
alterparam tau_code = 7
reset
save v(out)
tran 1u 6m 0 0.2u uic
let last = length(time) - 1
let held = v(out)
let final_v = held[last]
let away = abs(held - final_v) gt 1m
let powerup7_us = (vecmax(away * time) - 101u) * 1e6
if powerup7_us > 3899
  echo Error: out is still settling in the last 2 ms of the second run
  quit 1
end
echo powerup_code7_us = $&powerup7_us
echo powerup_code7_v = $&final_v
.endc
.end
