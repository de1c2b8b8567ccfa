* settle: settling of 0.5 V steps at the output, to within 0.5 mV, into the ADC's 5 pF.
* Drives: the whole circuit (zebin), channel 0 on (SW0 held at VCORE by a bench source, the others at
* 0), pin 0 from a 10 kOhm source (rppd-free bench resistor) whose voltage steps with 10 ns edges:
*   step 1  0.2 V -> 0.7 V            at 6 us (up from 0.2 V)
*   step 2  VDD/2-0.25 -> VDD/2+0.25  at 12 us (across VDD/2)
*   step 3  VDD-0.2 -> VDD-0.7        at 18 us (down from VDD-0.2 V)
* each after 3 us at its start level; VDD ramps up over 1 us first, so the reference starts as in use.
* Loads: OUT with the 5 pF sampling capacitor (cap_cmim 57.7 um square).
* Figure: for each step, t = the last time |OUT - OUT_final| exceeds 0.5 mV, less the time the source
* edge starts; OUT_final is OUT 2.9 us after the edge. settle.t_ns = the worst of the three, in ns;
* settle.t1_ns, t2_ns, t3_ns each step's.
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp
.param vlo1=0.2 vhi1=0.7 vlo2={vdd/2-0.25} vhi2={vdd/2+0.25} vlo3={vdd-0.2} vhi3={vdd-0.7} vhi4={vdd-1.2}
VDD vdd 0 pwl(0 0 1u {vdd})
VCORE vcore 0 pwl(0 0 1u {vcore})
VSW0 sw0 0 pwl(0 0 1u {vcore})
VSRC src 0 pwl(0 {vlo1} 6u {vlo1} 6.01u {vhi1} 9u {vhi1} 9.01u {vlo2} 12u {vlo2} 12.01u {vhi2}
+ 15u {vhi2} 15.01u {vlo3} 18u {vlo3} 18.01u {vhi3} 21u {vhi3} 21.01u {vhi4})
RSRC src pad0 10k
* Unused pins held at VDD/2 through their own 10 kOhm.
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
tran 2n 23.9u
meas tran vbn_chk find v(x1.xb.vbn) at=5u
if vbn_chk < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
meas tran fin1 find v(out) at=8.9u
meas tran fin2 find v(out) at=14.9u
meas tran fin3 find v(out) at=20.9u
meas tran fin4 find v(out) at=23.9u
let e1 = abs(v(out) - fin1)
let e2 = abs(v(out) - fin2)
let e3 = abs(v(out) - fin3)
let e4 = abs(v(out) - fin4)
meas tran tl1 when e1=0.5m cross=last from=6u to=8.9u
meas tran tl2 when e2=0.5m cross=last from=12u to=14.9u
meas tran tl3 when e3=0.5m cross=last from=18u to=20.9u
meas tran tl4 when e4=0.5m cross=last from=21u to=23.9u
let t1 = (tl1 - 6u)*1e9
let t2 = (tl2 - 12u)*1e9
let t3 = (tl3 - 18u)*1e9
let t4 = (tl4 - 21u)*1e9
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
