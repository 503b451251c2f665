* umbcsa whole channel with the sequencer, 100 fC
* ------------------------------------------------------------------
* channel.sp  conversion gain at the held output
* ------------------------------------------------------------------
* Event 0 tracks 100 fC to find the peak, event 1 holds the baseline
* with no charge and event 2 holds 100 fC at the nearest count, 30 us
* after event 0, where the CSA output has recovered from it.

.include inc/channel_bench.inc
.include inc/start_slots.inc
.param q0 = 100 q2 = 100 trig1 = 1 trig2 = 1

.control
set num_threads=1
let t0 = 2.351u
let tend = 9u
let tclk = 100n
let latency = 0
stop when time = 9.5u
* 20 ns step cap: the figures are held levels (Benches, design notes, section 6)
tran 5n 39u 0 20n
meas tran level find v(vdd) at = 1u
.include inc/hold_count.inc
resume

let event = 1
.include inc/held_value.inc
let held_baseline = held
let event = 2
.include inc/held_value.inc
let hold_after = (thold - 32.351u) * 1e6
let gain = (held - held_baseline) * 1e3 / 100
let signal = (held - held_baseline) * 1e3
let peak_after = (tpeak - t0) * 1e6
let baseline = held_baseline * 1e3
echo gain_mv_fc = $&gain
echo held_signal_mv = $&signal
echo peak_after_us = $&peak_after
echo hold_after_us = $&hold_after
echo held_baseline_mv = $&baseline
.endc
.end
