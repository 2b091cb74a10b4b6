* ring_tb  ring start, period, still output, tff duty and current
* =============================================================================
* ring_tb.sp    ring oscillator and toggle flip-flop bench
* =============================================================================

.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/build/netlist/ring.spice
.include /work/main/build/netlist/tff.spice
.include /work/main/build/netlist/sampler.spice

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
VDD      vdd      0    {vdd}
VRING    vring    0    {vdd}
IBIAS    vdd      nbias   10u
XMB0  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1  ib    nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Enable at 200 ns and reset held low, both through 1 k
* -----------------------------------------------------------------------------
VEN      en_src   0    pwl(0 0 200n 0 201n {vdd})
REN      en_src   en   1k
VRST     rst_src  0    0
RRST     rst_src  rst  1k
VSLOW    slow     0    0

* -----------------------------------------------------------------------------
* Ring, tff and the sampler as the tff load
* -----------------------------------------------------------------------------
XRING    vring 0 ib en fast           ring
XTFF     vdd 0 fast rst q qb          tff
XSAMP    vdd 0 q qb slow bit          sampler

.control
set num_threads=1
save v(fast) v(q) v(en) i(vring)
tran 20p 720n 0 20p
meas tran ten when v(en)=0.9 rise=1
meas tran tfirst when v(fast)=0.18 fall=1 from=200n
meas tran tr3 when v(fast)=0.9 rise=3 from=200n
meas tran tr13 when v(fast)=0.9 rise=13 from=200n
meas tran hi_out max v(fast) from=20n to=195n
meas tran lo_out min v(fast) from=20n to=195n
meas tran iavg avg i(vring) from=tr3 to=tr13
let tf = (tr13 - tr3)/10
let tf_ns = tf*1e9
let start_periods = (tfirst - ten)/tf
let still_mv = (hi_out - lo_out)*1e3
let iring_ua = -iavg*1e6

* duty of q over eight whole periods from its second rise
let n = 8
let k = 0
let high = 0
meas tran qr0 when v(q)=0.9 rise=2
while k < n
  let rk = k + 2
  meas tran qr when v(q)=0.9 rise=$&rk
  meas tran qf when v(q)=0.9 fall=1 td=$&qr
  let high = high + qf - qr
  let k = k + 1
end
let rn = n + 2
meas tran qrn when v(q)=0.9 rise=$&rn
let tff_duty_err_ps = (2*high - (qrn - qr0))/n*1e12

echo "tf_ns = $&tf_ns"
echo "start_periods = $&start_periods"
echo "still_mv = $&still_mv"
echo "tff_duty_err_ps = $&tff_duty_err_ps"
echo "iring_ua = $&iring_ua"
.endc
.end
