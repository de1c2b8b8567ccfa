ZEBIN model block: the settle bench's four steps and two 20 mV steps on the transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/zebin_buf.sp
.include @ROOT@/design/zebin.sp

* set the step levels
.param vlo1=0.2 vhi1=0.7 vlo2={vdd/2-0.25} vhi2={vdd/2+0.25} vlo3={vdd-0.2} vhi3={vdd-0.7} vhi4={vdd-1.2}
.param vp20={vdd-1.18} vn0={vdd-0.4} vn20={vdd-0.38}

* ramp the supplies, channel 0 on
VDD vdd 0 pwl(0 0 1u {vdd})
VCORE vcore 0 pwl(0 0 1u {vcore})
VSW0 sw0 0 pwl(0 0 1u {vcore})

* step pin 0 through 10 kOhm, 10 ns edges, 3 us a level
* Then 20 mV up on the p side at 24 us and, from VDD-0.4 V, on the n side at 28 us, 2 us each.
VSRC src 0 pwl(0 {vlo1} 6u {vlo1} 6.01u {vhi1} 9u {vhi1} 9.01u {vlo2} 12u {vlo2} 12.01u {vhi2}
+ 15u {vhi2} 15.01u {vlo3} 18u {vlo3} 18.01u {vhi3} 21u {vhi3} 21.01u {vhi4}
+ 24u {vhi4} 24.01u {vp20} 26u {vp20} 26.01u {vn0} 28u {vn0} 28.01u {vn20})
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
* Steps of at most 5 ns, as the settle bench takes them.
tran 5n 29.9u
* check that the reference started
meas tran vbn_chk find v(x1.xb.vbn) at=5u
if vbn_chk < 0.5
  echo "log: the reference did not start"
  quit 1
end
* write the response from the first edge on
set wr_singlescale
set wr_vecnames
wrdata step.dat v(src) v(out)
quit 0
.endc
.end
