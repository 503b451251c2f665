* ------------------------------------------------------------------
* pz_stage.spice  pole-zero stage around ota_n
* ------------------------------------------------------------------

.subckt pz_stage pz vref pzo ibn vdd vss
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
xota      vref pz pzo ibn vdd vss ota_n
xfeedback pzo  pz vdd vss s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 pz_feedback
.ends pz_stage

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
xrrep rrep vss s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss ped_replica
xrfix vfix vss vss vss vss vss vdd vss vss vss vdd vdd vdd vdd vss vdd vdd vdd vdd vss ped_replica
.ends pedestal
