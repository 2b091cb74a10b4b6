* =============================================================================
* edern_trng.spice    Edern IP top: analog core and calibration logic
* =============================================================================
* The deck that includes this file defines the d_cosim model edern_ctrl_model,
* because only the deck knows where the compiled logic lies.

.subckt edern_trng VDD VSS IBIAS CLK_REF EN MODE BIT VALID CAL_DONE CAL_FAIL READY HEALTH_FAIL
+       CODE4 CODE3 CODE2 CODE1 CODE0

* -----------------------------------------------------------------------------
* Analog core
* -----------------------------------------------------------------------------
XCORE   VDD VSS IBIAS ctl_bias_en ctl_pre ctl_cal ctl_ring_en
+       ctl_code4 ctl_code3 ctl_code2 ctl_code1 ctl_code0 SLOW SAMPLE  edern_core

* -----------------------------------------------------------------------------
* Logic in d_cosim
* -----------------------------------------------------------------------------

* One threshold for both levels, because a gap hands X to Icarus and then
* every flip-flop clocks twice on one edge.
AIN     [CLK_REF EN SLOW SAMPLE MODE] [d_clk_ref d_en d_slow d_sample d_mode]  edern_in_bridge
.model  edern_in_bridge adc_bridge in_low=0.9 in_high=0.9

ACTRL   [d_clk_ref d_en d_slow d_sample d_mode]
+       [d_bias_en d_pre d_cal d_ring_en d_code4 d_code3 d_code2 d_code1 d_code0
+        d_bit d_valid d_cal_done d_cal_fail d_ready d_health_fail]  edern_ctrl_model

AOUT    [d_bias_en d_pre d_cal d_ring_en d_code4 d_code3 d_code2 d_code1 d_code0
+        d_bit d_valid d_cal_done d_cal_fail d_ready d_health_fail]
+       [ctl_bias_en ctl_pre ctl_cal ctl_ring_en ctl_code4 ctl_code3 ctl_code2 ctl_code1 ctl_code0
+        ctl_bit ctl_valid ctl_cal_done ctl_cal_fail ctl_ready ctl_health_fail]  edern_out_bridge
.model  edern_out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

* -----------------------------------------------------------------------------
* Output pins through kit buffers
* -----------------------------------------------------------------------------
XBBIT   ctl_bit          VSS VSS VDD VDD BIT          sky130_fd_sc_hd__buf_2
XBVAL   ctl_valid        VSS VSS VDD VDD VALID        sky130_fd_sc_hd__buf_2
XBDONE  ctl_cal_done     VSS VSS VDD VDD CAL_DONE     sky130_fd_sc_hd__buf_2
XBFAIL  ctl_cal_fail     VSS VSS VDD VDD CAL_FAIL     sky130_fd_sc_hd__buf_2
XBRDY   ctl_ready        VSS VSS VDD VDD READY        sky130_fd_sc_hd__buf_2
XBHFL   ctl_health_fail  VSS VSS VDD VDD HEALTH_FAIL  sky130_fd_sc_hd__buf_2
XBOC4   ctl_code4        VSS VSS VDD VDD CODE4        sky130_fd_sc_hd__buf_2
XBOC3   ctl_code3        VSS VSS VDD VDD CODE3        sky130_fd_sc_hd__buf_2
XBOC2   ctl_code2        VSS VSS VDD VDD CODE2        sky130_fd_sc_hd__buf_2
XBOC1   ctl_code1        VSS VSS VDD VDD CODE1        sky130_fd_sc_hd__buf_2
XBOC0   ctl_code0        VSS VSS VDD VDD CODE0        sky130_fd_sc_hd__buf_2

.ends edern_trng
