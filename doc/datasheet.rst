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

Every figure in this datasheet comes from simulation of the schematic
netlists (no block is drawn yet), in the run named beside it.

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
gave the values below (channel bench, `signoff run signoff/umbcsa.toml` of
2026-12-21).

=========  ============================  ==================  ==========
Corner     Conditions                    Peak after charge   hold_dly
=========  ============================  ==================  ==========
tt         tt, 1.80 V, 27 C              3.19 us             32
ss_cold    ss, 1.71 V, -40 C, high RC    3.92 us             39
ff_hot     ff, 1.89 V, 85 C, low RC      2.54 us             25
=========  ============================  ==================  ==========

3.2 Test mode
-------------

A rising edge on test_en starts a test sequence in the same way, and inj
rises on the counting edge. The injection cell then switches the far plate
of Cinj (0.2 pF) from vss to vtest, which puts Cinj times vtest on the input.
hold rises after hold_dly periods and falls with test_en. The plate then
returns to vss through a current-limited ramp, which reaches 1 % of a
1.5 V step after 72 us at tt, 102 us at ss_cold and 45 us at ff_hot (repeat
bench). The sequencer therefore takes no start of either kind for 2000 clock
periods (200 us) after a test is released, so the least test period is
200 us plus the test sequence, and a trig in that time is dropped. A test_en
edge that arrives during a sequence or a guard is kept and served as soon as
it can start. After a normal sequence a kept test waits 300 periods (30 us),
so that it is not read on the tail of the real pulse. When trig and test_en
rise on the same edge and the test can start, the test wins, and only the
input that started a sequence releases its hold.

4 Characteristics
=================

The table below gives the figures of the run `signoff run signoff/umbcsa.toml`
of 2026-12-21 (signoff 1.6c) at its three corners, the last before this
datasheet was written. The ENC row comes from the enc bench run afterwards
at the three corners (`signoff sim signoff/umbcsa.toml enc`), once the bench
read its charge back from the source (100.6 fC) instead of assuming 100 fC. The external charge is a
10 ns current pulse through the detector model (100 pF, 2 nA), except for the
ENC, whose gain comes from a pulse with a 90 ns decay.

======================================  ================  =======  =======  =======
Figure                                  Limit             tt       ss_cold  ff_hot
======================================  ================  =======  =======  =======
ENC at 100 pF, 2 nA (e- rms)            at most 2500      1438     1386     1452
Peaking time (us)                       2.25 to 3.75      3.17     3.90     2.53
Conversion gain, held (mV/fC)           0.3 to 2.5        0.628    0.563    0.627
INL, 0 to 300 fC, held (% of FS)        at most 2         0.12     0.08     1.63
Test mode against Cinj x step (%)       at most 3         0.013    0.111    0.009
Return 20 us after 300 fC (%)           at most 1         0.02     0.09     0.76
CSA loop phase margin (deg)             at least 60       92.5     95.0     111.2
PZ stage loop phase margin (deg)        at least 45       58.6     71.5     55.1
Shaper loop phase margin (deg)          at least 45       87.6     91.6     84.9
Bias start-up (us)                      at most 50        7.7      9.3      5.5
Kept tests at 300 fC (%)                at most 3         0.010    0.009    0.015
Plate return from 1.5 V (us)            at most 200       72       102      45
Held baseline (V)                                         1.049    1.106    0.988
======================================  ================  =======  =======  =======

The baseline sigma over 30 mismatch samples at tt is 5.8 mV (limit 25 mV),
and the power at tt is 0.90 mW (limit 1.2 mW), of which 0.55 mW is drawn from
vdd_in by the input array and its replica. The ENC is estimated from .noise
at the shaper output, since ngspice has no periodic noise analysis. The
bench log lists each device's share. At tt the largest are the input array
(609 e-), the fold sinks (386 e-), one device of the shaper amplifier
(341 e-, with six more of its devices between 195 e- and 277 e-) and the
feedback stack (285 e-).

The two plots below show one 100 fC event at tt, tracked and then held
(pulse bench), and the deviation of the held output from its fitted line in
the inl bench of the same signoff run.

.. image:: img/pulse.png

.. image:: img/linearity.png

5 Open items
============

The peaking time is 3.90 us at ss_cold, over its 3.75 us limit. At ff_hot
the gain follows the CSA output level: a 100 fC pulse 15 us after another
holds 5.8 % more than one from rest, and small charges are compressed (the
first 50 fC gives 30 mV, each further 50 fC 34 mV to 36 mV), which sets the
INL there. Neither cause is analysed yet. The Python model, the sequencer's
logic bench, reset test and flow, the drawn CSA core, three of the four
planted faults and the crossings run are not built yet. Every open item
stands in signoff/pending with its reason.
