* a merged device whose M is not a count
.subckt cell in out vdd
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 M=eight
.ends
