* whole.sp    Edern whole circuit from power-up to raw bits
* =============================================================================
* whole.sp    whole circuit with the logic in d_cosim
* =============================================================================

.param vdd=1.8
.param ten=2u
.include $ROOT/spice/relax_loop.spice
.include $ROOT/spice/edern_core.spice
.include $ROOT/spice/edern_trng.spice
.model edern_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/edern_ctrl.vvp"]

* -----------------------------------------------------------------------------
* Supply ramp, bias current and reference clock
* -----------------------------------------------------------------------------
VDD      vdd      0        pwl(0 0 0.5u {vdd})
IBIAS    vdd      ibias    10u
VCLK     clk_src  0        pulse(0 {vdd} 1u 1n 1n 14.625n 31.25n)
RCLK     clk_src  clk_ref  1k
CCLK     clk_ref  0        5f

* EN is held low while VDD ramps, as the chip's power-on reset does.
VEN      en_src   0        pwl(0 0 {ten} 0 {ten + 2n} {vdd})
REN      en_src   en       1k
CEN      en       0        5f

* MODE is held low, so every raw bit is delivered.
VMODE    mode_src 0        pwl(0 0 {ten} 0)
RMODE    mode_src mode     1k
CMODE    mode     0        5f

* -----------------------------------------------------------------------------
* Edern and its output loads
* -----------------------------------------------------------------------------
XTRNG    vdd 0 ibias clk_ref en mode bit valid cal_done cal_fail ready health_fail
+        code4 code3 code2 code1 code0  edern_trng
CBIT     bit          0  10f
CVALID   valid        0  10f
CDONE    cal_done     0  10f
CFAIL    cal_fail     0  10f
CREADY   ready        0  10f
CHFAIL   health_fail  0  10f
CC4      code4        0  10f
CC3      code3        0  10f
CC2      code2        0  10f
CC1      code1        0  10f
CC0      code0        0  10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(vdd) v(en) v(bit) v(valid) v(cal_done) v(cal_fail) v(ready) v(health_fail) v(code4) v(code3) v(code2) v(code1) v(code0) v(xtrng.slow) v(xtrng.xcore.slow_int) v(xtrng.xcore.tff_q)
+ v(xtrng.ctl_bias_en) v(xtrng.ctl_pre) v(xtrng.ctl_cal) v(xtrng.ctl_ring_en) v(xtrng.xcore.vtri) i(vdd)
* Stop at EN + 44 us, which holds the first bit and four periods after it
* at every corner. No step cap is set: the ring's and the clock's edges set
* the step, and a cap of 0.4 ns only tripled the points before the ring starts.
tran 10n 46u
wrdata whole.txt v(vdd) v(en) v(bit) v(valid) v(cal_done) v(cal_fail) v(ready) v(health_fail) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xtrng.xcore.slow_int) v(xtrng.xcore.tff_q)
+ v(xtrng.ctl_bias_en) v(xtrng.ctl_pre) v(xtrng.ctl_cal) v(xtrng.ctl_ring_en) v(xtrng.xcore.vtri) i(vdd)
.endc
.end
