* umbcsa ENC at the held output in track mode, .noise over a transient gain
* ------------------------------------------------------------------
* enc_held.sp  equivalent noise charge at out, where the ADC reads
* ------------------------------------------------------------------

.include inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front
.option sparse

* The hold switch stays in track (hold at vss), so the switch, CH, the
* follower and its bias all reach out with the 2 pF load of the bench.
iq     vdd_in charge_in dc 0 ac 1 exp(0 0.11111u 2u 0.1n 2.0001u 90n)
vcharge charge_in in 0
.control
set num_threads=1
tran 5n 12u
meas tran baseline avg v(out) from=1.5u to=2u
meas tran vmax max v(out) from=2u to=12u
let peak = vmax - baseline
echo peak_v = $&peak
meas tran charge integ i(vcharge) from = 1.9u to = 3u
let charge_c = abs(charge)
echo charge_c = $&charge_c

* The follower's bandwidth filters the shaper's noise above about 1.5 MHz at
* out, but CH samples it in full. The noise at ch is printed beside the
* figure, so the part that a hold freezes on CH can be read in ENC. It runs
* to 10 GHz, because the switch and CH put their kT/C above 100 MHz.
meas tran ch_baseline avg v(xhold.ch) from=1.5u to=2u
meas tran ch_max max v(xhold.ch) from=2u to=12u
let ch_peak = ch_max - ch_baseline
echo ch_peak_v = $&ch_peak
set ch_gain = $&ch_peak
set ch_charge = $&charge_c
noise v(xhold.ch) iq dec 20 10 10g 1
setplot noise2
let ch_noise = onoise_total
echo ch_noise_v = $&ch_noise
let ch_enc = ch_noise * $ch_charge / $ch_gain / 1.602176634e-19
echo ch_enc_e = $&ch_enc

noise v(out) iq dec 20 10 100meg 1
setplot noise4
let noise_rms = onoise_total
echo noise_v = $&noise_rms
print all
.endc
.end
