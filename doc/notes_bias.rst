======================================
Bias and injection cells, design notes
======================================

1 Bias cell
===========

1.1 Core
--------

The bias cell is a beta multiplier with its ratio K = 8 on the PMOS side.
The diode MP1 is four units of the iped leg, and MP2 is 32 units with its
source on vdd through R1. The NMOS mirror MN3 and MN4 closes the loop 1:1.
Every PMOS unit is a series stack of two pfet_01v8 of W 9 um and L 12 um.
A single device of the modelled length (at most 20 um) cannot give both
200 um2 of gate area and a gm/Id of 6 or less at 1.42 uA, so the units are
stacked. Each unit of the iped chain then holds 216 um2 at a gm/Id of 5.7.
MN3 and MN4 are each a stack of four nfet_01v8 of W 20 um and L 12 um,
which has the W/L and gm/Id of the earlier two-device stack of W 10 um and
four times its gate area (section 4).

R1 is an n+ diffusion resistor (res_generic_nd, W 4 um, L 1140 um, about
33 kohm at 27 C). The current of the core goes roughly as 1/R^1.6, and
the resistor's process corner was the largest term of its spread. The
corners of res_high_po move it by 15 %, those of res_generic_nd by 8 %.
The diffusion also has a temperature coefficient of +1.42e-3/K against
+0.51e-3/K, which offsets part of the mobility's fall with temperature.
The width of 4 um keeps the edge tolerance of the corners small. Note that
the kit gives res_generic_nd no mismatch term, so the Monte Carlo runs
leave out R1, whose sigma was 0.14 % as res_high_po.

The resistor sits on the PMOS side because the long pfet_01v8 has a
threshold near 1.06 V, so the PMOS gate node rests only 0.42 V above vss.
With the resistor on the NMOS side that node would also have to hold the
drain of the degenerated device above its source.

Every output is one mirror step from the core. The sourced outputs are
PMOS stacks on the gate node of MP1 (pbias), and the sunk outputs are NMOS
stacks on the gate node of MN3 (nbias), all at the core's channel length.
The drawn cell is simulated from its extraction, where the stack
midpoints carry 4 to 42 fF of wiring (Layout notes, section 6.3).

1.2 Start-up
------------

While the core is in its zero-current state, nbias sits at vss. The weak
pull-up MSU (pfet_01v8, W 0.42 um, L 10 um) then holds the node start high,
and MS pulls pbias towards vss until the core conducts. Once nbias rises,
MSD takes start to vss and MS is off at a gate-source voltage of zero. At
tt the start-up path then draws 8.5 nA through MSU, and MS carries 73 fA.

1.3 Currents
------------

The currents below were read in the channel at rest (front end with its
detector and loads) by the bias_op bench, `signoff sim signoff/umbcsa.toml
bias_op --corner tt,ss_cold,ff_hot` on the committed tree of 2026-12-22.
The first figure of each pair is the core with R1 as res_high_po (1.41 um
by 143.5 um) and MCSA of W 9 um, the second the present cell.

============  ==========  =================  =================  =================
Output        Direction   ss_cold            tt                 ff_hot
============  ==========  =================  =================  =================
ibn_csa       sourced     6.58 / 8.03 uA     9.97 / 10.24 uA    14.53 / 12.49 uA
ibp_csa       sunk        6.61 / 7.77 uA     10.00 / 10.00 uA   14.60 / 12.30 uA
ibn_otan      sourced     3.31 / 3.82 uA     5.01 / 4.86 uA     7.30 / 5.93 uA
ibp_otap      sunk        3.30 / 3.88 uA     4.99 / 4.99 uA     7.29 / 6.14 uA
iped          sourced     0.459 / 0.530 uA   0.697 / 0.677 uA   1.017 / 0.825 uA
============  ==========  =================  =================  =================

From tt to ff_hot the outputs now rise by 22 % instead of 46 %, and from
tt to ss_cold they fall by 22 % instead of 34 %. What is left is mostly
the mobility's fall with temperature, which no kit resistor offsets in
full (that would take about +2.5e-3/K). MCSA is 6 % wider than the rest
of the outputs (W 9.54 um), so the input array takes the current that the
steadier core saves at ff_hot, and the channel draws 1.181 mW there
(section 1.5 gives the levels).

Thirty samples were planned for the iped mismatch at tt_mm (ngspice
mc_source, operating point). ngspice stopped with a memory error after
14 samples, so two runs of 14 (seeds 7 and 8) were combined. The 28
samples give a sigma of 0.52 % of iped, against the 0.8 % budget.

Note that the table was taken with iped as one core unit (two devices in
series). In the channel the CSA input, and with it vref and the pz node,
sits near 0.9 V at tt rather than 1.25 V, so iped times Rfb must be about
0.4 V instead of 0.8 V. The iped output is therefore a stack of four devices
(half the W/L of a core unit, twice its gate area), which gives half the
currents of the iped row. The iped mismatch of section 1.3 was taken on the
two-device output and was not run again on the four-device stack.

1.4 Headroom
------------

Iped falls 1 % below its value at 1.3 V once the iped pin rises above
1.475 V at tt. With the ff models at 1.89 V and 85 C and nominal passives
that point is at 1.52 V, which is below the 1.55 V that the pz node can
reach at the fast and hot corner. The sunk outputs need at least 0.44 V
on their pins at tt for the same 1 %, so the PMOS diode in each block must
keep its pin above that level. A long pfet_01v8 diode with a gate-source
voltage of 1.38 V would not.

1.5 Levels
----------

The PZ baseline is vref minus iped Rfb, and the shaper follows it. vref
rises with temperature and at the fast corner, and the difference must
stay within the input range of ota_p (0.3 V to 1.1 V). The levels
below come from the bias_op run of section 1.3, before and after.

============  =================  =================  =================
Level         ss_cold            tt                 ff_hot
============  =================  =================  =================
vref          0.666 / 0.657 V    0.894 / 0.893 V    1.097 / 1.106 V
iped Rfb      0.241 / 0.280 V    0.345 / 0.335 V    0.462 / 0.374 V
shaper_out    0.425 / 0.377 V    0.549 / 0.558 V    0.635 / 0.733 V
============  =================  =================  =================

iped Rfb now follows vref less than before, because iped no longer rises
with the low resistor corner that also lowers Rfb. The baseline spans
0.38 V to 0.73 V, with 77 mV above the floor of ota_p at ss_cold.
Over the eight crossings of the crossings configuration it lies between
0.355 V (ss, 1.71 V, -40 C, low R C) and 0.768 V (ff, 1.89 V, 85 C, high
R C), from `signoff sim crossings/umbcsa_crossings.toml bias_op` at those
corners on the same tree.

2 Injection cell
================

Cinj is a 9.85 um by 9.85 um cap_mim_m3_1 (200 fF) between the pin in and
a driven plate on its m3 terminal. When inj is high a transmission gate
(MTN and MTP, driven by the cell's own inverter) puts the plate on vtest.
When inj is low a sink takes the plate back to vss at a constant current
and then holds it there. The sink mirrors the 1 uA of ibn through MREF
(W/L = 8) into a stack of three nfet_01v8 of W 0.42 um and L 16 um, for
about 2.3 nA. The table below was taken with the first sink of two units
(section 4 gives the change).

The figures below were taken with the bias cell feeding ibn and the pin in
held at 1.25 V by an ideal integrator (1 pF), in a plain ngspice run
outside the project. The ramp time runs from the falling edge of inj until
the plate is within 1 % of vtest from vss. The corner runs use the ss and
ff models with nominal passives.

=====================================  ==============  ===============  ==============
Figure                                 tt 1.80 V 27 C  ss 1.71 V -40 C  ff 1.89 V 85 C
=====================================  ==============  ===============  ==============
Charge at vtest = 0.5 V                99.99 fC        99.99 fC         99.98 fC
Charge at vtest = 1.5 V                299.99 fC       299.99 fC        299.96 fC
Switch charge at the inj rising edge   -0.006 fC       -0.004 fC        -0.010 fC
Switch charge at the inj falling edge  -0.13 fC        -0.11 fC         -0.14 fC
Ramp time from 0.5 V                   28.2 us         29.1 us          25.5 us
Ramp time from 1.5 V                   71.9 us         76.2 us          63.4 us
Ramp 90 % to 10 % from 0.5 V           19.6 us         20.7 us          17.3 us
Leakage into in at rest                0 A             below 3 pA       below 3 pA
=====================================  ==============  ===============  ==============

The switch charge was read at vtest = 0 over 500 ns after each edge. The
leakage was read from the integrator drift, over 89 us at tt and over
4 us at the other corners. It is zero in simulation because in touches
only the top plate of the MIM capacitor, whose model has no leakage.
A repeated test
must wait for the ramp to end, which takes at most 76.2 us from 1.5 V in
these runs. The high-capacitance corner lengthens that time: the repeat
bench at ss_cold found two 300 fC tests 109 us apart differing by 6.0 %,
so the sequencer's guard after a test is 200 us.

3 Start-up bench
================

The startup bench holds two copies of the cell with their loads. The
first sees a supply ramp from 0 V to vdd in 100 us. The second is at full
supply with pbias clamped to vdd and nbias to vss by bench-only kit
devices, which are released at 20 us. Each settle time is the last moment
at which the iped current lies outside 5 % of its final value, counted
from the end of the ramp or from the release. A case whose final iped is
below 0.1 uA, or a run that ends early, gets the whole observed window.
The bench prints the worse of the two as settle_us.

The following settle times were printed by
``signoff sim signoff/umbcsa.toml startup --corner CORNER`` with the
two-device iped output.

=========  ===========  ==============  =================================
Corner     Ramp case    Release case    With bias_startup_open applied
=========  ===========  ==============  =================================
tt         0 us         7.38 us         240 us
ss_cold    0 us         8.92 us         240 us
ff_hot     0 us         5.17 us         240 us
=========  ===========  ==============  =================================

The planted fault moves the drain of MS to a net with nothing else on it.
Neither case then leaves the zero-current state within the window, so the
bias_startup row (at most 50 us) fails at every corner.

4 Design failures met
=====================

The first start-up branch was an NMOS diode from pbias to nbias. It could
pull pbias down only to one threshold above nbias, which left the long
PMOS devices in weak inversion. The release case took more than 200 us
to start and the ramp case did not start in 260 us. The diode was replaced
by the pull-down MS with its gate on the inverted nbias.

The mult parameter of the kit's MOS models sets only the mismatch
scaling and does not multiply the device. Every MOS with more than one
unit carries m equal to mult, as the xschem symbols write it.

At ff_hot the zero-bias start did not converge ("timestep too small")
while the midpoints of the stacks had no capacitance but their
junctions. Estimated wire loads of 10 fF on those midpoints fixed it in
the schematic. The drawn cell carries 4 to 42 fF of extracted wiring on
them and starts at every corner (2.70 us at ff_hot in the startup bench,
with that cell extracted), so the schematic no longer holds the
estimates.

The bench first took a final iped below 0.5 uA as a core that never
started. Once iped was halved, the 0.46 uA of ss_cold fell below that
threshold, and the row read 240 us although the core had settled within
10 us. The threshold is now 0.1 uA, which a running core exceeds at every
corner and a core at zero current stays far below.

In the bench, an ideal switch that released the clamps stalled the time
step, so the clamps are kit transistors. With trapezoidal
integration, the ammeter current of the source-held iped node alternated
by 0.4 uA from one step to the next, so the bench uses Gear integration.

Flicker of the core through iped. The first enc runs of the channel gave
the core's NMOS mirror (MN3 and MN4) 251 e- and 243 e- at tt. Quieting the
gate of each output in turn (scratch runs with a 1 uF filter) showed that
this noise reaches the output through iped, which feeds pz where no
high-pass follows, so noise from 10 Hz upwards is counted. A gate filter
on the iped stack and the ota_n source (0.94 Mohm, 8 pF, 21 kHz) therefore
did not help and added its own noise. It also slowed the start-up past its
limit (startup bench 57 us, 63 us and 50 us at tt, ss_cold and ff_hot,
against at most 50 us), so no corner low enough to help is possible. The core NMOS stacks got four times the gate area at the same W/L,
which took them to 125 e- and 122 e-, and the filter was removed.

Degenerating iped was sized by hand and not built. A source resistor
halves the noise of the iped stack only with a drop of about 0.5 V, and
the pz node leaves the stack 0.79 V below vdd at ff_hot.

4 Plate return at ff_hot
========================

With a sink of two units the plate returned from 0.5 V to 1 % in 18.5 us
at ff_hot (repeat bench on the first cut, measured again for the review of
the schematic channel), short of the 20 us that lets Mf take the returned
charge, and a 1.5 V return lifted the CSA output by 95 mV, to 1.537 V. The
third sink unit slows the ramp by a third. In the run
`signoff run signoff/umbcsa.toml` of 2026-12-21 on the schematic netlists
the return from 0.5 V took 42.5 us, 58.0 us and 28.2 us at tt, ss_cold and
ff_hot, the return from 1.5 V took 151 us at ss_cold (the guard is 200 us),
and the lift at ff_hot was 69 mV.

The repeat bench first measured the return to 5 mV. At ff, 1.71 V and 85 C
the plate rests at 6.1 mV, because the leakage of the off transmission gate
from vtest balances the sink there, so that measure found no crossing and
the bench gave no figure. The ramps are now measured to 1 % of the step
above the plate's resting level, which the bench reads before the first
event. The test-mode bench already takes the step from vtest to the plate's
level, so the test charge that it compares is the true one.

