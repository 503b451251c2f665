* umbcsa held 100 fC with trig delay_us after the charge
* ------------------------------------------------------------------
* trig_delay.sp  held signal against the delay of a self trigger
* ------------------------------------------------------------------
* Event 0 tracks 100 fC as in the channel bench. A self-triggered
* system raises trig after the charge, and its counting edge comes
* 0.291 us after trig here, so the hold delay is set to the count that
* meets the tracked peak for a trig at the charge. Event 3 then has its
* charge at 47.06 us and trig delay_us later (a whole number of clock
* periods, so trig keeps its phase to the clock).

.include ../inc/channel_bench.inc
.param q0 = 100

* 100 fC of event 3, 10 ns with 1 ns edges
icharge vdd_in in pulse(0 10u 47.06u 1n 1n 9n 1)

* start inputs, 9 us long, for the baseline and event 3
vtrig trig_source 0 pwl(0 0
+ 17.06u 0 17.062u {vdd} 26.06u {vdd} 26.062u 0
+ {47.06u + delay_us * 1u} 0 {47.062u + delay_us * 1u} {vdd}
+ {56.06u + delay_us * 1u} {vdd} {56.062u + delay_us * 1u} 0)
rtrig trig_source trig 50
vtesten test_source 0 0
rtesten test_source test_en 50
.csparam delay = {delay_us * 1u}

.control
set num_threads=1
let t0 = 2.351u
let tend = 9u
let tclk = 100n
let latency = 0
stop when time = 9.5u
tran 5n 54u
meas tran level find v(vdd) at = 1u
.include ../inc/hold_count.inc
let bench_count = count
let lead = 0.291u
let count = floor((tpeak - t0 - lead) / tclk + 0.5)
if count < 1
  echo Error: the tracked peak comes before the counting edge of a self trigger
  quit 1
end
.include ../inc/hold_bits.inc
resume

let event = 1
.include ../inc/held_value.inc
let held_baseline = held
let event = 2
.include ../inc/held_value.inc

* Event 3 must be counted on the edge 0.291 us after its trig.
let expected = 47.06u + delay + lead + count * tclk
if abs(thold - expected) > 20n
  echo Error: event 3 was not held at its count after its trig
  quit 1
end

let signal = (held - held_baseline) * 1e3
let delay_us = delay * 1e6
let hold_after = (thold - 47.06u) * 1e6
let peak_after = (tpeak - t0) * 1e6
echo delay_us = $&delay_us
echo self_count = $&count
echo bench_count = $&bench_count
echo peak_after_us = $&peak_after
echo hold_after_charge_us = $&hold_after
echo held_signal_mv = $&signal
.endc
.end
