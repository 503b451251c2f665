v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa  folded-cascode charge amplifier with matched pole-zero replica} -800 -900 0 0 0.4 0.4 {}
C {ipin.sym} -800 -760 0 0 {name=p1 lab=in}
C {iopin.sym} -800 -720 0 0 {name=p2 lab=fbk}
C {opin.sym} -800 -680 0 0 {name=p3 lab=out}
C {iopin.sym} -800 -640 0 0 {name=p4 lab=pz}
C {opin.sym} -800 -600 0 0 {name=p5 lab=vref}
C {iopin.sym} -800 -560 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -520 0 0 {name=p7 lab=vdd_in}
C {iopin.sym} -800 -480 0 0 {name=p8 lab=vss}
C {ipin.sym} -800 -440 0 0 {name=p9 lab=ibn}
C {ipin.sym} -800 -400 0 0 {name=p10 lab=ibp}
C {iopin.sym} -800 -360 0 0 {name=p11 lab=vbpf}
C {iopin.sym} -800 -320 0 0 {name=p12 lab=vbnf}
C {iopin.sym} -800 -280 0 0 {name=p13 lab=vcasn}
C {iopin.sym} -800 -240 0 0 {name=p14 lab=vcasnf}
T {input array and fold} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=MIN L=0.5 W=8 nf=1 mult=512 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l1 sig_type=std_logic lab=vdd_in}
C {lab_pin.sym} -320 -600 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} -280 -570 0 0 {name=l3 sig_type=std_logic lab=fold}
C {lab_pin.sym} -280 -600 0 0 {name=l4 sig_type=std_logic lab=vdd_in}
T {512 units of 8/0.5 at 0.59 uA each, moderate inversion, so gm/Id near 17 at 300 uA for least series noise at 100 pF} -240 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=MSINK L=10 W=20 nf=1 mult=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l5 sig_type=std_logic lab=fold}
C {lab_pin.sym} -320 -400 0 0 {name=l6 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} -280 -370 0 0 {name=l7 sig_type=std_logic lab=ssink}
C {lab_pin.sym} -280 -400 0 0 {name=l8 sig_type=std_logic lab=vss}
T {33 units of 20/10 carry 330 uA, 6600 um2 keeps flicker low, and the width keeps the saturation voltage at 0.26 V at ff_hot} -240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -50 -400 0 0 {name=RSINK W=0.35 L=20 model=res_high_po spiceprefix=X mult=33}
C {lab_pin.sym} -50 -430 0 0 {name=l9 sig_type=std_logic lab=ssink}
C {lab_pin.sym} -50 -370 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -70 -400 0 0 {name=l11 sig_type=std_logic lab=vss}
T {33 unit resistors, 600 ohm, cut the sink noise current by (1 + gm R)} -10 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MCN L=2 W=120 nf=1 mult=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l12 sig_type=std_logic lab=out}
C {lab_pin.sym} -320 -200 0 0 {name=l13 sig_type=std_logic lab=vcasnf}
C {lab_pin.sym} -280 -170 0 0 {name=l14 sig_type=std_logic lab=fold}
C {lab_pin.sym} -280 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {cascode, 30 uA, 120 um wide so the 300 fC swing at ff_hot stays above its saturation voltage} -240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MPC L=0.5 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l16 sig_type=std_logic lab=pc}
C {lab_pin.sym} -320 0 0 0 {name=l17 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -280 30 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} -280 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {load cascode, 80 um wide for a 0.15 V saturation voltage at ff_hot} -240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 200 0 0 {name=MPL L=4 W=10 nf=1 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 200 0 0 {name=l21 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} -280 230 0 0 {name=l22 sig_type=std_logic lab=pc}
C {lab_pin.sym} -280 200 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {load source, 3 x reference, 30 uA, 12 units so the load stack needs no more than 0.35 V at ff_hot} -240 180 0 0 0.2 0.2 {}
T {bias references} 500 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MNREF L=10 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l31 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 580 -600 0 0 {name=l32 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 620 -570 0 0 {name=l33 sig_type=std_logic lab=sref}
C {lab_pin.sym} 620 -600 0 0 {name=l34 sig_type=std_logic lab=vss}
T {diode for the 10 uA sourced reference, one sink unit} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 850 -600 0 0 {name=RREF W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 -630 0 0 {name=l35 sig_type=std_logic lab=sref}
C {lab_pin.sym} 850 -570 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 830 -600 0 0 {name=l37 sig_type=std_logic lab=vss}
T {unit degeneration, 20 kohm, 0.2 V at 10 uA} 890 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPREF L=4 W=10 nf=1 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l44 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 620 -170 0 0 {name=l45 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 620 -200 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {diode for the 10 uA sunk reference, four load units} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPB L=4 W=10 nf=1 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l48 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 620 30 0 0 {name=l49 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 620 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {10 uA into the cascode bias diode, four load units} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MCNB L=3 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l51 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 580 200 0 0 {name=l52 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 620 230 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l54 sig_type=std_logic lab=vss}
T {low W/L diode sets the fold node near 0.47 V, 80 mV above what the sinks need} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MNB L=10 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l60 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 980 -200 0 0 {name=l61 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1020 -170 0 0 {name=l62 sig_type=std_logic lab=snb}
C {lab_pin.sym} 1020 -200 0 0 {name=l63 sig_type=std_logic lab=vss}
T {10 uA out of the load cascode diode} 1060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1250 -200 0 0 {name=RNB W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -230 0 0 {name=l64 sig_type=std_logic lab=snb}
C {lab_pin.sym} 1250 -170 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1230 -200 0 0 {name=l66 sig_type=std_logic lab=vss}
T {unit degeneration} 1290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPCB L=1 W=3.6 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l68 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1020 30 0 0 {name=l69 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1020 0 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {diode sets the load source 0.24 V below vdd at tt, and shares the rest between source and cascode at ff_hot} 1060 -20 0 0 0.2 0.2 {}
T {input-level replica} 500 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MREP L=0.5 W=8 nf=1 mult=17 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l71 sig_type=std_logic lab=vdd_in}
C {lab_pin.sym} 580 500 0 0 {name=l72 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 530 0 0 {name=l73 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 500 0 0 {name=l74 sig_type=std_logic lab=vdd_in}
T {17 array units at 10 uA match the array current density, so vref tracks the input level} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MNREP L=10 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l75 sig_type=std_logic lab=vref}
C {lab_pin.sym} 580 700 0 0 {name=l76 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 620 730 0 0 {name=l77 sig_type=std_logic lab=snrep}
C {lab_pin.sym} 620 700 0 0 {name=l78 sig_type=std_logic lab=vss}
T {one sink unit, 10 uA} 660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 850 700 0 0 {name=RNREP W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 670 0 0 {name=l79 sig_type=std_logic lab=snrep}
C {lab_pin.sym} 850 730 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 830 700 0 0 {name=l81 sig_type=std_logic lab=vss}
T {unit degeneration} 890 680 0 0 0.2 0.2 {}
T {dc feedback level shift} 1400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -600 0 0 {name=MFOL L=0.5 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -600 0 0 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 -570 0 0 {name=l84 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1520 -600 0 0 {name=l85 sig_type=std_logic lab=shift}
T {follower puts the output one Vgs above the input, so the 0.5 V swing clears the fold} 1560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MNFOL L=10 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l86 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1480 -400 0 0 {name=l87 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1520 -370 0 0 {name=l88 sig_type=std_logic lab=snfol}
C {lab_pin.sym} 1520 -400 0 0 {name=l89 sig_type=std_logic lab=vss}
T {one sink unit, 10 uA} 1560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1750 -400 0 0 {name=RNFOL W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 -430 0 0 {name=l90 sig_type=std_logic lab=snfol}
C {lab_pin.sym} 1750 -370 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 -400 0 0 {name=l92 sig_type=std_logic lab=vss}
T {unit degeneration} 1790 -420 0 0 0.2 0.2 {}
T {feedback resistor and pole-zero replica} 1400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=MF[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l93 sig_type=std_logic lab=fbk,mf[14:0]}
C {lab_pin.sym} 1480 -100 0 0 {name=l94 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 1520 -70 0 0 {name=l95 sig_type=std_logic lab=mf[14:0],shift}
C {lab_pin.sym} 1520 -100 0 0 {name=l96 sig_type=std_logic lab=shift}
T {16 units of 0.42/20 in triode, about 14 Mohm at 2 nA with a 7.5 nA saturation current. Bodies on shift, the source, in the p-well that every Mz shares, so no junction is forward-biased at full scale} 1560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -100 0 0 {name=MZ1[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l97 sig_type=std_logic lab=pz,mz1_[14:0]}
C {lab_pin.sym} 1780 -100 0 0 {name=l98 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 1820 -70 0 0 {name=l99 sig_type=std_logic lab=mz1_[14:0],shift}
C {lab_pin.sym} 1820 -100 0 0 {name=l100 sig_type=std_logic lab=shift}
T {six stacks equal to MF pass six times its current into pz} 1860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -100 0 0 {name=MZ2[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l101 sig_type=std_logic lab=pz,mz2_[14:0]}
C {lab_pin.sym} 2080 -100 0 0 {name=l102 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 2120 -70 0 0 {name=l103 sig_type=std_logic lab=mz2_[14:0],shift}
C {lab_pin.sym} 2120 -100 0 0 {name=l104 sig_type=std_logic lab=shift}
T {equal to MF} 2160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -100 0 0 {name=MZ3[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l105 sig_type=std_logic lab=pz,mz3_[14:0]}
C {lab_pin.sym} 2380 -100 0 0 {name=l106 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 2420 -70 0 0 {name=l107 sig_type=std_logic lab=mz3_[14:0],shift}
C {lab_pin.sym} 2420 -100 0 0 {name=l108 sig_type=std_logic lab=shift}
T {equal to MF} 2460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -100 0 0 {name=MZ4[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 0 {name=l109 sig_type=std_logic lab=pz,mz4_[14:0]}
C {lab_pin.sym} 2680 -100 0 0 {name=l110 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 2720 -70 0 0 {name=l111 sig_type=std_logic lab=mz4_[14:0],shift}
C {lab_pin.sym} 2720 -100 0 0 {name=l112 sig_type=std_logic lab=shift}
T {equal to MF} 2760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -100 0 0 {name=MZ5[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l113 sig_type=std_logic lab=pz,mz5_[14:0]}
C {lab_pin.sym} 2980 -100 0 0 {name=l114 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 3020 -70 0 0 {name=l115 sig_type=std_logic lab=mz5_[14:0],shift}
C {lab_pin.sym} 3020 -100 0 0 {name=l116 sig_type=std_logic lab=shift}
T {equal to MF} 3060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -100 0 0 {name=MZ6[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -130 0 0 {name=l117 sig_type=std_logic lab=pz,mz6_[14:0]}
C {lab_pin.sym} 3280 -100 0 0 {name=l118 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 3320 -70 0 0 {name=l119 sig_type=std_logic lab=mz6_[14:0],shift}
C {lab_pin.sym} 3320 -100 0 0 {name=l120 sig_type=std_logic lab=shift}
T {equal to MF} 3360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MR1[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l200 sig_type=std_logic lab=vgf,mr1_[14:0]}
C {lab_pin.sym} 1480 200 0 0 {name=l201 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 1520 230 0 0 {name=l202 sig_type=std_logic lab=mr1_[14:0],vref}
C {lab_pin.sym} 1520 200 0 0 {name=l203 sig_type=std_logic lab=vref}
T {replica, eight stacks equal to MF at 60 nA in all, sets the MF gate so that MF saturates near 7.5 nA} 1560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MR2[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l204 sig_type=std_logic lab=vgf,mr2_[14:0]}
C {lab_pin.sym} 1780 200 0 0 {name=l205 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 1820 230 0 0 {name=l206 sig_type=std_logic lab=mr2_[14:0],vref}
C {lab_pin.sym} 1820 200 0 0 {name=l207 sig_type=std_logic lab=vref}
T {equal to MF} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=MR3[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l208 sig_type=std_logic lab=vgf,mr3_[14:0]}
C {lab_pin.sym} 2080 200 0 0 {name=l209 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 2120 230 0 0 {name=l210 sig_type=std_logic lab=mr3_[14:0],vref}
C {lab_pin.sym} 2120 200 0 0 {name=l211 sig_type=std_logic lab=vref}
T {equal to MF} 2160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=MR4[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l212 sig_type=std_logic lab=vgf,mr4_[14:0]}
C {lab_pin.sym} 2380 200 0 0 {name=l213 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 2420 230 0 0 {name=l214 sig_type=std_logic lab=mr4_[14:0],vref}
C {lab_pin.sym} 2420 200 0 0 {name=l215 sig_type=std_logic lab=vref}
T {equal to MF} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=MR5[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l216 sig_type=std_logic lab=vgf,mr5_[14:0]}
C {lab_pin.sym} 2680 200 0 0 {name=l217 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 2720 230 0 0 {name=l218 sig_type=std_logic lab=mr5_[14:0],vref}
C {lab_pin.sym} 2720 200 0 0 {name=l219 sig_type=std_logic lab=vref}
T {equal to MF} 2760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=MR6[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l220 sig_type=std_logic lab=vgf,mr6_[14:0]}
C {lab_pin.sym} 2980 200 0 0 {name=l221 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 3020 230 0 0 {name=l222 sig_type=std_logic lab=mr6_[14:0],vref}
C {lab_pin.sym} 3020 200 0 0 {name=l223 sig_type=std_logic lab=vref}
T {equal to MF} 3060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 200 0 0 {name=MR7[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 170 0 0 {name=l224 sig_type=std_logic lab=vgf,mr7_[14:0]}
C {lab_pin.sym} 3280 200 0 0 {name=l225 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 3320 230 0 0 {name=l226 sig_type=std_logic lab=mr7_[14:0],vref}
C {lab_pin.sym} 3320 200 0 0 {name=l227 sig_type=std_logic lab=vref}
T {equal to MF} 3360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 200 0 0 {name=MR8[15:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l228 sig_type=std_logic lab=vgf,mr8_[14:0]}
C {lab_pin.sym} 3580 200 0 0 {name=l229 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 3620 230 0 0 {name=l230 sig_type=std_logic lab=mr8_[14:0],vref}
C {lab_pin.sym} 3620 200 0 0 {name=l231 sig_type=std_logic lab=vref}
T {equal to MF} 3660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPR L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l126 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1520 430 0 0 {name=l127 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 1520 400 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {60 nA replica current, narrow-width gain puts it above the W/L ratio} 1560 380 0 0 0.2 0.2 {}
T {feedback and pole-zero capacitors} 1400 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=CF model=cap_mim_m3_1 W=17.32 L=17.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l129 sig_type=std_logic lab=fbk}
C {lab_pin.sym} 1500 730 0 0 {name=l130 sig_type=std_logic lab=out}
T {Cf 0.6 pF, bottom plate on the driven output} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 700 0 0 {name=CPZ[5:0] model=cap_mim_m3_1 W=17.32 L=17.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l131 sig_type=std_logic lab=pz}
C {lab_pin.sym} 1800 730 0 0 {name=l132 sig_type=std_logic lab=out}
T {Cpz, six units equal to Cf} 1840 680 0 0 0.2 0.2 {}

