* ZEBIN test stub: leak with pin currents of known slope

* Test stub for benches/leak.sp (a test input, not the IP; ideal elements on purpose).
* zebin: ON0 follows SW0 (VDD when SW0 is above VCORE/2); {stuck} = 1 holds ON0 low, 2 high.
* Pin 0 draws, with ON0 low, {koff} x v(PAD0) (largest at the pin's VDD step) and, with ON0 high,
* {kon} x (v(PAD0) - VDD) (negative, largest in size at 0 V), and 2 pF more, which draws about
* 1.8 uA on each 100 ns edge of the bench's staircase and settles in 20 ns through 10 kOhm.
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
BON ON0 VSS V = {stuck} == 1 ? 0 : ({stuck} == 2 ? v(VDD) : v(VDD)*min(max((v(SW0) - 0.4*{vcore})/(0.2*{vcore}), 0), 1))
BI PAD0 VSS I = (1 - v(ON0)/{vdd})*{koff}*v(PAD0) + v(ON0)/{vdd}*{kon}*(v(PAD0) - {vdd})
C0 PAD0 VSS 2p
EOUT OUT VSS PAD1 VSS 1
.ends zebin
