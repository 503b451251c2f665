* umbcsa model block: input-referred noise at three detector capacitances
* ------------------------------------------------------------------
* noise.sp  equivalent input noise current of the chain
* ------------------------------------------------------------------
* The detector's shot noise is left out here, because the model adds
* 2 q I for the leakage it is given.

.include inc/stages.inc

cdetector  in vdd_in 100p
ileak      vdd_in in dc 2n
iq         vdd_in in dc 0 ac 1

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
