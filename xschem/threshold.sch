v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=CAL}
C {opin.sym} -400 -400 0 0 {name=p6 lab=VTH}
T {4 MHz low-pass} -100 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=RLP W=0.35 L=42.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=NLP}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=VSS}
T {40k, light load on the amplifier} 30 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=CLP model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l4 lab=NLP}
C {lab_pin.sym} 0 -220 0 0 {name=l5 lab=VSS}
T {1 pF} 30 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 -250 0 0 {name=CW_NLP m=1 value=2f}
C {lab_pin.sym} 150 -280 0 0 {name=l6 lab=NLP}
C {lab_pin.sym} 150 -220 0 0 {name=l7 lab=VSS}
T {100 kHz high-pass onto VREF} 300 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -500 0 0 {name=CCPL model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -530 0 0 {name=l8 lab=NLP}
C {lab_pin.sym} 400 -470 0 0 {name=l9 lab=VTH}
T {5 pF coupling} 430 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -250 0 0 {name=RHP W=0.35 L=322 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -280 0 0 {name=l10 lab=VTH}
C {lab_pin.sym} 400 -220 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 380 -250 0 0 {name=l12 lab=VSS}
T {300k} 430 -210 0 0 0.2 0.2 {}
T {calibration short} 700 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=MPCI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -530 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 820 -470 0 0 {name=l14 lab=CALB}
C {lab_pin.sym} 780 -500 0 0 {name=l15 lab=CAL}
C {lab_pin.sym} 820 -500 0 0 {name=l16 lab=VDD}
T {minimum inverter} 840 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MNCI L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -280 0 0 {name=l17 lab=CALB}
C {lab_pin.sym} 820 -220 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 780 -250 0 0 {name=l19 lab=CAL}
C {lab_pin.sym} 820 -250 0 0 {name=l20 lab=VSS}
T {minimum inverter} 840 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 650 -250 0 0 {name=CW_CALB m=1 value=2f}
C {lab_pin.sym} 650 -280 0 0 {name=l21 lab=CALB}
C {lab_pin.sym} 650 -220 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MNTG L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -530 0 0 {name=l23 lab=VTH}
C {lab_pin.sym} 1120 -470 0 0 {name=l24 lab=VREF}
C {lab_pin.sym} 1080 -500 0 0 {name=l25 lab=CAL}
C {lab_pin.sym} 1120 -500 0 0 {name=l26 lab=VSS}
T {strong near 0.5 V} 1140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=MPTG L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -280 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 1120 -220 0 0 {name=l28 lab=VTH}
C {lab_pin.sym} 1080 -250 0 0 {name=l29 lab=CALB}
C {lab_pin.sym} 1120 -250 0 0 {name=l30 lab=VDD}
T {helps at high VREF} 1140 -210 0 0 0.2 0.2 {}
T {threshold  noise filter and coupling onto VREF} -400 -700 0 0 0.4 0.4 {}
