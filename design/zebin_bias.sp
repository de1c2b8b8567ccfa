* ZEBIN bias reference
.subckt zebin_bias VDD VSS VBN VBNC VBP VBPC VBNF VBNP

* set IREF with a beta multiplier
* Every current in the buffer copies IREF = 5 uA through unit devices (NMOS 10u/5u, PMOS 10u/5u, in
* strong inversion for match), so the pairs' gm follows 1/R, not the thresholds. The block draws
* 25 uA and the start-up's sub-uA bleed.
XP1 VBP VBP VDD VDD sg13_hv_pmos w=10u l=5u           $ 1:1 units: VBP is the unit source's gate
XP2 N2 VBP VDD VDD sg13_hv_pmos w=10u l=5u
XN1 N2 N2 VSS VSS sg13_hv_nmos w=10u l=2u
XN2 VBP N2 NS VSS sg13_hv_nmos w=40u l=2u ng=4        $ 1:4 in moderate inversion
XRB NS VSS VSS rppd w=1u l=60u                        $ 60 squares at 260 ohm/sq, ~16 kOhm: 5 uA

* start the reference
* XS1 is a weak pull-up (about 0.5 uA) on SU: while the reference is off, SU is high and XS3 pulls
* VBP down, which starts current in both branches. Once IREF flows, XS2 holds SU near VSS and XS3 is
* off.
XS1 SU VSS VDD VDD sg13_hv_pmos w=0.5u l=80u
XS2 SU VBN VSS VSS sg13_hv_nmos w=10u l=5u            $ unit sink
XS3 VBP SU VSS VSS sg13_hv_nmos w=1u l=2u

* make VBN
XP3 VBN VBP VDD VDD sg13_hv_pmos w=10u l=5u           $ unit source, 5 uA
XN3 VBN VBN VSS VSS sg13_hv_nmos w=10u l=5u           $ unit sink's diode

* make VBNC
* An eighth of the unit's W/L at half its current: Vgs = Vth + 2 Vov, so a unit sink under a 5u/1u
* cascode (per 5 uA) keeps about 0.25 V across it (tt). In moderate inversion that is only 25 to
* 35 mV above Vdsat; the cascode still holds the tail. Keep the diode: at 5u/30u (0.1 V of margin)
* the n tail rose ~1 %, the hand-over at ss settled in 833 ns against 708 and gm ripple at ff rose
* from 8.5 to 9.1 %.
XP4 VBNC VBP VDD VDD sg13_hv_pmos w=5u l=5u           $ half unit, 2.5 uA
XN4 VBNC VBNC VSS VSS sg13_hv_nmos w=5u l=20u

* make VBPC
* The PMOS mirror image: a unit source under a 10u/1u cascode (per 5 uA) keeps about 0.5 V.
XN5 VBPC VBN VSS VSS sg13_hv_nmos w=5u l=5u           $ half unit, 2.5 uA
XP5 VBPC VBPC VDD VDD sg13_hv_pmos w=5u l=20u

* make VBNF
* A replica stack holds IA and IB near 1.0 V, some 0.3 V above the selection output devices'
* Vdsat: low enough that X, a follower's Vgs above the output driver's gate, clears the fold
* cascode at ff, and high enough that the selection outputs stay saturated.
XP6 VBNF VBP VDD VDD sg13_hv_pmos w=5u l=5u           $ half unit, 2.5 uA
XN6 VBNF VBNF NF1 VSS sg13_hv_nmos w=3.4u l=1u        $ fold cascode 10u/1u at 7.5 uA, scaled to 2.5 uA
XN7 NF1 NF1 VSS VSS sg13_hv_nmos w=3u l=8u            $ selection output 3u/8u at 7.5 uA, at a third of its density

* make VBNP
* An NMOS diode on a PMOS diode: VBNP tracks |Vtp|, and holds the p pair's drains, under zebin_core's
* fold cascodes, near 0.5 V (tt), below cm + |Vtp| at cm = 0.1 V.
XP7 VBNP VBP VDD VDD sg13_hv_pmos w=5u l=5u           $ half unit, 2.5 uA
XN8 VBNP VBNP QP VSS sg13_hv_nmos w=30u l=1u
XP8 QP VSS VSS QP sg13_hv_pmos w=150u l=1u            $ well on its source QP
* estimate XP8's well junction
* Its own n-well on QP reaches the substrate through the kit's n-well junction (ddnwpsub), which no
* device model holds and signoff does not take in a schematic: here its capacitance at QP = 1 V for
* a well of 27 um x 19 um (ten 15 um fingers with their tap), an estimate until the block is drawn.
Cwell_qp QP VSS 58f                                  $ 513 um^2, 92 um of edge
.ends zebin_bias
