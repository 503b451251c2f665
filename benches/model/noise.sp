* umbcsa model block: input-referred noise at three detector capacitances
* ------------------------------------------------------------------
* noise.sp  equivalent input noise current of the chain
* ------------------------------------------------------------------
* The detector's shot noise is left out here, because the model adds
* 2 q I for the leakage it is given.

.include ../../spice/pz_stage.spice
.include ../../spice/shaper.spice

vsupply    vdd    0 {vdd}
vsupply_in vdd_in 0 {vdd_in}

cdetector  in 0 100p
ileak      0 in dc 2n
iq         0 in dc 0 ac 1

* stages
xbias   vdd 0 ibn_csa ibp_csa ibn_otan ibp_otap ibp_sh ibn_inj pz bias
xcsa    in in csa_out pz vref vdd vdd_in 0 ibn_csa ibp_csa vbpf vbnf vcasn vcasnf csa
xcsaf   ibp_csa vbpf ibn_csa vbnf vcasn vcasnf vdd 0 csa_filter
xinj    in vtest 0 ibn_inj vdd 0 injection
vtest   vtest_source 0 0
rtest   vtest_source vtest 50
xpz     pz vref pz_out ibn_otan vdd 0 pz_stage
xshape  pz_out shaper_out ibp_otap vdd 0 shaper
xhold   shaper_out out 0 ibp_sh vdd 0 sample_hold
cload   out 0 2p

* estimated wire loads
cwire_pz     pz         0 50f
cwire_pz_out pz_out     0 50f
cwire_shaper shaper_out 0 50f
.option sparse

.control
set num_threads=1
alter cdetector 20p
noise v(shaper_out) iq dec 10 10 100meg
setplot noise1
let input_noise = inoise_spectrum
wrdata noise_20p.dat input_noise

alter cdetector 100p
noise v(shaper_out) iq dec 10 10 100meg
setplot noise3
let input_noise = inoise_spectrum
wrdata noise_100p.dat input_noise

alter cdetector 200p
noise v(shaper_out) iq dec 10 10 100meg
setplot noise5
let input_noise = inoise_spectrum
wrdata noise_200p.dat input_noise

.endc
.end
