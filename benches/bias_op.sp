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

* output devices
* The schematic's names. Under signoff, python3 -m umbcsa.probes writes
* each list afresh from the cells simulated: every device with its
* source or drain on the output.
set ibn_csa_devices = ( xmcsab.msky130_fd_pr__pfet_01v8 )
set ibp_csa_devices = ( xmncsaa.msky130_fd_pr__nfet_01v8 )
set ibn_otan_devices = ( xmotab.msky130_fd_pr__pfet_01v8 )
set ibp_otap_devices = ( xmnotaa.msky130_fd_pr__nfet_01v8 )
set iped_devices = ( xmpedd.msky130_fd_pr__pfet_01v8 )

* output currents
let total = 0
foreach device $ibn_csa_devices
  let total = total + abs(@m.xfront.xbias.{$device}[id])
end
let ibn_csa_ua = total * 1e6

let total = 0
foreach device $ibp_csa_devices
  let total = total + abs(@m.xfront.xbias.{$device}[id])
end
let ibp_csa_ua = total * 1e6

let total = 0
foreach device $ibn_otan_devices
  let total = total + abs(@m.xfront.xbias.{$device}[id])
end
let ibn_otan_ua = total * 1e6

let total = 0
foreach device $ibp_otap_devices
  let total = total + abs(@m.xfront.xbias.{$device}[id])
end
let ibp_otap_ua = total * 1e6

let total = 0
foreach device $iped_devices
  let total = total + abs(@m.xfront.xbias.{$device}[id])
end
let iped_ua = total * 1e6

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
