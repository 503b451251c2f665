* ------------------------------------------------------------------
* trim.spice  peaking-time trim string and its code decoder
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Trimmed resistor
* ------------------------------------------------------------------
* A res_high_po string from a with eight taps, one of which a
* transmission gate joins to b. Tap k sits at scale(k) times rnom,
* where scale is 0.662 0.734 0.814 0.903 1.000 1.131 1.280 1.452,
* steps of 1.11 below the untrimmed code 4 and 1.13 above it. The
* range is wider than the spread of R C alone, because about 0.8 us
* of the peak does not scale with R C. Rfb, R1, R2 and the
* Iped replica are all such strings on the same code, so the three
* time constants, C1 R1 = 4 C2 R2 and Iped Rfb hold at every code.
* Each segment's length comes from R = 971.6 ohm/um L + 959 ohm, the
* fit of W 0.35 um at tt, which includes its contact head. Only one
* gate conducts, so the string beyond the chosen tap carries no current.

.subckt rtrim a b s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss
+ rnom=245.9k wn=4 wp=8
.param l0 = {(rnom * 0.662 - 959) / 971.6}
.param l1 = {(rnom * 0.072 - 959) / 971.6}
.param l2 = {(rnom * 0.080 - 959) / 971.6}
.param l3 = {(rnom * 0.089 - 959) / 971.6}
.param l4 = {(rnom * 0.097 - 959) / 971.6}
.param l5 = {(rnom * 0.131 - 959) / 971.6}
.param l6 = {(rnom * 0.149 - 959) / 971.6}
.param l7 = {(rnom * 0.172 - 959) / 971.6}

* segments
XR0  a   t0  vss  sky130_fd_pr__res_high_po W=0.35 L={l0} mult=1 m=1
XR1  t0  t1  vss  sky130_fd_pr__res_high_po W=0.35 L={l1} mult=1 m=1
XR2  t1  t2  vss  sky130_fd_pr__res_high_po W=0.35 L={l2} mult=1 m=1
XR3  t2  t3  vss  sky130_fd_pr__res_high_po W=0.35 L={l3} mult=1 m=1
XR4  t3  t4  vss  sky130_fd_pr__res_high_po W=0.35 L={l4} mult=1 m=1
XR5  t4  t5  vss  sky130_fd_pr__res_high_po W=0.35 L={l5} mult=1 m=1
XR6  t5  t6  vss  sky130_fd_pr__res_high_po W=0.35 L={l6} mult=1 m=1
XR7  t6  t7  vss  sky130_fd_pr__res_high_po W=0.35 L={l7} mult=1 m=1

* tap gates
* The pfet carries the gate near vref (Rfb at pz), the nfet near the
* shaper's 0.5 V. Each user sizes them under 0.5 % of rnom at every corner.
XN0  t0  s0  b  vss  sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} mult=1 m=1
XN1  t1  s1  b  vss  sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} mult=1 m=1
XN2  t2  s2  b  vss  sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} mult=1 m=1
XN3  t3  s3  b  vss  sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} mult=1 m=1
XN4  t4  s4  b  vss  sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} mult=1 m=1
XN5  t5  s5  b  vss  sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} mult=1 m=1
XN6  t6  s6  b  vss  sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} mult=1 m=1
XN7  t7  s7  b  vss  sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} mult=1 m=1
XP0  t0  sb0 b  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} mult=1 m=1
XP1  t1  sb1 b  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} mult=1 m=1
XP2  t2  sb2 b  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} mult=1 m=1
XP3  t3  sb3 b  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} mult=1 m=1
XP4  t4  sb4 b  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} mult=1 m=1
XP5  t5  sb5 b  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} mult=1 m=1
XP6  t6  sb6 b  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} mult=1 m=1
XP7  t7  sb7 b  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} mult=1 m=1
.ends rtrim

* ------------------------------------------------------------------
* Code decoder
* ------------------------------------------------------------------
* tau_trim[2:0] to one select line and its complement for each tap,
* from kit cells. The code is static, so the cells draw no current.

.subckt tau_decode tau2 tau1 tau0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss

* complements
xi2  tau2 vss vss vdd vdd taub2 sky130_fd_sc_hd__inv_1
xi1  tau1 vss vss vdd vdd taub1 sky130_fd_sc_hd__inv_1
xi0  tau0 vss vss vdd vdd taub0 sky130_fd_sc_hd__inv_1

* one nand a code, low on its own code
xn0  taub2 taub1 taub0 vss vss vdd vdd sb0 sky130_fd_sc_hd__nand3_1
xn1  taub2 taub1 tau0  vss vss vdd vdd sb1 sky130_fd_sc_hd__nand3_1
xn2  taub2 tau1  taub0 vss vss vdd vdd sb2 sky130_fd_sc_hd__nand3_1
xn3  taub2 tau1  tau0  vss vss vdd vdd sb3 sky130_fd_sc_hd__nand3_1
xn4  tau2  taub1 taub0 vss vss vdd vdd sb4 sky130_fd_sc_hd__nand3_1
xn5  tau2  taub1 tau0  vss vss vdd vdd sb5 sky130_fd_sc_hd__nand3_1
xn6  tau2  tau1  taub0 vss vss vdd vdd sb6 sky130_fd_sc_hd__nand3_1
xn7  tau2  tau1  tau0  vss vss vdd vdd sb7 sky130_fd_sc_hd__nand3_1

* true selects
xs0  sb0 vss vss vdd vdd s0 sky130_fd_sc_hd__inv_1
xs1  sb1 vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1
xs2  sb2 vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
xs3  sb3 vss vss vdd vdd s3 sky130_fd_sc_hd__inv_1
xs4  sb4 vss vss vdd vdd s4 sky130_fd_sc_hd__inv_1
xs5  sb5 vss vss vdd vdd s5 sky130_fd_sc_hd__inv_1
xs6  sb6 vss vss vdd vdd s6 sky130_fd_sc_hd__inv_1
xs7  sb7 vss vss vdd vdd s7 sky130_fd_sc_hd__inv_1
.ends tau_decode
