* umbcsa held 100 fC arriving phase_ns after a clock edge
* ------------------------------------------------------------------
* phases.sp  held signal against the clock phase of the charge
* ------------------------------------------------------------------
* The events are those of the channel bench, with the charge of event
* 3 and its start both moved by phase_ns. The start still reaches the
* synchroniser before the same clock edge, so the hold instant stays
* where the unmoved track pulse put it and the pulse moves under it.

.include ../inc/channel_bench.inc
.param q0 = 100

* 100 fC of event 3, 10 ns with 1 ns edges
iphase vdd_in in pulse(0 10u {47.351u + phase_ns * 1n} 1n 1n 9n 1)

* start inputs, 9 us long, for the baseline and event 3
vtrig trig_source 0 pwl(0 0
+ 17.06u 0 17.062u {vdd} 26.06u {vdd} 26.062u 0
+ {47.06u + phase_ns * 1n} 0 {47.062u + phase_ns * 1n} {vdd}
+ {56.06u + phase_ns * 1n} {vdd} {56.062u + phase_ns * 1n} 0)
rtrig trig_source trig 50
vtesten test_source 0 0
rtesten test_source test_en 50
.csparam phase = {phase_ns * 1n}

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
resume

let event = 1
.include ../inc/held_value.inc
let held_baseline = held
let event = 2
.include ../inc/held_value.inc

* Every phase must be counted on the edge at 47.351 us.
let expected = 47.351u + count * tclk
if abs(thold - expected) > 20n
  echo Error: event 3 was not held at its count from the 47.351 us edge
  quit 1
end

let signal = (held - held_baseline) * 1e3
let baseline = held_baseline * 1e3
let phase_ns = phase * 1e9
let hold_after = (thold - 47.351u - phase) * 1e6
echo phase_ns = $&phase_ns
echo held_signal_mv = $&signal
echo held_baseline_mv = $&baseline
echo hold_after_charge_us = $&hold_after
.endc
.end
