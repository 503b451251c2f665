v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_filter  filters of the charge amplifier bias lines} -800 -900 0 0 0.4 0.4 {}
C {iopin.sym} -800 -760 0 0 {name=p1 lab=ibp}
C {iopin.sym} -800 -720 0 0 {name=p2 lab=vbpf}
C {iopin.sym} -800 -680 0 0 {name=p3 lab=ibn}
C {iopin.sym} -800 -640 0 0 {name=p4 lab=vbnf}
C {iopin.sym} -800 -600 0 0 {name=p5 lab=vcasn}
C {iopin.sym} -800 -560 0 0 {name=p6 lab=vcasnf}
C {iopin.sym} -800 -520 0 0 {name=p7 lab=vdd}
C {iopin.sym} -800 -480 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -50 200 0 0 {name=RBP[99:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -50 170 0 0 {name=l24 sig_type=std_logic lab=ibp,rbp[98:0]}
C {lab_pin.sym} -50 230 0 0 {name=l25 sig_type=std_logic lab=rbp[98:0],vbpf}
C {lab_pin.sym} -70 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {9.4 Mohm and 50 pF keep the reference current's noise and their own off the load} -10 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 200 0 0 {name=MCBP L=20 W=50 nf=1 mult=6 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 200 0 0 {name=l28 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 170 230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {gate capacitor, 6000 um2, about 50 pF} 210 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -400 0 0 {name=RBN[79:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -430 0 0 {name=l38 sig_type=std_logic lab=ibn,rbn[78:0]}
C {lab_pin.sym} 600 -370 0 0 {name=l39 sig_type=std_logic lab=rbn[78:0],vbnf}
C {lab_pin.sym} 580 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {7.5 Mohm with the sink gates filters the reference noise that the 33:1 mirror would multiply.
The resistor's own noise at the gates falls as 1/(R C^2), so both are large.} 640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=CBN[3:0] model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l41 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 800 -370 0 0 {name=l42 sig_type=std_logic lab=vss}
T {10 pF with about 18 pF of sink gate} 840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 850 200 0 0 {name=RCN[39:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 170 0 0 {name=l55 sig_type=std_logic lab=vcasn,rcn[38:0]}
C {lab_pin.sym} 850 230 0 0 {name=l56 sig_type=std_logic lab=rcn[38:0],vcasnf}
C {lab_pin.sym} 830 200 0 0 {name=l57 sig_type=std_logic lab=vss}
T {3.8 Mohm and 20 pF filter the cascode gate, whose noise reaches the fold node} 890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 200 0 0 {name=CCN[7:0] model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 170 0 0 {name=l58 sig_type=std_logic lab=vcasnf}
C {lab_pin.sym} 1050 230 0 0 {name=l59 sig_type=std_logic lab=vss}
T {20 pF} 1090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MCBN L=20 W=50 nf=1 mult=6 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -370 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -400 0 0 {name=l82 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 1020 -400 0 1 {name=l83 sig_type=std_logic lab=vss}
T {gate capacitor to vss, 6000 um2, about 40 pF at the sink gate level} 1060 -420 0 0 0.2 0.2 {}
