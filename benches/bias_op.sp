* umbcsa bias currents and levels of the front end at rest
* ------------------------------------------------------------------
* bias_op.sp  bias outputs, supply currents and baselines
* ------------------------------------------------------------------

.include inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front
iq vdd_in in dc 0
.option sparse

.control
set num_threads=1
op
set cell = m.xfront.xbias
let ibn_csa_ua   = abs(@{$cell}.xmcsab.msky130_fd_pr__pfet_01v8[id]) * 1e6
let ibp_csa_ua   = abs(@{$cell}.xmncsab.msky130_fd_pr__nfet_01v8[id]) * 1e6
let ibn_otan_ua  = abs(@{$cell}.xmotab.msky130_fd_pr__pfet_01v8[id]) * 1e6
let ibp_otap_ua  = abs(@{$cell}.xmnotab.msky130_fd_pr__nfet_01v8[id]) * 1e6
let iped_ua      = abs(@{$cell}.xmpedd.msky130_fd_pr__pfet_01v8[id]) * 1e6
let vdd_ua       = abs(i(vsupply)) * 1e6
let vdd_in_ua    = abs(i(vsupply_in)) * 1e6
let vref_v       = v(xfront.vref)
let pz_v         = v(xfront.pz)
let pz_out_v     = v(pz_out)
let shaper_out_v = v(shaper_out)
echo ibn_csa_ua = $&ibn_csa_ua
echo ibp_csa_ua = $&ibp_csa_ua
echo ibn_otan_ua = $&ibn_otan_ua
echo ibp_otap_ua = $&ibp_otap_ua
echo iped_ua = $&iped_ua
echo vdd_ua = $&vdd_ua
echo vdd_in_ua = $&vdd_in_ua
echo vref_v = $&vref_v
echo pz_v = $&pz_v
echo pz_out_v = $&pz_out_v
echo shaper_out_v = $&shaper_out_v
.endc
.end
