* =============================================================================
* edern_core.spice    Edern analog top with its control buffers
* =============================================================================
.subckt edern_core VDD VSS IBIAS BIAS_EN PRE CAL RING_EN CODE4 CODE3 CODE2 CODE1 CODE0 SLOW SAMPLE

* -----------------------------------------------------------------------------
* Control buffers from the logic
* -----------------------------------------------------------------------------
XBEN    BIAS_EN  VSS VSS VDD VDD bias_en_buf  sky130_fd_sc_hd__buf_2
XBPRE   PRE      VSS VSS VDD VDD pre_buf      sky130_fd_sc_hd__buf_2
XBCAL   CAL      VSS VSS VDD VDD cal_buf      sky130_fd_sc_hd__buf_2
XBRING  RING_EN  VSS VSS VDD VDD ring_en_buf  sky130_fd_sc_hd__buf_2
XBC4    CODE4    VSS VSS VDD VDD code4_buf    sky130_fd_sc_hd__buf_2
XBC3    CODE3    VSS VSS VDD VDD code3_buf    sky130_fd_sc_hd__buf_2
XBC2    CODE2    VSS VSS VDD VDD code2_buf    sky130_fd_sc_hd__buf_2
XBC1    CODE1    VSS VSS VDD VDD code1_buf    sky130_fd_sc_hd__buf_2
XBC0    CODE0    VSS VSS VDD VDD code0_buf    sky130_fd_sc_hd__buf_2

* The tff is held cleared while the ring is off, so its first toggle after
* RING_EN is known.
XIRST   ring_en_buf VSS VSS VDD VDD tff_rst   sky130_fd_sc_hd__inv_1

* power-down, high while the bias is off
XIPD    bias_en_buf VSS VSS VDD VDD pd        sky130_fd_sc_hd__inv_1

* -----------------------------------------------------------------------------
* Bias and noise path
* -----------------------------------------------------------------------------
XBIAS   VDD VSS IBIAS bias_en_buf VREF VREFQ VCM IB_AMP IB_CMP IB_OTA IB_DAC IB_RING  bias
XAMP    VDD VSS VCM IB_AMP AMP_OUT AMP_OUT bias_en_buf                                  noise_amp
XTHR    VDD VSS AMP_OUT VREF VREFQ cal_buf VTH VTHC                                     threshold

* -----------------------------------------------------------------------------
* Relaxation loop
* -----------------------------------------------------------------------------
XLOOP   VDD VSS IB_CMP IB_OTA IB_DAC VREF VTHC pre_buf pd code0_buf code1_buf code2_buf code3_buf code4_buf
+       slow_int VTRI  relax_loop

* -----------------------------------------------------------------------------
* Ring, tff and sampler
* -----------------------------------------------------------------------------
XRING   VDD VSS IB_RING ring_en_buf FAST pd    ring
XTFF    VDD VSS FAST tff_rst TFF_Q TFF_QB      tff
XSAMP   VDD VSS TFF_Q TFF_QB slow_int sample_int  sampler

* -----------------------------------------------------------------------------
* Output buffers to the logic
* -----------------------------------------------------------------------------
XBSLOW  slow_int    VSS VSS VDD VDD SLOW    sky130_fd_sc_hd__buf_2
XBSAMP  sample_int  VSS VSS VDD VDD SAMPLE  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Estimated wiring between blocks
* -----------------------------------------------------------------------------
CW_VREF     VREF        VSS  20f
CW_VREFQ    VREFQ       VSS  10f
CW_VCM      VCM         VSS  10f
CW_AMP_OUT  AMP_OUT     VSS  10f
CW_VTHC     VTHC        VSS  10f
CW_IB_AMP   IB_AMP      VSS  10f
CW_IB_CMP   IB_CMP      VSS  10f
CW_IB_OTA   IB_OTA      VSS  10f
CW_IB_DAC   IB_DAC      VSS  10f
CW_IB_RING  IB_RING     VSS  10f
CW_SLOW     slow_int    VSS  10f
CW_FAST     FAST        VSS  5f
CW_TFF_Q    TFF_Q       VSS  5f
CW_TFF_QB   TFF_QB      VSS  5f
CW_SAMPLE   sample_int  VSS  5f
CW_BEN      bias_en_buf VSS  10f
CW_PRE      pre_buf     VSS  5f
CW_CAL      cal_buf     VSS  5f
CW_RING     ring_en_buf VSS  5f
CW_RST      tff_rst     VSS  5f
CW_PD       pd          VSS  10f
CW_C4       code4_buf   VSS  5f
CW_C3       code3_buf   VSS  5f
CW_C2       code2_buf   VSS  5f
CW_C1       code1_buf   VSS  5f
CW_C0       code0_buf   VSS  5f

.ends edern_core
