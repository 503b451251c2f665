* ------------------------------------------------------------------
* trim.spice  peaking-time trim code decoder
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Trimmed resistors
* ------------------------------------------------------------------
* Rfb, R1, R2 and the Iped replica are res_high_po strings with eight
* taps, drawn as leaves (pz_feedback, sallen_key, ped_replica). Tap k
* sits at 0.662 0.734 0.814 0.903 1.000 1.131 1.280 1.452 times the
* string's rnom, steps of 1.11 below the untrimmed code 4 and 1.13
* above it. The range is wider than the spread of R C alone, because
* about 0.8 us of the peak does not scale with R C. All four strings
* take the same code, so the three time constants, C1 R1 = 4 C2 R2 and
* Iped Rfb hold at every code. Only one gate conducts, so the string
* beyond the chosen tap carries no current.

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
