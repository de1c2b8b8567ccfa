ZEBIN pm: phase margin into 5 pF at common mode {cm}
.include $ROOT/design/zebin_buf.sp

* power the buffer, INP at cm through 10 kOhm
VDD vdd 0 {vdd}
VSRC src 0 {cm}
RSRC src inp 10k

* inject the test signal in series at INM
* INM is a gate, so the loop gain is -v(out)/v(inm) at every frequency, and the operating point is
* the closed loop's. A 1 GH / 1 F loop break gave garbage between 30 and 100 kHz at ss, -40 C with
* the extracted core: its impedances span 20 decades (doc/failures.md).
XB inp inm out vdd 0 zebin_buf
VINJ inm out dc 0 ac 1

* load with the sampling capacitor
XCL out 0 cap_cmim w=57.7u l=57.7u

* start the reference in the operating point
* A beta multiplier also has a zero-current state: the start is checked below, not assumed.
.nodeset v(xb.xbias.n2)=0.75 v(xb.vbn)=0.9

.control
set num_threads=1
* check that the reference started and biases the buffer
op
let vbn_op = v(xb.vbn)
let idd_op = -i(vdd)
echo "log: VBN at the operating point = $&vbn_op V, supply current = $&idd_op A"
if vbn_op < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
if idd_op < 100e-6
  echo "log: supply current too low, the buffer is not biased; no figure"
  quit 1
end
* take the loop gain, check its sign at DC
ac dec 40 1 1g
let t = -v(out)/v(inm)
let tdb = db(t)
let tph = 180/pi*cph(t)
* write the loop gain for the datasheet's curves
set wr_singlescale
set wr_vecnames
wrdata pm_loop.txt tdb tph
let a0re = real(t[0])
let a0db = tdb[0]
echo "log: loop gain at 1 Hz: real part $&a0re, $&a0db dB"
if a0re < 1
  echo "log: the loop is not negative feedback at DC; no figure"
  quit 1
end
* read the phase at the unity-gain frequency
meas ac ugf_hz when tdb=0 cross=1
meas ac ph_ugf find tph at=ugf_hz
let pm = 180 + ph_ugf
let ugf = ugf_hz/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "a0_db = $&a0db"
.endc
.end
