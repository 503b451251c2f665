* ------------------------------------------------------------------
* shaper.spice  unity-gain Sallen-Key low-pass around ota_p
* ------------------------------------------------------------------

.subckt shaper in out ibp vdd vss
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
xota     b  out out ibp vdd vss ota_p
xnetwork in out b vdd vss s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sallen_key
.ends shaper

* ------------------------------------------------------------------
* Passive network
* ------------------------------------------------------------------
* A subcircuit of its own, so that the loop bench can probe between it
* and the amplifier.

.subckt sallen_key in out b vdd vss
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
* R1 123 kohm and R2 41 kohm at code 3, the values of the former unit pairs, so
* R1 = 3 R2 and both track Rfb. The nfets carry these taps near 0.5 V, and R2's
* are wider, so that their share of R2 is near their share of R1. Their
* junctions load b, which is C2's node, so they are no wider than that.
xr1     in    a     s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss rtrim rnom=122.3k wn=4 wp=2
xr2     a     b     s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss rtrim rnom=40.8k wn=10 wp=2

* C1 17.7 pF (29 units) and C2 13.4 pF (22 units) of the Cf unit. C1 R1 and 4 C2 R2 sit
* 9 % and 8 % below 2 Rfb Cfb, which pays for the delay of ota_p at its 0.6 MHz crossover.
XC1_1   a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_2   a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_3   a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_4   a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_5   a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_6   a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_7   a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_8   a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_9   a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_10  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_11  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_12  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_13  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_14  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_15  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_16  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_17  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_18  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_19  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_20  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_21  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_22  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_23  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_24  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_25  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_26  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_27  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_28  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC1_29  a     out         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_1   b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_2   b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_3   b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_4   b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_5   b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_6   b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_7   b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_8   b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_9   b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_10  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_11  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_12  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_13  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_14  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_15  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_16  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_17  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_18  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_19  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_20  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_21  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XC2_22  b     vss         sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1

.ends sallen_key
