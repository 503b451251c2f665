* ------------------------------------------------------------------
* stages.inc  the model decks' own wiring of the channel's stages
* ------------------------------------------------------------------
* The deck adds the detector. Each stage is loaded by the next, with
* the channel's estimated wire loads. vpz is an ammeter between the
* CSA's pz port and the pole-zero stage, so i(vpz) is the current of
* Cpz and the Mz stacks.

.include ../../../spice/trim.spice
.include ../../../spice/pz_stage.spice
.include ../../../spice/shaper.spice

vsupply    vdd    0 {vdd}
vsupply_in vdd_in 0 {vdd_in}
.include ../../inc/trim_codes.inc

* stages
xdec    tau2 tau1 tau0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 tau_decode
xbias   vdd 0 ibn_csa ibp_csa ibn_otan ibp_otap ibp_sh ibn_inj iped_ref ipdac ibp_ped bias
xped    vdd 0 iped_ref ipdac ibp_ped ped5 ped4 ped3 ped2 ped1 ped0 pz
+       s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 pedestal
xcsa    in in csa_out pz_csa vref vdd vdd_in 0 ibn_csa ibp_csa vbpf vbnf vcasn vcasnf csa
xcsaf   ibp_csa vbpf ibn_csa vbnf vcasn vcasnf vdd 0 csa_filter
vpz     pz_csa pz 0
xinj    in vtest 0 ibn_inj vdd 0 injection
vtest   vtest_source 0 0
rtest   vtest_source vtest 50
xpz     pz vref pz_out ibn_otan vdd 0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 pz_stage
xshape  pz_out shaper_out ibp_otap vdd 0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 shaper
xhold   shaper_out out 0 ibp_sh vdd 0 sample_hold
cload   out 0 2p

* estimated wire loads
cwire_pz     pz         0 50f
cwire_pz_out pz_out     0 50f
cwire_shaper shaper_out 0 50f
