* ZEBIN secondary ESD protection
.subckt zebin_esd PAD NODE VDD VSS

* limit the secondary current
* The primary protection at PAD (the kit's bond pad, diodevdd_2kv and diodevss_2kv) is a bench load.
XR PAD NODE VSS rppd w=2u l=23u   $ ~3.0 kOhm (2.7k bcs, 3.3k wcs); 2 um wide for 2.5 mA

* clamp NODE above VDD
* The clamps conduct through their drain junctions, and through their channels once NODE is a
* threshold past a rail. Eight instances keep each below the junction model's imax (2.45 mA): at
* +1 kV the current peaks at 1.9 mA (ff), 0.24 mA an instance. The total W sets NODE's peak (0.88 V
* over VDD at ss, -40 C) against the leakage at pin 0 V (~11 pA/um at 85 C, ff: ~1.8 nA).
XP1 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u   $ L 1 um: the channel helps, leaks below the junction
XP2 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP3 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP4 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP5 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP6 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP7 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u
XP8 NODE VDD VDD VDD sg13_hv_pmos w=20u l=1u

* clamp NODE below VSS
* Eight instances keep each below the junction model's imax (2.0 mA): at -1 kV the current peaks at
* 1.4 mA (ff), 0.18 mA an instance; NODE's low is -0.76 V at ss, -40 C.
XN1 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u   $ L 1 um, not 0.45: ~10x less leakage at pin VDD (1.8 pA/um, 85 C, ff)
XN2 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN3 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN4 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN5 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN6 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN7 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
XN8 NODE VSS VSS VSS sg13_hv_nmos w=20u l=1u
.ends zebin_esd
