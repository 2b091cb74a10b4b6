* noise_amp_loop.sp    drawn noise amplifier loop gain with its threshold load
* =============================================================================
* noise_amp_loop.sp    drawn noise amplifier loop gain with its threshold load
* =============================================================================

.param vdd=1.8

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd     vdd    0      {vdd}

* the bias cell sinks IB through an nfet mirror
iib     ib     0      dc 10u

* VCM and VREF taps of the bias string, with its source resistance
vvcm    vcm_d  0      {0.5*vdd}
rvcm    vcm_d  vcm    30k
vvref   vref_d 0      {0.28*vdd}
rvref   vref_d vref   36k

ven     en_d   0      {vdd}
ren     en_d   en     1k

* -----------------------------------------------------------------------------
* Amplifier and the threshold cell's input network
* -----------------------------------------------------------------------------

xamp    vdd 0 vcm ib out fb en noise_amp

xrlp    nlp  out  0   sky130_fd_pr__res_high_po W=0.35 L=39 mult=1
xclp    nlp  0        sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xccpl   vth  nlp      sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1
xrhp    vref vth  0   sky130_fd_pr__res_high_po W=0.35 L=300.6 mult=1

* -----------------------------------------------------------------------------
* Loop break at the FB pin
* -----------------------------------------------------------------------------
* Both feedback paths start at R1's top, the pin FB, which the level above
* joins to OUT. The break therefore needs no inner node of the cell.
vprobe  fb out        dc 0 ac 0
iinj    0 fb          dc 0 ac 0

.control
set num_threads=1

op
if v(out) > 0.2 and v(out) < 1.6
  echo "out_dc_v = $&v(out)"
end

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

* printed only when the crossing was found
if ugf > 0
  meas ac ph_ugf find tloop_ph at=ugf
  let pm = 180+ph_ugf
  let ugf_mhz = ugf/1e6
  if pm > 0 and pm < 180
    echo "phase_margin_deg = $&pm"
  end
  echo "unity_gain_mhz = $&ugf_mhz"
end
.endc
.end
