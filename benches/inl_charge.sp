* umbcsa one charge of the INL record, from the operating point
* ------------------------------------------------------------------
* inl_charge.sp  one tracked or held charge, run by umbcsa.inl
* ------------------------------------------------------------------
* umbcsa.inl sets q0 (fC), trig1 (0 tracks, 1 holds) and the hold delay
* bits hdb0 to hdb5 for each run. A held run starts its trig at 2.06 us
* and is counted on the edge at 2.35 us, where the charge arrives.

.include inc/channel_bench.inc
.param trig1 = 0

vtrig   trig_source 0 pwl(0 0 2.06u 0 2.062u {vdd * trig1} 11.06u {vdd * trig1} 11.062u 0)
rtrig   trig_source trig 50
vtesten test_source 0 0
rtesten test_source test_en 50

.control
set num_threads=1
* 20 ns step cap: the figures are held levels (Benches, design notes, section 6)
tran 5n 9u 0 20n
meas tran tpeak max_at v(xch.xhold.ch) from = 2.351u to = 9u
meas tran thold when v(hold) = 0.8 rise = 1
meas tran held find v(out) at = 8.5u
.endc
.end
