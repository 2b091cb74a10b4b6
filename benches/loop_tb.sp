* loop_tb.sp    relaxation loop period at code 16
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/build/netlist/idac.spice
.include /work/main/build/netlist/charge_pump.spice
.include /work/main/build/netlist/timing_cap.spice
.include /work/main/build/netlist/ota.spice
.include /work/main/build/netlist/comparator.spice
.include /work/main/spice/relax_loop.spice
.temp 27

* ----------------------------------------------------------------------------
* supply, reference and bias sinks
* ----------------------------------------------------------------------------
VDD     VDD    0      {vdd}
VREFS   VREFS  0      {0.28*vdd}
RREF    VREFS  VREF   1k
RTH     VREFS  VTH    1k
IREF    VDD    NR     1u
XMR     NR     NR 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC     IB_CMP NR 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMO     IB_OTA NR 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMD     IB_DAC NR 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* code 16 and preset release through 1 k
* ----------------------------------------------------------------------------
VC0     C0S    0      0
VC1     C1S    0      0
VC2     C2S    0      0
VC3     C3S    0      0
VC4     C4S    0      {vdd}
RC0     C0S    CODE0  1k
RC1     C1S    CODE1  1k
RC2     C2S    CODE2  1k
RC3     C3S    CODE3  1k
RC4     C4S    CODE4  1k
VPRE    PRES   0      PWL(0 {vdd} 0.5u {vdd} 0.501u 0)
RPRE    PRES   PRE    1k

XLOOP   VDD 0 IB_CMP IB_OTA IB_DAC VREF VTH PRE CODE0 CODE1 CODE2 CODE3 CODE4 SLOW VTRI relax_loop
CLOAD   SLOW   0      10f

.control
set num_threads=1
save v(SLOW) v(VTRI) i(VDD)
tran 2n 12u 0 5n

* rising SLOW edges, the first two skipped
let edges = vector(12)*0
let count = 0
let k = 1
while k <= 12
  let trise = -1
  meas tran trise when v(SLOW)=0.9 rise=$&k
  if trise > 0
    let edges[count] = trise
    let count = count + 1
  else
    break
  end
  let k = k + 1
end
if count >= 4
  let first = edges[2]
  let last = edges[count - 1]
  let ts_us = (last - first)/(count - 3)*1e6
  echo "ts_us = $&ts_us"

  * turn levels and ramp over the last full period
  let vmax = -1
  let vmin = -1
  let t1 = -1
  let t2 = -1
  meas tran vmax max v(VTRI) from=$&first to=$&last
  meas tran vmin min v(VTRI) from=$&first to=$&last
  meas tran t1 when v(VTRI)=0.484 rise=3
  meas tran t2 when v(VTRI)=0.524 rise=3
  if vmin > 0
    let vh_mv = (vmax - vmin)*1e3
    echo "vh_mv = $&vh_mv"
  end
  if t2 > t1
    if t1 > 0
      let slope_v_per_us = 0.04/(t2 - t1)/1e6
      echo "slope_v_per_us = $&slope_v_per_us"
    end
  end
  let idd = -1
  meas tran idd avg i(VDD) from=$&first to=$&last
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
