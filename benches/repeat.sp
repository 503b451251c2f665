* umbcsa kept test requests, vtest 1.5 V (300 fC)
* ------------------------------------------------------------------
* repeat.sp  tests kept during a normal pulse and during the guard
* ------------------------------------------------------------------
* Event 0 (trig, no charge) holds the baseline. Event 1 (trig) holds
* an external 300 fC, and test_en rises during it and stays high, so
* test A waits for the release and the settle time. test_en falls after
* test A and rises again inside the guard, so test B waits for the
* guard. A reads the tail of the real pulse if the settle time is too
* short, and B a short step if the plate has not returned to vss.

.include inc/channel_bench.inc
.param q1 = 300 vtest_v = 1.5

vtrig   trig_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 11.06u {vdd} 11.062u 0
+ 17.06u 0 17.062u {vdd} 26.06u {vdd} 26.062u 0)
rtrig   trig_source trig 50
vtesten test_source 0 pwl(0 0 19.06u 0 19.062u {vdd} 70.06u {vdd} 70.062u 0
+ 72.06u 0 72.062u {vdd} 280.06u {vdd} 280.062u 0)
rtesten test_source test_en 50

.control
set num_threads=1
stop when time = 1u
* A 50 ns step cap: the clock's edges bound the step in any case, and at
* tt every figure but error_pct (0.1120 to 0.1125 %) was the same to the
* printed digits as with 20 ns, in 14 % less time (Benches, design notes).
tran 5n 277u 0 50n
meas tran level find v(vdd) at = 0.9u
let count = 32
.include inc/hold_bits.inc
resume

let event = 1
.include inc/held_value.inc
let held_baseline = held
let event = 3
.include inc/held_value.inc
let held_after_pulse = held
let hold_after_pulse = thold
let event = 4
.include inc/held_value.inc
let error = abs(held_after_pulse - held) / abs(held - held_baseline) * 100
let spacing = (thold - hold_after_pulse) * 1e6

* plate ramp after test A, to 1 % of the 1.5 V step above the level where
* the plate rests, which the switch leakage lifts by a few mV when hot
meas tran plate_rest avg v(xch.xinj.plate) from = 1.5u to = 2u
let level_end = plate_rest + 0.015
meas tran release when v(hold) = 0.8 fall = 3
meas tran ramp_end when v(xch.xinj.plate) = $&level_end fall = 1 from = $&release
let ramp = (ramp_end - release) * 1e6

* The ramp current does not depend on where the plate started, so its
* last 0.5 V take as long as the return from a 0.5 V (100 fC) test.
let level_mid = plate_rest + 0.5
let level_low = plate_rest + 0.005
meas tran ramp_mid when v(xch.xinj.plate) = $&level_mid fall = 1 from = $&release
meas tran ramp_low_end when v(xch.xinj.plate) = $&level_low fall = 1 from = $&release
let ramp_short = (ramp_low_end - ramp_mid) * 1e6
let plate_rest_mv = plate_rest * 1e3
echo plate_rest_mv = $&plate_rest_mv

* CSA output lift while the returning charge flows through Mf
meas tran csa_rest avg v(xch.xfront.csa_out) from = 1.5u to = 2u
meas tran csa_top max v(xch.xfront.csa_out) from = $&release to = $&ramp_end
let lift = (csa_top - csa_rest) * 1e3
echo error_pct = $&error
echo test_spacing_us = $&spacing
echo ramp_us = $&ramp
echo ramp_500mv_us = $&ramp_short
echo csa_lift_mv = $&lift
.endc
.end
