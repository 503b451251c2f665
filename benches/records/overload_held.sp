* umbcsa held 100 fC at delay_us after 1 pC
* ------------------------------------------------------------------
* overload_held.sp  held amplitude of a pulse that follows 1 pC
* ------------------------------------------------------------------
* Event 0 tracks 100 fC to find the peak and event 1 holds the
* baseline, as in the channel bench. 1 pC arrives at 32.351 us with no
* start, and 100 fC follows it by delay_us (a whole number of clock
* periods) with a start on its own counting edge.

.include ../inc/channel_bench.inc
.param q0 = 100

* 1 pC and the 100 fC after it, 10 ns each with 1 ns edges
ioverload vdd_in in pulse(0 100u 32.351u 1n 1n 9n 1)
ilate     vdd_in in pulse(0 10u {32.351u + delay_us * 1u} 1n 1n 9n 1)

* start inputs, 9 us long, for the baseline and the late pulse
vtrig trig_source 0 pwl(0 0
+ 17.06u 0 17.062u {vdd} 26.06u {vdd} 26.062u 0
+ {32.06u + delay_us * 1u} 0 {32.062u + delay_us * 1u} {vdd}
+ {41.06u + delay_us * 1u} {vdd} {41.062u + delay_us * 1u} 0)
rtrig trig_source trig 50
vtesten test_source 0 0
rtesten test_source test_en 50
.csparam delay = {delay_us * 1u}
.csparam tstop = {38.5u + delay_us * 1u}

.control
set num_threads=1
let t0 = 2.351u
let tend = 9u
let tclk = 100n
let latency = 0
stop when time = 9.5u
tran 5n $&tstop
meas tran level find v(vdd) at = 1u
.include ../inc/hold_count.inc
resume

let event = 1
.include ../inc/held_value.inc
let held_baseline = held
let event = 2
.include ../inc/held_value.inc

* The late start must be served on its own counting edge.
let expected = 32.351u + delay + count * tclk
if abs(thold - expected) > 20n
  echo Error: the pulse after 1 pC was not held at its count
  quit 1
end

let signal = (held - held_baseline) * 1e3
let baseline = held_baseline * 1e3
echo late_signal_mv = $&signal
echo held_baseline_mv = $&baseline
.endc
.end
