* ZEBIN input path
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE

* protect the pins
XE0 PAD0 NODE0 VDD VSS zebin_esd
XE1 PAD1 NODE1 VDD VSS zebin_esd
XE2 PAD2 NODE2 VDD VSS zebin_esd
XE3 PAD3 NODE3 VDD VSS zebin_esd

* shift the channel selects to VDD
XL0 SW0 ON0 ONB0 VCORE VDD VSS zebin_lvsh
XL1 SW1 ON1 ONB1 VCORE VDD VSS zebin_lvsh
XL2 SW2 ON2 ONB2 VCORE VDD VSS zebin_lvsh
XL3 SW3 ON3 ONB3 VCORE VDD VSS zebin_lvsh

* switch the pins onto BUS
XS0 NODE0 BUS ON0 ONB0 VDD VSS zebin_tsw
XS1 NODE1 BUS ON1 ONB1 VDD VSS zebin_tsw
XS2 NODE2 BUS ON2 ONB2 VDD VSS zebin_tsw
XS3 NODE3 BUS ON3 ONB3 VDD VSS zebin_tsw

* estimate the wire loads
* Estimates, to go when the top level is drawn. BUS: ~200 um of Metal2 at ~0.1 fF/um from the four
* switches to the buffer (the off switches' TG2 junctions are in the devices).
Cw_bus BUS VSS 20f
* Planned routing: each NODEk 40 um on Metal2 from its zebin_esd to its zebin_tsw; BUS on Metal3
* along the switches, crossing no NODEk; a grounded Metal2 line (2 um spacing) between each NODEk
* and BUS's tap and between neighbouring NODEs. Under it ~0.1 fF reaches BUS from a NODE and
* ~0.3 fF a neighbour.
Cw_n0b NODE0 BUS 0.1f
Cw_n1b NODE1 BUS 0.1f
Cw_n2b NODE2 BUS 0.1f
Cw_n3b NODE3 BUS 0.1f
Cw_n01 NODE0 NODE1 0.3f
Cw_n12 NODE1 NODE2 0.3f
Cw_n23 NODE2 NODE3 0.3f

* buffer BUS in unity gain
XB BUS OUT OUT VDD VSS zebin_buf
.ends zebin
