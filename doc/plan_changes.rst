====================================
Changes to the plan in the first cut
====================================

The first cut on transistors departs from umbcsa architecture in the points
below. Each is given with its reason. The figures come from the run
`signoff run signoff/umbcsa.toml` of 2026-12-21 on the schematic netlists,
unless another run is named.

1 Input level and DC feedback
=============================

The plan put the CSA input one source-gate voltage below vdd_in, at 1.13 V
(ss_cold) to 1.54 V (ff_hot). In this PDK pfet_01v8 needs about 0.9 V of
source-gate voltage at 300 uA even over 4096 um of width, so the input sits
near 0.9 V at tt. A pfet feedback device in triode would then need a gate
below vss, and an output resting at the input level could not fall by 0.5 V
above the fold headroom.

The DC feedback and the replica are therefore changed as follows.

- Mf is a stack of 16 nfet_01v8_lvt units (W 0.42 um, L 20 um) in triode,
  from the feedback side of the input (fbk, joined to in) to a node shift.
  Its body is on shift, its source (section 5).
- A source follower (nfet_01v8_lvt, W 100 um, L 0.5 um, body on its source,
  10 uA) puts shift one gate-source voltage (0.43 V at tt) below the CSA
  output, so the output rests near 1.29 V at tt and can fall by 0.58 V.
- Each of the six Mz stacks equals Mf and runs from shift to pz, with its
  body on shift too. Cf runs from out to fbk and the six Cpz units from out to pz.
  Mf and Mz thus share gate, source and a drain at the input level, and the
  follower's gain cancels from the pole-zero condition.
- The gate of Mf and Mz comes from eight replica stacks of the same units
  with their sources on vref and their drains on their gate, fed with
  60 nA from vdd. Each stack then saturates near 7.5 nA, and Mf drops
  27 mV at 2 nA.
- vref is 17 array units diode-connected from vdd_in at 10 uA, near 0.9 V
  at tt.

2 Levels and currents
=====================

With vref near 0.9 V, Iped is 0.71 uA at tt (a four-device stack, half a
core unit of the bias cell), so the pole-zero output rests near 0.5 V. The
levels at tt are given in this table (bench logs of the same run, and a plain
operating-point run of the csa cell).

=====================  ==========
Node                   Level
=====================  ==========
in, vref               0.90 V
CSA output             1.29 V
pole-zero output       0.50 V
shaper output          0.52 V
held output            1.05 V
=====================  ==========

The fold sinks are 33 units of 10/10 with a 20 kohm unit of res_high_po in
each source (600 ohm in all). The sink gate, the cascode gate and the PMOS
load gate are filtered by res_high_po stacks and capacitors. Rfb was 553 kohm
(six 92.1 kohm units) with Cfb of four Cf units, and the shaper used R1 =
276 kohm, R2 = 92.1 kohm, C1 = 9.77 pF and C2 = 7.32 pF (section 5 gives the
present unit). The ota_n and ota_p
loads, the sample-and-hold switch's PMOS and its follower are LVT devices,
because pfet_01v8 has a threshold near 1.0 V.

3 Sequencer guards
==================

After a test is released, no start of either kind is taken for 2000 clock
periods (200 us). With 1000 periods two 300 fC tests differed by 6.0 % at
ss_cold (repeat bench), because the plate's ramp from 1.5 V is longer than
100 us there. A test_en edge that arrives during a sequence or a guard is
kept and served later, and after a normal sequence such a kept test waits
300 periods (30 us) so that it is not read on the tail of the real pulse.
When trig and test_en rise together and the test can start, the test wins,
and only the input that started a sequence releases its hold.

4 Benches
=========

The co-simulated sequencer does not restart in a second transient of the
same ngspice run. Most whole-channel benches are therefore one transient in
which events come 15 us apart, with the test event last. The first event is
tracked to find the peak, and the hold delay is set during a stop after it.
The inl bench is a command (umbcsa.inl) that runs each charge in an ngspice
process of its own from the operating point, after a tracked run that finds
the hold count. On the corner's header and cells, which signoff writes for
it, it gave 0.12 % at tt where the single transient of events had given
0.14 %.

5 Corners of the schematic channel
==================================

A review of the schematic channel at its corners and crossings led to the
changes below (doc/design_review.rst, section 4). The figures come from the
run `signoff run signoff/umbcsa.toml` of 2026-12-21 on the schematic
netlists.

- The CSA load, its cascode and the fold were given headroom at ff_hot, and
  the bodies of Mf and every Mz moved to shift. INL is 0.12 %, 0.10 % and
  0.17 % at tt, ss_cold and ff_hot (1.63 % at ff_hot before).
- The resistor unit of Rfb, R1 and R2 is 83.9 kohm (L 83.37 um), so tau0 is
  1.23 us. The peaking time is 2.95 us, 3.63 us and 2.33 us at tt, ss_cold
  and ff_hot. Rfb is 503 kohm, R1 252 kohm and R2 83.9 kohm.
- ota_n has a pfet_01v8_lvt input pair, and ota_p an nfet_01v8_lvt load, so
  every OTA device stays saturated at every corner and crossing.
- The injection plate sink is a stack of three units, so the plate returns
  from 0.5 V in 28 us at ff_hot and from 1.5 V in 151 us at ss_cold.

6 Noise and power after the specification
=========================================

The work on the noise at the held output (umbcsa architecture, section
11.1) set an aim of 1300 e- for the shaper's ENC at every corner and held
the power to 1.2 mW at every corner, which the project's row power_max
checks. The figures below come from `signoff sim signoff/umbcsa.toml BENCH
--corner tt,ss_cold,ff_hot -j 2` on the committed tree of 2026-12-22.

- The bias core takes R1 as an n+ diffusion resistor and has NMOS mirror
  stacks of four times the gate area. From tt to ff_hot its outputs rise by
  22 % instead of 46 %, and the power is 0.681 mW, 0.919 mW and 1.181 mW
  at ss_cold, tt and ff_hot (1.386 mW at ff_hot before).
- ota_p filters its bias line (0.94 Mohm, 25 pF of gate), and its Miller
  and output capacitors are 15.7 pF and 18.3 pF. R1 and R2 of the shaper
  are pairs of units, and C1 and C2 are 29 and 22 units.
- The CSA's sink, cascode and load gate filters have twice the resistance
  and more capacitance, and the bias cell sources ibn 6 % above its other
  outputs.
- The ENC at shaper_out is 1082 e-, 1174 e- and 1246 e- at ss_cold, tt and
  ff_hot (1380 e-, 1448 e- and 1468 e- before). The peaking time is
  3.62 us, 3.04 us and 2.47 us.
