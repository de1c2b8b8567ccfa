* zebin_esd: secondary ESD protection of one pin. PAD -> rppd (about 3 kOhm) -> NODE, clamped at
* NODE by a gate-grounded NMOS (to VSS) and a gate-tied PMOS (to VDD). The primary protection
* (the kit's bond pad and diodevdd_2kv / diodevss_2kv) sits at PAD and is a bench load.
* In simulation the clamps act through their drain junctions (forward, past the rails) and, once
* NODE is a threshold past a rail, through their channels (the drain becomes the source).
* Budgets (architecture): HBM 1 kV: NODE within VSS-1.0 V .. VDD+1.0 V; secondary current
* <= 2.5 mA. Leakage: clamps 2.0 nA at 85 C, 3.6 V, ff.
.subckt zebin_esd PAD NODE VDD VSS
* Series resistor: 2 um wide (2.5 mA HBM peak), 23 um long: 11.5 squares x 260 ohm/sq + heads,
* about 3.0 kOhm at typ (2.7k bcs, 3.3k wcs). Its substrate terminal bn is tied to VSS (the
* p-substrate under the resistor's field oxide).
XR PAD NODE VSS rppd w=2u l=23u
* Gate-tied PMOS clamp, 8 x 20u/1u. At +1 kV HBM the secondary current peaks at 1.9 mA (ff; 1.6 mA
* at ss), 0.24 mA an instance, far below the hv PMOS junction model's imax (2.45 mA). Width sets
* NODE's peak (0.88 V above VDD at ss, -40 C) against the leakage at pin = 0 V (drain-to-well,
* about 11 pA/um at 85 C, ff: ~1.8 nA for 160 um); L = 1 um: the channel, which conducts once NODE
* is a threshold above VDD, helps the junction, and its leakage stays below the junction's.
XP1 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP2 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP3 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP4 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP5 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP6 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP7 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP8 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
* Gate-grounded NMOS clamp, 8 x 20u/1u. At -1 kV HBM the secondary current peaks at 1.4 mA (ff),
* 0.18 mA an instance, below the hv NMOS junction model's imax (2.0 mA); NODE's low is -0.76 V
* at ss, -40 C. L = 1 um (not 0.45): channel leakage at pin = VDD falls ~10x, to about 1.8 pA/um at
* 85 C, ff.
XN1 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN2 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN3 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN4 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN5 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN6 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN7 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN8 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
.ends zebin_esd
