* ota_n as an extraction writes it: devices renumbered, one a unit
.subckt ota_n inp inn out ibn vdd vss
X0 tail pb vdd vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X1 vdd pb tail vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X2 d1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X4 cz d2 vss sky130_fd_pr__res_high_po_0p35 l=20
X5 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58
+ w=3 l=6
C0 out vss 4.2f
.ends ota_n
.subckt bias vdd vss ibn_csa
X0 ibn_csa pbias ibn_csa_mid vdd sky130_fd_pr__pfet_01v8 w=9.54 l=12
X1 ibn_csa_mid pbias ibn_csa vdd sky130_fd_pr__pfet_01v8 w=9.54 l=12
X2 ibn_csa_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9.54 l=12
X3 ibn_csa ibn_csa ibn_csa vdd sky130_fd_pr__pfet_01v8 w=9.54 l=12
.ends bias
