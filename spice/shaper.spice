* ------------------------------------------------------------------
* shaper.spice  unity-gain Sallen-Key low-pass around ota_p
* ------------------------------------------------------------------

.subckt shaper in out ibp vdd vss
xota     b  out out ibp vdd vss ota_p
xnetwork in out b vss sallen_key
.ends shaper

* ------------------------------------------------------------------
* Passive network
* ------------------------------------------------------------------
* A subcircuit of its own, so that the loop bench can probe between it
* and the amplifier.

.subckt sallen_key in out b vss
* R1 252 kohm and R2 83.9 kohm from the Rfb unit, so R1 = 3 R2 and both track Rfb
* L 83.37 um gives 83.9 kohm with the head resistance of the model
XR1A    in    r1a   vss   sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XR1B    r1a   r1b   vss   sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XR1C    r1b   a     vss   sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XR2     a     b     vss   sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1

* C1 9.77 pF (16 units) and C2 7.32 pF (12 units) of the Cf unit, so C1 R1 = 4 C2 R2 = 2 Rfb Cfb
* The impedance is about a quarter of that of a design with C2 = 2 pF, which halves the
* resistor noise at the output.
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

.ends sallen_key
