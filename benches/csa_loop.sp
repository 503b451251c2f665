* umbcsa charge-amplifier loop gain at 100 pF
* ------------------------------------------------------------------
* csa_loop.sp  CSA loop phase margin by double injection
* ------------------------------------------------------------------
* The loop is cut between the feedback side (fbk, loop_a) and the
* input array's gate with the detector (in, loop_b).

.include inc/front_bench.inc
xfront vdd 0 vdd_in in fbk pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front
vprobe in fbk dc 0 ac 0
iprobe 0 in dc 0 ac 0
iq vdd_in in dc 0
.option sparse

.control
set num_threads=1
op
set loop_a = fbk
set loop_b = in
.include inc/loop_gain.inc
.endc
.end
