* umbcsa shaper loop gain with its real load
* ------------------------------------------------------------------
* shaper_loop.sp  ota_p loop phase margin by double injection
* ------------------------------------------------------------------
* The front end is wired as in the channel, with the loop of ota_p cut
* between its output (loop_a) and the shaper output node, which carries
* C1, the inverting input and the sample-and-hold (loop_b).

.include inc/front_bench.inc
.option sparse

xbias     vdd 0 ibn_csa ibp_csa ibn_otan ibp_otap ibp_sh ibn_inj pz bias
xcsa      in in csa_out pz vref vdd vdd_in 0 ibn_csa ibp_csa vbpf vbnf vcasn vcasnf csa
xcsaf     ibp_csa vbpf ibn_csa vbnf vcasn vcasnf vdd 0 csa_filter
xpz       pz vref pz_out ibn_otan vdd 0 pz_stage
xota      plus shaper_out ota_out ibp_otap vdd 0 ota_p
vprobe    shaper_out ota_out dc 0 ac 0
iprobe    0 shaper_out dc 0 ac 0
xnetwork  pz_out shaper_out plus 0 sallen_key
cwire_pz     pz         0 50f
cwire_pz_out pz_out     0 50f
cwire_shaper shaper_out 0 50f
iq vdd_in in dc 0

.control
set num_threads=1
op
set loop_a = ota_out
set loop_b = shaper_out
.include inc/loop_gain.inc
.endc
.end
