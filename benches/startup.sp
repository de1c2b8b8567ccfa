* startup: start-up of the self-biased reference and the buffer after a supply ramp of {ramp_us} us.
* Drives: the whole circuit (zebin); VDD and VCORE ramp from 0 over {ramp_us} us (SW0 follows VCORE,
* so channel 0 is on as soon as the logic supply is); pin 0 at VDD/2 from a 10 kOhm source, the other
* pins at VDD/2 through their own 10 kOhm.
* Loads: OUT with the 5 pF sampling capacitor (cap_cmim 57.7 um square).
* Figure: startup.t_us = the last time |OUT - OUT_final| exceeds 0.5 mV, less the end of the ramp,
* in us (0 when OUT was already within the band as the ramp ended); OUT_final is OUT 25 us (less 20 ns) after the
* ramp's end. Also printed: startup.vbn_v, the reference's NMOS gate at the end (0 if it never
* started, which fails the run's check first).
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp
.param tr={ramp_us*1u} tend={ramp_us*1u+25u}
.csparam tr_s={tr}
.csparam te_s={tend}
VDD vdd 0 pwl(0 0 {tr} {vdd})
VCORE vcore 0 pwl(0 0 {tr} {vcore})
VSW0 sw0 0 pwl(0 0 {tr} {vcore})
VSRC src 0 {vdd/2}
RSRC src pad0 10k
RP1 src pad1 10k
RP2 src pad2 10k
RP3 src pad3 10k
X1 pad0 pad1 pad2 pad3 sw0 0 0 0 out vdd 0 vcore zebin
XCL out 0 cap_cmim w=57.7u l=57.7u
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(x1.xb.vbn)
tran 10n $&te_s
let tm_s = te_s - 20n
meas tran vbn_v find v(x1.xb.vbn) at=tm_s
if vbn_v < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
meas tran ofin find v(out) at=tm_s
let eb = abs(v(out) - ofin)
meas tran tlast when eb=0.5m cross=last
let ts = (tlast - tr_s)*1e6
if ts < 0
  echo "log: OUT was within 0.5 mV before the ramp ended"
  let ts = 0
end
echo "t_us = $&ts"
.endc
.end
