* umbcsa ENC at 100 pF and 2 nA, .noise over a transient gain
* ------------------------------------------------------------------
* enc.sp  equivalent noise charge at the shaper output
* ------------------------------------------------------------------

.include inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front
.option sparse

* 10 fC with a 90 ns decay at 2 us; ac 1 makes it the noise input.
* The gain is taken at 10 fC, where the chain is as linear as the .noise
* run, and the ammeter reads the charge back.
iq     vdd_in charge_in dc 0 ac 1 exp(0 0.11111u 2u 0.1n 2.0001u 90n)
vcharge charge_in in 0
.control
set num_threads=1
tran 5n 12u
meas tran baseline avg v(shaper_out) from=1.5u to=2u
meas tran vmax max v(shaper_out) from=2u to=12u
let peak = vmax - baseline
echo peak_v = $&peak
meas tran charge integ i(vcharge) from = 1.9u to = 3u
let charge_c = abs(charge)
echo charge_c = $&charge_c

noise v(shaper_out) iq dec 20 10 100meg 1
setplot noise2
let noise_rms = onoise_total
echo noise_v = $&noise_rms
print all
.endc
.end
