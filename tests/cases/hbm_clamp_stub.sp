* ZEBIN test stub: the kit's rail clamp cells

* Test stubs of the kit's rail clamp cells that the HBM benches place (test inputs; ideal elements
* on purpose), with the kit's ports: the clamp a 1 kOhm resistor, so that its current peaks at
* (VDD + r) / 1001 Ohm on the rail that hbm_forced.sp holds, behind the bench's 1 Ohm pad and bond
* wire, with the kit's antenna diode on its gate, as the kit's cell has it; the RC cells open
* (1 GOhm). They stand in for the kit's IO library, which the test leaves
* out for these cases: its clamp is thousands of time steps of PSP devices that the known answer
* does not need.
.subckt sg13g2_Clamp_N43N43D4R iovss iovdd pad gate
R1 pad iovss 1k
XDGATE iovss gate dantenna l=0.64um w=0.48um
.ends sg13g2_Clamp_N43N43D4R
.subckt sg13g2_RCClampResistor pin1 pin2
R1 pin1 pin2 1G
.ends sg13g2_RCClampResistor
.subckt sg13g2_RCClampInverter supply ground in out
R1 out ground 1G
.ends sg13g2_RCClampInverter
