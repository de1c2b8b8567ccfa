ZEBIN xtalk: crosstalk from an off pin driven 1 Vpp at 1 MHz to OUT, channel 0 on
* Drives: the whole circuit (design/zebin.sp, instance x1) in one transient after a supply ramp
*   (the buffer's beta-multiplier reference has a zero-current state that an operating point can
*   find). VDD from {vdd} and VCORE from {vcore}: bench sources ramped from 0 V in 1 us. SW0 steps
*   0 -> {vcore} at 2 us (1 ns edge): channel 0 on; SW1-3 at 0 V (off).
*   Pin 0: VDD/2 (ramped with VDD) through a 10 kOhm bench resistor. Pin 1: VDD/2 (ramped with VDD)
*   plus a 1 MHz sine of 0.5 V amplitude (1 Vpp) from 5 us, through a 10 kOhm bench resistor.
*   Pins 2-3: VDD/2 through 10 kOhm. Each pad node carries the kit's bond pad and primary diodes
*   (diodevdd_2kv, diodevss_2kv).
* Loads: OUT 5 pF (cap_cmim 57.7 um x 57.7 um).
* The figure: over 20 whole cycles, 20 us to 40 us (the buffer settled, channel 0 on for 18 us),
*   v(OUT) and the pin 1 source are put on a uniform 1 ns grid and fitted, by least squares, with
*   DC + drift (a straight line) + a sin + b cos at 1 MHz; the amplitude is sqrt(a^2 + b^2).
*   Checked outside CI: pin 0 driven 20 uVpp at 1 MHz gave OUT 19.9 uVpp; no drive at all, a floor
*   below 1e-14 V. Prints:
*   db      = 20 log10(OUT's 1 MHz amplitude / pin 1 source's 1 MHz amplitude), that is OUT's
*             1 MHz peak-to-peak over the 1 Vpp at the source, dB (row crosstalk, stretch: at most
*             -66 dB)
*   src_vpp = the pin 1 source's 1 MHz peak-to-peak from the same fit, V (a check of the fit: 1 V)
*   out_uvpp = OUT's 1 MHz peak-to-peak, uV
.csparam vtop={vdd}

* ---- supplies and logic inputs --------------------------------------------------------------
Vvdd VDD 0 PWL(0 0 1u {vdd})
Vvcore VCORE 0 PWL(0 0 1u {vcore})
Vsw0 SW0 0 PWL(0 0 2u 0 2.001u {vcore})
Vsw1 SW1 0 0
Vsw2 SW2 0 0
Vsw3 SW3 0 0

* ---- pins: sources, 10 kOhm, pad model ---------------------------------------------------
Vmid srcm 0 PWL(0 0 1u {vdd/2})
Vac1 src1 srcm SIN(0 0.5 1Meg 5u)
Rsrc0 srcm PAD0 10k
Rsrc1 src1 PAD1 10k
Rsrc2 srcm PAD2 10k
Rsrc3 srcm PAD3 10k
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

* ---- the circuit and its load ---------------------------------------------------------------
x1 PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD 0 VCORE zebin
XCL OUT 0 cap_cmim w=57.7u l=57.7u
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

.option method=gear reltol=1e-5

.control
save v(OUT) v(src1) v(srcm) v(x1.on0) v(x1.on1)
tran 1n 40u 0 2n
* Channel 0 must be on and channel 1 off through the window.
let on0_min = vecmin(v(x1.on0) + vtop * (time lt 20u))
let on1_max = vecmax(v(x1.on1) * (time ge 20u))
set gates_ok = 1
if (on0_min lt vtop / 2) or (on1_max gt vtop / 2)
  set gates_ok = 0
end
linearize v(OUT) v(src1) v(srcm)
let t = time
let w = (t ge 20u) * (t lt 40u)
let nw = mean(w) * length(w)
let ph = 2 * pi * 1e6 * t
* Least squares over the window, jointly for DC, a straight-line drift, sin and cos at 1 MHz. Over
* whole cycles, with tm the window's centre, DC and cos are orthogonal to the rest; the drift and
* sin are not, so they are solved together (a 2 x 2 system): a sequential detrend would take ~0.15%
* of a sine's amplitude with it.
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
