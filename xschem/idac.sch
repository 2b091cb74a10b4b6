v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -650 0 0 {name=p1 lab=VDD}
C {iopin.sym} -280 -650 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -650 0 0 {name=p3 lab=IB}
C {ipin.sym} -40 -650 0 0 {name=p4 lab=CODE0}
C {ipin.sym} 80 -650 0 0 {name=p5 lab=CODE1}
C {ipin.sym} 200 -650 0 0 {name=p6 lab=CODE2}
C {ipin.sym} 320 -650 0 0 {name=p7 lab=CODE3}
C {ipin.sym} 440 -650 0 0 {name=p8 lab=CODE4}
C {opin.sym} 560 -650 0 0 {name=p9 lab=IOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD L=4 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPR L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=NREF}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MND L=8 W=52 nf=26 mult=1 model=nfet_01v8 spiceprefix=X
ad=7.54 as=8.12 pd=59.54 ps=64.12 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=NREF}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=NREF}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MI0N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=CODEB0}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=CODE0}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MI0P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=CODEB0}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=CODE0}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=CODEB1}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=CODE1}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MI1P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2420 30 0 0 {name=l26 lab=CODEB1}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=CODE1}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=CODEB2}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=l31 lab=CODE2}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MI2P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l34 lab=CODEB2}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=CODE2}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MI3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=CODEB3}
C {lab_pin.sym} 420 330 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l39 lab=CODE3}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MI3P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 330 0 0 {name=l42 lab=CODEB3}
C {lab_pin.sym} 780 300 0 0 {name=l43 lab=CODE3}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MI4N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=CODEB4}
C {lab_pin.sym} 1220 330 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=CODE4}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MI4P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1620 330 0 0 {name=l50 lab=CODEB4}
C {lab_pin.sym} 1580 300 0 0 {name=l51 lab=CODE4}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MU0 L=8 W=50 nf=25 mult=1 model=nfet_01v8 spiceprefix=X
ad=7.54 as=7.54 pd=59.54 ps=59.54 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=D0}
C {lab_pin.sym} 2020 330 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l55 lab=NREF}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MS0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=IOUT}
C {lab_pin.sym} 2420 330 0 0 {name=l58 lab=D0}
C {lab_pin.sym} 2380 300 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MU1 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 270 0 0 {name=l61 lab=DB0}
C {lab_pin.sym} 2820 330 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2780 300 0 0 {name=l63 lab=NREF}
C {lab_pin.sym} 2820 300 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSO0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=IOUT}
C {lab_pin.sym} 20 630 0 0 {name=l66 lab=DB0}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=CODE0}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MSD0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 570 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 420 630 0 0 {name=l70 lab=DB0}
C {lab_pin.sym} 380 600 0 0 {name=l71 lab=CODEB0}
C {lab_pin.sym} 420 600 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MU2 L=8 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=DB1}
C {lab_pin.sym} 820 630 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l75 lab=NREF}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSO1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=IOUT}
C {lab_pin.sym} 1220 630 0 0 {name=l78 lab=DB1}
C {lab_pin.sym} 1180 600 0 0 {name=l79 lab=CODE1}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MSD1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 570 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1620 630 0 0 {name=l82 lab=DB1}
C {lab_pin.sym} 1580 600 0 0 {name=l83 lab=CODEB1}
C {lab_pin.sym} 1620 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MU3 L=8 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 570 0 0 {name=l85 lab=DB2}
C {lab_pin.sym} 2020 630 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=l87 lab=NREF}
C {lab_pin.sym} 2020 600 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MSO2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 570 0 0 {name=l89 lab=IOUT}
C {lab_pin.sym} 2420 630 0 0 {name=l90 lab=DB2}
C {lab_pin.sym} 2380 600 0 0 {name=l91 lab=CODE2}
C {lab_pin.sym} 2420 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MSD2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 570 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2820 630 0 0 {name=l94 lab=DB2}
C {lab_pin.sym} 2780 600 0 0 {name=l95 lab=CODEB2}
C {lab_pin.sym} 2820 600 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MU4 L=8 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=DB3}
C {lab_pin.sym} 20 930 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l99 lab=NREF}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MSO3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=IOUT}
C {lab_pin.sym} 420 930 0 0 {name=l102 lab=DB3}
C {lab_pin.sym} 380 900 0 0 {name=l103 lab=CODE3}
C {lab_pin.sym} 420 900 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MSD3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 820 930 0 0 {name=l106 lab=DB3}
C {lab_pin.sym} 780 900 0 0 {name=l107 lab=CODEB3}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MU5 L=8 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 870 0 0 {name=l109 lab=DB4}
C {lab_pin.sym} 1220 930 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=l111 lab=NREF}
C {lab_pin.sym} 1220 900 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MSO4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 870 0 0 {name=l113 lab=IOUT}
C {lab_pin.sym} 1620 930 0 0 {name=l114 lab=DB4}
C {lab_pin.sym} 1580 900 0 0 {name=l115 lab=CODE4}
C {lab_pin.sym} 1620 900 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MSD4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 870 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 2020 930 0 0 {name=l118 lab=DB4}
C {lab_pin.sym} 1980 900 0 0 {name=l119 lab=CODEB4}
C {lab_pin.sym} 2020 900 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MH0 L=8 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 870 0 0 {name=l121 lab=DH0}
C {lab_pin.sym} 2420 930 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2380 900 0 0 {name=l123 lab=NREF}
C {lab_pin.sym} 2420 900 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MHO0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 870 0 0 {name=l125 lab=DB0}
C {lab_pin.sym} 2820 930 0 0 {name=l126 lab=DH0}
C {lab_pin.sym} 2780 900 0 0 {name=l127 lab=CODE4}
C {lab_pin.sym} 2820 900 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MHD0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l130 lab=DH0}
C {lab_pin.sym} -20 1200 0 0 {name=l131 lab=CODEB4}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MH1 L=8 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1170 0 0 {name=l133 lab=DH1}
C {lab_pin.sym} 420 1230 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l135 lab=NREF}
C {lab_pin.sym} 420 1200 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MHO1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1170 0 0 {name=l137 lab=DB1}
C {lab_pin.sym} 820 1230 0 0 {name=l138 lab=DH1}
C {lab_pin.sym} 780 1200 0 0 {name=l139 lab=CODE4}
C {lab_pin.sym} 820 1200 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MHD1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1170 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1220 1230 0 0 {name=l142 lab=DH1}
C {lab_pin.sym} 1180 1200 0 0 {name=l143 lab=CODEB4}
C {lab_pin.sym} 1220 1200 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MH2 L=8 W=4.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1170 0 0 {name=l145 lab=DH2}
C {lab_pin.sym} 1620 1230 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=l147 lab=NREF}
C {lab_pin.sym} 1620 1200 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MHO2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1170 0 0 {name=l149 lab=DB2}
C {lab_pin.sym} 2020 1230 0 0 {name=l150 lab=DH2}
C {lab_pin.sym} 1980 1200 0 0 {name=l151 lab=CODE4}
C {lab_pin.sym} 2020 1200 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MHD2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1170 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 2420 1230 0 0 {name=l154 lab=DH2}
C {lab_pin.sym} 2380 1200 0 0 {name=l155 lab=CODEB4}
C {lab_pin.sym} 2420 1200 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MH3 L=8 W=8.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 1170 0 0 {name=l157 lab=DH3}
C {lab_pin.sym} 2820 1230 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 2780 1200 0 0 {name=l159 lab=NREF}
C {lab_pin.sym} 2820 1200 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MHO3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 0 {name=l161 lab=DB3}
C {lab_pin.sym} 20 1530 0 0 {name=l162 lab=DH3}
C {lab_pin.sym} -20 1500 0 0 {name=l163 lab=CODE4}
C {lab_pin.sym} 20 1500 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MHD3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1470 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 420 1530 0 0 {name=l166 lab=DH3}
C {lab_pin.sym} 380 1500 0 0 {name=l167 lab=CODEB4}
C {lab_pin.sym} 420 1500 0 0 {name=l168 lab=VSS}
C {devices/capa.sym} 800 1500 0 0 {name=CW_NREF m=1 value=2f}
C {lab_pin.sym} 800 1470 0 0 {name=l169 lab=NREF}
C {lab_pin.sym} 800 1530 0 0 {name=l170 lab=VSS}
C {devices/capa.sym} 1200 1500 0 0 {name=CW_D0 m=1 value=2f}
C {lab_pin.sym} 1200 1470 0 0 {name=l171 lab=D0}
C {lab_pin.sym} 1200 1530 0 0 {name=l172 lab=VSS}
C {devices/capa.sym} 1600 1500 0 0 {name=CW_DB0 m=1 value=2f}
C {lab_pin.sym} 1600 1470 0 0 {name=l173 lab=DB0}
C {lab_pin.sym} 1600 1530 0 0 {name=l174 lab=VSS}
C {devices/capa.sym} 2000 1500 0 0 {name=CW_DB1 m=1 value=2f}
C {lab_pin.sym} 2000 1470 0 0 {name=l175 lab=DB1}
C {lab_pin.sym} 2000 1530 0 0 {name=l176 lab=VSS}
C {devices/capa.sym} 2400 1500 0 0 {name=CW_DB2 m=1 value=2f}
C {lab_pin.sym} 2400 1470 0 0 {name=l177 lab=DB2}
C {lab_pin.sym} 2400 1530 0 0 {name=l178 lab=VSS}
C {devices/capa.sym} 2800 1500 0 0 {name=CW_DB3 m=1 value=2f}
C {lab_pin.sym} 2800 1470 0 0 {name=l179 lab=DB3}
C {lab_pin.sym} 2800 1530 0 0 {name=l180 lab=VSS}
C {devices/capa.sym} 0 1800 0 0 {name=CW_DB4 m=1 value=2f}
C {lab_pin.sym} 0 1770 0 0 {name=l181 lab=DB4}
C {lab_pin.sym} 0 1830 0 0 {name=l182 lab=VSS}
C {devices/capa.sym} 400 1800 0 0 {name=CW_DH0 m=1 value=2f}
C {lab_pin.sym} 400 1770 0 0 {name=l183 lab=DH0}
C {lab_pin.sym} 400 1830 0 0 {name=l184 lab=VSS}
C {devices/capa.sym} 800 1800 0 0 {name=CW_DH1 m=1 value=2f}
C {lab_pin.sym} 800 1770 0 0 {name=l185 lab=DH1}
C {lab_pin.sym} 800 1830 0 0 {name=l186 lab=VSS}
C {devices/capa.sym} 1200 1800 0 0 {name=CW_DH2 m=1 value=2f}
C {lab_pin.sym} 1200 1770 0 0 {name=l187 lab=DH2}
C {lab_pin.sym} 1200 1830 0 0 {name=l188 lab=VSS}
C {devices/capa.sym} 1600 1800 0 0 {name=CW_DH3 m=1 value=2f}
C {lab_pin.sym} 1600 1770 0 0 {name=l189 lab=DH3}
C {lab_pin.sym} 1600 1830 0 0 {name=l190 lab=VSS}
C {devices/capa.sym} 2000 1800 0 0 {name=CW_CODEB0 m=1 value=2f}
C {lab_pin.sym} 2000 1770 0 0 {name=l191 lab=CODEB0}
C {lab_pin.sym} 2000 1830 0 0 {name=l192 lab=VSS}
C {devices/capa.sym} 2400 1800 0 0 {name=CW_CODEB1 m=1 value=2f}
C {lab_pin.sym} 2400 1770 0 0 {name=l193 lab=CODEB1}
C {lab_pin.sym} 2400 1830 0 0 {name=l194 lab=VSS}
C {devices/capa.sym} 2800 1800 0 0 {name=CW_CODEB2 m=1 value=2f}
C {lab_pin.sym} 2800 1770 0 0 {name=l195 lab=CODEB2}
C {lab_pin.sym} 2800 1830 0 0 {name=l196 lab=VSS}
C {devices/capa.sym} 0 2100 0 0 {name=CW_CODEB3 m=1 value=2f}
C {lab_pin.sym} 0 2070 0 0 {name=l197 lab=CODEB3}
C {lab_pin.sym} 0 2130 0 0 {name=l198 lab=VSS}
C {devices/capa.sym} 400 2100 0 0 {name=CW_CODEB4 m=1 value=2f}
C {lab_pin.sym} 400 2070 0 0 {name=l199 lab=CODEB4}
C {lab_pin.sym} 400 2130 0 0 {name=l200 lab=VSS}
T {idac.sch    5-bit steered current DAC} -400 -800 0 0 0.4 0.4 {}
T {diode for the 1 uA reference} 40 -80 0 0 0.15 0.15 {}
T {copy sets the unit current} 440 -80 0 0 0.15 0.15 {}
T {unit fingers, tuned count sets I0} 840 -80 0 0 0.15 0.15 {}
T {logic level complement} 1240 -80 0 0 0.15 0.15 {}
T {25 units give I0} 2040 220 0 0 0.15 0.15 {}
T {always on, matches steered drops} 2440 220 0 0 0.15 0.15 {}
T {unit area for 3 % sigma} 2840 220 0 0 0.15 0.15 {}
T {long switch, low injection} 40 520 0 0 0.15 0.15 {}
T {half unit, weight 1.5 with CODE4} 2440 820 0 0 0.15 0.15 {}
