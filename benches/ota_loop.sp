* =============================================================================
* ota_loop.sp    OTA buffer loop gain with its comparator load
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, threshold divider and bias sinks
* -----------------------------------------------------------------------------
VDD     VDD    0      {vdd}
RTH1    VDD    VTH    130k
RTH2    VTH    0      50k
CTH     VTH    0      10p

* 1 uA units of the bias block's nfet mirror
IREF    VDD    NR     1u
XMR     NR     NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1    IB_CMP NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2    IB_CMP NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3    IB_CMP NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4    IB_CMP NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5    IB_CMP NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO1    IB_OTA NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2    IB_OTA NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Buffer on the timing capacitor, loop broken between OUT and INM
* -----------------------------------------------------------------------------
RTRI    VTH    VTRI   36k
XCT     VTRI   0      timing_cap
XOTA    VDD    0      VTRI INM IB_OTA BUF 0 ota
XCMP    VDD    0      BUF  VTH IB_CMP SLOW 0 comparator
CW_BUF  BUF    0      3f
CLOAD   SLOW   0      10f
VPROBE  BUF    INM    DC 0 AC 0
IPROBE  0      BUF    DC 0 AC 0

.control
op
let ota_tail_vsd_v = v(VDD) - v(xota.tail)
let cmp_tail_vsd_v = v(VDD) - v(xcmp.tail)
echo "ota_tail_vsd_v = $&ota_tail_vsd_v"
echo "cmp_tail_vsd_v = $&cmp_tail_vsd_v"

* Tian's double injection, voltage then current
alter VPROBE acmag = 1
alter IPROBE acmag = 0
ac dec 20 1k 10G
alter VPROBE acmag = 0
alter IPROBE acmag = 1
ac dec 20 1k 10G
let av = ac1.v(BUF)
let ai = ac2.i(VPROBE)
let tv = av/(1 - av)
let ti = (1 - ai)/ai
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain_db = vdb(loop)
let phase = 180*cph(loop)/pi

meas ac dc_gain_db find gain_db at=1k
meas ac ugf when gain_db=0
meas ac phase_ugf find phase when gain_db=0
let pm = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&pm"
.endc
.end
