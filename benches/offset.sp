* offset: input offset of the whole path, pin to output, untrimmed, at common mode {cm}.
* Drives: the whole circuit (zebin), channel 0 on (SW0 at VCORE from a bench source), pin 0 at {cm}
* from a 10 kOhm bench source, the other pins at VDD/2 through their own 10 kOhm; VDD and VCORE ramp
* up over 1 us, so the operating point is the one reached in use (a beta multiplier also has a
* zero-current state), and the reference's start is checked.
* Loads: OUT with the 5 pF sampling capacitor (cap_cmim 57.7 um square).
* Figure: offset.vos_mv = mean of (OUT - pin 0's source) over 7 us to 8 us, in mV (sign: OUT minus
* the pin source, as everywhere in the project). The row takes its sigma over 30 mismatch samples.
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp
VDD vdd 0 pwl(0 0 1u {vdd})
VCORE vcore 0 pwl(0 0 1u {vcore})
VSW0 sw0 0 pwl(0 0 1u {vcore})
VSRC src 0 {cm}
RSRC src pad0 10k
VPOTH poth 0 {vdd/2}
RP1 poth pad1 10k
RP2 poth pad2 10k
RP3 poth pad3 10k
X1 pad0 pad1 pad2 pad3 sw0 0 0 0 out vdd 0 vcore zebin
XCL out 0 cap_cmim w=57.7u l=57.7u
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(src) v(x1.xb.vbn)
tran 5n 8u
meas tran vbn_chk find v(x1.xb.vbn) at=6u
if vbn_chk < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
let vos = (v(out) - v(src))*1000
meas tran vos_mv avg vos from=7u to=8u
.endc
.end
