v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_hold.sch  track switch, hold capacitor and follower} -200 -360 0 0 0.4 0.4 {}
T {phase drivers, small because they load only the switch gates} -40 -120 0 0 0.2 0.2 {}
T {NMOS switch carries the low inputs, LVT PMOS the high ones} 560 -120 0 0 0.2 0.2 {}
T {half-size dummies on the CH side cancel the pedestal} 860 -120 0 0 0.2 0.2 {}
T {CH 4 pF as four 1 pF MIM units, bottom plate on vss, so kT/C is at most 330 e-} 1140 -120 0 0 0.2 0.2 {}
T {LVT follower, pfet_01v8 would need a Vsg near 1 V} 1440 260 0 0 0.2 0.2 {}
T {1:1 mirror, so the follower runs at the 5 uA of ibp} 1440 -120 0 0 0.2 0.2 {}
T {W 2 gives about 0.6 kohm in track} 660 -20 0 0 0.2 0.2 {}
T {W 4 at L 0.35, the least L of the LVT device} 660 180 0 0 0.2 0.2 {}
T {LVT W/L 1 at gm/Id near 5 makes a third of the follower gm in noise, Vdsat 0.24 V at ss_cold} 1560 -20 0 0 0.2 0.2 {}
T {W/L 40 in weak inversion keeps Vsg near 0.4 V at 5 uA} 1560 180 0 0 0.2 0.2 {}
T {diode equal to MCS, 1:1 so neither the bias cell nor the diode is multiplied} 1740 -80 0 0 0.2 0.2 {}
T {1 Mohm and 4 pF, a 40 kHz pole on the mirror gate} 2040 -120 0 0 0.2 0.2 {}
T {1 Mohm puts the diode and bias cell noise well below the kT/C of CF} 2040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RF W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l51 lab=ibp}
C {lab_pin.sym} 2100 30 0 1 {name=l52 lab=gate_filtered}
C {lab_pin.sym} 2080 0 0 0 {name=l53 lab=vss}
T {4 pF to vdd holds the kT/C noise of the gate near 100 e- at out} 2340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 100 0 0 {name=CF W=22.4 L=22.4 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 70 0 0 {name=l54 lab=gate_filtered}
C {lab_pin.sym} 2400 130 0 0 {name=l55 lab=vdd}
T {6 pF beside the 2 pF load bounds the follower noise to about 210 e-} 1740 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 360 0 0 {name=CO W=22.4 L=22.4 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 330 0 0 {name=l56 lab=out}
C {lab_pin.sym} 1800 390 0 0 {name=l57 lab=vss}
C {ipin.sym} -200 -280 0 0 {name=p1 lab=in}
C {opin.sym} -200 -240 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=hold}
C {iopin.sym} -200 -160 0 0 {name=p4 lab=ibp}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=hold_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=hold_b}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=0.15 W=1.68 nf=1 mult=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=hold_b}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=hold_d}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=hold_d}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=hold_b}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNS L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=in}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=hold_b}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=ch}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MPS L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=in}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=hold_d}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=ch}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MND L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=ch}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=hold_d}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=ch}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MPD L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=ch}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=hold_b}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=ch}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C1 W=22.4 L=22.4 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l33 lab=ch}
C {lab_pin.sym} 1200 130 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MBD L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l36 lab=ibp}
C {lab_pin.sym} 1820 30 0 0 {name=l37 lab=ibp}
C {lab_pin.sym} 1820 0 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MCS L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l40 lab=gate_filtered}
C {lab_pin.sym} 1520 30 0 0 {name=l41 lab=out}
C {lab_pin.sym} 1520 0 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=MSF L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1480 200 0 0 {name=l44 lab=ch}
C {lab_pin.sym} 1520 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l46 lab=out}
