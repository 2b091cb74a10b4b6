v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch    five-transistor OTA, lvt pfet pair} -400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -650 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 -650 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -650 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -40 -650 0 0 {name=p4 lab=INM}
C {devices/iopin.sym} 80 -650 0 0 {name=p5 lab=IB}
C {devices/opin.sym} 200 -650 0 0 {name=p6 lab=OUT}
C {devices/ipin.sym} 320 -650 0 0 {name=p7 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {diode for IB} 40 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPT L=2 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {tail 5 x IB = 10 uA} 460 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M1 L=5 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=NM}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=TAIL}
T {lvt pair, L = 5 for the follower gain at ff, 105 C, W/L kept} 880 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=M2 L=5 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=INM}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=TAIL}
T {lvt pair, well on TAIL for headroom} 1300 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M3 L=4 W=5.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.7685 as=1.537 pd=5.88 ps=11.76 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=NM}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=NM}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {mirror, L = 4 for the follower gain} 1720 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 L=4 W=5.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.7685 as=1.537 pd=5.88 ps=11.76 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=NM}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
T {mirror, L = 4 for the follower gain} 2140 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 0 0 0 {name=CC model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l26 lab=VSS}
T {output pole, small for the follower lag} 2560 -80 0 0 0.15 0.15 {}
T {power-down} -100 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_MNPD_D lab=OUT}
C {devices/lab_pin.sym} -20 660 0 0 {name=l_MNPD_G lab=PD}
C {devices/lab_pin.sym} 20 690 0 0 {name=l_MNPD_S lab=VSS}
C {devices/lab_pin.sym} 20 660 0 0 {name=l_MNPD_B lab=VSS}
T {holds the output low while the bias is off} 40 705 0 0 0.2 0.2 {}
