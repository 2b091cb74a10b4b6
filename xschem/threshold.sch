v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=VREFQ}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=CAL}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=VTH}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=VTHC}
T {4 MHz low-pass and 100 kHz high-pass} -100 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RLP W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 130 0 0 {name=l2 lab=NLP}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=VSS}
T {40k with CLP gives 4 MHz} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CLP model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l4 lab=NLP}
C {devices/lab_pin.sym} 400 130 0 0 {name=l5 lab=VSS}
T {1 pF} 440 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CCPL model=cap_mim_m3_1 W=49.85 L=49.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 0 {name=l6 lab=VTH}
C {devices/lab_pin.sym} 800 130 0 0 {name=l7 lab=NLP}
T {5 pF, bottom plate on the driven side} 840 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=RHP W=0.35 L=300.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l8 lab=VTH}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l9 lab=VREF}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=VSS}
T {300k to VREF, 106 kHz with CCPL} 1240 145 0 0 0.2 0.2 {}
T {calibration switches} -100 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPCI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 530 0 0 {name=l11 lab=CALB}
C {devices/lab_pin.sym} -20 500 0 0 {name=l12 lab=CAL}
C {devices/lab_pin.sym} 20 470 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 20 500 0 0 {name=l14 lab=VDD}
T {CAL inverter} 40 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MNCI L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 470 0 0 {name=l15 lab=CALB}
C {devices/lab_pin.sym} 380 500 0 0 {name=l16 lab=CAL}
C {devices/lab_pin.sym} 420 530 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 0 {name=l18 lab=VSS}
T {CAL inverter} 440 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MNSH L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 0 {name=l19 lab=VTH}
C {devices/lab_pin.sym} 780 500 0 0 {name=l20 lab=CAL}
C {devices/lab_pin.sym} 820 530 0 0 {name=l21 lab=VREF}
C {devices/lab_pin.sym} 820 500 0 0 {name=l22 lab=VSS}
T {short VTH to VREF, nfet carries 0.5 V} 840 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MPSH L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l23 lab=VTH}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l24 lab=CALB}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l25 lab=VREF}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l26 lab=VDD}
T {lvt pfet half, conducts when VTH is kicked up at start} 1240 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MNRUN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l27 lab=VTHC}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l28 lab=CALB}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l29 lab=VTH}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l30 lab=VSS}
T {VTHC from VTH while running} 1640 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPRUN L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 830 0 0 {name=l31 lab=VTHC}
C {devices/lab_pin.sym} -20 800 0 0 {name=l32 lab=CAL}
C {devices/lab_pin.sym} 20 770 0 0 {name=l33 lab=VTH}
C {devices/lab_pin.sym} 20 800 0 0 {name=l34 lab=VDD}
T {lvt pfet half} 40 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNQ L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 0 {name=l35 lab=VTHC}
C {devices/lab_pin.sym} 380 800 0 0 {name=l36 lab=CAL}
C {devices/lab_pin.sym} 420 830 0 0 {name=l37 lab=VREFQ}
C {devices/lab_pin.sym} 420 800 0 0 {name=l38 lab=VSS}
T {VTHC from VREFQ during CAL} 440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MPQ L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 830 0 0 {name=l39 lab=VTHC}
C {devices/lab_pin.sym} 780 800 0 0 {name=l40 lab=CALB}
C {devices/lab_pin.sym} 820 770 0 0 {name=l41 lab=VREFQ}
C {devices/lab_pin.sym} 820 800 0 0 {name=l42 lab=VDD}
T {lvt pfet half} 840 845 0 0 0.2 0.2 {}
T {estimated wire loads} -100 1070 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1200 0 0 {name=CW_NLP m=1 value=2f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l43 lab=NLP}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l44 lab=VSS}
C {devices/capa.sym} 400 1200 0 0 {name=CW_CALB m=1 value=2f}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l45 lab=CALB}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l46 lab=VSS}
