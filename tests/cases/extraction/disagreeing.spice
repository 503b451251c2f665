* a merged device whose mult is not its M
.subckt cell in out vdd
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 M=8 mult=4
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 M=2 mult=2
.ends
