* amp_loop.sp    noise amplifier loop gain, levels and noise
* =============================================================================
* amp_loop.sp    noise amplifier in its loop, with its real load
* =============================================================================

.param vdd=1.8

* -----------------------------------------------------------------------------
* Supplies, bias and control
* -----------------------------------------------------------------------------

vdd     vdd    0      {vdd}
iref    vdd    ibias  10u
ven     en_d   0      dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)
ren     en_d   en     1k
vcal    cal_d  0      dc 0 pulse({vdd} {vdd} 0 1n 1n 1 2)
rcal    cal_d  cal    1k
xbias   vdd 0 ibias en vref vrefq vcm ib_amp ib_cmp ib_ota ib_dac ib_ring bias

* other consumers' pfet diodes
xlota   ib_ota  ib_ota  vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldac   ib_dac  ib_dac  vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlring  ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* -----------------------------------------------------------------------------
* Amplifier and its load: threshold network and comparator
* -----------------------------------------------------------------------------
xamp    vdd 0 vcm ib_amp out fb en noise_amp
xthr    vdd 0 out vref vrefq cal vth vthc threshold

* VREF stands in for the buffered ramp at the comparator's other input
xcmp    vdd 0 vref vthc ib_cmp slow 0 comparator
cslow   slow 0 10f

* -----------------------------------------------------------------------------
* Loop break at the FB pin
* -----------------------------------------------------------------------------
* R1's top is the pin FB, joined to OUT in edern_core. Both feedback paths
* (TAP to the inverting input, and VCM through RN1 to the non-inverting one,
* since R1's current flows into VCM) start at R1, so the break sits there.
vprobe  fb out        dc 0 ac 0
iinj    0 fb          dc 0 ac 0

* lone copy of the noise resistor, to check its thermal noise
xrtest  rtest rtest_g 0 sky130_fd_pr__res_high_po W=0.35 L=74.4 mult=1
vrtest  rtest_g 0 dc 0 ac 1

.control
set num_threads=1

* Each figure is printed in the plot of its own analysis, and only when its
* measurement succeeded, because a failed meas leaves no vector there.

* operating point, running
op
if v(out) > 0.2 and v(out) < 1.6
  echo "out_dc_v = $&v(out)"
end
if v(vth) > 0.1 and v(vth) < 1.6
  echo "vth_dc_v = $&v(vth)"
end
if v(vthc) > 0.1 and v(vthc) < 1.6
  echo "vthc_dc_v = $&v(vthc)"
end
echo "vcm_dc_v = $&v(vcm)"
echo "vref_dc_v = $&v(vref)"
echo "vrefq_dc_v = $&v(vrefq)"

* loop gain, voltage then current injection
alter vprobe acmag=1
ac dec 50 100 1g
let vx1 = v(fb)
let ix1 = vprobe#branch
alter vprobe acmag=0
alter iinj acmag=1
ac dec 50 100 1g
let tloop = -1/(1-1/(2*(ac1.ix1*v(fb)-ac1.vx1*vprobe#branch)+ac1.vx1+vprobe#branch))
let tloop_db = db(tloop)
let tloop_ph = 180/pi*cph(tloop)
meas ac tloop_dc find tloop_db at=100
meas ac ugf      when tloop_db=0 fall=1
if tloop_dc > 0
  echo "loop_gain_dc_db = $&tloop_dc"
end
if ugf > 0
  meas ac ph_ugf find tloop_ph at=ugf
  let pm = 180+ph_ugf
  let ugf_mhz = ugf/1e6
  if pm > 0 and pm < 180
    echo "phase_margin_deg = $&pm"
  end
  echo "unity_gain_mhz = $&ugf_mhz"
end

* output noise while running, default solver. Both sweeps put 100 kHz
* at index 40 and 1 MHz at index 60, which is checked before reading.
noise v(vthc) vrtest dec 20 1k 100meg
setplot previous
let vthc_nd = onoise_spectrum
if abs(frequency[60]/1meg-1) < 0.01
  let n_uv = vthc_nd[60]*1e6
  echo "vthc_noise_1mhz_uv = $&n_uv"
end
if abs(frequency[40]/100k-1) < 0.01
  let n_uv = vthc_nd[40]*1e6
  echo "vthc_noise_100khz_uv = $&n_uv"
end

noise v(out) vrtest dec 20 1k 100meg
setplot previous
let out_nd = onoise_spectrum
if abs(frequency[60]/1meg-1) < 0.01
  let n_uv = out_nd[60]*1e6
  echo "out_noise_1mhz_uv = $&n_uv"
end
if abs(frequency[40]/100k-1) < 0.01
  let n_uv = out_nd[40]*1e6
  echo "out_noise_100khz_uv = $&n_uv"
end

* lone 75k resistor, sqrt(4kTR) expected
noise v(rtest) vrtest dec 20 1k 10meg
setplot previous
let rt_nd = onoise_spectrum
if abs(frequency[40]/100k-1) < 0.01
  let n_nv = rt_nd[40]*1e9
  echo "rn_noise_nv = $&n_nv"
end

* power-up settling to 0.5%, EN rising at 1 us. The CAL source is low for
* the small-signal runs and high through the transient, as at start-up.
save vcm vref vrefq vth out vdd#branch
tran 5n 10u
meas tran vcm_end   find v(vcm)   at=9.9u
meas tran vref_end  find v(vref)  at=9.9u
meas tran vrefq_end find v(vrefq) at=9.9u
meas tran vth_end   find v(vth)   at=9.9u
let vcm_err   = abs(v(vcm)-vcm_end)/vcm_end
let vref_err  = abs(v(vref)-vref_end)/vref_end
let vrefq_err = abs(v(vrefq)-vrefq_end)/vrefq_end
let vth_err   = abs(v(vth)-vth_end)/vth_end
meas tran vcm_done   when vcm_err=0.005   fall=last
meas tran vref_done  when vref_err=0.005  fall=last
meas tran vrefq_done when vrefq_err=0.005 fall=last
meas tran vth_done   when vth_err=0.005   fall=last
meas tran idd_off avg vdd#branch from=0.5u to=0.9u
meas tran idd_on  avg vdd#branch from=9u   to=9.9u
if vcm_done > 1u
  let t_us = (vcm_done-1u)*1e6
  echo "vcm_settle_us = $&t_us"
end
if vref_done > 1u
  let t_us = (vref_done-1u)*1e6
  echo "vref_settle_us = $&t_us"
end
if vrefq_done > 1u
  let t_us = (vrefq_done-1u)*1e6
  echo "vrefq_settle_us = $&t_us"
end
if vth_done > 1u
  let t_us = (vth_done-1u)*1e6
  echo "vth_settle_us = $&t_us"
end
let i_ua = -1e6*idd_off
echo "idd_off_ua = $&i_ua"
let i_ua = -1e6*idd_on
echo "idd_on_ua = $&i_ua"
.endc
.end
