* ZEBIN level shifter
.subckt zebin_lvsh IN ON ONB VCORE VDD VSS

* rate every device for the zap
* An unpowered 1 kV HBM zap lifts VDD to about 5.5 V with VCORE at 0 V (hbm_pos, the kit's rail
* clamp at 0.6 A). The HV NMOS's BVDSS is 5.3 V minimum at L = 0.45 um, and BVDSS and gate oxide
* are rated at L >= 0.6 um (SG13G2 Process Specification), so no device here is shorter. Each
* width was scaled from its 0.45 um first cut to keep W/L, and with it every ratio and race
* (architecture, "Budgets", HBM; design review R41).
* The longer NMOS's higher threshold raises the latch's trip on IN from 0.82 to 0.87 V at ss,
* -40 C, 3.6 V: 0.21 V under VCORE's 1.08 V.

* invert IN in the VCORE domain
XPI INB IN VCORE VCORE sg13_hv_pmos w=2.67u l=0.6u   $ hv at 1.08 V: |Vth| 0.78 V (ss, -40 C)
XNI INB IN VSS VSS sg13_hv_nmos w=1.33u l=0.6u       $ half XPI: hole mobility

* pull the latch down
* ON = NOT A and ONB = NOT B, so each edge moves the pulled-down side first: closing, A falls (ON
* rises) before the weak XP2 raises B (ONB falls); opening, B falls (ONB rises) before XP1 raises A
* (ON falls). TG's NMOS thus closes first and opens last, and the shunt, which follows ON in
* zebin_tsw, is open before TG's PMOS conducts and closes only after ON has fallen ("Design
* failures").
XN1 A IN  VSS VSS sg13_hv_nmos w=5.33u l=0.6u   $ wide: 0.38 V overdrive at 1.08 V, ss, -40 C
XN2 B INB VSS VSS sg13_hv_nmos w=5.33u l=0.6u   $ as XN1: beats XP2 at 3.6 V (sf) with margin

* hold the latch
XP1 A B VDD VDD sg13_hv_pmos w=0.5u l=2u   $ weak: the ratio to XN1 sets switching at the worst corner
XP2 B A VDD VDD sg13_hv_pmos w=0.5u l=2u   $ as XP1

* drive the T-switch gates
XP5 ONB B VDD VDD sg13_hv_pmos w=2.67u l=0.6u   $ one T-switch's gates: a few ns
XN5 ONB B VSS VSS sg13_hv_nmos w=1.33u l=0.6u   $ half XP5: hole mobility
XP6 ON A VDD VDD sg13_hv_pmos w=2.67u l=0.6u    $ as XP5
XN6 ON A VSS VSS sg13_hv_nmos w=1.33u l=0.6u    $ as XN5

* detect VCORE
* X is high while VCORE is below an NMOS threshold (design review R6): XPL pulls it up, CX couples
* it up with VDD at power-up and the half latch XPK holds it. XND pulls it low once VCORE comes.
* XPL's gate sits on VCORE, so it passes its ~0.1 uA only while VCORE is there and pulls up three
* times harder once VCORE is lost: a brown-out opens the channel in microseconds, where an off
* device's leakage alone took 0.6 ms at ff and over 100 ms at tt ("Design failures").
XND X VCORE VSS VSS sg13_hv_nmos w=1.33u l=0.6u    $ overpowers the keeper at VCORE 1.08 V
XPK X XB VDD VDD sg13_hv_pmos w=0.3u l=4u          $ weak keeper
XPL X VCORE VDD VDD sg13_hv_pmos w=0.3u l=100u     $ long: ~0.1 uA static at tt, 0.3 uA without VCORE
XCX VDD X cap_cmim w=5u l=5u                       $ 37 fF
XPX XB X VDD VDD sg13_hv_pmos w=0.67u l=0.6u       $ small: drives XPK's gate alone
XNX XB X VSS VSS sg13_hv_nmos w=0.67u l=0.6u       $ as XPX

* hold the channel off without VCORE
XNR B X VSS VSS sg13_hv_nmos w=1.33u l=0.6u   $ X high: B low, so ON low, ONB high
.ends zebin_lvsh
