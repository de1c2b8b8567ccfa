* zebin_fold: the summing stage. IA and IB (sinks from zebin_core) enter NMOS common-gate cascodes;
* IB's cascode feeds the diode side of a wide-swing cascoded PMOS mirror whose copy sources IB into X,
* where IA's cascode sinks IA. So X carries IB - IA: X falls as INP rises (sign chain, design review R1).
* The cascodes hold both selection outputs and both mirror halves at equal Vds, whatever X does.
.subckt zebin_fold IA IB X VDD VSS VBNF VBPC
* NMOS cascodes, 7.5 uA each, on VBNF (a replica stack in zebin_bias): IA and IB sit at the
* selection output devices' own Vgs (~1.2 V), so those stay saturated; at 0.45 V they were in
* triode and the stage lost a quarter of its gm (docs/failures.md).
XCA X VBNF IA VSS sg13_hv_nmos w=10u l=1u
XCB YB VBNF IB VSS sg13_hv_nmos w=10u l=1u
* PMOS mirror: 1.5 units (15u/5u) at 7.5 uA, strong inversion for match; cascodes 15u/1u on VBPC.
* The diode connection is taken at the cascode's drain (YB), the wide-swing form.
XMB1 MB YB VDD VDD sg13_hv_pmos w=15u l=5u
XMB2 YB VBPC MB VDD sg13_hv_pmos w=15u l=1u
XMA1 MA YB VDD VDD sg13_hv_pmos w=15u l=5u
XMA2 X VBPC MA VDD sg13_hv_pmos w=15u l=1u
.ends zebin_fold
