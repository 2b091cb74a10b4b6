v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -440 0 0 {name=p5 lab=VREF}
C {opin.sym} -400 -400 0 0 {name=p6 lab=VCM}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=IB_AMP}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=IB_CMP}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=IB_OTA}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=IB_DAC}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=IB_RING}
T {enable} -100 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPEN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -470 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
T {minimum inverter} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MNEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 20 -270 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
T {minimum inverter} 40 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} -150 -300 0 0 {name=CW_ENB m=1 value=2f}
C {lab_pin.sym} -150 -330 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} -150 -270 0 0 {name=l10 lab=VSS}
T {reference} 300 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MNOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -430 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 420 -370 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 380 -400 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 420 -400 0 0 {name=l14 lab=VSS}
T {pulls mirror gates off and takes the reference} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNREF1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 420 -70 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=IBIAS}
C {lab_pin.sym} 420 -100 0 0 {name=l18 lab=VSS}
T {unit 2/4, 1 uA} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MNREF2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 20 0 0 {name=l19 lab=IBIAS}
C {lab_pin.sym} 420 80 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 380 50 0 0 {name=l21 lab=IBIAS}
C {lab_pin.sym} 420 50 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNREF3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 0 {name=l23 lab=IBIAS}
C {lab_pin.sym} 420 230 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l25 lab=IBIAS}
C {lab_pin.sym} 420 200 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MNREF4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 320 0 0 {name=l27 lab=IBIAS}
C {lab_pin.sym} 420 380 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 380 350 0 0 {name=l29 lab=IBIAS}
C {lab_pin.sym} 420 350 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MNREF5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 470 0 0 {name=l31 lab=IBIAS}
C {lab_pin.sym} 420 530 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 380 500 0 0 {name=l33 lab=IBIAS}
C {lab_pin.sym} 420 500 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=MNREF6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 620 0 0 {name=l35 lab=IBIAS}
C {lab_pin.sym} 420 680 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 380 650 0 0 {name=l37 lab=IBIAS}
C {lab_pin.sym} 420 650 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNREF7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 770 0 0 {name=l39 lab=IBIAS}
C {lab_pin.sym} 420 830 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l41 lab=IBIAS}
C {lab_pin.sym} 420 800 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 950 0 0 {name=MNREF8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 920 0 0 {name=l43 lab=IBIAS}
C {lab_pin.sym} 420 980 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 380 950 0 0 {name=l45 lab=IBIAS}
C {lab_pin.sym} 420 950 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MNREF9 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1070 0 0 {name=l47 lab=IBIAS}
C {lab_pin.sym} 420 1130 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 380 1100 0 0 {name=l49 lab=IBIAS}
C {lab_pin.sym} 420 1100 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=MNREF10 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1220 0 0 {name=l51 lab=IBIAS}
C {lab_pin.sym} 420 1280 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 380 1250 0 0 {name=l53 lab=IBIAS}
C {lab_pin.sym} 420 1250 0 0 {name=l54 lab=VSS}
T {mirror outputs, repeated 2/4 units for exact ratios} 800 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1000 0 0 {name=MNAMP1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -1030 0 0 {name=l55 lab=IB_AMP}
C {lab_pin.sym} 920 -970 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 880 -1000 0 0 {name=l57 lab=IBIAS}
C {lab_pin.sym} 920 -1000 0 0 {name=l58 lab=VSS}
T {10 uA} 940 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -850 0 0 {name=MNAMP2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -880 0 0 {name=l59 lab=IB_AMP}
C {lab_pin.sym} 920 -820 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 880 -850 0 0 {name=l61 lab=IBIAS}
C {lab_pin.sym} 920 -850 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MNAMP3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -730 0 0 {name=l63 lab=IB_AMP}
C {lab_pin.sym} 920 -670 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 880 -700 0 0 {name=l65 lab=IBIAS}
C {lab_pin.sym} 920 -700 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -550 0 0 {name=MNAMP4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -580 0 0 {name=l67 lab=IB_AMP}
C {lab_pin.sym} 920 -520 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 880 -550 0 0 {name=l69 lab=IBIAS}
C {lab_pin.sym} 920 -550 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MNAMP5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -430 0 0 {name=l71 lab=IB_AMP}
C {lab_pin.sym} 920 -370 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 880 -400 0 0 {name=l73 lab=IBIAS}
C {lab_pin.sym} 920 -400 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MNAMP6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -280 0 0 {name=l75 lab=IB_AMP}
C {lab_pin.sym} 920 -220 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 880 -250 0 0 {name=l77 lab=IBIAS}
C {lab_pin.sym} 920 -250 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MNAMP7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -130 0 0 {name=l79 lab=IB_AMP}
C {lab_pin.sym} 920 -70 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 880 -100 0 0 {name=l81 lab=IBIAS}
C {lab_pin.sym} 920 -100 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=MNAMP8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 20 0 0 {name=l83 lab=IB_AMP}
C {lab_pin.sym} 920 80 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 880 50 0 0 {name=l85 lab=IBIAS}
C {lab_pin.sym} 920 50 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNAMP9 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 0 {name=l87 lab=IB_AMP}
C {lab_pin.sym} 920 230 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l89 lab=IBIAS}
C {lab_pin.sym} 920 200 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MNAMP10 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 320 0 0 {name=l91 lab=IB_AMP}
C {lab_pin.sym} 920 380 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 880 350 0 0 {name=l93 lab=IBIAS}
C {lab_pin.sym} 920 350 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -1000 0 0 {name=MNCMP1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -1030 0 0 {name=l95 lab=IB_CMP}
C {lab_pin.sym} 1270 -970 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 1230 -1000 0 0 {name=l97 lab=IBIAS}
C {lab_pin.sym} 1270 -1000 0 0 {name=l98 lab=VSS}
T {5 uA} 1290 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -850 0 0 {name=MNCMP2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -880 0 0 {name=l99 lab=IB_CMP}
C {lab_pin.sym} 1270 -820 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1230 -850 0 0 {name=l101 lab=IBIAS}
C {lab_pin.sym} 1270 -850 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -700 0 0 {name=MNCMP3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -730 0 0 {name=l103 lab=IB_CMP}
C {lab_pin.sym} 1270 -670 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1230 -700 0 0 {name=l105 lab=IBIAS}
C {lab_pin.sym} 1270 -700 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -550 0 0 {name=MNCMP4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -580 0 0 {name=l107 lab=IB_CMP}
C {lab_pin.sym} 1270 -520 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1230 -550 0 0 {name=l109 lab=IBIAS}
C {lab_pin.sym} 1270 -550 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -400 0 0 {name=MNCMP5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -430 0 0 {name=l111 lab=IB_CMP}
C {lab_pin.sym} 1270 -370 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1230 -400 0 0 {name=l113 lab=IBIAS}
C {lab_pin.sym} 1270 -400 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1000 0 0 {name=MNOTA1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -1030 0 0 {name=l115 lab=IB_OTA}
C {lab_pin.sym} 1620 -970 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1580 -1000 0 0 {name=l117 lab=IBIAS}
C {lab_pin.sym} 1620 -1000 0 0 {name=l118 lab=VSS}
T {2 uA} 1640 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -850 0 0 {name=MNOTA2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -880 0 0 {name=l119 lab=IB_OTA}
C {lab_pin.sym} 1620 -820 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1580 -850 0 0 {name=l121 lab=IBIAS}
C {lab_pin.sym} 1620 -850 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -1000 0 0 {name=MNDAC1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1970 -1030 0 0 {name=l123 lab=IB_DAC}
C {lab_pin.sym} 1970 -970 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1930 -1000 0 0 {name=l125 lab=IBIAS}
C {lab_pin.sym} 1970 -1000 0 0 {name=l126 lab=VSS}
T {1 uA} 1990 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -1000 0 0 {name=MNRING1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -1030 0 0 {name=l127 lab=IB_RING}
C {lab_pin.sym} 2320 -970 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 2280 -1000 0 0 {name=l129 lab=IBIAS}
C {lab_pin.sym} 2320 -1000 0 0 {name=l130 lab=VSS}
T {10 uA} 2340 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -850 0 0 {name=MNRING2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -880 0 0 {name=l131 lab=IB_RING}
C {lab_pin.sym} 2320 -820 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 2280 -850 0 0 {name=l133 lab=IBIAS}
C {lab_pin.sym} 2320 -850 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -700 0 0 {name=MNRING3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -730 0 0 {name=l135 lab=IB_RING}
C {lab_pin.sym} 2320 -670 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 2280 -700 0 0 {name=l137 lab=IBIAS}
C {lab_pin.sym} 2320 -700 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -550 0 0 {name=MNRING4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -580 0 0 {name=l139 lab=IB_RING}
C {lab_pin.sym} 2320 -520 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 2280 -550 0 0 {name=l141 lab=IBIAS}
C {lab_pin.sym} 2320 -550 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -400 0 0 {name=MNRING5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -430 0 0 {name=l143 lab=IB_RING}
C {lab_pin.sym} 2320 -370 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 2280 -400 0 0 {name=l145 lab=IBIAS}
C {lab_pin.sym} 2320 -400 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -250 0 0 {name=MNRING6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -280 0 0 {name=l147 lab=IB_RING}
C {lab_pin.sym} 2320 -220 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 2280 -250 0 0 {name=l149 lab=IBIAS}
C {lab_pin.sym} 2320 -250 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MNRING7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -130 0 0 {name=l151 lab=IB_RING}
C {lab_pin.sym} 2320 -70 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 2280 -100 0 0 {name=l153 lab=IBIAS}
C {lab_pin.sym} 2320 -100 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 50 0 0 {name=MNRING8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 20 0 0 {name=l155 lab=IB_RING}
C {lab_pin.sym} 2320 80 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 2280 50 0 0 {name=l157 lab=IBIAS}
C {lab_pin.sym} 2320 50 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MNRING9 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 170 0 0 {name=l159 lab=IB_RING}
C {lab_pin.sym} 2320 230 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 2280 200 0 0 {name=l161 lab=IBIAS}
C {lab_pin.sym} 2320 200 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 350 0 0 {name=MNRING10 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 320 0 0 {name=l163 lab=IB_RING}
C {lab_pin.sym} 2320 380 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 2280 350 0 0 {name=l165 lab=IBIAS}
C {lab_pin.sym} 2320 350 0 0 {name=l166 lab=VSS}
T {reference string, about 20 uA} 800 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MPSTR L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 870 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 920 930 0 0 {name=l168 lab=NTOP}
C {lab_pin.sym} 880 900 0 0 {name=l169 lab=ENB}
C {lab_pin.sym} 920 900 0 0 {name=l170 lab=VDD}
T {cuts the string when EN is low} 940 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 1000 0 0 {name=CW_NTOP m=1 value=2f}
C {lab_pin.sym} 1050 970 0 0 {name=l171 lab=NTOP}
C {lab_pin.sym} 1050 1030 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 920 1100 0 0 {name=RTOP W=0.35 L=41.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 1070 0 0 {name=l173 lab=NTOP}
C {lab_pin.sym} 920 1130 0 0 {name=l174 lab=VCM}
C {lab_pin.sym} 900 1100 0 0 {name=l175 lab=VSS}
T {0.5 VDD tap} 950 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 1300 0 0 {name=RMID W=0.35 L=18.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 1270 0 0 {name=l176 lab=VCM}
C {lab_pin.sym} 920 1330 0 0 {name=l177 lab=VREF}
C {lab_pin.sym} 900 1300 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 920 1500 0 0 {name=RBOT W=0.35 L=23.32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 1470 0 0 {name=l179 lab=VREF}
C {lab_pin.sym} 920 1530 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 900 1500 0 0 {name=l181 lab=VSS}
T {0.28 VDD tap} 950 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1100 0 0 {name=CVCM model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l182 lab=VCM}
C {lab_pin.sym} 1300 1130 0 0 {name=l183 lab=VSS}
T {3.4 pF decoupling} 1330 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1400 0 0 {name=CVREF model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 0 {name=l184 lab=VREF}
C {lab_pin.sym} 1300 1430 0 0 {name=l185 lab=VSS}
T {3.4 pF decoupling} 1330 1440 0 0 0.2 0.2 {}
T {bias  reference mirrors and VREF/VCM string} -400 -700 0 0 0.4 0.4 {}
