ZEBIN hbm_neg: negative 1 kV HBM-shaped pulse into pin 0's pad model, channel 0 on
* Drives: the whole circuit (design/zebin.sp, instance x1), powered and settled.
*   VDD: the IP's VDD pin is the rail node VDD, fed from an ideal {vdd} source through a bench
*   impedance of 1 Ohm in series with 5 nH (standing for the supply's pad, bond wire and board),
*   and held by the kit's rail clamp from its IO library (sg13g2_Clamp_N43N43D4R gated by
*   sg13g2_RCClampInverter with its RC resistor sg13g2_RCClampResistor, wired as the kit's
*   sg13g2_IOPadIOVdd wires them). VSS: the IP's VSS pin is the bench ground (the HBM return).
*   VCORE from {vcore} (ideal). SW0 at {vcore} (channel 0 on), SW1-3 at 0: ideal bench sources.
*   Pins: each PADk has the kit's bond pad (bondpad) and primary diodes (diodevdd_2kv,
*   diodevss_2kv, to the rail VDD and to VSS) and a 10 kOhm bench resistor to a VDD/2 source.
*   HBM: 100 pF charged to -1 kV, discharged at t = 100 ns through 1.5 kOhm and 7.5 uH into PAD0.
*   It is written as its equivalent: an uncharged 100 pF in series with a 0 -> -1 kV step of 1 ns
*   edge (a charged capacitor is an uncharged one in series with a step source).
* Loads: OUT 5 pF (cap_cmim 57.7 um x 57.7 um).
* Prints:
*   min_v       = lowest v(x1.node0) - v(VSS), NODE0 (after the secondary clamp) against the IP's
*                 own VSS pin (the bench ground), over the pulse, V (row hbm_low: at least -1.0 V)
*   rail_rise_v = peak of v(VDD) - {vdd}, the rail's rise during the pulse, V (printed beside it)
.param thbm=100n
.csparam vsup_v={vdd}

.param vhbm=-1000
.include $ROOT/benches/hbm_circuit.inc

.option method=gear reltol=1e-4

.control
save v(x1.node0) v(VDD) v(PAD0)
tran 0.1n 0.6u 0.09u
let min_v = vecmin(v(x1.node0))
let rail_rise_v = vecmax(v(VDD)) - $&vsup_v
print min_v
print rail_rise_v
.endc
.end
