* ------------------------------------------------------------------
* pz_stage.spice  pole-zero stage around ota_n
* ------------------------------------------------------------------

.subckt pz_stage pz vref pzo ibn vdd vss
xota      vref pz pzo ibn vdd vss ota_n
xfeedback pzo  pz vss pz_feedback
.ends pz_stage

* ------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------
* A subcircuit of its own, so that the loop bench can probe between it
* and the amplifier.

.subckt pz_feedback pzo pz vss
* Rfb 503 kohm as six 83.9 kohm units, the same unit as the shaper resistors
* Rfb Cfb is 1.23 us, not 1.35 us, because the loops add 0.35 us to the peak at
* ff_hot and 0.66 us at ss_cold that does not scale with R C. The unit centres the
* peaking time between those corners with 3 % to each limit.
XRFB1   pzo   rfb1  vss   sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRFB2   rfb1  rfb2  vss   sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRFB3   rfb2  rfb3  vss   sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRFB4   rfb3  rfb4  vss   sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRFB5   rfb4  rfb5  vss   sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRFB6   rfb5  pz    vss   sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1

* Cfb 2.44 pF as four units equal to Cf, so the gain is the unit ratio 6/4
XCFB1   pzo   pz          sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XCFB2   pzo   pz          sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XCFB3   pzo   pz          sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
XCFB4   pzo   pz          sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1

.ends pz_feedback
