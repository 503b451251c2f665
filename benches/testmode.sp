* umbcsa test mode against an external charge of Cinj times the step
* ------------------------------------------------------------------
* testmode.sp  test-mode error at a nominal 100 fC
* ------------------------------------------------------------------
* A second injection cell, its input held at the CSA input level,
* measures Cinj from the input current while a 0.1 V ramp on its own
* test voltage moves the plate. Event 0 tracks 100 fC, event 1 holds
* the baseline, event 2 an external Cinj times the step and event 5 the
* test pulse. The external charge comes 30 us and the test 45 us after
* the charge before it, where the CSA output has recovered.
* The test comes last because the plate's ramp after a test disturbs
* the input for 28 us, and the sequencer serves no test within 30 us
* of a normal release.

.include inc/channel_bench.inc
.include inc/start_slots.inc
.param q0 = 100 trig1 = 1 trig2 = 1 test5 = 1

* Cinj measurement
xinjm   inm vtestm injm_on ibn_m vdd 0 injection
iinjm   vdd ibn_m 1u
xbufm   vdd 0 0 vdd vdd injm_on sky130_fd_sc_hd__buf_2
vinm    inm 0 0.9
vtestm  vtestm 0 pwl(0 0.5 1u 0.5 2u 0.6)

.control
set num_threads=1
let t0 = 2.351u
let tend = 9u
let tclk = 100n
let latency = 0
stop when time = 9.5u
* A 20 ns step cap in place of the default 5 ns (the print step): at tt the
* hold count stayed 30, error_pct moved from 0.0195 to 0.0255 % and
* the run took 45 % less time (Benches, design notes).
tran 5n 84u 0 20n
meas tran level find v(vdd) at = 1u
meas tran iramp avg i(vinm) from = 1.2u to = 1.8u
let cinj = abs(iramp) * 1u / 0.1
meas tran plate find v(xch.xinj.plate) at = 9u
meas tran vtest_level find v(vtest) at = 9u
let step = vtest_level - plate
let amplitude = cinj * step / 10n
alter @iq2[pulse] = [ 0 $&amplitude 32.351u 1n 1n 9n 1 ]
.include inc/hold_count.inc
resume

let event = 1
.include inc/held_value.inc
let held_baseline = held
let event = 2
.include inc/held_value.inc
let held_external = held
let event = 3
.include inc/held_value.inc
let error = abs(held - held_external) / abs(held_external - held_baseline) * 100
let cinj_ff = cinj * 1e15
let charge_fc = cinj * step * 1e15
echo error_pct = $&error
echo cinj_ff = $&cinj_ff
echo external_fc = $&charge_fc
.endc
.end
