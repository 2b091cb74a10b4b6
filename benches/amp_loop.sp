* amp_loop.sp    noise amplifier loop gain and DC levels
*******************************************************************************

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/build/netlist/bias.spice
.include /work/main/build/netlist/noise_amp.spice
.include /work/main/build/netlist/threshold.spice
.temp 27

*******************************************************************************
* Supplies and bias
*******************************************************************************

vdd     vdd   0     {vdd}
iref    vdd   ibias 10u
ven     en    0     {vdd}
vcal    cal_d 0     0
rcal    cal_d cal   1k
xbias   vdd 0 ibias en vref vcm ib_amp ib_cmp ib_ota ib_dac ib_ring bias

* unused bias outputs into their diode pfet loads
xlcmp   ib_cmp  ib_cmp  vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlota   ib_ota  ib_ota  vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldac   ib_dac  ib_dac  vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlring  ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

*******************************************************************************
* Amplifier, threshold and comparator input load
*******************************************************************************

xamp    vdd 0 vcm ib_amp out noise_amp
xthr    vdd 0 out vref cal vth threshold
xcin    vth 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

*******************************************************************************
* Loop break at the inverting input (Tian)
*******************************************************************************

* The loop closes inside noise_amp, so xamp.xrn2 is opened below and this
* copy of it (same geometry) feeds the inverting input through the probe.
* The DC point is kept.
xrn2b   brk xamp.tap 0 sky130_fd_pr__res_high_po W=0.35 L=79.8 mult=1
vprobe  xamp.inm brk dc 0 ac 0
iinj    0 xamp.inm dc 0 ac 0

* closed-loop gain, current into the non-inverting input
iinp    0 xamp.inp dc 0 ac 0

.control
set num_threads=1
alter r.xamp.xrn2.rbody resistance=1e15

* operating point
let out_dc = -1
let vth_dc = -1
op
let out_dc = v(out)
let vth_dc = v(vth)
let amp_ua = 1e6*(-vdd#branch)
print v(out) v(vth) v(vcm) v(vref) v(xamp.n1) v(xamp.nt) amp_ua

* loop gain, voltage then current injection
alter vprobe acmag=1
ac dec 40 100 1g
let vx = v(xamp.inm)
let iv = vprobe#branch

alter vprobe acmag=0
alter iinj acmag=1
ac dec 40 100 1g
let tl = -1/(1-1/(2*(ac1.iv*v(xamp.inm)-ac1.vx*vprobe#branch)+ac1.vx+vprobe#branch))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let ugf = -1
let pm = -1
let dcg = -1000
meas ac ugf when tl_db=0 fall=1
meas ac ph_at find tl_ph at=ugf
let pm = 180 + ph_at
meas ac dcg find tl_db at=100

* closed-loop gain
alter iinj acmag=0
alter iinp acmag=1
ac dec 40 100 1g
let cl = v(out)/v(xamp.inp)
let cl_db = db(cl)
let clg = -1000
let clbw = -1
meas ac clg find cl_db at=1k
let cl_3db = clg - 3
meas ac clbw when cl_db=cl_3db fall=1

* figures, none when a measurement failed
if out_dc > 0.3 and out_dc < 1.5
  echo "out_dc_v = $&out_dc"
end
if vth_dc > 0.1 and vth_dc < 1.5
  echo "vth_dc_v = $&vth_dc"
end
if ugf > 0 and pm > 0 and pm < 180
  let ugf_mhz = ugf/1e6
  echo "phase_margin_deg = $&pm"
  echo "unity_gain_mhz = $&ugf_mhz"
end
if dcg > -100
  echo "dc_gain_db = $&dcg"
end
if clg > -100
  echo "closed_loop_gain_db = $&clg"
end
if clbw > 0
  let clbw_mhz = clbw/1e6
  echo "closed_loop_bw_mhz = $&clbw_mhz"
end
.endc
.end
