* cal_period.sp    Edern loop period at codes 0 and 31 in calibration mode
* =============================================================================
* cal_period.sp    search range ends on edern_core, calibration mode
* =============================================================================
.include $ROOT/spice/relax_loop.spice
.include $ROOT/spice/edern_core.spice

.param c0=0 c1=0 c2=0 c3=0 c4=0
.param trelease=0.3u
.csparam vdd_cs = {vdd}
.csparam trelease_cs = {trelease}

* -----------------------------------------------------------------------------
* Supply, bias current and controls
* -----------------------------------------------------------------------------
VDD     vdd     0        {vdd}
IBIAS   vdd     ibias    10u
RIBIAS  vdd     ibias    10meg

* BIAS_EN and CAL high and RING_EN low, as during the search
VBEN    ben_s   0        {vdd}
RBEN    ben_s   ben      1k
VCAL    cal_s   0        {vdd}
RCAL    cal_s   cal      1k
VRING   ring_s  0        0
RRING   ring_s  ring     1k
VPRE    pre_s   0        PWL(0 {vdd} {trelease} {vdd} {trelease + 2n} 0)
RPRE    pre_s   pre      1k

VC0     c0_s    0        {c0*vdd}
VC1     c1_s    0        {c1*vdd}
VC2     c2_s    0        {c2*vdd}
VC3     c3_s    0        {c3*vdd}
VC4     c4_s    0        {c4*vdd}
RC0     c0_s    c0       1k
RC1     c1_s    c1       1k
RC2     c2_s    c2       1k
RC3     c3_s    c3       1k
RC4     c4_s    c4       1k

XCORE   vdd 0 ibias ben pre cal ring c4 c3 c2 c1 c0 slow sample  edern_core
CSLOW   slow    0        10f
CSAMP   sample  0        10f

.control
save v(xcore.slow_int) v(xcore.vtri)
let half = vdd_cs/2
let periods = vector(2)*0 - 1
let edges = vector(6)
let failed = 0

* Code 0 then code 31. Each window holds the release and five periods of the
* slowest corner's range end.
let run = 0
while run < 2
  let code = 31*run
  let level = run
  let stop = trelease_cs + 18u - 9u*run
  alterparam c0 = $&level
  alterparam c1 = $&level
  alterparam c2 = $&level
  alterparam c3 = $&level
  alterparam c4 = $&level
  reset
  tran 4n $&stop 0 4n

  * Rising edges by count, picked by their times afterwards
  let rise1 = -1
  let rise2 = -1
  let rise3 = -1
  let rise4 = -1
  let rise5 = -1
  let rise6 = -1
  meas tran rise1 when v(xcore.slow_int)=$&half rise=1
  meas tran rise2 when v(xcore.slow_int)=$&half rise=2
  meas tran rise3 when v(xcore.slow_int)=$&half rise=3
  meas tran rise4 when v(xcore.slow_int)=$&half rise=4
  meas tran rise5 when v(xcore.slow_int)=$&half rise=5
  meas tran rise6 when v(xcore.slow_int)=$&half rise=6
  let edges[0] = rise1
  let edges[1] = rise2
  let edges[2] = rise3
  let edges[3] = rise4
  let edges[4] = rise5
  let edges[5] = rise6

  * The first period after the release starts from the preset level, and the
  * search discards it too, so the period runs from the second edge after the
  * release to the third.
  let after = 0
  let edge1 = -1
  let edge2 = -1
  let k = 0
  while k < 6
    if edges[k] > trelease_cs
      let after = after + 1
      if after = 2
        let edge1 = edges[k]
      end
      if after = 3
        let edge2 = edges[k]
      end
    end
    let k = k + 1
  end

  if edge2 > edge1 & edge1 > 0
    * SLOW low 10 ns before each edge and high 10 ns after
    let low1 = edge1 - 10n
    let high1 = edge1 + 10n
    let low2 = edge2 - 10n
    let high2 = edge2 + 10n
    meas tran slow_low1 find v(xcore.slow_int) at=$&low1
    meas tran slow_high1 find v(xcore.slow_int) at=$&high1
    meas tran slow_low2 find v(xcore.slow_int) at=$&low2
    meas tran slow_high2 find v(xcore.slow_int) at=$&high2
    if slow_low1 > half | slow_high1 < half | slow_low2 > half | slow_high2 < half
      echo "error: code $&code has a false SLOW edge"
      let failed = 1
    else
      let periods[run] = edge2 - edge1
      if run = 0
        * SLOW rises at the top turn, so the bottom turn splits the period into
        * its falling and rising ramps
        meas tran vtri_top max v(xcore.vtri) from=$&edge1 to=$&edge2
        meas tran vtri_bottom min v(xcore.vtri) from=$&edge1 to=$&edge2
        meas tran bottom_at min_at v(xcore.vtri) from=$&edge1 to=$&edge2
        let swing_code0_mv = (vtri_top - vtri_bottom)*1e3
        let up_code0_us = (edge2 - bottom_at)*1e6
        echo "swing_code0_mv = $&swing_code0_mv"
        echo "up_code0_us = $&up_code0_us"
      end
    end
  else
    echo "error: code $&code gave fewer than three rising SLOW edges after the release"
    let failed = 1
  end
  destroy all
  let run = run + 1
end

if failed = 0
  let ts_code0_us = periods[0]*1e6
  let ts_code31_us = periods[1]*1e6
  echo "ts_code0_us = $&ts_code0_us"
  echo "ts_code31_us = $&ts_code31_us"
end
.endc
.end
