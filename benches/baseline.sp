* umbcsa baseline at the held output, no charge, one mismatch sample
* ------------------------------------------------------------------
* baseline.sp  held output with no charge
* ------------------------------------------------------------------
* Event 0 holds at count 30, near the peak at typical; with no charge
* the hold instant barely matters, so the count is fixed and the run
* ends after the first hold.

.include inc/channel_bench.inc
.include inc/start_slots.inc
.param trig0 = 1
.param hdb1 = 1 hdb2 = 1 hdb3 = 1 hdb4 = 1

.control
set num_threads=1
* A 20 ns step cap in place of the default 5 ns (the print step): the held
* baseline moved by at most 1 uV in 30 samples at tt and its sigma by
* 1.5 ppm, and the bench takes half the time (Benches, design notes).
tran 5n 7.5u 0 20n
meas tran level find v(vdd) at = 1u
let event = 1
.include inc/held_value.inc
let hold_after = (thold - 2.351u) * 1e6
let held_mv = held * 1e3
echo hold_after_us = $&hold_after
echo held_mv = $&held_mv
.endc
.end
