===========================
Channel model, design notes
===========================

1 Structure
===========

The model (``umbcsa/model.py``) treats the channel as a chain of linear
blocks whose parameters are fitted to block simulations at the corner in
question. The charge amplifier and its pole-zero network are seen from the
pz node. An input charge Q drives that node with the current

.. code-block:: text

   I_pz(s) = Q [ N_f / ((1 + s tau_1)(1 + s tau_2)) + N_s / (1 + s tau_s) ]

where N_f is the charge passed on through the CSA's rise and N_s the slow
residual of the pole-zero cancellation. N_f + N_s is close to six, the
number of Mz stacks and Cpz units. The pole-zero stage is a
transresistance R_pz / ((1 + s tau0)(1 + s tau_loop)), the shaper is
G_sk / ((1 + a1 s + a2 s^2)(1 + s tau_sk)), and the sample-and-hold and
follower pass the shaper's swing through their measured DC transfer. The
held signal is the shaper's pulse at the hold instant of the whole-channel
run, through the follower, less the held baseline.

The gain against charge comes from the front's parameters at 25, 50, 100,
200 and 300 fC, taken linearly between those charges. The INL is read on a
5 fC grid from 0 to 300 fC, so the model also catches a bend that the
seven charges of the inl bench would step over.

The noise at the input is written as

.. code-block:: text

   i_n^2(f, C) = 2 q I_leak + alpha(f) + beta(f) C + gamma(f) C^2

for a detector capacitance C. For a plain charge amplifier this is
i_p^2 + (2 pi f)^2 e_n^2 (C + C_a)^2, with the parallel density i_p and the
series density e_n. The three spectra are solved at every frequency from
.noise runs at 20, 100 and 200 pF, so correlated sources are kept. The gate
bias line shared by Mf and the Mz stacks is one such source: its noise
reaches the pz node through both paths, and a fit to the plain form gave an
amplifier capacitance that changed sign across the band. The output noise
is i_n^2 through the front's current transfer and the pole-zero stage and
shaper transfers as measured, and the ENC is its rms over the model's peak
for one electron. The 662 keV line width adds the photoelectron statistics
of the APD (F / N_pe) and the ENC over the APD's gain in quadrature.

2 Block simulations
===================

The model bench (``python3 -m umbcsa.model_bench``) runs the decks in
benches/model at the corner that signoff sets, two at a time, and then the
channel bench at the untrimmed code and at one trimmed code (section 4). The decks share one wiring of the leaf cells, the pole-zero
stage and the shaper (benches/model/inc/stages.inc), each loaded by its next
stage and with the channel's estimated wire loads, and do not include the
channel netlist. A zero-volt ammeter between the CSA's pz port and the
pole-zero stage reads the pz current. A slip in the
channel's top-level wiring therefore shows as a disagreement between the
model and the whole channel. The planted fault channel_hold_from_pz, which
feeds the sample-and-hold from pz_out, is caught that way.

The decks are listed below.

===============  ===========================================================
Deck             Result
===============  ===========================================================
csa_step.sp      CSA output and pz current for 25 to 300 fC, and 25 fC at 20 pF
blocks_ac.sp     pole-zero stage, shaper and follower transfers, 10 Hz to 100 MHz,
                 and at the other seven codes, 100 Hz to 1 MHz
follower_dc.sp   DC transfer of the sample-and-hold and follower in track mode
noise.sp         input-referred noise at 20, 100 and 200 pF, without shot noise
channel.sp       held 100 fC signal and hold instant of the whole channel, at
                 code 4 and at the trimmed code
===============  ===========================================================

The front is fitted to the pz charge against time. Its largest residual
is 0.81 % to 1.08 % of the input charge at the three corners, about 0.2 %
of the pz charge, which is six times larger (front_fit_residual_pct of
`make model_records` on commit c6b05e9). The pole-zero stage is fitted from
100 Hz to 1 MHz and the shaper from 100 Hz to 500 kHz. Their largest
residuals in that band lie near its top, where the Sallen-Key feedthrough
sets in (section 3 gives the shaper's). Before the noise work both fits lay
within 1.7 % from 100 Hz to 200 kHz, and that band was not read again.

3 Accuracy
==========

The table below compares the model with the transistors in the model
bench, from `make model_records` of 2026-12-23 on commit c6b05e9 (doc/model.rst),
which runs `signoff sim signoff/umbcsa.toml model --corner tt,ss_cold,ff_hot`
with the csa core from its extracted layout. The ENC and INL of the
transistors come from the enc and inl benches of `make crossings` on the
same commit.

===================================  =======  =======  =======
Figure                               tt       ss_cold  ff_hot
===================================  =======  =======  =======
Held 100 fC, model (mV)              67.15    59.89    76.33
Held 100 fC, transistors (mV)        66.63    59.08    75.66
Difference (%)                       0.78     1.38     0.89
ENC at 100 pF, model (e-)            1127     1024     1209
ENC at 100 pF, enc bench (e-)        1125     1029     1206
INL, model (%)                       0.080    0.046    0.100
INL, inl bench (%)                   0.086    0.037    0.137
Shaper fit, largest residual (%)     20.4     33.2     11.0
===================================  =======  =======  =======

The model lies within 1.4 % of the transistors at every corner, and its
ENC within 0.5 % of the enc bench. The shaper's fit leaves its largest
residual at the top of its band (section 2). The model's INL lies within
0.04 % of full scale of the transistors'. It holds the shaper linear and
takes the gain against charge from the pz current and the follower alone,
so the pole-zero stage's own bend reaches it only through its virtual
ground, which the pz current sees.

4 Peaking-time code
===================

The static code tau_trim[2:0] selects one tap of each of the strings that
form Rfb, R1 and R2, so the three resistors scale together and the front
is not changed. The model keeps the one front fitted at code 4 and holds,
for each of the eight codes, its own pole-zero stage, shaper and shaper
baseline. The scales of the strings are not written into the model.
blocks_ac.sp runs code 4 over its whole band and then sets each other code
on the code sources of the testbench with alter, and the fits of section 2
are repeated on each code's transfer from 100 Hz to 1 MHz. Each code's
shaper baseline comes from its own operating point, because the follower's
transfer is not quite linear.

One trimmed code is checked at each corner. It is the code whose model
peak lies nearest 3.0 us, or the next nearest where that is the untrimmed
code 4, so that a code other than 4 is always checked. Of two codes equally
near, the lower is taken. channel.sp then runs again with tau_code set to
that code, and the model's held 100 fC signal, read at the hold instant of
that run, is compared with the channel's (row model_trimmed, at most 3 %).
The bench fails if the model's peaking time does not rise with the code.
If the channel's peak moves by less than half of the model's shift between
code 4 and the trimmed code, the code has not reached the channel: the
bench then prints a note that says so and withholds its trimmed figures,
so that row model_trimmed has no value and fails, while the untrimmed
comparison still judges the channel. The note does not start with
"Error:", because signoff voids a run that prints such a line, and the
untrimmed figures with it. The planted fault channel_hold_from_pz went
uncaught in CI while the bench first ended with an error at that check
(commit debfbaa) and then printed the withholding as an "Error:" line
(commit ba42a22); on commit 1166036 model_agreement catches it at 99.3 to
99.6 % (clean-clone CI of that commit).

The figures below come from
`signoff sim signoff/umbcsa.toml model --corner C` for tt, ss_cold and
ff_hot, one corner at a time on 2026-12-22, on the work tree of commit
3e1115a with the trim string and the model's code changes not yet
committed. The csa core was taken from its extracted layout and the other
cells from their schematics. The ratio of tau0 (Rfb Cfb) to its code 4 value reads 0.658 to
0.661 at code 0 and 1.451 to 1.453 at code 7 at the three corners, and the
sum a1 + tau_sk of the shaper rises with the code at every corner. The
shaper fit may put either real pole in tau_sk, and at tt it does so
differently above and below code 4, so a1 and a2 alone do not follow the
code. The largest shaper residual over the seven other codes is 30 %, 47 %
and 16 % at tt, ss_cold and ff_hot, at the top of the band as at code 4.

The model's peaking time of the 100 fC pulse at each code, in
microseconds, is given below.

====  =======  =======  =======
Code  tt       ss_cold  ff_hot
====  =======  =======  =======
0     2.356    2.776    1.938
1     2.506    2.954    2.058
2     2.672    3.154    2.192
3     2.856    3.376    2.340
4     3.058    3.652    2.504
5     3.348    3.984    2.730
6     3.660    4.360    2.984
7     4.024    4.798    3.286
====  =======  =======  =======

The trimmed code and the held signals at both codes are compared below.
The channel's peak is read on the hold capacitor in track mode.

=========================================  =======  =======  =======
Figure                                     tt       ss_cold  ff_hot
=========================================  =======  =======  =======
Trimmed code                               3        1        6
Peaking time at the code, model (us)       2.856    2.954    2.984
Peak at the code, transistors (us)         2.826    2.903    2.981
Held 100 fC at code 4, model (mV)          67.15    59.90    76.33
Held 100 fC at code 4, transistors (mV)    66.63    59.08    75.66
Difference at code 4 (%)                   0.78     1.38     0.89
Held 100 fC at the code, model (mV)        67.21    59.31    75.99
Held 100 fC at the code, transistors (mV)  66.71    59.06    75.34
Difference at the code (%)                 0.75     0.42     0.87
=========================================  =======  =======  =======

In these runs the pedestal current into pz did not scale with the code,
so the shaper baseline moved with it, from 0.671 V at code 0 to 0.408 V at
code 7 at tt in blocks_ac.sp. The whole channel's held baseline moved in
the same way (961.6 mV at code 4 and 992.7 mV at code 3 at tt).

The code runs add one whole-channel run (61 s at tt) and seven operating
points and AC sweeps (16 s) to the bench. Its CPU time at tt, the user and
system time of the signoff command, rose from 156 s to 237 s. A second
pair of runs, taken while other simulations shared the machine, read 197 s
and 255 s. A reset after alterparam would have added about 1.8 s a code,
because it reads the kit's models again, so blocks_ac.sp sets the code
sources with alter instead.

5 Design problems met
=====================

The problems below were met while the model was built, each with its
cause and fix.

Noise capacitance. A fit of i_p^2 + (2 pi f)^2 (C + C_a)^2 (e_w^2 + K_f / f)
to the three spectra missed by up to 11 dB and gave an ENC of 2175 e- at
tt against 1448 e-. The spectra are not of that form below 30 kHz, where
the amplifier capacitance of a free fit came out negative, because the
gate bias noise of Mf and the Mz stacks reaches the pz node on two paths
and partly cancels. The spectra are now solved exactly at each frequency
as alpha + beta C + gamma C^2.

Shaper feedthrough. With the fitted shaper in the noise integral the ENC
read 1323 e- against 1448 e- at tt. Above 1 MHz the Sallen-Key's
feedthrough passes series noise that the fitted double pole removes, and
the CSA's falling loop gain raises that noise there. The noise integral
now uses the measured transfers of the pole-zero stage and the shaper.

Rise against capacitance. With the CSA's rise fixed at its 100 pF value the
model read 12 % low at 20 pF and 9 % high at 200 pF. The closed-loop rise
scales with the capacitance at the CSA input, so csa_step.sp repeats one
event at 20 pF and the model scales tau_1 with C + C_in, where C_in comes
from the two rises (27 pF at tt). The model then lies within 4 % of the
enc bench from 20 to 200 pF.

Warnings as figures. A run of the fit printed numpy's overflow warning,
whose source line contains "fast_part = ...", and signoff read it as a
figure. The time constants are now fitted as logarithms, which cannot
overflow, and no warning is printed.

Planted fault. A wire load of 50 pF in place of 50 fF on the shaper output
moved the channel's held signal by 2.7 % at tt, too little for a fault that
must fail at every corner. The fault feeds the sample-and-hold from pz_out
instead, which leaves the conversion gain inside its rows (1.64 mV/fC at
tt) but takes the model row to 98 % at every corner.

Held pz node. The first csa_step.sp held pz at vref through a zero-volt
source in place of the pole-zero stage. The model then read 0.8 % to 1.4 %
below the channel and its INL at about half of the transistors' (0.066 %
against 0.13 % at tt), because the real stage's virtual ground moves with
the signal and changes the charge that Cpz and the Mz stacks pass. The deck
now drives the real pole-zero stage and reads the current with an ammeter,
and the model lies within 0.61 % with an INL within 0.02 % of the
transistors'.

Shaper fit after the noise work. ota_p's loop now crosses over near
0.5 MHz (Pole-zero stage, shaper and their OTAs, section 1.2), so the
shaper adds phase near the top of the fitted band, which the form with
one extra pole does not follow. The largest residual of the shaper fit rose
from 8 % to 31 % at ss_cold, while the held signal still agrees within
1.1 %. A form with a second extra pole, or a band ending at 200 kHz, would
follow it better. Neither was tried.
