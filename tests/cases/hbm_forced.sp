* ZEBIN test stub: HBM node and rail as set waveforms

* Test stub for benches/hbm_pos.sp and hbm_neg.sp (a test input, not the IP; ideal elements on
* purpose). zebin: holds its VDD pin (the bench's rail) at VDD plus a triangle of {r} volts, 40 ns
* wide, peaking at {trp}; NODE0 is F, or VDD + F when {rel} = 1, where F sits at {fb} and rises or
* falls to {f1} at 150 ns and to {f2} at 300 ns in triangles 20 ns wide. The pulse's current goes
* into the bench's pad diodes and the held rail; PAD0 itself draws nothing.
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
VDDF VDD VSS PWL(0 {vdd} {trp - 20n} {vdd} {trp} {vdd + r} {trp + 20n} {vdd})
VF F VSS PWL(0 {fb} 140n {fb} 150n {f1} 160n {fb} 290n {fb} 300n {f2} 310n {fb})
BN NODE0 VSS V = {rel} > 0.5 ? v(VDD) + v(F) : v(F)
EOUT OUT VSS PAD1 VSS 1
.ends zebin
