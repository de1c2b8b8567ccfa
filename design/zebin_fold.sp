* ZEBIN summing stage
.subckt zebin_fold IA IB X VDD VSS VBNF VBPC

* hold IA and IB under cascodes
* X carries IB - IA, so X falls as INP rises (sign chain, design review R1). The cascodes keep both
* selection outputs and both mirror halves at equal Vds, whatever X does.
* VBNF (a replica stack) holds IA and IB near 1.0 V, about 0.3 V above the selection output devices'
* Vdsat; on VBNC they sat at 0.45 V, in triode, and the stage lost a quarter of its gm (doc/failures.md).
XCA X VBNF IA VSS sg13_hv_nmos w=10u l=1u             $ 8.1 uA at tt (6.1 ss, 10.8 ff)
XCB YB VBNF IB VSS sg13_hv_nmos w=10u l=1u

* mirror IB into X
* Wide swing: the diode is taken at the cascode's drain YB.
XMB1 MB YB VDD VDD sg13_hv_pmos w=15u l=5u            $ 1.5 units at 8.1 uA (tt): strong inversion for match
XMB2 YB VBPC MB VDD sg13_hv_pmos w=15u l=1u           $ cascode on VBPC
XMA1 MA YB VDD VDD sg13_hv_pmos w=15u l=5u
XMA2 X VBPC MA VDD sg13_hv_pmos w=15u l=1u
.ends zebin_fold
