* ------------------------------------------------------------------
* shaper.spice  unity-gain Sallen-Key low-pass around ota_p
* ------------------------------------------------------------------

.subckt shaper in out ibp vdd vss
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
xota     b  out out ibp vdd vss ota_p
xnetwork in out b vdd vss s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sallen_key
.ends shaper
