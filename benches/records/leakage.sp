* umbcsa whole channel at a detector leakage of leak_na, 100 fC
* ------------------------------------------------------------------
* leakage.sp  conversion gain and held baseline against leakage
* ------------------------------------------------------------------
* The events are those of the channel bench. The leakage source of the
* shared bench is set to leak_na before the transient.

.include ../inc/channel_bench.inc
.include ../inc/start_slots.inc
.param q0 = 100 q3 = 100 trig1 = 1 trig3 = 1
.csparam leakage = {leak_na * 1n}

.control
set num_threads=1
alter ileak dc = $&leakage
let t0 = 2.351u
let tend = 9u
let tclk = 100n
let latency = 0
stop when time = 9.5u
tran 5n 54u
meas tran level find v(vdd) at = 1u
meas tran input_v avg v(in) from = 1.5u to = 2.3u
.include ../inc/hold_count.inc
resume

let event = 1
.include ../inc/held_value.inc
let held_baseline = held
let event = 2
.include ../inc/held_value.inc
let gain = (held - held_baseline) * 1e3 / 100
let peak_after = (tpeak - t0) * 1e6
let baseline = held_baseline * 1e3
let leakage_na = leakage * 1e9
echo leakage_na = $&leakage_na
echo gain_mv_fc = $&gain
echo peak_after_us = $&peak_after
echo held_baseline_mv = $&baseline
.endc
.end
