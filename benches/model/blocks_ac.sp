* umbcsa model blocks: pole-zero stage, shaper and follower transfers
* ------------------------------------------------------------------
* blocks_ac.sp  small-signal transfers of the stages after the CSA
* ------------------------------------------------------------------
* A test current into pz, beside the CSA's own Cpz and Mz stacks, drives
* the pole-zero stage, and the stages after it follow as in the channel.

.include inc/stages.inc

* detector on vdd_in: 100 pF and 2 nA of leakage
cdetector  in vdd_in 100p
ileak      vdd_in in dc 2n

itest 0 pz dc 0 ac 1
.option sparse

.control
set num_threads=1
op
let shaper_dc = v(shaper_out)
let out_dc = v(out)
print shaper_dc out_dc
ac dec 20 10 100meg
let pz_re = real(v(pz_out))
let pz_im = imag(v(pz_out))
let shaper_re = real(v(shaper_out))
let shaper_im = imag(v(shaper_out))
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata blocks_ac.dat pz_re pz_im shaper_re shaper_im out_re out_im
.endc
.end
