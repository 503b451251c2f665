* umbcsa OTA saturation margins in the front end at rest
* ------------------------------------------------------------------
* ota_margin.sp  least Vds - Vdsat of ota_n and ota_p
* ------------------------------------------------------------------
* Both OTAs sit in their own loops in the front end, with no charge.
* Each kit device is a subcircuit, so its BSIM4 instance is one level
* down (xm2.msky130_fd_pr__pfet_01v8). Magnitudes are taken, so one
* reading serves both polarities. The lists hold every MOS of the two
* OTAs, because their zero resistors are res_high_po.

.include inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front
iq vdd_in in dc 0
.option sparse

.control
set num_threads=1
op

* device lists
* The schematic's names. Under signoff, python3 -m umbcsa.probes writes
* each list afresh from the cells simulated, without shorted dummies.
set otan_devices = ( xm1.msky130_fd_pr__nfet_01v8 xm9.msky130_fd_pr__nfet_01v8 xm10.msky130_fd_pr__pfet_01v8 xm2.msky130_fd_pr__pfet_01v8 xm3.msky130_fd_pr__pfet_01v8_lvt xm4.msky130_fd_pr__pfet_01v8_lvt xm5.msky130_fd_pr__nfet_01v8_lvt xm6.msky130_fd_pr__nfet_01v8_lvt xm7.msky130_fd_pr__nfet_01v8_lvt xm8.msky130_fd_pr__pfet_01v8 )
set otap_devices = ( xm1.msky130_fd_pr__pfet_01v8 xm2.msky130_fd_pr__pfet_01v8 xm3.msky130_fd_pr__pfet_01v8_lvt xm4.msky130_fd_pr__pfet_01v8_lvt xm5.msky130_fd_pr__nfet_01v8_lvt xm6.msky130_fd_pr__nfet_01v8_lvt xm7.msky130_fd_pr__nfet_01v8_lvt xm8.msky130_fd_pr__pfet_01v8 )
set otan_tail = ( xm2.msky130_fd_pr__pfet_01v8 )
set otap_tail = ( xm2.msky130_fd_pr__pfet_01v8 )

* ota_n
set ota = m.xfront.xpz.xota
let least = 10
foreach device $otan_devices
  let margin = abs(@{$ota}.{$device}[vds]) - abs(@{$ota}.{$device}[vdsat])
  if margin < least
    let least = margin
  end
end
let otan_least = least

* ota_p
set ota = m.xfront.xshape.xota
let least = 10
foreach device $otap_devices
  let margin = abs(@{$ota}.{$device}[vds]) - abs(@{$ota}.{$device}[vdsat])
  if margin < least
    let least = margin
  end
end
let otap_least = least

* tails read a second way
* Every tail device is a pfet_01v8 from tail to vdd. Vds must equal the
* node voltages, and Vdsat must lie within a factor of 1.5 of 2 Id/gm. A
* lost sign or a wrong parameter leaves the figures unprinted, so their
* rows fail.
let failed = 0
foreach device $otan_tail
  set tail = m.xfront.xpz.xota.{$device}
  let vds_error = abs(abs(@{$tail}[vds]) - (v(vdd) - v(xfront.xpz.xota.tail)))
  let overdrive = 2 * abs(@{$tail}[id]) / abs(@{$tail}[gm])
  let ratio = abs(@{$tail}[vdsat]) / overdrive
  if vds_error > 1e-3 or ratio < 0.667 or ratio > 1.5
    let failed = 1
  end
end
foreach device $otap_tail
  set tail = m.xfront.xshape.xota.{$device}
  let vds_error = abs(abs(@{$tail}[vds]) - (v(vdd) - v(xfront.xshape.xota.tail)))
  let overdrive = 2 * abs(@{$tail}[id]) / abs(@{$tail}[gm])
  let ratio = abs(@{$tail}[vdsat]) / overdrive
  if vds_error > 1e-3 or ratio < 0.667 or ratio > 1.5
    let failed = 1
  end
end

if failed = 0
  let otan_margin = otan_least * 1e3
  let otap_margin = otap_least * 1e3
  echo otan_margin_mv = $&otan_margin
  echo otap_margin_mv = $&otap_margin
else
  echo Error: a tail read through the device differs from its second reading
  quit 1
end
.endc
.end
