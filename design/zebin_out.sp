* ZEBIN output stage
.subckt zebin_out X OUT VDD VSS VBP

* drive OUT from X
* OUT rises as X falls (sign chain, design review R1).
XO1 OUT X VDD VDD sg13_hv_pmos w=60u l=0.5u ng=6   $ 50 uA at gm/ID ~10: p2 = gm/CL ~16 MHz

* bias the sink's mirror
* Wide-swing cascode: the diode is taken at the cascode's drain, so XO4 and XO2 sit at equal Vds
* whatever OUT does; a plain 12:1 mirror carried 113 uA at OUT = VDD - 0.2 V, ff (doc/failures.md).
* XO4 and XO2 sit some 50 mV below saturation, both alike, so the ratio holds (53 uA at tt); a
* higher NCG would put them in saturation but take XO5 out of it at OUT = 0.2 V, ss.
XO3 NB VBP VDD VDD sg13_hv_pmos w=10u l=5u          $ unit source, 5 uA
XO6 NB NCG NM VSS sg13_hv_nmos w=20u l=1u ng=2      $ cascode replica
XO4 NM NB VSS VSS sg13_hv_nmos w=20u l=1u ng=2      $ Vov ~0.1 V: OUT reaches 0.2 V
XO8 NCG VBP VDD VDD sg13_hv_pmos w=5u l=5u          $ half unit, 2.5 uA
XO7 NCG NCG VSS VSS sg13_hv_nmos w=2u l=1u          $ an eighth of the density of XO4, at half its current

* sink 50 uA from OUT
XO2 OM NB VSS VSS sg13_hv_nmos w=200u l=1u ng=20    $ 10 x XO4: 50 uA
XO5 OUT NCG OM VSS sg13_hv_nmos w=200u l=1u ng=20   $ 10 x XO6

* compensate
XRZ X XZ VSS rppd w=1u l=28u                        $ ~7 kOhm: nulling zero near GBW, lead at ff
XCC XZ OUT cap_cmim w=50u l=50u                     $ 3.75 pF: GBW = gm1/(2 pi Cc) ~5 MHz
.ends zebin_out
