* umbcsa model block: charge amplifier step and pole-zero current
* ------------------------------------------------------------------
* csa_step.sp  CSA output and pz current for five charges
* ------------------------------------------------------------------
* pz is held at vref through vpz, as the pole-zero stage's virtual
* ground holds it, so i(vpz) is the current of Cpz and the Mz stacks.
* Events are 50 us apart, six decay constants of Cf Mf. A second run
* repeats the first event with a small detector.

vsupply    vdd    0 {vdd}
vsupply_in vdd_in 0 {vdd_in}

* detector: 100 pF and 2 nA of leakage
cdetector  in 0 100p
ileak      0 in dc 2n

* charge amplifier with its bias and the injection capacitor on in
xbias   vdd 0 ibn_csa ibp_csa ibn_otan ibp_otap ibp_sh ibn_inj pz bias
xcsa    in in csa_out pz vref vdd vdd_in 0 ibn_csa ibp_csa vbpf vbnf vcasn vcasnf csa
xcsaf   ibp_csa vbpf ibn_csa vbnf vcasn vcasnf vdd 0 csa_filter
xinj    in vtest 0 ibn_inj vdd 0 injection
vtest   vtest_source 0 0
rtest   vtest_source vtest 50
vpz     pz vref 0
cwire   pz 0 50f

* charges qK (fC) at tK, each in 10 ns with 1 ns edges
iq1 0 in pulse(0 {q1 * 1e-7} {t1} 1n 1n 9n 1)
iq2 0 in pulse(0 {q2 * 1e-7} {t2} 1n 1n 9n 1)
iq3 0 in pulse(0 {q3 * 1e-7} {t3} 1n 1n 9n 1)
iq4 0 in pulse(0 {q4 * 1e-7} {t4} 1n 1n 9n 1)
iq5 0 in pulse(0 {q5 * 1e-7} {t5} 1n 1n 9n 1)

.control
set num_threads=1
save v(csa_out) i(vpz)
tran 10n 250u
let pz_current = i(vpz)
wrdata csa_step.dat v(csa_out) pz_current

* the first event again at 20 pF, for the rise against capacitance
alter cdetector 20p
tran 10n 20u
let pz_current = i(vpz)
wrdata csa_step_small.dat v(csa_out) pz_current
.endc
.end
