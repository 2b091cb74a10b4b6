v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idac.sch    5-bit steered current DAC} -400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -650 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 -650 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -160 -650 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -40 -650 0 0 {name=p4 lab=CODE0}
C {devices/ipin.sym} 80 -650 0 0 {name=p5 lab=CODE1}
C {devices/ipin.sym} 200 -650 0 0 {name=p6 lab=CODE2}
C {devices/ipin.sym} 320 -650 0 0 {name=p7 lab=CODE3}
C {devices/ipin.sym} 440 -650 0 0 {name=p8 lab=CODE4}
C {devices/opin.sym} 560 -650 0 0 {name=p9 lab=IOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD L=18 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {diode for IB, four 2 um fingers, L=18 for strong inversion} 40 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPR L=18 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=NREF}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {fingers like MPD, the whole of IB, so NREF charges fast} 460 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MND L=6.0 W=178.5 nf=119 mult=1 model=nfet_01v8 spiceprefix=X
ad=26.1 as=26.1 pd=214.8 ps=214.8 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=NREF}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=NREF}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {reference diode, 119 unit fingers, so I0 stays near 253 nA} 880 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MI0 L=6.0 W=45.0 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad=6.525 as=6.96 pd=53.7 ps=57.28 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=D0}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=NREF}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {I0 = 30 units, one draw since it never steps} 1300 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MS0 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=IOUT}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=D0}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {always on, matches the steered drop} 1720 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=CODEB0}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=CODE0}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
T {code complement} 2140 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MI1P L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 lab=CODE0}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l27 lab=CODEB0}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 -30 0 0 {name=l29 lab=CODEB1}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l30 lab=CODE1}
C {devices/lab_pin.sym} 2960 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MI2P L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=CODE1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=CODEB1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MI3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 270 0 0 {name=l37 lab=CODEB2}
C {devices/lab_pin.sym} 400 300 0 0 {name=l38 lab=CODE2}
C {devices/lab_pin.sym} 440 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 440 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MI3P L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 270 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l42 lab=CODE2}
C {devices/lab_pin.sym} 860 330 0 0 {name=l43 lab=CODEB2}
C {devices/lab_pin.sym} 860 300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MI4N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l45 lab=CODEB3}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l46 lab=CODE3}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=MI4P L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l50 lab=CODE3}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l51 lab=CODEB3}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MI5N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l53 lab=CODEB4}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l54 lab=CODE4}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2520 300 0 0 {name=MI5P L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 270 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l58 lab=CODE4}
C {devices/lab_pin.sym} 2540 330 0 0 {name=l59 lab=CODEB4}
C {devices/lab_pin.sym} 2540 300 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2940 300 0 0 {name=MU0_0 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 270 0 0 {name=l61 lab=DB0}
C {devices/lab_pin.sym} 2920 300 0 0 {name=l62 lab=NREF}
C {devices/lab_pin.sym} 2960 330 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2960 300 0 0 {name=l64 lab=VSS}
T {unit 1.5/6 at 8.4 nA, sigma 3.3 % on the continuous models and 6.5 % on the binned, own instance} 2980 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSO0 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=IOUT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=CODE0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=DB0}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=VSS}
T {long switch to the output} 40 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MSD0 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 570 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 400 600 0 0 {name=l70 lab=CODEB0}
C {devices/lab_pin.sym} 440 630 0 0 {name=l71 lab=DB0}
C {devices/lab_pin.sym} 440 600 0 0 {name=l72 lab=VSS}
T {long switch to the dump} 460 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=MU1_0 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 570 0 0 {name=l73 lab=DB1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l74 lab=NREF}
C {devices/lab_pin.sym} 860 630 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 860 600 0 0 {name=l76 lab=VSS}
T {unit 1.5/6 at 8.4 nA, sigma 3.3 % on the continuous models and 6.5 % on the binned, own instance} 880 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MU1_1 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l77 lab=DB1}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l78 lab=NREF}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MSO1 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l81 lab=IOUT}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l82 lab=CODE1}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l83 lab=DB1}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l84 lab=VSS}
T {long switch to the output} 1720 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MSD1 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l86 lab=CODEB1}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l87 lab=DB1}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l88 lab=VSS}
T {long switch to the dump} 2140 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 600 0 0 {name=MU2_0 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 570 0 0 {name=l89 lab=DB2}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l90 lab=NREF}
C {devices/lab_pin.sym} 2540 630 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2540 600 0 0 {name=l92 lab=VSS}
T {unit 1.5/6 at 8.4 nA, sigma 3.3 % on the continuous models and 6.5 % on the binned, own instance} 2560 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 600 0 0 {name=MU2_1 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 570 0 0 {name=l93 lab=DB2}
C {devices/lab_pin.sym} 2920 600 0 0 {name=l94 lab=NREF}
C {devices/lab_pin.sym} 2960 630 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2960 600 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MU2_2 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l97 lab=DB2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=NREF}
C {devices/lab_pin.sym} 20 930 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 0 0 {name=MU2_3 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 870 0 0 {name=l101 lab=DB2}
C {devices/lab_pin.sym} 400 900 0 0 {name=l102 lab=NREF}
C {devices/lab_pin.sym} 440 930 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 440 900 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 900 0 0 {name=MSO2 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 870 0 0 {name=l105 lab=IOUT}
C {devices/lab_pin.sym} 820 900 0 0 {name=l106 lab=CODE2}
C {devices/lab_pin.sym} 860 930 0 0 {name=l107 lab=DB2}
C {devices/lab_pin.sym} 860 900 0 0 {name=l108 lab=VSS}
T {long switch to the output} 880 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 900 0 0 {name=MSD2 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 870 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l110 lab=CODEB2}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l111 lab=DB2}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l112 lab=VSS}
T {long switch to the dump} 1300 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=MU3_0 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l113 lab=DB3}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l114 lab=NREF}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l116 lab=VSS}
T {unit 1.5/6 at 8.4 nA, sigma 3.3 % on the continuous models and 6.5 % on the binned, own instance} 1720 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=MU3_1 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l117 lab=DB3}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l118 lab=NREF}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 900 0 0 {name=MU3_2 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 870 0 0 {name=l121 lab=DB3}
C {devices/lab_pin.sym} 2500 900 0 0 {name=l122 lab=NREF}
C {devices/lab_pin.sym} 2540 930 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2540 900 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 900 0 0 {name=MU3_3 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 870 0 0 {name=l125 lab=DB3}
C {devices/lab_pin.sym} 2920 900 0 0 {name=l126 lab=NREF}
C {devices/lab_pin.sym} 2960 930 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2960 900 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MU3_4 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l129 lab=DB3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=NREF}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MU3_5 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l133 lab=DB3}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l134 lab=NREF}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MU3_6 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l137 lab=DB3}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l138 lab=NREF}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MU3_7 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l141 lab=DB3}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l142 lab=NREF}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=MSO3 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l145 lab=IOUT}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l146 lab=CODE3}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l147 lab=DB3}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l148 lab=VSS}
T {long switch to the output} 1720 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MSD3 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l150 lab=CODEB3}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l151 lab=DB3}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l152 lab=VSS}
T {long switch to the dump} 2140 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1200 0 0 {name=MU4_0 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1170 0 0 {name=l153 lab=DB4}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l154 lab=NREF}
C {devices/lab_pin.sym} 2540 1230 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2540 1200 0 0 {name=l156 lab=VSS}
T {unit 1.5/6 at 8.4 nA, sigma 3.3 % on the continuous models and 6.5 % on the binned, own instance} 2560 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1200 0 0 {name=MU4_1 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1170 0 0 {name=l157 lab=DB4}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l158 lab=NREF}
C {devices/lab_pin.sym} 2960 1230 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2960 1200 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MU4_2 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l161 lab=DB4}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l162 lab=NREF}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1500 0 0 {name=MU4_3 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l165 lab=DB4}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l166 lab=NREF}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=MU4_4 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l169 lab=DB4}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l170 lab=NREF}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1500 0 0 {name=MU4_5 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l173 lab=DB4}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l174 lab=NREF}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1500 0 0 {name=MU4_6 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l177 lab=DB4}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l178 lab=NREF}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1700 1500 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MU4_7 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l181 lab=DB4}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l182 lab=NREF}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1500 0 0 {name=MU4_8 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1470 0 0 {name=l185 lab=DB4}
C {devices/lab_pin.sym} 2500 1500 0 0 {name=l186 lab=NREF}
C {devices/lab_pin.sym} 2540 1530 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2540 1500 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1500 0 0 {name=MU4_9 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1470 0 0 {name=l189 lab=DB4}
C {devices/lab_pin.sym} 2920 1500 0 0 {name=l190 lab=NREF}
C {devices/lab_pin.sym} 2960 1530 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2960 1500 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MU4_10 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l193 lab=DB4}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l194 lab=NREF}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=MU4_11 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1770 0 0 {name=l197 lab=DB4}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l198 lab=NREF}
C {devices/lab_pin.sym} 440 1830 0 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1800 0 0 {name=MU4_12 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1770 0 0 {name=l201 lab=DB4}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l202 lab=NREF}
C {devices/lab_pin.sym} 860 1830 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1800 0 0 {name=MU4_13 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l205 lab=DB4}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l206 lab=NREF}
C {devices/lab_pin.sym} 1280 1830 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1800 0 0 {name=MU4_14 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1770 0 0 {name=l209 lab=DB4}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l210 lab=NREF}
C {devices/lab_pin.sym} 1700 1830 0 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1700 1800 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1800 0 0 {name=MU4_15 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1770 0 0 {name=l213 lab=DB4}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l214 lab=NREF}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1800 0 0 {name=MSO4 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1770 0 0 {name=l217 lab=IOUT}
C {devices/lab_pin.sym} 2500 1800 0 0 {name=l218 lab=CODE4}
C {devices/lab_pin.sym} 2540 1830 0 0 {name=l219 lab=DB4}
C {devices/lab_pin.sym} 2540 1800 0 0 {name=l220 lab=VSS}
T {long switch to the output} 2560 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1800 0 0 {name=MSD4 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1770 0 0 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 2920 1800 0 0 {name=l222 lab=CODEB4}
C {devices/lab_pin.sym} 2960 1830 0 0 {name=l223 lab=DB4}
C {devices/lab_pin.sym} 2960 1800 0 0 {name=l224 lab=VSS}
T {long switch to the dump} 2980 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MH0_0 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l225 lab=DX0}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l226 lab=NREF}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l227 lab=HMID}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l228 lab=VSS}
T {two units in series make a half unit} 40 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2100 0 0 {name=MH0_1 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2070 0 0 {name=l229 lab=HMID}
C {devices/lab_pin.sym} 400 2100 0 0 {name=l230 lab=NREF}
C {devices/lab_pin.sym} 440 2130 0 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 440 2100 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 2100 0 0 {name=MH1_0 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2070 0 0 {name=l233 lab=DX1}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l234 lab=NREF}
C {devices/lab_pin.sym} 860 2130 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 860 2100 0 0 {name=l236 lab=VSS}
T {half weight of bit 1} 880 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2100 0 0 {name=MH2_0 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2070 0 0 {name=l237 lab=DX2}
C {devices/lab_pin.sym} 1240 2100 0 0 {name=l238 lab=NREF}
C {devices/lab_pin.sym} 1280 2130 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l240 lab=VSS}
T {half weight of bit 2} 1300 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2100 0 0 {name=MH2_1 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 2070 0 0 {name=l241 lab=DX2}
C {devices/lab_pin.sym} 1660 2100 0 0 {name=l242 lab=NREF}
C {devices/lab_pin.sym} 1700 2130 0 0 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 1700 2100 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2100 0 0 {name=MH3_0 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2070 0 0 {name=l245 lab=DX3}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l246 lab=NREF}
C {devices/lab_pin.sym} 2120 2130 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 2120 2100 0 0 {name=l248 lab=VSS}
T {half weight of bit 3} 2140 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2100 0 0 {name=MH3_1 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 2070 0 0 {name=l249 lab=DX3}
C {devices/lab_pin.sym} 2500 2100 0 0 {name=l250 lab=NREF}
C {devices/lab_pin.sym} 2540 2130 0 0 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 2540 2100 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2100 0 0 {name=MH3_2 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 2070 0 0 {name=l253 lab=DX3}
C {devices/lab_pin.sym} 2920 2100 0 0 {name=l254 lab=NREF}
C {devices/lab_pin.sym} 2960 2130 0 0 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 2960 2100 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MH3_3 L=6.0 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l257 lab=DX3}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l258 lab=NREF}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 2400 0 0 {name=MXO0 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2370 0 0 {name=l261 lab=DB0}
C {devices/lab_pin.sym} 400 2400 0 0 {name=l262 lab=CODE4}
C {devices/lab_pin.sym} 440 2430 0 0 {name=l263 lab=DX0}
C {devices/lab_pin.sym} 440 2400 0 0 {name=l264 lab=VSS}
T {joins bit 0 while CODE4 high} 460 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2400 0 0 {name=MXD0 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2370 0 0 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l266 lab=CODEB4}
C {devices/lab_pin.sym} 860 2430 0 0 {name=l267 lab=DX0}
C {devices/lab_pin.sym} 860 2400 0 0 {name=l268 lab=VSS}
T {dump while CODE4 low} 880 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2400 0 0 {name=MXO1 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2370 0 0 {name=l269 lab=DB1}
C {devices/lab_pin.sym} 1240 2400 0 0 {name=l270 lab=CODE4}
C {devices/lab_pin.sym} 1280 2430 0 0 {name=l271 lab=DX1}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l272 lab=VSS}
T {joins bit 1 while CODE4 high} 1300 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2400 0 0 {name=MXD1 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 2370 0 0 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l274 lab=CODEB4}
C {devices/lab_pin.sym} 1700 2430 0 0 {name=l275 lab=DX1}
C {devices/lab_pin.sym} 1700 2400 0 0 {name=l276 lab=VSS}
T {dump while CODE4 low} 1720 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2400 0 0 {name=MXO2 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2370 0 0 {name=l277 lab=DB2}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l278 lab=CODE4}
C {devices/lab_pin.sym} 2120 2430 0 0 {name=l279 lab=DX2}
C {devices/lab_pin.sym} 2120 2400 0 0 {name=l280 lab=VSS}
T {joins bit 2 while CODE4 high} 2140 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2400 0 0 {name=MXD2 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 2370 0 0 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 2500 2400 0 0 {name=l282 lab=CODEB4}
C {devices/lab_pin.sym} 2540 2430 0 0 {name=l283 lab=DX2}
C {devices/lab_pin.sym} 2540 2400 0 0 {name=l284 lab=VSS}
T {dump while CODE4 low} 2560 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2400 0 0 {name=MXO3 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 2370 0 0 {name=l285 lab=DB3}
C {devices/lab_pin.sym} 2920 2400 0 0 {name=l286 lab=CODE4}
C {devices/lab_pin.sym} 2960 2430 0 0 {name=l287 lab=DX3}
C {devices/lab_pin.sym} 2960 2400 0 0 {name=l288 lab=VSS}
T {joins bit 3 while CODE4 high} 2980 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MXD3 L=1.5 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l289 lab=VDD}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l290 lab=CODEB4}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l291 lab=DX3}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l292 lab=VSS}
T {dump while CODE4 low} 40 2620 0 0 0.15 0.15 {}
