* ZEBIN test stub: whole circuit with a late reference
* Test stub for benches/startup.sp (a test input, not the IP; ideal elements on purpose).
* zebin: the reference starts at the absolute time {t_on} (global parameter): VBN and the lag's
* input rise with a 10 ns linear edge from 0 to {vref} and to pin 0's voltage; OUT follows through a
* first-order lag of {tau} from 0 V. With A = pin 0 = VDD/2 and T = 10 ns, the last 0.5 mV crossing
* is t_on + T + tau ln((A tau/T)(1 - exp(-T/tau))/0.5 mV). Pin 0 draws no current.
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
XB PAD0 OUT OUT VDD VSS startup_late_buf
.ends zebin
.subckt startup_late_buf INP INM OUT VDD VSS
* Start gate: 0 before t_on, 1 after t_on + 10 ns.
BG G VSS V = min(max((time - {t_on})/10n, 0), 1)
BVBN VBN VSS V = {vref}*v(G)
BU U VSS V = v(INP)*v(G)
CY Y VSS 1n
BY VSS Y I = 1n*(v(U) - v(Y))/{tau}
EOUT OUT VSS Y VSS 1
.ends startup_late_buf
