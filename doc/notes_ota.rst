==========================================
Pole-zero stage, shaper and their OTAs
==========================================

1 Design
========

The pole-zero (PZ) stage is ota_n with Rfb in parallel with Cfb from pzo to
pz. Its non-inverting input sits on vref. The shaper is a unity-gain
Sallen-Key low-pass with ota_p as the follower (R1 from in to a, R2 from a to
b, C1 from a to out, C2 from b to vss).

Every resistor outside the OTAs is made of one res_high_po unit (W 0.35 um,
L 83.37 um, 83.9 kohm with the head resistance of the model), and every
capacitor outside the OTAs of the Cf unit of the csa cell (cap_mim_m3_1,
W = L = 17.32 um, 0.61 pF in the model). All ratios are therefore ratios of
unit counts, and the three time constants track each other. The elements are
listed in this table.

======== ============= ========== ===========================================
Element  Units         Value      Role
======== ============= ========== ===========================================
Rfb      6 R in series 503 kohm   tau0 = Rfb Cfb = 1.23 us
Cfb      4 C           2.44 pF    PZ gain Cpz/Cfb = 6/4
R1       3 pairs of R  126 kohm   R1 = 3 R2
R2       1 pair of R   42.0 kohm
C1       29 C          17.7 pF    C1 R1 = 0.91 x 2 tau0
C2       22 C          13.4 pF    4 C2 R2 = 0.92 x 2 tau0
======== ============= ========== ===========================================

Each pair is two units in parallel, which halves the shaper impedance and
takes about 30 % off the noise of R1 and R2 at the output. C1 R1 and
4 C2 R2 sit 9 % and 8 % below 2 tau0, because the slower ota_p of section
1.2 adds about 0.2 us to the peaking time that does not scale with R C.
The unit of 83.9 kohm (first 92.1 kohm) centres the peak between ss_cold
and ff_hot in the same way. If the Cf unit of the csa cell changes, Cfb, C1
and C2 must follow it.

The PZ baseline is vref minus iped Rfb. In the channel it rests at 0.38 V,
0.56 V and 0.73 V at ss_cold, tt and ff_hot (Bias and injection cells,
design notes, section 1.5), inside the 0.3 V to 1.1 V input range of ota_p.

1.1 ota_n
---------

ota_n is a PMOS-input two-stage Miller OTA. vref is a pfet_01v8 source-gate
voltage below vdd, so a pfet_01v8_lvt pair on vref leaves its tail between
0.27 V and 0.40 V at every corner and crossing of the crossings run on the
earlier channel. An NMOS pair follows vref down instead, which left the
tail of the first design near 50 mV at ss and -40 C (section 5). The body of the pair is on vdd. The load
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
with its body on vdd. The load and the second stage are long nfet_01v8_lvt
units for low gm and flicker noise. Their low threshold keeps d1 near 0.7 V,
so the pair stays saturated at the lowest shaper input (section 5).

The reference diode M1 feeds the tail M2 and the second-stage source M8
through RF (ten res_high_po units of L 100 um, 0.94 Mohm) and a pfet_01v8
gate capacitor MCF of 3000 um2 (about 25 pF) to vdd. This filter has its
corner near 7 kHz, where the loop still holds the output, and it keeps the
noise of M1 and of the bias sink off M8. At higher frequencies the current
noise of M8 reaches the output without loop gain. The resistor's own noise
at the gates falls as 1/(R C^2) in the shaper's band, so the capacitor is
large.

Above the crossover the output node is held only by M7, so M7 and M8 give
it about kT/CL of wideband noise, which CL of 18.3 pF lowers. Cc of 15.7 pF
puts the crossover of the Sallen-Key loop near 0.5 MHz, which narrows the
band of the first stage's white noise. RZ is short (about 3 kohm), because
its own noise also reaches the output above the crossover. The phase margin
stays above 70 degrees with the right-half-plane zero that RZ leaves.

===== ================= ========= ======== =====================================
Name  Device            W / L um  mult     Purpose
===== ================= ========= ======== =====================================
M1    pfet_01v8         4 / 2     1        ibp reference diode
RF    res_high_po       0.35/100  10       0.94 Mohm bias filter
MCF   pfet_01v8         50 / 20   3        25 pF gate capacitor of the filter
M2    pfet_01v8         4 / 2     2        tail, 10 uA
M3 M4 pfet_01v8_lvt     40 / 1    1        input pair
M5 M6 nfet_01v8_lvt     4 / 6     1        mirror load
M7    nfet_01v8_lvt     4 / 6     4        second stage, 20 uA
M8    pfet_01v8         4 / 2     4        second-stage source
RZ    res_high_po       0.35 / 2           about 3 kohm zero resistor
CC    cap_mim_m3_1      22 / 22   MF 16    15.7 pF Miller capacitor
CL    cap_mim_m3_1      17.32     MF 30    18.3 pF output capacitor
CB    cap_mim_m3_1      17.32     MF 4     2.44 pF bypass of the diode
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

3 Figures on the present design
===============================

The loop gain is measured by the pz_loop and shaper_loop benches in the
channel's front end. It uses the double injection of Tian. A 0 V source is
placed between the OTA output and the rest of its loop, with its positive node
on the OTA side, and the AC current is injected into the OTA output. With Vv,
Iv from the voltage run and Vi, Ii from the current run (the node voltage on
the OTA side and the current of the 0 V source as ngspice reports it), T =
-1/(1 - 1/(2 (Iv Vi - Vv Ii) + Vv + Ii)) is positive at low frequency and the
margin is 180 degrees plus its phase at unit magnitude. On a loop of two ideal
poles (1000 at DC, 159 Hz and 100 kHz) this gave 42.9 degrees at 108 kHz,
which is the analytic value.

The figures below come from `signoff sim signoff/umbcsa.toml BENCH --corner
tt,ss_cold,ff_hot -j 2` for the benches pz_loop, shaper_loop, peaking,
ota_margin, enc and bias_op, on the committed tree of 2026-12-22 (csa from
its extracted layout, every other block from its schematic).

=================================== ========== ========== ==========
Figure                              ss_cold    tt         ff_hot
=================================== ========== ========== ==========
PZ loop phase margin (deg)          79.3       71.4       63.3
PZ loop crossover (MHz)             6.62       7.15       7.82
Shaper loop phase margin (deg)      77.9       74.8       71.8
Shaper loop crossover (kHz)         416        471        548
Shaper loop gain at 10 Hz (dB)      73.9       74.6       74.6
Peaking time (us)                   3.62       3.04       2.47
ota_n least Vds - Vdsat (mV)        208        226        245
ota_p least Vds - Vdsat (mV)        223        343        405
ota_p bias current, ibp (uA)        3.88       4.99       6.14
ota_n bias current, ibn (uA)        3.82       4.86       5.93
ENC at shaper_out (e-)              1082       1174       1246
=================================== ========== ========== ==========

4 Noise
=======

The enc bench prints the largest transistor and resistor shares of the
.noise run. The ota_p shares at tt are listed below, from the enc run of
the tree before this design (`signoff sim signoff/umbcsa.toml enc --corner
tt`, ENC 1448 e-) and from the run of section 3 (ENC 1174 e-).

============ ============ ============
Device       Before       Now
============ ============ ============
M7           318 e-       166 e-
M6           240 e-       181 e-
M8           231 e-       123 e-
M5           226 e-       172 e-
M3, M4       210 e-       162 e-
M1           191 e-       3 e-
RZ           270 e-       82 e-
============ ============ ============

The first stage (M3 to M6) is now the largest part of ota_p. Its white
noise passes with a gain near one up to the crossover. A Miller capacitor
of twice the present value with twice the tail current cut these shares
only by a tenth at ff_hot, and the longer peak raised the CSA's share by
more (section 5).

5 Design failures met
=====================

The following failures were met while sizing, each with its cause and fix.

- A pfet_01v8 mirror load in the first ota_n would sit near 0.6 V at 5 uA
  (threshold near 1.0 V), below the source of the input pair at vref. The
  load and the second stage were made pfet_01v8_lvt. The same threshold
  rules out pfet_01v8 for the ota_p input pair at 0.45 V.
- With the body of the ota_p pair on its tail, the pair had 0.12 V across it
  at a 0.45 V input and the loop gain fell by 15 dB. The body is on vdd.
- The first shaper (C2 1.8 pF, R2 375 kohm) with a 1 pF Miller capacitor in
  ota_p gave about 2150 e- at the CSA input in a stage testbench. The flicker
  noise of a short mirror load and the wideband noise of the output node
  dominated. The shaper impedance was cut by four, the ota_p load and second
  stage were made long, Cc was raised to 7.8 pF and CL 3.66 pF was added,
  for 841 e- in the same testbench.
- The noise of the ibp diode reached the output through the second-stage
  source (65 uV in the stage testbench). CB 2.44 pF on the bias line brought
  it to 23 uV, but in the channel the diode (191 e-) and the bias sink that
  feeds it (208 e-) were still among the largest shares at tt, because the
  diode's 1/gm of about 20 kohm with 2.44 pF leaves a corner near 3 MHz. The
  RF filter with 25 pF of gate now holds them below 100 e-.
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

- The figures first given in this note (DC gain, unity-gain frequency,
  offset, swing, loop and noise tables) were taken in stage testbenches on
  the first design and were never rerun after the changes above. They are
  replaced by section 3.
- Doubling Cc alone (7.84 pF to 15.7 pF) lowered the ENC at tt from 1288 e-
  to 1259 e-, but moved the peaking time at ss_cold from 3.51 us to
  3.79 us, over the 3.75 us limit. C1 and C2 were shortened by 9 % and 8 %,
  which brought it back to 3.62 us.
- Halving the second stage of ota_p (M7 and M8 of two units) to save
  10 uA for the input array took the shaper loop to 49 degrees at ff_hot
  and raised the ENC there from 1319 e- to 1355 e-. The second stage stays
  at 20 uA.
- Doubling the tail (M2 of four units, M5 and M6 of two) with Cc of 31 pF
  raised the ENC at ff_hot from 1319 e- to 1332 e-. The first-stage shares
  fell by less than a tenth, while the slower loop lengthened the peak and
  the CSA's shares rose. The tail stays at 10 uA.

