v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -650 0 0 {name=p1 lab=VDD}
C {iopin.sym} -280 -650 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -650 0 0 {name=p3 lab=INP}
C {ipin.sym} -40 -650 0 0 {name=p4 lab=INM}
C {iopin.sym} 80 -650 0 0 {name=p5 lab=IB}
C {opin.sym} 200 -650 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPT L=1 W=5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M1 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=NM}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M2 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=INM}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=NM}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=NM}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M4 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=NM}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CC model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 2400 30 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 2800 0 0 0 {name=CW_TAIL m=1 value=2f}
C {lab_pin.sym} 2800 -30 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 2800 30 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 0 300 0 0 {name=CW_NM m=1 value=2f}
C {lab_pin.sym} 0 270 0 0 {name=l29 lab=NM}
C {lab_pin.sym} 0 330 0 0 {name=l30 lab=VSS}
T {ota.sch    five-transistor OTA, lvt pfet pair} -400 -800 0 0 0.4 0.4 {}
T {diode for the 2 uA reference} 40 -80 0 0 0.15 0.15 {}
T {tail mirror, 5 x IB} 440 -80 0 0 0.15 0.15 {}
T {lvt pair, headroom at 0.7 V input} 840 -80 0 0 0.15 0.15 {}
T {mirror load, short for a far pole} 1640 -80 0 0 0.15 0.15 {}
T {sets the unity gain frequency} 2440 -80 0 0 0.15 0.15 {}
