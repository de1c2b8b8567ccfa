* ZEBIN test stub: whole circuit as a first-order lag
* Test stub for benches/settle.sp (a test input, not the IP; ideal elements on purpose).
* zebin: OUT follows pin 0 through a first-order lag whose time constant is tau1 before tw1, tau2
* from tw1 to tw2, tau3 from tw2 to 24.5 us, then tau5, tau6, tau7 and tau8 for 5 us each and on
* (global parameters set by tests/run_tests.py). The windows change between the bench's steps,
* 0.5 to 1.5 us after a return step, so each measured step settles with one tau:
* for a step A with a linear edge T, the error after the edge is (A tau/T)(1 - exp(-T/tau)) exp(-t/tau),
* and the last 0.5 mV crossing, from the edge's start, is T + tau ln((A tau/T)(1 - exp(-T/tau))/0.5 mV).
* Pin 0 draws no current, so PAD0 is the bench source. XB.VBN (the probed reference node) is {vref}:
* 0.9 V is a started reference, 0 V one that never started.
* BUS is pin 0, or 0 V with busoff = 1 (channel 0 off). The selection drains of XB.XCORE: branch
* A's DAN - DAP is sin(2 pi (pin - hoa)/0.2 V) below hoa and pin - hoa above it, so it changes to the
* n side at hoa - 0.4, hoa - 0.2 and last at hoa; branch B's is pin - hob. DAP and DBP are 0 V.
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
XB PAD0 OUT OUT VDD VSS settle_lag_buf
BBUS BUS VSS V = {busoff} > 0.5 ? 0 : v(PAD0)
.ends zebin
.subckt settle_lag_cells INP VSS
BDAN DAN VSS V = v(INP) < {hoa} ? sin(2*3.141592653589793*(v(INP) - {hoa})/0.2) : v(INP) - {hoa}
BDBN DBN VSS V = v(INP) - {hob}
RDAP DAP VSS 1k
RDBP DBP VSS 1k
.ends settle_lag_cells
.subckt settle_lag_buf INP INM OUT VDD VSS
VVBN VBN VSS {vref}
XCORE INP VSS settle_lag_cells
* Lag state Y on a 1 nF normalised capacitor: C dY/dt = C (INP - Y)/tau(time).
CY Y VSS 1n
BY VSS Y I = 1n*(v(INP) - v(Y))/((time < {tw1}) ? {tau1} : ((time < {tw2}) ? {tau2} :
+ ((time < 24.5u) ? {tau3} : ((time < 29.5u) ? {tau5} : ((time < 34.5u) ? {tau6} :
+ ((time < 39.5u) ? {tau7} : {tau8}))))))
* Ideal output: the 5 pF load does not change the lag.
EOUT OUT VSS Y VSS 1
.ends settle_lag_buf
