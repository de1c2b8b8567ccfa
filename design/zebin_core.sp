* ZEBIN input stage
.subckt zebin_core INP INM IA IB VDD VSS VBN VBNC VBP VBPC VBNP

* sink the n pair's tail
XTN1 TNC VBN VSS VSS sg13_hv_nmos w=30u l=5u ng=3     $ 3 units, 15 uA; Vds 21 mV over Vdsat at ss (make op)
XTN2 TN VBNC TNC VSS sg13_hv_nmos w=15u l=1u ng=3     $ cascode: tail within ~1% over cm

* steer the n pair
* Bodies at VSS: no isolated p-well.
XN1 DNP INP TN VSS sg13_hv_nmos w=46u l=2u ng=4       $ 92 um^2 a device: 1.0 mV a pair (7 mV um)
XN2 DNM INM TN VSS sg13_hv_nmos w=46u l=2u ng=4       $ gm/ID ~15: slope factor moves little with V_SB

* sense the n pair's currents
XSN1 DNP DNP VDD VDD sg13_hv_pmos w=40u l=2u ng=4     $ Vsg ~0.8 V: n pair saturated at cm = VDD-0.1 V
XSN2 DNM DNM VDD VDD sg13_hv_pmos w=40u l=2u ng=4     $ 80 um^2: 0.5 mV a device

* push In(INP) to branch A, In(INM) to branch B
XSN3 DAN DNP VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XSN4 DBN DNM VDD VDD sg13_hv_pmos w=40u l=2u ng=4

* source the p pair's tail
XTP1 TPC VBP VDD VDD sg13_hv_pmos w=30u l=5u ng=3     $ 3 units, 15 uA
XTP2 TP VBPC TPC VDD sg13_hv_pmos w=30u l=1u ng=3     $ cascode

* steer the p pair
* Bodies on TP (own n-well): no body effect, so gm does not move with cm.
XP1 DPP INP TP TP sg13_hv_pmos w=80u l=1u ng=8        $ 80 um^2 a device: 0.7 mV a pair (4.5 mV um)
XP2 DPM INM TP TP sg13_hv_pmos w=80u l=1u ng=8        $ gm/ID ~16 at 7.5 uA: matches the n pair

* fold the p pair's currents
* Each drain sits on a 15 uA sink, held near 0.5 V by VBNP (zebin_bias), so the p pair stays
* saturated at cm = 0.1 V (its drain may rise to cm + |Vtp|). The cascode passes 15 uA - Ip upward.
XFA1 DPM VBN VSS VSS sg13_hv_nmos w=78.75u l=14u ng=3  $ 15.6 uA, W trimmed to L 14u (a finger on the 5 nm grid); 1103 um^2: 0.19 mV of step
XFA2 DAP VBNP DPM VSS sg13_hv_nmos w=15u l=1u ng=3
XFB1 DPP VBN VSS VSS sg13_hv_nmos w=78.75u l=14u ng=3
XFB2 DBP VBNP DPP VSS sg13_hv_nmos w=15u l=1u ng=3

* unfold them into the cells
* What the cascode leaves of the source, 15.3 uA - (15 uA - Ip) = Ip + 0.3 uA, enters the cell:
* Ip(INM) into branch A, Ip(INP) into branch B. Keep the 2% excess: it makes the p side win the
* mid-range decisions by a set margin.
* Unfold before selecting: a maximum taken after a fold would be a minimum.
XUA DAP VBP VDD VDD sg13_hv_pmos w=62.7u l=10u ng=3   $ 15.9 uA, 2% over the fold sink at L 10u: 0.10 mV of step
XUB DBP VBP VDD VDD sg13_hv_pmos w=62.7u l=10u ng=3

* select the larger current, branch A: IA = max(In(INP), Ip(INM))
* IA rises and IB falls with INP - INM, so IA - IB = gm (INP - INM), with the gm of whichever pair
* carries its full tail.
* Winner-take-all after Eltawil and Soliman, section II.B, modified: the inputs enter the drains of
* XW1 and XW2 on one gate G; the followers XW3 and XW4 drive G from the higher drain. The smaller
* input's drain falls until its clamp (below) holds it and its follower turns off, so G carries the
* larger current and XW5 copies it. Keep G's pole well above the drain's: with 5 uA followers and 10u/8u devices the
* cell rang (doc/failures.md).
XWA1 DAP GA VSS VSS sg13_hv_nmos w=3u l=8u            $ Vov ~0.7 V: mismatch a fifth input-referred; 24 um^2: G fast
XWA2 DAN GA VSS VSS sg13_hv_nmos w=3u l=8u
XWA3 VDD DAP GA VSS sg13_hv_nmos w=10u l=1u
XWA4 VDD DAN GA VSS sg13_hv_nmos w=10u l=1u
XWA6 GA VBN VSS VSS sg13_hv_nmos w=20u l=5u ng=2      $ 2 units, 10 uA: G's pole high
XWA5 IA GA VSS VSS sg13_hv_nmos w=3u l=8u

* clamp branch A's losing drain near the winner's level
* A losing drain fell into its sink's triode, 2 V under the winner, and climbed back only on the few
* tenths of a uA between the inputs when the winner changed (doc/failures.md). Each clamp, a
* follower from CLA, holds a losing drain 0.27-0.47 V under the winner at tt, 0.28-0.52 V at ff and
* 0.48-0.63 V at ss, where CLA meets VDD (make op, schematic, the three common modes), and sits
* under its threshold on the winning one, so it passes nothing into the branch.
XWA7 VDD CLA DAP VSS sg13_hv_nmos w=2u l=1u     $ up to the tail's 15 uA into a starved loser's sink
XWA8 VDD CLA DAN VSS sg13_hv_nmos w=2u l=1u

* bias the clamps from a replica of the winning drain
* CLA = the input's Vgs + the follower's + the clamp's, the first two at a quarter of their density:
* that shortfall is the clamp's margin under the winner, and it tracks the winner over corners and cm.
* XWA9 is in triode at tt and ss: CLA sits 0.21 V under VDD at tt and 0.04 V at ss, so it passes
* 2.3 uA at tt and 0.7 uA at ss, and CLA follows VDD there (saturated at ff: 0.58 V, 3.4 uA). It biases the clamps only, not the signal path.
XWA9 CLA VBP VDD VDD sg13_hv_pmos w=5u l=5u     $ half unit, 2.5 uA
XWA10 CLA CLA RA2 VSS sg13_hv_nmos w=2u l=1u    $ the clamps' Vgs
XWA11 RA2 RA2 RA1 VSS sg13_hv_nmos w=10u l=1u   $ the follower's at a quarter of its 10 uA
XWA12 RA1 RA1 VSS VSS sg13_hv_nmos w=2u l=8u    $ the input's at a quarter of its density: 0.25 V short

* select the larger current, branch B: IB = max(In(INM), Ip(INP))
XWB1 DBP GB VSS VSS sg13_hv_nmos w=3u l=8u
XWB2 DBN GB VSS VSS sg13_hv_nmos w=3u l=8u
XWB3 VDD DBP GB VSS sg13_hv_nmos w=10u l=1u
XWB4 VDD DBN GB VSS sg13_hv_nmos w=10u l=1u
XWB6 GB VBN VSS VSS sg13_hv_nmos w=20u l=5u ng=2
XWB5 IB GB VSS VSS sg13_hv_nmos w=3u l=8u

* clamp branch B's losing drain near the winner's level
XWB7 VDD CLB DBP VSS sg13_hv_nmos w=2u l=1u
XWB8 VDD CLB DBN VSS sg13_hv_nmos w=2u l=1u

* bias the clamps from a replica of the winning drain
XWB9 CLB VBP VDD VDD sg13_hv_pmos w=5u l=5u
XWB10 CLB CLB RB2 VSS sg13_hv_nmos w=2u l=1u
XWB11 RB2 RB2 RB1 VSS sg13_hv_nmos w=10u l=1u
XWB12 RB1 RB1 VSS VSS sg13_hv_nmos w=2u l=8u
.ends zebin_core
