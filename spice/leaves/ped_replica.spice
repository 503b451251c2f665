* ------------------------------------------------------------------
* ped_replica.spice  Iped replica string of half Rfb
* ------------------------------------------------------------------

.subckt ped_replica a b s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss

* rnom 244.5 kohm, half of Rfb
* Segment k runs from tap k-1 to tap k, and tap k sits at scale(k)
* times rnom, scale 0.662 0.734 0.814 0.903 1.000 1.131 1.280 1.452.
* Each length is (rnom step - 959 ohm) / 971.6 ohm/um, the fit of
* W 0.35 um at tt with its contact head, on the 0.01 um grid. The
* strings read about 2.5 % above rnom at the sign-off's tt corner. One
* transmission gate joins the chosen tap to the far end.
* The pedestal level uses two: Rrep on the code and Rfix held at code 4.

* segments
XR0  a      t0     vss  sky130_fd_pr__res_high_po W=0.35 L=165.6 mult=1 m=1
XR1  t0     t1     vss  sky130_fd_pr__res_high_po W=0.35 L=17.13 mult=1 m=1
XR2  t1     t2     vss  sky130_fd_pr__res_high_po W=0.35 L=19.14 mult=1 m=1
XR3  t2     t3     vss  sky130_fd_pr__res_high_po W=0.35 L=21.41 mult=1 m=1
XR4  t3     t4     vss  sky130_fd_pr__res_high_po W=0.35 L=23.42 mult=1 m=1
XR5  t4     t5     vss  sky130_fd_pr__res_high_po W=0.35 L=31.98 mult=1 m=1
XR6  t5     t6     vss  sky130_fd_pr__res_high_po W=0.35 L=36.51 mult=1 m=1
XR7  t6     t7     vss  sky130_fd_pr__res_high_po W=0.35 L=42.3 mult=1 m=1

* tap gates
XN0  t0    s0  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN1  t1    s1  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN2  t2    s2  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN3  t3    s3  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN4  t4    s4  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN5  t5    s5  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN6  t6    s6  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XN7  t7    s7  b    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XP0  t0    sb0 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XP1  t1    sb1 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XP2  t2    sb2 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XP3  t3    sb3 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XP4  t4    sb4 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XP5  t5    sb5 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XP6  t6    sb6 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XP7  t7    sb7 b    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1

.ends ped_replica
