ZEBIN model block: slew of the buffer into 5 pF
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/zebin_buf.sp
.param vp1=0.5 vp2=1.0 vn1={vdd-0.7} vn2={vdd-0.2} vpm={vdd/2} vnm={vdd-0.4}

* ramp the supply
VDD vdd 0 pwl(0 0 1u {vdd})

* step INP with 1 ns edges, 2 us a level
* 0.5 V up and down on the p side, 20 mV up at VDD/2, 0.5 V up and down on the n side, 20 mV up
* at VDD-0.4 V
VINP inp 0 pwl(0 {vp1} 5u {vp1} 5.001u {vp2} 7u {vp2} 7.001u {vp1} 9u {vp1} 9.001u {vpm}
+ 11u {vpm} 11.001u {vpm+0.02} 13u {vpm+0.02} 13.001u {vn1} 15u {vn1} 15.001u {vn2} 17u {vn2}
+ 17.001u {vn1} 19u {vn1} 19.001u {vnm} 21u {vnm} 21.001u {vnm+0.02})

* close the buffer, OUT into 5 pF
XB inp out out vdd 0 zebin_buf
XCL out 0 cap_cmim w=57.7u l=57.7u
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(inp) v(out) v(xb.vbn)
tran 1n 23u
* check that the reference started
meas tran vbn_chk find v(xb.vbn) at=4.5u
if vbn_chk < 0.5
  echo "log: the reference did not start"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata slew.dat v(inp) v(out)
quit 0
.endc
.end
