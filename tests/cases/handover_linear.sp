* ZEBIN test stub: whole circuit with set hand-overs and a linear offset
* Test stub for benches/handover.sp (a test input, not the IP; ideal elements on purpose).
* zebin: pin 0 draws {iin} (a drop of iin x 10 kOhm in the bench's resistor); each selection cell
* changes to the n side where PAD0 passes {hoa} (branch A) or {hob} (branch B), once; and
* OUT = PAD0 + {va} + {vb} (PAD0 - 2.4 V). The offset's slope gives the two holds unequal values,
* so a swapped below and above, or a step taken the wrong way round, shows.
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
XB PAD0 OUT VDD VSS handover_buf
IIN PAD0 VSS {iin}
.ends zebin
.subckt handover_buf INP OUT VDD VSS
VVBN VBN VSS {vref}
XCORE INP VSS handover_cells
BOUT OUT VSS V = v(INP) + {va} + {vb}*(v(INP) - 2.4)
.ends handover_buf
.subckt handover_cells INP VSS
BDAN DAN VSS V = v(INP) - {hoa}
BDBN DBN VSS V = v(INP) - {hob}
RDAP DAP VSS 1k
RDBP DBP VSS 1k
.ends handover_cells
