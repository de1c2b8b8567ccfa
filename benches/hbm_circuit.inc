* hbm_circuit: the circuit of the two HBM benches (benches/hbm_pos.sp, benches/hbm_neg.sp), which
* include it after setting .param vhbm (the pulse's charge voltage, +1000 or -1000 V) and thbm (its
* start). The supply network, rail clamp, pad models and pins are described in those decks' headers.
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
Vhbm hv 0 PWL(0 0 {thbm} 0 {thbm + 1n} {vhbm})
Chbm hv hc 100p
Rhbm hc hl 1.5k
Lhbm hl PAD0 7.5u

* ---- the circuit and its load ---------------------------------------------------------------
x1 PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD 0 VCORE zebin
XCL OUT 0 cap_cmim w=57.7u l=57.7u
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

