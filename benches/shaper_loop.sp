* umbcsa shaper loop gain with its real load
* ------------------------------------------------------------------
* shaper_loop.sp  ota_p loop phase margin by double injection
* ------------------------------------------------------------------
* The front end is wired as in the channel, with the loop of ota_p cut
* between its output (loop_a) and the shaper output node, which carries
* C1, the inverting input and the sample-and-hold (loop_b).

.include inc/front_bench.inc
.option sparse

xdec      tau2 tau1 tau0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 tau_decode
xbias     vdd 0 ibn_csa ibp_csa ibn_otan ibp_otap ibp_sh ibn_inj iped_ref ipdac ibp_ped bias
xped      vdd 0 iped_ref ipdac ibp_ped ped5 ped4 ped3 ped2 ped1 ped0 pz
+         s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 pedestal
xcsa      in in csa_out pz vref vdd vdd_in 0 ibn_csa ibp_csa vbpf vbnf vcasn vcasnf csa
xcsaf     ibp_csa vbpf ibn_csa vbnf vcasn vcasnf vdd 0 csa_filter
xpz       pz vref pz_out ibn_otan vdd 0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 pz_stage
xota      plus shaper_out ota_out ibp_otap vdd 0 ota_p
vprobe    shaper_out ota_out dc 0 ac 0
iprobe    0 shaper_out dc 0 ac 0
xnetwork  pz_out shaper_out plus vdd 0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sallen_key
cwire_pz     pz         0 50f
cwire_pz_out pz_out     0 50f
cwire_shaper shaper_out 0 50f
iq vdd_in in dc 0

.control
set num_threads=1
op
set loop_a = ota_out
set loop_b = shaper_out
.include inc/loop_gain.inc
.endc
.end
