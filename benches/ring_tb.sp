* ring_tb  ring start, period, still output, tff duty and current
* =============================================================================
* ring_tb.sp    ring oscillator and toggle flip-flop bench
* =============================================================================

.param vdd=1.8

* -----------------------------------------------------------------------------
* Supply, with the ring's current read in series
* -----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
VIRING   vdd      vdd_ring 0

* -----------------------------------------------------------------------------
* 5 uA sunk from IB by an nfet mirror, as in the bias block
* -----------------------------------------------------------------------------
IREF     vdd      nref     5u
XMREF    nref     nref  0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRING   ib       nref  0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Reset pulse, enable at 300 ns and slow clock, each through 1 k
* -----------------------------------------------------------------------------
VRST     rst_src  0        pwl(0 {vdd} 50n {vdd} 51n 0)
RRST     rst_src  rst      1k
VEN      en_src   0        pwl(0 0 300n 0 301n {vdd})
REN      en_src   en       1k
VSLOW    slow_src 0        pulse(0 {vdd} 700n 1n 1n 999n 2u)
RSLOW    slow_src slow     1k

* -----------------------------------------------------------------------------
* Ring, tff and sampler
* -----------------------------------------------------------------------------
XRING    vdd_ring 0 ib en fast 0    ring
XTFF     vdd 0 fast rst q qb        tff
XSAMP    vdd 0 q qb slow bit        sampler
CBIT     bit      0        5f

.control
set num_threads=1
save v(fast) v(q) v(en) i(viring)
tran 10p 900n 0 20p

let vh = 0.5*v(en)[length(v(en))-1]

* period over ten cycles after the third
let tr3 = -1
let tr13 = -1
meas tran tr3 when v(fast)=$&vh rise=3 from=300n
meas tran tr13 when v(fast)=$&vh rise=13 from=300n
if tr13 > tr3
  let tf_ns = (tr13 - tr3)/10*1e9
  echo "tf_ns = $&tf_ns"

* start, enable to the first rising output edge
  let ten = -1
  let tfirst = -1
  meas tran ten when v(en)=$&vh rise=1
  meas tran tfirst when v(fast)=$&vh rise=1 from=300n
  if tfirst > ten
    let start_periods = (tfirst - ten)/(tr13 - tr3)*10
    echo "start_periods = $&start_periods"
  end

* ring current over the same ten cycles
  let iavg = -1
  meas tran iavg avg i(viring) from=$&tr3 to=$&tr13
  if iavg > 0
    let iring_ua = iavg*1e6
    echo "iring_ua = $&iring_ua"
  end
end

* output swing while disabled, after reset
let hi_out = -1
let lo_out = 9
meas tran hi_out max v(fast) from=60n to=295n
meas tran lo_out min v(fast) from=60n to=295n
if hi_out >= lo_out
  let still_mv = (hi_out - lo_out)*1e3
  echo "still_mv = $&still_mv"
end

* tff high minus low time over eight periods from its second rise
let k = 0
let high = 0
let good = 1
let qr0 = -1
let qrn = -1
meas tran qr0 when v(q)=$&vh rise=2 from=300n
meas tran qrn when v(q)=$&vh rise=10 from=300n
while k < 8
  let rk = k + 2
  let qr = -1
  let qf = -1
  meas tran qr when v(q)=$&vh rise=$&rk from=300n
  meas tran qf when v(q)=$&vh fall=1 from=$&qr
  if qf <= qr
    let good = 0
  end
  let high = high + qf - qr
  let k = k + 1
end
if good > 0 and qrn > qr0
  let tff_duty_err_ps = (2*high - (qrn - qr0))/8*1e12
  echo "tff_duty_err_ps = $&tff_duty_err_ps"
end
.endc
.end
