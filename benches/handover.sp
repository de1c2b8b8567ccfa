ZEBIN handover: offset at the input stage's hand-over
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

* ramp the supplies
VDD vdd 0 pwl(0 0 1u {vdd})
VCORE vcore 0 pwl(0 0 1u {vcore})
VSW0 sw0 0 pwl(0 0 1u {vcore})

* drive pin 0 through 10 kOhm
* Pass 1 sweeps VDD-1.4 V to VDD-0.6 V at 100 mV/us to find the hand-over (near VDD-0.9 V at every
* corner); pass 2 holds the pin 0.1 V below it, at it and 0.1 V above it, 3 us each.
.param p1={vdd-1.4} p2={vdd-0.6} p3={vdd-0.6} t2=4u t3=12u t4=14u t5=15u
VSRC src 0 pwl(0 {p1} {t2} {p1} {t3} {p2} {t4} {p2} {t5} {p3})
RSRC src pad0 10k

* hold the other pins at VDD/2 through 10 kOhm
VPOTH poth 0 {vdd/2}
RP1 poth pad1 10k
RP2 poth pad2 10k
RP3 poth pad3 10k

* place the whole circuit
X1 pad0 pad1 pad2 pad3 sw0 0 0 0 out vdd 0 vcore zebin

* load with the sampling capacitor
XCL out 0 cap_cmim w=57.7u l=57.7u
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(src) v(x1.xb.vbn) v(x1.xb.xcore.dan) v(x1.xb.xcore.dap) v(x1.xb.xcore.dbn) v(x1.xb.xcore.dbp)

* find the hand-over in each selection cell
tran 10n 13u
meas tran vbn_chk find v(x1.xb.vbn) at=3.9u
if vbn_chk < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
* Take the last change of each cell's winner to the n side as the pin rises: over mid-range both
* pairs carry their full tails, so mismatch alone picks the winner and a sample may change sides
* more than once; the last change, before the p pair's tail collapses, is one that every sample has.
let da = v(x1.xb.xcore.dan) - v(x1.xb.xcore.dap)
let db = v(x1.xb.xcore.dbn) - v(x1.xb.xcore.dbp)
meas tran ta when da=0 cross=last from=4u to=13u
meas tran tb when db=0 cross=last from=4u to=13u
meas tran cma find v(src) at=ta
meas tran cmb find v(src) at=tb
* check that the hand-over lies inside the sweep, 0.1 V clear of its ends
if ta < 5u or tb < 5u or ta > 11u or tb > 11u
  echo "log: a hand-over at $&cma V or $&cmb V lies outside the sweep's inner part; no figure"
  quit 1
end
let cmh = (cma + cmb)/2
let cml = cma - 0.1
let cmu = cmb + 0.1
if cmb < cma
  let cml = cmb - 0.1
  let cmu = cma + 0.1
end
echo "log: hand-over: branch A at $&cma V, branch B at $&cmb V"
set cmh_s = "$&cmh"

* hold the pin below both, between and above both
alterparam p1 = $&cml
alterparam p2 = $&cmh
alterparam p3 = $&cmu
alterparam t2 = 7u
alterparam t3 = 7.01u
alterparam t4 = 10u
alterparam t5 = 10.01u
reset
tran 10n 13u
* average the offset over each hold's last 1 us
let vos = (v(out) - v(src))*1000
meas tran vlo avg vos from=6u to=7u
meas tran vmid avg vos from=9u to=10u
meas tran vhi avg vos from=12u to=13u
let step = vhi - vlo
echo "vos_mv = $&vmid"
echo "step_mv = $&step"
echo "below_mv = $&vlo"
echo "above_mv = $&vhi"
echo "cm_v = $cmh_s"
.endc
.end
