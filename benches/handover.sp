ZEBIN handover: offset at the input stage's hand-over
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

* power the circuit, channel 0 on
* Both passes are DC: the offset is read at the operating point, with no settling tail.
VDD vdd 0 {vdd}
VCORE vcore 0 {vcore}
VSW0 sw0 0 {vcore}

* drive pin 0 through 10 kOhm
* Pass 1 sweeps VDD-1.4 V to VDD-0.6 V in 2 mV steps to find the hand-over (near VDD-0.9 V at
* every corner); pass 2 takes the pin 0.1 V below it, to it and to 0.1 V above it.
VSRC src 0 {vdd-1}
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
.option reltol=1e-4

* start the reference in the operating point
.nodeset v(x1.xb.xbias.n2)=0.75 v(x1.xb.vbn)=0.9

.control
set num_threads=1
save v(vdd) v(out) v(src) v(x1.xb.vbn) v(x1.xb.xcore.dan) v(x1.xb.xcore.dap) v(x1.xb.xcore.dbn) v(x1.xb.xcore.dbp)
op
let vsup = v(vdd)
let vbn_op = v(x1.xb.vbn)
if vbn_op < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end

* find the hand-over in each selection cell
* Take the last change of each cell's winner to the n side as the pin rises: over mid-range both
* pairs carry their full tails, so mismatch alone picks the winner and a sample may change sides
* more than once; the last change, before the p pair's tail collapses, is one that every sample has.
let p1lo = vsup - 1.4
let p1hi = vsup - 0.6
dc VSRC $&p1lo $&p1hi 2m
let vbn_min = vecmin(v(x1.xb.vbn))
if vbn_min < 0.5
  echo "log: the reference did not start in the sweep; no figure"
  quit 1
end
let da = v(x1.xb.xcore.dan) - v(x1.xb.xcore.dap)
let db = v(x1.xb.xcore.dbn) - v(x1.xb.xcore.dbp)
* take a cell that passes the n side over the whole sweep as handing over with the other
* Mid-range, mismatch alone picks each cell's winner: in some samples a cell has taken the n side
* below VDD-1.4 V and keeps it (tt and ss, seed 24), and only the other cell changes in the sweep.
let da_end = da[length(da) - 1]
let db_end = db[length(db) - 1]
if da_end < 0 | db_end < 0
  echo "Error: handover: a cell ends on the p side at VDD-0.6 V; no figure"
  quit 1
end
let cma = -1
let cmb = -1
let da_min = vecmin(da)
let db_min = vecmin(db)
if da_min <= 0
  meas dc cma when da=0 cross=last
end
if db_min <= 0
  meas dc cmb when db=0 cross=last
end
if cma < 0 & cmb < 0
  echo "Error: handover: neither cell changes to the n side in the sweep; no figure"
  quit 1
end
if cma < 0
  echo "log: branch A passes the n side over the whole sweep; its hand-over taken as branch B's"
  let cma = cmb
end
if cmb < 0
  echo "log: branch B passes the n side over the whole sweep; its hand-over taken as branch A's"
  let cmb = cma
end
* check that the hand-over lies 0.1 V clear of the sweep's ends
let in_lo = v(vdd)[0] - 1.3
let in_hi = v(vdd)[0] - 0.7
if cma < in_lo | cmb < in_lo | cma > in_hi | cmb > in_hi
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
set cml_s = "$&cml"
set cmu_s = "$&cmu"

* take the pin below both, between and above both
alter VSRC dc = $cml_s
op
let vlo = (v(out) - v(src))*1000
set vlo_s = "$&vlo"
alter VSRC dc = $cmh_s
op
let vmid = (v(out) - v(src))*1000
set vmid_s = "$&vmid"
alter VSRC dc = $cmu_s
op
let vhi = (v(out) - v(src))*1000
let vlo = $vlo_s
let vmid = $vmid_s
let step = vhi - vlo
echo "vos_mv = $&vmid"
echo "step_mv = $&step"
echo "below_mv = $&vlo"
echo "above_mv = $&vhi"
echo "cm_v = $cmh_s"
.endc
.end
