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
* the DAC's copy is longer, as in the bias block, and gives about 1.3 uA
XMD1    IB_DAC NR 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=3.75 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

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
let edges = vector(6)
let failed = 0
let half = vdd_cs/2

* Codes 0 to 31, then code 31 once more over 12 us if its loop gave no period
let run = 0
while run < 33
  let code = run
  if run = 32
    let code = 31
  end
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8) % 2
  let b4 = floor(code/16) % 2

  * Expected period, a little short of the typical one: fixed delays plus the
  * ramp at I(code) = I0 (1 + (16 b4 + (1 + 0.5 b4) CODE[3:0])/30). The window
  * holds one expected period and two periods of up to 1.75 times it.
  let weight = 1 + (16*b4 + (1 + 0.5*b4)*(code % 16))/30
  let expect = 0.5e-6 + 1.7e-6/weight
  let stop = trelease_cs + 0.1e-6 + 4.5*expect
  if run = 32
    let stop = 12e-6
  end

  if run < 32 | periods[31] < 0
    alterparam c0 = $&b0
    alterparam c1 = $&b1
    alterparam c2 = $&b2
    alterparam c3 = $&b3
    alterparam c4 = $&b4
    reset
    tran 4n $&stop 0 4n

    * Rising edges by count alone. A meas with td once returned a crossing
    * before its own td, so edges are picked by their times afterwards.
    let rise1 = -1
    let rise2 = -1
    let rise3 = -1
    let rise4 = -1
    let rise5 = -1
    let rise6 = -1
    meas tran rise1 when v(SLOW)=$&half rise=1
    meas tran rise2 when v(SLOW)=$&half rise=2
    meas tran rise3 when v(SLOW)=$&half rise=3
    meas tran rise4 when v(SLOW)=$&half rise=4
    meas tran rise5 when v(SLOW)=$&half rise=5
    meas tran rise6 when v(SLOW)=$&half rise=6
    let edges[0] = rise1
    let edges[1] = rise2
    let edges[2] = rise3
    let edges[3] = rise4
    let edges[4] = rise5
    let edges[5] = rise6

    * The comparator can flip at the operating point or as PRE lets go, and
    * the first period starts from the preset level, so the period is timed
    * from the first edge at least one expected period after the release.
    let earliest = trelease_cs + expect
    let first = -1
    let k = 0
    while k < 5
      if first < 0 & edges[k] > earliest & edges[k + 1] > edges[k]
        let first = k
      end
      let k = k + 1
    end

    if first > -1
      let edge1 = edges[first]
      let edge2 = edges[first + 1]

      * each edge used must follow the release, with SLOW low 10 ns before it
      * and high 10 ns after
      let low1 = edge1 - 10n
      let high1 = edge1 + 10n
      let low2 = edge2 - 10n
      let high2 = edge2 + 10n
      meas tran slow_low1 find v(SLOW) at=$&low1
      meas tran slow_high1 find v(SLOW) at=$&high1
      meas tran slow_low2 find v(SLOW) at=$&low2
      meas tran slow_high2 find v(SLOW) at=$&high2
      if edge1 < trelease_cs | slow_low1 > half | slow_high1 < half | slow_low2 > half | slow_high2 < half
        echo "error: code $&code has an edge before the release or a false edge"
        let failed = 1
      else
        let periods[code] = edge2 - edge1
      end
    else
      if run = 32
        let ts_code31_us = (12e-6 - earliest)/2*1e6
        echo "code 31 gave fewer than two rising SLOW edges in 12 us, so ts_code31_us is a lower bound"
        echo "ts_code31_us = $&ts_code31_us"
      end
    end
    destroy all
  end
  let run = run + 1
end

* period of every code, for the datasheet's plot
let code = 0
while code < 32
  let period_us = periods[code]*1e6
  echo "period of code $&code: $&period_us us"
  let code = code + 1
end

* Figures, each only when its periods were measured, and none after a false edge
if failed = 0
  if periods[0] > 0
    let ts_code0_us = periods[0]*1e6
    echo "ts_code0_us = $&ts_code0_us"
  end
  if periods[31] > 0
    let ts_code31_us = periods[31]*1e6
    echo "ts_code31_us = $&ts_code31_us"
  end
  let missing = 0
  let worst = -1
  let worst_code = -1
  let code = 0
  while code < 31
    if periods[code] > 0 & periods[code + 1] > 0
      let step = abs(periods[code + 1] - periods[code])/periods[code]*100
      if step > worst
        let worst = step
        let worst_code = code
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
end
.endc
.end
