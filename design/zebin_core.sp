* zebin_core: the buffer's rail-to-rail input stage with maximum-current selection.
* An n pair and a p pair share the inputs; each pair's drain currents are brought, unfolded, into two
* winner-take-all cells, one a branch:
*   IA = max(In(INP), Ip(INM))   both rise with INP - INM
*   IB = max(In(INM), Ip(INP))   both fall with INP - INM
* so IA - IB = gm * (INP - INM), with gm that of whichever pair carries its full tail current.
* The maximum is taken on copies of the pair currents themselves: the p pair is folded for headroom
* and unfolded again by a matched source before the selection (a maximum after a fold would be a
* minimum). IA and IB leave as sinks (drains of XWA5, XWB5) into zebin_fold.
* Budget (architecture): tails 2 x 15 uA; selection with its mirrors 45 uA (here 2 x 15 uA unfold,
* 15 uA n-side mirror copies, 2 x 5 uA follower bias; IA + IB are drawn through zebin_fold).
.subckt zebin_core INP INM IA IB VDD VSS VBN VBNC VBP VBPC VBNP
*
* ---- n pair and its tail ----
* Tail: 3 unit sinks (15 uA) under a cascode, so the tail holds within ~1% while the pair's source
* moves with the common mode (gm ripple term 'tail current against cm').
XTN1 TNC VBN VSS VSS sg13_hv_nmos w=30u l=5u ng=3
XTN2 TN VBNC TNC VSS sg13_hv_nmos w=15u l=1u ng=3
* Pair: W*L = 80 um^2 a device for 1.1 mV offset (7 mV um); gm/ID ~15 at 7.5 uA (moderate
* inversion keeps the slope factor's move with V_SB small). Body at VSS: no isolated p-well.
XN1 DNP INP TN VSS sg13_hv_nmos w=46u l=2u ng=4
XN2 DNM INM TN VSS sg13_hv_nmos w=46u l=2u ng=4
* n-side sense: PMOS diodes at the pair's drains. Vsg ~0.8 V leaves the n pair saturated at
* cm = VDD - 0.1 V (its Vgs grows with V_SB there). 40u/2u: W*L = 80 um^2 for 0.5 mV a device.
XSN1 DNP DNP VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XSN2 DNM DNM VDD VDD sg13_hv_pmos w=40u l=2u ng=4
* Copies push In(INP) into branch A's cell, In(INM) into branch B's.
XSN3 DAN DNP VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XSN4 DBN DNM VDD VDD sg13_hv_pmos w=40u l=2u ng=4
*
* ---- p pair and its tail ----
* Tail: 3 unit sources (15 uA) under a cascode.
XTP1 TPC VBP VDD VDD sg13_hv_pmos w=30u l=5u ng=3
XTP2 TP VBPC TPC VDD sg13_hv_pmos w=30u l=1u ng=3
* Pair: W*L = 80 um^2 for 0.7 mV offset (4.5 mV um); gm/ID ~16 at 7.5 uA to match the n pair.
* Body tied to the common source (own n-well): no body effect, so its gm does not move with cm.
XP1 DPP INP TP TP sg13_hv_pmos w=80u l=1u ng=8
XP2 DPM INM TP TP sg13_hv_pmos w=80u l=1u ng=8
* Fold: each drain sits on a 15 uA unit sink at ~0.45 V, so the p pair stays saturated at
* cm = 0.1 V (its drain may rise to cm + |Vtp| ~ 0.7 V). The cascode passes 15 uA - Ip upward.
XFA1 DPM VBN VSS VSS sg13_hv_nmos w=30u l=5u ng=3
XFA2 DAP VBNP DPM VSS sg13_hv_nmos w=15u l=1u ng=3
XFB1 DPP VBN VSS VSS sg13_hv_nmos w=30u l=5u ng=3
XFB2 DBP VBNP DPP VSS sg13_hv_nmos w=15u l=1u ng=3
* Unfold: a matched 15 uA unit source into the cascode's drain; what the cascode does not take,
* 15 uA - (15 uA - Ip) = Ip, enters the cell. Ip(INM) goes to branch A, Ip(INP) to branch B.
XUA DAP VBP VDD VDD sg13_hv_pmos w=30.6u l=5u ng=3
XUB DBP VBP VDD VDD sg13_hv_pmos w=30.6u l=5u ng=3
*
* ---- maximum-current selection, one cell a branch ----
* Winner-take-all (after Eltawil and Soliman, section II.B, modified cell): inputs pushed into
* drains of XW1/XW2 with one common gate G; followers XW3/XW4 drive G from the higher drain, with
* XW6 as their pull-down. The cell whose input is larger holds its drain up, the other's device
* falls into triode and its follower turns off: G carries the larger current, and XW5 copies it.
* XW1, XW2, XW5: deep strong inversion (3u/8u, Vov ~0.7 V, gm/ID ~3), so their mismatch refers to
* the input at a fifth of itself, while their gate area stays small (24 um^2) and G fast.
* XW6: 10 uA (two units) for the followers, so that G's pole (follower gm over three gates) sits
* well above the drain's: with 5 uA and 10u/8u devices the cell rang (docs/failures.md).
XWA1 DAP GA VSS VSS sg13_hv_nmos w=3u l=8u
XWA2 DAN GA VSS VSS sg13_hv_nmos w=3u l=8u
XWA3 VDD DAP GA VSS sg13_hv_nmos w=10u l=1u
XWA4 VDD DAN GA VSS sg13_hv_nmos w=10u l=1u
XWA6 GA VBN VSS VSS sg13_hv_nmos w=20u l=5u ng=2
XWA5 IA GA VSS VSS sg13_hv_nmos w=3u l=8u
XWB1 DBP GB VSS VSS sg13_hv_nmos w=3u l=8u
XWB2 DBN GB VSS VSS sg13_hv_nmos w=3u l=8u
XWB3 VDD DBP GB VSS sg13_hv_nmos w=10u l=1u
XWB4 VDD DBN GB VSS sg13_hv_nmos w=10u l=1u
XWB6 GB VBN VSS VSS sg13_hv_nmos w=20u l=5u ng=2
XWB5 IB GB VSS VSS sg13_hv_nmos w=3u l=8u
.ends zebin_core
