* =============================================================================
* dac_mismatch.sp    DAC output current at every code, DC
* =============================================================================
* Included after a model set and the idac netlist; prints one line a code.

.param vdd=1.8
.csparam vdd_cs = {vdd}
.temp 27

* -----------------------------------------------------------------------------
* Supply, bias and code
* -----------------------------------------------------------------------------
VDD     VDD    0      {vdd}
IB      IB     0      1u
VC0     CODE0  0      0
VC1     CODE1  0      0
VC2     CODE2  0      0
VC3     CODE3  0      0
VC4     CODE4  0      0

* -----------------------------------------------------------------------------
* Output held by a pfet diode like the charge pump's input
* -----------------------------------------------------------------------------
* Its two 2 um fingers are separate instances, because the binned models
* pick their bin from the whole width.
XMPD_0  PUMP   PUMP   VDD VDD sky130_fd_pr__pfet_01v8 L=18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD_1  PUMP   PUMP   VDD VDD sky130_fd_pr__pfet_01v8 L=18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VSENSE  PUMP   IOUT   0

XDAC    VDD 0 IB CODE0 CODE1 CODE2 CODE3 CODE4 IOUT idac

.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b0 = ($code % 2) * vdd_cs
  let b1 = (floor($code/2) % 2) * vdd_cs
  let b2 = (floor($code/4) % 2) * vdd_cs
  let b3 = (floor($code/8) % 2) * vdd_cs
  let b4 = (floor($code/16) % 2) * vdd_cs
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  op
  let current = i(vsense)
  let level = v(iout)
  echo "dac_code $code iout $&current vout $&level"
  destroy all
end
echo "dac_done"
.endc
