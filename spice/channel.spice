* ------------------------------------------------------------------
* channel.spice  umbcsa readout channel
* ------------------------------------------------------------------

.include trim.spice
.include pz_stage.spice
.include shaper.spice
.include sequencer_io.spice

* ------------------------------------------------------------------
* Analog path
* ------------------------------------------------------------------
* The CSA's feedback side (fbk) is a port of its own, so that the
* loop bench can open it with a probe. The channel joins it to in.

.subckt front vdd vss vdd_in in fbk pz_out shaper_out ibp_sh ibn_inj
+ tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0
xdec   tau2 tau1 tau0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss tau_decode
xbias  vdd vss ibn_csa ibp_csa ibn_otan ibp_otap ibp_sh ibn_inj iped_ref ipdac ibp_ped bias
xped   vdd vss iped_ref ipdac ibp_ped ped5 ped4 ped3 ped2 ped1 ped0 pz
+      s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 pedestal
xcsa   in fbk csa_out pz vref vdd vdd_in vss ibn_csa ibp_csa vbpf vbnf vcasn vcasnf csa
xcsaf  ibp_csa vbpf ibn_csa vbnf vcasn vcasnf vdd vss csa_filter
xpz    pz vref pz_out ibn_otan vdd vss s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 pz_stage
xshape pz_out shaper_out ibp_otap vdd vss s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 shaper

* estimated wire loads between the blocks
cwire_pz     pz         vss 50f
cwire_pz_out pz_out     vss 50f
cwire_shaper shaper_out vss 50f
.ends front

* ------------------------------------------------------------------
* Whole channel
* ------------------------------------------------------------------

.subckt channel vdd vss vdd_in in vtest out clk rst_n test_en trig
+ hd5 hd4 hd3 hd2 hd1 hd0 hold tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0
xfront vdd vss vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front
xhold  shaper_out out hold ibp_sh vdd vss sample_hold
xinj   in vtest inj ibn_inj vdd vss injection
xseq   clk rst_n test_en trig hd5 hd4 hd3 hd2 hd1 hd0 inj hold vdd vss sequencer_io

* estimated wire loads of the buffered logic outputs
cwire_inj  inj  vss 30f
cwire_hold hold vss 50f
.ends channel
