.. ------------------------------------------------------------------
.. notes_trim.rst  peaking-time trim, design notes
.. ------------------------------------------------------------------

=====================================
Peaking-time trim, design notes
=====================================

1 Trimmed resistors
===================

The three time constants of the channel (Rfb Cfb, R1 C1 and R2 C2) are
scaled together by the static code tau_trim[2:0]. The capacitors stay
fixed, because Cfb sets the gain Cpz/Cfb and C1 = 4 C2 R2/R1 sets the
shaper's double pole. Rfb, R1 and R2 are each a trimmed string (rtrim in
spice/trim.spice): a res_high_po string (W 0.35 um) with eight taps, one of
which a transmission gate joins to the far node. Only the chosen gate
conducts, so the part of the string beyond its tap carries no current. The
three strings take the same scale at every code, so C1 R1 = 4 C2 R2 and the
ratio of the shaper to tau0 hold at every code. A 3-to-8 decoder of kit
cells (sky130_fd_sc_hd__nand3_1 and inv_1) drives the gates. The code is
static, so the decoder draws no current.

The scales of the codes are given below. Code 4 (3'b100) is the untrimmed
one, which the locked peaking row reads. The scales are the resistance of
the Rfb string at each tap over that at code 4, from a DC run at tt.

=====  =======  ======
Code   Scale    Step
=====  =======  ======
0      0.664
1      0.736    1.108
2      0.815    1.108
3      0.904    1.109
4      1.000    1.107
5      1.130    1.130
6      1.278    1.131
7      1.450    1.134
=====  =======  ======

Each segment's length comes from R = 971.6 ohm/um L + 959 ohm, the fit of
a W 0.35 um res_high_po at tt, which includes the contact head of the
segment. The gates sit where their type conducts best. Rfb's gates join at
pz, near vref (1.1 to 1.55 V), where the pfet (W 8 um) carries the tap. R1
and R2 join near the shaper's 0.5 V, where the nfet does (W 4 um for R1 and
W 10 um for R2, with a W 2 um pfet). Each gate stays under 0.5 % of its
string at every corner.

2 Range of the code
===================

The kit's passives span 0.71 to 1.37 times their typical R C across the
crossings, but about 0.8 us of the peak at tt does not scale with R C (the
CSA rise and the two OTA loops), and more at the hot crossings with high
passives. A scan of the eight codes at the three corners and eight
crossings (peaking deck, tau_code stepped by alterparam, on the circuit of
this change before the Iped replica was added, which does not move the
peak) gave the scale that puts each peak at 3.0 us, from 0.625 at ff,
1.89 V, 85 C with high passives to 1.52 at ss, 1.71 V, -40 C with low
passives. A range of 0.73 to 1.42 with steps of 1.10 leaves both ends out,
so the range is 0.66 to 1.45, with steps of 1.11 below code 4 and 1.13
above it. The peak moves by 0.75 % for each 1 % of scale at tt, so the
largest step leaves a trimmed peak at most 4.7 % from 3.0 us. At the
three corners and eight crossings the search's peaks lay between 2.881 and
3.111 us on the schematic leaves (tau_trim bench on commit 269d791, and the
same in `make crossings` on commit c6b05e9). On the extracted leaves they
lie between 2.876 and 3.161 us (`make crossings` on commit 2416495,
datasheet section 4.3). At ff, 1.89 V, 85 C with high passives code 0 then
peaks 0.011 us beyond 3.15 us, so the range no longer reaches that
crossing, and the miss is listed in signoff/pending.

3 Pedestal current
==================

Iped is Vtop over Rrep, a replica of half of Rfb on the same code, so Iped
Rfb holds at every code. ped_dac holds the amplifier that sets it, the
filter that keeps its noise off pz and the pedestal DAC, which moves Vtop
(Pedestal DAC and Iped replica, design notes). Rrep, and Rfix, its copy at
the untrimmed code, are rtrim strings in the pedestal level of
spice/pz_stage.spice. Over the eight codes the PZ baseline moves by 5.5 mV
at tt, and the least room of the baselines to their ranges is 69 mV at
ss_cold and 162 mV at ff_hot (row trim_levels, CI run of the README).

4 Design failures
=================

4.1 Tap gates on the shaper's capacitor node
--------------------------------------------

The first cut gave R2's gates the same W 12 um nfet and W 24 um pfet at
each of its eight taps. Their junctions add about 130 fF to node b, which
is C2's node (13.4 pF), and the shaped 100 fC pulse fell by 1.7 % at tt
with its peak 10 ns later (peaking bench at tt, 68.72 mV against 69.96 mV
on the channel before the trim). At the shaper's 0.5 V only the nfet
conducts, so the pfets are now W 2 um and R2's nfets W 10 um. The pulse is
then 0.7 % below its former height and 5 ns later (69.39 mV, 3.0355 us).

4.2 Pedestal current fixed against a trimmed Rfb
------------------------------------------------

With the strings in place and Iped still the bias cell's fixed current,
the PZ baseline followed the code from 0.671 V at code 0 to 0.408 V at code
7 at tt, and reached 0.253 V at code 7 at ss_cold, below ota_p's 0.3 V
floor (trim_levels bench, margin -47 mV at ss_cold). Iped now comes from
the replica of section 3, and the planted fault ped_replica_fixed_code,
which ties Rrep to the untrimmed code, brings the same failure back (-57 mV
at ss_cold).

