* umbcsa baseline at the held output, no charge, one mismatch sample
* ------------------------------------------------------------------
* baseline.sp  held output with no charge
* ------------------------------------------------------------------
* Event 1 holds at count 30, near the peak at typical; with no charge
* the hold instant barely matters.

.include inc/channel_bench.inc
.include inc/start_slots.inc
.param trig1 = 1

.control
set num_threads=1
stop when time = 9.5u
tran 5n 24u
meas tran level find v(vdd) at = 1u
let count = 30
.include inc/hold_bits.inc
resume

let event = 1
.include inc/held_value.inc
let held_mv = held * 1e3
echo held_mv = $&held_mv
.endc
.end
