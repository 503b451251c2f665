.. ------------------------------------------------------------------
.. notes_sequencer.rst  sequencer, d_cosim wrapper and sample-and-hold
.. ------------------------------------------------------------------

Sequencer and sample-and-hold design notes
==========================================

1 Sequencer
-----------

The sequencer (``rtl/sequencer.sv``) turns a rising edge on ``trig`` or
``test_en`` into one hold sequence. Both inputs pass a two-flop synchroniser,
and a third flop detects the rising edge of the synchronised level. The
sequence starts on the clock edge that registers that edge. The 6-bit counter
is cleared on the start edge and saturates at 63. ``hold`` rises on the edge at
which the count reaches ``hold_dly``, so it follows the start edge by exactly
``hold_dly`` clock periods (on the start edge itself for 0). In test mode
``inj`` rises on the start edge. A sequence runs to its hold whatever its start
input does, and ``hold`` and ``inj`` fall together on the first edge at which
``hold`` is high and the synchronised level of the input that started the
sequence is low. From an asynchronous ``trig`` edge to the start edge there are
two to three clock periods.

The ports are listed below.

========== ========= ==================================================
Port       Direction Function
========== ========= ==================================================
clk        input     10 MHz clock
rst_n      input     asynchronous reset, active low
test_en    input     rising edge requests a test-mode sequence
trig       input     rising edge starts a normal-mode sequence
hold_dly   input     static hold delay in clock periods (6 bits)
inj        output    high from the start edge of a test sequence to its release
hold       output    high from the hold edge to the release
========== ========= ==================================================

1.1 Start rules
~~~~~~~~~~~~~~~

The start and release rules are as follows.

* A ``test_en`` edge that cannot start at once (a sequence is running or held,
  or a guard of section 1.2 is running) is kept pending and is served in any
  case, whatever level ``test_en`` has by then. Several edges that arrive
  while one request is pending give one test sequence.
* A pending test starts on the first edge after the release and its guard.
* When ``trig`` and a test request arrive on the same edge and the test can
  start, the test wins and the ``trig`` edge is dropped. A ``trig`` edge
  that arrives during a sequence is dropped.
* A ``trig`` edge during the guard after a test is dropped, because the
  plate's ramp would pull its reading low. A ``trig`` edge during the settle
  time after a normal sequence starts at once, and a pending test waits for
  that sequence too, so a steady stream of triggers can hold a test back.
* Only the synchronised level of the input that started the sequence releases
  it. ``trig`` has no effect on a test sequence, and ``test_en`` none on a
  normal sequence.

1.2 Guards after a release
~~~~~~~~~~~~~~~~~~~~~~~~~~

The injection cell returns its far plate to vss through a slow ramp after
``inj`` falls. A test started before the ramp ends injects less charge, and a
normal event during the ramp reads low. So for ``GUARD`` clock periods after
the release of a test sequence (default 2000, 200 us at 10 MHz) no start of
either kind is taken. A default of 1000 (100 us) was too short: two 300 fC
tests 109 us apart differed by 6.0 % at ss_cold, because the plate ramp from
1.5 V with high capacitance and the cold bias current is longer than 100 us.

After the release of a normal sequence a pending test waits ``SETTLE`` clock
periods (default 300, 30 us), so that it is not read on the tail of the real
pulse, which is about half its peak one peaking time after the hold. The
counter is sized from the larger of the two parameters.

1.3 Reset
~~~~~~~~~

``rst_n`` clears every flop at once. Its release reaches the sequencer flops,
the input synchronisers included, through a two-flop reset synchroniser. The
input synchronisers take their first sample on the third clock edge after
``rst_n`` rises, so the first edge that can start a sequence is the fifth. A
start input that is already high when reset is released counts as a rising
edge. Note that in an event-driven simulation the outputs are unknown from
time 0 until ``rst_n`` has a falling edge or a clock edge arrives with
``rst_n`` low, so a testbench must drive ``rst_n`` low from a procedural
statement rather than from a declaration initialiser.

1.4 Testbench
~~~~~~~~~~~~~

The testbench ``rtl/tb/sequencer_tb.sv`` runs the sequencer against a
reference model of sections 1 to 1.3 and compares ``inj`` and ``hold`` with
the model at every falling clock edge. The model samples ``trig`` and
``test_en`` on each rising edge. The sample taken two edges back is the
synchronised level, and a start edge is that level high after a low sample.
The start edge, a kept test request and the first edge at which each kind of
start is allowed again are held as edge numbers, in place of the counter and
guard register of the RTL. Inputs change 1 to 99 ns after a rising edge and
never on it, so a change made after edge n is sampled on edge n + 1 and
starts or releases a sequence on edge n + 3 at the earliest.

Two copies of the sequencer run in one simulation. The first has the
production parameters (``GUARD`` 2000, ``SETTLE`` 300). It runs the directed
cases and then 3,000 random actions from seed 11. The second has ``GUARD`` 40
and ``SETTLE`` 12, so that its 40,000 random actions from seed 29 cross the
guards many more times. A random action is a pulse on ``trig``, on
``test_en`` or on both, a new ``hold_dly`` while no sequence runs, or a
reset. Each comes at a random phase after a gap of up to ``GUARD`` + 50
clocks, and a pulse lasts up to 300 clocks.

Every directed case starts with a reset. Besides the compare with the model,
it checks the edges at which the outputs rise and fall against values worked
out from the rules. The directed cases are listed below, with n the edge
after which the start input rises.

=========================== ============================================ ============================================
Case                        Stimulus                                     Checked
=========================== ============================================ ============================================
one_clock_trig              one-clock ``trig`` at 2, 27, 50, 73 and      ``hold`` on edge n + 8, one clock long
                            98 ns, ``hold_dly`` 5
one_clock_test              one-clock ``test_en`` at 2, 50 and 98 ns,    ``inj`` on edge n + 3, ``hold`` on n + 6,
                            ``hold_dly`` 3                               both fall on n + 7
test_during_normal          ``test_en`` pulse during a normal sequence   kept test starts ``SETTLE`` edges after the
                            held by ``trig``                             normal release, with ``test_en`` low
test_during_normal_held     ``test_en`` raised during a normal sequence  normal release by ``trig``, kept test
                            and held high                                released by the fall of ``test_en``
test_and_trig               ``trig`` and ``test_en`` rise together       test starts, ``trig`` edge dropped
test_and_trig_long          as above, ``trig`` held past the guard       no normal sequence after the guard
test_and_trig_in_settle     both rise together in the settle time after  ``trig`` starts at once, the test
                            a normal release                             ``SETTLE`` edges after that release
test_in_guard               two ``test_en`` pulses and a ``trig`` pulse  one kept test, ``GUARD`` edges after the
                            inside the guard after a test                release, ``trig`` dropped
guard_boundary_trig_early   ``trig`` edge registered ``GUARD`` - 1       dropped
                            edges after a test release
guard_boundary_trig_on_time ``trig`` edge registered ``GUARD`` edges     normal sequence starts on that edge
                            after a test release
guard_boundary_test_early   ``test_en`` edge registered ``GUARD`` - 1    kept, starts ``GUARD`` edges after the
                            edges after a test release                   release
settle_boundary             ``test_en`` during a normal sequence with    kept test ``SETTLE`` edges after the
                            ``hold_dly`` 1                               release
hold_dly_0_normal           one-clock ``trig``, ``hold_dly`` 0           ``hold`` on the start edge, one clock long
hold_dly_0_test             ``test_en`` for 10 clocks, ``hold_dly`` 0    ``inj`` and ``hold`` on the start edge
hold_dly_63_normal          one-clock ``trig``, ``hold_dly`` 63          ``hold`` 63 edges after the start
hold_dly_63_test            one-clock ``test_en``, ``hold_dly`` 63       ``hold`` 63 edges after ``inj``
saturating_count_normal     ``trig`` held 1,000 clocks, ``hold_dly`` 10, one ``hold`` pulse to the fall of ``trig``,
                            then a one-clock ``trig``                    the next ``hold`` 10 edges after its start
saturating_count_test       ``test_en`` held 300 clocks, ``hold_dly`` 63 one ``hold`` pulse to the fall of
                                                                         ``test_en``
release_by_trig_only        ``test_en`` high over a normal release       release by ``trig``, test kept
release_by_test_en_only     ``trig`` rises, falls and rises again        release by the fall of ``test_en`` alone
                            during a test sequence
trig_during_sequence        second ``trig`` edge in a normal sequence    dropped
falls_before_hold_normal    ``trig`` low one count before hold,          release one edge after ``hold`` rises
                            ``hold_dly`` 12
falls_before_hold_test      ``test_en`` low one count before hold,       release one edge after ``hold`` rises
                            ``hold_dly`` 12
reset_while_counting        reset during the count of a test sequence    outputs low at once, then no guard and
                                                                         no kept test
reset_in_guard              reset inside the guard with a test kept      kept test dropped
reset_while_held            reset while ``hold`` is high, ``trig`` high  outputs low at once, new sequence on the
                            through the release of ``rst_n``             fifth edge after ``rst_n`` rises
=========================== ============================================ ============================================

The testbench prints a line for each failed compare or check and ends with a
summary line. ``python3 -m umbcsa.logic`` compiles and runs it and the reset
test of section 1.5 with Icarus (``iverilog -g2012``) and prints their
counts, which the rows logic_bench and logic_reset judge at tt. The figures
below come from the run ``signoff sim signoff/umbcsa.toml logic --corner tt``.

=================================== =================== ====================
Figure                              Production copy     Copy with short guards
=================================== =================== ====================
Clocks of the random run            1,194,726           775,199
Normal sequences (random run)       478                 3,288
Test sequences (random run)         395                 6,548
Tests served from a kept request    295                 4,723
``trig`` edges dropped              1,141               13,991
Compares, both copies               2,450,170
Directed checks                     91
Failures                            0
=================================== =================== ====================

Twenty-two mutations of one or two lines of ``rtl/sequencer.sv`` were run against the
testbench outside the project. Eighteen were caught, among them release on
either input, release on both, a missing guard for ``trig``, a lost kept
request, ``trig`` winning over a test, no settle time, one synchroniser stage
too few, the hold compare one count late and each guard one clock long. The
four that were not caught change nothing at the ports. Two are a wrapping
counter, with and without an equality compare, because ``hold`` is latched
and the count is not read after hold. The other two leave the count and the
mode flop out of reset, and both are loaded on every start.

The planted fault sequencer_guard_one_late loads the guard after a test with
``GUARD`` in place of ``GUARD - 1``. With it the testbench reports 23,611
failures, in the fault run of ``signoff run signoff/umbcsa.toml --only
faults``.

1.5 Reset test
~~~~~~~~~~~~~~

The reset test ``rtl/tb/sequencer_reset_tb.sv`` starts with every input
unknown, the clock included. The clock starts at 230 ns and ``rst_n`` is
driven low at 530 ns while the other inputs are still unknown. They are
driven known three clocks later, and ``rst_n`` rises three clocks after
that. From the assertion of ``rst_n`` on, ``inj`` and ``hold`` are checked
for an unknown or floating value at both edges of every clock and at every
change of either output. The stimulus runs normal sequences with
``hold_dly`` of 0, 5 and 63, a ``trig`` held past the saturation of the
count, a test with a second one kept in its guard, a test raised during a
normal sequence, and ``trig`` and ``test_en`` together. The test then
asserts ``rst_n`` inside a held test sequence, makes every input unknown
while reset is low, drives them known again, releases reset and repeats the
stimulus.

The same run as in section 1.4 gave the figures below.

=========================== ======
Figure                      Result
=========================== ======
Checks                      37,420
``inj`` pulses              9
``hold`` pulses             19
Unknown outputs             0
=========================== ======

Note that an RTL simulation takes an unknown ``if`` condition as false, so
a flop left out of reset shows as a missing or wrong sequence rather than as
an unknown output. Five mutations that each drop the reset of one register
(guard, kept request, input synchroniser, count and mode) gave no unknown
output in this test. The testbench of section 1.4 caught the first three,
and the last two change nothing at the ports. The reset test has not been
run on a gate-level netlist, where such a fault would show as an unknown.

1.6 Synthesis and lint
~~~~~~~~~~~~~~~~~~~~~~

Yosys (``read_slang``, ``synth``) maps the current module to 31 flip-flops.
Verilator lint with ``-Wall`` reports nothing for the d_cosim top.

1.7 OpenROAD flow
~~~~~~~~~~~~~~~~~

The sequencer is placed and routed for sky130hd by the kit's stock OpenROAD
flow scripts, with the production parameters (``GUARD`` 2000, ``SETTLE``
300). ``flow/config.mk`` holds the flow settings and ``flow/constraint.sdc``
the constraints. ``python3 -m umbcsa.flow`` is the command of the bench
``flow`` and of ``make flow``. It runs the flow on two cores in the run
folder (``$SIGNOFF_DIR``, or ``build/flow``), and then times the routed
netlist with OpenSTA on the flow's extracted parasitics, loading one Liberty
corner in each session.

The settings are listed below.

========================== ================================================
Setting                    Value
========================== ================================================
Clock                      100 ns on ``clk``
Clock uncertainty          0.5 ns (setup), 0.1 ns (hold)
Input delay                1 ns (min) and 20 ns (max), every input but ``clk``
Output delay               0 ns (min) and 20 ns (max)
Input driver               sky130_fd_sc_hd__buf_4
Output load                20 fF
Derate                     0.95 early and 1.05 late, on cells and nets
Slow corner                ss, 1.60 V, 100 C
Fast corner                ff, 1.95 V, -40 C
Core utilisation           30 % at the floorplan
Hold repair margin         0.1 ns
Clock tree buffers         clkbuf_2 and clkbuf_4
========================== ================================================

The port budgets count from the mean clock arrival at the registers
(``at_mean_arrival`` of signoff). The flow's own timing repair after clock
tree synthesis is skipped, and ``flow/post_cts.tcl`` reads the constraints
again once the tree is built, repairs setup and hold at both corners and
legalises the placement. ``trig``, ``test_en`` and ``rst_n`` are
asynchronous and ``hold_dly`` is static, but each gets the budget of a
synchronous input, so that its wire stays short and the first synchroniser
stage keeps a hold check. The supplies of both Liberty corners lie outside
the channel's range of 1.71 to 1.89 V.

The clock tree is built of small buffers. In a run of the same command
without that setting, the flow's choice of clkbuf_16 took 31 % of the
estimated power (36.1 uW at the slow corner and 50.9 uW at the fast one).

The results below come from the run ``signoff sim signoff/umbcsa.toml flow
--corner tt --out /tmp/run_flow`` of 2026-12-22. It took 75 s of wall time,
45 s of it in the flow's steps.

================================ =========== ===========
Figure                           slow        fast
================================ =========== ===========
Worst setup slack                76.303 ns   78.596 ns
Worst hold slack                 0.516 ns    0.111 ns
Power, flow estimate             30.1 uW     42.5 uW
Power, inputs idle               15.9 uW     22.2 uW
================================ =========== ===========

The detailed router left no violation, after four iterations. The worst
setup path runs from ``hold_dly`` to the ``hold`` register, and the least
hold slack lies between the first two stages of the ``test_en``
synchroniser at the fast corner. The flow's own session with both corners
gave 76.303 ns and 0.110 ns in the same run.

The block has 244 cells (fill cells aside), which are 31 flip-flops, 104
gates, 17 inverters, 18 buffers of the resizer, 5 clock buffers, 2 clock
inverters that the tree builder adds as dummy loads, and 67 well taps. They
cover 1810 um² of a core of 4817 um² (37.6 %), in a die of 73.5 um square.

The flow's power estimate takes OpenSTA's default activity of 0.1 toggle per
clock period on every input, far above that of the sequencer's inputs, which
change once per event (``hold_dly`` never). At that activity the logic
exceeds its budget of below 30 uW at 10 MHz (umbcsa architecture, section 4)
at both corners, at the slow one by 0.1 uW. With the inputs idle, which is
the sequencer's usual state, only the clock tree and the register clock pins
draw. No activity from a simulation of the sequencer was used.

2 d_cosim wrapper
-----------------

``spice/sequencer_io.spice`` holds the subcircuit ``sequencer_io``. Its
ports are, in order, ``clk rst_n test_en trig hd5 hd4 hd3 hd2 hd1 hd0 inj hold
vdd vss``. An adc_bridge with one threshold at vdd/2 (no unknown band) reads
the inputs, one d_cosim instance runs the sequencer under Icarus, and a
dac_bridge with 1 ns edges between 0 and vdd drives one
``sky130_fd_sc_hd__buf_2`` on each output. The bridge levels use the deck
parameter ``vdd``, which every deck must define. The deck must also include
the kit's sky130_fd_sc_hd SPICE netlist.

The d_cosim instance takes one input vector of 10 bits and one output vector
of 2 bits. ngspice gives the first pin of each list the top bit.
``rtl/sequencer_cosim.sv`` is a top with exactly those two packed ports,
built by::

    iverilog -g2012 -s sequencer_cosim -o build/sequencer.vvp rtl/sequencer_cosim.sv rtl/sequencer.sv

The Icarus shim numbers the top module's ports in declaration order, with
each vector from its top bit, so ``sequencer`` compiled on its own
(``iverilog -g2012 -o build/sequencer.vvp rtl/sequencer.sv``) maps onto the
same pin lists. Both builds gave the same waveforms.

2.1 Measured behaviour
~~~~~~~~~~~~~~~~~~~~~~

These figures come from design transients at tt, 1.8 V and 27 C, with the
inputs driven through 50 ohm with 1 ns edges. The inj output was loaded with
20 fF, the hold output with the sample_hold cell. Delays are from the 50 %
crossing of ``clk`` to the 50 % crossing of the buffer output.

======================================= ===========
Item                                    Result
======================================= ===========
clk to inj rising                       1.89 ns
clk to inj falling                      2.0 ns
clk to hold rising                      1.82 ns
clk to hold falling                     1.95 ns
d_cosim instance inside a .subckt       works
second ``tran`` after ``reset``         fails
second ``tran``, ``alterparam`` first   fails
``stop``, ``alter``, ``resume``         works
======================================= ===========

The delay is the bridge delay (0.1 ns), the d_cosim output delay (its default
of 1 ns), half the dac_bridge edge and the buffer.

A second ``tran`` in the same ngspice session finds the Icarus simulation
finished. ngspice prints only a warning (``mismatched XSPICE/co-simulator
input counts: 10/0``), and ``inj`` and ``hold`` then stay low for the whole
run. The state lives in the Icarus runtime library, which is loaded once per
process. A bench that must run a track-mode pass and then a pass with a
computed ``hold_dly`` can do both in one transient. It stops the run with
``stop when time = T``, measures the first pulse, sets the ``hold_dly``
sources with ``alter``, and continues with ``resume``. This was run with
``hold_dly`` changed from 5 to 7, and the next sequence held 7 periods after
its start edge. Every bench that uses the wrapper should also measure a
``hold`` edge, so that a dead co-simulation fails its measure.

3 Sample-and-hold
-----------------

``sample_hold`` (ports ``in out hold ibp vdd vss``) is a CMOS transmission
gate onto a 2 pF hold capacitor, followed by a PMOS source follower into the
2 pF load. Two inverters inside the cell make the switch phases from
``hold``. The NMOS switch takes ``hold_b``, the PMOS switch ``hold_d``. A
half-size dummy on the capacitor side of each switch, driven by the opposite
phase, takes back the channel charge.

The devices are listed below.

====== ================ ============== ==========================================
Device Model            W / L (um)     Use
====== ================ ============== ==========================================
MP1    pfet_01v8        1.68 / 0.15    first phase inverter
MN1    nfet_01v8        0.84 / 0.15    first phase inverter
MP2    pfet_01v8        1.68 / 0.15    second phase inverter
MN2    nfet_01v8        0.84 / 0.15    second phase inverter
MNS    nfet_01v8        2 / 0.15       switch, low inputs
MPS    pfet_01v8_lvt    4 / 0.35       switch, high inputs
MND    nfet_01v8        1 / 0.15       dummy of MNS
MPD    pfet_01v8_lvt    2 / 0.35       dummy of MPS
C1     cap_mim_m3_1     22.4 x 22.4,   hold capacitor, 2.03 pF
                        MF 2
MBD    pfet_01v8        8 / 2, m 2     diode on ibp
MCS    pfet_01v8        8 / 2, m 11    follower current source, 27.5 uA
MSF    pfet_01v8_lvt    20 / 0.5       follower, body on its source
====== ================ ============== ==========================================

3.1 Results at tt
~~~~~~~~~~~~~~~~~

These figures come from design transients at tt, 1.8 V and 27 C, outside the
signoff benches. ``in`` was driven from a source through 1 kohm, ``ibp`` was
a 5 uA sink, ``hold`` came from a PWL with 1 ns edges through a
``sky130_fd_sc_hd__buf_2`` and the output carried 2 pF. The pedestal is the
change of the held output between 50 ns before and 150 to 200 ns after
``hold`` rises. The droop is the change from there to 10 us later.

============================================ ======================
Figure                                       Result
============================================ ======================
out at in = 0.5 V                            1.034 V
Pedestal at in = 0.5 / 0.6 / 0.7 / 0.8 V     -0.024 / -0.028 / -0.054 / -0.065 mV
Pedestal without dummies (see below)         -0.60 / -0.50 / -0.32 / -0.05 mV
Droop over 10 us                             0.011 mV or less
Follower gain, in 0.5 to 0.8 V               0.962
Follower INL, in 0.5 to 0.8 V (DC)           0.019 % of the output span
Feedthrough in hold, 0.2 V step at in        1.1 uV at the capacitor
Settling to 0.2 mV of a 0.2 V step (track)   24 ns
Supply current (with the 5 uA diode)         32.3 uA
Level of the ibp pin at 5 uA                 0.65 V
============================================ ======================

The pedestal without dummies comes from the same circuit written as a plain
netlist with the dummies and the two wire loads left out. The held transfer,
pedestal included, deviates from a straight line by less
than 0.06 mV over 0.5 to 0.8 V, well inside the 0.5 % of full scale that the
budget gives to the S/H and follower. The follower gain of 0.962 is part of
the channel's conversion gain. A run with ``hold`` from ``sequencer_io``
(test mode, ``hold_dly`` of 30) held the output for 10 us with 0.008 mV of
droop.

3.2 Other corners
~~~~~~~~~~~~~~~~~

The same pedestal and droop transient was run once at ss, 1.71 V, -40 C and
at ff, 1.89 V, 85 C. The cell was not tuned for them. The follower Vsg is
0.72 to 0.73 V at ss_cold and 0.35 V at ff_hot. At ss_cold the output reaches
1.42 V at in = 0.7 V, which is below vdd - 0.2 V, but 1.52 V at in = 0.8 V,
which is above it. The input range of 0.3 to 1.1 V that the shaper's
amplifier covers therefore can't all be held at ss_cold. The planned shaper
levels (0.5 to 0.7 V at ss_cold) fit. The pedestal stays below 0.09 mV and
the droop below 0.01 mV at both corners.

4 Design problems met
---------------------

Problems met during the design and what was done about them are listed below.

================================== ========================================== =======================================
Problem                            Cause                                      Fix
================================== ========================================== =======================================
Output 1.6 V or more at in = 0.7 V pfet_01v8 needs a Vsg of 0.9 to 1.2 V at   Follower and PMOS switch are
with a pfet_01v8 follower          27 uA, even at W/L of 400                  pfet_01v8_lvt (Vsg 0.53 V)
Pedestal of -0.63 to -0.05 mV,     Unbalanced channel charge of the switch,   Half-size dummies on the capacitor
signal dependent                   mostly the NMOS                            side
Second transient has no sequencer  Icarus runtime state survives ``reset``    One transient with ``stop``,
                                                                              ``alter`` and ``resume``
================================== ========================================== =======================================
