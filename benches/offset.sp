ZEBIN offset: pin-to-output offset at common mode {cm}
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

* ramp the supplies, channel 0 on
* Ramp rather than start at DC: a beta multiplier also has a zero-current state.
VDD vdd 0 pwl(0 0 1u {vdd})
VCORE vcore 0 pwl(0 0 1u {vcore})
VSW0 sw0 0 pwl(0 0 1u {vcore})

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
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(src) v(x1.xb.vbn)
tran 5n 6u
* check that the reference started
meas tran vbn_chk find v(x1.xb.vbn) at=4u
if vbn_chk < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
* average OUT - the pin source over 5 us to 6 us
* Over 5-6 us the mean lies within 0.8 uV of its 7-8 us value at ss and ff, every cm (4 samples).
let vos = (v(out) - v(src))*1000
meas tran vos_mv avg vos from=5u to=6u
.endc
.end
