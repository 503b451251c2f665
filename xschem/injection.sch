v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vtest}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inj}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ibn}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {test charge injection onto the charge amplifier input} -400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CINJ model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=plate}
T {200 fF for 100 fC at vtest = 0.5 V, driven plate on c1 (m3)} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -360 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -330 0 1 {name=l4 sig_type=std_logic lab=inj_b}
C {lab_pin.sym} 380 -360 0 0 {name=l5 sig_type=std_logic lab=inj}
C {lab_pin.sym} 420 -360 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {own inverter for the complement} 490 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l7 sig_type=std_logic lab=inj_b}
C {lab_pin.sym} 420 -170 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l9 sig_type=std_logic lab=inj}
C {lab_pin.sym} 420 -200 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -360 0 0 {name=MTN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -390 0 1 {name=l11 sig_type=std_logic lab=vtest}
C {lab_pin.sym} 820 -330 0 1 {name=l12 sig_type=std_logic lab=plate}
C {lab_pin.sym} 780 -360 0 0 {name=l13 sig_type=std_logic lab=inj}
C {lab_pin.sym} 820 -360 0 1 {name=l14 sig_type=std_logic lab=vss}
T {passes vtest near 0 V, minimum size for low injection} 890 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MTP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l15 sig_type=std_logic lab=vtest}
C {lab_pin.sym} 820 -170 0 1 {name=l16 sig_type=std_logic lab=plate}
C {lab_pin.sym} 780 -200 0 0 {name=l17 sig_type=std_logic lab=inj_b}
C {lab_pin.sym} 820 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {passes vtest up to 1.5 V} 890 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MREF L=1 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l19 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 130 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l21 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 100 0 1 {name=l22 sig_type=std_logic lab=vss}
T {takes the 1 uA reference at W/L = 8} 90 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MSKA L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l23 sig_type=std_logic lab=plate}
C {lab_pin.sym} 420 70 0 1 {name=l24 sig_type=std_logic lab=sink_mid}
C {lab_pin.sym} 380 40 0 0 {name=l25 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 420 40 0 1 {name=l26 sig_type=std_logic lab=vss}
T {first unit of the plate sink} 490 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MSKB L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l27 sig_type=std_logic lab=sink_mid}
C {lab_pin.sym} 420 190 0 1 {name=l28 sig_type=std_logic lab=sink_low}
C {lab_pin.sym} 380 160 0 0 {name=l29 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 420 160 0 1 {name=l30 sig_type=std_logic lab=vss}
T {3 x 16 um stack, about 1/450 of the reference} 490 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MSKC L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l60 sig_type=std_logic lab=sink_low}
C {lab_pin.sym} 420 310 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 280 0 0 {name=l62 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 420 280 0 1 {name=l63 sig_type=std_logic lab=vss}
T {slows the return from 0.5 V to 28 us at ff_hot, so Mf takes the returned charge} 490 260 0 0 0.2 0.2 {}
