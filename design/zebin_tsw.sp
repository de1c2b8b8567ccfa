* ZEBIN T-switch channel
.subckt zebin_tsw NODE BUS ON ONB VDD VSS

* pass the pin to MID
* Closed, TG1 + TG2 is 2.0 kOhm at mid-rail at tt (0.95-3.3 kOhm over 0..VDD), 2.7 kOhm at ff and
* 4.5 kOhm at worst at ss (3.0 V, -40 C).
XN1 NODE ON  MID VSS sg13_hv_nmos w=4u l=0.6u   $ L over minimum: off leakage into MID
XP1 NODE ONB MID VDD sg13_hv_pmos w=8u l=0.6u   $ 2x W: hole mobility

* pass MID to the bus
* Off, TG2 leaks from BUS into the grounded MID: the selected pin sees this from each other channel.
XN2 MID ON  BUS VSS sg13_hv_nmos w=4u l=0.6u   $ as TG1
XP2 MID ONB BUS VDD sg13_hv_pmos w=8u l=0.6u

* ground MID while off
* A few kOhm is plenty against TG1's off capacitance (~2 fF: 80 MOhm at 1 MHz).
XN3 MID SH VSS VSS sg13_hv_nmos w=1u l=1u   $ L 1 um: off, it leaks from the selected pin's MID

* skew the shunt's gate
* The shunt closes only after TG1 opens (design review R7). The strong NMOS puts the inverter's
* threshold near 0.7 V, so SH rises only once ON is below TG1's NMOS threshold (zebin_lvsh raises
* ONB first, so TG1's PMOS is already open), and the weak PMOS makes it rise slowly. On closing, ON
* rises before ONB falls, and the shunt opens as ON passes 0.7 V, before TG1's PMOS conducts.
* Unit runs of zebin_lvsh with zebin_tsw (outside CI; tt, ss, ff, sf): SH reaches 0.5 V 1.0-1.7 ns
* after ON falls through 0.7 V, and falls through 0.5 V 0.8-1.1 ns before ONB falls through 2.5 V.
XN4 SH ON VSS VSS sg13_hv_nmos w=4u l=0.45u   $ strong: threshold near 0.7 V
XP4 SH ON VDD VDD sg13_hv_pmos w=0.3u l=8u    $ weak: slow rise
.ends zebin_tsw
