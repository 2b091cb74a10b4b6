v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timing_cap.sch    4.1 pF MiM timing capacitor} -400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -650 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -280 -650 0 0 {name=p2 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=BOT}
T {one plate keeps the perimeter share, and so the corner spread, low} 40 -100 0 0 0.15 0.15 {}
T {45 um square, 4.1 pF, with the drawn loop's parasitics centres T(0) at ff, -40 C and T(31) at ss, 105 C between the search bounds} 40 -80 0 0 0.15 0.15 {}
