* ZEBIN test stub: core, summing and output stages with a known gm curve
* Test stubs for benches/gm.sp (test inputs, not the IP; ideal elements on purpose): zebin_core,
* zebin_fold and zebin_out with the ports of design/, to go with bias_ideal.sp.
* Known curve (global parameters): gm(cm) = g0 (1 + ga cos(2 pi (cm - 1 V)/2 V)), largest at
* cm = 1.0 V and least at 2.0 V when ga > 0, the other way round when ga < 0 (both on the bench's
* 100 mV grid). The core has an input offset {vos}; the bench's servo cancels it, so |INP - INM| is
* vos L/(1 + L), with the servo's loop gain L = 1 kOhm x gm x rx x gout (1e5 at gm = 100 uS).
* A narrow dip of depth gd and width 10 mV at hd multiplies gm (gd = 0: none).
* Selection drains: branch A's DAN - DAP is sin(2 pi (cm - hoa)/0.4 V) below hoa and cm - hoa above
* it, so it changes to the n side at hoa - 0.8, hoa - 0.4 and last at hoa; branch B's is cm - hob
* (hob above the sweep: never). DAP and DBP are 0 V.

* Core: IA = I0 + gm/2 (INP - INM + vos) out of the core into IA, IB = I0 - gm/2 (...), I0 = 10 uA.
.subckt zebin_core INP INM IA IB VDD VSS VBN VBNC VBP VBPC VBNP
BIA VDD IA I = 10u + 0.5*{g0}*(1 + {ga}*cos(3.141592653589793*(v(INP) - 1)))*(1 - {gd}*exp(-((v(INP) - {hd})/0.01)^2))*(v(INP) - v(INM) + {vos})
BIB VDD IB I = 10u - 0.5*{g0}*(1 + {ga}*cos(3.141592653589793*(v(INP) - 1)))*(1 - {gd}*exp(-((v(INP) - {hd})/0.01)^2))*(v(INP) - v(INM) + {vos})
BDAN DAN VSS V = v(INP) < {hoa} ? sin(2*3.141592653589793*(v(INP) - {hoa})/0.4) : v(INP) - {hoa}
BDBN DBN VSS V = v(INP) - {hob}
RDAP DAP VSS 1k
RDBP DBP VSS 1k
.ends zebin_core

* Summing stage: IA and IB sink into 1 kOhm each; X gets (IB - IA) into rx = 1 GOhm from 1.2 V,
* so X falls as IA rises (the design's sign chain).
.subckt zebin_fold IA IB X VDD VSS VBNF VBPC
RA IA VSS 1k
RB IB VSS 1k
BX VSS X I = (v(IB) - v(IA))/1k
RX X XQ 1G
VXQ XQ VSS 1.2
.ends zebin_fold

* Output stage: sources gout (1.2 V - X) into OUT, gout = 1 mS: a low X sources more.
.subckt zebin_out X OUT VDD VSS VBP
BO VSS OUT I = 1m*(1.2 - v(X))
.ends zebin_out
