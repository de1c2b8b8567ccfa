ZEBIN startup: reference and buffer after a {ramp_us} us supply ramp
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

* ramp the supplies over ramp_us, channel 0 on with VCORE
.param tr={ramp_us*1u} tend={ramp_us*1u+25u}
.csparam tr_s={tr}
.csparam te_s={tend}
VDD vdd 0 pwl(0 0 {tr} {vdd})
VCORE vcore 0 pwl(0 0 {tr} {vcore})
VSW0 sw0 0 pwl(0 0 {tr} {vcore})

* hold the pins at VDD/2 through 10 kOhm
VSRC src 0 {vdd/2}
RSRC src pad0 10k
RP1 src pad1 10k
RP2 src pad2 10k
RP3 src pad3 10k

* place the circuit, OUT into 5 pF
X1 pad0 pad1 pad2 pad3 sw0 0 0 0 out vdd 0 vcore zebin
XCL out 0 cap_cmim w=57.7u l=57.7u
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(x1.xb.vbn)
tran 10n $&te_s
* check that the reference started, 20 ns before the end
let tm_s = te_s - 20n
meas tran vbn_v find v(x1.xb.vbn) at=tm_s
* A reference left in its zero-current state never settles: give the window as the time, a lower
* bound that fails the row, so that a missing start-up reads as a miss and not as a crash.
if vbn_v < 0.5
  echo "log: the reference did not start; t_us is the window after the ramp, a lower bound"
  let ts = (te_s - tr_s)*1e6
else
  * find the last exit from the 0.5 mV band about the final OUT
  meas tran ofin find v(out) at=tm_s
  let eb = abs(v(out) - ofin)
  meas tran tlast when eb=0.5m cross=last
  let ts = (tlast - tr_s)*1e6
  if ts < 0
    echo "log: OUT was within 0.5 mV before the ramp ended"
    let ts = 0
  end
end
echo "t_us = $&ts"
.endc
.end
