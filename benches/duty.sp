* duty  sampled duty of the tff output swept across one tff period
* =============================================================================
* duty.sp    ring, tff and sampler duty bench
* =============================================================================

.param vdd=1.8
.param tf=20.15n
.param cycles=2
.param steps=40
.param tslow={cycles*2*tf + 2*tf/steps}
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/build/netlist/ring.spice
.include /work/main/build/netlist/tff.spice
.include /work/main/build/netlist/sampler.spice

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
VDD      vdd      0    {vdd}
IBIAS    vdd      nbias   10u
XMB0  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1  ib    nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Enable, reset and slow clock, each through 1 k
* -----------------------------------------------------------------------------
VEN      en_src   0    pwl(0 0 20n 0 21n {vdd})
REN      en_src   en   1k
VRST     rst_src  0    0
RRST     rst_src  rst  1k
VSLOW    slow_src 0    pulse(0 {vdd} 100n 2n 2n {tslow/2-2n} {tslow})
RSLOW    slow_src slow 1k

* -----------------------------------------------------------------------------
* Ring, tff and sampler
* -----------------------------------------------------------------------------
XRING    vdd 0 ib en fast             ring
XTFF     vdd 0 fast rst q qb          tff
XSAMP    vdd 0 q qb slow bit          sampler
CBIT     bit 0 5f

.control
set num_threads=1
save v(slow) v(bit)
let k = 40
let stop = 100n + (k + 0.5)*(2*2*20.15n + 2*20.15n/k)
tran 20p $&stop 0 20p

* read the bit half a slow period after each rising edge
let i = 1
let ones = 0
while i <= k
  meas tran level find v(bit) when v(slow)=0.9 fall=$&i
  if level > 0.9
    let ones = ones + 1
  end
  let i = i + 1
end
let samples = k
let duty_err_pct = (ones/samples - 0.5)*100
echo "duty_err_pct = $&duty_err_pct"
echo "ones = $&ones"
echo "samples = $&samples"
.endc
.end
