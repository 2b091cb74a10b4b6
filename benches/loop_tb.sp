* =============================================================================
* loop_tb.sp    relaxation loop period, swing and slope at code 16
* =============================================================================
.include $ROOT/spice/relax_loop.spice

* -----------------------------------------------------------------------------
* Supply, references and bias sinks
* -----------------------------------------------------------------------------
VDD     VDD    0      {vdd}
VREFS   VREFS  0      {0.28*vdd}
RREF    VREFS  VREF   36k
RTH     VREFS  VTH    36k
CREF    VREF   0      10p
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
* the DAC's copy is longer, as in the bias block, and gives about 1.3 uA
XMD1    IB_DAC NR 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=3.75 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* -----------------------------------------------------------------------------
* Code 16 and preset release, each through 1 k
* -----------------------------------------------------------------------------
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
VPRE    PRES   0      PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
RPRE    PRES   PRE    1k

* supply value for the control section
.csparam vdd_cs = {vdd}

XLOOP   VDD 0 IB_CMP IB_OTA IB_DAC VREF VTH PRE 0 CODE0 CODE1 CODE2 CODE3 CODE4 SLOW VTRI relax_loop
CLOAD   SLOW   0      10f

.control
save v(SLOW) v(VTRI) v(VTH) i(VDD)
tran 2n 12u 0 5n

* rising SLOW edges from the samples, interpolated at half supply
let tt = time
let vs = v(SLOW)
let half = vdd_cs/2
let edges = vector(16)*0
let count = 0
let npts = length(tt)
let i = 1
while i < npts
  if vs[i] > half
    if vs[i - 1] <= half
      if count < 16
        let edges[count] = tt[i - 1] + (half - vs[i - 1])*(tt[i] - tt[i - 1])/(vs[i] - vs[i - 1])
        let count = count + 1
      end
    end
  end
  let i = i + 1
end

if count >= 3
  let first = edges[1]
  let last = edges[count - 1]
  let ts_us = (last - first)/(count - 2)*1e6
  echo "ts_us = $&ts_us"

  * turn levels of the triangle, overshoot included
  let vmax = -1
  let vmin = -1
  meas tran vmax max v(VTRI) from=$&first to=$&last
  meas tran vmin min v(VTRI) from=$&first to=$&last
  if vmin > 0
    let swing_mv = (vmax - vmin)*1e3
    let vmid_v = (vmax + vmin)/2
    echo "swing_mv = $&swing_mv"
    echo "vmid_v = $&vmid_v"
  end

  * rising slope over the middle half of the swing, after the second edge
  let vlo = vmin + (vmax - vmin)/4
  let vhi = vmax - (vmax - vmin)/4
  let vt = v(VTRI)
  let t1 = -1
  let t2 = -1
  let i = 1
  while i < npts
    if tt[i] > first
      if t1 < 0
        if vt[i] > vlo
          if vt[i - 1] <= vlo
            let t1 = tt[i - 1] + (vlo - vt[i - 1])*(tt[i] - tt[i - 1])/(vt[i] - vt[i - 1])
          end
        end
      else
        if vt[i] > vhi
          if vt[i - 1] <= vhi
            let t2 = tt[i - 1] + (vhi - vt[i - 1])*(tt[i] - tt[i - 1])/(vt[i] - vt[i - 1])
            break
          end
        end
      end
    end
    let i = i + 1
  end
  if t2 > t1
    if t1 > 0
      let slope_v_per_us = (vhi - vlo)/(t2 - t1)/1e6
      echo "slope_v_per_us = $&slope_v_per_us"
    end
  end

  let idd = 1
  meas tran idd avg i(VDD) from=$&first to=$&last
  if idd < 0
    let idd_ua = -idd*1e6
    echo "idd_ua = $&idd_ua"
  end
end
.endc
.end
