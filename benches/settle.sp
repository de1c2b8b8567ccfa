ZEBIN settle: 0.5 V steps into 5 pF
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

* set the step levels
.param vlo1=0.2 vhi1=0.7 vlo2={vdd/2-0.25} vhi2={vdd/2+0.25} vlo3={vdd-0.2} vhi3={vdd-0.7} vhi4={vdd-1.2}

* ramp the supplies, channel 0 on
VDD vdd 0 pwl(0 0 1u {vdd})
VCORE vcore 0 pwl(0 0 1u {vcore})
VSW0 sw0 0 pwl(0 0 1u {vcore})

* step pin 0 through 10 kOhm, 10 ns edges, 3 us a level
VSRC src 0 pwl(0 {vlo1} 6u {vlo1} 6.01u {vhi1} 9u {vhi1} 9.01u {vlo2} 12u {vlo2} 12.01u {vhi2}
+ 15u {vhi2} 15.01u {vlo3} 18u {vlo3} 18.01u {vhi3} 21u {vhi3} 21.01u {vhi4})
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
save v(out) v(src) v(x1.xb.vbn)
tran 2n 23.9u
* check that the reference started
meas tran vbn_chk find v(x1.xb.vbn) at=5u
if vbn_chk < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
* write OUT and the source for the datasheet's curves
set wr_singlescale
set wr_vecnames
wrdata settle_out.txt v(out) v(src)
* take each step's final value 2.9 us after its edge
meas tran fin1 find v(out) at=8.9u
meas tran fin2 find v(out) at=14.9u
meas tran fin3 find v(out) at=20.9u
meas tran fin4 find v(out) at=23.9u
let e1 = abs(v(out) - fin1)
let e2 = abs(v(out) - fin2)
let e3 = abs(v(out) - fin3)
let e4 = abs(v(out) - fin4)
* find the last exit from the 0.5 mV band
meas tran tl1 when e1=0.5m cross=last from=6u to=8.9u
meas tran tl2 when e2=0.5m cross=last from=12u to=14.9u
meas tran tl3 when e3=0.5m cross=last from=18u to=20.9u
meas tran tl4 when e4=0.5m cross=last from=21u to=23.9u
let t1 = (tl1 - 6u)*1e9
let t2 = (tl2 - 12u)*1e9
let t3 = (tl3 - 18u)*1e9
let t4 = (tl4 - 21u)*1e9
* print the worst of steps 1-3; step 4 crosses the hand-over and prints apart
let tw = t1
if t2 > tw
  let tw = t2
end
if t3 > tw
  let tw = t3
end
echo "t_ns = $&tw"
echo "t1_ns = $&t1"
echo "t2_ns = $&t2"
echo "t3_ns = $&t3"
echo "handover_ns = $&t4"
.endc
.end
