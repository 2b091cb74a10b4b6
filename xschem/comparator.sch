v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -650 0 0 {name=p1 lab=VDD}
C {iopin.sym} -280 -650 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -650 0 0 {name=p3 lab=INP}
C {ipin.sym} -40 -650 0 0 {name=p4 lab=INM}
C {iopin.sym} 80 -650 0 0 {name=p5 lab=IB}
C {opin.sym} 200 -650 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB L=1 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPT L=1 W=6 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=1.16 pd=7.74 ps=10.32 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M1 L=0.5 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=NA}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M2 L=0.5 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=INM}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=NA}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=NA}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M4 L=0.5 W=1.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=NA}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=NB}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M5 L=0.5 W=1.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 2420 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=NA}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=l31 lab=NB}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=X}
C {lab_pin.sym} 20 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=NA}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 420 330 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 330 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 780 300 0 0 {name=l43 lab=Y}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M10 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 330 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=Y}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MO1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=XB}
C {lab_pin.sym} 1620 330 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1580 300 0 0 {name=l51 lab=X}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MO1P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 2020 330 0 0 {name=l54 lab=XB}
C {lab_pin.sym} 1980 300 0 0 {name=l55 lab=X}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MO2N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 2420 330 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2380 300 0 0 {name=l59 lab=XB}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MO2P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 270 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2820 330 0 0 {name=l62 lab=OUT}
C {lab_pin.sym} 2780 300 0 0 {name=l63 lab=XB}
C {lab_pin.sym} 2820 300 0 0 {name=l64 lab=VDD}
C {devices/capa.sym} 0 600 0 0 {name=CW_TAIL m=1 value=2f}
C {lab_pin.sym} 0 570 0 0 {name=l65 lab=TAIL}
C {lab_pin.sym} 0 630 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 400 600 0 0 {name=CW_NA m=1 value=2f}
C {lab_pin.sym} 400 570 0 0 {name=l67 lab=NA}
C {lab_pin.sym} 400 630 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 800 600 0 0 {name=CW_NB m=1 value=2f}
C {lab_pin.sym} 800 570 0 0 {name=l69 lab=NB}
C {lab_pin.sym} 800 630 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 1200 600 0 0 {name=CW_X m=1 value=2f}
C {lab_pin.sym} 1200 570 0 0 {name=l71 lab=X}
C {lab_pin.sym} 1200 630 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 1600 600 0 0 {name=CW_Y m=1 value=2f}
C {lab_pin.sym} 1600 570 0 0 {name=l73 lab=Y}
C {lab_pin.sym} 1600 630 0 0 {name=l74 lab=VSS}
C {devices/capa.sym} 2000 600 0 0 {name=CW_XB m=1 value=2f}
C {lab_pin.sym} 2000 570 0 0 {name=l75 lab=XB}
C {lab_pin.sym} 2000 630 0 0 {name=l76 lab=VSS}
T {comparator.sch    hysteresis comparator, cross-coupled loads} -400 -800 0 0 0.4 0.4 {}
T {diode for the 5 uA reference} 40 -80 0 0 0.15 0.15 {}
T {tail at three times IB} 440 -80 0 0 0.15 0.15 {}
T {wide lvt pair near weak inversion} 840 -80 0 0 0.15 0.15 {}
T {diode load} 1640 -80 0 0 0.15 0.15 {}
T {cross load, ratio to the diode sets VH} 2040 -80 0 0 0.15 0.15 {}
T {mirrors of the diode loads} 40 220 0 0 0.15 0.15 {}
T {output mirror} 840 220 0 0 0.15 0.15 {}
T {square up the output} 1640 220 0 0 0.15 0.15 {}
