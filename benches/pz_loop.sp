* umbcsa pole-zero stage loop gain with its real load
* ------------------------------------------------------------------
* pz_loop.sp  ota_n loop phase margin by double injection
* ------------------------------------------------------------------
* The front end is wired as in the channel, with the loop of ota_n cut
* between its output (loop_a) and the feedback network, which also
* drives the shaper (loop_b).

.include inc/front_bench.inc
.option sparse

xdec      tau2 tau1 tau0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 tau_decode
xbias     vdd 0 ibn_csa ibp_csa ibn_otan ibp_otap ibp_sh ibn_inj iped_ref ipdac ibp_ped bias
xped      vdd 0 iped_ref ipdac ibp_ped ped5 ped4 ped3 ped2 ped1 ped0 pz
+         s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 pedestal
xcsa      in in csa_out pz vref vdd vdd_in 0 ibn_csa ibp_csa vbpf vbnf vcasn vcasnf csa
xcsaf     ibp_csa vbpf ibn_csa vbnf vcasn vcasnf vdd 0 csa_filter
xota      vref pz ota_out ibn_otan vdd 0 ota_n
vprobe    pz_out ota_out dc 0 ac 0
iprobe    0 pz_out dc 0 ac 0
xfeedback pz_out pz vdd 0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 pz_feedback
xshape    pz_out shaper_out ibp_otap vdd 0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 shaper
cwire_pz     pz         0 50f
cwire_pz_out pz_out     0 50f
cwire_shaper shaper_out 0 50f
iq vdd_in in dc 0

.control
set num_threads=1
op
set loop_a = ota_out
set loop_b = pz_out
.include inc/loop_gain.inc
.endc
.end
