ZEBIN settle: 0.5 V steps into 5 pF
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

* set the step levels
* hlo and hhi, the two cells' hand-overs, are set by the first pass.
.param vlo1=0.2 vhi1=0.7 vlo2={vdd/2-0.25} vhi2={vdd/2+0.25} vlo3={vdd-0.2} vhi3={vdd-0.7} vhi4={vdd-1.2}
.param hlo={vdd-1} hhi={vdd-1}

* ramp the supplies, channel 0 on
* The dc values serve the first pass, a DC sweep; the transient starts from 0 V.
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VCORE vcore 0 dc {vcore} pwl(0 0 1u {vcore})
VSW0 sw0 0 dc {vcore} pwl(0 0 1u {vcore})

* step pin 0 through 10 kOhm, 10 ns edges
* Steps 1-4 at 6, 12, 18 and 21 us, 3 us a level; then two steps down from 0.5 V above the lower
* hand-over to 20 and 50 mV below it (26 and 31 us), and two up from 0.5 V below the upper one to
* 20 and 50 mV above it (36 and 41 us), each 2 us after its start level.
VSRC src 0 dc {vdd-1} pwl(0 {vlo1} 6u {vlo1} 6.01u {vhi1} 9u {vhi1} 9.01u {vlo2} 12u {vlo2} 12.01u {vhi2}
+ 15u {vhi2} 15.01u {vlo3} 18u {vlo3} 18.01u {vhi3} 21u {vhi3} 21.01u {vhi4}
+ 24u {vhi4} 24.01u {hlo+0.5} 26u {hlo+0.5} 26.01u {hlo-0.02}
+ 29u {hlo-0.02} 29.01u {hlo+0.5} 31u {hlo+0.5} 31.01u {hlo-0.05}
+ 34u {hlo-0.05} 34.01u {hhi-0.5} 36u {hhi-0.5} 36.01u {hhi+0.02}
+ 39u {hhi+0.02} 39.01u {hhi-0.5} 41u {hhi-0.5} 41.01u {hhi+0.05})
RSRC src pad0 10k

* hold the other pins at VDD/2 through 10 kOhm
VPOTH poth 0 {vdd/2}
RP1 poth pad1 10k
RP2 poth pad2 10k
RP3 poth pad3 10k

* load each pin with its pad, package and board
XCP0 pad0 0 cap_cmim w=57.7u l=57.7u                  $ 5 pF
XCP1 pad1 0 cap_cmim w=57.7u l=57.7u
XCP2 pad2 0 cap_cmim w=57.7u l=57.7u
XCP3 pad3 0 cap_cmim w=57.7u l=57.7u

* place the circuit, OUT into 5 pF
X1 pad0 pad1 pad2 pad3 sw0 0 0 0 out vdd 0 vcore zebin
XCL out 0 cap_cmim w=57.7u l=57.7u
.option method=gear reltol=1e-4

* start the reference in the first pass's operating point
.nodeset v(x1.xb.xbias.n2)=0.75 v(x1.xb.vbn)=0.9

.control
set num_threads=1

* find each cell's hand-over where it can lie
* Take each cell's last change of winner to the n side as the pin rises, as the handover bench does,
* but from a DC sweep: a ramp's lag (24 mV at 100 mV/us, ss) is as large as the steps' margins.
save v(vdd) v(src) v(x1.bus) v(x1.xb.vbn) v(x1.xb.xcore.dan) v(x1.xb.xcore.dap) v(x1.xb.xcore.dbn) v(x1.xb.xcore.dbp)
op
let p1lo = v(vdd) - 1.3
let p1hi = v(vdd) - 0.8
dc VSRC $&p1lo $&p1hi 2m
let vbn_min = vecmin(v(x1.xb.vbn))
if vbn_min < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
let bus_err = vecmax(abs(v(x1.bus) - v(src)))
if bus_err > 0.01
  echo "Error: settle: channel 0 was not on in the first pass; no figure"
  quit 1
end
let da = v(x1.xb.xcore.dan) - v(x1.xb.xcore.dap)
let db = v(x1.xb.xcore.dbn) - v(x1.xb.xcore.dbp)
let ta = -1
let tb = -1
meas dc ta when da=0 cross=last
meas dc tb when db=0 cross=last
if ta < 0 | tb < 0
  echo "Error: settle: a cell did not hand over between VDD-1.3 V and VDD-0.8 V; no figure"
  quit 1
end
let da_end = da[length(da) - 1]
let db_end = db[length(db) - 1]
if da_end < 0 | db_end < 0
  echo "Error: settle: a cell ended on the p side at VDD-0.8 V; no figure"
  quit 1
end
let h1 = ta
let h2 = tb
if tb < ta
  let h1 = tb
  let h2 = ta
end
echo "log: hand-over: branch A at $&ta V, branch B at $&tb V"
echo "ho_lo_v = $&h1"
echo "ho_hi_v = $&h2"

* take the steps
alterparam hlo = $&h1
alterparam hhi = $&h2
reset
save v(out) v(src) v(x1.xb.vbn)
* Steps of at most 5 ns read every step within 2 ns of 2 ns steps (ss, nominal).
tran 5n 44u
meas tran vbn_chk2 find v(x1.xb.vbn) at=5u
if vbn_chk2 < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
* take each step's final value 2.9 us after its edge
meas tran fin1 find v(out) at=8.9u
meas tran fin2 find v(out) at=14.9u
meas tran fin3 find v(out) at=20.9u
meas tran fin4 find v(out) at=23.9u
meas tran fin5 find v(out) at=28.9u
meas tran fin6 find v(out) at=33.9u
meas tran fin7 find v(out) at=38.9u
meas tran fin8 find v(out) at=43.9u
let e1 = abs(v(out) - fin1)
let e2 = abs(v(out) - fin2)
let e3 = abs(v(out) - fin3)
let e4 = abs(v(out) - fin4)
let e5 = abs(v(out) - fin5)
let e6 = abs(v(out) - fin6)
let e7 = abs(v(out) - fin7)
let e8 = abs(v(out) - fin8)
* find the last exit from the 0.5 mV band
meas tran tl1 when e1=0.5m cross=last from=6u to=8.9u
meas tran tl2 when e2=0.5m cross=last from=12u to=14.9u
meas tran tl3 when e3=0.5m cross=last from=18u to=20.9u
meas tran tl4 when e4=0.5m cross=last from=21u to=23.9u
meas tran tl5 when e5=0.5m cross=last from=26u to=28.9u
meas tran tl6 when e6=0.5m cross=last from=31u to=33.9u
meas tran tl7 when e7=0.5m cross=last from=36u to=38.9u
meas tran tl8 when e8=0.5m cross=last from=41u to=43.9u
let t1 = (tl1 - 6u)*1e9
let t2 = (tl2 - 12u)*1e9
let t3 = (tl3 - 18u)*1e9
let t4 = (tl4 - 21u)*1e9
let t5 = (tl5 - 26u)*1e9
let t6 = (tl6 - 31u)*1e9
let t7 = (tl7 - 36u)*1e9
let t8 = (tl8 - 41u)*1e9
* print the worst of steps 1-3; step 4 crosses the hand-over and prints apart
let tw = t1
if t2 > tw
  let tw = t2
end
if t3 > tw
  let tw = t3
end
* print the worst of the four steps that end past the hand-over
let tn = t5
if t6 > tn
  let tn = t6
end
if t7 > tn
  let tn = t7
end
if t8 > tn
  let tn = t8
end
echo "t_ns = $&tw"
echo "t1_ns = $&t1"
echo "t2_ns = $&t2"
echo "t3_ns = $&t3"
echo "handover_ns = $&t4"
echo "near_ns = $&tn"
echo "down20_ns = $&t5"
echo "down50_ns = $&t6"
echo "up20_ns = $&t7"
echo "up50_ns = $&t8"

* write OUT and the source of steps 1-4 for the datasheet's curves
let m24 = time le 23.95u
let k24 = mean(m24)*length(m24) - 1
let tcut = time[0,k24]
let ocut = v(out)[0,k24]
let scut = v(src)[0,k24]
set stp = $curplot
setplot new
let time = {$stp}.tcut
let v(out) = {$stp}.ocut
let v(src) = {$stp}.scut
setscale time
set wr_singlescale
set wr_vecnames
wrdata settle_out.txt v(out) v(src)
.endc
.end
