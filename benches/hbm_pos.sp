ZEBIN hbm_pos: positive 1 kV HBM-shaped pulse into pin 0's pad model, channel 0 on
* Drives: the whole circuit (design/zebin.sp, instance x1), powered and settled.
*   VDD: the IP's VDD pin is the rail node VDD, fed from an ideal {vdd} source through a bench
*   impedance of 1 Ohm in series with 5 nH (standing for the supply's pad, bond wire and board),
*   and held by the kit's rail clamp from its IO library (sg13g2_Clamp_N43N43D4R gated by
*   sg13g2_RCClampInverter with its RC resistor sg13g2_RCClampResistor, wired as the kit's
*   sg13g2_IOPadIOVdd wires them). VSS: the IP's VSS pin is the bench ground (the HBM return).
*   VCORE from {vcore} (ideal). SW0 at {vcore} (channel 0 on), SW1-3 at 0: ideal bench sources.
*   Pins: each PADk has the kit's bond pad (bondpad) and primary diodes (diodevdd_2kv,
*   diodevss_2kv, to the rail VDD and to VSS) and a 10 kOhm bench resistor to a VDD/2 source.
*   HBM: 100 pF charged to +1 kV, discharged at t = 100 ns through 1.5 kOhm and 7.5 uH into PAD0.
*   It is written as its equivalent: an uncharged 100 pF in series with a 0 -> 1 kV step of 1 ns
*   edge (a charged capacitor is an uncharged one in series with a step source).
* Loads: OUT 5 pF (cap_cmim 57.7 um x 57.7 um).
* Prints:
*   over_v      = peak of v(x1.node0) - v(VDD), NODE0 (after the secondary clamp) above the IP's
*                 own VDD pin, over the pulse, V (row hbm_high: at most 1.0 V)
*   rail_rise_v = peak of v(VDD) - {vdd}, the rail's rise during the pulse, V (printed beside it)
.param thbm=100n
.csparam vsup_v={vdd}

* ---- supplies ------------------------------------------------------------------------------
Vsup vsup 0 {vdd}
Rsup vsup vsupl 1
Lsup vsupl VDD 5n
* The RC resistor's rppd bodies sit on the kit's global substrate node sub!, tied here to VSS.
.global sub!
Vsub sub! 0 0
XRCL 0 VDD VDD rc_gate sg13g2_Clamp_N43N43D4R
XRCR VDD rc_res sg13g2_RCClampResistor
XRCI VDD 0 rc_res rc_gate sg13g2_RCClampInverter
Vvcore VCORE 0 {vcore}
Vsw0 SW0 0 {vcore}
Vsw1 SW1 0 0
Vsw2 SW2 0 0
Vsw3 SW3 0 0

* ---- pins: 10 kOhm source, pad model -------------------------------------------------------
Vsrc src 0 {vdd/2}
Rsrc0 src PAD0 10k
Rsrc1 src PAD1 10k
Rsrc2 src PAD2 10k
Rsrc3 src PAD3 10k
XBP0 PAD0 bondpad
XBP1 PAD1 bondpad
XBP2 PAD2 bondpad
XBP3 PAD3 bondpad
XDP0 VDD PAD0 0 diodevdd_2kv
XDP1 VDD PAD1 0 diodevdd_2kv
XDP2 VDD PAD2 0 diodevdd_2kv
XDP3 VDD PAD3 0 diodevdd_2kv
XDN0 VDD PAD0 0 diodevss_2kv
XDN1 VDD PAD1 0 diodevss_2kv
XDN2 VDD PAD2 0 diodevss_2kv
XDN3 VDD PAD3 0 diodevss_2kv

* ---- HBM network into PAD0 -----------------------------------------------------------------
Vhbm hv 0 PWL(0 0 {thbm} 0 {thbm + 1n} 1000)
Chbm hv hc 100p
Rhbm hc hl 1.5k
Lhbm hl PAD0 7.5u

* ---- the circuit and its load ---------------------------------------------------------------
x1 PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD 0 VCORE zebin
XCL OUT 0 cap_cmim w=57.7u l=57.7u
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

.option method=gear reltol=1e-4

.control
save v(x1.node0) v(VDD) v(PAD0)
tran 0.1n 0.6u 0.09u
let d = v(x1.node0) - v(VDD)
let over_v = vecmax(d)
let rail_rise_v = vecmax(v(VDD)) - $&vsup_v
print over_v
print rail_rise_v
.endc
.end
