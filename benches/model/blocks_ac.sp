* umbcsa model blocks: pole-zero stage, shaper and follower transfers
* ------------------------------------------------------------------
* blocks_ac.sp  small-signal transfers of the stages after the CSA
* ------------------------------------------------------------------
* A test current into pz stands for the Mz and Cpz current. The stages
* are wired as in the channel, each loaded by the next, with the same
* estimated wire loads.

.include ../../spice/pz_stage.spice
.include ../../spice/shaper.spice

vsupply    vdd    0 {vdd}
vsupply_in vdd_in 0 {vdd_in}

* detector: 100 pF and 2 nA of leakage
cdetector  in 0 100p
ileak      0 in dc 2n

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
