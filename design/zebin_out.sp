* zebin_out: class-A common-source output stage with Miller compensation. OUT rises as X falls
* (sign chain, design review R1). Drives the ADC's 5 pF sampling capacitor.
.subckt zebin_out X OUT VDD VSS VBP
* Output device: 60 uA, gm/ID ~9.5 (60u/0.5u): gm ~0.57 mS puts p2 = gm/CL near 18 MHz, 3.5x GBW.
XO1 OUT X VDD VDD sg13_hv_pmos w=60u l=0.5u ng=6
* Load: 60 uA sink, 12 x the local diode (20u/1u at 5 uA, Vov ~0.1 V) so OUT reaches 0.2 V with the
* sink still saturated.
XO3 NB VBP VDD VDD sg13_hv_pmos w=10u l=5u
XO4 NB NB VSS VSS sg13_hv_nmos w=20u l=1u ng=2
XO2 OUT NB VSS VSS sg13_hv_nmos w=240u l=1u ng=24
* Miller capacitor 3.75 pF (50u x 50u cap_cmim): GBW = gm1/(2 pi Cc) ~5 MHz with gm1 ~116 uS.
* Nulling resistor ~4 kOhm (16 squares of rppd) puts the zero in the left half-plane.
XRZ X XZ VSS rppd w=1u l=16u
XCC XZ OUT cap_cmim w=50u l=50u
.ends zebin_out
