* ZEBIN HBM bench circuit

* hold VDD with the kit's rail clamp, through its pad and bond wire
* Wired as the kit's sg13g2_IOPadIOVdd wires it: the RC resistor and the inverter's MOS capacitor
* hold the inverter's input low for microseconds after the rail jumps, so its output drives the
* clamp's 172 gates with the rail. Vclamp reads the clamp's own current. The RC resistor's rppd
* bodies sit on the kit's global substrate node sub!, tied here to VSS.
* Rcl and Lcl are the clamp's pad, its ring metal to the IP and a 2 mm bond wire: 1 Ohm and 2 nH,
* estimates on the high side, since the chip's pad ring sets them.
.global sub!
Vsub sub! 0 0
Rcl VDD vddcl 1
Lcl vddcl vddc 2n
Vclamp vddc vclamp 0
XRCL 0 vddc vclamp rc_gate sg13g2_Clamp_N43N43D4R
XRCR vddc rc_res sg13g2_RCClampResistor
XRCI vddc 0 rc_res rc_gate sg13g2_RCClampInverter

* set VCORE and the channel selects
* The including deck sets vcore_b and vsw0: the corner's VCORE with channel 0 on, or 0 V.
Vvcore VCORE 0 {vcore_b}
Vsw0 SW0 0 {vsw0}
Vsw1 SW1 0 0
Vsw2 SW2 0 0
Vsw3 SW3 0 0

* hold the pins through 10 kOhm and the kit's pad model
* The including deck sets vpin: VDD/2, or 0 V.
Vsrc src 0 {vpin}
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

* discharge 100 pF through 1.5 kOhm and 7.5 uH into PAD0
* The including deck sets vhbm (the charge, V) and thbm (the start). A charged capacitor is written
* as an uncharged one in series with a step of 1 ns edge.
Vhbm hv 0 PWL(0 0 {thbm} 0 {thbm + 1n} {vhbm})
Chbm hv hc 100p
Rhbm hc hl 1.5k
Lhbm hl PAD0 7.5u

* place the circuit, OUT into 5 pF
x1 PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD 0 VCORE zebin
XCL OUT 0 cap_cmim w=57.7u l=57.7u
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

* save the pin, the rails, the clamp's current and every net of the IP's MOS devices
* The stress reader (scripts/stress.py) takes the devices from the flattened netlist and fails on a
* net that is not saved here.
.save v(vddc) v(rc_gate) i(Vclamp) v(VDD) v(VCORE) v(OUT) v(x1.bus)
.save v(PAD0) v(SW0) v(x1.node0) v(x1.on0) v(x1.onb0) v(x1.xs0.mid) v(x1.xs0.sh)
.save v(x1.xl0.inb) v(x1.xl0.a) v(x1.xl0.b) v(x1.xl0.x) v(x1.xl0.xb)
.save v(PAD1) v(SW1) v(x1.node1) v(x1.on1) v(x1.onb1) v(x1.xs1.mid) v(x1.xs1.sh)
.save v(x1.xl1.inb) v(x1.xl1.a) v(x1.xl1.b) v(x1.xl1.x) v(x1.xl1.xb)
.save v(PAD2) v(SW2) v(x1.node2) v(x1.on2) v(x1.onb2) v(x1.xs2.mid) v(x1.xs2.sh)
.save v(x1.xl2.inb) v(x1.xl2.a) v(x1.xl2.b) v(x1.xl2.x) v(x1.xl2.xb)
.save v(PAD3) v(SW3) v(x1.node3) v(x1.on3) v(x1.onb3) v(x1.xs3.mid) v(x1.xs3.sh)
.save v(x1.xl3.inb) v(x1.xl3.a) v(x1.xl3.b) v(x1.xl3.x) v(x1.xl3.xb)
.save v(x1.xb.vbn) v(x1.xb.vbnc) v(x1.xb.vbnf) v(x1.xb.vbnp) v(x1.xb.vbp) v(x1.xb.vbpc) v(x1.xb.x) v(x1.xb.ia) v(x1.xb.ib)
.save v(x1.xb.xbias.n2) v(x1.xb.xbias.nf1) v(x1.xb.xbias.ns) v(x1.xb.xbias.qp) v(x1.xb.xbias.su)
.save v(x1.xb.xcore.cla) v(x1.xb.xcore.clb) v(x1.xb.xcore.dan) v(x1.xb.xcore.dap) v(x1.xb.xcore.dbn) v(x1.xb.xcore.dbp) v(x1.xb.xcore.dnm) v(x1.xb.xcore.dnp) v(x1.xb.xcore.dpm) v(x1.xb.xcore.dpp)
.save v(x1.xb.xcore.ga) v(x1.xb.xcore.gb) v(x1.xb.xcore.ra1) v(x1.xb.xcore.ra2) v(x1.xb.xcore.rb1) v(x1.xb.xcore.rb2) v(x1.xb.xcore.tn) v(x1.xb.xcore.tnc) v(x1.xb.xcore.tp) v(x1.xb.xcore.tpc)
.save v(x1.xb.xfold.ma) v(x1.xb.xfold.mb) v(x1.xb.xfold.yb)
.save v(x1.xb.xout.g) v(x1.xb.xout.nl) v(x1.xb.xout.op) v(x1.xb.xout.pb) v(x1.xb.xout.pbf) v(x1.xb.xout.pcg) v(x1.xb.xout.pm) v(x1.xb.xout.xz)
