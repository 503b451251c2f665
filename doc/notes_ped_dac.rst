.. ------------------------------------------------------------------
.. notes_ped_dac.rst  pedestal DAC and Iped replica, design notes
.. ------------------------------------------------------------------

===========================================
Pedestal DAC and Iped replica, design notes
===========================================

1 Design
========

1.1 Operation
-------------

The PZ baseline sits at vref - Iped Rfb. ped_dac makes Iped as Vtop / Rrep,
where Rrep is a replica string of half of Rfb on the same tau code, so that
Iped Rfb holds when the code scales Rfb. Vtop is built from two currents of
the bias cell. I0 flows through Rfix, a copy of Rrep at the untrimmed code.
Is = I0 / 32 enters the top of the DAC string and flows through the selected
segments and then through Rfix with I0, so

    Vtop = (I0 + Is) Rfix + Is Rdac(code)

with Rdac = code r. Each code moves Vtop by Is r and the baseline by
2 Is r, because Rrep is half of Rfb. An OTA compares Vtop with the voltage
on Rrep and drives the gate of Mr, whose drain feeds Rrep. Mo, a copy of Mr
with its drain on pz, takes Mr's gate through a low-pass filter, so that the
noise of the loop and of the strings is removed from pz above the filter's
corner.

The cell's ports are listed in the following table, in the order of the
subcircuit.

=======  ==========  ==================================================
Port     Direction   Function
=======  ==========  ==================================================
vdd      supply
vss      supply
i0       in          I0 from the bias cell (its iped port)
ipdac    in          Is from the bias cell, the top of the string (Vtop)
ibp      in          OTA bias, sunk by the bias cell (ibp_ped)
vfix     inout       to Rfix, the other end to vss
rrep     inout       to Rrep, the other end to vss
p5..p0   in          ped_trim[5:0], static levels, 6'b100000 untrimmed
iped     out         Iped into pz
=======  ==========  ==================================================

Inside the cell, i0 and vfix are one node, joined by a metal-1 strap
(res_generic_m1), so that both can be pins.

1.2 DAC string
--------------

Bit k is a segment of 2^k units in series, so the ratios are those of the
unit count. The unit is res_high_po of W 0.35 um and L 20.6 um, which gives
r = 20.97 kohm from R = 971.6 ohm/um L + 959 ohm. The string takes 63
units. An nfet_01v8 (W 4 um, L 0.15 um) shorts each segment while its bit is
low, driven by an inverter of the cell. The string sits near 0.15 V, so the
switches see a gate-source voltage of 1.5 V or more. The sum of the six
on-resistances must stay under 0.1 r at ss_cold and is 0.048 r there.

1.3 Replica loop
----------------

The OTA is a five-transistor stage with cascodes. The input pair is
pfet_01v8, not pfet_01v8_lvt. With the present Iped, Vtop and the voltage on
Rrep rest at 0.15 to 0.18 V, and an lvt pair's source would then sit at
0.56 V at ff_hot, below Mr's gate (0.58 V). The regular pair's source rests
near 1.1 V, which leaves room for a cascode on each drain. The cascodes
(gates at vss) keep both pair drains near 1 V, so that only the NMOS load
sees the swing of the output. The output is Mr's gate, which spans 0.21 V
(ss_cold, tau code 0) to 0.64 V (ff_hot, tau code 7). The load is therefore
a stack of 15 nfet_01v8 of W 6 um and L 20 um on each side, long enough for
a small offset and short enough in W/L to stay in saturation at 0.21 V.

The random offset must be at most 0.4 mV (one sigma). By area, the pair
(1200 um2 each) gives 0.24 mV and the load (1800 um2 each) about 0.2 mV.

No compensation capacitor is needed. Mr's gates and the filter branch set
the dominant pole at the output.

The tail runs at ibp, about 0.25 uA, from a 1:1 mirror of the cell's own
diode. The diode holds the ibp pin at 0.5 V or more, above the 0.44 V that
the bias cell's sunk outputs need.

1.4 Filter and Mo
-----------------

The corner of the filter must be 3 kHz or below at every corner. The
resistor is a stack of six nfet_01v8 (W 0.42 um, L 16 um) with their gates
at vdd, about 1.5 Mohm, because Mr's gate rests at 0.26 to 0.58 V, where a
pfet with its gate at vss would not be on. The capacitor is a pfet_01v8
gate capacitor to vdd of 8000 um2 (about 67 pF), in inversion at every
corner. The large capacitor keeps the filter's kT/C noise small. Note that
the kit's models for signoff accept no nfet_01v8 longer than 20.2 um, and
an nfet_01v8 of W 0.42 um and L 20 um gave no operating point at ss_cold,
so the resistor uses L 16 um.

Mr and Mo are each the former iped stack, four pfet_01v8 of W 9 um and
L 12 um in series with their bodies on vdd.

1.5 Bias cell outputs
---------------------

The iped output of the bias cell now carries I0. Its stack keeps L 12 um
and four devices, and its width is 8.032 um. This follows
I0 = I0,former / (1 + 1/32 + r/Rfix), with a trim of the width so that
Iped at code 32 equals the former Iped at tt. Mo carries 0.9 % less than Mr
at tt, because its drain sits at 1.3 V against 0.17 V, and the width takes
that in.

Two outputs were added. ipdac (Is) is a stack of 13 pfet_01v8 of W 0.42 um
and L 12 um from pbias. Narrow devices conduct about twice their W/L here,
so Is/I0 is 0.0314 at tt, 0.0340 at ss_cold and 0.0313 at ff_hot. ibp_ped
is a stack of four nfet_01v8 of W 1.1 um and L 12 um from nbias, 0.25 uA at
tt (0.18 uA at ss_cold and 0.32 uA at ff_hot). The midpoints of both stacks
carry the 10 fF estimated wire loads of the cell. The bias cell's port
order is now ``bias vdd vss ibn_csa ibp_csa ibn_otan ibp_otap ibp_sh
ibn_inj iped ipdac ibp_ped``.

2 Results
=========

2.1 Code sweep
--------------

The bench benches/ped_dac.sp holds the bias cell and ped_dac with Rfix and
Rrep as fixed strings of three 83.37 um units and iped on a 1.3 V source.
It sweeps the 64 codes with one operating point each. The required values
are an LSB at pz of 0.8 mV within 10 % at tt, a DNL of at most 0.5 LSB at
the three corners, Iped at code 32 within 0.5 % of the former Iped at tt,
and at most 10 uA for the cell (I0, Is, OTA and Mr).

The table below gives the bench's figures from ``signoff sim`` at the three
corners, run with a configuration outside the project that lists the
schematic netlists of bias and ped_dac. The former Iped is the unchanged
bias cell of commit 3e1115a with its iped pin at 1.3 V, in the same tool.

=============================  ========  ========  ========
Figure                         tt        ss_cold   ff_hot
=============================  ========  ========  ========
LSB at pz                      0.819 mV  0.838 mV  0.862 mV
DNL                            0.035     0.031     0.049
Shift at code 0                26.2 mV   26.8 mV   27.6 mV
Shift at code 63               25.4 mV   26.0 mV   26.7 mV
Iped at code 32                0.675 uA  0.540 uA  0.821 uA
Former Iped                    0.674 uA  0.527 uA  0.824 uA
Cell current                   1.81 uA   1.39 uA   2.30 uA
I0                             0.610 uA  0.478 uA  0.744 uA
Is                             19.2 nA   18.4 nA   22.2 nA
=============================  ========  ========  ========

At tt Iped lies 0.11 % above the former one. Plain ngspice runs of the same
netlists with the kit's .lib sections gave 0.804 mV, a DNL of 0.036 and
0.6796 uA against 0.6790 uA (0.09 %) at tt. The steps into codes 16, 32
and 48, where most switches change state, lie furthest from the mean.

2.2 Loop and filter
-------------------

The loop was cut at the gate of the rrep input of the pair and measured by
double injection (Middlebrook's voltage and current ratios combined). The
phase margin must be at least 45 deg. The filter's corner is the -3 dB point
from Mr's gate to Mo's gate in the same run. The table below comes from
``signoff sim`` of that scratch deck, outside the project, with a copy of
the netlist whose pair input is brought out.

==========================  =========  =========  =========
Figure                      tt         ss_cold    ff_hot
==========================  =========  =========  =========
Phase margin                92.8 deg   105.6 deg  84.4 deg
Crossover                   37.0 kHz   25.0 kHz   46.0 kHz
Loop gain at 10 Hz          54.9 dB    54.3 dB    55.5 dB
Filter corner               1.84 kHz   2.31 kHz   1.59 kHz
==========================  =========  =========  =========

With Rrep scaled to 0.73 and 1.44 of its value (scratch operating points),
the loop holds Vtop at every corner. The top device of the output stack
then keeps 37 mV above Vdsat at ss_cold and tau code 0, and the systematic
offset stays between -0.04 mV and -0.27 mV.

2.3 Offset and matching
-----------------------

Thirty mismatch samples (kit section tt_mm, seeds 1 to 30, plain ngspice at
code 32) gave an OTA offset of -0.11 mV mean and 0.32 mV sigma, and an
Iped sigma of 0.68 %. That sigma includes the mismatch of I0, Is, Rfix and
Rrep of the bench as well as Mr and Mo.

2.4 Noise
---------

The table below compares the current noise of Iped with that of the former
iped output at tt (.noise into the 1.3 V source, plain ngspice).

==================  ===============  ===============
Frequency           ped_dac          Former output
==================  ===============  ===============
100 Hz              1.68 pA/rtHz     1.28 pA/rtHz
1 kHz               0.97 pA/rtHz     0.62 pA/rtHz
10 kHz              0.27 pA/rtHz     0.45 pA/rtHz
100 kHz             0.22 pA/rtHz     0.28 pA/rtHz
10 Hz to 3 kHz      52 pA rms        38 pA rms
10 Hz to 100 kHz    91 pA rms        118 pA rms
==================  ===============  ===============

Below the filter's corner the loop's noise reaches pz. The largest terms at
1 kHz are the filter resistor, the input pair and the core mirror of the
bias cell through I0. Above the corner Mo's own noise remains, and the band
up to 100 kHz carries less noise than before. The channel's ENC was not run
with the cell.

2.5 Start-up
------------

After a supply ramp of 100 us (bias cell and cell alone, Gear integration,
plain ngspice), Iped comes within 1 % of its final value 0.87 ms, 0.82 ms
and 0.92 ms after the ramp starts at tt, ss_cold and ff_hot. The filter's
capacitor starts near vdd and is discharged through the 1.5 Mohm resistor,
so the time follows the filter's time constant (about 90 us) and the 1.4 V
that it has to move.
