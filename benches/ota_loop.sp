* ota_loop.sp    OTA unity buffer loop gain and phase margin
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/build/netlist/ota.spice
.include /work/main/build/netlist/comparator.spice
.include /work/main/build/netlist/timing_cap.spice
.temp 27

* ----------------------------------------------------------------------------
* supply, reference and bias
* ----------------------------------------------------------------------------
VDD     VDD   0     {vdd}
VREF    VREFS 0     {0.28*vdd}
RREF    VREFS VTH   1k
IREF    VDD   NR    1u
XMR     NR     NR 0  0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO     IB_OTA NR 0  0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMC     IB_CMP NR 0  0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=0.29 as=0.58 pd=2.58 ps=5.16

* ----------------------------------------------------------------------------
* buffer on the timing capacitor, loop opened between OUT and INM
* ----------------------------------------------------------------------------
RTRI    VTH   VTRI  1k
XCT     VTRI  0     timing_cap
XOTA    VDD   0     VTRI INM IB_OTA BUF ota
XCMP    VDD   0     BUF  VTH IB_CMP SLOW comparator
VPROBE  BUF   INM   DC 0 AC 0
IPROBE  0     BUF   DC 0 AC 0

.control
set num_threads=1

* Tian method, voltage then current injection
op
alter VPROBE acmag = 1
alter IPROBE acmag = 0
ac dec 20 1k 10G
alter VPROBE acmag = 0
alter IPROBE acmag = 1
ac dec 20 1k 10G
let av1 = ac1.v(BUF)
let ai2 = ac2.i(VPROBE)
let tv = av1/(1 - av1)
let ti = (1 - ai2)/ai2
let tl = (tv*ti - 1)/(tv + ti + 2)
let gain_db = vdb(tl)
let phase = 180*cph(tl)/pi

* a failed meas leaves these at -1, so nothing is printed
let ugf = -1
let phase_ugf = -1
meas ac dc_gain_db find gain_db at=1k
meas ac ugf when gain_db=0
meas ac phase_ugf find phase when gain_db=0
if ugf > 0
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo "dc_gain_db = $&dc_gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "phase_margin_deg = $&pm"
end
.endc
.end
