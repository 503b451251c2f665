* ------------------------------------------------------------------
* start_slots.inc  trig and test_en pulses of the event schedule
* ------------------------------------------------------------------
* Event k of channel_bench.inc starts with trigK or testK set to 1.

.param trig0 = 0 test0 = 0
.param trig1 = 0 trig2 = 0 trig3 = 0 trig4 = 0 trig5 = 0 trig6 = 0 trig7 = 0
.param test1 = 0 test2 = 0 test3 = 0 test4 = 0 test5 = 0 test6 = 0 test7 = 0

* start inputs, 9 us long
vtrig trig_source 0 pwl(0 0
+ 2.06u 0 2.062u {vdd * trig0} 11.06u {vdd * trig0} 11.062u 0
+ 17.06u 0 17.062u {vdd * trig1} 26.06u {vdd * trig1} 26.062u 0
+ 32.06u 0 32.062u {vdd * trig2} 41.06u {vdd * trig2} 41.062u 0
+ 47.06u 0 47.062u {vdd * trig3} 56.06u {vdd * trig3} 56.062u 0
+ 62.06u 0 62.062u {vdd * trig4} 71.06u {vdd * trig4} 71.062u 0
+ 77.06u 0 77.062u {vdd * trig5} 86.06u {vdd * trig5} 86.062u 0
+ 92.06u 0 92.062u {vdd * trig6} 101.06u {vdd * trig6} 101.062u 0
+ 107.06u 0 107.062u {vdd * trig7} 116.06u {vdd * trig7} 116.062u 0)
rtrig trig_source trig 50
vtesten test_source 0 pwl(0 0
+ 2.06u 0 2.062u {vdd * test0} 11.06u {vdd * test0} 11.062u 0
+ 17.06u 0 17.062u {vdd * test1} 26.06u {vdd * test1} 26.062u 0
+ 32.06u 0 32.062u {vdd * test2} 41.06u {vdd * test2} 41.062u 0
+ 47.06u 0 47.062u {vdd * test3} 56.06u {vdd * test3} 56.062u 0
+ 62.06u 0 62.062u {vdd * test4} 71.06u {vdd * test4} 71.062u 0
+ 77.06u 0 77.062u {vdd * test5} 86.06u {vdd * test5} 86.062u 0
+ 92.06u 0 92.062u {vdd * test6} 101.06u {vdd * test6} 101.062u 0
+ 107.06u 0 107.062u {vdd * test7} 116.06u {vdd * test7} 116.062u 0)
rtesten test_source test_en 50

