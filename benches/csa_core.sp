* umbcsa drawn charge amplifier alone, loop gain at 100 pF
* ------------------------------------------------------------------
* csa_core.sp  CSA loop phase margin of the core on its own
* ------------------------------------------------------------------
* The core's bias lines are fed from bench sources without their
* filters, and pz is held at vref as the pole-zero stage holds it, which
* loads out with the six Cpz units. The loop is cut between fbk and in,
* as in csa_loop.

vsupply    vdd    0 {vdd}
vsupply_in vdd_in 0 {vdd_in}

* 10 uA references, sourced into ibn and sunk from ibp
iref_n vdd ibn dc 10u
iref_p ibp 0   dc 10u

* detector on vdd_in: 100 pF and 2 nA of leakage
cdetector in vdd_in 100p
ileak     vdd_in in dc 2n

xcsa in fbk out pz vref vdd vdd_in 0 ibn ibp ibp ibn vcasn vcasn csa
vpz  pz vref 0

vprobe in fbk dc 0 ac 0
iprobe 0 in dc 0 ac 0
.option sparse

.control
set num_threads=1
op
set loop_a = fbk
set loop_b = in
.include inc/loop_gain.inc
.endc
.end
