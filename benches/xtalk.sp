ZEBIN xtalk: crosstalk from off pin 1 to OUT at 1 MHz
* keep VDD for the gate checks
.csparam vtop={vdd}

* ramp the supplies; close channel 0 at 2 us
* Ramp rather than start at DC: the buffer's beta multiplier has a zero-current state that an
* operating point can find.
Vvdd VDD 0 PWL(0 0 1u {vdd})
Vvcore VCORE 0 PWL(0 0 1u {vcore})
Vsw0 SW0 0 PWL(0 0 2u 0 2.001u {vcore})
Vsw1 SW1 0 0
Vsw2 SW2 0 0
Vsw3 SW3 0 0

* hold the pins at VDD/2 through 10 kOhm; add 1 Vpp at 1 MHz on pin 1 from 5 us
Vmid srcm 0 PWL(0 0 1u {vdd/2})
Vac1 src1 srcm SIN(0 0.5 1Meg 5u)
Rsrc0 srcm PAD0 10k
Rsrc1 src1 PAD1 10k
Rsrc2 srcm PAD2 10k
Rsrc3 srcm PAD3 10k

* load the pins with the kit's pad model
XBP0 PAD0 bondpad
XBP1 PAD1 bondpad
XBP2 PAD2 bondpad
XBP3 PAD3 bondpad
XDP0 VDD PAD0 0 diodevdd_2kv
XDP1 VDD PAD1 0 diodevdd_2kv
XDP2 VDD PAD2 0 diodevdd_2kv
XDP3 VDD PAD3 0 diodevdd_2kv
XDN0 VDD PAD0 0 diodevss_2kv
XDN1 VDD PAD1 0 diodevss_2kv
XDN2 VDD PAD2 0 diodevss_2kv
XDN3 VDD PAD3 0 diodevss_2kv

* load each pin with its pad, package and board, 5 pF
* The kit's bond pad model is empty; a channel change draws its charge from this capacitance.
XCP0 PAD0 0 cap_cmim w=57.7u l=57.7u
XCP1 PAD1 0 cap_cmim w=57.7u l=57.7u
XCP2 PAD2 0 cap_cmim w=57.7u l=57.7u
XCP3 PAD3 0 cap_cmim w=57.7u l=57.7u

* place the circuit, OUT into 5 pF
x1 PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD 0 VCORE zebin
XCL OUT 0 cap_cmim w=57.7u l=57.7u
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

.option method=gear reltol=1e-5

.control
save v(OUT) v(src1) v(srcm) v(x1.on0) v(x1.on1)
* Steps of at most 5 ns; linearize puts the window on the 1 ns grid of the first argument.
tran 1n 40u 0 5n
* check that channel 0 is on and channel 1 off through the window
let on0_min = vecmin(v(x1.on0) + vtop * (time lt 20u))
let on1_max = vecmax(v(x1.on1) * (time ge 20u))
set gates_ok = 1
if (on0_min lt vtop / 2) or (on1_max gt vtop / 2)
  set gates_ok = 0
end
* put OUT and the pin 1 source on a 1 ns grid, window 20-40 us
linearize v(OUT) v(src1) v(srcm)
let t = time
let w = (t ge 20u) * (t lt 40u)
let nw = mean(w) * length(w)
let ph = 2 * pi * 1e6 * t
* fit DC, drift, sin and cos at 1 MHz by least squares
* Solve the drift and sin together (a 2 x 2 system): over whole cycles about the window's centre tm,
* DC and cos are orthogonal to the rest but those two are not, and a sequential detrend would take
* ~0.15% of a sine's amplitude with it. Checked outside CI: pin 0 driven 20 uVpp at 1 MHz gave OUT
* 19.9 uVpp; with no drive the floor is below 1e-14 V.
let tm = mean(t * w) / mean(w)
let d = (t - tm) * w
let sn = sin(ph) * w
let cs = cos(ph) * w
let sdd = mean(d * d)
let sds = mean(d * sn)
let sss = mean(sn * sn)
let scc = mean(cs * cs)
let yo = (v(OUT) - mean(v(OUT) * w) / mean(w)) * w
let ao_s = (sdd * mean(sn * yo) - sds * mean(d * yo)) / (sdd * sss - sds * sds)
let ao_c = mean(cs * yo) / scc
let ao = sqrt(ao_s ^ 2 + ao_c ^ 2)
let ys = ((v(src1) - v(srcm)) - mean((v(src1) - v(srcm)) * w) / mean(w)) * w
let as_s = (sdd * mean(sn * ys) - sds * mean(d * ys)) / (sdd * sss - sds * sds)
let as_c = mean(cs * ys) / scc
let as = sqrt(as_s ^ 2 + as_c ^ 2)
* print the amplitude ratio
if ($gates_ok eq 0) or (nw lt 19000)
  echo "Error: xtalk: channel 0 not on, channel 1 not off, or the window is short"
else
  let db = 20 * log10(ao / as)
  let src_vpp = 2 * as
  let out_uvpp = 2e6 * ao
  print db
  print src_vpp
  print out_uvpp
end
.endc
.end
