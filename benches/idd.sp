* idd: supply current of the whole circuit, settled, at the three common modes.
* Drives: the whole circuit (zebin), channel 0 on (SW0 at VCORE), pin 0 from a 10 kOhm source that
* sits 5 us at each of 0.2 V, VDD/2 and VDD-0.2 V (10 ns edges); the other pins at VDD/2 through
* 10 kOhm; VDD and VCORE ramp up over 1 us, and the reference's start is checked.
* Loads: OUT with the 5 pF sampling capacitor (cap_cmim 57.7 um square).
* Figure: the mean current drawn from VDD over the last 1 us of each level, in uA;
* idd.i_ua = the worst of the three; idd.i1_ua, i2_ua, i3_ua each level's. The VCORE supply feeds
* the level shifters' input side and is printed apart as idd.icore_ua (the worst level).
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp
.param v1=0.2 v2={vdd/2} v3={vdd-0.2}
VDD vdd 0 pwl(0 0 1u {vdd})
VCORE vcore 0 pwl(0 0 1u {vcore})
VSW0 sw0 0 pwl(0 0 1u {vcore})
VSRC src 0 pwl(0 {v1} 5u {v1} 5.01u {v2} 10u {v2} 10.01u {v3})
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
save v(out) i(vdd) i(vcore) v(x1.xb.vbn)
tran 5n 15u
meas tran vbn_chk find v(x1.xb.vbn) at=4u
if vbn_chk < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
let ivdd = -i(vdd)*1e6
let icor = -i(vcore)*1e6
meas tran i1_ua avg ivdd from=4u to=5u
meas tran i2_ua avg ivdd from=9u to=10u
meas tran i3_ua avg ivdd from=14u to=15u
meas tran c1 avg icor from=4u to=5u
meas tran c2 avg icor from=9u to=10u
meas tran c3 avg icor from=14u to=15u
let iw = i1_ua
if i2_ua > iw
  let iw = i2_ua
end
if i3_ua > iw
  let iw = i3_ua
end
let cw = c1
if c2 > cw
  let cw = c2
end
if c3 > cw
  let cw = c3
end
echo "i_ua = $&iw"
echo "icore_ua = $&cw"
.endc
.end
