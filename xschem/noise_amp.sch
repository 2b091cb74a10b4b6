v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=IB}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=FB}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=EN}
T {bias} -100 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MPB L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VDD}
T {diode for the 10 uA of IB_AMP} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MPC L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 130 0 0 {name=l5 lab=NB}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 420 70 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 100 0 0 {name=l8 lab=VDD}
T {10 uA copy to the nfet side} 440 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MND L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=VSS}
T {nfet diode, unit of 10 uA} 840 145 0 0 0.2 0.2 {}
T {first stage, 10 uA a side} -100 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNT L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l13 lab=NT}
C {devices/lab_pin.sym} -20 500 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 20 530 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l16 lab=VSS}
T {tail 20 uA, two units} 40 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MNIN1 L=1 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 470 0 0 {name=l17 lab=N1}
C {devices/lab_pin.sym} 380 500 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 420 530 0 0 {name=l19 lab=NT}
C {devices/lab_pin.sym} 420 500 0 0 {name=l20 lab=VSS}
T {50 um2 for offset, lvt keeps the tail saturated at ss_cold} 440 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MNIN2 L=1 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 0 {name=l21 lab=ND}
C {devices/lab_pin.sym} 780 500 0 0 {name=l22 lab=INM}
C {devices/lab_pin.sym} 820 530 0 0 {name=l23 lab=NT}
C {devices/lab_pin.sym} 820 500 0 0 {name=l24 lab=VSS}
T {matched to MNIN1, own instance} 840 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MPL2 L=2 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l25 lab=ND}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l26 lab=ND}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l28 lab=VDD}
T {mirror load diode, lvt for headroom, L=2 for gain} 1240 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=MPL1 L=2 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l29 lab=N1}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l30 lab=ND}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l32 lab=VDD}
T {mirror load output} 1640 545 0 0 0.2 0.2 {}
T {second stage, 60 uA} -100 770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MPO L=2 W=60 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l33 lab=OUT}
C {devices/lab_pin.sym} -20 900 0 0 {name=l34 lab=N1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 900 0 0 {name=l36 lab=VDD}
T {six load units, no systematic offset} 40 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNO L=2 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 870 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 380 900 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 420 930 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 900 0 0 {name=l40 lab=VSS}
T {sink 60 uA, six units} 440 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l74 lab=N1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l75 lab=EN}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l77 lab=VDD}
T {power-down: holds MPO off, N1 has no other path while IB is off} 1640 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RZ W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l41 lab=N1}
C {devices/lab_pin.sym} 800 930 0 0 {name=l42 lab=NZ}
C {devices/lab_pin.sym} 780 900 0 0 {name=l43 lab=VSS}
T {1.6k above 1/gm of MPO, zero in the left half plane} 840 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l44 lab=NZ}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l45 lab=OUT}
T {0.3 pF, closed-loop bandwidth near 1 MHz} 1240 945 0 0 0.2 0.2 {}
T {noise resistors and gain} -100 1170 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RN1 W=0.35 L=74.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l46 lab=INP}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l47 lab=VCM}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l48 lab=VSS}
T {75k noise source, matched pair} 40 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=RN2 W=0.35 L=74.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l49 lab=INM}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l50 lab=TAP}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l51 lab=VSS}
T {75k, equal source resistance on both inputs} 440 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1300 0 0 {name=R1 W=0.35 L=197.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1270 0 0 {name=l52 lab=FB}
C {devices/lab_pin.sym} 800 1330 0 0 {name=l53 lab=TAP}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l54 lab=VSS}
T {R1 = 99 R2 for 40 dB, top on FB so a bench can break the loop at the pins} 840 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1300 0 0 {name=R2 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l55 lab=TAP}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l56 lab=VCM}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l57 lab=VSS}
T {2k, low noise, over 5 um long} 1240 1345 0 0 0.2 0.2 {}
