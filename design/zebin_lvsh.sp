* zebin_lvsh: level shifter for one channel, IN 0/VCORE (1.08-1.32 V) to ON/ONB 0/VDD
* (3.0-3.6 V). ON = VDD closes the channel.
* Cross-coupled PMOS latch (A, B) pulled down by IN and its inverse; ON = NOT A, ONB = NOT B.
* Each edge moves the pulled-down side first: closing, A falls (ON rises) before the weak XP2
* raises B (ONB falls); opening, B falls (ONB rises) before the weak XP1 raises A (ON falls). So
* TG's NMOS closes first and opens last, and the shunt, which follows ON in zebin_tsw, is open
* before TG's PMOS conducts and closes only after ON has fallen.
* VCORE absent (design review R6): a detector node X in the VDD domain is high while VCORE is
* below an NMOS threshold and then pulls B low: ON low, ONB high (at power-up at once; after a
* brown-out only as fast as leakage, see the detector below).
* No static current when settled: every path is CMOS; X is held by a half latch, not a ratio.
.subckt zebin_lvsh IN ON ONB VCORE VDD VSS
* IN's inverse in the VCORE domain (hv devices at 1.08 V, Vth ~0.66 V at ss, -40 C).
XPI INB IN VCORE VCORE sg13_hv_pmos w=2u l=0.45u
XNI INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u
* Latch pull-downs: gates at VCORE only (0.4 V overdrive at ss, -40 C, 1.08 V), so they are wide;
* they must overpower the PMOS pull-ups at VDD 3.6 V (sf) with margin.
XN1 A IN  VSS VSS sg13_hv_nmos w=4u l=0.45u
XN2 B INB VSS VSS sg13_hv_nmos w=4u l=0.45u
* Latch pull-ups: weak (0.5u/2u), the ratio against XN1/XN2 sets switching at the worst corner.
XP1 A B VDD VDD sg13_hv_pmos w=0.5u l=2u
XP2 B A VDD VDD sg13_hv_pmos w=0.5u l=2u
* Drivers: each output drives one T-switch (two 4u/0.6u NMOS gates and the shunt inverter on ON,
* two 8u/0.6u PMOS gates on ONB, ~20 fF): a few ns.
XP5 ONB B VDD VDD sg13_hv_pmos w=2u l=0.45u
XN5 ONB B VSS VSS sg13_hv_nmos w=1u l=0.45u
XP6 ON A VDD VDD sg13_hv_pmos w=2u l=0.45u
XN6 ON A VSS VSS sg13_hv_nmos w=1u l=0.45u
* VCORE detector. XND pulls X low once VCORE passes its threshold. While VCORE is absent X is high:
* CX (37 fF) couples it up with VDD at power-up, and the half latch XPK (gate XB = NOT X) holds it
* there. XND (1u/0.45u at VCORE 1.08 V) overpowers the weak keeper (0.3u/4u) once VCORE comes.
* After a VCORE brown-out with a channel on, only XPL's off-state leakage raises X: ON fell 0.6 ms
* after VCORE at ff, not within 100 ms at tt or ss (unit runs outside CI). A faster brown-out
* response needs a pull-up current on X, i.e. static current: not in this first cut.
XND X VCORE VSS VSS sg13_hv_nmos w=1u l=0.45u
XPK X XB VDD VDD sg13_hv_pmos w=0.3u l=4u
XPL X VDD VDD VDD sg13_hv_pmos w=2u l=0.45u
XCX VDD X cap_cmim w=5u l=5u
XPX XB X VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XNX XB X VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* X high pulls B low, so XP1 raises A: ON low, ONB high (channel off).
XNR B X VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends zebin_lvsh
