ZEBIN psrr: supply rejection of the follower into 5 pF at common mode {cm}
.include $ROOT/design/zebin_buf.sp

* ripple VDD, INP at cm through 10 kOhm
VDD vdd 0 dc {vdd} ac 1
VSRC src 0 {cm}
RSRC src inp 10k

* close the buffer as a follower
XB inp out out vdd 0 zebin_buf

* load with the sampling capacitor
XCL out 0 cap_cmim w=57.7u l=57.7u

* start the reference in the operating point
.nodeset v(xb.xbias.n2)=0.75 v(xb.vbn)=0.9

.control
set num_threads=1
* check that the reference started and OUT follows INP
op
let vbn_op = v(xb.vbn)
let err_op = abs(v(out) - v(src))
echo "log: VBN at the operating point = $&vbn_op V, |OUT - source| = $&err_op V"
if vbn_op < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
if err_op > 0.02
  echo "log: OUT does not follow the source; no figure"
  quit 1
end
* take OUT's ripple over VDD's
ac dec 20 100 10meg
let rej = -db(v(out)/v(vdd))
* write the rejection for the datasheet's curves
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt rej
meas ac rej_1k find rej at=1k
meas ac rej_1m find rej at=1meg
echo "psrr_1khz_db = $&rej_1k"
echo "psrr_1mhz_db = $&rej_1m"
.endc
.end
