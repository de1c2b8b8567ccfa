* ZEBIN test stub: HBM node, rail and device nets as set waveforms

* Test stub for the HBM benches (a test input, not the IP; ideal elements on purpose). zebin: holds
* its VDD pin (the bench's rail) at {vdd0}, plus a triangle of {r} volts 40 ns wide peaking at {trp}
* and a dip of {rn} volts peaking at 400 ns; NODE0 is F, or VDD + F when {rel} = 1, where F sits
* at {fb} and rises or falls to {f1} at 150 ns and to {f2} at 300 ns in triangles 20 ns wide. The
* pulse's current goes into the bench's pad diodes and the held rail; PAD0 itself draws nothing.
* Every net that the benches save is a source; most sit at 0 V. Between them sit real kit devices,
* which the stress reader finds in the flattened netlist:
*   x1.xl0.xn2, x1.xl1.xn2 (l {ll}): drain B peaks at {vb} (300 ns) and {vb2} (150 ns), gate at 0 V
*   x1.xl2.xn2, x1.xl3.xn2 (l {ll}): every terminal at 0 V
*   x1.xsK.xn1 (l 0.6 um): drain NODEK, gate ONK and source MID at 0 V
*   x1.xb.xcore.x1 (l 2 um): gate BUS peaks at {vg} (200 ns), source TN and drain DNP at BUS - {vov}
*     always, body at VSS
*   x1.xnh (l 1 um), where {hid} = 1: drain on x1.hid, a net that no bench saves
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
VDDF VDD VSS PWL(0 {vdd0} {trp - 20n} {vdd0} {trp} {vdd0 + r} {trp + 20n} {vdd0} 380n {vdd0} 400n {vdd0 + rn} 420n {vdd0})
VF F VSS PWL(0 {fb} 140n {fb} 150n {f1} 160n {fb} 290n {fb} 300n {f2} 310n {fb})
BN NODE0 VSS V = {rel} > 0.5 ? v(VDD) + v(F) : v(F)
EOUT OUT VSS PAD1 VSS 1
VN1 NODE1 VSS 0
VN2 NODE2 VSS 0
VN3 NODE3 VSS 0
VBUS BUS VSS PWL(0 0 190n 0 200n {vg} 210n 0)
VON0 ON0 VSS 0
VON1 ON1 VSS 0
VON2 ON2 VSS 0
VON3 ON3 VSS 0
VONB0 ONB0 VSS 0
VONB1 ONB1 VSS 0
VONB2 ONB2 VSS 0
VONB3 ONB3 VSS 0
XS0 NODE0 ON0 VSS hbm_tsw_nodes
XS1 NODE1 ON1 VSS hbm_tsw_nodes
XS2 NODE2 ON2 VSS hbm_tsw_nodes
XS3 NODE3 ON3 VSS hbm_tsw_nodes
XL0 VSS hbm_lvsh_nodes pk={vb} tpk=300n
XL1 VSS hbm_lvsh_nodes pk={vb2} tpk=150n
XL2 VSS hbm_lvsh_nodes pk=0 tpk=300n
XL3 VSS hbm_lvsh_nodes pk=0 tpk=300n
XB BUS VSS hbm_buf_nodes
* outrun the benches' step limit, where {fast} = 1: 20 GHz into 1 kOhm and 1 pF
.if (fast == 1)
VFAST FS VSS SIN(0 1 20G)
RFAST FS FC 1k
CFAST FC VSS 1p
.endif
* place a device on a net that the benches do not save, where {hid} = 1
.if (hid == 1)
VHID HID VSS 0
XNH HID VSS VSS VSS sg13_hv_nmos w=1u l=1u
.endif
.ends zebin

* T-switch's inner nodes, and its pin-side NMOS
.subckt hbm_tsw_nodes NODE ON VSS
VMID MID VSS 0
VSH SH VSS 0
XN1 NODE ON MID VSS sg13_hv_nmos w=4u l=0.6u
.ends hbm_tsw_nodes

* level shifter's inner nodes, and its latch's NMOS: B peaks at {pk} at {tpk}
.subckt hbm_lvsh_nodes VSS pk=0 tpk=300n
VINB INB VSS 0
VA A VSS 0
VB B VSS PWL(0 0 {tpk - 10n} 0 {tpk} {pk} {tpk + 10n} 0)
VX X VSS 0
VXB XB VSS 0
XN2 B INB VSS VSS sg13_hv_nmos w=1u l={ll}
.ends hbm_lvsh_nodes

* buffer's nodes
.subckt hbm_buf_nodes BUS VSS
VVBN VBN VSS 0
VVBNC VBNC VSS 0
VVBNF VBNF VSS 0
VVBNP VBNP VSS 0
VVBP VBP VSS 0
VVBPC VBPC VSS 0
VX X VSS 0
VIA IA VSS 0
VIB IB VSS 0
XBIAS VSS hbm_bias_nodes
XCORE BUS VSS hbm_core_nodes
XFOLD VSS hbm_fold_nodes
XOUT VSS hbm_out_nodes
.ends hbm_buf_nodes

.subckt hbm_bias_nodes VSS
VN2 N2 VSS 0
VNF1 NF1 VSS 0
VNS NS VSS 0
VQP QP VSS 0
VSU SU VSS 0
.ends hbm_bias_nodes

* input stage's nodes, and its n pair's INP device: TN and DNP at BUS - {vov}
.subckt hbm_core_nodes BUS VSS
VCLA CLA VSS 0
VCLB CLB VSS 0
VDAN DAN VSS 0
VDAP DAP VSS 0
VDBN DBN VSS 0
VDBP DBP VSS 0
VDNM DNM VSS 0
BDNP DNP VSS V = v(BUS) - {vov}
VDPM DPM VSS 0
VDPP DPP VSS 0
VGA GA VSS 0
VGB GB VSS 0
VRA1 RA1 VSS 0
VRA2 RA2 VSS 0
VRB1 RB1 VSS 0
VRB2 RB2 VSS 0
BTN TN VSS V = v(BUS) - {vov}
VTNC TNC VSS 0
VTP TP VSS 0
VTPC TPC VSS 0
X1 DNP BUS TN VSS sg13_hv_nmos w=10u l=2u
.ends hbm_core_nodes

.subckt hbm_fold_nodes VSS
VMA MA VSS 0
VMB MB VSS 0
VYB YB VSS 0
.ends hbm_fold_nodes

.subckt hbm_out_nodes VSS
VG G VSS 0
VNL NL VSS 0
VOP OP VSS 0
VPB PB VSS 0
VPBF PBF VSS 0
VPCG PCG VSS 0
VPM PM VSS 0
VXZ XZ VSS 0
.ends hbm_out_nodes
