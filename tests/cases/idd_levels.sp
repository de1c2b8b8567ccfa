* ZEBIN test stub: whole circuit drawing set currents
* Test stub for benches/idd.sp (a test input, not the IP; ideal elements on purpose).
* zebin: draws from VDD i1, i2, i3 and from VCORE c1, c2, c3 (global parameters) while pin 0 sits
* at the bench's three levels 0.2 V, VDD/2 and VDD-0.2 V; the current moves linearly between levels
* (0.9 V to 1.1 V and 2.3 V to 2.5 V, inside the bench's 10 ns edges), so no step upsets the solver.
* OUT follows pin 0 (ideal); XB.VBN (the probed reference node) is {vref}.
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
XB PAD0 OUT OUT VDD VSS idd_levels_buf
BDD VDD VSS I = {i1} + ({i2} - {i1})*min(max((v(PAD0) - 0.9)/0.2, 0), 1)
+ + ({i3} - {i2})*min(max((v(PAD0) - 2.3)/0.2, 0), 1)
BCO VCORE VSS I = {c1} + ({c2} - {c1})*min(max((v(PAD0) - 0.9)/0.2, 0), 1)
+ + ({c3} - {c2})*min(max((v(PAD0) - 2.3)/0.2, 0), 1)
.ends zebin
.subckt idd_levels_buf INP INM OUT VDD VSS
VVBN VBN VSS {vref}
EOUT OUT VSS INP VSS 1
.ends idd_levels_buf
