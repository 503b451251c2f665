* umbcsa two 100 fC pulses 15 us apart, held amplitudes
* ------------------------------------------------------------------
* pair.sp  held amplitude of a pulse that follows another by 15 us
* ------------------------------------------------------------------
* Event 0 tracks 100 fC to find the peak, event 1 holds the baseline
* and events 2 and 3 hold 100 fC each, 15 us apart. A CSA whose gain
* follows its output level, or a pole-zero tail, holds the second one
* higher or lower than the first.

.include inc/channel_bench.inc
.include inc/start_slots.inc
.param q0 = 100 q2 = 100 q3 = 100 trig1 = 1 trig2 = 1 trig3 = 1

.control
set num_threads=1
let t0 = 2.351u
let tend = 9u
let tclk = 100n
let latency = 0
stop when time = 9.5u
tran 5n 54u
meas tran level find v(vdd) at = 1u
.include inc/hold_count.inc
resume

let event = 1
.include inc/held_value.inc
let held_baseline = held
let event = 2
.include inc/held_value.inc
let first = held - held_baseline
let event = 3
.include inc/held_value.inc
let second = held - held_baseline
let error = abs(second - first) / abs(first) * 100
let first_mv = first * 1e3
let second_mv = second * 1e3
echo first_mv = $&first_mv
echo second_mv = $&second_mv
echo error_pct = $&error
.endc
.end
