v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump.sch    current-steering charge pump with preset} -400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -650 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 -650 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -160 -650 0 0 {name=p3 lab=IIN}
C {devices/ipin.sym} -40 -650 0 0 {name=p4 lab=SLOW}
C {devices/ipin.sym} 80 -650 0 0 {name=p5 lab=PRE}
C {devices/iopin.sym} 200 -650 0 0 {name=p6 lab=VREF}
C {devices/iopin.sym} 320 -650 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD L=18 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IIN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {diode for the DAC current, 2 um fingers, L=18 for matching} 40 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPU L=18 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=IIN}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=UPS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {up source, 1:1 by fingers} 460 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPR L=18 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=IIN}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=NDN}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
T {copy feeding the down mirror} 880 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MND L=18 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=NDN}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=NDN}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {down mirror diode, same area as the pfets} 1300 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNS L=18 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=DNS}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=NDN}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {down sink, 1:1 by fingers} 1720 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSU L=0.6 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=UPS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=SLOW}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=VDD}
T {up to the capacitor while SLOW low} 2140 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MSUD L=0.6 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l25 lab=UPS}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 lab=SLOWB}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l28 lab=VDD}
T {up dump while SLOW high} 2560 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=MSN L=0.6 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 -30 0 0 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l30 lab=SLOW}
C {devices/lab_pin.sym} 2960 30 0 0 {name=l31 lab=DNS}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l32 lab=VSS}
T {down from the capacitor while SLOW high} 2980 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSND L=0.6 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=SLOWB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=DNS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
T {down dump while SLOW low} 40 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MISN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 270 0 0 {name=l37 lab=SLOWB}
C {devices/lab_pin.sym} 400 300 0 0 {name=l38 lab=SLOW}
C {devices/lab_pin.sym} 440 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 440 300 0 0 {name=l40 lab=VSS}
T {SLOW complement} 460 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MISP L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 270 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l42 lab=SLOW}
C {devices/lab_pin.sym} 860 330 0 0 {name=l43 lab=SLOWB}
C {devices/lab_pin.sym} 860 300 0 0 {name=l44 lab=VDD}
T {SLOW complement} 880 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MIPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l45 lab=PREB}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l46 lab=PRE}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l48 lab=VSS}
T {PRE complement} 1300 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=MIPP L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l50 lab=PRE}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l51 lab=PREB}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l52 lab=VDD}
T {PRE complement} 1720 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MTN L=0.6 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l54 lab=PRE}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l55 lab=VREF}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l56 lab=VSS}
T {preset gate, L=0.6 for low leakage} 2140 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 300 0 0 {name=MTP L=0.6 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 270 0 0 {name=l57 lab=VREF}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l58 lab=PREB}
C {devices/lab_pin.sym} 2540 330 0 0 {name=l59 lab=OUT}
C {devices/lab_pin.sym} 2540 300 0 0 {name=l60 lab=VDD}
T {preset gate, L=0.6 for low leakage} 2560 220 0 0 0.15 0.15 {}
