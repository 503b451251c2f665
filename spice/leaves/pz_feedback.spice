* ------------------------------------------------------------------
* pz_feedback.spice  PZ feedback Rfb || Cfb with its tau trim
* ------------------------------------------------------------------

.subckt pz_feedback pzo pz vdd vss
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7

* Rfb, rnom 489.0 kohm
* Segment k runs from tap k-1 to tap k, and tap k sits at scale(k)
* times rnom, scale 0.662 0.734 0.814 0.903 1.000 1.131 1.280 1.452.
* Each length is (rnom step - 959 ohm) / 971.6 ohm/um, the fit of
* W 0.35 um at tt with its contact head, on the 0.01 um grid. The
* strings read about 2.5 % above rnom at the sign-off's tt corner. One
* transmission gate joins the chosen tap to the far end.
* Rfb Cfb is 1.20 us rather than 1.35 us, because the loops add 0.35 us
* to the peak at ff_hot and 0.66 us at ss_cold that does not scale with
* R C. rnom sits 0.6 % below 492 kohm for the gates' on-resistance and
* the voltage coefficient at pz. The pfets carry the gates near vref.

* segments
XRfb0  pzo    t0     vss  sky130_fd_pr__res_high_po W=0.35 L=332.19 mult=1 m=1
XRfb1  t0     t1     vss  sky130_fd_pr__res_high_po W=0.35 L=35.25 mult=1 m=1
XRfb2  t1     t2     vss  sky130_fd_pr__res_high_po W=0.35 L=39.28 mult=1 m=1
XRfb3  t2     t3     vss  sky130_fd_pr__res_high_po W=0.35 L=43.81 mult=1 m=1
XRfb4  t3     t4     vss  sky130_fd_pr__res_high_po W=0.35 L=47.83 mult=1 m=1
XRfb5  t4     t5     vss  sky130_fd_pr__res_high_po W=0.35 L=64.94 mult=1 m=1
XRfb6  t5     t6     vss  sky130_fd_pr__res_high_po W=0.35 L=74.0 mult=1 m=1
XRfb7  t6     t7     vss  sky130_fd_pr__res_high_po W=0.35 L=85.58 mult=1 m=1

* tap gates
XNfb0  t0    s0  pz   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XNfb1  t1    s1  pz   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XNfb2  t2    s2  pz   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XNfb3  t3    s3  pz   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XNfb4  t4    s4  pz   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XNfb5  t5    s5  pz   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XNfb6  t6    s6  pz   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XNfb7  t7    s7  pz   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XPfb0  t0    sb0 pz   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XPfb1  t1    sb1 pz   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XPfb2  t2    sb2 pz   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XPfb3  t3    sb3 pz   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XPfb4  t4    sb4 pz   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XPfb5  t5    sb5 pz   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XPfb6  t6    sb6 pz   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XPfb7  t7    sb7 pz   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1

* Cfb 2.44 pF, four units equal to Cf, so the gain is the unit ratio 6/4
XCfb_1   pzo   pz    sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XCfb_2   pzo   pz    sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XCfb_3   pzo   pz    sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XCfb_4   pzo   pz    sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1

.ends pz_feedback
