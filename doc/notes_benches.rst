=====================
Benches, design notes
=====================

1 Structure
===========

Every row of the specification has its own ngspice bench in benches/, run by
signoff at the three corners. The front-end benches (enc, peaking,
ota_margin and the three loop benches) share benches/inc/front_bench.inc,
which holds the supplies, the detector model and the stages that load the
front end. The whole-channel benches share benches/inc/channel_bench.inc
with the sequencer in d_cosim, the 10 MHz clock and reset through 50 ohm
with 2 ns edges, and a schedule of events 15 us apart. The includes
hold_count.inc, hold_bits.inc and held_value.inc find the peak of the
hold capacitor in track mode, set hold_dly to the nearest count and read
the held output.
loop_gain.inc combines a voltage and a current injection at a 0 V probe into
the return ratio.

The detector is 100 pF with 2 nA of leakage into the input. For .noise a
resistor of 2kT/(qI) at a fixed 27 C behind 1 uF gives the 2qI density of
the leakage. Removing its noise moved the ENC at tt from 1430 e- to 1413 e-,
so it adds about 220 e-, as 2qI at 2 nA should.

2 Bench failures met
====================

Second transient. The co-simulated sequencer does not restart when a
.control block runs a second transient, with or without reset, so hold stays
low in every run after the first. The whole-channel benches are one
transient of events with a stop in which the hold delay is set, and the inl
bench runs each charge as its own ngspice process (umbcsa.inl).

Start threshold. The startup bench first took a final iped below 0.5 uA as a
core that never started. Once iped was halved, ss_cold (0.46 uA) read 240 us
although the core settled within 10 us. The threshold is now 0.1 uA.

Event history. The testmode bench first held the external charge 15 us after
the tracked 100 fC, while the test came 45 us after the last charge. At
ff_hot that read 5.4 % (and 6.4 % with the test moved later), because the
CSA output had not recovered from the earlier pulse and the gain at ff_hot
follows that level. With both the external charge and the test 45 us after
the last charge, the error is 0.009 % at ff_hot. The channel bench was
changed in the same way, which moved its ff_hot gain from 0.663 to
0.627 mV/fC.

Settle time. When the sequencer was given its 30 us settle time after a
normal release, the test event of the testmode bench, 6 us after such a
release, was no longer served within the run, and the row failed with no
value at every corner. The pending list still named the row for its earlier
ff_hot figure, so the run read as open. The test now comes in a later slot,
and each pending reason was checked against the failure that the run
printed.

Device parameters in a loop. The ota_margin bench walks the transistors of
each OTA in a foreach. Written as @m.xota.$device[vds], the bracket was read
as an index of the variable, and the reading returned the device length with
no error. The name is written {$device}. A string compared in an if was
false even when both sides matched, so the bench keeps its guard as a vector
flag.

Peak read after the follower. Once the follower's bandwidth was bounded
by 6 pF at out (Sample-and-hold, design notes), the whole-channel benches
still found the hold count from the peak of out in track mode. out follows
the hold capacitor about 0.1 us late, so they held one to two clocks past
the peak of the node that a hold freezes: 32, 38 and 26 at tt, ss_cold and
ff_hot, where the hold delay scan of the test mode kept 30, 36 and 25, and
each held signal read 0.34 % to 0.44 % below the scan's largest (records
of `make records` on commit cd6960c, csa core extracted, every other block
from its schematic). The benches and the inl bench now find the peak on
the hold capacitor, xhold.ch, which hold_count.inc reads for every deck
that includes it. That gave count 30 and 0.6713 mV/fC at tt against
0.6687 mV/fC before (`signoff sim` of the channel bench at tt, same
netlists).

Step cap of a power-up ramp. The trim_change record ramps both supplies
over 100 us with a 2 us step cap. At ff_hot with tau_trim at 3'b000 its
first run stopped at 97.6 us with "Timestep too small" on the node ipdac
of the front end (`make records` on commit 1166036), while tt and ss_cold
and the run at 3'b111 ended normally. The same run with a 0.2 us cap
ended normally, as did one with the 2 us cap and gmin at 1e-14 in place of
ngspice's 1e-12, and the two gave the same figures within the 2 us
resolution of the coarser run (4.37 mV level change, 743 to 744 us
settling, `signoff sim signoff/umbcsa.toml trim_change --corner ff_hot`,
csa core extracted, every other block from its schematic).
That points to the step control at the end of the ramp rather than to a
state of the circuit, which both other runs pass through; both runs of the
record now take the 0.2 us cap.

3 CPU cost of the benches added for the held output and the supplies
====================================================================

A CI machine may have only 2 cores, so each bench added for the held
output, the detector return and power at every corner was timed alone, one
ngspice thread, at tt (`/usr/bin/time` around
`signoff sim signoff/umbcsa.toml BENCH --corner tt -j 1`, 2026-12-22, on
commit cd6960c, with other runs loading the machine). signoff runs each at
the three corners, so its CI cost is about three times the figure here.

==========  ==================================================  =============
Bench       What it runs                                        CPU at tt (s)
==========  ==================================================  =============
enc_held    a 12 us transient, then .noise at ch and at out     23.8
supply      an 8 us transient of 100 fC, then ac at vdd_in      19.9
            and at vdd
power       a 6 us idle transient with the clock running        20.4
bias_op     an operating point of the front end                 13.8
==========  ==================================================  =============

The locked power row runs the power bench at tt alone. Row power_max reads
the same bench at every corner, so it adds its runs at ss_cold and ff_hot.
enc_held and supply run at the three corners. bias_op, which no row
judges, is not run by `signoff run` (its note lists it with powerup and
pulse), so it costs CI nothing. Together the others add about 2.9 CPU
minutes to CI (three corners of enc_held and supply and two of power, from
the figures above).

4 CPU cost of the trim benches
==============================

The trim benches were timed with `signoff sim` at single corners while
they were written (user plus sys, including signoff's own start of about
12 s a bench). The model bench gained a second whole-channel run and the
block decks of the eight codes.

===========  ==================================================  ================
Bench        What it runs                                        CPU
===========  ==================================================  ================
tau_trim     eight 12 us transients of the front end in one      about 3 min a
             run, a tracked and a pulse-pair channel run         corner
trim_levels  eight operating points of the front end             25 to 29 s
ped_dac      64 operating points of the bias cell and ped_dac    about 15 s
ped_trim     five or six operating points of one die             about 10 s a
                                                                 sample
model        as before, plus the eight codes' block runs and     about 80 s a
             a channel run at the trimmed code                   corner more
===========  ==================================================  ================

Together they add about 22 CPU minutes to CI: three corners of tau_trim
and of the model's additions, two of trim_levels and 30 samples of
ped_trim, besides the planted fault, which reruns trim_levels at its two
corners.

5 Step caps of the baseline, test-mode and repeat benches
=========================================================

The clean-clone CI of commit 1166036 (2026-12-22, 8 cores, nothing else
running) took 153.4 CPU minutes (user 150.9 plus sys 2.5, measured with
`time`), over the budget of 150, against 139.4 for the same benches on
commit debfbaa. The benches of the two commits are the same. The planted
fault channel_hold_from_pz reruns the model bench at three corners, about
20 CPU minutes (the model bench took 6.8 CPU minutes at tt alone,
`/usr/bin/time` around `signoff sim ... model --corner tt -j 1`), in both
runs. Where the 14 minutes between the two runs went was not traced.

Three decks ran with ngspice's default step cap, which is the print step
(5 ns), over long transients (every run of this section used the netlists
that signoff/umbcsa.toml lists: the csa core from its extracted layout,
every other block from its schematic): the baseline bench (30 samples), the
test-mode bench (84 us) and, with a cap of 20 ns, the repeat bench
(277 us). Each was run at tt with a larger cap beside the CI run's
figures of the same commit. The table gives what was run (`signoff sim
signoff/umbcsa.toml BENCH --corner tt`, with other runs on the machine).

=========  ===============  ==================================================  ===================
Bench      Cap              Figures against the old cap                         CPU at tt
=========  ===============  ==================================================  ===================
baseline   5 ns to 20 ns    held_mv within 1 uV in each of 30 samples; sigma    14.0 to 7.3 min (30
                            4.521700 to 4.521693 mV                             samples)
testmode   5 ns to 20 ns    hold count 30 both; error_pct 0.0195 to 0.0255 %;   4.7 to 2.6 min
                            cinj_ff the same (199.948); 50 ns gave the same
                            figures as 20 ns
repeat     20 ns to 50 ns   error_pct 0.11199 to 0.11250 %; ramp_us,            9.5 to 8.2 min
                            ramp_500mv_us, test spacing and CSA lift the same
                            to the printed digits; 100 ns took 7.7 min
=========  ===============  ==================================================  ===================

The old CPU figures are the spans from each run's deck to the end of its
log in the CI run. The new baseline figure is `/usr/bin/time` of its run;
the test-mode and repeat benches ran together under one `/usr/bin/time`
(10.8 CPU minutes), split by the same spans. The clock's edges
every 50 ns break the step in every channel deck, so a larger cap gains
less than its ratio. The hold count of the test-mode bench is read as the
sample of the largest tracked level, so with a 20 ns cap it can land one
count from the 5 ns reading only when the peak lies within about 10 ns of
the middle of a clock period. In the crossings run of the capped commit
(section 4.3 of the datasheet) the test-mode bench kept the counts 36 and
25 of the CI run at ss_cold and ff_hot, and error_pct moved from 0.107 to
0.076 % and from 0.0091 to 0.0045 %, against its limit of 3 %. The caps
take about 17 CPU minutes off CI by the figures above. The clean-clone CI
of commit 7562458, with the caps and nothing else running, took 136.3 CPU
minutes (user 133.8 plus sys 2.6) and 23.0 minutes wall, 17.1 CPU minutes
less than the run of commit 1166036. It gave the same figures as that run
but for the baseline sigma, the test-mode error and the kept-test error,
as above.
The decks that find a peak for a figure (peaking, tau_trim, pair) keep
their 5 ns cap. The channel and inl decks, which read held levels, took a
20 ns cap later (section 6).

6 Step caps on the extracted leaves
===================================

With every leaf simulated from its extraction the channel's decks take
longer, so three more decks whose figures are held levels or slow decays
got a larger step cap. Each was run at tt with `signoff sim
signoff/umbcsa.toml BENCH --corner tt` on commit d9ff9df against the same
run with the old cap, with up to three runs on the machine at once.

=================  ===============  ==========================================  ====================
Deck               Cap              Figures against the old cap                 CPU at tt (user)
=================  ===============  ==========================================  ====================
channel            5 ns to 20 ns    hold count 31 both; gain_mv_fc 0.65338 to   130 to 123 s
                                    0.65365
inl_charge (inl)   5 ns to 20 ns    hold count 31 both; inl_pct 0.0769 to       271 to 227 s
                                    0.0760 %
model csa_step     10 ns to 50 ns   csa_decay_us 9.057 to 9.062; the model      csa_step 303 to
(long run only)                     bench's peak_error_pct 1.007 to 0.992 %,    100 s; the model
                                    trimmed_error_pct 1.013 to 1.000 %          bench 511 to 319 s
=================  ===============  ==========================================  ====================

The model's figures with the old caps come from the whole run of the
channel's configuration on commit b79d96e, and its csa_step time is that
run's span from deck to log. The model bench's 511 s is its run with the
50 ns cap on csa_step alone, so the 319 s also holds the channel cap. The
clock's edges every 50 ns bound the step of the channel decks, which is
why their caps gain little. The short run of csa_step, which gives the
CSA's rise against detector capacitance, keeps 10 ns.

The clean-clone CI of commit 5db7243, with these caps and every leaf from
its extraction, took 183.6 CPU minutes (user 180.9 plus sys 2.7, measured
with `time`) and 30.8 minutes wall on 8 cores, with nothing else running.
That is 47 CPU minutes more than the CI of commit 7562458, whose leaves
other than the core came from their schematics, and 34 over the budget of
150, so it stands in signoff/pending. The clock's edges every 50 ns bound
the step of every deck that runs the sequencer, so a larger cap gains
little there, and the clock's drive of the sequencer is the lever that
has not been tried.
