* umbcsa injection cell alone, charge of a 0.5 V test
* ------------------------------------------------------------------
* injection.sp  charge put on the input by one test step
* ------------------------------------------------------------------
* The input is held at the CSA input level by a source, whose current
* is integrated over the rising edge of inj. The sink takes 1 uA on
* ibn as the bias cell sources it. A bench-only Cinj of the kit, driven
* by an ideal 0.5 V step, gives the charge that the corner's own Cinj
* should put on the input.

vsupply vdd   0 {vdd}
vin     in    0 dc 0.9
vstep   vtest 0 dc 0.5
iref    vdd   ibn dc 1u
vinj    inj   0 pwl(0 0 2u 0 2.002u {vdd})

xinj in vtest inj ibn vdd 0 injection

* ideal reference
vin_ideal    in_ideal    0 dc 0.9
vplate_ideal plate_ideal 0 pwl(0 0 2u 0 2.002u 0.5)
xcref in_ideal plate_ideal sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1

.control
set num_threads=1
save i(vin) i(vin_ideal) v(xinj.plate)
tran 0.5n 6u 0 1n

meas tran plate_rest avg v(xinj.plate) from = 1.5u to = 2u
meas tran plate_top  avg v(xinj.plate) from = 5.5u to = 6u
meas tran charge     integ i(vin)       from = 1.9u to = 6u
meas tran charge_ref integ i(vin_ideal) from = 1.9u to = 6u
let charge_fc     = abs(charge) * 1e15
let charge_ref_fc = abs(charge_ref) * 1e15
let error_pct     = abs(charge / charge_ref - 1) * 100
let plate_step_mv = (plate_top - plate_rest) * 1e3
echo plate_step_mv = $&plate_step_mv
echo charge_fc = $&charge_fc
echo charge_ref_fc = $&charge_ref_fc
echo error_pct = $&error_pct
.endc
.end
