* =============================================================================
* trim.sp    relaxation loop period over the 32 DAC codes
* =============================================================================
.include $ROOT/spice/relax_loop.spice

.param c0=0 c1=0 c2=0 c3=0 c4=0
.param trelease=0.2u
.csparam vdd_cs = {vdd}
.csparam trelease_cs = {trelease}

* -----------------------------------------------------------------------------
* Supply, reference dividers and bias sinks
* -----------------------------------------------------------------------------
VDD     VDD    0      {vdd}
RREF1   VDD    VREF   130k
RREF2   VREF   0      50k
CREF    VREF   0      10p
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
XMD1    IB_DAC NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Code and preset, each through 1 k
* -----------------------------------------------------------------------------
VC0     C0S    0      {c0*vdd}
VC1     C1S    0      {c1*vdd}
VC2     C2S    0      {c2*vdd}
VC3     C3S    0      {c3*vdd}
VC4     C4S    0      {c4*vdd}
RC0     C0S    CODE0  1k
RC1     C1S    CODE1  1k
RC2     C2S    CODE2  1k
RC3     C3S    CODE3  1k
RC4     C4S    CODE4  1k
VPRE    PRES   0      PWL(0 {vdd} {trelease} {vdd} {trelease + 2n} 0)
RPRE    PRES   PRE    1k

XLOOP   VDD 0 IB_CMP IB_OTA IB_DAC VREF VTH PRE 0 CODE0 CODE1 CODE2 CODE3 CODE4 SLOW VTRI relax_loop
CLOAD   SLOW   0      10f

.control
save v(SLOW)
let periods = vector(32)*0 - 1
let code = 0
while code < 32
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8) % 2
  let b4 = floor(code/16) % 2
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam c4 = $&b4

  * Window from the expected period. A first edge that comes just before the
  * release guard is ignored, and the two counted edges then end near 2.7
  * periods at the slow corners, so the window holds 3.2 of them.
  let weight = 1 + 0.04*(16*b4 + (1 + 0.5*b4)*(code % 16))
  let expect = 3.3e-6/weight
  let stop = trelease_cs + 0.1e-6 + 3.2*expect
  reset
  tran 4n $&stop 0 4n

  * first two rising SLOW edges after the preset, interpolated at half supply.
  * The comparator can flip at the operating point or as PRE lets go, so edges
  * earlier than a part of the first ramp after the release are ignored.
  let half = vdd_cs/2
  let release = trelease_cs + 0.15*expect
  let edge1 = -1
  let edge2 = -1
  meas tran edge1 when v(SLOW)=$&half rise=1 td=$&release
  meas tran edge2 when v(SLOW)=$&half rise=2 td=$&release
  if edge2 > edge1
    if edge1 > 0
      let periods[code] = edge2 - edge1
    end
  end
  destroy all
  let code = code + 1
end

* period of every code, for the datasheet's plot
let code = 0
while code < 32
  let period_us = periods[code]*1e6
  echo "period of code $&code: $&period_us us"
  let code = code + 1
end

* figures, each only when its periods were measured
if periods[0] > 0
  let ts_code0_us = periods[0]*1e6
  echo "ts_code0_us = $&ts_code0_us"
end
if periods[31] > 0
  let ts_code31_us = periods[31]*1e6
  echo "ts_code31_us = $&ts_code31_us"
end

* A loop that stops at code 31 gives no period in its window. It runs again
* for 12 us there, and with fewer than two rising edges in that span its
* period is longer than half of it, which is printed as a lower bound.
if periods[31] < 0
  alterparam c0 = 1
  alterparam c1 = 1
  alterparam c2 = 1
  alterparam c3 = 1
  alterparam c4 = 1
  reset
  tran 4n 12u 0 4n
  let half = vdd_cs/2
  let release = trelease_cs + 0.15*3.3e-6/2.54
  let edge1 = -1
  let edge2 = -1
  meas tran edge1 when v(SLOW)=$&half rise=1 td=$&release
  meas tran edge2 when v(SLOW)=$&half rise=2 td=$&release
  if edge2 > edge1
    if edge1 > 0
      let ts_code31_us = (edge2 - edge1)*1e6
    end
  else
    let ts_code31_us = (12e-6 - release)/2*1e6
    echo "code 31 gave fewer than two rising SLOW edges in 12 us, so ts_code31_us is a lower bound"
  end
  echo "ts_code31_us = $&ts_code31_us"
end
let missing = 0
let worst = -1
let worst_code = -1
let code = 0
while code < 31
  if periods[code] > 0
    if periods[code + 1] > 0
      let step = abs(periods[code + 1] - periods[code])/periods[code]*100
      if step > worst
        let worst = step
        let worst_code = code
      end
    else
      let missing = missing + 1
    end
  else
    let missing = missing + 1
  end
  let code = code + 1
end
if missing = 0
  echo "max_step_pct = $&worst"
  echo "worst_step_code = $&worst_code"
end
.endc
.end
