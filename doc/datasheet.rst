==================================
umbcsa APD readout channel
==================================

1 Description
=============

umbcsa is one readout channel for an avalanche photodiode (APD) behind a
Ce:GAGG scintillator, for a hard X-ray monitor ASIC on SKY130, supplied at
1.71 to 1.89 V over -40 to 85 C. The APD anode drives the input directly,
so the signal charge and the detector leakage both flow into the channel.
A charge of 0 to 300 fC becomes a held voltage on a 2 pF load at about
0.67 mV/fC, which a system ADC reads. The ENC at tt is about 1130 e- rms
at 100 pF and 2 nA at the shaper output and about 1150 e- on the hold
capacitor that the ADC reads (section 6). The detector returns to vdd_in,
the channel's detector reference pin.

The charge-sensitive amplifier (CSA) is a folded cascode whose input is an
array of 512 pfet_01v8 units, sized against the 100 pF detector for the
lowest series noise at a 3 us peaking time. It integrates the charge on Cf
(0.6 pF, cap_mim_m3_1). The DC feedback Mf is a stack of nfet_01v8_lvt units
in triode, biased from a replica, that returns the leakage from a node one
gate-source voltage below the output. Six stacks equal to Mf hang on the
same node and feed the pole-zero stage together with six Cf units, so their
current is exactly six times the feedback current and the CSA's pole is
cancelled for any leakage and for a nonlinear Mf. The pole-zero stage turns
that current into a step that decays with tau0 = 1.23 us, and a unity-gain
Sallen-Key shaper adds two poles at tau0, so the shape is CR-RC2. A
sample-and-hold (transmission gate and 4 pF) freezes the peak on command of
the sequencer, and a PMOS source follower, biased through a filtered 1:1
mirror and loaded by 6 pF of its own, drives the load. An injection
cell steps a bench test voltage onto the input through 0.2 pF for the test
mode, and a beta-multiplier bias cell with a start-up branch feeds every
block.

Every figure in this datasheet comes from simulation in the run named
beside it, and says whether it comes from the model, the schematic or the
extracted layout. The sign-off rows of the CI run (section 9 and the
README) simulate every leaf from its extracted layout (capacitance only),
with estimated loads on the nets between the leaves, whose top level is
not drawn yet. The crossings, the records, the model and the baseline
split were run on the same extracted leaves, and each names its commit.
The noise shares of section 6 came before the leaves were drawn, with the
charge amplifier core (csa) from its extracted layout and every other
block from its schematic netlist with estimated wire loads, and name
their run. The
corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high passives)
and ff_hot (ff, 1.89 V, 85 C, low passives). ngspice has no periodic noise
analysis, so every noise figure is an estimate from .noise, at the shaper
output, at out in track mode or on the hold capacitor.

2 Ports
=======

The channel has the ports below.

============  =========  ==========================================================
Port          Direction  Function
============  =========  ==========================================================
vdd, vss      supply     1.71 to 1.89 V
vdd_in        supply     source of the input array and of vref, detector reference
in            input      APD anode, DC-coupled, 100 pF and up to 2 nA to vdd_in
vtest         input      test step amplitude, 0 to 1.5 V (100 fC at 0.5 V)
out           output     held pulse height into 2 pF
clk           input      10 MHz
rst_n         input      asynchronous reset, active low
test_en       input      a rising edge requests a test-mode sequence
trig          input      a rising edge starts a normal-mode sequence
hold_dly      input      6-bit static hold delay in clock periods
tau_trim      input      3-bit static peaking-time code, 3'b100 untrimmed
ped_trim      input      6-bit static pedestal code, 6'b100000 untrimmed
hold          output     high while out is held
============  =========  ==========================================================

3 Operation
===========

3.1 Normal mode
---------------

While no sequence runs, the sample-and-hold tracks the shaper output. A
rising edge on trig passes a two-flop synchroniser and an edge detector,
and the sequence starts on the clock edge that registers the synchronised
edge, two to three clock periods after trig. The external charge must
arrive at that edge. hold rises when the count from the start edge reaches
hold_dly, and the output then holds the shaper's value at that instant. A
started sequence runs to its hold whatever trig does, and the counter
saturates at 63. hold falls, and the output tracks again, on the first
clock edge at which hold is high and the synchronised trig is low. A trig
edge that arrives during a sequence is dropped.

The sequencer's timing is summarised below for a start input that rises
after clock edge n (a sequence that starts on edge n + 3).

==============================  ============================================
Event                           Clock edge
==============================  ============================================
Start (count 0, inj in test)    n + 3
hold rises                      n + 3 + hold_dly
hold and inj fall               first edge with hold high and the
                                synchronised start input low
Next normal start               the edge after a normal release, 2000
                                edges after a test release
Next test start                 300 edges after a normal release, 2000
                                edges after a test release
First start after reset         fifth edge after rst_n rises
==============================  ============================================

The hold delay that meets the peak moves with the corner and with
temperature. The whole-channel benches find the peak of the hold capacitor
in track mode and hold at the nearest count, which gave the counts below
(channel bench, clean-clone CI of 2026-12-23 on commit 2416495). The peak
at the shaper moves by 0.24 us from -40 to 85 C at tt (temperature record,
section 8.5), about one clock period either side of 27 C, and the hold
delay scan at tt shows that one count from the best costs 0.13 % to
0.19 % of the signal (section 8.8).

=========  ============================  ==================  ==========
Corner     Conditions                    Peak after charge   hold_dly
=========  ============================  ==================  ==========
tt         tt, 1.80 V, 27 C              3.10 us             31
ss_cold    ss, 1.71 V, -40 C, high RC    3.69 us             37
ff_hot     ff, 1.89 V, 85 C, low RC      2.52 us             25
=========  ============================  ==================  ==========

The figure below shows the shaper output for 100 fC at the three corners,
and at tt one event tracked and one held, with the CSA, pole-zero and held
outputs and hold (pulse bench, `make plots` of 2026-12-23 on commit
2416495, every leaf from its extracted layout).

.. image:: img/pulse.png

A charge that arrives anywhere within the 100 ns of its counting clock
period is held within 0.2 % of the same value at ff_hot, where the pulse
is fastest (clock-phase record, section 8.4).

On a tester, hold_dly is set for each die by running the test mode at each
count near the peak and keeping the count of the largest held signal. That
scan keeps the table's count at every corner (hold delay scan, section
8.8). In a self-triggered system trig follows the charge, and the counting
edge comes 0.29 us after trig, so the count that meets the peak is three
less than in the table (28 at tt). A discriminator delay then moves the
hold past the peak, and 0.5 us of delay costs 3.6 % of the signal at tt
(trigger delay record, section 8.9).

3.2 Test mode
-------------

A rising edge on test_en starts a test sequence in the same way, and inj
rises on the start edge. The injection cell then switches the far plate
of Cinj (0.2 pF) from vss to vtest, which puts Cinj times vtest on the
input. Cinj in the test-mode row is the extracted cell's whole capacitance
from the plate to the input, the MIM and about 2.3 fF of plate wiring, and
the test charge carries both. Against the MIM's value alone the test
charge is about 1 % larger. hold rises after hold_dly periods and falls
with test_en. The plate then returns to vss through a current-limited
ramp, slow enough for Mf to take the returned charge without driving the
CSA output out of its range.
The ramp reaches 1 % of a 1.5 V step after 111 us at tt, 137 us at ss_cold
and 81 us at ff_hot, and of a 0.5 V step after 44.3 us, 52.6 us and
33.4 us (repeat bench, clean-clone CI of 2026-12-23 on commit 2416495).

The sequencer therefore takes no start of either kind for 2000 clock
periods (200 us) after a test is released, so the least test period is
200 us plus the test sequence, and a trig in that time is dropped. A
test_en edge that arrives during a sequence or a guard is kept and served
as soon as it can start, whatever the level of test_en is by then. After a
normal sequence a kept test waits 300 periods (30 us), so that it is not
read on the tail of the real pulse. When trig and test_en rise on the same
edge and the test can start, the test wins, and only the input that
started a sequence releases its hold.

3.3 Reset and power-up
----------------------

rst_n clears the sequencer at once, and its release passes a two-flop
synchroniser, so the first start can be taken on the fifth clock edge after
rst_n rises. From power-up with every input unknown, inj and hold are never
unknown once reset has been asserted (reset test, section 9).

After a 100 us supply ramp the bias cell starts within 10 us. The channel
input settles within 1 % 1.56 ms after the end of the ramp at tt, 1.75 ms
at ss_cold and 1.32 ms at ff_hot, and the shaper output within 1 mV after
2.24 ms, 2.11 ms and 2.12 ms (power-up record, section 8.6). The detector,
returned to vdd_in, lifts the input with the ramp, and until Mf has pulled
the input down to its level the CSA output sits at the bottom rail.

3.4 Detector connection
-----------------------

The input sits one source-gate voltage of the input array below vdd_in and
follows it, so vdd_in is the detector's reference pin. The APD's bias
filter and its leakage path must return to vdd_in, not to vss. The
detector's far plate then moves with the input, and 1 mV on vdd_in reads as
at most 1.65 fC at the input between 1 kHz and 1 MHz (row
vdd_in_rejection, section 4.2). Returned to vss, the same 100 pF detector
reads vdd_in as about 147 fC per mV, so an ordinary regulator on vdd_in
would then exceed the channel's own ENC several times over. vdd_in also sets the
reference of the pole-zero stage, so the held output follows a slow drift
of vdd_in by 0.96 mV per mV (section 8.1).

3.5 Trims
---------

Two static codes set a die after test. tau_trim scales the three time
constants (Rfb Cfb, R1 C1 and R2 C2) together, so the shape and the gain
stay as they are and the peak moves. ped_trim moves the baseline at out in
equal steps. The pedestal current follows tau_trim, so the baseline and the
pedestal step hold at every tau code, and the codes are set in this order:

1. tau_trim: the code whose peak of 100 fC is nearest 3.0 us (the tau_trim
   bench's search).
2. hold_dly: the count nearest the trimmed peak (section 3.1, or the hold
   delay scan in test mode, section 8.8).
3. ped_trim: the code whose held baseline is nearest the target level, from
   the baseline at two codes, because the DAC is linear.

The scale of each tau code, against code 4, is given below with the
peaking time of 100 fC at each corner (tau_trim bench, clean-clone CI of
2026-12-23 on commit 2416495). The code that the search picks at a corner
is marked with an asterisk.

=====  =======  =========  =========  =========
Code   Scale    tt (us)    ss_cold    ff_hot
=====  =======  =========  =========  =========
0      0.664    2.316      2.736      1.906
1      0.736    2.476      2.936*     2.026
2      0.815    2.661      3.156      2.171
3      0.904    2.861      3.406      2.331
4      1.000    3.086*     3.676      2.511
5      1.130    3.391      4.046      2.756
6      1.278    3.741      4.466      3.036*
7      1.450    4.146      4.956      3.361
=====  =======  =========  =========  =========

The pedestal DAC's figures are given below (ped_dac bench, same run). The
step and the range are those of the PZ baseline, and out follows it with
the follower's gain of about 0.96. The range covers more than five times the
baseline sigma of 4.72 mV on either side. The DAC moves the reference of the
pedestal current, which is filtered at about 2 kHz before it reaches pz,
so its noise stays off the input (section 6).

=================================  =======  =======  =======
Figure                             tt       ss_cold  ff_hot
=================================  =======  =======  =======
Step at pz (mV)                    0.818    0.837    0.862
Largest DNL (LSB)                  0.041    0.037    0.055
Shift at code 0, against 32 (mV)   +26.2    +26.8    +27.6
Shift at code 63, against 32 (mV)  -25.3    -25.9    -26.7
Current of the cell (uA)           1.81     1.39     2.30
=================================  =======  =======  =======

After trim, the baseline spread over 30 mismatch samples at tt is
0.24 mV sigma (row baseline_trimmed, limit 1 mV), against 4.72 mV
before trim.

The codes are static, but a change of tau_trim while the channel runs only
moves the baseline at out. From 3'b000 to 3'b111 it moves by 4.4 to
5.3 mV, and out is back within 1 mV of its new level 0.53 to 0.75 ms
later, so a tester waits 1 ms after setting tau_trim before the next step.
After power-up at either end code out settles within 1 mV in 1.8 to 2.4 ms
(change of the tau code record, section 8.10).

4 Electrical characteristics
============================

4.1 Rows of the specification
-----------------------------

The table below gives the figures of the signoff runs of a clean-clone CI
(`bash .ci/run`, which ends in `make test`) of 2026-12-23 on commit 5db7243
(signoff 1.6c) at the three corners, with every leaf simulated from its
extracted layout. Cinj in the test-mode row is the extracted cell's whole
capacitance from the plate to the input, the MIM and about 2.3 fF of plate
wiring (section 3.2). The external charge is
a 10 ns current pulse through the detector model (100 pF, 2 nA, returned to
vdd_in), except for the ENC, whose gain comes from a 10 fC pulse with a
90 ns decay. The core alone is the drawn csa cell in its own configuration,
with its bias lines fed from ideal references.

======================================  ================  =======  =======  =======
Figure                                  Limit             tt       ss_cold  ff_hot
======================================  ================  =======  =======  =======
ENC at 100 pF, 2 nA (e- rms)            at most 2500      1126     1032     1206
ENC at 100 pF, stretch (e- rms)         at most 1800      1126     1032     1206
Peaking time (us)                       2.25 to 3.75      3.09     3.68     2.51
INL, 0 to 300 fC, held (% of FS)        at most 2         0.076    0.037    0.124
CSA loop phase margin, channel (deg)    at least 60       92.4     92.4     92.5
CSA loop phase margin, core (deg)       at least 60       89.3     88.8     89.3
Test mode against Cinj x step (%)       at most 3         0.014    0.099    0.006
Return 20 us after 300 fC, stretch (%)  at most 1         0.13     0.09     0.11
Conversion gain, held (mV/fC)           0.3 to 2.5        0.654    0.581    0.740
PZ stage loop phase margin (deg)        at least 45       68.0     75.8     60.3
Shaper loop phase margin (deg)          at least 45       72.6     75.8     69.5
Bias start-up (us)                      at most 50        2.9      3.1      2.7
======================================  ================  =======  =======  =======

The baseline sigma over 30 mismatch samples at tt is 4.72 mV (limit 25 mV),
the conversion gain at tt lies within its window of 0.4 to 2.0 mV/fC, and
the power at tt is 0.882 mW (limit 1.2 mW), in the same run. Every row
reads the untrimmed codes (tau_trim 3'b100, ped_trim 6'b100000) but the
trimmed rows of section 4.2.

The model's held 100 fC signal, read at the whole channel's hold instant,
agrees with the transistors' within 0.99 % at tt, 1.78 % at ss_cold and
0.95 % at ff_hot (limit 3 %, model bench, same run). The model is described
in section 5. At a trimmed code (3, 1 and 6, the code
nearest 3.0 us in the model other than 3'b100) it agrees within 1.00 %,
0.51 % and 1.06 % (row model_trimmed).

4.2 Rows of the project
-----------------------

The rows below hold the channel where its user reads it (power at every
corner, the ENC at the held output and the supply rejection), and guard the
test mode, the headroom and the matching that the reviews found short.
Their figures come from the same run as section 4.1.

=============================================  ================  =======  =======  =======
Figure                                         Limit             tt       ss_cold  ff_hot
=============================================  ================  =======  =======  =======
Power, idle with the clock running (mW)        at most 1.2       0.882    0.655    1.134
ENC at out in track mode, 2 pF load (e- rms)   at most 1800      1129     1036     1206
Input charge per mV of vdd_in, detector on     at most 3         1.46     1.65     1.43
vdd_in, 1 kHz to 1 MHz (fC/mV)
Input charge per mV of vdd, 1 kHz to 1 MHz     at most 0.5       0.118    0.131    0.115
(fC/mV)
Test kept during a pulse against one kept      at most 3         0.11     0.09     0.09
during the guard, 300 fC (%)
Plate return from 1.5 V (us)                   at most 200       111      137      81
Plate return from 0.5 V (us)                   at least 20       44.3     52.6     33.4
CSA loop gain at 10 Hz (dB)                    at least 74       81.3     81.3     79.5
Second of two 100 fC pulses 15 us apart (%)    at most 1         0.18     0.16     0.15
ota_n least Vds - Vdsat (mV)                   at least 50       225      208      245
ota_p least Vds - Vdsat (mV)                   at least 50       342      217      404
Peaking time, trimmed code (us)                2.85 to 3.15      3.09     2.94     3.04
Pulse pair, trimmed code (%)                   at most 1         0.18     0.16     0.21
Room of baselines, 8 tau codes (mV)            at least 50                69       162
Pedestal DAC DNL (LSB)                         at most 0.5       0.041    0.037    0.055
=============================================  ================  =======  =======  =======

The ENC at out is read in track mode, where the follower's bandwidth of
about 1.5 MHz also filters the shaper's noise above it, so it reads below
the shaper's figure. A hold freezes that noise on CH in full. The same
bench gives the ENC on CH, integrated to 10 GHz, as 1151, 1055 and 1230 e-,
which is the figure that a held sample carries (section 6). The held
output shifts by 0.95 to 0.96 mV per mV of vdd_in at DC, and by 0.81,
0.62 and 1.05 mV per mV at 100 kHz at tt, ss_cold and ff_hot (supply
bench, same run, section 8.1).

The pole-zero residual 20 us after 300 fC is at most 0.18 % of the peak over
30 mismatch samples at tt (limit 1 %).

4.3 Crossings
-------------

The crossings of process, supply, temperature and passives were run whole
on the extracted leaves (`make crossings` of 2026-12-23 on commit 2416495,
doc/crossings.rst). Every row held at every crossing but the untrimmed
peaking time at three crossings and the trimmed peaking time at
ff_hot_highrc. The table below gives the untrimmed peak, the code that the
search picks, the trimmed peak, the pulse pair at that code and the least
room of the baselines over the eight codes.

==============  ===========  ====  ===========  ==========  ===========
Corner          Untrimmed    Code  Trimmed      Pulse pair  Room of the
                peak (us)          peak (us)    (%)         baselines
                                                            (mV)
==============  ===========  ====  ===========  ==========  ===========
tt              3.086        4     3.086        0.18        255
ss_cold         3.676        1     2.936        0.16        69
ff_hot          2.511        6     3.036        0.21        162
tt_cold         2.961        4     2.961        0.18        154
tt_hot          3.201        3     2.971        0.17        196
ss_cold_nom     2.876        4     2.876        0.15        57
ff_hot_low      2.531        6     3.051        0.21        188
ss_cold_lowrc   2.186        7     2.936        0.23        52
ff_cold_lowrc   2.311        7     3.121        0.26        242
ff_hot_highrc   4.211        0     3.161        0.24        129
ss_hot_highrc   3.961        0     2.991        0.14        187
==============  ===========  ====  ===========  ==========  ===========

After trim every crossing holds the pulse pair, and every crossing but
ff_hot_highrc peaks within 2.85 to 3.15 us. There the search takes code 0,
the shortest, which peaks at 3.161 us, so the trim range ends 0.011 us short
of the window. Before trim three crossings miss the window of the peaking
row, which is the kit's spread that the trim is for (section 11). The
untrimmed pulse pair holds at every crossing, at most 0.28 %
(ff_hot_highrc).

5 Model
=======

The channel model (Channel model, design notes) is a chain of linear blocks
whose parameters the model bench fits to block simulations at each corner:
the pz current of the CSA and its pole-zero network (a fast part through
the CSA's rise and a slow residual of the cancellation), the pole-zero
stage's transresistance and tau0, the shaper's double pole, and the
follower's DC transfer. The noise is the input-referred spectrum solved at
20, 100 and 200 pF, passed through the chain. The table below gives the
model's figures of `make model_records` of 2026-12-23 on commit 93d37e9,
at the untrimmed codes, with every leaf from its extracted layout. The
transistor line is the same run's whole channel.

=======================================  =======  =======  =======
Figure (model)                           tt       ss_cold  ff_hot
=======================================  =======  =======  =======
Held 100 fC signal (mV)                  66.01    59.11    74.74
Held 100 fC signal, transistors (mV)     65.36    58.08    74.04
Conversion gain (mV/fC)                  0.660    0.591    0.747
Peaking time at the shaper (us)          3.11     3.71     2.55
INL, 0 to 300 fC on a 5 fC grid (%)      0.090    0.063    0.122
ENC at 100 pF (e-)                       1128     1023     1208
ENC intercept, 0 to 200 pF (e-)          709      711      688
ENC slope, 0 to 200 pF (e-/pF)           4.65     3.52     5.68
662 keV FWHM at 100 pF (%)               2.018    2.017    2.019
=======================================  =======  =======  =======

The model's INL lies within 0.04 % of full scale of the transistors'
(section 7), although it holds the shaper linear and takes the gain against
charge from the pz current and the follower alone. Its fitted parameters
are in doc/model.rst. The 662 keV line width of Ce:GAGG (57,000
photons/MeV, APD quantum efficiency 0.8, gain 50, excess noise factor 2.2)
is set by the photoelectron statistics. With the ENC on the hold capacitor
(1151, 1055 and 1230 e-, section 6) in place of the shaper's it reads
2.018 %, 2.017 % and 2.019 % at tt, ss_cold and ff_hot, so the hold path
leaves it unchanged to the printed digits.

6 Noise
=======

The ENC against detector capacitance is shown below at 2 nA of leakage,
from the model (lines) and from the enc bench at 20, 50, 100, 150 and
200 pF (points, `make model_records` of 2026-12-23 on commit 93d37e9, every
leaf from its extracted layout). The model lies within 1.5 % of the
transistors from 20 to 200 pF.

.. image:: img/enc_capacitance.png

The ENC is read at three places, all at 100 pF and 2 nA in the run of
section 4.1. The table below gives them.

==================================================  =======  =======  =======
ENC (e- rms)                                        tt       ss_cold  ff_hot
==================================================  =======  =======  =======
Shaper output (row enc)                             1126     1032     1206
Held output in track mode (row enc_held)            1129     1036     1206
Hold capacitor, integrated to 10 GHz                1151     1055     1230
==================================================  =======  =======  =======

In track mode the follower's bandwidth filters the shaper's noise above
about 1.5 MHz, so out reads slightly below the shaper. A hold freezes the
noise on the hold capacitor in full, so a held sample carries the third
line, about 2 % above the shaper's figure. The device shares of both
benches before and after the noise work are given in the noise notes
(Noise of the channel, design notes). At tt the largest are the input
array (642 e-), the fold sinks (308 e-), the cascode load source (189 e-)
and the devices of the shaper amplifier (158 to 180 e- each).

The pedestal current now reaches pz through the filter of ped_dac (section
3.5), which took the ENC at the shaper from 1173 to 1125 e- at tt. In the
enc bench's log at tt (CI of commit 7562458, leaves from their
schematics), Mo, the device that drives Iped into pz, gives
289 e-, the filter's resistor devices 121 e- and the DAC string's 32 units
in circuit at the untrimmed code 89 e- (99 and 78 e- at ss_cold and
ff_hot, against an aim of 100 e-). A code near 63 puts all 63 units in
circuit, and by their count their share would then rise to about 125 e-,
which no run has measured.

7 Linearity
===========

The deviation of the held output from its fitted line is shown below, for
the inl bench's seven charges of each corner (points, `signoff sim
signoff/umbcsa.toml inl --corner tt,ss_cold,ff_hot` of 2026-12-23 on commit
2416495, every leaf from its extracted layout) and for the model on a 5 fC
grid (dashed, `make model_records` on the same commit). The transistors'
INL is at most 0.124 % of full scale, at ff_hot. On the schematic leaves it
was at most 0.137 % (commit c6b05e9), and before the trims at most 0.096 %
(commit ce0c029).

.. image:: img/linearity.png

8 Recorded characteristics
==========================

The records below were run outside CI by tools/records.py, the command of
`make records` (doc/records.rst, 2026-12-23 on commit 2416495), and by
`make model_records` and `make baseline_shares` (commit 93d37e9, the same
circuits), every leaf from its extracted layout. Each section names its
run, and every run of them ended normally.

8.1 Supply rejection
--------------------

The input sits one source-gate voltage of the input array below vdd_in and
follows it. vdd_in is therefore the detector's reference pin: the APD bias
filter and the leakage path must return to vdd_in, as every bench models
them. The detector's far plate then moves with the input, and 1 mV on vdd_in
reads as the input charge given below (supply bench, worst over 1 kHz to
1 MHz, in the run of section 4.1). Returned to vss, the same detector reads
vdd_in as about 147 fC per mV near 90 kHz (supply record, section 2 of the
records).

=========  ===============  ===============  ===============  ===============
Corner     vdd_in, on       vdd_in, on vss   vdd              Held-output
           vdd_in (fC/mV)   (fC/mV)          (fC/mV)          shift at DC
                                                              (mV/mV)
=========  ===============  ===============  ===============  ===============
tt         1.46             147              0.118            0.952
ss_cold    1.65             147              0.131            0.961
ff_hot     1.43             147              0.115            0.961
=========  ===============  ===============  ===============  ===============

With the detector on vdd_in the largest share comes from vref, which is
drawn from vdd_in and is the reference of the pole-zero stage. The held
output follows vdd_in by 0.95 to 0.96 mV per mV at DC and by 0.62 to
1.05 mV per mV at 100 kHz, and this shift does not decay, so a slow drift
of vdd_in moves the held baseline. A sine of charge and a pulse are
compared in these figures: the ac output per mV is divided by the peak of out per fC of a
100 fC pulse. The vss-return figure is the charge that flows into the input
(100.7 fC per mV at tt, of which 100 fC is the 100 pF detector on 1 mV, the
hand figure) times 1.46, the gain of the CR-RC2 chain for a sine near its
centre frequency over its gain for the peak of a pulse. The vss return and
the shifts come from the supply record.

8.2 Detector leakage
--------------------

From 0 to 5 nA of leakage the conversion gain moves by at most 0.15 % and
the held baseline by 2.6 to 3.1 mV per nA at the three corners (leakage
record). The hold count stays at 31, 37 and 25.

8.3 Overload
------------

After a 1 pC pulse the shaper output is back within 1 % of a 100 fC peak
after 22.0 us at tt, 22.2 us at ss_cold and 21.0 us at ff_hot, with an
undershoot of at most 0.22 % of the 100 fC peak. At tt, ss_cold and
ff_hot a 100 fC pulse held 20 us after the overload reads up to 0.97 %
high, and 40 us and 80 us after it within 0.16 % (overload record). At
85 C with typical or slow transistors the CSA output has not recovered
20 us after 1 pC, and a pulse held then reads far high.

8.4 Clock phase
---------------

At ff_hot, a charge that arrives 0, 25, 50 or 75 ns after its counting
clock edge is held at 73.857 to 74.003 mV, a spread of 0.20 % of the
signal (clock-phase record). A later charge meets a hold that stays on its
clock edge, so it is held earlier on its pulse.

8.5 Temperature
---------------

The table below gives the figures at tt process, 1.80 V and typical
passives (temperature record). The peaking time is read at the shaper
output, the gain is the channel bench's held 100 fC.

===========  ================  ==================  ========
Temperature  Peaking time      Conversion gain     ENC
===========  ================  ==================  ========
-40 C        2.961 us          0.6511 mV/fC        1001 e-
0 C          3.035 us          0.6521 mV/fC        1078 e-
27 C         3.086 us          0.6536 mV/fC        1126 e-
55 C         3.140 us          0.6539 mV/fC        1173 e-
85 C         3.200 us          0.6548 mV/fC        1219 e-
===========  ================  ==================  ========

8.6 Power-up
------------

After a 100 us supply ramp the channel input settles within 1 % 1.56 ms
after the ramp at tt, 1.75 ms at ss_cold and 1.32 ms at ff_hot, and the
shaper output within 1 mV after 2.24 ms, 2.11 ms and 2.12 ms (power-up
record). The record on commit 4d5d93a, before the noise work and with the
detector on vdd_in, gave 0.94, 1.27 and 0.70 ms for the input, and an
earlier record with the detector on vss 0.44, 0.63 and 0.17 ms. No run has
split the later rise among the circuits of the noise work.

8.7 Baseline mismatch
---------------------

The held baseline over 30 mismatch samples at tt was split into the steps
of the chain, read in track mode before the hold, at the untrimmed codes
(`make baseline_shares` of 2026-12-23 on commit 93d37e9, every leaf from
its extracted layout, doc/baseline_shares.rst). The share of a step is its
covariance with the held baseline over the variance of the held baseline.

=========================================  ==========  =========
Step                                       Sigma (mV)  Share (%)
=========================================  ==========  =========
vref, the CSA's input replica              0.98        9
ota_n offset (pz - vref)                   1.40        2
Iped through Rfb (pz_out - pz)             2.29        19
Shaper (shaper_out - pz_out)               2.78        10
Follower in track mode (out - shaper_out)  3.76        60
Pedestal of the hold                       0.01        0
Held baseline                              4.72        100
=========================================  ==========  =========

On commit c6b05e9, with the leaves other than the core from their
schematics, the same record gave vref 0.82, ota_n 1.29, Iped 2.43, shaper
2.17 and follower 2.76 mV, with a held baseline of 4.52 mV. On the drawn
leaves the follower step rises most, from 2.76 to 3.76 mV. No run has yet
split that rise among the follower's devices.

The same record on commit 905ff9c, before the trims, gave 1.29 mV for the
Iped step and 3.92 mV for the follower, with the same held baseline of
4.5 mV within 0.11 mV. Iped now comes from the replica of Rfb through an
amplifier and the pedestal DAC (section 3.5), whose offsets and resistor
mismatch enter the Iped step. The other steps moved too. The trim
circuits, and the new devices' share of each sample's random draws, may
each explain that; no run has separated the two. Before the noise work, on commit 0a5b452 and while each
merged device of the extracted core drew one unit's mismatch, the record
gave vref 3.08 mV and a held baseline of 6.47 mV (plan review record, row
29). The kit gives the bias core's n+ diffusion resistor no mismatch term,
so its share of the Iped step is not in these runs (Bias and injection
cells, design notes). The pedestal trim takes the held baseline to
0.24 mV sigma (row baseline_trimmed, section 3.5).

8.8 Hold delay scan
-------------------

The test mode was run from rest at each hold_dly from four below to four
above the channel bench's count, one run each, and the count of the
largest held test signal was kept (hold delay scan record). The table
below gives the result, with the peak of the scan from a parabola through
the largest signal and its neighbours, and the channel bench's tracked
peak of the hold capacitor, both timed from the counting edge.

=========  =============  ============  ==========  ============
Corner     Bench count    Tracked peak  Scan count  Scan peak
=========  =============  ============  ==========  ============
tt         31             3.099 us      31          3.091 us
ss_cold    37             3.691 us      37          3.681 us
ff_hot     25             2.521 us      25          2.515 us
=========  =============  ============  ==========  ============

The scan keeps the channel bench's count at every corner, and its peak
lies 6 to 10 ns before the bench's. One count either side of it holds
0.07 % to 0.34 % less, and two counts 0.37 % to 1.24 % less. The benches
read the peak on the hold capacitor, because out follows it about 0.1 us
late through the follower's bounded bandwidth (Benches, design notes,
section 2).

8.9 Trigger delay
-----------------

At tt the whole channel held 100 fC with trig raised 0 to 0.5 us after the
charge, with hold_dly set to 28, the count that meets the tracked peak for
a trig at the charge (trigger delay record). The held signal is given below
in % of its value at zero delay.

==========  =================  ================  ==================
Delay (us)  Hold after charge  Held signal (mV)  Of zero delay (%)
==========  =================  ================  ==================
0           3.093 us           65.333            100.0
0.1         3.193 us           65.232            99.85
0.2         3.293 us           64.932            99.39
0.3         3.393 us           64.448            98.65
0.4         3.493 us           63.797            97.65
0.5         3.593 us           62.992            96.42
==========  =================  ================  ==================

A system whose discriminator delay is known can subtract it from hold_dly
in whole clock periods, and what remains is the walk of the delay about
its mean.

8.10 Change of the tau code
---------------------------

Both supplies ramped over 100 us with tau_trim at 3'b000, and at 6 ms
every code bit rose to 3'b111; a second run powered up at 3'b111 (change
of the tau code record, with out tracking into 2 pF and the step capped at
0.2 us). The times count from the code change, or from the end of the
ramp, to the last instant at which out lies more than 1 mV from the level
that the run ends at.

=========  ==================  ============  ===============  ==================
Corner     Power-up at 3'b000  Level change  Settled after    Power-up at 3'b111
                               at out        the change
=========  ==================  ============  ===============  ==================
tt         1.98 ms             5.26 mV       0.65 ms          2.43 ms
ss_cold    1.85 ms             5.02 mV       0.53 ms          2.31 ms
ff_hot     1.89 ms             4.38 mV       0.75 ms          2.30 ms
=========  ==================  ============  ===============  ==================

9 Sequencer
===========

The sequencer is synthesisable SystemVerilog (rtl/sequencer.sv). Its
self-checking testbench runs a reference model of the protocol beside it,
with 27 directed cases and fixed-seed random runs, and compares inj and
hold on every clock. The reset test starts with every input unknown and
checks that inj and hold are never unknown or floating once reset has been
asserted. The stock OpenROAD flow places and routes it for sky130hd at
10 MHz with its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C)
corners and a 5 % derate. The figures below come from `signoff sim
signoff/umbcsa.toml logic flow --corner tt` of 2026-12-22 on the sources of
commit d09a428.

=========================================  ==============  ====================
Figure                                     Limit           Value
=========================================  ==============  ====================
Testbench failures (2,450,170 compares)    0               0
Unknown outputs after reset                0               0
Routing violations                         0               0
Worst setup slack                          at least 0 ns   76.3 ns
Worst hold slack                           at least 0 ns   0.111 ns
Cells, fill aside                                          244
Cell area in the core                                      1810 of 4817 um2
Power at 10 MHz, slow and fast corner                      30.1 and 42.5 uW
=========================================  ==============  ====================

The power is the flow's estimate with 0.1 toggles per clock on every
input, which the sequencer's inputs never reach. With the inputs idle it
is 15.9 uW at the slow corner and 22.2 uW at the fast one.

10 Layout
=========

Every leaf of the channel is drawn by its own Magic Tcl script from the
kit's device generators (Layout notes, sections 1 and 6). The input array
of 512 units surrounds its 17 replica units in a common-centroid grid with
a ring of dummies, Mf and the Mz stacks are interdigitated in one p-well,
and Cf and the six Cpz units form a 3 x 3 MIM array with Cf in the centre.
The OTA pairs and mirrors are common-centroid rows with dummies, the DAC's
63 units form one row in common-centroid order by bit, and C1 and C2 share
one MIM array with a ring of dummies. Each leaf passes DRC in the KLayout
and Magic decks, LVS and its own row in a configuration of its own, and
the channel simulates the capacitance-only extraction of every leaf. The
leaves measure as in the table below.

============ =============== ==========
Leaf         Size (um)       Area (um2)
============ =============== ==========
csa          246.0 x 251.2   61,798
csa_filter   260.9 x 218.2   56,920
ped_dac      225.1 x 233.2   52,480
sallen_key   173.5 x 298.3   51,746
bias         215.2 x 178.5   38,412
ota_p        247.0 x 153.3   37,852
sample_hold  214.0 x 73.3    15,674
pz_feedback  55.3 x 109.0    6,024
ota_n        75.3 x 53.6     4,034
ped_replica  33.7 x 65.8     2,219 (twice)
injection    41.3 x 15.1     624
============ =============== ==========

The leaves total 0.33 mm2. The channel's top level, which places them and
routes the nets between them, is not drawn yet, and the channel's benches
carry estimated loads for those nets.

.. image:: img/csa_layout.png

11 Not met
==========

Before trim the peaking time misses its window at three of the four
crossings of the passives against the transistors: 2.186 us at ss, 1.71 V,
-40 C with low passives, 4.211 us at ff, 1.89 V, 85 C with high passives and
3.961 us at ss, 1.71 V, 85 C with high passives (`make crossings` on
commit 2416495, section 4.3). R C spans 0.71 to 1.37 times its
typical value between them, so no centring of tau0 holds both ends. These
misses stand as the floor of the kit's spread before trim.

At the code of the trim search every crossing but one meets 2.85 to
3.15 us. At ff, 1.89 V, 85 C with high passives the search takes code 0,
the shortest, and the peak is 3.161 us, 0.011 us beyond the window. On the
schematic leaves (commit c6b05e9) the same crossing peaked at 3.111 us, so
the drawn leaves moved it past the end of the trim range. A code 0
with a smaller scale would reach it, and no such change has been made.

Both stand in signoff/pending with these reasons.
