* umbcsa model block: charge amplifier step and pole-zero current
* ------------------------------------------------------------------
* csa_step.sp  CSA output and pz current for five charges
* ------------------------------------------------------------------
* The CSA drives the pole-zero stage, and the ammeter vpz of the stages
* reads its pz current.
* Events are 50 us apart, six decay constants of Cf Mf. A second run
* repeats the first event with a small detector.

.include inc/stages.inc

* detector on vdd_in: 100 pF and 2 nA of leakage
cdetector  in vdd_in 100p
ileak      vdd_in in dc 2n

* charges qK (fC) at tK, each in 10 ns with 1 ns edges
iq1 vdd_in in pulse(0 {q1 * 1e-7} {t1} 1n 1n 9n 1)
iq2 vdd_in in pulse(0 {q2 * 1e-7} {t2} 1n 1n 9n 1)
iq3 vdd_in in pulse(0 {q3 * 1e-7} {t3} 1n 1n 9n 1)
iq4 vdd_in in pulse(0 {q4 * 1e-7} {t4} 1n 1n 9n 1)
iq5 vdd_in in pulse(0 {q5 * 1e-7} {t5} 1n 1n 9n 1)

.control
set num_threads=1
save v(csa_out) i(vpz)
* A 50 ns step cap on the long run, whose decays are slow. The rise comes
* from the short run below at 10 ns (Benches, design notes, section 6).
tran 10n 250u 0 50n
let pz_current = i(vpz)
wrdata csa_step.dat v(csa_out) pz_current

* the first event again at 20 pF, for the rise against capacitance
alter cdetector 20p
tran 10n 20u
let pz_current = i(vpz)
wrdata csa_step_small.dat v(csa_out) pz_current
.endc
.end
