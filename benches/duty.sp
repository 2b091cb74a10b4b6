* duty  sampled duty of the tff output over a uniform phase sweep
* =============================================================================
* duty.sp    ring, tff and sampler sampled duty bench
* =============================================================================

.param vdd=1.8
.param slow_delay=10u
.param slow_period=40n

* -----------------------------------------------------------------------------
* Supply and the 5 uA ring bias, sunk by an nfet mirror
* -----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
IREF     vdd      nref     5u
XMREF    nref     nref  0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRING   ib       nref  0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Reset, enable and slow clock, each through 1 k
* -----------------------------------------------------------------------------
VRST     rst_src  0        pwl(0 {vdd} 10n {vdd} 11n 0)
RRST     rst_src  rst      1k
VEN      en_src   0        pwl(0 0 20n 0 21n {vdd})
REN      en_src   en       1k
VSLOW    slow_src 0        pulse(0 {vdd} {slow_delay} 1n 1n {slow_period/2-1n} {slow_period})
RSLOW    slow_src slow     1k

* -----------------------------------------------------------------------------
* Ring, tff and sampler
* -----------------------------------------------------------------------------
XRING    vdd 0 ib en fast 0         ring
XTFF     vdd 0 fast rst q qb        tff
XSAMP    vdd 0 q qb slow bit        sampler
CBIT     bit      0        5f

.control
set num_threads=1
set numdgt=12
save v(slow) v(q) v(bit) v(en)

* -----------------------------------------------------------------------------
* Ring alone: tff period and the time of a late Q rise
* -----------------------------------------------------------------------------
tran 20p 560n 0 50p
let vh = 0.5*v(en)[length(v(en))-1]
let q3 = -1
let q9 = -1
meas tran q3 when v(q)=$&vh rise=3
meas tran q9 when v(q)=$&vh rise=9
if q9 <= q3
  echo "duty: the ring did not run"
  quit 1
end
let period = (q9 - q3)/6
let tf_ns = period/2*1e9
echo "tf_ns = $&tf_ns"

* The slow clock crosses vdd/2 half its 1 ns edge after the source delay. Each
* sweep starts two tff periods after the last measured Q rise, where the ring
* runs exactly as in the first run until the slow clock first switches.
let t_start = q9 + 2*period - 0.5n

* -----------------------------------------------------------------------------
* Sweeps: coarse over one tff period, then fine across each transition
* -----------------------------------------------------------------------------
let coarse = 40
let fine = 50

* sweep 0 is coarse, 1 crosses the rising data edge, 2 the falling one
let sweep = 0
let lo_r = 0
let hi_r = 0
let lo_f = 0
let hi_f = 0
let ok = 1
while sweep < 3
  if sweep = 0
    let n = coarse
    let step = 1/coarse
    let first = 0.5*step - 0.25
  end
  if sweep = 1
    let n = fine
    let step = (hi_r - lo_r)/(fine - 6)
    let first = lo_r - 3*step
  end
  if sweep = 2
    let n = fine
    let step = (hi_f - lo_f)/(fine - 6)
    let first = lo_f - 3*step
  end
  if first < -0.25
    let first = first + 1
  end
  let delay = t_start + first*period
  let per = period*(1 + step)
  let stop = delay + (n + 1)*per

* vectors belong to a plot, so the state crosses each new run as variables
  set keep_sweep = $&sweep
  set keep_n = $&n
  set keep_ok = $&ok
  set keep_vh = $&vh
  set keep_period = $&period
  set keep_start = $&t_start
  set keep_lo_r = $&lo_r
  set keep_hi_r = $&hi_r
  set keep_lo_f = $&lo_f
  set keep_hi_f = $&hi_f
  alterparam slow_delay = $&delay
  alterparam slow_period = $&per
  reset
  tran 20p $&stop 0 50p
  let sweep = $keep_sweep
  let n = $keep_n
  let ok = $keep_ok
  let vh = $keep_vh
  let period = $keep_period
  let t_start = $keep_start
  let lo_r = $keep_lo_r
  let hi_r = $keep_hi_r
  let lo_f = $keep_lo_f
  let hi_f = $keep_hi_f
  let coarse = 40
  let fine = 50
  let phase = vector(coarse)*0
  let level = vector(coarse)*0

* phase of each sample against the latest Q rise, in [-0.25, 0.75)
  let lo = -1
  let hi = 2
  let i = 0
  while i < n
    let j = i + 1
    let ts = -1
    let qr = -1
    let b = -9
    meas tran ts when v(slow)=$&vh rise=$&j
    let from = ts - 0.75*period
    let to = ts + 0.25*period
    meas tran qr when v(q)=$&vh rise=last from=$&from to=$&to
    meas tran b find v(bit) when v(slow)=$&vh fall=$&j
    if ts < 0 | qr < 0 | b < -1
      let ok = 0
    end
    let p = (ts - qr)/period
    if sweep = 0
      let phase[i] = p
      let level[i] = b
    end
    if sweep = 1
      if b < vh & p > lo
        let lo = p
      end
      if b > vh & p < hi
        let hi = p
      end
    end
    if sweep = 2
      if b > vh & p > lo
        let lo = p
      end
      if b < vh & p < hi & p > 0.25
        let hi = p
      end
    end
    let i = i + 1
  end

* coarse brackets of both transitions
  if sweep = 0
    let lo_r = -1
    let hi_r = 2
    let lo_f = -1
    let hi_f = 2
    let i = 0
    while i < coarse
      let p = phase[i]
      if level[i] < vh & p < 0.25 & p > lo_r
        let lo_r = p
      end
      if level[i] > vh & p < hi_r
        let hi_r = p
      end
      if level[i] > vh & p > lo_f
        let lo_f = p
      end
      if level[i] < vh & p > 0.25 & p < hi_f
        let hi_f = p
      end
      let i = i + 1
    end

* every sample between the brackets must be high, every other low
    let i = 0
    while i < coarse
      let p = phase[i]
      let inside = (p >= hi_r) & (p <= lo_f)
      if inside & level[i] < vh
        let ok = 0
      end
      if inside < 1 & level[i] > vh
        let ok = 0
      end
      let i = i + 1
    end
    if lo_r < -0.5 | hi_r > 1.5 | lo_f < -0.5 | hi_f > 1.5
      let ok = 0
    end
  end
  if sweep = 1
    let lo_r = lo
    let hi_r = hi
  end
  if sweep = 2
    let lo_f = lo
    let hi_f = hi
  end
  if ok < 1
    echo "duty: sweep $&sweep found no clean transition"
    quit 1
  end
  let sweep = sweep + 1
end

* -----------------------------------------------------------------------------
* Sampled duty: the phase span that samples high
* -----------------------------------------------------------------------------
if lo_r < hi_r & lo_f < hi_f & hi_r < lo_f
  let duty = 0.5*(lo_f + hi_f) - 0.5*(lo_r + hi_r)
  let duty_err_pct = (duty - 0.5)*100
  let duty_resolution_pct = 0.5*((hi_r - lo_r) + (hi_f - lo_f))*100
  let aperture_rise_ps = 0.5*(lo_r + hi_r)*period*1e12
  echo "duty_err_pct = $&duty_err_pct"
  echo "duty_resolution_pct = $&duty_resolution_pct"
  echo "aperture_rise_ps = $&aperture_rise_ps"
end
.endc
.end
