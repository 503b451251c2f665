======================================
Bias and injection cells, design notes
======================================

1 Bias cell
===========

1.1 Core
--------

The bias cell is a beta multiplier with its ratio K = 8 on the PMOS side.
The diode MP1 is four units of the iped leg, and MP2 is 32 units with its
source on vdd through R1 (res_high_po, 1.41 um by 143.5 um). The NMOS
mirror MN3 and MN4 closes the loop 1:1. Every PMOS unit is a series stack
of two pfet_01v8 of W 9 um and L 12 um, and every NMOS unit a stack of two
nfet_01v8 of W 10 um and L 12 um. A single device of the modelled length
(at most 20 um) cannot give both 200 um2 of gate area and a gm/Id of 6 or
less at 1.42 uA, so the units are stacked. Each unit of the iped chain
then holds 216 um2 at a gm/Id of 5.7.

The resistor sits on the PMOS side because the long pfet_01v8 has a
threshold near 1.06 V, so the PMOS gate node rests only 0.42 V above vss.
With the resistor on the NMOS side that node would also have to hold the
drain of the degenerated device above its source.

Every output is one mirror step from the core. The sourced outputs are
PMOS stacks on the gate node of MP1 (pbias), and the sunk outputs are NMOS
stacks on the gate node of MN3 (nbias), all at the core's channel length.
The midpoint of each stack carries an estimated wire load of 10 fF.

1.2 Start-up
------------

While the core is in its zero-current state, nbias sits at vss. The weak
pull-up MSU (pfet_01v8, W 0.42 um, L 10 um) then holds the node start high,
and MS pulls pbias towards vss until the core conducts. Once nbias rises,
MSD takes start to vss and MS is off at a gate-source voltage of zero. At
tt the start-up path then draws 8.5 nA through MSU, and MS carries 73 fA.

1.3 Currents
------------

The currents below come from an operating point of the cell at tt and
1.80 V, with an nfet_01v8 diode on each sourced pin, a pfet_01v8 diode on
each sunk pin and iped held at 1.3 V. This was a plain ngspice run outside
the project.

============  ==========  =========  =========  =========
Output        Direction   -40 C      27 C       85 C
============  ==========  =========  =========  =========
ibn_csa       sourced     8.10 uA    10.00 uA   11.29 uA
ibp_csa       sunk        8.11 uA    10.00 uA   11.29 uA
ibn_otan      sourced     4.06 uA    5.00 uA    5.64 uA
ibp_otap      sunk        4.05 uA    5.00 uA    5.65 uA
ibp_sh        sunk        4.05 uA    5.00 uA    5.65 uA
ibn_inj       sourced     0.82 uA    1.00 uA    1.13 uA
iped          sourced     1.148 uA   1.419 uA   1.601 uA
core          internal    9.34 uA    11.52 uA   12.99 uA
============  ==========  =========  =========  =========

Iped rises by 13 % from 27 C to 85 C. The startup bench reads iped at
0.934 uA at ss_cold and 2.071 uA at ff_hot, where the passives are at
their corners too. The cell draws 48.9 uA from vdd at tt, of which
37.4 uA are the delivered outputs.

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
junctions. The estimated wire loads on those midpoints fixed it.

The bench first took a final iped below 0.5 uA as a core that never
started. Once iped was halved, the 0.46 uA of ss_cold fell below that
threshold, and the row read 240 us although the core had settled within
10 us. The threshold is now 0.1 uA, which a running core exceeds at every
corner and a core at zero current stays far below.

In the bench, an ideal switch that released the clamps stalled the time
step, so the clamps are kit transistors. With trapezoidal
integration, the ammeter current of the source-held iped node alternated
by 0.4 uA from one step to the next, so the bench uses Gear integration.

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

