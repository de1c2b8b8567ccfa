* ZEBIN test stub: vcore_off with set pin currents and gates

* Test stub for benches/vcore_off.sp (a test input, not the IP; ideal elements on purpose).
* zebin: pin k draws {ak} (nA, signed) up to 130 us (VCORE absent until 100 us) and {bk} from
* 131 us on (VCORE present from 110 us), moving linearly in between; pin 2 draws 50 nA more from
* 112 us to 150 us, outside both of the bench's windows. Gate ONk is 0 V but for a triangle of
* {gk} volts, 2 us wide, peaking at 105 us (during VCORE's ramp).
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
VW W VSS PWL(0 0 130u 0 131u 1)
VSP SP VSS PWL(0 0 112u 0 112.001u 1 150u 1 150.001u 0)
BI0 PAD0 VSS I = 1n*({a0} + ({b0} - {a0})*v(W))
BI1 PAD1 VSS I = 1n*({a1} + ({b1} - {a1})*v(W))
BI2 PAD2 VSS I = 1n*({a2} + ({b2} - {a2})*v(W) + 50*v(SP))
BI3 PAD3 VSS I = 1n*({a3} + ({b3} - {a3})*v(W))
VT T VSS PWL(0 0 104u 0 105u 1 106u 0)
BON0 ON0 VSS V = {g0}*v(T)
BON1 ON1 VSS V = {g1}*v(T)
BON2 ON2 VSS V = {g2}*v(T)
BON3 ON3 VSS V = {g3}*v(T)
EOUT OUT VSS PAD1 VSS 1
.ends zebin
