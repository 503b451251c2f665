* merged extraction as Magic writes it
.subckt cell in out vdd vss
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5 M=512
X1 out in vss vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58
+ as=5.8 ps=40.58 w=20 l=10 M=33
X2 out vss vss sky130_fd_pr__res_high_po_0p35 l=20
X3 out vss sky130_fd_pr__cap_mim_m3_1 l=17.32 w=17.32
.ends
