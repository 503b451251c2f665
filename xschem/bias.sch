v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -520 0 0 {name=p3 lab=ibn_csa}
C {opin.sym} -400 -480 0 0 {name=p4 lab=ibp_csa}
C {opin.sym} -400 -440 0 0 {name=p5 lab=ibn_otan}
C {opin.sym} -400 -400 0 0 {name=p6 lab=ibp_otap}
C {opin.sym} -400 -360 0 0 {name=p7 lab=ibp_sh}
C {opin.sym} -400 -320 0 0 {name=p8 lab=ibn_inj}
C {opin.sym} -400 -280 0 0 {name=p9 lab=iped}
C {opin.sym} -400 -240 0 0 {name=p10 lab=ipdac}
C {opin.sym} -400 -200 0 0 {name=p11 lab=ibp_ped}
T {beta multiplier with K = 8 on the pmos side} -400 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP1A L=12 W=9 nf=1 mult=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l2 sig_type=std_logic lab=p1_mid}
C {lab_pin.sym} -20 -500 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {core diode of 4 units at 5.7 uA} 90 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MP1B L=12 W=9 nf=1 mult=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l5 sig_type=std_logic lab=p1_mid}
C {lab_pin.sym} 20 -350 0 1 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 -380 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -380 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2 x 12 um stack for gm/Id 5.7 and 216 um2 per unit} 90 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 500 -650 0 0 {name=R1 W=4 L=1140 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 500 -680 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -620 0 1 {name=l10 sig_type=std_logic lab=kside}
C {lab_pin.sym} 480 -650 0 0 {name=l11 sig_type=std_logic lab=vss}
T {n+ diffusion, whose +1.4e-3/K and +-9 % corners hold the currents far steadier than res_high_po.
W 4 um keeps the edge tolerance small.} 560 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=MP2A L=12 W=9 nf=1 mult=32 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l12 sig_type=std_logic lab=kside}
C {lab_pin.sym} 520 -470 0 1 {name=l13 sig_type=std_logic lab=p2_mid}
C {lab_pin.sym} 480 -500 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 -500 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {K = 8 side of 32 units} 590 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=MP2B L=12 W=9 nf=1 mult=32 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -410 0 1 {name=l16 sig_type=std_logic lab=p2_mid}
C {lab_pin.sym} 520 -350 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 480 -380 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 -380 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN4A L=12 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 130 0 1 {name=l21 sig_type=std_logic lab=n4_mid}
C {lab_pin.sym} -20 100 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 100 0 1 {name=l23 sig_type=std_logic lab=vss}
T {1:1 with MN3, 4 x 12 um stack, W/L and gm/Id as before with four times the area for less flicker} 90 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN4B L=12 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l24 sig_type=std_logic lab=n4_mid}
C {lab_pin.sym} 20 250 0 1 {name=l25 sig_type=std_logic lab=n4_m2}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 220 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN3A L=12 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l28 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 130 0 1 {name=l29 sig_type=std_logic lab=n3_mid}
C {lab_pin.sym} 480 100 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 100 0 1 {name=l31 sig_type=std_logic lab=vss}
T {core nmos diode of 960 um2. Its flicker reaches pz through iped, where no high-pass follows.} 590 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MN3B L=12 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l32 sig_type=std_logic lab=n3_mid}
C {lab_pin.sym} 520 250 0 1 {name=l33 sig_type=std_logic lab=n3_m2}
C {lab_pin.sym} 480 220 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 220 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MS L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l36 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 130 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=l38 sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 100 0 1 {name=l39 sig_type=std_logic lab=vss}
T {start-up pull-down on pbias while nbias sits at vss} 1090 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MSU L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -470 0 1 {name=l41 sig_type=std_logic lab=start}
C {lab_pin.sym} 980 -500 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 -500 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {weak pull-up on start, 8.5 nA once the core runs} 1090 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 370 0 0 {name=MSD L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 340 0 1 {name=l44 sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 400 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 370 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 370 0 1 {name=l47 sig_type=std_logic lab=vss}
T {holds start at vss once the core runs, so MS is off} 1090 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MPEDA L=12 W=8.032 nf=1 mult=1 ad=2.329 as=2.329 pd=16.644 ps=16.644 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -260 0 0 {name=MPEDC L=12 W=8.032 nf=1 mult=1 ad=2.329 as=2.329 pd=16.644 ps=16.644 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l53c sig_type=std_logic lab=iped_m2}
C {lab_pin.sym} 1520 -230 0 1 {name=l53d sig_type=std_logic lab=iped_m3}
C {lab_pin.sym} 1480 -260 0 0 {name=l53e sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 -260 0 1 {name=l53f sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -140 0 0 {name=MPEDD L=12 W=8.032 nf=1 mult=1 ad=2.329 as=2.329 pd=16.644 ps=16.644 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l53g sig_type=std_logic lab=iped_m3}
C {lab_pin.sym} 1520 -110 0 1 {name=l53h sig_type=std_logic lab=iped}
C {lab_pin.sym} 1480 -140 0 0 {name=l53i sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 -140 0 1 {name=l53j sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -530 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -470 0 1 {name=l49 sig_type=std_logic lab=iped_mid}
C {lab_pin.sym} 1480 -500 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 -500 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {I0 of the pedestal DAC from a four-device stack. W 8.032 um for 0.614 uA at tt, so that Iped at the middle code equals the former 0.679 uA.} 1590 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -380 0 0 {name=MPEDB L=12 W=8.032 nf=1 mult=1 ad=2.329 as=2.329 pd=16.644 ps=16.644 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 1 {name=l52 sig_type=std_logic lab=iped_mid}
C {lab_pin.sym} 1520 -350 0 1 {name=l53 sig_type=std_logic lab=iped_m2}
C {lab_pin.sym} 1480 -380 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 -380 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=MCSAA L=12 W=9.54 nf=1 mult=7 ad=2.767 as=2.767 pd=19.66 ps=19.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -470 0 1 {name=l57 sig_type=std_logic lab=ibn_csa_mid}
C {lab_pin.sym} 1980 -500 0 0 {name=l58 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 -500 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {ibn_csa 10.2 uA from 7 units of 9.54 um, 6 % above the other outputs, so the input array takes what the steadier core saves at ff_hot} 2090 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -380 0 0 {name=MCSAB L=12 W=9.54 nf=1 mult=7 ad=2.767 as=2.767 pd=19.66 ps=19.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -410 0 1 {name=l60 sig_type=std_logic lab=ibn_csa_mid}
C {lab_pin.sym} 2020 -350 0 1 {name=l61 sig_type=std_logic lab=ibn_csa}
C {lab_pin.sym} 1980 -380 0 0 {name=l62 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 -380 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -500 0 0 {name=MOTAA L=12 W=7.836 nf=1 mult=4 ad=2.272 as=2.272 pd=16.25 ps=16.25 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -530 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -470 0 1 {name=l65 sig_type=std_logic lab=ibn_otan_mid}
C {lab_pin.sym} 2480 -500 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2520 -500 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {ibn_otan 5 uA from 4 units of 7.836 um} 2590 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -380 0 0 {name=MOTAB L=12 W=7.836 nf=1 mult=4 ad=2.272 as=2.272 pd=16.25 ps=16.25 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -410 0 1 {name=l68 sig_type=std_logic lab=ibn_otan_mid}
C {lab_pin.sym} 2520 -350 0 1 {name=l69 sig_type=std_logic lab=ibn_otan}
C {lab_pin.sym} 2480 -380 0 0 {name=l70 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2520 -380 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=MINJA L=12 W=6.186 nf=1 mult=1 ad=1.794 as=1.794 pd=12.95 ps=12.95 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -470 0 1 {name=l73 sig_type=std_logic lab=ibn_inj_mid}
C {lab_pin.sym} 2980 -500 0 0 {name=l74 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3020 -500 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {ibn_inj 1 uA from one 6.186 um unit} 3090 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -380 0 0 {name=MINJB L=12 W=6.186 nf=1 mult=1 ad=1.794 as=1.794 pd=12.95 ps=12.95 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -410 0 1 {name=l76 sig_type=std_logic lab=ibn_inj_mid}
C {lab_pin.sym} 3020 -350 0 1 {name=l77 sig_type=std_logic lab=ibn_inj}
C {lab_pin.sym} 2980 -380 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3020 -380 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNCSAA L=12 W=8.696 nf=1 mult=2 ad=2.522 as=2.522 pd=17.97 ps=17.97 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l80 sig_type=std_logic lab=ibp_csa}
C {lab_pin.sym} 1520 130 0 1 {name=l81 sig_type=std_logic lab=ibp_csa_mid}
C {lab_pin.sym} 1480 100 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 100 0 1 {name=l83 sig_type=std_logic lab=vss}
T {ibp_csa 10 uA from 2 x 8.696 um at core L} 1590 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MNCSAB L=12 W=8.696 nf=1 mult=2 ad=2.522 as=2.522 pd=17.97 ps=17.97 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l84 sig_type=std_logic lab=ibp_csa_mid}
C {lab_pin.sym} 1520 250 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 220 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 220 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MNOTAA L=12 W=8.694 nf=1 mult=1 ad=2.521 as=2.521 pd=17.97 ps=17.97 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l88 sig_type=std_logic lab=ibp_otap}
C {lab_pin.sym} 2020 130 0 1 {name=l89 sig_type=std_logic lab=ibp_otap_mid}
C {lab_pin.sym} 1980 100 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 100 0 1 {name=l91 sig_type=std_logic lab=vss}
T {ibp_otap 5 uA from 8.694 um at core L} 2090 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=MNOTAB L=12 W=8.694 nf=1 mult=1 ad=2.521 as=2.521 pd=17.97 ps=17.97 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 190 0 1 {name=l92 sig_type=std_logic lab=ibp_otap_mid}
C {lab_pin.sym} 2020 250 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 220 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 220 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MNSHA L=12 W=8.694 nf=1 mult=1 ad=2.521 as=2.521 pd=17.97 ps=17.97 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l96 sig_type=std_logic lab=ibp_sh}
C {lab_pin.sym} 2520 130 0 1 {name=l97 sig_type=std_logic lab=ibp_sh_mid}
C {lab_pin.sym} 2480 100 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2520 100 0 1 {name=l99 sig_type=std_logic lab=vss}
T {ibp_sh 5 uA from 8.694 um at core L} 2590 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 220 0 0 {name=MNSHB L=12 W=8.694 nf=1 mult=1 ad=2.521 as=2.521 pd=17.97 ps=17.97 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 190 0 1 {name=l100 sig_type=std_logic lab=ibp_sh_mid}
C {lab_pin.sym} 2520 250 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 220 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2520 220 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MN4C L=12 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l200d sig_type=std_logic lab=n4_m2}
C {lab_pin.sym} 20 370 0 1 {name=l200s sig_type=std_logic lab=n4_m3}
C {lab_pin.sym} -20 340 0 0 {name=l200g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 340 0 1 {name=l200b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MN4D L=12 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l201d sig_type=std_logic lab=n4_m3}
C {lab_pin.sym} 20 490 0 1 {name=l201s sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 460 0 0 {name=l201g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 460 0 1 {name=l201b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 340 0 0 {name=MN3C L=12 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 310 0 1 {name=l202d sig_type=std_logic lab=n3_m2}
C {lab_pin.sym} 520 370 0 1 {name=l202s sig_type=std_logic lab=n3_m3}
C {lab_pin.sym} 480 340 0 0 {name=l202g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 340 0 1 {name=l202b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 460 0 0 {name=MN3D L=12 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l203d sig_type=std_logic lab=n3_m3}
C {lab_pin.sym} 520 490 0 1 {name=l203s sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 460 0 0 {name=l203g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 460 0 1 {name=l203b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -500 0 0 {name=MPDAC[12:0] L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -530 0 1 {name=l220 sig_type=std_logic lab=vdd,ipdac_m[11:0]}
C {lab_pin.sym} 3520 -470 0 1 {name=l221 sig_type=std_logic lab=ipdac_m[11:0],ipdac}
C {lab_pin.sym} 3480 -500 0 0 {name=l222 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3520 -500 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {ipdac, I0 / 32, from a stack of 13 narrow devices. Their narrow-channel gain is about twice W/L.} 3590 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MNPED[3:0] L=12 W=1.1 nf=1 mult=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l224 sig_type=std_logic lab=ibp_ped,ibp_ped_m[2:0]}
C {lab_pin.sym} 3020 130 0 1 {name=l225 sig_type=std_logic lab=ibp_ped_m[2:0],vss}
C {lab_pin.sym} 2980 100 0 0 {name=l226 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3020 100 0 1 {name=l227 sig_type=std_logic lab=vss}
T {ibp_ped 0.25 uA for the pedestal DAC's OTA from 4 x W 1.1 um at core L} 3090 80 0 0 0.2 0.2 {}
