.. ------------------------------------------------------------------
.. notes_noise.rst  noise at the shaper and at the held output
.. ------------------------------------------------------------------

=====================================
Noise of the channel, design notes
=====================================

1 Where the noise is read
=========================

Two benches read the ENC at 100 pF and 2 nA by the same method, .noise
over the gain of a 10 fC charge with a 90 ns decay. The enc bench reads it
at shaper_out, where the row of the specification is judged. The enc_held
bench reads it at out in track mode, with the hold switch, CH, the follower
and its bias as built and the 2 pF load, where the system ADC reads the
channel. In track mode the follower's bandwidth of about 1.5 MHz filters
the shaper's noise above it, while a hold freezes that noise on CH in
full. The enc_held bench therefore also prints the ENC on CH integrated to
10 GHz (ch_enc_e), and the held output is judged by the larger of the two.

2 ENC before and after
======================

The table below gives the ENC of the channel before the noise work (runs of
`signoff sim signoff/umbcsa.toml enc enc_held` on commit a7a21ba with the
enc_held bench added, detector on vss) and after it (`make signoff` of
2026-12-22 on commit 905ff9c, detector on vdd_in, which leaves every noise
figure unchanged because the bench's vdd_in is an ideal source).

=====================================  =======  =======  =======
ENC (e- rms)                           tt       ss_cold  ff_hot
=====================================  =======  =======  =======
Shaper output, before                  1448     1380     1468
Held output in track mode, before      1782     1701     1795
Shaper output, after (row enc)         1171     1080     1242
Held output in track mode, after       1160     1068     1230
(row enc_held)
On CH to 10 GHz, after                 1194     1102     1265
=====================================  =======  =======  =======

The aims were 1300 e- at the shaper and 1400 e- at out at every corner,
with the hold path adding at most 10 % to the shaper's figure. Both aims
are reached at the three corners. The ENC on CH lies 1.8 % to 2.0 % above
the shaper's, so the hold path adds about 2 %.

3 Device shares
===============

Each bench's log lists the largest shares by device, referred to the input
in electrons. The shares at the shaper output at tt are given below, before
and after. x0 is the input array, x5 the fold sinks, x22 the cascode load
source and x128 the cascode bias diode of the csa cell, m3 to m8 the
devices of ota_p, and mn3a, mn4a, mp1a and mped the beta-multiplier core
and the Iped stack of the bias cell.

=====  ===============================  =====  ===============================  =====
Rank   Before                           e-     After                            e-
=====  ===============================  =====  ===============================  =====
1      xcsa.x0                          632    xcsa.x0                          642
2      xcsa.x5                          402    xcsa.x5                          308
3      ota_p xm7                        318    xcsa.x22                         189
4      bias xmn3a                       251    ota_p xm6                        180
5      bias xmn4a                       243    ota_p xm5                        171
6      ota_p xm6                        240    bias xmpeda                      168
7      ota_p xm8                        231    ota_p xm4                        161
8      xcsa.x128                        228    ota_p xm3                        161
9      ota_p xm5                        226    ota_p xm7                        158
10     ota_p xm3                        210    bias xmpedb                      155
11     ota_p xm4                        209    bias xmp1a                       154
12     xcsa.x22                         202    bias xmn3a                       146
=====  ===============================  =====  ===============================  =====

The log now also lists resistors. After the work the largest are the bias
core's resistor R1 (148 e-), each unit pair of the shaper's R2 (120 e-)
and each Rfb unit (96 e-). Before it, the csa_filter resistors on the sink,
load and cascode gates gave 323, 168 and 208 e-, which the transistor list
did not show.

The shares at the held output at tt are given below. Before the work the
follower's 2:11 mirror and the bias line that fed it led the list.

=====  ===============================  =====  ===============================  =====
Rank   Before                           e-     After                            e-
=====  ===============================  =====  ===============================  =====
1      xcsa.x0                          632    xcsa.x0                          637
2      xhold.xmbd                       609    xcsa.x5                          305
3      bias xmnsha                      532    xhold.xmsf                       196
4      xhold.xmcs                       429    xcsa.x22                         187
5      xcsa.x5                          402    ota_p xm6                        169
6      xhold.xmsf                       402    bias xmpeda                      169
7      bias xmnshb                      311    ota_p xm5                        161
8      ota_p xm7                        286    bias xmpedb                      155
9      bias xmn3a                       240    ota_p xm4                        152
10     ota_p xm6                        236    ota_p xm3                        152
=====  ===============================  =====  ===============================  =====

4 What changed
==============

The shaper's figure came down through four changes (Bias and injection
cells, OTAs and CSA design notes). The CSA bias filters were lengthened and
loaded so that their resistors' noise stays off the sinks, the load and the
cascode. ota_p got a filtered bias line, a larger Miller capacitor (which
moves its crossover from 1.3 MHz to 0.5 MHz) and a larger output
capacitor. The shaper's resistors became pairs of units in parallel, which
halves its impedance. The bias core's NMOS mirror became a stack of four
larger devices, and its resistor an n+ diffusion resistor, which also
steadies the currents across corners.

The held output came down through the hold path (Sample-and-hold, design
notes): the follower's current source is mirrored 1:1 through an RC filter
at 40 kHz, CO of 6 pF at out bounds the follower's bandwidth, and CH is
4 pF. No gain stage was added, so the spread of the shaper's baseline
across corners, the baseline mismatch and the follow of vdd_in are not
multiplied at the hold node.

The largest share left outside the csa cell is the Iped stack's own noise,
about 300 e- over its four devices at tt. Source degeneration would lower
it, but it needs about 0.5 V of drop, and only 0.79 V is left across the
stack at ff_hot.
