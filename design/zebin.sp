* zebin: the whole input path. Four pins, each through secondary ESD protection (zebin_esd) and a
* T-switch (zebin_tsw) onto BUS; the switches' gates come from level shifters (zebin_lvsh) fed by the
* control logic's sw[3:0] (0/VCORE); BUS drives the rail-to-rail unity-gain buffer (zebin_buf),
* whose OUT drives the ADC's 5 pF sampling capacitor (a bench load).
* Ports: PAD0-3 pins; SW0-3 the logic's one-hot channel selects (VCORE domain); OUT buffer output;
* VDD VSS the 3.3 V supply; VCORE the logic's 1.2 V supply.
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
XE0 PAD0 NODE0 VDD VSS zebin_esd
XE1 PAD1 NODE1 VDD VSS zebin_esd
XE2 PAD2 NODE2 VDD VSS zebin_esd
XE3 PAD3 NODE3 VDD VSS zebin_esd
XL0 SW0 ON0 ONB0 VCORE VDD VSS zebin_lvsh
XL1 SW1 ON1 ONB1 VCORE VDD VSS zebin_lvsh
XL2 SW2 ON2 ONB2 VCORE VDD VSS zebin_lvsh
XL3 SW3 ON3 ONB3 VCORE VDD VSS zebin_lvsh
XS0 NODE0 BUS ON0 ONB0 VDD VSS zebin_tsw
XS1 NODE1 BUS ON1 ONB1 VDD VSS zebin_tsw
XS2 NODE2 BUS ON2 ONB2 VDD VSS zebin_tsw
XS3 NODE3 BUS ON3 ONB3 VDD VSS zebin_tsw
* Estimated wire load: BUS runs from the four switches to the buffer's input (about 200 um of
* Metal2 at ~0.1 fF/um, plus the three off switches' TG2 drain junctions, which the devices carry
* themselves). Goes when the top level is drawn.
Cw_bus BUS VSS 20f
* Estimated route coupling, to go when the top level is drawn. Planned routing: each NODEk on Metal2,
* 40 um from its zebin_esd to its zebin_tsw; BUS on Metal3 along the four switches, crossing no NODEk;
* a grounded Metal2 line between each NODEk and BUS's tap and between neighbouring NODEs (2 um
* spacing). Under the shield line about 0.1 fF reaches BUS from a NODE and 0.3 fF a neighbour.
Cw_n0b NODE0 BUS 0.1f
Cw_n1b NODE1 BUS 0.1f
Cw_n2b NODE2 BUS 0.1f
Cw_n3b NODE3 BUS 0.1f
Cw_n01 NODE0 NODE1 0.3f
Cw_n12 NODE1 NODE2 0.3f
Cw_n23 NODE2 NODE3 0.3f
XB BUS OUT OUT VDD VSS zebin_buf
.ends zebin
