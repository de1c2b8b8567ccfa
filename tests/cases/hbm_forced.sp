* ZEBIN test stub: HBM node and rail as set waveforms

* Test stub for benches/hbm_pos.sp and hbm_neg.sp (a test input, not the IP; ideal elements on
* purpose). zebin: holds its VDD pin (the bench's rail) at VDD plus a triangle of {r} volts, 40 ns
* wide, peaking at {trp}; NODE0 is F, or VDD + F when {rel} = 1, where F sits at {fb} and rises or
* falls to {f1} at 150 ns and to {f2} at 300 ns in triangles 20 ns wide. The pulse's current goes
* into the bench's pad diodes and the held rail; PAD0 itself draws nothing.
* Every other node that the benches judge for gate oxide sits at 0 V, but three: T-switch 1's MID
* peaks at {ota} V at 150 ns, level shifter 2's B at {otb} V at 300 ns, and the buffer's DNP at
* {otc} V at 200 ns.
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
VDDF VDD VSS PWL(0 {vdd} {trp - 20n} {vdd} {trp} {vdd + r} {trp + 20n} {vdd})
VF F VSS PWL(0 {fb} 140n {fb} 150n {f1} 160n {fb} 290n {fb} 300n {f2} 310n {fb})
BN NODE0 VSS V = {rel} > 0.5 ? v(VDD) + v(F) : v(F)
EOUT OUT VSS PAD1 VSS 1
VN1 NODE1 VSS 0
VN2 NODE2 VSS 0
VN3 NODE3 VSS 0
VBUS BUS VSS 0
VON0 ON0 VSS 0
VON1 ON1 VSS 0
VON2 ON2 VSS 0
VON3 ON3 VSS 0
VONB0 ONB0 VSS 0
VONB1 ONB1 VSS 0
VONB2 ONB2 VSS 0
VONB3 ONB3 VSS 0
XS0 VSS hbm_tsw_nodes pk=0
XS1 VSS hbm_tsw_nodes pk={ota}
XS2 VSS hbm_tsw_nodes pk=0
XS3 VSS hbm_tsw_nodes pk=0
XL0 VSS hbm_lvsh_nodes pk=0
XL1 VSS hbm_lvsh_nodes pk=0
XL2 VSS hbm_lvsh_nodes pk={otb}
XL3 VSS hbm_lvsh_nodes pk=0
XB VSS hbm_buf_nodes
.ends zebin

* T-switch's inner nodes: MID peaks at {pk} at 150 ns
.subckt hbm_tsw_nodes VSS pk=0
VMID MID VSS PWL(0 0 140n 0 150n {pk} 160n 0)
VSH SH VSS 0
.ends hbm_tsw_nodes

* level shifter's inner nodes: B peaks at {pk} at 300 ns
.subckt hbm_lvsh_nodes VSS pk=0
VINB INB VSS 0
VA A VSS 0
VB B VSS PWL(0 0 290n 0 300n {pk} 310n 0)
VX X VSS 0
VXB XB VSS 0
.ends hbm_lvsh_nodes

* buffer's input pair nodes: DNP peaks at {otc} at 200 ns
.subckt hbm_buf_nodes VSS
XCORE VSS hbm_core_nodes
.ends hbm_buf_nodes
.subckt hbm_core_nodes VSS
VDNP DNP VSS PWL(0 0 190n 0 200n {otc} 210n 0)
VDNM DNM VSS 0
VDPP DPP VSS 0
VDPM DPM VSS 0
VTN TN VSS 0
VTP TP VSS 0
.ends hbm_core_nodes
