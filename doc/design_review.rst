=========================
umbcsa plan review record
=========================

The plan was reviewed twice before design work, from the requirements and
the plan alone, its changes in the first cut once more (section 3), and the
schematic channel at its corners and crossings (section 4). The built
channel and the plan of the work after the specification were reviewed
once more (section 5). Each row below gives the failing case that was shown, its
severity, the fix now in the design (or the reason for none), and the test
or run that covers it. Every row is now covered by a row of signoff, a
planted fault or a recorded run.

1 Findings of the first review
==============================

The first review worked ordinary operation, the limits and mode changes,
and the budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Peak at ss_cold near 3.8 to 4.0 us once the resistor's temperature
       terms and the loop delays are counted.
     - serious
     - tau0 = 1.35 us, so C1 R1 = 4 C2 R2 = 2.7 us.
     - Row peaking_time at every corner in CI, and the crossings run
       (doc/crossings.rst), where three of the four crossings of the
       passives against the transistors miss before trim (make crossings
       on commit 2416495) and are listed in signoff/pending.
   * - 2
     - A fixed hold_dly holds 3.5 % to 6.8 % below the moving peak.
     - serious
     - Every whole-channel bench finds the peak in track mode and holds at
       the nearest count (benches/inc/hold_count.inc).
     - Rows function_typical, function_corners, inl, test_mode and
       model_agreement (the model read at the channel's hold instant), and
       the clock-phase record at ff_hot (0.08 % spread, doc/records.rst).
   * - 3
     - Fold sinks of 120 to 480 um2 add 1160 to 2270 e- of flicker noise.
     - serious
     - Sinks of 33 units of 10/10 (3300 um2), gm 0.42 of the array's, with
       unit resistor degeneration.
     - Row enc at every corner; the bench log lists the .noise
       contribution of each device.
   * - 4
     - Ordinary bias devices give 2.6 % to 6.5 % of Iped mismatch, 21 to
       52 mV at the output.
     - serious
     - One mirror step from the core to Iped, devices of at least 216 um2
       at gm/Id 5.7.
     - Row baseline_sigma (30 samples), and the share of each step of the
       chain in make baseline_shares (doc/baseline_shares.rst).
   * - 5
     - At the low-capacitance crossing 300 fC drives the CSA output below
       the fold headroom.
     - serious
     - Cf 0.6 pF, Cpz 3.6 pF, Cfb 2.4 pF, PZ gain 1.5.
     - Row inl at every corner, and at the crossings (at most 0.24 %,
       make crossings on commit 2416495, doc/crossings.rst).
   * - 6
     - A single L = 20 um feedback device saturates near the 2 nA leakage.
     - serious
     - Mf and each Mz are stacks of 16 units of 0.42/20, biased for a
       saturation current near 7 nA.
     - Rows function_typical and recovery, and the leakage (0 to 5 nA) and
       1 pC overload records at the three corners (doc/records.rst).
   * - 7
     - At inj release the CSA output must rise by Q/Cf and clips at ff_hot.
     - moderate
     - The far plate returns to vss through a current-limited ramp of
       28 us from 0.5 V.
     - Rows injection_ramp_min, test_ramp and kept_tests at every corner.
       The planned run of two tests 50 us apart was replaced by kept_tests,
       because the guard of row 11 no longer lets a test start 50 us after
       another: the second is kept and served after the guard.
   * - 8
     - 1 mV on the input-array supply is 100 fC at the input.
     - moderate
     - The input array and the vref replica have their own pin, vdd_in.
     - Rows vdd_in_rejection and vdd_rejection at every corner, with the
       detector returned to vdd_in, and the supply record at the three
       corners with both returns (doc/records.rst).
   * - 9
     - A start taken as a level loses one-clock starts and short strobes.
     - moderate
     - The sequencer latches a started sequence to its hold and takes no
       new start before release.
     - Row logic_bench: the testbench's cases one_clock_trig,
       one_clock_test, falls_before_hold_normal and _test, test_and_trig,
       hold_dly_0 and hold_dly_63 (Sequencer notes, section 1.4).
   * - 10
     - A supply ramp alone can start the bias core without its start-up
       branch.
     - moderate
     - The startup bench also holds the core at zero current at full
       supply and releases it.
     - Row bias_startup and the planted fault bias_startup_open.

2 Cases of the second review
============================

The second review read the plan and the specification and simulated
nothing. Both of its cases held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A test started before the injection plate has returned to vss
       injects too little charge, and the ramp has no stated maximum.
     - moderate
     - After a test release the sequencer takes no new test for a guard of
       2000 clocks (200 us). A guard of 1000 clocks left two 300 fC tests
       6.0 % apart at ss_cold, where the ramp from 1.5 V is longer than
       100 us.
     - Rows kept_tests and test_ramp of the project's own configuration:
       two tests at vtest = 1.5 V with the second kept during the guard, and
       the plate's return time from 1.5 V (at most the 200 us guard), at
       every corner in CI.
   * - 12
     - test_en raised during a normal sequence is lost, and the winner of a
       simultaneous start is not defined.
     - moderate
     - A test_en edge is kept pending until it is served after release,
       test_en wins a simultaneous start, and only the input that started a
       sequence releases its hold.
     - Row logic_bench: the testbench's cases test_during_normal,
       test_during_normal_held, test_and_trig, test_and_trig_in_settle,
       test_in_guard and release_by_trig_only, and the planted fault
       sequencer_guard_one_late.

3 Review of the changes to the plan
===================================

The changes of the first cut (input level, DC feedback through a level
shift, Iped, sequencer guard and single-transient benches) were reviewed
from the specification, the plan and the record of those changes alone,
without the circuits. The reviewer ran single-device ngspice calculations
and worked the budgets by hand. Its findings are given below, with what the
project's own runs then showed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At ss_cold vref falls to about 0.65 V, below what the NMOS input pair
       of ota_n needs with its tail in saturation.
     - serious
     - ota_n has a pfet_01v8_lvt input pair (row 21).
     - Rows otan_saturation and otap_saturation at every corner in CI, and
       the same figures at the crossings (doc/crossings.rst).
   * - 14
     - At ss_cold the CSA output rests near 1.13 V, so 300 fC with high
       capacitance leaves little margin above the fold, and the
       low-passive crossing or 5 nA of leakage clips near full scale.
     - serious
     - The fold node and the load were given their headroom (row 18).
     - Row inl at every corner in CI and at the crossings
       (doc/crossings.rst), and the leakage record to 5 nA, where the gain
       moves by at most 0.3 % (doc/records.rst).
   * - 15
     - Events 15 us apart let a test's plate ramp and a pulse's tail reach
       the next event, and the INL charges are not transients of their own.
     - serious
     - The test event comes last in the testmode bench, and the recovery
       bench has no later event. The inl bench now runs each charge in an
       ngspice process of its own from the operating point.
     - Rows test_mode, recovery and inl at every corner in CI.
   * - 16
     - A test_en kept during a normal sequence starts at its release and
       reads the tail of the real pulse (about 0.5 of its peak), and a trig
       inside the guard reads low on the plate ramp.
     - moderate
     - After a normal release a kept test waits 300 clocks (30 us), and
       trig is ignored during the 200 us guard after a test.
     - Row kept_tests: a test kept during a 300 fC normal pulse against one
       kept during the guard, at every corner in CI.

4 Review of the schematic channel
=================================

The schematic channel was reviewed on a copy of the project with extra
corners, running the project's own benches. Its crossing figures are given
first. Crossings are named by process, supply, temperature and passives.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 12 34

   * - Case
     - Peaking (us)
     - INL (%)
     - ENC (e-)
     - Other
   * - tt, 1.80 V, -40 C
     - 3.11
     - 0.15
     - 1313
     -
   * - tt, 1.80 V, 85 C
     - 3.26
     - 0.77
     - 1513
     -
   * - ff, 1.71 V, 85 C, low R C
     - 2.63
     - 1.31
     - 1380
     - recovery 0.43 %
   * - ss, 1.71 V, -40 C, low R C
     - 2.28
     - 0.27
     - 1209
     -
   * - ff, 1.89 V, 85 C, high R C
     - 4.33
     - 0.40
     - 1623
     - recovery 0.32 %
   * - ss, 1.71 V, 85 C, high R C
     - 4.06
     -
     - 1594
     -
   * - ff, 1.89 V, -40 C, low R C
     - 2.40
     -
     - 1244
     -

Every loop kept at least 54 degrees there, and the test mode stayed within
0.10 %. These figures were measured again on the same commit before any
change, with `signoff sim` of the crossings configuration, and every one of
them was found as given. The findings are listed below with their fixes and
the rows that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Peaking time 3.90 us at ss_cold. The loops add 0.66 us at ss_cold
       and 0.35 us at ff_hot that does not scale with R C.
     - serious
     - The resistor unit is 83.9 kohm (tau0 = 1.23 us), which centres the
       peak at 3.64 us (ss_cold) and 2.34 us (ff_hot) with 3 % to each
       limit (make signoff of 2026-12-22, extracted core). On the present
       channel the peak is 3.62 us at ss_cold and 2.47 us at ff_hot (make
       signoff on commit 905ff9c). At the crossings R C spans 0.71 to 1.37
       of typical, more than the window holds, so the passive crossings
       that miss are listed with their figures.
     - Row peaking_time at every corner in CI, and the crossings run.
   * - 18
     - At ff_hot the CSA output rests 0.448 V below vdd, where the PMOS
       load and cascode need 0.557 V. The cascode had 77 mV against a
       saturation voltage of 173 mV, the open-loop gain fell to about 700,
       and the gain followed the output level (shaper peak 0.584, 0.606,
       0.667 and 0.718 mV/fC at 10, 30, 100 and 300 fC, INL 1.63 %).
     - serious
     - The load source has 12 units (four times the width) with its
       references scaled, the cascode is 80 um wide and its bias diode
       3.6 um. The fold sinks are 20/10 units at a lower fold node, and the
       NMOS cascode is 120 um wide, so the 300 fC swing stays clear at
       ff_hot. The feedback replica was re-biased (eight stacks, 60 nA).
     - Rows inl, csa_loop_gain (at least 74 dB at 10 Hz) and pulse_pair
       (two 100 fC pulses 15 us apart, within 1 %) at every corner in CI.
       INL is at most 0.124 % at the three corners and 0.24 % at the
       crossings (make crossings on commit 2416495).
   * - 19
     - The bodies of Mf and Mz sat on fbk and pz, 0.5 V above shift at full
       scale, so their source junctions were forward-biased (244 nA against
       57 nA in one stack at ff_hot), and each body needed its own p-well.
     - serious
     - Every body of Mf and Mz is on shift, their common source, in one
       p-well. This alone took the gain step from 10 to 300 fC at ff_hot
       from 1.5 % to 0.1 % (a scratch front-end deck under signoff sim,
       2026-12-21).
     - Rows inl, pz_match and recovery in CI, and the drawn core's single
       p-well (LVS).
   * - 20
     - The enc bench divided the noise by the gain at 100 fC, 12 % above
       the small-signal gain at ff_hot.
     - moderate
     - The gain is taken from a 10 fC charge.
     - Row enc at every corner in CI.
   * - 21
     - The ota_n tail sat at 50 mV at ss_cold (vref 0.67 V), and the ota_p
       pair was 15 mV short of saturation at ff, 1.71 V, 85 C.
     - serious
     - ota_n has a pfet_01v8_lvt pair with an nfet_01v8_lvt load, and ota_p
       an nfet_01v8_lvt load.
     - Rows otan_saturation and otap_saturation (at least 50 mV of
       Vds - Vdsat on every device) at every corner in CI, and at the
       crossings.
   * - 22
     - The plate returned from 0.5 V in about 15 us at ff_hot, short of
       the 20 us that lets Mf absorb the returned charge. A 1.5 V return
       lifted the CSA output by 92 mV, to the level of the cascode node.
     - moderate
     - The plate sink is a stack of three units. The return from 0.5 V
       takes 28 us at ff_hot, and a 1.5 V return lifts the CSA output by
       69 mV, inside its 131 mV of headroom (repeat bench and a front-end
       operating point, schematic runs of 2026-12-21).
     - Row injection_ramp_min (at least 20 us) at every corner in CI,
       with test_ramp (at most 200 us from 1.5 V).
   * - 23
     - The pole-zero cancellation rests on six Mz stacks matching Mf, and
       no row held their mismatch.
     - moderate
     - None needed. The worst of 30 samples leaves 0.43 % of the peak
       20 us after 300 fC (make signoff of 2026-12-22, extracted core).
     - Row pz_match (30 samples, every one within 1 %) in CI.
   * - 24
     - The hold count include echoed Error lines without ending the run.
     - moderate
     - The include now ends the run with exit code 1 before any figure is
       printed. Note that signoff already voided such a run on its Error
       line, which was checked on a deck whose window ended before the
       peak.
     - The hold count tests in tests/test_measure.py, which check the exit
       code and that no figure is printed.
   * - 25
     - xschem/csa.sch was written by a Python schematic writer, so the
       schematic was not its own source.
     - minor
     - The schematic is edited as xschem text, and the writer and its make
       target are gone.
     - make netlists in CI.
   * - 26
     - After a 100 us supply ramp the channel input reaches 99 % of its
       level only after about 2.7 ms at tt, because the CSA output sticks
       at the top while the detector charges through Mf.
     - minor
     - No requirement covers it. With the output headroom of row 18 the
       input settled within 1 % 0.44 ms after the ramp at tt (powerup
       bench, extracted core, detector on vss, 2026-12-22). On the present
       channel, with the detector on vdd_in, it settles after 1.54 ms at tt
       (power-up record, make records on commit 1166036, extracted core),
       and the datasheet and the CSA notes give that time.
     - The powerup bench, judged by no row, and the power-up record at the
       three corners (1.31 to 1.73 ms for the input, doc/records.rst).

5 Review of the built channel
=============================

The channel as built was reviewed on a copy of the project, with short
runs of its own benches, and the plan of the work after the specification
by hand calculation. The rows below are the findings that concern the
held output, the detector return, the mismatch runs, the hold delay, the
noise budget and the CI time. Each figure that a row quotes from the
review was run again before the fix, and was found as given unless the
row says otherwise. The figures after the fix come from `make signoff` of
2026-12-22 on commit 905ff9c unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The ENC row reads the shaper output, so the hold switch, CH and the
       follower were never counted. Read at out in track mode the ENC was
       1782, 1701 and 1795 e- at tt, ss_cold and ff_hot, 23 % above the
       shaper's, led by the follower's unfiltered 2:11 mirror and the
       ibp_sh branch of the bias cell.
     - serious
     - The follower's current source is mirrored 1:1 through an RC filter
       at 40 kHz, 6 pF at out bounds its bandwidth and CH is 4 pF. No gain
       stage was added. enc_held now reads 1160, 1068 and 1230 e-, and the
       ENC on CH, which a hold freezes, 1194, 1102 and 1265 e-, about 2 %
       above the shaper's.
     - Row enc_held (at most 1800 e-) at every corner in CI, the ENC on CH
       printed beside it, and the crossings run.
   * - 28
     - A detector returned to vss reads vdd_in as 145 fC per mV, because
       the input follows vdd_in. An ordinary regulator on vdd_in would
       then miss the ENC row several times over.
     - serious
     - vdd_in is the detector reference pin. The APD bias filter and the
       leakage return to vdd_in, every bench models the detector so, and
       the datasheet gives the rule (sections 2 and 8.1). With that return
       the input charge is at most 1.62 fC per mV of vdd_in and 0.104 fC
       per mV of vdd over 1 kHz to 1 MHz.
     - Rows vdd_in_rejection (at most 3 fC/mV) and vdd_rejection (at most
       0.5 fC/mV) at every corner in CI (supply bench), and the supply
       record with both returns.
   * - 29
     - The merged extraction of the core wrote M without mult, so each
       merged group drew one unit's mismatch, 22.6 times too wide for the
       input array.
     - moderate
     - Every merged device of the simulated core carries mult equal to its
       M (umbcsa/extraction.py in make layout). That alone took the
       baseline sigma from 6.47 to 6.13 mV and the worst pz_match sample
       from 0.43 % to 0.40 % (`signoff sim` of both benches, 30 samples,
       on commit 226062a). On the present channel they are 4.63 mV and
       0.17 %.
     - tests/test_extraction.py, which fails on any merged device of the
       simulated netlist without an equal mult, and rows baseline_sigma
       and pz_match (30 samples) in CI. The split of the baseline is in
       make baseline_shares.
   * - 30
     - The hold count that meets the peak differs by corner, and nothing
       told a user how to set hold_dly on a die. A self-triggered system
       also holds late by its discriminator delay.
     - moderate
     - The datasheet gives a tester's procedure: run the test mode at each
       count near the peak and keep the count of the largest held value
       (section 3.1). The held value against the delay of trig is given
       beside it.
     - The records hold_scan (three corners) and trig_delay (tt) in make
       records (doc/records.rst, datasheet sections 8.8 and 8.9).
   * - 31
     - The plan's noise budget at the held output did not close: the fold
       sinks and ota_p alone could not bring the shaper to its aim, and a
       gain stage had no line of its own.
     - moderate
     - The shaper's aim is 1300 e-, with the CSA bias filters, ota_p, the
       shaper's impedance and the bias core as levers. It now reads 1171,
       1080 and 1242 e-. No gain stage was needed.
     - Rows enc and enc_held at every corner in CI, with the device shares
       of both logs before and after in the noise notes (Noise of the
       channel, design notes).
   * - 32
     - A clean-clone CI took more CPU time than a two-core CI machine can
       give within its limit, before any new bench.
     - moderate
     - The baseline bench holds in the first event, the channel and
       testmode benches run 15 us shorter, and pz_match takes a 20 ns
       step. The gain at tt moved by 0.08 % and the test-mode error stayed
       below 0.11 % (both benches at the three corners before and after
       the change). The CI time is measured on a clean clone and
       recorded in the README, against a budget of 150 CPU minutes: a
       clean-clone CI of commit 3e19019 took 70.5 CPU minutes (user plus
       sys) and 14.5 minutes wall on 8 cores, with the supply, held ENC
       and power rows in it. The 186 CPU minutes of the review were not
       run again.
     - The CPU time of each clean-clone CI, in the README.
   * - 33
     - vref is drawn from vdd_in and is the pole-zero stage's reference,
       so the held output follows vdd_in at DC, and the datasheet gave
       only the charge per mV. The vss-return figure of 145 fC per mV was
       not explained against about 101 fC per mV by hand.
     - moderate
     - The held output follows vdd_in by 0.95 to 0.96 mV per mV at DC and
       by 0.65 to 1.09 mV per mV at 100 kHz, given in the datasheet beside
       the charge per mV. The charge that flows with a vss return is
       100.75 fC per mV at tt, and the rest of the 147 fC per mV that the channel
       now reads is the referral: near its centre frequency the CR-RC2
       chain passes a sine with 1.46 times its gain for the peak of a
       pulse (supply record, make records on commit 1166036, extracted
       core, other blocks from their schematics).
     - The supply bench at every corner in CI and the supply record.

   * - 34
     - Found by the hold delay scan record after the noise work: once 6 pF
       at out bounded the follower's bandwidth, out followed the hold
       capacitor about 0.1 us late, and the whole-channel benches, which
       found the hold count from the peak of out, held one to two clocks
       past the peak of the node that a hold freezes (32, 38 and 26
       against the scan's 30, 36 and 25), 0.34 % to 0.44 % below the
       largest held signal (make records on commit cd6960c, extracted
       core, other blocks from their schematics).
     - moderate
     - The benches and the inl bench find the peak on the hold capacitor
       (Benches, design notes, section 2). The scan and the benches now
       keep the count given in datasheet section 8.8.
     - Rows function_typical, function_corners, inl, test_mode and
       pulse_pair in CI, and the hold delay scan record.

6 Trims of the plan review
==========================

Findings 15 and 16 of the review of the plan after the specification
concern the trims, which were built after the rows above. The figures of
the fixes come from the clean-clone CI run of commit 7562458 named in the
README, and from `make crossings` on commit c6b05e9, which has the same
circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The peaking trim must switch Rfb, and the PZ baseline is vref less
       Iped Rfb, so with a fixed Iped each code moves the baseline. On the
       trimmed strings with Iped still fixed, the PZ baseline at tt fell
       from 0.671 V at code 0 to 0.408 V at code 7, and to 0.253 V at code
       7 at ss_cold, below ota_p's 0.3 V floor (trim_levels bench at
       ss_cold, margin -47 mV).
     - serious
     - Iped is vtop over Rrep, a replica of half of Rfb on the same code,
       held by an amplifier, and vtop is the bias current on Rfix, a copy
       of Rrep fixed at the untrimmed code. The pedestal DAC moves vtop,
       so its step at pz also holds at every code. The PZ baseline now
       moves by 5.5 mV over the eight codes at tt.
     - Row trim_levels (at least 50 mV of room at ss_cold and ff_hot) in
       CI, and the planted fault ped_replica_fixed_code, which ties Rrep
       to the untrimmed code and is caught by that row.
   * - 36
     - Five pedestal bits over 4 sigma on either side leave an LSB whose
       quantisation alone is 1.2 mV sigma at the sigma planned behind a
       gain stage.
     - serious
     - ped_trim[5:0], 6'b100000 untrimmed. No gain stage was added, and
       the baseline sigma is 4.52 mV at out, so the DAC's range of about
       25 mV on either side at pz covers more than 5 sigma, with an LSB of
       0.82 mV at tt. After trim the spread is 0.24 mV sigma.
     - Rows baseline_trimmed (at most 1 mV sigma over 30 samples after
       trim) and ped_dac_dnl (at most 0.5 LSB at every corner) in CI.

7 Review of the datasheet
=========================

The row below is a finding on what the datasheet says of the test charge
and of the overload.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - Cinj omitted 2.3 fF of plate wiring, and the overload figures did
       not hold at 85 C with typical or slow transistors.
     - minor
     - Datasheet sections 3.2, 4.1 and 8.3 say so.
     - Row test_mode and the overload record.
