* umbcsa model blocks: pole-zero stage, shaper and follower transfers
* ------------------------------------------------------------------
* blocks_ac.sp  small-signal transfers of the stages after the CSA
* ------------------------------------------------------------------
* A test current into pz, beside the CSA's own Cpz and Mz stacks, drives
* the pole-zero stage, and the stages after it follow as in the channel.
* The untrimmed code 4 runs first over the whole band, and the other
* seven tau_trim codes follow over the band of the fits. They are set
* with alter on the code sources of trim_codes.inc, by the bits of its
* tau_code expressions, because alterparam needs a reset, which reads
* the kit's models again (1.8 s a code at tt).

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
let vdd_level = v(vdd)
set vdd_level = $&vdd_level
print shaper_dc out_dc
ac dec 20 10 100meg
let pz_re = real(v(pz_out))
let pz_im = imag(v(pz_out))
let shaper_re = real(v(shaper_out))
let shaper_im = imag(v(shaper_out))
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata blocks_ac.dat pz_re pz_im shaper_re shaper_im out_re out_im

* the other tau_trim codes, over the band of the fits
foreach code 0 1 2 3 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  alter vtau2 dc = $vdd_level * bit2
  alter vtau1 dc = $vdd_level * bit1
  alter vtau0 dc = $vdd_level * bit0
  op
  let shaper_dc = v(shaper_out)
  echo shaper_dc_code$code = $&shaper_dc
  ac dec 20 100 1meg
  let pz_re = real(v(pz_out))
  let pz_im = imag(v(pz_out))
  let shaper_re = real(v(shaper_out))
  let shaper_im = imag(v(shaper_out))
  wrdata blocks_ac_code{$code}.dat pz_re pz_im shaper_re shaper_im
end
.endc
.end
