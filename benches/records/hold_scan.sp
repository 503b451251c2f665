* umbcsa test-mode pulse held at hold_dly = count
* ------------------------------------------------------------------
* hold_scan.sp  held test pulse at one hold count, from rest
* ------------------------------------------------------------------
* test_en rises at 2.06 us and is counted on the edge at 2.351 us,
* where inj rises and the plate steps by vtest (100 fC at 0.5 V). The
* signal is the held output less the tracked output before the test,
* so it holds the pedestal of the hold switch at every count alike.

.include ../inc/channel_bench.inc

vtrig   trig_source 0 0
rtrig   trig_source trig 50
vtesten test_source 0 pwl(0 0 2.06u 0 2.062u {vdd})
rtesten test_source test_en 50
.csparam hold_dly = {count}
.csparam level = {vdd}
.csparam tstop = {2.351u + count * 100n + 1.7u}

.control
set num_threads=1
let count = hold_dly
.include ../inc/hold_bits.inc
tran 5n $&tstop

meas tran rest avg v(out) from = 1.5u to = 2.3u
meas tran tinj when v(xch.inj) = 0.8 rise = 1
let event = 1
.include ../inc/held_value.inc

* The test must start on the edge at 2.351 us and hold count periods later.
let expected = 2.351u + count * 100n
if abs(tinj - 2.351u) > 20n or abs(thold - expected) > 20n
  echo Error: the test was not started or held at its count
  quit 1
end

let signal = (held - rest) * 1e3
let held_mv = held * 1e3
let hold_after = (thold - tinj) * 1e6
echo held_mv = $&held_mv
echo signal_mv = $&signal
echo hold_after_inj_us = $&hold_after
.endc
.end
