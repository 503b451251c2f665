.. ------------------------------------------------------------------
.. notes_hold.rst  sample-and-hold and output follower, design notes
.. ------------------------------------------------------------------

=====================================
Sample-and-hold, design notes
=====================================

1 Hold path
===========

1.1 Switch and hold capacitor
-----------------------------

The shaper output reaches the hold capacitor CH through a CMOS
transmission gate. Its NMOS (nfet_01v8, W 2 um) carries the low inputs and
its LVT PMOS (W 4 um, L 0.35 um) the high ones, for about 0.6 kohm in
track. Half-size dummies on the CH side take back the channel charge of the
switch when it opens. The phase drivers are small inverters, because they
load only the switch gates. CH is 4 pF (four 1 pF cap_mim_m3_1 units) with
its bottom plate on vss, so that the kT/C of a hold is at most 32 uV at
27 C, 330 e- at the conversion gain. hold is asserted high, and the switch
then opens.

1.2 Follower and its bias
-------------------------

An LVT PMOS source follower MSF (W 20 um, L 0.5 um, body on its source)
reads CH and drives out. Its current source MCS is mirrored 1:1 from the
diode MBD, which takes the 5 uA of the bias line ibp_sh. MBD and MCS are
equal pfet_01v8_lvt devices of W 8 um and L 8 um. The gate of MCS is not
tied to the diode. It is fed through RF (res_high_po, W 0.35 um, L 1000 um,
about 1 Mohm) and held to vdd by CF (4 pF of cap_mim_m3_1), a pole near
40 kHz. CO (6 pF of cap_mim_m3_1) is placed from out to vss inside the
cell, beside the 2 pF load.

The devices and the reason for each size are listed below.

======  =================================  ========================================================================
Device  Size                               Reason
======  =================================  ========================================================================
MSF     LVT, W 20 um, L 0.5 um             weak inversion, Vsg near 0.4 V at 5 uA at tt
MCS     LVT, W 8 um, L 8 um                gm/Id near 5, so its gm is a third of that of MSF
MBD     LVT, W 8 um, L 8 um                equal to MCS, so the mirror is 1:1
RF      res_high_po, W 0.35 um, L 1000 um  far above 1/gm of MBD, so the diode and bias noise stay below that of RF
CF      4 pF to vdd                        kT/C of the gate near 100 e- at out
CO      6 pF to vss                        follower noise near 210 e- with the 2 pF load
======  =================================  ========================================================================

The follower's own channel noise reaches out as about gamma kT/C over the
capacitance at out, whatever its current, so only CO bounds it. The
current source adds the same noise power scaled by its gm over the
follower's,
which the low gm/Id of MCS keeps near a third. The bias cell and the diode
reach MCS only below the RF CF pole.

2 Noise at the held output
==========================

2.1 Method
----------

The enc_held bench is the enc bench read at out in track mode, with the
switch, CH, the follower and the 2 pF load as built. The gain comes from
10 fC with a 90 ns decay at out, and the ammeter reads the charge back.
Its row enc_held holds the figure at 1800 e- at every corner. The hold path
may add at most 10 % to the shaper's ENC at the same corner.

The bench also prints the ENC at ch (ch_enc_e) from a second .noise in
the same run, integrated to 10 GHz so that the whole noise of the switch
and CH is counted. Note that the follower's bandwidth, about 1.5 MHz with CO
and the load, also filters the shaper's own noise above it at out in track
mode. CH samples that noise in full when the switch opens, so the
track-mode figure at out reads below the shaper's. The held output is
better estimated by ch_enc_e and the shares of the follower side (MSF,
MCS, MBD, RF and the ibp_sh branch of the bias cell) at out, added in
power.

2.2 Figures
-----------

The figures below come from `signoff sim signoff/umbcsa.toml enc
--corner tt,ss_cold,ff_hot -j 2` and the same command with enc_held. The
runs before the change were made on commit a7a21ba with the enc_held bench
added, and those after on commit 96e20dd. The held estimate is ch_enc_e
and the follower side's shares added in power.

=======================================  =======  =======  =======
Figure (e- rms)                          tt       ss_cold  ff_hot
=======================================  =======  =======  =======
enc before, shaper_out                   1448     1380     1468
enc_held before, out in track            1782     1701     1795
enc after, shaper_out                    1423     1357     1439
enc_held after, out in track             1330     1267     1347
ENC at ch after (ch_enc_e)               1428     1362     1446
Follower side at out after               266      260      271
Held estimate after                      1452     1386     1471
Held estimate against enc after          +2.1 %   +2.1 %   +2.2 %
=======================================  =======  =======  =======

With the shaper's noise work of the OTAs and bias cell in the channel as
well, enc reads 1171, 1080 and 1242 e-, enc_held 1160, 1068 and 1230 e-
and the ENC at ch 1194, 1102 and 1265 e- at tt, ss_cold and ff_hot
(`make signoff` of 2026-12-22 on commit 905ff9c), so the ENC at ch lies
about 2 % above the enc row at every corner (Noise of the channel, design
notes).

The enc row itself fell by about 25 e-, because the larger CH loads the
shaper output through the switch and filters the amplifier noise that the
Sallen-Key passes at high frequency.

The hold path's shares at out at tt are given below, from the same runs.

===============================  ======  =====
Device                           Before  After
===============================  ======  =====
xhold.xmbd (diode)               609     21
xfront.xbias.xmnsha (ibp_sh)     532     29
xhold.xmcs (current source)      429     118
xhold.xmsf (follower)            402     216
xfront.xbias.xmnshb (ibp_sh)     311     20
xhold.xmns (switch)              119     44
xhold.xrf (filter resistor)      none    94
===============================  ======  =====

The ENC at ch, integrated to 10 GHz, lies only 5 e- above the enc row at
tt, so the switch adds far less than the 467 e- that kT/C on 2 pF gives
by hand. That figure assumes an ideal source behind the switch, while the
shaper output has an impedance of its own at high frequency. The kT/C
bound of section 1.1 therefore stands as the worst case.

3 Levels and power
==================

An operating point of the bias cell and the hold cell alone, with the
input held at the shaper baseline and 0.25 V above it (beyond the swing of
300 fC), gives the levels below. This was a plain ngspice run outside the
project, on commit dcff39c, which differs from the cell as built only in
CH, a capacitor that no operating point sees.

=====================================  =======  =======  =======
Figure                                 tt       ss_cold  ff_hot
=====================================  =======  =======  =======
Follower current (uA)                  5.0      3.3      7.3
out at the baseline (V)                0.952    1.030    0.867
out 0.25 V above the baseline (V)      1.193    1.272    1.107
MCS Vsd there (V)                      0.61     0.44     0.78
MCS Vdsat (V)                          0.36     0.24     0.51
MSF Vsg at the baseline (V)            0.40     0.61     0.23
=====================================  =======  =======  =======

out stays below vdd - 0.2 V with 0.24 V to spare at ss_cold, and MCS and
MSF stay saturated. In the channel the held output for 300 fC at ss_cold is
1.192 V against the limit of 1.51 V (inl bench at the three corners on
commit 96e20dd). The channel draws 0.864 mW at tt, 0.540 mW at ss_cold
and 1.325 mW at ff_hot (power bench, `signoff sim` at the three corners
on commit 96e20dd), against 0.90 mW at tt and 1.39 mW at ff_hot before
the change. The hold path now takes 10 uA at tt instead of 32.5 uA. The
excess over 1.2 mW at ff_hot in that run was the rise of the bias currents
with temperature, mostly in the input array on vdd_in (449 uA), which the
hold path does not carry. With the steadier bias cell (Bias and injection
cells, design notes) the channel draws 0.879, 0.652 and 1.129 mW at tt,
ss_cold and ff_hot (row power_max, `make signoff` of 2026-12-22 on commit
905ff9c).

4 Previous design
=================

The follower ran at 27.5 uA from a 2:11 mirror of ibp_sh (MBD 2 x W 8 um,
L 2 um, MCS 11 of the same units, pfet_01v8) with only the 2 pF load at
out. The mirror multiplied the channel noise of the diode and of the bias
cell's ibp_sh branch by 5.5 in current, with no filter, and the current
source worked at a gm close to that of the follower. The held output read
1782 e- at tt against 1448 e- at shaper_out (+23 %). The fix is the 1:1
mirror with the RC on its gate, a current source in strong inversion and
CO, as in section 1.2. CH was then doubled to 4 pF to bound the kT/C of a
hold, although the switch's share at out was only 119 e- at 2 pF (section
2.2).
