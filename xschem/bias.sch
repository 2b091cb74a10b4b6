v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=VREFQ}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=IB_AMP}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=IB_CMP}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=IB_OTA}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=IB_DAC}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=IB_RING}
T {enable} -100 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPEN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VDD}
T {EN inverter} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 70 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 420 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
T {EN inverter} 440 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=VSS}
T {pulls the mirror gates off while EN is low} 840 145 0 0 0.2 0.2 {}
T {current mirrors, 1 uA a 2/4 finger} -100 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNREF L=4 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 20 530 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l16 lab=VSS}
T {diode for the 10 uA IBIAS} 40 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MNAMP L=4 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 470 0 0 {name=l17 lab=IB_AMP}
C {devices/lab_pin.sym} 380 500 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 420 530 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 0 {name=l20 lab=VSS}
T {10 uA to noise_amp} 440 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MNCMP L=4 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 0 {name=l21 lab=IB_CMP}
C {devices/lab_pin.sym} 780 500 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 820 530 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 500 0 0 {name=l24 lab=VSS}
T {5 uA to comparator} 840 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MNOTA L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l25 lab=IB_OTA}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l28 lab=VSS}
T {2 uA to ota} 1240 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MNDAC L=7.5 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l29 lab=IB_DAC}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l30 lab=IBIAS}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l32 lab=VSS}
T {1.3 uA to idac, long for matching; the search trims the ratio} 1640 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNRING L=4 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l33 lab=IB_RING}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} 20 830 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l36 lab=VSS}
T {5 uA to ring} 40 845 0 0 0.2 0.2 {}
T {VCM and VREF string, 15 uA} -100 1070 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPSTR L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l37 lab=NTOP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l38 lab=ENB}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l40 lab=VDD}
T {switch, under 0.5% of the string at ss_cold} 40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RTOP W=0.35 L=59.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l41 lab=NTOP}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l42 lab=VCM}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l43 lab=VSS}
T {59.7k, half the string less the switch} 440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RMID W=0.35 L=25.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l44 lab=VCM}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l45 lab=VREF}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l46 lab=VSS}
T {26.4k} 840 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RBOT W=0.35 L=32.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l47 lab=VREF}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l49 lab=VSS}
T {33.6k, 0.28 VDD at VREF, 24k source} 1240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CVCM model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l50 lab=VCM}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l51 lab=VSS}
T {1 pF, small for settling, VCM noise reaches both inputs alike} 1640 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CVREF model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l52 lab=VREF}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l53 lab=VSS}
T {1 pF, the 5 pF coupling of threshold adds to it} 40 1545 0 0 0.2 0.2 {}
T {VREFQ divider, 3 uA, no amplifier load} -100 1770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MPSQ L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l54 lab=NTOPQ}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l55 lab=ENB}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l57 lab=VDD}
T {switch} 40 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1900 0 0 {name=RQTOP W=0.35 L=433.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1870 0 0 {name=l58 lab=NTOPQ}
C {devices/lab_pin.sym} 400 1930 0 0 {name=l59 lab=VREFQ}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l60 lab=VSS}
T {432k} 440 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1900 0 0 {name=RQBOT W=0.35 L=167.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1870 0 0 {name=l61 lab=VREFQ}
C {devices/lab_pin.sym} 800 1930 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l63 lab=VSS}
T {168k, 0.28 VDD} 840 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1900 0 0 {name=CVREFQ model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1870 0 0 {name=l64 lab=VREFQ}
C {devices/lab_pin.sym} 1200 1930 0 0 {name=l65 lab=VSS}
T {2 pF, 0.24 us with 120k} 1240 1945 0 0 0.2 0.2 {}
T {estimated wire loads} -100 2170 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 2300 0 0 {name=CW_ENB m=1 value=2f}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l66 lab=ENB}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l67 lab=VSS}
C {devices/capa.sym} 400 2300 0 0 {name=CW_NTOP m=1 value=2f}
C {devices/lab_pin.sym} 400 2270 0 0 {name=l68 lab=NTOP}
C {devices/lab_pin.sym} 400 2330 0 0 {name=l69 lab=VSS}
C {devices/capa.sym} 800 2300 0 0 {name=CW_NTOPQ m=1 value=2f}
C {devices/lab_pin.sym} 800 2270 0 0 {name=l70 lab=NTOPQ}
C {devices/lab_pin.sym} 800 2330 0 0 {name=l71 lab=VSS}
T {power-down of the mirror lines} -100 2530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2660 0 0 {name=MPOFF1 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l_MPOFF1_S lab=VDD}
C {devices/lab_pin.sym} -20 2660 0 0 {name=l_MPOFF1_G lab=EN}
C {devices/lab_pin.sym} 20 2690 0 0 {name=l_MPOFF1_D lab=IB_AMP}
C {devices/lab_pin.sym} 20 2660 0 0 {name=l_MPOFF1_B lab=VDD}
T {pulls the block's pfet diode to VDD while EN is low} 40 2705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2660 0 0 {name=MPOFF2 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2630 0 0 {name=l_MPOFF2_S lab=VDD}
C {devices/lab_pin.sym} 380 2660 0 0 {name=l_MPOFF2_G lab=EN}
C {devices/lab_pin.sym} 420 2690 0 0 {name=l_MPOFF2_D lab=IB_CMP}
C {devices/lab_pin.sym} 420 2660 0 0 {name=l_MPOFF2_B lab=VDD}
T {same} 440 2705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2660 0 0 {name=MPOFF3 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2630 0 0 {name=l_MPOFF3_S lab=VDD}
C {devices/lab_pin.sym} 780 2660 0 0 {name=l_MPOFF3_G lab=EN}
C {devices/lab_pin.sym} 820 2690 0 0 {name=l_MPOFF3_D lab=IB_OTA}
C {devices/lab_pin.sym} 820 2660 0 0 {name=l_MPOFF3_B lab=VDD}
T {same} 840 2705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2660 0 0 {name=MPOFF4 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l_MPOFF4_S lab=VDD}
C {devices/lab_pin.sym} 1180 2660 0 0 {name=l_MPOFF4_G lab=EN}
C {devices/lab_pin.sym} 1220 2690 0 0 {name=l_MPOFF4_D lab=IB_DAC}
C {devices/lab_pin.sym} 1220 2660 0 0 {name=l_MPOFF4_B lab=VDD}
T {same} 1240 2705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2660 0 0 {name=MPOFF5 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2630 0 0 {name=l_MPOFF5_S lab=VDD}
C {devices/lab_pin.sym} 1580 2660 0 0 {name=l_MPOFF5_G lab=EN}
C {devices/lab_pin.sym} 1620 2690 0 0 {name=l_MPOFF5_D lab=IB_RING}
C {devices/lab_pin.sym} 1620 2660 0 0 {name=l_MPOFF5_B lab=VDD}
T {same} 1640 2705 0 0 0.2 0.2 {}
