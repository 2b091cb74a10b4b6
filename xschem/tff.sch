v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -600 0 0 {name=p3 lab=CLK}
C {ipin.sym} -100 -600 0 0 {name=p4 lab=RST}
C {opin.sym} 0 -600 0 0 {name=p5 lab=Q}
C {opin.sym} 100 -600 0 0 {name=p6 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=CKB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=CKB}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=CK}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=CKB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPC2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=CKB}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=M}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=CKB}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPT1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=M}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=CK}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=MB}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=M}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPM1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=MB}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=M}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNM2 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=MF}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=MB}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPM2 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l38 lab=MF}
C {lab_pin.sym} 280 200 0 0 {name=l39 lab=MB}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=M}
C {lab_pin.sym} 620 230 0 0 {name=l42 lab=MF}
C {lab_pin.sym} 580 200 0 0 {name=l43 lab=CK}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPT2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=MF}
C {lab_pin.sym} 920 230 0 0 {name=l46 lab=M}
C {lab_pin.sym} 880 200 0 0 {name=l47 lab=CKB}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNT3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=S}
C {lab_pin.sym} 1220 230 0 0 {name=l50 lab=MB}
C {lab_pin.sym} 1180 200 0 0 {name=l51 lab=CK}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPT3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=MB}
C {lab_pin.sym} 1520 230 0 0 {name=l54 lab=S}
C {lab_pin.sym} 1480 200 0 0 {name=l55 lab=CKB}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=SB}
C {lab_pin.sym} 1820 230 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l59 lab=S}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=SB}
C {lab_pin.sym} 2120 230 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2080 200 0 0 {name=l63 lab=RST}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPR1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=SX}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=RST}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPR2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=SX}
C {lab_pin.sym} 320 430 0 0 {name=l70 lab=SB}
C {lab_pin.sym} 280 400 0 0 {name=l71 lab=S}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=SF}
C {lab_pin.sym} 620 430 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l75 lab=SB}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPS2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 920 430 0 0 {name=l78 lab=SF}
C {lab_pin.sym} 880 400 0 0 {name=l79 lab=SB}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNT4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=S}
C {lab_pin.sym} 1220 430 0 0 {name=l82 lab=SF}
C {lab_pin.sym} 1180 400 0 0 {name=l83 lab=CKB}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPT4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=SF}
C {lab_pin.sym} 1520 430 0 0 {name=l86 lab=S}
C {lab_pin.sym} 1480 400 0 0 {name=l87 lab=CK}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNQ L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 1820 430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l91 lab=SF}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MPQ L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2120 430 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 2080 400 0 0 {name=l95 lab=SF}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNQB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=QB}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=SBT}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPQB L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 320 630 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 280 600 0 0 {name=l103 lab=SBT}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=VDD}
C {devices/capa.sym} 600 600 0 0 {name=CW_CKB m=1 value=2f}
C {lab_pin.sym} 600 570 0 0 {name=l105 lab=CKB}
C {lab_pin.sym} 600 630 0 0 {name=l106 lab=VSS}
C {devices/capa.sym} 900 600 0 0 {name=CW_CK m=1 value=2f}
C {lab_pin.sym} 900 570 0 0 {name=l107 lab=CK}
C {lab_pin.sym} 900 630 0 0 {name=l108 lab=VSS}
C {devices/capa.sym} 1200 600 0 0 {name=CW_M m=1 value=2f}
C {lab_pin.sym} 1200 570 0 0 {name=l109 lab=M}
C {lab_pin.sym} 1200 630 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 1500 600 0 0 {name=CW_MB m=1 value=2f}
C {lab_pin.sym} 1500 570 0 0 {name=l111 lab=MB}
C {lab_pin.sym} 1500 630 0 0 {name=l112 lab=VSS}
C {devices/capa.sym} 1800 600 0 0 {name=CW_MF m=1 value=2f}
C {lab_pin.sym} 1800 570 0 0 {name=l113 lab=MF}
C {lab_pin.sym} 1800 630 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 2100 600 0 0 {name=CW_S m=1 value=2f}
C {lab_pin.sym} 2100 570 0 0 {name=l115 lab=S}
C {lab_pin.sym} 2100 630 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 0 800 0 0 {name=CW_SB m=1 value=2f}
C {lab_pin.sym} 0 770 0 0 {name=l117 lab=SB}
C {lab_pin.sym} 0 830 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 300 800 0 0 {name=CW_SX m=1 value=2f}
C {lab_pin.sym} 300 770 0 0 {name=l119 lab=SX}
C {lab_pin.sym} 300 830 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 600 800 0 0 {name=CW_SF m=1 value=2f}
C {lab_pin.sym} 600 770 0 0 {name=l121 lab=SF}
C {lab_pin.sym} 600 830 0 0 {name=l122 lab=VSS}
T {tff.sch  toggle flip-flop with asynchronous reset} -400 -700 0 0 0.4 0.4 {}
T {local clock inverse} 40 -60 0 0 0.15 0.15 {}
T {local clock} 640 -60 0 0 0.15 0.15 {}
T {master forward} 1840 -60 0 0 0.15 0.15 {}
T {weak keeper} 40 140 0 0 0.15 0.15 {}
T {slave forward NOR with RST} 1840 140 0 0 0.15 0.15 {}
T {reset pulls SB low} 2140 140 0 0 0.15 0.15 {}
T {series pfets twice as wide} 40 340 0 0 0.15 0.15 {}
T {slave feedback and Q driver} 640 340 0 0 0.15 0.15 {}
T {P/N ratio trimmed for equal sampled high and low} 1840 340 0 0 0.15 0.15 {}
T {QB driver, wider pfet than Q to match the pass-gate delay} 40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNTG L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 770 0 0 {name=l123 lab=SB}
C {lab_pin.sym} 920 830 0 0 {name=l124 lab=SBT}
C {lab_pin.sym} 880 800 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 920 800 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPTG L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 0 {name=l127 lab=SB}
C {lab_pin.sym} 1220 830 0 0 {name=l128 lab=SBT}
C {lab_pin.sym} 1180 800 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l130 lab=VDD}
C {devices/capa.sym} 1500 800 0 0 {name=CW_SBT m=1 value=2f}
C {lab_pin.sym} 1500 770 0 0 {name=l131 lab=SBT}
C {lab_pin.sym} 1500 830 0 0 {name=l132 lab=VSS}
T {always-on pass gate, sized as the SF inverter, so QB and Q each lie two stages after SB} 940 740 0 0 0.15 0.15 {}
