* ZEBIN T-switch channel
.subckt zebin_tsw NODE BUS ON ONB VDD VSS

* rate every device for the zap
* A pin's zap (NODE up to 6.4 V) or VDD's (5.5 V) stands across the off channel's devices (hbm_pos,
* unpowered). BVDSS and gate oxide are rated at L >= 0.6 um (SG13G2 Process Specification), so no
* device here is shorter (architecture, "Budgets", HBM; design review R41).

* pass the pin to MID
* Closed, TG1 + TG2 is 2.0 kOhm at mid-rail at tt (0.95-3.3 kOhm over 0..VDD), 2.7 kOhm at ff and
* 4.5 kOhm at worst at ss (3.0 V, -40 C).
XN1 NODE ON  MID VSS sg13_hv_nmos w=4u l=0.6u   $ L over minimum: off leakage into MID
XP1 NODE ONB MID VDD sg13_hv_pmos w=8u l=0.6u   $ 2x W: hole mobility

* pass MID to the bus
* Off, TG2 leaks from BUS into the grounded MID: the selected pin sees this from each other channel.
XN2 MID ON  BUS VSS sg13_hv_nmos w=4u l=0.6u   $ as TG1
XP2 MID ONB BUS VDD sg13_hv_pmos w=8u l=0.6u   $ as TG1

* ground MID while off
* A few kOhm is plenty against TG1's off capacitance (~2 fF: 80 MOhm at 1 MHz).
XN3 MID SH VSS VSS sg13_hv_nmos w=1u l=1u   $ L 1 um: off, it leaks from the selected pin's MID

* skew the shunt's gate
* The shunt closes only after TG1 opens (design review R7). The strong NMOS puts the inverter's
* threshold near 0.7 V, so SH rises only once ON is below TG1's NMOS threshold (zebin_lvsh raises
* ONB first, so TG1's PMOS is already open), and the weak PMOS makes it rise slowly. On closing, ON
* rises before ONB falls, and the shunt opens as ON passes 0.7 V, before TG1's PMOS conducts.
* XN4 sits at TG1's length and the level shifter drivers', so the three race alike at every
* corner; its width is the 0.45 um first cut's W/L.
* bbm (schematic, tt, ss, ff): SH falls through 0.5 V 1.28-1.39 ns before ONB falls through
* VDD-0.5 V, and rises through 0.5 V 1.57-1.99 ns after ON falls through 0.5 V (row shunt_margin).
XN4 SH ON VSS VSS sg13_hv_nmos w=5.33u l=0.6u   $ strong: threshold near 0.7 V
XP4 SH ON VDD VDD sg13_hv_pmos w=0.3u l=8u      $ weak: slow rise
.ends zebin_tsw
