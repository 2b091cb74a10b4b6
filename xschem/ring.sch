v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -600 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -600 0 0 {name=p3 lab=IB}
C {ipin.sym} -100 -600 0 0 {name=p4 lab=RING_EN}
C {opin.sym} 0 -600 0 0 {name=p5 lab=OUT}
C {ipin.sym} 100 -600 0 0 {name=p6 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB0 L=2.0 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPB1 L=2.0 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNB1 L=2.0 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {devices/capa.sym} 900 0 0 0 {name=CW_VBN m=1 value=3f}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPS1 L=2.0 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=PS1}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPW1 L=0.8 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=PS1}
C {lab_pin.sym} 1520 30 0 0 {name=l20 lab=N1}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=N5}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNW1 L=0.8 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=N1}
C {lab_pin.sym} 1820 30 0 0 {name=l24 lab=NS1}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=N5}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNS1 L=2.0 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 0 {name=l27 lab=NS1}
C {lab_pin.sym} 2120 30 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 0 200 0 0 {name=CW_N1 m=1 value=2f}
C {lab_pin.sym} 0 170 0 0 {name=l31 lab=N1}
C {lab_pin.sym} 0 230 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 300 200 0 0 {name=CW_PS1 m=1 value=2f}
C {lab_pin.sym} 300 170 0 0 {name=l33 lab=PS1}
C {lab_pin.sym} 300 230 0 0 {name=l34 lab=VSS}
C {devices/capa.sym} 600 200 0 0 {name=CW_NS1 m=1 value=2f}
C {lab_pin.sym} 600 170 0 0 {name=l35 lab=NS1}
C {lab_pin.sym} 600 230 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPS2 L=2.0 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 920 230 0 0 {name=l38 lab=PS2}
C {lab_pin.sym} 880 200 0 0 {name=l39 lab=IB}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPW2 L=0.8 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=PS2}
C {lab_pin.sym} 1220 230 0 0 {name=l42 lab=N2}
C {lab_pin.sym} 1180 200 0 0 {name=l43 lab=N1}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNW2 L=0.8 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=N2}
C {lab_pin.sym} 1520 230 0 0 {name=l46 lab=NS2}
C {lab_pin.sym} 1480 200 0 0 {name=l47 lab=N1}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNS2 L=2.0 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 0 {name=l49 lab=NS2}
C {lab_pin.sym} 1820 230 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 1820 200 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} 2100 200 0 0 {name=CW_N2 m=1 value=2f}
C {lab_pin.sym} 2100 170 0 0 {name=l53 lab=N2}
C {lab_pin.sym} 2100 230 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 0 400 0 0 {name=CW_PS2 m=1 value=2f}
C {lab_pin.sym} 0 370 0 0 {name=l55 lab=PS2}
C {lab_pin.sym} 0 430 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 300 400 0 0 {name=CW_NS2 m=1 value=2f}
C {lab_pin.sym} 300 370 0 0 {name=l57 lab=NS2}
C {lab_pin.sym} 300 430 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPS3 L=2.0 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l60 lab=PS3}
C {lab_pin.sym} 580 400 0 0 {name=l61 lab=IB}
C {lab_pin.sym} 620 400 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPW3 L=0.8 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 0 {name=l63 lab=PS3}
C {lab_pin.sym} 920 430 0 0 {name=l64 lab=N3}
C {lab_pin.sym} 880 400 0 0 {name=l65 lab=N2}
C {lab_pin.sym} 920 400 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNW3 L=0.8 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 0 {name=l67 lab=N3}
C {lab_pin.sym} 1220 430 0 0 {name=l68 lab=NS3}
C {lab_pin.sym} 1180 400 0 0 {name=l69 lab=N2}
C {lab_pin.sym} 1220 400 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNS3 L=2.0 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 370 0 0 {name=l71 lab=NS3}
C {lab_pin.sym} 1520 430 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l73 lab=VBN}
C {lab_pin.sym} 1520 400 0 0 {name=l74 lab=VSS}
C {devices/capa.sym} 1800 400 0 0 {name=CW_N3 m=1 value=2f}
C {lab_pin.sym} 1800 370 0 0 {name=l75 lab=N3}
C {lab_pin.sym} 1800 430 0 0 {name=l76 lab=VSS}
C {devices/capa.sym} 2100 400 0 0 {name=CW_PS3 m=1 value=2f}
C {lab_pin.sym} 2100 370 0 0 {name=l77 lab=PS3}
C {lab_pin.sym} 2100 430 0 0 {name=l78 lab=VSS}
C {devices/capa.sym} 0 600 0 0 {name=CW_NS3 m=1 value=2f}
C {lab_pin.sym} 0 570 0 0 {name=l79 lab=NS3}
C {lab_pin.sym} 0 630 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPS4 L=2.0 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 320 630 0 0 {name=l82 lab=PS4}
C {lab_pin.sym} 280 600 0 0 {name=l83 lab=IB}
C {lab_pin.sym} 320 600 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPW4 L=0.8 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 570 0 0 {name=l85 lab=PS4}
C {lab_pin.sym} 620 630 0 0 {name=l86 lab=N4}
C {lab_pin.sym} 580 600 0 0 {name=l87 lab=N3}
C {lab_pin.sym} 620 600 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNW4 L=0.8 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 0 {name=l89 lab=N4}
C {lab_pin.sym} 920 630 0 0 {name=l90 lab=NS4}
C {lab_pin.sym} 880 600 0 0 {name=l91 lab=N3}
C {lab_pin.sym} 920 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNS4 L=2.0 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 0 {name=l93 lab=NS4}
C {lab_pin.sym} 1220 630 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l95 lab=VBN}
C {lab_pin.sym} 1220 600 0 0 {name=l96 lab=VSS}
C {devices/capa.sym} 1500 600 0 0 {name=CW_N4 m=1 value=2f}
C {lab_pin.sym} 1500 570 0 0 {name=l97 lab=N4}
C {lab_pin.sym} 1500 630 0 0 {name=l98 lab=VSS}
C {devices/capa.sym} 1800 600 0 0 {name=CW_PS4 m=1 value=2f}
C {lab_pin.sym} 1800 570 0 0 {name=l99 lab=PS4}
C {lab_pin.sym} 1800 630 0 0 {name=l100 lab=VSS}
C {devices/capa.sym} 2100 600 0 0 {name=CW_NS4 m=1 value=2f}
C {lab_pin.sym} 2100 570 0 0 {name=l101 lab=NS4}
C {lab_pin.sym} 2100 630 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPS5 L=2.0 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l104 lab=PS5}
C {lab_pin.sym} -20 800 0 0 {name=l105 lab=IB}
C {lab_pin.sym} 20 800 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPW5 L=0.8 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 0 {name=l107 lab=PS5}
C {lab_pin.sym} 320 830 0 0 {name=l108 lab=N5}
C {lab_pin.sym} 280 800 0 0 {name=l109 lab=N4}
C {lab_pin.sym} 320 800 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPE5 L=0.8 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 0 {name=l111 lab=PS5}
C {lab_pin.sym} 620 830 0 0 {name=l112 lab=N5}
C {lab_pin.sym} 580 800 0 0 {name=l113 lab=RING_EN}
C {lab_pin.sym} 620 800 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNW5 L=0.8 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 770 0 0 {name=l115 lab=N5}
C {lab_pin.sym} 920 830 0 0 {name=l116 lab=NE5}
C {lab_pin.sym} 880 800 0 0 {name=l117 lab=N4}
C {lab_pin.sym} 920 800 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNE5 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 0 {name=l119 lab=NE5}
C {lab_pin.sym} 1220 830 0 0 {name=l120 lab=NS5}
C {lab_pin.sym} 1180 800 0 0 {name=l121 lab=RING_EN}
C {lab_pin.sym} 1220 800 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MNS5 L=2.0 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 770 0 0 {name=l123 lab=NS5}
C {lab_pin.sym} 1520 830 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l125 lab=VBN}
C {lab_pin.sym} 1520 800 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 1800 800 0 0 {name=CW_N5 m=1 value=2f}
C {lab_pin.sym} 1800 770 0 0 {name=l127 lab=N5}
C {lab_pin.sym} 1800 830 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 2100 800 0 0 {name=CW_PS5 m=1 value=2f}
C {lab_pin.sym} 2100 770 0 0 {name=l129 lab=PS5}
C {lab_pin.sym} 2100 830 0 0 {name=l130 lab=VSS}
C {devices/capa.sym} 0 1000 0 0 {name=CW_NE5 m=1 value=2f}
C {lab_pin.sym} 0 970 0 0 {name=l131 lab=NE5}
C {lab_pin.sym} 0 1030 0 0 {name=l132 lab=VSS}
C {devices/capa.sym} 300 1000 0 0 {name=CW_NS5 m=1 value=2f}
C {lab_pin.sym} 300 970 0 0 {name=l133 lab=NS5}
C {lab_pin.sym} 300 1030 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNO1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 0 {name=l135 lab=OB}
C {lab_pin.sym} 620 1030 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l137 lab=N4}
C {lab_pin.sym} 620 1000 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPO1 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 920 1030 0 0 {name=l140 lab=OB}
C {lab_pin.sym} 880 1000 0 0 {name=l141 lab=N4}
C {lab_pin.sym} 920 1000 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNO2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 970 0 0 {name=l143 lab=OUT}
C {lab_pin.sym} 1220 1030 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l145 lab=OB}
C {lab_pin.sym} 1220 1000 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MPO2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 970 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1520 1030 0 0 {name=l148 lab=OUT}
C {lab_pin.sym} 1480 1000 0 0 {name=l149 lab=OB}
C {lab_pin.sym} 1520 1000 0 0 {name=l150 lab=VDD}
C {devices/capa.sym} 1800 1000 0 0 {name=CW_OB m=1 value=2f}
C {lab_pin.sym} 1800 970 0 0 {name=l151 lab=OB}
C {lab_pin.sym} 1800 1030 0 0 {name=l152 lab=VSS}
T {ring.sch  current-starved five-stage ring oscillator} -400 -700 0 0 0.4 0.4 {}
T {diode at IB, 5 uA, half a starving pfet} 40 -60 0 0 0.15 0.15 {}
T {2:1 copy of IB, 10 uA into the nfet diode} 340 -60 0 0 0.15 0.15 {}
T {diode for the nfet starving gates, 1:1} 640 -60 0 0 0.15 0.15 {}
T {starving source, 2:1 to IB, 10 uA} 1240 -60 0 0 0.15 0.15 {}
T {long switch, its gate is the stage load} 1540 -60 0 0 0.15 0.15 {}
T {long switch, its gate is the stage load} 1840 -60 0 0 0.15 0.15 {}
T {starving sink} 2140 -60 0 0 0.15 0.15 {}
T {starving source} 40 740 0 0 0.15 0.15 {}
T {loop input} 340 740 0 0 0.15 0.15 {}
T {holds N5 high while disabled} 640 740 0 0 0.15 0.15 {}
T {loop input next to the output} 940 740 0 0 0.15 0.15 {}
T {enable, wide so the stack stays fast} 1240 740 0 0 0.15 0.15 {}
T {starving sink} 1540 740 0 0 0.15 0.15 {}
T {small and long to limit crowbar on slow edges} 640 940 0 0 0.15 0.15 {}
T {drives the tff clock input} 1240 940 0 0 0.15 0.15 {}
T {power-down} -100 1230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MNPD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l_MNPD1_D lab=N1}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l_MNPD1_G lab=PD}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l_MNPD1_S lab=VSS}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l_MNPD1_B lab=VSS}
T {stage held low while the bias is off} 40 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1360 0 0 {name=MNPD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l_MNPD2_D lab=N2}
C {devices/lab_pin.sym} 280 1360 0 0 {name=l_MNPD2_G lab=PD}
C {devices/lab_pin.sym} 320 1390 0 0 {name=l_MNPD2_S lab=VSS}
C {devices/lab_pin.sym} 320 1360 0 0 {name=l_MNPD2_B lab=VSS}
T {same} 340 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1360 0 0 {name=MNPD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l_MNPD3_D lab=N3}
C {devices/lab_pin.sym} 580 1360 0 0 {name=l_MNPD3_G lab=PD}
C {devices/lab_pin.sym} 620 1390 0 0 {name=l_MNPD3_S lab=VSS}
C {devices/lab_pin.sym} 620 1360 0 0 {name=l_MNPD3_B lab=VSS}
T {same} 640 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1360 0 0 {name=MNPD4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l_MNPD4_D lab=N4}
C {devices/lab_pin.sym} 880 1360 0 0 {name=l_MNPD4_G lab=PD}
C {devices/lab_pin.sym} 920 1390 0 0 {name=l_MNPD4_S lab=VSS}
C {devices/lab_pin.sym} 920 1360 0 0 {name=l_MNPD4_B lab=VSS}
T {same} 940 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1360 0 0 {name=MNPD5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l_MNPD5_D lab=N5}
C {devices/lab_pin.sym} 1180 1360 0 0 {name=l_MNPD5_G lab=PD}
C {devices/lab_pin.sym} 1220 1390 0 0 {name=l_MNPD5_S lab=VSS}
C {devices/lab_pin.sym} 1220 1360 0 0 {name=l_MNPD5_B lab=VSS}
T {same} 1240 1405 0 0 0.2 0.2 {}
