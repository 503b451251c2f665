==========================================
Pole-zero stage, shaper and their OTAs
==========================================

1 Design
========

The pole-zero (PZ) stage is ota_n with Rfb in parallel with Cfb from pzo to
pz. Its non-inverting input sits on vref. The shaper is a unity-gain
Sallen-Key low-pass with ota_p as the follower (R1 from in to a, R2 from a to
b, C1 from a to out, C2 from b to vss).

Every resistor outside the OTAs is one res_high_po unit (W 0.35 um,
L 83.37 um, 83.9 kohm with the head resistance of the model). Every capacitor
outside the OTAs is the Cf unit of the csa cell (cap_mim_m3_1,
W = L = 17.32 um, 0.61 pF in the model). All ratios are therefore ratios of
unit counts, and the three time constants track each other. The elements are
listed in this table.

======== ======= ========== ===========================================
Element  Units   Value      Role
======== ======= ========== ===========================================
Rfb      6 R     503 kohm   tau0 = Rfb Cfb = 1.23 us
Cfb      4 C     2.44 pF    PZ gain Cpz/Cfb = 6/4
R1       3 R     252 kohm   R1 = 3 R2
R2       1 R     83.9 kohm
C1       16 C    9.77 pF    C1 R1 = 2 tau0
C2       12 C    7.32 pF    4 C2 R2 = 2 tau0
======== ======= ========== ===========================================

The unit was first 92.1 kohm (L 91.61 um), for tau0 = 1.35 us. It is now
83.9 kohm, because the loops add to the peaking time a part that does not
scale with R C (0.66 us at ss_cold, 0.35 us at ff_hot), and the shorter unit
centres the peak between those corners. The
stages were sized for vref = 1.25 V and Iped = 1.42 uA (a PZ baseline of
0.465 V). In the channel vref sits near 0.9 V at tt and Iped is 0.71 uA,
which puts the baseline near 0.5 V. Over the corners and crossings of
section 8, vref moves from 0.65 V (ss_cold_lowrc) to 1.13 V (ff_hot_highrc)
and the pzo baseline from 0.33 V to 0.71 V. The shaper
impedance is about a quarter of that of a design with C2 = 2 pF, which halves
the noise of R1 and R2 at the output (section 5). If the Cf unit of the csa
cell changes, Cfb, C1 and C2 must follow it.

1.1 ota_n
---------

ota_n is a PMOS-input two-stage Miller OTA. vref is a pfet_01v8 source-gate
voltage below vdd, so a pfet_01v8_lvt pair on vref leaves its tail between
0.27 V and 0.40 V at every corner and crossing of section 8. An NMOS pair
follows vref down instead, which left the tail of the first design near
50 mV at ss and -40 C (section 7). The body of the pair is on vdd. The load
and the second stage are nfet_01v8_lvt units. The ibn pin still holds an
nfet_01v8 diode, and M9 mirrors half of its current into the PMOS reference
M10, which biases the tail and the second-stage source. The devices are
listed below.

===== ================= ========= ======== =====================================
Name  Device            W / L um  mult     Purpose
===== ================= ========= ======== =====================================
M1    nfet_01v8         4 / 2     2        ibn reference diode, 5 uA
M9    nfet_01v8         4 / 2     1        2.5 uA into M10
M10   pfet_01v8         12 / 2    1        PMOS reference diode
M2    pfet_01v8         12 / 2    4        tail, 10 uA
M3 M4 pfet_01v8_lvt     80 / 2    1        input pair, 160 um2 each
M5 M6 nfet_01v8_lvt     3 / 6     2        mirror load
M7    nfet_01v8_lvt     3 / 6     7        second stage, 17.5 uA
M8    pfet_01v8         12 / 2    7        second-stage source
RZ    res_high_po       0.35 / 20          20.9 kohm zero resistor
CC    cap_mim_m3_1      22 / 22            0.98 pF Miller capacitor
===== ================= ========= ======== =====================================

The OTA draws 35 uA with its 5 uA reference. The second stage carries
17.5 uA rather than 20 uA to pay for the 2.5 uA of M10. L 6 um in the load
keeps the mirror pole clear of the PZ crossover, and RZ is twice the length
of the first design's. In the sizing trials (plain ngspice runs on copies of
the pz_loop deck) a load of L 8 um cost 11 degrees of PZ phase margin at
ff_hot, and doubling RZ gained 8 degrees.

Note that ota_n is sized for the PZ loop, whose feedback factor is about 0.4.
As a unity-gain follower into 1.5 pF it has about 29 degrees of margin (plain
ngspice run at tt with the input at 0.9 V), and it must not be used at unity
gain.

1.2 ota_p
---------

ota_p is a PMOS-input two-stage Miller OTA. The input pair is pfet_01v8_lvt
with its body on vdd. A body tied to the tail raised the headroom at the top
of the range but left the pair at 0.12 V drain-source at a 0.45 V input, where
the loop gain fell from 71 dB to 56 dB. The load and the second stage are long
nfet_01v8_lvt units for low gm and flicker noise. Their low threshold keeps
d1 near 0.7 V, so the pair stays saturated at the lowest shaper input
(section 7). The capacitor CL on the output sets the wideband noise of the
output node (section 5), and CB filters the noise of the reference diode and
of the bias line.

===== ================= ========= ======== =====================================
Name  Device            W / L um  mult     Purpose
===== ================= ========= ======== =====================================
M1    pfet_01v8         4 / 2     1        ibp reference diode
M2    pfet_01v8         4 / 2     2        tail, 10 uA
M3 M4 pfet_01v8_lvt     40 / 1    1        input pair
M5 M6 nfet_01v8_lvt     4 / 6     1        mirror load
M7    nfet_01v8_lvt     4 / 6     4        second stage, 20 uA
M8    pfet_01v8         4 / 2     4        second-stage source
RZ    res_high_po       0.35 / 10          10.9 kohm zero resistor
CC    cap_mim_m3_1      22 / 22   MF 8     7.84 pF Miller capacitor
CL    cap_mim_m3_1      17.32     MF 6     3.66 pF output capacitor
CB    cap_mim_m3_1      17.32     MF 4     2.44 pF bypass from ibp to vdd
===== ================= ========= ======== =====================================

2 Ports
=======

Both OTAs have the ports inp inn out ibn (ibp) vdd vss in that order. The bias
pins hold a diode, and their voltages at tt with 5 uA are given here.

====== ======================== ===================================
Pin    Current                  Voltage (tt, ss -40 C, ff 85 C)
====== ======================== ===================================
ibn    5 uA sourced into ota_n  0.65 V at tt
ibp    5 uA sunk from ota_p     0.52 V, 0.34 V, 0.69 V
====== ======================== ===================================

The bias cell must sink the ibp current with its drain at 0.34 V at ss and
-40 C.

3 Figures at tt
===============

The figures of sections 3 to 6 were taken on the first design of the OTAs
(nfet_01v8 input pair in ota_n, nfet_01v8 load in ota_p) and were not rerun
after the changes of section 7. Section 8 gives the project's benches on the
present design.

The figures below come from ngspice runs of the schematic netlists at tt,
1.80 V and 27 C, with mismatch off unless stated. These testbenches are not
part of the project's benches; the project's pz_loop, shaper_loop and
peaking benches run the stages in the channel. The
open-loop runs close the loop at DC through 1 MH and load ota_n with 1.5 pF
and ota_p with 2.5 pF. The swing is the output range over which the DC gain
into 562 kohm (ota_n) or 1 Mohm (ota_p) stays within 20 dB of its peak.

=============================== ================ ================
Figure                          ota_n            ota_p
=============================== ================ ================
Supply current with reference   35.6 uA          34.9 uA
Open-loop DC gain               79.6 dB          75.9 dB
Unity-gain frequency            13.2 MHz         1.47 MHz
Follower offset, mismatch off   -0.04 mV         0.07 mV
Offset sigma, tt_mm, 20 draws   1.29 mV          2.13 mV
Follower input range            0.90 to 1.65 V   0.30 to 1.20 V
Output swing                    0.14 to 1.58 V   0.26 to 1.56 V
=============================== ================ ================

The follower input range is where the offset stays below 1 mV. The sweeps ran
from 0.90 V to 1.70 V and from 0.20 V to 1.20 V, so 0.90 V and 1.20 V are ends
of the sweep and not limits. The mismatch figures come from one run of 20
draws at a fixed seed (rndseed 17), with both OTAs as followers at 1.25 V and
0.55 V.

4 Loop stability
================

The loop gain is measured by the double injection of Tian. A 0 V source is
placed between the OTA output and the rest of its loop, with its positive node
on the OTA side, and the AC current is injected into the OTA output. With Vv,
Iv from the voltage run and Vi, Ii from the current run (the node voltage on
the OTA side and the current of the 0 V source as ngspice reports it), T =
-1/(1 - 1/(2 (Iv Vi - Vv Ii) + Vv + Ii)) is positive at low frequency and the
margin is 180 degrees plus its phase at unit magnitude. On a loop of two ideal
poles (1000 at DC, 159 Hz and 100 kHz) this gave 42.9 degrees at 108 kHz,
which is the analytic value.

The PZ loop is loaded by Rfb and Cfb, by the six Cpz units to a 1.25 V source
that stands in for the CSA output, by 3.33 Mohm for the six Mz stacks, by
Iped, and by the shaper with ota_p. The shaper loop is cut at the ota_p
output, ahead of C1, the inverting input and the sample-and-hold. The
sample-and-hold is stood in for by 30 fF at the shaper output and 2 pF behind
a switch resistance. The results are listed below.

=========================== ========== ========= =========== ==========
Loop and load               T at 10 Hz Crossover Phase       Gain
                                                 margin      margin
=========================== ========== ========= =========== ==========
PZ, 3 kohm switch           76.9 dB    5.37 MHz  62.3 deg    16.2 dB
Shaper, 3 kohm switch       72.2 dB    1.28 MHz  88.2 deg    31.3 dB
Shaper, 100 ohm switch      72.2 dB    1.29 MHz  88.0 deg    29.8 dB
Shaper, switch open         72.2 dB    1.34 MHz  93.7 deg    26.8 dB
=========================== ========== ========= =========== ==========

5 Step response and noise
=========================

A charge of 600 fC (100 fC at the CSA input) was pulled out of pz in 10 ns on
the loop testbench of section 4, with the 3 kohm switch and 2 pF.

=============================================== ===================
Figure                                          Value
=============================================== ===================
pzo baseline                                    0.465 V
pzo step (Q/Cfb = 246 mV)                       242.5 mV
pzo decay, fit from 1.5 us to 5 us              1.33 us
Shaper peak                                     66.0 mV
Shaper peak over pzo step (CR-RC2: 0.271)       0.272
Peak time after the charge                      2.98 us
Residual 15 us after the charge                 0.16 %
Gain, 0 to 300 fC at the CSA input              0.657 mV/fC
INL of the shaper peak, 7 charges               0.13 % of full scale
=============================================== ===================

The decay is 1.33 us rather than the 1.35 us that an ideal amplifier gives in
the same testbench. The difference is the finite loop gain of ota_n, which is
38 dB at 100 kHz in the loop run.

The noise was taken by .noise at the shaper output from 0.1 Hz to 100 MHz
(Sparse solver) and divided by the peak gain of the step run. The charge at pz
divided by 6 is given as the charge at the CSA input. The 3.33 Mohm stand-in,
Iped and vref are noiseless, so the table holds the PZ stage and the shaper
alone.

======================== =========== ==============
Source                   Output      CSA input
======================== =========== ==============
ota_p                    75.8 uV     717 e-
R1 and R2                33.4 uV     315 e-
Rfb                      25.2 uV     238 e-
ota_n                    20.6 uV     194 e-
Total                    89.0 uV     841 e-
======================== =========== ==============

The total is 5050 e-at pz. The allocation of 150 e-to the PZ stage, shaper and
sample-and-hold (umbcsa architecture, section 4) is not met. Rfb (238 e-)
belongs to the parallel allocation, and the rest is 807 e-. Half of the output
noise power lies above 1 MHz (62.6 uV of the 89.0 uV lie below 1 MHz), and
almost all of that is ota_p. There the follower noise is set by the
capacitance of its output node and not by its input pair. With the signal at
0.66 mV/fC, kT/C of the 2 pF hold capacitor alone is 45 uV, or 430 e-at the
input, so the allocation cannot be met at this signal level and hold
capacitance. With the switch open the total is 927 e-.

6 Corners
=========

The testbench of section 4 was run once at two corners without any tuning,
with nominal passives. The CSA output stand-in was 40 mV below vref and Iped
was set for a baseline near 0.5 V to 0.6 V.

=============================== ======================== ========================
Figure                          ss, 1.71 V, -40 C        ff, 1.89 V, 85 C
=============================== ======================== ========================
vref, CSA output, Iped          1.13 V, 1.09 V, 1.12 uA  1.54 V, 1.50 V, 1.67 uA
pzo baseline                    0.554 V                  0.560 V
PZ phase margin                 66.2 deg                 60.7 deg
Shaper phase margin             91.5 deg                 87.6 deg
pzo decay                       1.25 us                  1.42 us
Peak time after the charge      2.78 us                  3.20 us
Noise at the CSA input          744 e-                   922 e-
=============================== ======================== ========================

With nominal passives the unit resistor is 89.5 kohm at -40 C and 95.2 kohm at
85 C, so R C falls when cold and rises when hot. The passive corners were not
run.

7 Problems met
==============

The following failures were met while sizing, each with its cause and fix.

- A pfet_01v8 mirror load in the first ota_n would sit near 0.6 V at 5 uA
  (threshold near 1.0 V), below the source of the input pair at vref. The
  load and the second stage were made pfet_01v8_lvt. The same threshold
  rules out pfet_01v8 for the ota_p input pair at 0.45 V.
- With the body of the ota_p pair on its tail, the pair had 0.12 V across it
  at a 0.45 V input and the loop gain fell by 15 dB. The body is on vdd.
- The first shaper (C2 1.8 pF, R2 375 kohm) with a 1 pF Miller capacitor in
  ota_p gave about 2150 e-at the CSA input. The flicker noise of a short
  mirror load and the wideband noise of the output node dominated. The shaper
  impedance was cut by four, the ota_p load and second stage were made long,
  Cc was raised to 7.8 pF and CL 3.66 pF was added, for 841 e-.
- The noise of the ibp diode reached the output through the second-stage
  source (65 uV). CB 2.44 pF on the bias line brought it to 23 uV.
- The first ota_n had an nfet_01v8 input pair on vref. At ss and -40 C vref
  falls to 0.65 V, and the pair needed about 0.6 V of gate-source voltage,
  which left the tail at 33 mV to 50 mV and up to 76 mV short of its Vdsat
  (ss_cold, ss_cold_nom and ss_cold_lowrc). pz still followed vref, so no
  row of the specification failed. In sizing trials (plain ngspice runs) an
  nfet_01v8_lvt pair raised the tail only to 0.11 V at ss_cold_lowrc, which
  left at most 65 mV of margin even with a tail four times wider. ota_n now
  has a pfet_01v8_lvt pair with an NMOS load. Because vref tracks vdd
  through a pfet_01v8 source-gate voltage, the tail voltage of a PMOS pair
  barely moves over the corners, and the least margin of ota_n is now
  148 mV.
- At ff, 1.71 V and 85 C (ff_hot_low) the shaper input rests at 0.47 V, and
  the nfet_01v8 load of ota_p held d1 at 0.86 V. The input pair then had
  0.10 V across it, 15 mV short of its Vdsat, and the shaper loop gain at
  10 Hz fell to 44 dB. The load and the second stage are now nfet_01v8_lvt
  4/6 units, which hold d1 at 0.70 V there and leave the pair 145 mV of
  margin. In the sizing trials a wider nfet_01v8 load (6/6) reached 107 mV
  but raised the ENC at tt by about 1 %, while the lvt units lowered it.

8 Corners and crossings
=======================

The ota_margin bench places the front end as the loop benches do, takes the
operating point and prints the least Vds - Vdsat over the transistors of each
OTA (magnitudes for PMOS). The table below gives it with the phase margins of
the pz_loop and shaper_loop benches. The figures come from one run of
signoff sim with the three benches at the three corners of the specification
and the eight crossings, on the schematic netlists.

=============== ========== ============= ============ ============
Corner          PZ loop    Shaper loop   ota_n        ota_p
                margin     margin        least        least
                (deg)      (deg)         Vds - Vdsat  Vds - Vdsat
                                         (mV)         (mV)
=============== ========== ============= ============ ============
tt              67.5       93.0          221          301
ss_cold         75.4       96.5          211          259
ff_hot          61.2       89.1          229          264
tt_cold         70.4       95.8          258          312
tt_hot          66.1       90.6          191          295
ss_cold_nom     70.0       94.7          203          212
ff_hot_low      61.0       89.3          228          145
ss_cold_lowrc   63.9       92.1          182          157
ff_cold_lowrc   64.4       94.9          303          343
ff_hot_highrc   72.2       94.1          255          395
ss_hot_highrc   70.8       91.7          148          268
=============== ========== ============= ============ ============

With the first design the ota_n margin was -41 mV at ss_cold, -58 mV at
ss_cold_nom and -76 mV at ss_cold_lowrc, and the ota_p margin was -15 mV at
ff_hot_low. The PZ phase margin was 55.1 degrees at ff_hot.

The enc, peaking and channel benches were run on the present design at the
three corners of the specification. Their figures are listed here.

=============================== ========== ========== ==========
Figure                          tt         ss_cold    ff_hot
=============================== ========== ========== ==========
ENC at 100 pF and 2 nA          1400 e-    1338 e-    1414 e-
Peaking time                    3.18 us    3.90 us    2.52 us
Gain, 100 fC held (mV/fC)       0.628      0.562      0.628
Supply current of ota_n         35.0 uA    22.6 uA    51.6 uA
Supply current of ota_p         34.8 uA    23.0 uA    50.9 uA
=============================== ========== ========== ==========

The supply currents include the 5 uA reference of each OTA and follow the
bias cell, which delivers less than 5 uA at ss_cold and more at ff_hot. They
were read from the device currents at the operating point of the ota_margin
bench. The ENC of the first design was 1438 e-, 1386 e- and 1452 e- in the
last signoff run. The peaking time at ss_cold is unchanged, because it is set
by R C.
