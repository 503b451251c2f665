v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ped_dac  pedestal DAC and Iped replica} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -720 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -680 0 0 {name=p3 lab=i0}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=ipdac}
C {iopin.sym} -400 -600 0 0 {name=p5 lab=ibp}
C {iopin.sym} -400 -560 0 0 {name=p6 lab=vfix}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=rrep}
C {ipin.sym} -400 -480 0 0 {name=p8 lab=p5}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=p4}
C {ipin.sym} -400 -400 0 0 {name=p10 lab=p3}
C {ipin.sym} -400 -360 0 0 {name=p11 lab=p2}
C {ipin.sym} -400 -320 0 0 {name=p12 lab=p1}
C {ipin.sym} -400 -280 0 0 {name=p13 lab=p0}
C {opin.sym} -400 -240 0 0 {name=p14 lab=iped}
C {sky130_fd_pr/res_generic_m1.sym} 0 -700 0 0 {name=RJ W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 0 -730 0 0 {name=lj1 sig_type=std_logic lab=i0}
C {lab_pin.sym} 0 -670 0 0 {name=lj2 sig_type=std_logic lab=vfix}
T {metal-1 strap, so that i0 and vfix can be two pins of one node} 40 -720 0 0 0.2 0.2 {}
T {DAC string from ipdac (vtop) to vfix} 0 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -440 0 0 {name=RU5[31:0] W=0.35 L=20.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -470 0 0 {name=lr5a sig_type=std_logic lab=ipdac,u5[30:0]}
C {lab_pin.sym} 0 -410 0 0 {name=lr5b sig_type=std_logic lab=u5[30:0],tap[4]}
C {lab_pin.sym} -20 -440 0 0 {name=lr5c sig_type=std_logic lab=vss}
T {bit 5, 32 units in series. Unit r 20.97 kohm (L 20.6 um), so Is r is 0.4 mV at vtop and 0.8 mV at pz} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -310 0 0 {name=RU4[15:0] W=0.35 L=20.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -340 0 0 {name=lr4a sig_type=std_logic lab=tap[4],u4[14:0]}
C {lab_pin.sym} 0 -280 0 0 {name=lr4b sig_type=std_logic lab=u4[14:0],tap[3]}
C {lab_pin.sym} -20 -310 0 0 {name=lr4c sig_type=std_logic lab=vss}
T {bit 4, 16 units in series} 40 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -180 0 0 {name=RU3[7:0] W=0.35 L=20.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -210 0 0 {name=lr3a sig_type=std_logic lab=tap[3],u3[6:0]}
C {lab_pin.sym} 0 -150 0 0 {name=lr3b sig_type=std_logic lab=u3[6:0],tap[2]}
C {lab_pin.sym} -20 -180 0 0 {name=lr3c sig_type=std_logic lab=vss}
T {bit 3, 8 units in series} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -50 0 0 {name=RU2[3:0] W=0.35 L=20.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -80 0 0 {name=lr2a sig_type=std_logic lab=tap[2],u2[2:0]}
C {lab_pin.sym} 0 -20 0 0 {name=lr2b sig_type=std_logic lab=u2[2:0],tap[1]}
C {lab_pin.sym} -20 -50 0 0 {name=lr2c sig_type=std_logic lab=vss}
T {bit 2, 4 units in series} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=RU1[1:0] W=0.35 L=20.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 0 {name=lr1a sig_type=std_logic lab=tap[1],u1[0:0]}
C {lab_pin.sym} 0 110 0 0 {name=lr1b sig_type=std_logic lab=u1[0:0],tap[0]}
C {lab_pin.sym} -20 80 0 0 {name=lr1c sig_type=std_logic lab=vss}
T {bit 1, 2 units in series} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 210 0 0 {name=RU0 W=0.35 L=20.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 180 0 0 {name=lr0a sig_type=std_logic lab=tap[0]}
C {lab_pin.sym} 0 240 0 0 {name=lr0b sig_type=std_logic lab=vfix}
C {lab_pin.sym} -20 210 0 0 {name=lr0c sig_type=std_logic lab=vss}
T {bit 0, 1 units in series} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -440 0 0 {name=MS[5:0] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=ls1 sig_type=std_logic lab=ipdac,tap[4:0]}
C {lab_pin.sym} 1020 -410 0 1 {name=ls2 sig_type=std_logic lab=tap[4:0],vfix}
C {lab_pin.sym} 980 -440 0 0 {name=ls3 sig_type=std_logic lab=pb[5:0]}
C {lab_pin.sym} 1020 -440 0 1 {name=ls4 sig_type=std_logic lab=vss}
T {shorts bit k's segment while p(k) is low. W 4 keeps the six on-resistances at 0.06 r at ss_cold.} 1090 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -240 0 0 {name=MIP[5:0] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=lipa sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -210 0 1 {name=lipb sig_type=std_logic lab=pb[5:0]}
C {lab_pin.sym} 980 -240 0 0 {name=lipc sig_type=std_logic lab=p5,p4,p3,p2,p1,p0}
C {lab_pin.sym} 1020 -240 0 1 {name=lipd sig_type=std_logic lab=vdd}
T {own inverters for the switch gates} 1090 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=MIN[5:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=lina sig_type=std_logic lab=pb[5:0]}
C {lab_pin.sym} 1020 -90 0 1 {name=linb sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -120 0 0 {name=linc sig_type=std_logic lab=p5,p4,p3,p2,p1,p0}
C {lab_pin.sym} 1020 -120 0 1 {name=lind sig_type=std_logic lab=vss}
T {OTA} 0 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MBD L=8 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=lbda sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=lbdb sig_type=std_logic lab=ibp}
C {lab_pin.sym} -20 520 0 0 {name=lbdc sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 520 0 1 {name=lbdd sig_type=std_logic lab=vdd}
T {takes ibp, about 0.25 uA, and holds its pin near 0.75 V} 90 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 520 0 0 {name=MT L=8 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=lta sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 550 0 1 {name=ltb sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 520 0 0 {name=ltc sig_type=std_logic lab=ibp}
C {lab_pin.sym} 520 520 0 1 {name=ltd sig_type=std_logic lab=vdd}
T {tail at ibp. Half a tail would slew the filter at start-up twice as long.} 590 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M1 L=20 W=20 nf=1 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=lm1a sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 730 0 1 {name=lm1b sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 700 0 0 {name=lm1c sig_type=std_logic lab=rrep}
C {lab_pin.sym} 20 700 0 1 {name=lm1d sig_type=std_logic lab=vdd}
T {pfet_01v8 pair of 1200 um2 each, 0.24 mV sigma. The inputs rest at 0.15 to 0.18 V, where an lvt pair's source would sit below Mr's gate at ff_hot.} 90 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=M2 L=20 W=20 nf=1 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=lm2a sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 730 0 1 {name=lm2b sig_type=std_logic lab=c2}
C {lab_pin.sym} 480 700 0 0 {name=lm2c sig_type=std_logic lab=ipdac}
C {lab_pin.sym} 520 700 0 1 {name=lm2d sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=K1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=lk1a sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 910 0 1 {name=lk1b sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 880 0 0 {name=lk1c sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=lk1d sig_type=std_logic lab=vdd}
T {cascodes with their gates at vss hold both pair drains near 1 V, so that only the load sees the output swing} 90 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 880 0 0 {name=K2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=lk2a sig_type=std_logic lab=c2}
C {lab_pin.sym} 520 910 0 1 {name=lk2b sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 880 0 0 {name=lk2c sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 880 0 1 {name=lk2d sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=M3[14:0] L=20 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=lm3a sig_type=std_logic lab=d1,m3[13:0]}
C {lab_pin.sym} 20 1090 0 1 {name=lm3b sig_type=std_logic lab=m3[13:0],vss}
C {lab_pin.sym} -20 1060 0 0 {name=lm3c sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1060 0 1 {name=lm3d sig_type=std_logic lab=vss}
T {stacks of 15 x 20 um, 1800 um2 each, for 0.2 mV sigma beside the pair's weak inversion. W/L 1/50 leaves the output device above Vdsat at ss_cold with Mr's gate at 0.21 V.} 90 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1060 0 0 {name=M4[14:0] L=20 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=lm4a sig_type=std_logic lab=gate,m4[13:0]}
C {lab_pin.sym} 520 1090 0 1 {name=lm4b sig_type=std_logic lab=m4[13:0],vss}
C {lab_pin.sym} 480 1060 0 0 {name=lm4c sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 1060 0 1 {name=lm4d sig_type=std_logic lab=vss}
T {replica and output} 1500 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MR[3:0] L=12 W=9 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=lmra sig_type=std_logic lab=vdd,mr[2:0]}
C {lab_pin.sym} 1520 550 0 1 {name=lmrb sig_type=std_logic lab=mr[2:0],rrep}
C {lab_pin.sym} 1480 520 0 0 {name=lmrc sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 520 0 1 {name=lmrd sig_type=std_logic lab=vdd}
T {Mr, the former iped stack of 4 x W 9 um L 12 um. Its gates load the OTA enough for 87 deg of margin.} 1590 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MF[5:0] L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=lmfa sig_type=std_logic lab=gate,mf[4:0]}
C {lab_pin.sym} 1520 730 0 1 {name=lmfb sig_type=std_logic lab=mf[4:0],gatef}
C {lab_pin.sym} 1480 700 0 0 {name=lmfc sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 700 0 1 {name=lmfd sig_type=std_logic lab=vss}
T {fully on, about 1.5 Mohm} 1590 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 880 0 0 {name=MCF L=20 W=50 nf=1 mult=8 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 850 0 1 {name=lmca sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 910 0 1 {name=lmcb sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 880 0 0 {name=lmcc sig_type=std_logic lab=gatef}
C {lab_pin.sym} 1520 880 0 1 {name=lmcd sig_type=std_logic lab=vdd}
T {gate capacitor to vdd, 8000 um2, about 67 pF. Corner 1.6 to 2.2 kHz, and its kT/C noise stays near the former Iped's.} 1590 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1060 0 0 {name=MO[3:0] L=12 W=9 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=lmoa sig_type=std_logic lab=vdd,mo[2:0]}
C {lab_pin.sym} 1520 1090 0 1 {name=lmob sig_type=std_logic lab=mo[2:0],iped}
C {lab_pin.sym} 1480 1060 0 0 {name=lmoc sig_type=std_logic lab=gatef}
C {lab_pin.sym} 1520 1060 0 1 {name=lmod sig_type=std_logic lab=vdd}
T {Mo, a copy of Mr with its drain on pz} 1590 1040 0 0 0.2 0.2 {}
