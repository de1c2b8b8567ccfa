* zebin_bias: the buffer's one reference. A beta multiplier (rppd) sets IREF = 5 uA at tt; every
* current in the buffer is a copy of it through the unit devices below, so the pairs' gm follows
* 1/R and not the threshold voltages. A start-up branch leaves the zero-current state.
* Outputs (gate voltages, no DC load):
*   VBN   NMOS unit W=5u L=5u carries 5 uA (strong inversion, gm/ID ~6: low mirror mismatch)
*   VBNC  NMOS cascode gate: a unit sink under a cascode of 5u/1u per 5 uA keeps ~0.45 V Vds
*   VBP   PMOS unit W=10u L=5u sources 5 uA
*   VBPC  PMOS cascode gate: a unit source under a cascode of 10u/1u per 5 uA keeps ~0.6 V Vsd
*   VBNF  summing-stage cascode gate: a replica stack (selection output device under its cascode),
*         so the selection's output devices keep Vds = their own Vgs, well in saturation
* Budget (architecture, supply current): bias 20 uA; this block draws 5 x 5 uA + the start-up's
* sub-uA bleed.
.subckt zebin_bias VDD VSS VBN VBNC VBP VBPC VBNF VBNP
* Beta multiplier. MN1:MN2 = 1:4 in moderate inversion; RB sets IREF = 5 uA (about 16 kOhm).
* PMOS side 1:1 in unit devices, so VBP is the unit source gate directly.
XP1 VBP VBP VDD VDD sg13_hv_pmos w=10u l=5u
XP2 N2 VBP VDD VDD sg13_hv_pmos w=10u l=5u
XN1 N2 N2 VSS VSS sg13_hv_nmos w=10u l=2u
XN2 VBP N2 NS VSS sg13_hv_nmos w=40u l=2u ng=4
* 60 squares of rppd (260 ohm/sq at tt); substrate terminal to VSS.
XRB NS VSS VSS rppd w=1u l=60u
* Start-up. XS1 is a weak pull-up (about 0.5 uA) on SU; while the reference is off SU is high and
* XS3 pulls VBP down, which starts current in both branches. Once IREF flows, XS2 (a unit sink,
* 5 uA) holds SU near VSS and XS3 is off.
XS1 SU VSS VDD VDD sg13_hv_pmos w=0.5u l=80u
XS2 SU VBN VSS VSS sg13_hv_nmos w=10u l=5u
XS3 VBP SU VSS VSS sg13_hv_nmos w=1u l=2u
* VBN: a unit NMOS diode fed by a unit PMOS copy of IREF.
XP3 VBN VBP VDD VDD sg13_hv_pmos w=10u l=5u
XN3 VBN VBN VSS VSS sg13_hv_nmos w=10u l=5u
* VBNC: 5 uA into a diode of a quarter of the unit's W/L (5u/20u): Vgs = Vth + 2 Vov, so a unit
* under a 5u/1u cascode keeps about Vov + 0.1 V across it.
XP4 VBNC VBP VDD VDD sg13_hv_pmos w=5u l=5u
XN4 VBNC VBNC VSS VSS sg13_hv_nmos w=5u l=20u
* VBPC: the PMOS mirror image, a 10u/20u diode fed by a unit NMOS sink.
XN5 VBPC VBN VSS VSS sg13_hv_nmos w=5u l=5u
XP5 VBPC VBPC VDD VDD sg13_hv_pmos w=5u l=20u
* VBNF: 5 uA through a replica of the selection's output device (3u/8u at 7.5 uA scaled to 2u/8u
* at 5 uA) under a replica of the summing stage's cascode (10u/1u at 7.5 uA scaled to 6.7u/1u).
XP6 VBNF VBP VDD VDD sg13_hv_pmos w=5u l=5u
XN6 VBNF VBNF NF1 VSS sg13_hv_nmos w=3.4u l=1u
XN7 NF1 NF1 VSS VSS sg13_hv_nmos w=1u l=8u
* VBNP: gate of the fold cascodes at the p pair's drains (first cut: the VBNC generator, copied).
XP7 VBNP VBP VDD VDD sg13_hv_pmos w=5u l=5u
XN8 VBNP VBNP QP VSS sg13_hv_nmos w=30u l=1u
XP8 QP VSS VSS QP sg13_hv_pmos w=150u l=1u
.ends zebin_bias
