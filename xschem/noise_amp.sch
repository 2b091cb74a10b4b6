v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=IB}
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUT}
T {bias} -100 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPB L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -470 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
T {takes the 10 uA reference} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPC L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -220 0 0 {name=l6 lab=NB}
C {lab_pin.sym} -20 -250 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=VDD}
T {copy to the nfet side} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MND L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
T {2 fingers of 2/2, 10 uA} 40 40 0 0 0.2 0.2 {}
C {devices/capa.sym} -150 0 0 0 {name=CW_NB m=1 value=2f}
C {lab_pin.sym} -150 -30 0 0 {name=l13 lab=NB}
C {lab_pin.sym} -150 30 0 0 {name=l14 lab=VSS}
T {first stage, 20 uA each side} 300 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MPL2 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -530 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -470 0 0 {name=l16 lab=ND}
C {lab_pin.sym} 380 -500 0 0 {name=l17 lab=ND}
C {lab_pin.sym} 420 -500 0 0 {name=l18 lab=VDD}
T {mirror load diode} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MPL1 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -530 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 720 -470 0 0 {name=l20 lab=N1}
C {lab_pin.sym} 680 -500 0 0 {name=l21 lab=ND}
C {lab_pin.sym} 720 -500 0 0 {name=l22 lab=VDD}
T {mirror load output} 740 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MNIN2 L=1 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -280 0 0 {name=l23 lab=ND}
C {lab_pin.sym} 420 -220 0 0 {name=l24 lab=NT}
C {lab_pin.sym} 380 -250 0 0 {name=l25 lab=INM}
C {lab_pin.sym} 420 -250 0 0 {name=l26 lab=VSS}
T {50 um2 for low flicker and offset} 440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MNIN1 L=1 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -280 0 0 {name=l27 lab=N1}
C {lab_pin.sym} 720 -220 0 0 {name=l28 lab=NT}
C {lab_pin.sym} 680 -250 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 720 -250 0 0 {name=l30 lab=VSS}
T {50 um2 for low flicker and offset} 740 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNT1 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 120 0 0 {name=l31 lab=NT}
C {lab_pin.sym} 420 180 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 380 150 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 420 150 0 0 {name=l34 lab=VSS}
T {tail, 4 copies of MND, 40 uA} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 150 0 0 {name=MNT2 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 570 120 0 0 {name=l35 lab=NT}
C {lab_pin.sym} 570 180 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 530 150 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 570 150 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MNT3 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 120 0 0 {name=l39 lab=NT}
C {lab_pin.sym} 720 180 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 680 150 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 720 150 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 150 0 0 {name=MNT4 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 870 120 0 0 {name=l43 lab=NT}
C {lab_pin.sym} 870 180 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 830 150 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 870 150 0 0 {name=l46 lab=VSS}
C {devices/capa.sym} 250 -500 0 0 {name=CW_ND m=1 value=2f}
C {lab_pin.sym} 250 -530 0 0 {name=l47 lab=ND}
C {lab_pin.sym} 250 -470 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 850 -400 0 0 {name=CW_N1 m=1 value=2f}
C {lab_pin.sym} 850 -430 0 0 {name=l49 lab=N1}
C {lab_pin.sym} 850 -370 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 250 0 0 0 {name=CW_NT m=1 value=2f}
C {lab_pin.sym} 250 -30 0 0 {name=l51 lab=NT}
C {lab_pin.sym} 250 30 0 0 {name=l52 lab=VSS}
T {second stage, 40 uA} 1000 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MPO1 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -530 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1120 -470 0 0 {name=l54 lab=OUT}
C {lab_pin.sym} 1080 -500 0 0 {name=l55 lab=N1}
C {lab_pin.sym} 1120 -500 0 0 {name=l56 lab=VDD}
T {two load copies, no systematic offset} 1140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -500 0 0 {name=MPO2 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -530 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1270 -470 0 0 {name=l58 lab=OUT}
C {lab_pin.sym} 1230 -500 0 0 {name=l59 lab=N1}
C {lab_pin.sym} 1270 -500 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MNO1 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 120 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 1120 180 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1080 150 0 0 {name=l63 lab=NB}
C {lab_pin.sym} 1120 150 0 0 {name=l64 lab=VSS}
T {sink, 4 copies of MND, 40 uA} 1140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 150 0 0 {name=MNO2 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 120 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1270 180 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1230 150 0 0 {name=l67 lab=NB}
C {lab_pin.sym} 1270 150 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MNO3 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 120 0 0 {name=l69 lab=OUT}
C {lab_pin.sym} 1420 180 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1380 150 0 0 {name=l71 lab=NB}
C {lab_pin.sym} 1420 150 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 150 0 0 {name=MNO4 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1570 120 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} 1570 180 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1530 150 0 0 {name=l75 lab=NB}
C {lab_pin.sym} 1570 150 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -450 0 0 {name=RZ W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -480 0 0 {name=l77 lab=N1}
C {lab_pin.sym} 1500 -420 0 0 {name=l78 lab=NZ}
C {lab_pin.sym} 1480 -450 0 0 {name=l79 lab=VSS}
T {nulling, above 1/gm of MPO} 1530 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=CC model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l80 lab=NZ}
C {lab_pin.sym} 1500 -170 0 0 {name=l81 lab=OUT}
T {Miller cap sets GBW near 100 MHz} 1530 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1650 -450 0 0 {name=CW_NZ m=1 value=2f}
C {lab_pin.sym} 1650 -480 0 0 {name=l82 lab=NZ}
C {lab_pin.sym} 1650 -420 0 0 {name=l83 lab=VSS}
T {feedback network} 1800 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -500 0 0 {name=RN1 W=0.35 L=79.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -530 0 0 {name=l84 lab=VCM}
C {lab_pin.sym} 1900 -470 0 0 {name=l85 lab=INP}
C {lab_pin.sym} 1880 -500 0 0 {name=l86 lab=VSS}
T {75k noise source} 1930 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -250 0 0 {name=RN2 W=0.35 L=79.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -280 0 0 {name=l87 lab=TAP}
C {lab_pin.sym} 1900 -220 0 0 {name=l88 lab=INM}
C {lab_pin.sym} 1880 -250 0 0 {name=l89 lab=VSS}
T {75k noise source, matched to RN1} 1930 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -500 0 0 {name=R1 W=0.35 L=212 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -530 0 0 {name=l90 lab=OUT}
C {lab_pin.sym} 2300 -470 0 0 {name=l91 lab=TAP}
C {lab_pin.sym} 2280 -500 0 0 {name=l92 lab=VSS}
T {198k, gain 100 with R2} 2330 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -250 0 0 {name=R2 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -280 0 0 {name=l93 lab=TAP}
C {lab_pin.sym} 2300 -220 0 0 {name=l94 lab=VCM}
C {lab_pin.sym} 2280 -250 0 0 {name=l95 lab=VSS}
T {2k, wide so it is over 5 um long} 2330 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2050 -500 0 0 {name=CW_INP m=1 value=2f}
C {lab_pin.sym} 2050 -530 0 0 {name=l96 lab=INP}
C {lab_pin.sym} 2050 -470 0 0 {name=l97 lab=VSS}
C {devices/capa.sym} 2050 -250 0 0 {name=CW_INM m=1 value=2f}
C {lab_pin.sym} 2050 -280 0 0 {name=l98 lab=INM}
C {lab_pin.sym} 2050 -220 0 0 {name=l99 lab=VSS}
C {devices/capa.sym} 2450 -250 0 0 {name=CW_TAP m=1 value=2f}
C {lab_pin.sym} 2450 -280 0 0 {name=l100 lab=TAP}
C {lab_pin.sym} 2450 -220 0 0 {name=l101 lab=VSS}
T {noise_amp  resistor noise amplifier, gain 100} -400 -700 0 0 0.4 0.4 {}
