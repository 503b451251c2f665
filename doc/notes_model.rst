==========================
Channel model, design notes
==========================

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
channel bench. The decks wire the leaf cells and the pole-zero stage and
shaper themselves, each loaded by its next stage and with the channel's
estimated wire loads, and do not include the channel netlist. A slip in the
channel's top-level wiring therefore shows as a disagreement between the
model and the whole channel. The planted fault channel_hold_from_pz, which
feeds the sample-and-hold from pz_out, is caught that way.

The decks are listed below.

===============  ===========================================================
Deck             Result
===============  ===========================================================
csa_step.sp      CSA output and pz current for 25 to 300 fC, pz held at vref
blocks_ac.sp     pole-zero stage, shaper and follower transfers, 10 Hz to 100 MHz
follower_dc.sp   DC transfer of the sample-and-hold and follower in track mode
noise.sp         input-referred noise at 20, 100 and 200 pF, without shot noise
channel.sp       held 100 fC signal and hold instant of the whole channel
===============  ===========================================================

The front is fitted to the pz charge against time, whose residual is below
0.6 % of the charge at the three corners. The pole-zero stage is fitted from
100 Hz to 1 MHz and the shaper from 100 Hz to 500 kHz. Their largest
residuals in that band lie near its top, where the Sallen-Key feedthrough
sets in (8 % at ss_cold). Within the pulse's own band, 100 Hz to 200 kHz,
both fits lie within 1.7 %.

3 Accuracy
==========

The held 100 fC signal of the model was within 0.8 % of the whole channel
at tt, 1.4 % at ss_cold and 0.5 % at ff_hot in the first runs of the bench
(``signoff sim`` during design, with the extracted csa core), and the model
lies below the transistors at each corner. The recorded figures are in
doc/model.rst.

An ENC taken with the fitted shaper in place of the measured transfers read
7 % to 9 % low, because the Sallen-Key feedthrough above 1 MHz passes the
series noise that the CSA's falling loop gain raises there. With the
measured transfers, the ENC at 100 pF at tt is 1438 e- against 1448 e- from
the enc bench.
