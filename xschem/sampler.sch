v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -600 0 0 {name=p3 lab=D}
C {ipin.sym} -100 -600 0 0 {name=p4 lab=DB}
C {ipin.sym} 0 -600 0 0 {name=p5 lab=CLK}
C {opin.sym} 100 -600 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=T}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=T}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=D}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=T}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=DB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=SN}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=X}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=RN}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=RN}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=SN}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=SN}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=RN}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP4 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=RN}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=SN}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP5 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=SN}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=CLK}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP6 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=RN}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l38 lab=X}
C {lab_pin.sym} 280 200 0 0 {name=l39 lab=CLK}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 580 200 0 0 {name=l43 lab=CLK}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPA1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 920 230 0 0 {name=l46 lab=L}
C {lab_pin.sym} 880 200 0 0 {name=l47 lab=SN}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPA2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l50 lab=L}
C {lab_pin.sym} 1180 200 0 0 {name=l51 lab=LB}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNA1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=L}
C {lab_pin.sym} 1520 230 0 0 {name=l54 lab=LA}
C {lab_pin.sym} 1480 200 0 0 {name=l55 lab=SN}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNA2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=LA}
C {lab_pin.sym} 1820 230 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l59 lab=LB}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MPB1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2120 230 0 0 {name=l62 lab=LB}
C {lab_pin.sym} 2080 200 0 0 {name=l63 lab=RN}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPB2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=LB}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=L}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNB1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=LB}
C {lab_pin.sym} 320 430 0 0 {name=l70 lab=LC}
C {lab_pin.sym} 280 400 0 0 {name=l71 lab=RN}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNB2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=LC}
C {lab_pin.sym} 620 430 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l75 lab=L}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNQ L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 920 430 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l79 lab=LB}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPQ L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 1180 400 0 0 {name=l83 lab=LB}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNQD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=QD}
C {lab_pin.sym} 1520 430 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l87 lab=L}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPQD L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1820 430 0 0 {name=l90 lab=QD}
C {lab_pin.sym} 1780 400 0 0 {name=l91 lab=L}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=VDD}
C {devices/capa.sym} 2100 400 0 0 {name=CW_T m=1 value=2f}
C {lab_pin.sym} 2100 370 0 0 {name=l93 lab=T}
C {lab_pin.sym} 2100 430 0 0 {name=l94 lab=VSS}
C {devices/capa.sym} 0 600 0 0 {name=CW_X m=1 value=2f}
C {lab_pin.sym} 0 570 0 0 {name=l95 lab=X}
C {lab_pin.sym} 0 630 0 0 {name=l96 lab=VSS}
C {devices/capa.sym} 300 600 0 0 {name=CW_Y m=1 value=2f}
C {lab_pin.sym} 300 570 0 0 {name=l97 lab=Y}
C {lab_pin.sym} 300 630 0 0 {name=l98 lab=VSS}
C {devices/capa.sym} 600 600 0 0 {name=CW_SN m=1 value=2f}
C {lab_pin.sym} 600 570 0 0 {name=l99 lab=SN}
C {lab_pin.sym} 600 630 0 0 {name=l100 lab=VSS}
C {devices/capa.sym} 900 600 0 0 {name=CW_RN m=1 value=2f}
C {lab_pin.sym} 900 570 0 0 {name=l101 lab=RN}
C {lab_pin.sym} 900 630 0 0 {name=l102 lab=VSS}
C {devices/capa.sym} 1200 600 0 0 {name=CW_L m=1 value=2f}
C {lab_pin.sym} 1200 570 0 0 {name=l103 lab=L}
C {lab_pin.sym} 1200 630 0 0 {name=l104 lab=VSS}
C {devices/capa.sym} 1500 600 0 0 {name=CW_LB m=1 value=2f}
C {lab_pin.sym} 1500 570 0 0 {name=l105 lab=LB}
C {lab_pin.sym} 1500 630 0 0 {name=l106 lab=VSS}
C {devices/capa.sym} 1800 600 0 0 {name=CW_LA m=1 value=2f}
C {lab_pin.sym} 1800 570 0 0 {name=l107 lab=LA}
C {lab_pin.sym} 1800 630 0 0 {name=l108 lab=VSS}
C {devices/capa.sym} 2100 600 0 0 {name=CW_LC m=1 value=2f}
C {lab_pin.sym} 2100 570 0 0 {name=l109 lab=LC}
C {lab_pin.sym} 2100 630 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 0 800 0 0 {name=CW_QD m=1 value=2f}
C {lab_pin.sym} 0 770 0 0 {name=l111 lab=QD}
C {lab_pin.sym} 0 830 0 0 {name=l112 lab=VSS}
T {sampler.sch  sense-amplifier flip-flop for the bit sample} -400 -700 0 0 0.4 0.4 {}
T {tail switch} 40 -60 0 0 0.15 0.15 {}
T {input pair, mirror image of MN2} 340 -60 0 0 0.15 0.15 {}
T {cross-coupled nfets} 940 -60 0 0 0.15 0.15 {}
T {cross-coupled pfets} 1540 -60 0 0 0.15 0.15 {}
T {precharge} 2140 -60 0 0 0.15 0.15 {}
T {precharge of the pair drains} 340 140 0 0 0.15 0.15 {}
T {set side NAND} 940 140 0 0 0.15 0.15 {}
T {reset side NAND} 2140 140 0 0 0.15 0.15 {}
T {output driver} 940 340 0 0 0.15 0.15 {}
T {dummy load to balance the latch} 1540 340 0 0 0.15 0.15 {}
