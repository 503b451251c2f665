=======================================
umbcsa readout channel, first cut
=======================================

1 Description
=============

umbcsa is one readout channel for an avalanche photodiode behind a Ce:GAGG
scintillator, on SKY130 at 1.71 to 1.89 V and -40 to 85 C. The APD anode
drives the input, so the signal charge and the detector leakage both flow
into the channel. A charge of 0 to 300 fC becomes a held voltage on a 2 pF
load, which a system ADC reads.

The charge amplifier integrates the charge on Cf (0.6 pF). Its DC feedback,
a stack of nfet_01v8_lvt units in triode, returns the leakage from a node one
gate-source voltage below the output, and six replicas of that stack on the
same node feed the pole-zero stage. Their current is exactly six times the
feedback current, so the pole of the charge amplifier is cancelled for any
leakage and for a nonlinear feedback device. The pole-zero stage turns the
current into a step that decays with tau0 = 1.23 us, and the unity-gain
Sallen-Key shaper adds two poles at tau0 (CR-RC2). The sample-and-hold
freezes the peak on command of the sequencer, and a PMOS source follower
drives the load.

Every figure in this datasheet comes from simulation, in the run named
beside it. The charge amplifier core (csa) is simulated from its extracted
layout (capacitance only) and every other block from its schematic netlist,
unless a run says otherwise.

2 Ports
=======

The channel has the ports below.

============  =========  ==========================================================
Port          Direction  Function
============  =========  ==========================================================
vdd, vss      supply     1.71 to 1.89 V
vdd_in        supply     source of the input array and of vref, filtered on the board
in            input      APD anode, DC-coupled, 100 pF and up to 2 nA
vtest         input      test step amplitude, 0 to 1.5 V (100 fC at 0.5 V)
out           output     held pulse height into 2 pF
clk           input      10 MHz
rst_n         input      asynchronous reset, active low
test_en       input      a rising edge starts a test-mode sequence
trig          input      a rising edge starts a normal-mode sequence
hold_dly      input      6-bit static hold delay in clock periods
hold          output     high while out is held
============  =========  ==========================================================

3 Operation
===========

3.1 Normal mode
---------------

A rising edge on trig is synchronised in two flip-flops and counted on the
third rising clock edge after it. The external charge must arrive at that
edge. hold rises when the count reaches hold_dly, so hold comes two to three
clock periods later than hold_dly after trig. hold falls, and the output
tracks again, on the first clock edge at which hold is high and the
synchronised trig is low. A trig edge that arrives while a sequence runs is
ignored.

The hold delay that meets the peak moves with the corner. The whole-channel
benches found the peak in track mode and held at the nearest count, which
gave the values below (channel bench, `make signoff` of 2026-12-22).

=========  ============================  ==================  ==========
Corner     Conditions                    Peak after charge   hold_dly
=========  ============================  ==================  ==========
tt         tt, 1.80 V, 27 C              2.98 us             30
ss_cold    ss, 1.71 V, -40 C, high RC    3.66 us             37
ff_hot     ff, 1.89 V, 85 C, low RC      2.35 us             24
=========  ============================  ==================  ==========

3.2 Test mode
-------------

A rising edge on test_en starts a test sequence in the same way, and inj
rises on the counting edge. The injection cell then switches the far plate
of Cinj (0.2 pF) from vss to vtest, which puts Cinj times vtest on the input.
hold rises after hold_dly periods and falls with test_en. The plate then
returns to vss through a current-limited ramp, which reaches 1 % of a
1.5 V step after 107 us at tt, 151 us at ss_cold and 67 us at ff_hot, and of
a 0.5 V step after 42.5 us, 57.9 us and 28.1 us (repeat bench). The ramp is
slow enough for Mf to take the returned charge without driving the CSA
output out of its range. The sequencer therefore takes no start of either kind for 2000 clock
periods (200 us) after a test is released, so the least test period is
200 us plus the test sequence, and a trig in that time is dropped. A test_en
edge that arrives during a sequence or a guard is kept and served as soon as
it can start. After a normal sequence a kept test waits 300 periods (30 us),
so that it is not read on the tail of the real pulse. When trig and test_en
rise on the same edge and the test can start, the test wins, and only the
input that started a sequence releases its hold.

4 Characteristics
=================

The table below gives the figures of the run `make signoff` of 2026-12-22
(signoff 1.6c) at its three corners. The external charge is a 10 ns current
pulse through the detector model (100 pF, 2 nA), except for the ENC, whose
gain comes from a 10 fC pulse with a 90 ns decay.

======================================  ================  =======  =======  =======
Figure                                  Limit             tt       ss_cold  ff_hot
======================================  ================  =======  =======  =======
ENC at 100 pF, 2 nA (e- rms)            at most 2500      1448     1380     1468
Peaking time (us)                       2.25 to 3.75      2.96     3.64     2.34
Conversion gain, held (mV/fC)           0.3 to 2.5        0.608    0.543    0.687
INL, 0 to 300 fC, held (% of FS)        at most 2         0.13     0.10     0.17
Test mode against Cinj x step (%)       at most 3         0.023    0.109    0.038
Return 20 us after 300 fC (%)           at most 1         0.35     0.37     0.24
CSA loop phase margin (deg)             at least 60       93.5     93.9     93.6
CSA loop gain at 10 Hz (dB)             at least 74       81.4     81.4     78.4
PZ stage loop phase margin (deg)        at least 45       69.3     78.2     58.8
Shaper loop phase margin (deg)          at least 45       93.9     97.5     90.0
Bias start-up (us)                      at most 50        7.7      9.3      5.5
Second of two pulses 15 us apart (%)    at most 1         0.43     0.52     0.39
Kept tests at 300 fC (%)                at most 3         0.10     0.12     0.03
Plate return from 1.5 V (us)            at most 200       107      151      67
Plate return from 0.5 V (us)            at least 20       42.5     57.9     28.1
ota_n least Vds - Vdsat (mV)            at least 50       222      211      230
ota_p least Vds - Vdsat (mV)            at least 50       334      282      302
======================================  ================  =======  =======  =======

The baseline sigma over 30 mismatch samples at tt is 6.5 mV (limit 25 mV),
the pole-zero residual 20 us after 300 fC is at most 0.43 % of the peak over
30 samples at tt (limit 1 %), and the power at tt is 0.90 mW (limit 1.2 mW).
The ENC is estimated from .noise at the shaper output, since ngspice has no
periodic noise analysis. The bench log lists each device's share. At tt the
largest are the input array (632 e-), the fold sinks (402 e-) and one device
of the shaper amplifier (318 e-, with two more of its devices near 235 e-).
The drawn core alone keeps 88.8 degrees of loop phase margin or more at the
three corners (signoff/csa.toml).

The crossings of process, supply, temperature and passives are recorded in
doc/crossings.rst. There every row holds but the peaking time with the
passives against the transistors, and the pulse pair and the return after
300 fC at ff, 1.89 V, 85 C with high passives (section 5).

The two plots below show one 100 fC event at tt, tracked and then held
(pulse bench), and the deviation of the held output from its fitted line in
the inl bench of the same signoff run, both with the extracted core
(`make plots` after the run of 2026-12-22).

.. image:: img/pulse.png

.. image:: img/linearity.png

5 Open items
============

The peaking time misses its window at the four crossings of the passives
against the transistors: 2.10 us at ss, 1.71 V, -40 C with low passives,
2.246 us at ff, 1.89 V, -40 C with low passives, 4.05 us at ff, 1.89 V, 85 C
with high passives and 3.78 us at ss, 1.71 V, 85 C with high passives
(`make crossings` of 2026-12-22). R C
spans 0.71 to 1.37 times its typical value between them, 1.94 : 1 against
the 1.67 : 1 of the window, so a peaking trim is needed there. At ff,
1.89 V, 85 C with high passives tau0 is 1.37 times typical, and the pole-zero
tail 15 us after a 100 fC pulse lifts the next one by 1.0007 % (limit 1 %),
while the output is 1.02 % from its baseline 20 us after 300 fC (stretch
limit 1 %). The Python
model, the sequencer's logic bench, reset test and flow, and two of the four
planted faults are not built yet. Every open item stands in signoff/pending
with its reason.
