ZEBIN leak: pin 0 leakage, 0 V to VDD, channel 0 off and on
* time the two runs
* Step the pin rather than sweep it at DC: with every channel off, BUS floats at DC and the whole
* circuit's operating point needs source stepping, which left single points ~8 nA off
* (doc/failures.md). In a transient BUS is held by its capacitance; the pin node settles in ~10 ns
* after an edge, the buffer behind an on channel draws a settling current for ~1 us after an edge
* near a rail, and the last quarter of each 4 us hold reads leakage alone.
.param tp=4u
.param t1=20u
.param t2={t1 + 37*tp + 1u}
.param tsw={t1 + 37*tp + 0.5u}
.param vstep={vdd/36}
.csparam vtop={vdd}
.csparam tp_c={tp}
.csparam t1_c={t1}
.csparam t2_c={t2}
.csparam tsw_c={tsw}
.csparam tstop={t2 + 37*tp}

* ramp the supplies; close channel 0 for run 2
* The row sets 85 C and vdd = 3.6 V at every corner.
Vvdd VDD 0 PWL(0 0 10u {vdd})
Vvcore VCORE 0 PWL(0 0 10u {vcore})
Vsw0 SW0 0 PWL(0 0 {tsw} 0 {tsw + 1n} {vcore})
Vsw1 SW1 0 0
Vsw2 SW2 0 0
Vsw3 SW3 0 0

* step pin 0 up, then down, and hold the others at VDD/2, each through 10 kOhm
* Hold k (k = floor(u), u = holds since the run's start) sits at k steps, reached by a 100 ns edge
* (2.5% of a hold) from k-1 steps; hold 0 sits at the start. Run 1 climbs from 0 V at t1, run 2
* descends from VDD at t2: 37 holds each, both ends included.
Bp0 src0 0 V = time < {t1} ? 0 :
+ time < {t2} ? {vstep} * min(36, max(0, floor((time-{t1})/{tp}) - 1 + min(1, ((time-{t1})/{tp} - floor((time-{t1})/{tp}))/0.025))) :
+ {vdd} - {vstep} * min(36, max(0, floor((time-{t2})/{tp}) - 1 + min(1, ((time-{t2})/{tp} - floor((time-{t2})/{tp}))/0.025)))
Vmid srcm 0 PWL(0 0 10u {vdd/2})
Rsrc0 src0 pin0 10k
Rsrc1 srcm PAD1 10k
Rsrc2 srcm PAD2 10k
Rsrc3 srcm PAD3 10k

* load the pins with the kit's pad model
XBP0 pin0 bondpad
XBP1 PAD1 bondpad
XBP2 PAD2 bondpad
XBP3 PAD3 bondpad
XDP0 VDD pin0 0 diodevdd_2kv
XDP1 VDD PAD1 0 diodevdd_2kv
XDP2 VDD PAD2 0 diodevdd_2kv
XDP3 VDD PAD3 0 diodevdd_2kv
XDN0 VDD pin0 0 diodevss_2kv
XDN1 VDD PAD1 0 diodevss_2kv
XDN2 VDD PAD2 0 diodevss_2kv
XDN3 VDD PAD3 0 diodevss_2kv

* probe pin 0 on the IP's side of its pad
* The primary diodes are a bench load, outside the figure.
Vprb0 pin0 PAD0 0

* place the circuit, OUT into 5 pF
x1 PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD 0 VCORE zebin
XCL OUT 0 cap_cmim w=57.7u l=57.7u
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

.option method=gear reltol=1e-4

.control
save i(Vprb0) v(x1.on0) v(src0)
tran 10n $&tstop 0 20n
* read the last quarter of each hold, 37 a run
let u1 = (time - t1_c) / tp_c
let u2 = (time - t2_c) / tp_c
let w1 = (u1 ge 0) * (u1 lt 37) * ((u1 - floor(u1)) ge 0.75)
let w2 = (u2 ge 0) * (u2 lt 37) * ((u2 - floor(u2)) ge 0.75)
let ia = abs(i(Vprb0))
let off_na = 1e9 * vecmax(ia * w1)
let on_na = 1e9 * vecmax(ia * w2)
let n1 = mean(w1) * length(w1)
let n2 = mean(w2) * length(w2)
* write the pin current and each run's read windows for the datasheet's curve
set wr_singlescale
set wr_vecnames
wrdata leak_pin.txt i(Vprb0) v(src0) w1 w2
* check that ON0 was low over run 1 and high over run 2
let off_gate = vecmax(v(x1.on0) * (time ge t1_c) * (time lt tsw_c))
let on_gate = vecmin(v(x1.on0) + vtop * (time lt t2_c))
if (off_gate gt vtop / 2) or (on_gate lt vtop / 2) or (n1 lt 37) or (n2 lt 37)
  echo "Error: leak: channel 0 was not off in run 1 and on in run 2, or a hold went unsampled"
else
  if on_na gt off_na
    let max_na = on_na
  else
    let max_na = off_na
  end
  print max_na
  print off_na
  print on_na
end
.endc
.end
