* ------------------------------------------------------------------
* sallen_key.spice  Sallen-Key network with its tau trim
* ------------------------------------------------------------------

.subckt sallen_key in out b vdd vss
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7

* R1 and R2 strings
* Segment k runs from tap k-1 to tap k, and tap k sits at scale(k)
* times rnom, scale 0.662 0.734 0.814 0.903 1.000 1.131 1.280 1.452.
* Each length is (rnom step - 959 ohm) / 971.6 ohm/um, the fit of
* W 0.35 um at tt with its contact head, on the 0.01 um grid. The
* strings read about 2.5 % above rnom at the sign-off's tt corner. One
* transmission gate joins the chosen tap to the far end.
* R1 rnom 122.3 kohm and R2 40.8 kohm, so R1 = 3 R2 and both track Rfb.
* The nfets carry these gates near 0.5 V. R2's are wider, so that their
* share of R2 is near their share of R1, and no wider, because their
* junctions load b, which is C2's node.

* segments
XR10  in     u0     vss  sky130_fd_pr__res_high_po W=0.35 L=82.34 mult=1 m=1
XR11  u0     u1     vss  sky130_fd_pr__res_high_po W=0.35 L=8.08 mult=1 m=1
XR12  u1     u2     vss  sky130_fd_pr__res_high_po W=0.35 L=9.08 mult=1 m=1
XR13  u2     u3     vss  sky130_fd_pr__res_high_po W=0.35 L=10.22 mult=1 m=1
XR14  u3     u4     vss  sky130_fd_pr__res_high_po W=0.35 L=11.22 mult=1 m=1
XR15  u4     u5     vss  sky130_fd_pr__res_high_po W=0.35 L=15.5 mult=1 m=1
XR16  u5     u6     vss  sky130_fd_pr__res_high_po W=0.35 L=17.77 mult=1 m=1
XR17  u6     u7     vss  sky130_fd_pr__res_high_po W=0.35 L=20.66 mult=1 m=1

* tap gates
XN10  u0    s0  a    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN11  u1    s1  a    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN12  u2    s2  a    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN13  u3    s3  a    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN14  u4    s4  a    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN15  u5    s5  a    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN16  u6    s6  a    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN17  u7    s7  a    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XP10  u0    sb0 a    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP11  u1    sb1 a    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP12  u2    sb2 a    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP13  u3    sb3 a    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP14  u4    sb4 a    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP15  u5    sb5 a    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP16  u6    sb6 a    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP17  u7    sb7 a    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1


* segments
XR20  a      v0     vss  sky130_fd_pr__res_high_po W=0.35 L=26.81 mult=1 m=1
XR21  v0     v1     vss  sky130_fd_pr__res_high_po W=0.35 L=2.04 mult=1 m=1
XR22  v1     v2     vss  sky130_fd_pr__res_high_po W=0.35 L=2.37 mult=1 m=1
XR23  v2     v3     vss  sky130_fd_pr__res_high_po W=0.35 L=2.75 mult=1 m=1
XR24  v3     v4     vss  sky130_fd_pr__res_high_po W=0.35 L=3.09 mult=1 m=1
XR25  v4     v5     vss  sky130_fd_pr__res_high_po W=0.35 L=4.51 mult=1 m=1
XR26  v5     v6     vss  sky130_fd_pr__res_high_po W=0.35 L=5.27 mult=1 m=1
XR27  v6     v7     vss  sky130_fd_pr__res_high_po W=0.35 L=6.24 mult=1 m=1

* tap gates
XN20  v0    s0  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XN21  v1    s1  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XN22  v2    s2  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XN23  v3    s3  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XN24  v4    s4  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XN25  v5    s5  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XN26  v6    s6  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XN27  v7    s7  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XP20  v0    sb0 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP21  v1    sb1 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP22  v2    sb2 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP23  v3    sb3 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP24  v4    sb4 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP25  v5    sb5 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP26  v6    sb6 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XP27  v7    sb7 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* C1 17.7 pF (29 units) and C2 13.4 pF (22 units) of the Cf unit
* C1 R1 and 4 C2 R2 sit 9 % and 8 % below 2 Rfb Cfb, which pays for the
* delay of ota_p at its 0.6 MHz crossover.
XC1_1   a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_2   a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_3   a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_4   a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_5   a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_6   a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_7   a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_8   a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_9   a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_10  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_11  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_12  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_13  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_14  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_15  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_16  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_17  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_18  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_19  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_20  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_21  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_22  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_23  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_24  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_25  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_26  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_27  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_28  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_29  a     out   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_1   b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_2   b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_3   b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_4   b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_5   b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_6   b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_7   b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_8   b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_9   b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_10  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_11  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_12  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_13  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_14  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_15  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_16  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_17  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_18  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_19  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_20  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_21  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_22  b     vss   sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1

.ends sallen_key
