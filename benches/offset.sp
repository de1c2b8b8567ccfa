ZEBIN offset: pin-to-output offset at common mode {cm}
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

* power the circuit, channel 0 on
* The offset is read at the operating point: no settling tail, no averaging window.
VDD vdd 0 {vdd}
VCORE vcore 0 {vcore}
VSW0 sw0 0 {vcore}

* hold pin 0 at cm and the others at VDD/2, each through 10 kOhm
VSRC src 0 {cm}
RSRC src pad0 10k
VPOTH poth 0 {vdd/2}
RP1 poth pad1 10k
RP2 poth pad2 10k
RP3 poth pad3 10k

* place the circuit, OUT into 5 pF
X1 pad0 pad1 pad2 pad3 sw0 0 0 0 out vdd 0 vcore zebin
XCL out 0 cap_cmim w=57.7u l=57.7u
.option reltol=1e-4

* start the reference in the operating point
* A beta multiplier also has a zero-current state: the run is void unless VBN shows it started.
.nodeset v(x1.xb.xbias.n2)=0.75 v(x1.xb.vbn)=0.9

.control
set num_threads=1
op
let vbn_op = v(x1.xb.vbn)
if vbn_op < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
* take OUT - the pin source
let vos = (v(out) - v(src))*1000
echo "vos_mv = $&vos"
.endc
.end
