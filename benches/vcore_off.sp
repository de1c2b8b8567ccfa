ZEBIN vcore_off: pin currents with VCORE absent, then late

* ramp VDD, then VCORE 100 us later; ask for no channel
* Without VCORE every channel must stay open (design review R6).
Vvdd VDD 0 PWL(0 0 20u {vdd})
Vvcore VCORE 0 PWL(0 0 100u 0 110u {vcore})
Vsw0 SW0 0 0
Vsw1 SW1 0 0
Vsw2 SW2 0 0
Vsw3 SW3 0 0

* hold pins 0 and 2 at 0.2 V, 1 and 3 at VDD-0.2 V, each through 10 kOhm
* Two neighbouring channels closed together would pass ~(VDD-0.4 V)/20 kOhm ~ 140 uA between pins.
Vlo srclo 0 PWL(0 0 20u 0.2)
Vhi srchi 0 PWL(0 0 20u {vdd - 0.2})
Rsrc0 srclo pin0 10k
Rsrc1 srchi pin1 10k
Rsrc2 srclo pin2 10k
Rsrc3 srchi pin3 10k

* load the pins with the kit's pad model
XBP0 pin0 bondpad
XBP1 pin1 bondpad
XBP2 pin2 bondpad
XBP3 pin3 bondpad
XDP0 VDD pin0 0 diodevdd_2kv
XDP1 VDD pin1 0 diodevdd_2kv
XDP2 VDD pin2 0 diodevdd_2kv
XDP3 VDD pin3 0 diodevdd_2kv
XDN0 VDD pin0 0 diodevss_2kv
XDN1 VDD pin1 0 diodevss_2kv
XDN2 VDD pin2 0 diodevss_2kv
XDN3 VDD pin3 0 diodevss_2kv

* probe each pin on the IP's side of its pad
* The primary diodes are a bench load, outside the figure.
Vprb0 pin0 PAD0 0
Vprb1 pin1 PAD1 0
Vprb2 pin2 PAD2 0
Vprb3 pin3 PAD3 0

* place the circuit, OUT into 5 pF
x1 PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD 0 VCORE zebin
XCL OUT 0 cap_cmim w=57.7u l=57.7u
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

.option method=gear reltol=1e-4

.control
save i(Vprb0) i(Vprb1) i(Vprb2) i(Vprb3) v(x1.on0) v(x1.on1) v(x1.on2) v(x1.on3)
tran 10n 200u 0 100n
* take the largest pin current at each time point
let ipk = abs(i(Vprb0))
let ipk = ipk + (abs(i(Vprb1)) - ipk) * (abs(i(Vprb1)) gt ipk)
let ipk = ipk + (abs(i(Vprb2)) - ipk) * (abs(i(Vprb2)) gt ipk)
let ipk = ipk + (abs(i(Vprb3)) - ipk) * (abs(i(Vprb3)) gt ipk)
* read 50-100 us (VCORE absent) and 160-200 us (VCORE present)
let wa = (time ge 50u) * (time le 100u)
let wp = (time ge 160u)
let absent_na = 1e9 * vecmax(ipk * wa)
let present_na = 1e9 * vecmax(ipk * wp)
let na_a = mean(wa) * length(wa)
let na_p = mean(wp) * length(wp)
* take the highest T-switch gate over the whole run, ramps included
let on_max_v = vecmax(v(x1.on0))
let m1 = vecmax(v(x1.on1))
let m2 = vecmax(v(x1.on2))
let m3 = vecmax(v(x1.on3))
if m1 gt on_max_v
  let on_max_v = m1
end
if m2 gt on_max_v
  let on_max_v = m2
end
if m3 gt on_max_v
  let on_max_v = m3
end
if (na_a lt 10) or (na_p lt 10)
  echo "Error: vcore_off: a window holds too few time points"
else
  if present_na gt absent_na
    let max_na = present_na
  else
    let max_na = absent_na
  end
  print max_na
  print absent_na
  print present_na
  print on_max_v
end
.endc
.end
