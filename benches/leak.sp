ZEBIN leak: pad leakage of channel 0, pin stepped 0 V to VDD, own channel off and on
* Drives: the whole circuit (design/zebin.sp, instance x1) in one transient. VDD from {vdd} and
*   VCORE from {vcore}, bench sources ramped from 0 V in 10 us (the row sets 85 C and vdd = 3.6 V at
*   every corner). SW1-3 at 0 (channels 1-3 off). SW0 at 0 during run 1 (own channel off), then
*   stepped to {vcore} with 1 ns edges (run 2, own channel on).
*   Pin 0: a bench source that steps 0 V -> VDD (run 1) and VDD -> 0 V (run 2) in 36 steps of
*   VDD/36, each edge 100 ns, each level held 4 us; through a 10 kOhm bench resistor to the pad node
*   pin0 (the kit's bond pad and primary diodes diodevdd_2kv, diodevss_2kv), then a 0 V probe Vprb0
*   into the IP's PAD0 port. Pins 1-3: 10 kOhm to VDD/2 (ramped with VDD), same pad model.
*   Why steps and not a DC sweep: with every channel off BUS floats at DC (leakage only) and the
*   operating point of the whole circuit needs source stepping; a DC sweep gave single points off by
*   ~8 nA (solver residue). In a transient BUS is held by its capacitance, and after each edge the
*   pin node settles in ~10 ns (13 kOhm x ~0.5 pF); with the channel on, the buffer behind BUS
*   draws a settling current for ~1 us after an edge near a rail. The last quarter of each 4 us
*   hold reads leakage alone.
* Loads: OUT 5 pF (cap_cmim 57.7 um x 57.7 um).
* Prints:
*   max_na = largest abs current into the IP's PAD0 port (through Vprb0) over the last quarter of
*            every hold of both runs, nA (row leakage: at most 5 nA). The primary diodes are a bench
*            load, on the pad side of the probe, and are left out of the figure.
*   off_na, on_na = the same for each run alone, nA.
* The run is void (an "Error:" line, no figure) unless ON0 was low through run 1 and high
* through run 2.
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

* ---- supplies and logic inputs --------------------------------------------------------------
Vvdd VDD 0 PWL(0 0 10u {vdd})
Vvcore VCORE 0 PWL(0 0 10u {vcore})
Vsw0 SW0 0 PWL(0 0 {tsw} 0 {tsw + 1n} {vcore})
Vsw1 SW1 0 0
Vsw2 SW2 0 0
Vsw3 SW3 0 0

* ---- pins: source, 10 kOhm, pad model; probe into PAD0 -----------------------------------------
* Pin 0's staircase: hold k (k = floor(u), u = holds since the run's start) sits at k steps, reached
* by a 100 ns edge (2.5% of a hold) from k-1 steps; hold 0 sits at the start. Run 1 climbs from 0 V
* at t1, run 2 descends from VDD at t2: 37 holds each, both ends included.
Bp0 src0 0 V = time < {t1} ? 0 :
+ time < {t2} ? {vstep} * min(36, max(0, floor((time-{t1})/{tp}) - 1 + min(1, ((time-{t1})/{tp} - floor((time-{t1})/{tp}))/0.025))) :
+ {vdd} - {vstep} * min(36, max(0, floor((time-{t2})/{tp}) - 1 + min(1, ((time-{t2})/{tp} - floor((time-{t2})/{tp}))/0.025)))
Vmid srcm 0 PWL(0 0 10u {vdd/2})
Rsrc0 src0 pin0 10k
Rsrc1 srcm PAD1 10k
Rsrc2 srcm PAD2 10k
Rsrc3 srcm PAD3 10k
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
Vprb0 pin0 PAD0 0

* ---- the circuit and its load ---------------------------------------------------------------
x1 PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD 0 VCORE zebin
XCL OUT 0 cap_cmim w=57.7u l=57.7u
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

.option method=gear reltol=1e-4

.control
save i(Vprb0) v(x1.on0) v(src0)
tran 10n $&tstop 0 20n
* Hold windows: the last quarter of each level's 4 us, 37 levels a run.
let u1 = (time - t1_c) / tp_c
let u2 = (time - t2_c) / tp_c
let w1 = (u1 ge 0) * (u1 lt 37) * ((u1 - floor(u1)) ge 0.75)
let w2 = (u2 ge 0) * (u2 lt 37) * ((u2 - floor(u2)) ge 0.75)
let ia = abs(i(Vprb0))
let off_na = 1e9 * vecmax(ia * w1)
let on_na = 1e9 * vecmax(ia * w2)
let n1 = mean(w1) * length(w1)
let n2 = mean(w2) * length(w2)
* Gate checks: ON0 low over run 1, high over run 2 (after its 1 ns edge and the shifter's delay).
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
