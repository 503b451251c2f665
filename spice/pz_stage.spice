* ------------------------------------------------------------------
* pz_stage.spice  pole-zero stage around ota_n
* ------------------------------------------------------------------

.subckt pz_stage pz vref pzo ibn vdd vss
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
xota      vref pz pzo ibn vdd vss ota_n
xfeedback pzo  pz vdd vss s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 pz_feedback
.ends pz_stage

* ------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------
* A subcircuit of its own, so that the loop bench can probe between it
* and the amplifier.

.subckt pz_feedback pzo pz vdd vss
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
* Rfb 492 kohm at code 3, the value of six 83.37 um units
* Rfb Cfb is 1.20 us, not 1.35 us, because the loops add 0.35 us to the peak at
* ff_hot and 0.66 us at ss_cold that does not scale with R C. The value centres the
* peaking time between those corners with 3 % to each limit. rnom sits 0.6 % below
* it for the gates' on-resistance and the voltage coefficient at pz.
xrfb    pzo   pz    s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss rtrim rnom=489.0k

* Cfb 2.44 pF as four units equal to Cf, so the gain is the unit ratio 6/4
XCFB1   pzo   pz          sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XCFB2   pzo   pz          sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XCFB3   pzo   pz          sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XCFB4   pzo   pz          sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1

.ends pz_feedback

* ------------------------------------------------------------------
* Pedestal current
* ------------------------------------------------------------------
* Iped into pz is vtop / Rrep, where Rrep is half of Rfb on the same
* code, so Iped Rfb and with it the PZ baseline hold at every code.
* vtop is the bias reference current on Rfix, a copy of Rrep fixed at
* the untrimmed code, moved in steps by ped_trim.

.subckt pedestal vdd vss i0 ipdac ibp ped5 ped4 ped3 ped2 ped1 ped0 iped
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
xdac  vdd vss i0 ipdac ibp vfix rrep ped5 ped4 ped3 ped2 ped1 ped0 iped ped_dac
xrrep rrep vss s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss rtrim rnom=244.5k
xrfix vfix vss vss vss vss vss vdd vss vss vss vdd vdd vdd vdd vss vdd vdd vdd vdd vss rtrim rnom=244.5k
.ends pedestal
