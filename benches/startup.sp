* startup.sp    references and pump current settling after EN
* =============================================================================
* startup.sp    settling of references and pump current after EN
* =============================================================================

.param vdd=1.8
.include $ROOT/spice/relax_loop.spice
.include $ROOT/spice/edern_core.spice

.param ten=2u

* Gear integration, because the trapezoidal rule rings on the replica
* currents from step to step by several percent once the gates are still.
.options method=gear

* -----------------------------------------------------------------------------
* Supply, bias and the control levels of the SETTLE state
* -----------------------------------------------------------------------------
VDD     vdd      0        pwl(0 0 0.5u {vdd})
IBIAS   vdd      ibias    10u
VBEN    ben_s    0        pwl(0 0 {ten} 0 {ten + 2n} {vdd})
RBEN    ben_s    ben      1k
VPRE    pre_s    0        pwl(0 0 0.5u {vdd})
RPRE    pre_s    pre      1k
VCAL    cal_s    0        pwl(0 0 0.5u {vdd})
RCAL    cal_s    cal      1k
VRING   ring_s   0        0
RRING   ring_s   ring     1k
VC4     c4_s     0        pwl(0 0 0.5u {vdd})
RC4     c4_s     c4       1k
RC3     0        c3       1k
RC2     0        c2       1k
RC1     0        c1       1k
RC0     0        c0       1k

XCORE   vdd 0 ibias ben pre cal ring c4 c3 c2 c1 c0 slow sample  edern_core
CSLOW   slow     0        10f
CSAMP   sample   0        10f

* -----------------------------------------------------------------------------
* Pump current replicas
* -----------------------------------------------------------------------------
* Small copies of the pump's up source and down sink on the same gates give
* the pump current while PRE holds the capacitor, at 1/16 of one mirror's gate.
XREPU   rep_u  xcore.xloop.ipump      vdd vdd sky130_fd_pr__pfet_01v8 L=18 W=0.5 nf=1
+       ad=0.145 as=0.145 pd=1.58 ps=1.58
VREPU   rep_u  0  0.5
XREPD   rep_d  xcore.xloop.xpump.ndn  0   0   sky130_fd_pr__nfet_01v8 L=18 W=0.5 nf=1
+       ad=0.145 as=0.145 pd=1.58 ps=1.58
VREPD   vdd_half rep_d  0
VHALF   vdd_half 0  0.5

.control
set num_threads=1
save v(xcore.vref) v(xcore.vrefq) v(xcore.vcm) v(xcore.amp_out) i(vrepu) i(vrepd)
tran 2n 24u 0 20n
let t_en = 2u

* The sequencer holds PRE for SETTLE_CYCLES of CLK_REF after its reset
* synchroniser and one idle cycle, three cycles after EN.
let settle_cycles = 352
let t_wait = (settle_cycles + 3)*31.25n

meas tran vref_end   find v(xcore.vref)    at=20u
meas tran vrefq_end  find v(xcore.vrefq)   at=20u
meas tran vcm_end    find v(xcore.vcm)     at=20u
meas tran amp_end    find v(xcore.amp_out) at=20u
meas tran iup_end    find i(vrepu)         at=20u
meas tran idn_end    find i(vrepd)         at=20u

* References to 0.5 %, pump currents to 1 %, each after its last excursion.
* The final values are read at 20 us, well inside the run, because the
* replica currents wander by about half a percent near the end of the run
* at 105 C with their gates still.
let vref_err  = abs(v(xcore.vref)/vref_end - 1)
let vrefq_err = abs(v(xcore.vrefq)/vrefq_end - 1)
let vcm_err   = abs(v(xcore.vcm)/vcm_end - 1)
let amp_err   = abs(v(xcore.amp_out)/amp_end - 1)
let iup_err   = abs(i(vrepu)/iup_end - 1)
let idn_err   = abs(i(vrepd)/idn_end - 1)
meas tran vref_done  when vref_err=0.005  fall=last
meas tran vrefq_done when vrefq_err=0.005 fall=last
meas tran vcm_done   when vcm_err=0.005   fall=last
meas tran amp_done   when amp_err=0.005   fall=last
meas tran iup_done   when iup_err=0.01    fall=last
meas tran idn_done   when idn_err=0.01    fall=last

let vref_settle_us  = (vref_done - t_en)*1e6
let vrefq_settle_us = (vrefq_done - t_en)*1e6
let vcm_settle_us   = (vcm_done - t_en)*1e6
let amp_settle_us   = (amp_done - t_en)*1e6
let iup_settle_us   = (iup_done - t_en)*1e6
let idn_settle_us   = (idn_done - t_en)*1e6
let worst = max(vref_settle_us, max(vrefq_settle_us, max(vcm_settle_us, max(iup_settle_us, idn_settle_us))))
let wait_us = t_wait*1e6
let margin_pct = 100*(wait_us/worst - 1)
echo "vref_settle_us = $&vref_settle_us"
echo "vrefq_settle_us = $&vrefq_settle_us"
echo "vcm_settle_us = $&vcm_settle_us"
echo "amp_settle_us = $&amp_settle_us"
echo "pump_up_settle_us = $&iup_settle_us"
echo "pump_down_settle_us = $&idn_settle_us"
echo "settle_worst_us = $&worst"
echo "wait_us = $&wait_us"
echo "settle_margin_pct = $&margin_pct"
.endc
.end
