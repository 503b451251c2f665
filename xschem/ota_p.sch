v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_p  PMOS-input two-stage Miller OTA} -200 -160 0 0 0.4 0.4 {}
T {reference, tail 2x and source 4x take 35 uA from ibp 5 uA} 40 -80 0 0 0.2 0.2 {}
T {CB 2.44 pF bypasses the reference diode ahead of the RF filter} -260 60 0 0 0.2 0.2 {}
T {lvt input pair for headroom at the shaper level.
Its body is on vdd, which keeps it saturated down to a 0.3 V input.} 140 140 0 0 0.2 0.2 {}
T {Cc 15.7 pF sets about 0.5 MHz in the Sallen-Key loop, which narrows the band of the first stage's white noise.
Rz of about 3 kohm, because its own noise reaches the output above the crossover.} 480 240 0 0 0.2 0.2 {}
T {CL 18.3 pF lowers the wideband noise of the output node, which goes as kT/C} 700 300 0 0 0.2 0.2 {}
T {load and second stage of matched nfet_01v8_lvt 4/6 units for low gm, low flicker and low systematic offset.
lvt, because an nfet_01v8 load put d1 near 0.86 V and left the pair 0.1 V across at a 0.47 V input (ff, 1.71 V, 85 C).} 140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 0 0 0 {name=CB model=cap_mim_m3_1 W=17.32 L=17.32 MF=4 spiceprefix=X}
C {lab_pin.sym} -150 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -150 30 0 0 {name=l6 lab=ibp}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=2 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=ibpf}
C {lab_pin.sym} 220 30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M8 L=2 W=4 nf=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=ibpf}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=M3 L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 120 230 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 120 200 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M4 L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l20 lab=inp}
C {lab_pin.sym} 320 230 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 320 200 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 450 200 0 0 {name=RZ W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 170 0 0 {name=l23 lab=d2}
C {lab_pin.sym} 450 230 0 0 {name=l24 lab=cz}
C {lab_pin.sym} 430 200 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 320 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=16 spiceprefix=X}
C {lab_pin.sym} 450 290 0 0 {name=l26 lab=cz}
C {lab_pin.sym} 450 350 0 0 {name=l27 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=M5 L=6 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l28 lab=d1}
C {lab_pin.sym} 80 400 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 120 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M6 L=6 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l32 lab=d2}
C {lab_pin.sym} 280 400 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 320 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M7 L=6 W=4 nf=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l36 lab=out}
C {lab_pin.sym} 580 400 0 0 {name=l37 lab=d2}
C {lab_pin.sym} 620 430 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CL model=cap_mim_m3_1 W=17.32 L=17.32 MF=30 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l40 lab=out}
C {lab_pin.sym} 700 430 0 0 {name=l41 lab=vss}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=inn}
C {opin.sym} -160 0 0 0 {name=p3 lab=out}
C {iopin.sym} -200 40 0 0 {name=p4 lab=ibp}
C {iopin.sym} -200 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p6 lab=vss}
T {RF 0.94 Mohm and 25 pF of gate keep the noise of the reference and of the bias line off M8.
The corner sits near 7 kHz, where the loop still holds the output.} -260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -150 -300 0 0 {name=RF[9:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -150 -330 0 0 {name=l40 lab=ibp,rf[8:0]}
C {lab_pin.sym} -150 -270 0 0 {name=l41 lab=rf[8:0],ibpf}
C {lab_pin.sym} -170 -300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 50 -300 0 0 {name=MCF L=20 W=50 nf=1 mult=3 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 70 -270 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 30 -300 0 0 {name=l45 lab=ibpf}
C {lab_pin.sym} 70 -300 0 1 {name=l46 lab=vdd}
