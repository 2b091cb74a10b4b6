v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch    Schmitt comparator, cross-coupled loads} -400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -650 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 -650 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -650 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -40 -650 0 0 {name=p4 lab=INM}
C {devices/iopin.sym} 80 -650 0 0 {name=p5 lab=IB}
C {devices/opin.sym} 200 -650 0 0 {name=p6 lab=OUT}
C {devices/ipin.sym} 320 -650 0 0 {name=p7 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB L=2 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {diode for IB, L=2 for mirror accuracy} 40 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPT L=2 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {tail 2 x IB = 10 uA} 460 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M1 L=0.6 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=NA}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=TAIL}
T {lvt pair, well on TAIL for headroom} 880 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=M2 L=0.6 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=INM}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=NB}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=TAIL}
T {near weak inversion, VH ~ n UT ln(ratio)} 1300 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M3 L=2.25 W=9 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=NA}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=NA}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {diode load, wide so that NA stays low and the pair saturated at ff, 1.62 V, 105 C; L=2.25 for hysteresis matching} 1720 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 L=2.25 W=13.95 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.0227 as=4.0455 pd=14.53 ps=29.06 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=NA}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
T {cross load, ratio 1.55 to the diode sets VH} 2140 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=M5 L=2.25 W=13.95 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.0227 as=4.0455 pd=14.53 ps=29.06 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l25 lab=NB}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 lab=NA}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l28 lab=VSS}
T {cross load, ratio 1.55 to the diode sets VH} 2560 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=M6 L=2.25 W=9 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 -30 0 0 {name=l29 lab=NB}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 2960 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l32 lab=VSS}
T {diode load} 2980 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=2.25 W=9 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=NA}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
T {copy of the NA diode} 40 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M8 L=2.25 W=9 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 270 0 0 {name=l37 lab=Y}
C {devices/lab_pin.sym} 400 300 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 440 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 440 300 0 0 {name=l40 lab=VSS}
T {copy of the NB diode} 460 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=M9 L=0.6 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 270 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l42 lab=Y}
C {devices/lab_pin.sym} 860 330 0 0 {name=l43 lab=Y}
C {devices/lab_pin.sym} 860 300 0 0 {name=l44 lab=VDD}
T {output mirror, short for speed} 880 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=M10 L=0.6 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l46 lab=Y}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l47 lab=X}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l48 lab=VDD}
T {output mirror, short for speed} 1300 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MO1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l49 lab=XB}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l52 lab=VSS}
T {square up X} 1720 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MO1P L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l54 lab=X}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l55 lab=XB}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l56 lab=VDD}
T {square up X} 2140 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 300 0 0 {name=MO2N L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 270 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l58 lab=XB}
C {devices/lab_pin.sym} 2540 330 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2540 300 0 0 {name=l60 lab=VSS}
T {drives SLOW and the pump} 2560 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 300 0 0 {name=MO2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 270 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2920 300 0 0 {name=l62 lab=XB}
C {devices/lab_pin.sym} 2960 330 0 0 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 2960 300 0 0 {name=l64 lab=VDD}
T {drives SLOW and the pump} 2980 220 0 0 0.15 0.15 {}
T {power-down} -100 830 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_MNPD_D lab=X}
C {devices/lab_pin.sym} -20 960 0 0 {name=l_MNPD_G lab=PD}
C {devices/lab_pin.sym} 20 990 0 0 {name=l_MNPD_S lab=VSS}
C {devices/lab_pin.sym} 20 960 0 0 {name=l_MNPD_B lab=VSS}
T {holds X and SLOW low while the bias is off} 40 1005 0 0 0.2 0.2 {}
