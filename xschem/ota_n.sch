v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_n  PMOS-input two-stage Miller OTA} -200 -160 0 0 0.4 0.4 {}
T {pfet_01v8 units of W 12 L 2 at 2.5 uA, tail 4x and source 7x.
The low Vdsat keeps the tail saturated in the 0.27 V to 0.40 V that vdd - vref - Vsg leaves it.} 40 -100 0 0 0.2 0.2 {}
T {lvt input pair with its body on vdd, 160 um2 each for offset and flicker.
PMOS, because vref falls to 0.65 V at ss and -40 C, where an nfet_01v8 pair left its tail in triode.} 140 140 0 0 0.2 0.2 {}
T {Cc 0.98 pF with Rz 20.9 kohm (L 20), which moves the zero into the left half-plane.
Too little margin as a unity-gain follower, so use it with a feedback factor near 0.4 as in the PZ loop.} 480 240 0 0 0.2 0.2 {}
T {load and second stage of matched nfet_01v8_lvt 3/6 units, 2x each side and 7x for 17.5 uA.
lvt for its lower flicker in the kit models, and L 6 um keeps the mirror pole clear of the PZ crossover.} 140 460 0 0 0.2 0.2 {}
T {ibn 5 uA into two 4/2 units, and one unit (M9) feeds 2.5 uA to the PMOS reference M10.
35 uA in all with the reference.} -260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M10 L=2 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=2 W=12 nf=1 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M8 L=2 W=12 nf=1 mult=7 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=M3 L=2 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 120 230 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 120 200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M4 L=2 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 450 200 0 0 {name=RZ W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 170 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 450 230 0 0 {name=l23 lab=cz}
C {lab_pin.sym} 430 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 320 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 290 0 0 {name=l25 lab=cz}
C {lab_pin.sym} 450 350 0 0 {name=l26 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=M5 L=6 W=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 80 400 0 0 {name=l28 lab=d1}
C {lab_pin.sym} 120 430 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M6 L=6 W=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l31 lab=d2}
C {lab_pin.sym} 280 400 0 0 {name=l32 lab=d1}
C {lab_pin.sym} 320 430 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M7 L=6 W=3 nf=1 mult=7 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l35 lab=out}
C {lab_pin.sym} 580 400 0 0 {name=l36 lab=d2}
C {lab_pin.sym} 620 430 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 600 0 0 {name=M1 L=2 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 570 0 0 {name=l39 lab=ibn}
C {lab_pin.sym} -120 600 0 0 {name=l40 lab=ibn}
C {lab_pin.sym} -80 630 0 0 {name=l41 lab=vss}
C {lab_pin.sym} -80 600 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=M9 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 80 600 0 0 {name=l44 lab=ibn}
C {lab_pin.sym} 120 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l46 lab=vss}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=inn}
C {opin.sym} -160 0 0 0 {name=p3 lab=out}
C {ipin.sym} -200 40 0 0 {name=p4 lab=ibn}
C {iopin.sym} -200 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p6 lab=vss}
