* ZEBIN output stage
.subckt zebin_out X OUT VDD VSS VBP

* copy the reference into an NMOS gate
* The port stays VBP, as the gm bench and the model's blocks wire it.
XO9 NL VBP VDD VDD sg13_hv_pmos w=10u l=5u            $ unit source, 5 uA
XO10 NL NL VSS VSS sg13_hv_nmos w=10u l=5u            $ unit sink's diode

* shift X down to the driver's gate
* The driver is an NMOS on VSS, so supply ripple reaches OUT only through the cascoded source's
* output impedance; a PMOS driver on VDD held X to OUT through Cc while its source moved with VDD
* (PSRR 14.6 dB at 1 MHz, doc/failures.md). The follower puts X about 0.9 V above the driver's gate,
* so the summing stage's NMOS cascode keeps its headroom at ff.
XF VDD X G VSS sg13_hv_nmos w=20u l=1u ng=2           $ gm ~0.3 mS: its noise enters at X
XFS G NL VSS VSS sg13_hv_nmos w=40u l=5u ng=4         $ 4 units, 20.8 uA at tt: follower pole far above p2

* drive OUT from G
* OUT rises as X falls (sign chain, design review R1). XO1 keeps L = 0.5 um, under the rated 0.6 um:
* OUT, its drain, peaks at 3.1 V in the unpowered zap and 3.9 V in the powered one (hbm_pos,
* hbm_src_pos at ff), under the 5.3 V BVDSS that rows hbm_vds_pos and hbm_vds_neg hold it to.
XO1 OUT G VSS VSS sg13_hv_nmos w=60u l=0.5u ng=6      $ 53 uA at gm/ID 16-17 (tt): p2 = gm/CL ~28 MHz

* bias the source's mirror
* Wide-swing cascode, the mirror image of a cascoded sink: the diode is taken at the cascode's drain
* PB, so XO4 and XO2 sit at equal Vsd whatever OUT does, and the 10:1 ratio holds.
XO3 PB NL VSS VSS sg13_hv_nmos w=10u l=5u             $ unit sink, 5 uA
XO6 PB PCG PM VDD sg13_hv_pmos w=60u l=1u ng=2        $ cascode replica
XO4 PM PB VDD VDD sg13_hv_pmos w=60u l=1u ng=2        $ Vov ~0.1 V: OUT reaches VDD-0.2 V
XO8 PCG NL VSS VSS sg13_hv_nmos w=5u l=5u             $ half unit, 2.5 uA
XO7 PCG PCG VDD VDD sg13_hv_pmos w=1.8u l=1u          $ 1.8u: XO4 and XO2 0.05-0.06 V over Vdsat

* filter PB
* The mirror multiplies its bias chain's noise by 10 into OUT, where it peaks near the closed-loop
* bandwidth; the low-pass (about 400 kHz at tt) stops it far below. The capacitor goes to VDD, so
* PBF follows the supply and the source's current does not.
XRF PB PBF VSS rppd w=0.5u l=200u                     $ ~100 kOhm
XCF PBF VDD cap_cmim w=50u l=50u                      $ 3.75 pF

* source about 50 uA into OUT
* At OUT = VDD-0.2 V, XO2 and XO5 share 0.2 V: XO2 stays saturated and XO5 enters triode
* (0.03-0.06 V against Vdsat 0.09-0.17 V); the current holds within 1%.
XO2 OP PBF VDD VDD sg13_hv_pmos w=600u l=1u ng=20     $ 10 x XO4: 53.5 uA at tt
XO5 OUT PCG OP VDD sg13_hv_pmos w=600u l=1u ng=20     $ 10 x XO6

* compensate
* The drawn core's selection drains (DAN, DAP: 145-170 fF of wiring) put two poles a few times
* above GBW and cost 13-16 deg of margin against the schematic; the zero below GBW buys it back.
XRZ X XZ VSS rppd w=1u l=30u                          $ ~7.5 kOhm: nulling zero below GBW, lead
XCC XZ OUT cap_cmim w=52.5u l=52.5u                   $ 4.13 pF: GBW = gm1/(2 pi Cc) ~4.5 MHz
.ends zebin_out
