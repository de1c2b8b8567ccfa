ZEBIN idd: supply current, settled, at three common modes
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

* set the pin levels
.param v1=0.2 v2={vdd/2} v3={vdd-0.2}

* ramp the supplies, channel 0 on
VDD vdd 0 pwl(0 0 1u {vdd})
VCORE vcore 0 pwl(0 0 1u {vcore})
VSW0 sw0 0 pwl(0 0 1u {vcore})

* step pin 0 through 10 kOhm, 5 us a level
VSRC src 0 pwl(0 {v1} 5u {v1} 5.01u {v2} 10u {v2} 10.01u {v3})
RSRC src pad0 10k

* hold the other pins at VDD/2 through 10 kOhm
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
save v(out) i(vdd) i(vcore) v(x1.xb.vbn)
tran 5n 15u
* check that the reference started
meas tran vbn_chk find v(x1.xb.vbn) at=4u
if vbn_chk < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
* average each supply's current over each level's last 1 us
let ivdd = -i(vdd)*1e6
let icor = -i(vcore)*1e6
meas tran i1_ua avg ivdd from=4u to=5u
meas tran i2_ua avg ivdd from=9u to=10u
meas tran i3_ua avg ivdd from=14u to=15u
meas tran c1 avg icor from=4u to=5u
meas tran c2 avg icor from=9u to=10u
meas tran c3 avg icor from=14u to=15u
* print the worst level of each supply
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
