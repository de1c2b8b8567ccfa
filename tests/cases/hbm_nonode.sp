* ZEBIN test stub: HBM without its node

* Test stub for the HBM benches (a test input, not the IP; ideal elements on purpose): as
* hbm_forced.sp's rail and pin, but its node after the clamp is named N0, so the bench's probe of
* x1.node0 finds nothing (a missing input).
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
VDDF VDD VSS PWL(0 {vdd0} {trp - 20n} {vdd0} {trp} {vdd0 + r} {trp + 20n} {vdd0})
VF F VSS PWL(0 {fb} 140n {fb} 150n {f1} 160n {fb} 290n {fb} 300n {f2} 310n {fb})
BN N0 VSS V = {rel} > 0.5 ? v(VDD) + v(F) : v(F)
EOUT OUT VSS PAD1 VSS 1
.ends zebin
