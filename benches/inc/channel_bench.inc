* ------------------------------------------------------------------
* channel_bench.inc  supplies, detector, clock and events of the channel
* ------------------------------------------------------------------
* The co-simulated sequencer can't restart in a second transient, so
* a whole-channel deck is one transient of events 15 us apart. In
* event k the start input rises at 2.06 us + 15 us k and is counted on
* the clock edge 0.29 us later, where the event's external charge
* arrives. Event 0 most often tracks with no start, and the deck sets
* the hold delay during a stop after it; a deck with a fixed hold delay
* can start event 0 itself. A deck sets the charge of event
* k with qK (fC) and drives trig and test_en, most often through
* start_slots.inc.

.include ../../spice/channel.spice
.include trim_codes.inc

.param q0 = 0 q1 = 0 q2 = 0 q3 = 0 q4 = 0 q5 = 0 q6 = 0 q7 = 0
.param vtest_v = 0.5
.param hdb0 = 0 hdb1 = 0 hdb2 = 0 hdb3 = 0 hdb4 = 0 hdb5 = 0

* supplies
vsupply    vdd    0 {vdd}
vsupply_in vdd_in 0 {vdd_in}

* detector on vdd_in: 100 pF and 2 nA of leakage into the input
cdetector  in vdd_in 100p
ileak      vdd_in in dc 2n

* external charge, 10 ns with 1 ns edges, one source an event
iq0 vdd_in in pulse(0 {q0 * 1e-7} 2.351u 1n 1n 9n 1)
iq1 vdd_in in pulse(0 {q1 * 1e-7} 17.351u 1n 1n 9n 1)
iq2 vdd_in in pulse(0 {q2 * 1e-7} 32.351u 1n 1n 9n 1)
iq3 vdd_in in pulse(0 {q3 * 1e-7} 47.351u 1n 1n 9n 1)
iq4 vdd_in in pulse(0 {q4 * 1e-7} 62.351u 1n 1n 9n 1)
iq5 vdd_in in pulse(0 {q5 * 1e-7} 77.351u 1n 1n 9n 1)
iq6 vdd_in in pulse(0 {q6 * 1e-7} 92.351u 1n 1n 9n 1)
iq7 vdd_in in pulse(0 {q7 * 1e-7} 107.351u 1n 1n 9n 1)

* 10 MHz clock and reset, 2 ns edges through 50 ohm
vclock  clock_source 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclock  clock_source clk 50
vreset  reset_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
rreset  reset_source rst_n 50

* static hold delay, from the bits hdbK or set with alter during a stop
vhd5 hd5 0 {vdd * hdb5}
vhd4 hd4 0 {vdd * hdb4}
vhd3 hd3 0 {vdd * hdb3}
vhd2 hd2 0 {vdd * hdb2}
vhd1 hd1 0 {vdd * hdb1}
vhd0 hd0 0 {vdd * hdb0}

* test voltage through 50 ohm
vtest   vtest_source 0 {vtest_v}
rtest   vtest_source vtest 50

* channel into the 2 pF load
xch vdd 0 vdd_in in vtest out clk rst_n test_en trig hd5 hd4 hd3 hd2 hd1 hd0 hold
+   tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 channel
cload out 0 2p
