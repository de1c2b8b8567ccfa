* zebin_tsw: one mux channel. T-switch NODE -> MID -> BUS; MID is grounded while the channel is
* off, so an unselected pin never reaches the bus. ON/ONB swing 0..VDD (from zebin_lvsh);
* ON = VDD closes the channel.
* Budgets (architecture): leakage, own switch <= 0.5 nA and each other channel's TG2 <= 0.5 nA at
* 85 C, 3.6 V; Ron of a few kOhm beside the 10 kOhm source; crosstalk -90 dB (plan; the
* xtalk bench reads -167 dB at tt).
.subckt zebin_tsw NODE BUS ON ONB VDD VSS
* TG1, pin side. L = 0.6 um (above the 0.45 um minimum) cuts subthreshold leakage into MID; W sets
* Ron: the closed T-switch (TG1 + TG2) is 2.0 kOhm at mid-rail at tt (0.95-3.3 kOhm over 0..VDD),
* 4.5 kOhm at worst at ss (3.0 V, -40 C), 2.7 kOhm at ff; PMOS twice the NMOS's W for mobility.
XN1 NODE ON  MID VSS sg13_hv_nmos w=4u l=0.6u
XP1 NODE ONB MID VDD sg13_hv_pmos w=8u l=0.6u
* TG2, bus side: same sizes. Off, it leaks from BUS into the grounded MID: that is what the
* selected pin sees from each of the other three channels.
XN2 MID ON  BUS VSS sg13_hv_nmos w=4u l=0.6u
XP2 MID ONB BUS VDD sg13_hv_pmos w=8u l=0.6u
* Shunt: grounds MID while the channel is off. A few kOhm is plenty against TG1's off capacitance
* (~2 fF, 80 MOhm at 1 MHz). L = 1 um: off, it leaks from the selected pin's MID.
XN3 MID SH VSS VSS sg13_hv_nmos w=1u l=1u
* Shunt gate SH = NOT ON, skewed (design review R7: the shunt closes only after TG1 opens). A strong
* NMOS (4u/0.45u) puts the inverter's threshold near 0.7 V, so SH starts to rise only once ON is
* below TG1's NMOS threshold (zebin_lvsh raises ONB before ON falls, so TG1's PMOS is open by
* then), and a weak PMOS (0.3u/8u) lets it rise slowly. On closing, ON rises before ONB falls and
* the strong NMOS opens the shunt as soon as ON passes 0.7 V, before TG1's PMOS conducts.
* Unit runs (lvsh + tsw, outside CI, tt/ss/ff/sf): SH reaches 0.5 V 1.0-1.7 ns after ON falls
* through 0.7 V; SH falls through 0.5 V 0.8-1.1 ns before ONB falls through 2.5 V.
XN4 SH ON VSS VSS sg13_hv_nmos w=4u l=0.45u
XP4 SH ON VDD VDD sg13_hv_pmos w=0.3u l=8u
.ends zebin_tsw
