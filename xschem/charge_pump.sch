v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -650 0 0 {name=p1 lab=VDD}
C {iopin.sym} -280 -650 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -650 0 0 {name=p3 lab=IIN}
C {ipin.sym} -40 -650 0 0 {name=p4 lab=SLOW}
C {ipin.sym} 80 -650 0 0 {name=p5 lab=PRE}
C {iopin.sym} 200 -650 0 0 {name=p6 lab=VREF}
C {iopin.sym} 320 -650 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=IIN}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IIN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPU L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=UP}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IIN}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPR L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=NDN}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=IIN}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MND L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=NDN}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=NDN}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNS L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=DN}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=NDN}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MISN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=SLOWB}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=SLOW}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MISP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2420 30 0 0 {name=l26 lab=SLOWB}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=SLOW}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MSU L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=UP}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=OUT}
C {lab_pin.sym} 2780 0 0 0 {name=l31 lab=SLOW}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MSUD L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=UP}
C {lab_pin.sym} 20 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=SLOWB}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MSN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 420 330 0 0 {name=l38 lab=DN}
C {lab_pin.sym} 380 300 0 0 {name=l39 lab=SLOW}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MSND L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 330 0 0 {name=l42 lab=DN}
C {lab_pin.sym} 780 300 0 0 {name=l43 lab=SLOWB}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MIPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=PREB}
C {lab_pin.sym} 1220 330 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=PRE}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MIPP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1620 330 0 0 {name=l50 lab=PREB}
C {lab_pin.sym} 1580 300 0 0 {name=l51 lab=PRE}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MTN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=OUT}
C {lab_pin.sym} 2020 330 0 0 {name=l54 lab=VREF}
C {lab_pin.sym} 1980 300 0 0 {name=l55 lab=PRE}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MTP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=VREF}
C {lab_pin.sym} 2420 330 0 0 {name=l58 lab=OUT}
C {lab_pin.sym} 2380 300 0 0 {name=l59 lab=PREB}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=VDD}
C {devices/capa.sym} 2800 300 0 0 {name=CW_UP m=1 value=2f}
C {lab_pin.sym} 2800 270 0 0 {name=l61 lab=UP}
C {lab_pin.sym} 2800 330 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 0 600 0 0 {name=CW_DN m=1 value=2f}
C {lab_pin.sym} 0 570 0 0 {name=l63 lab=DN}
C {lab_pin.sym} 0 630 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 400 600 0 0 {name=CW_NDN m=1 value=2f}
C {lab_pin.sym} 400 570 0 0 {name=l65 lab=NDN}
C {lab_pin.sym} 400 630 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 800 600 0 0 {name=CW_SLOWB m=1 value=2f}
C {lab_pin.sym} 800 570 0 0 {name=l67 lab=SLOWB}
C {lab_pin.sym} 800 630 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 1200 600 0 0 {name=CW_PREB m=1 value=2f}
C {lab_pin.sym} 1200 570 0 0 {name=l69 lab=PREB}
C {lab_pin.sym} 1200 630 0 0 {name=l70 lab=VSS}
T {charge_pump.sch    steered up and down current pump} -400 -800 0 0 0.4 0.4 {}
T {diode for the DAC current} 40 -80 0 0 0.15 0.15 {}
T {up source, 1:1} 440 -80 0 0 0.15 0.15 {}
T {copy for the down mirror} 840 -80 0 0 0.15 0.15 {}
T {diode for the down mirror} 1240 -80 0 0 0.15 0.15 {}
T {down sink, 1:1} 1640 -80 0 0 0.15 0.15 {}
T {SLOW complement} 2040 -80 0 0 0.15 0.15 {}
T {up to OUT while SLOW low} 2840 -80 0 0 0.15 0.15 {}
T {up dumped while SLOW high} 40 220 0 0 0.15 0.15 {}
T {down from OUT while SLOW high} 440 220 0 0 0.15 0.15 {}
T {down fed from VDD while SLOW low} 840 220 0 0 0.15 0.15 {}
T {PRE complement} 1240 220 0 0 0.15 0.15 {}
T {preset gate, low resistance} 2040 220 0 0 0.15 0.15 {}
