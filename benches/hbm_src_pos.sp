ZEBIN hbm_src_pos: +1 kV HBM into pin 0, channel 0 on
* start the pulse at 100 ns
.param thbm=100n
* keep the nominal supply for the rail's rise
.csparam vsup_v={vdd}

* charge to +1 kV and build the circuit
.param vhbm=1000
.include $ROOT/benches/hbm_supply_source.inc
.include $ROOT/benches/hbm_circuit.inc

* take reltol 1e-3
* At 1e-4 the run had not passed the pulse's first nanosecond after 20 min at tt; at 1e-3 it takes
* 90 s and gives the 1e-4 run's figures at ss to three digits.
.option method=gear reltol=1e-3

.control
* save the pin's node, the rails and every gate terminal judged
save v(x1.node0) v(VDD) v(PAD0) v(VCORE) v(OUT) v(x1.bus) i(Vclamp) i(Vsupi)
foreach k 0 1 2 3
  save v(x1.node$k) v(x1.on$k) v(x1.onb$k) v(x1.xs{$k}.mid) v(x1.xs{$k}.sh) v(SW$k)
  save v(x1.xl{$k}.inb) v(x1.xl{$k}.a) v(x1.xl{$k}.b) v(x1.xl{$k}.x) v(x1.xl{$k}.xb)
end
save v(x1.xb.xcore.dnp) v(x1.xb.xcore.dnm) v(x1.xb.xcore.dpp) v(x1.xb.xcore.dpm)
save v(x1.xb.xcore.tn) v(x1.xb.xcore.tp)
tran 0.1n 0.6u 0.09u

* take NODE0 against the IP's own VDD pin
let d = v(x1.node0) - v(VDD)
let over_v = vecmax(d)
let rail_rise_v = vecmax(v(VDD)) - $&vsup_v
* take the absolute peaks and the currents (clamp into VSS, supply out of the bench)
let node_peak_v = vecmax(v(x1.node0))
let vdd_peak_v = vecmax(v(VDD))
let clamp_peak_ma = vecmax(abs(i(Vclamp))) * 1e3
let supply_peak_ma = vecmax(i(Vsupi)) * 1e3
let supply_min_ma = vecmin(i(Vsupi)) * 1e3

* find the worst gate-oxide voltage: |Vg - Vd|, |Vg - Vs|, |Vg - Vb| of each device
* A vector named as a define's parameter (such as d above) takes the argument's place: keep the
* parameters' names apart.
define mx(mx_a, mx_b) (mx_a + mx_b + abs(mx_a - mx_b)) / 2
define gox(ox_g, ox_d, ox_s, ox_b) vecmax(mx(mx(abs(ox_g - ox_d), abs(ox_g - ox_s)), abs(ox_g - ox_b)))
let ox_tsw = 0
let ox_lvsh = 0
foreach k 0 1 2 3
  * T-switch: TG1, TG2, shunt and its skew inverter (gate, drain, source, body)
  let ox_tsw = mx(ox_tsw, gox(v(x1.on$k), v(x1.node$k), v(x1.xs{$k}.mid), 0))
  let ox_tsw = mx(ox_tsw, gox(v(x1.onb$k), v(x1.node$k), v(x1.xs{$k}.mid), v(VDD)))
  let ox_tsw = mx(ox_tsw, gox(v(x1.on$k), v(x1.xs{$k}.mid), v(x1.bus), 0))
  let ox_tsw = mx(ox_tsw, gox(v(x1.onb$k), v(x1.xs{$k}.mid), v(x1.bus), v(VDD)))
  let ox_tsw = mx(ox_tsw, gox(v(x1.xs{$k}.sh), v(x1.xs{$k}.mid), 0, 0))
  let ox_tsw = mx(ox_tsw, gox(v(x1.on$k), v(x1.xs{$k}.sh), 0, 0))
  let ox_tsw = mx(ox_tsw, gox(v(x1.on$k), v(x1.xs{$k}.sh), v(VDD), v(VDD)))
  * level shifter: input inverter, latch, drivers, VCORE detector
  let ox_lvsh = mx(ox_lvsh, gox(v(SW$k), v(x1.xl{$k}.inb), v(VCORE), v(VCORE)))
  let ox_lvsh = mx(ox_lvsh, gox(v(SW$k), v(x1.xl{$k}.inb), 0, 0))
  let ox_lvsh = mx(ox_lvsh, gox(v(SW$k), v(x1.xl{$k}.a), 0, 0))
  let ox_lvsh = mx(ox_lvsh, gox(v(x1.xl{$k}.inb), v(x1.xl{$k}.b), 0, 0))
  let ox_lvsh = mx(ox_lvsh, gox(v(x1.xl{$k}.b), v(x1.xl{$k}.a), v(VDD), v(VDD)))
  let ox_lvsh = mx(ox_lvsh, gox(v(x1.xl{$k}.a), v(x1.xl{$k}.b), v(VDD), v(VDD)))
  let ox_lvsh = mx(ox_lvsh, gox(v(x1.xl{$k}.b), v(x1.onb$k), v(VDD), v(VDD)))
  let ox_lvsh = mx(ox_lvsh, gox(v(x1.xl{$k}.b), v(x1.onb$k), 0, 0))
  let ox_lvsh = mx(ox_lvsh, gox(v(x1.xl{$k}.a), v(x1.on$k), v(VDD), v(VDD)))
  let ox_lvsh = mx(ox_lvsh, gox(v(x1.xl{$k}.a), v(x1.on$k), 0, 0))
  let ox_lvsh = mx(ox_lvsh, gox(v(VCORE), v(x1.xl{$k}.x), 0, 0))
  let ox_lvsh = mx(ox_lvsh, gox(v(x1.xl{$k}.xb), v(x1.xl{$k}.x), v(VDD), v(VDD)))
  let ox_lvsh = mx(ox_lvsh, gox(v(VCORE), v(x1.xl{$k}.x), v(VDD), v(VDD)))
  let ox_lvsh = mx(ox_lvsh, gox(v(x1.xl{$k}.x), v(x1.xl{$k}.xb), v(VDD), v(VDD)))
  let ox_lvsh = mx(ox_lvsh, gox(v(x1.xl{$k}.x), v(x1.xl{$k}.xb), 0, 0))
  let ox_lvsh = mx(ox_lvsh, gox(v(x1.xl{$k}.x), v(x1.xl{$k}.b), 0, 0))
end
* buffer input pairs: INP is BUS, INM is OUT
let ox_in = gox(v(x1.bus), v(x1.xb.xcore.dnp), v(x1.xb.xcore.tn), 0)
let ox_in = mx(ox_in, gox(v(OUT), v(x1.xb.xcore.dnm), v(x1.xb.xcore.tn), 0))
let ox_in = mx(ox_in, gox(v(x1.bus), v(x1.xb.xcore.dpp), v(x1.xb.xcore.tp), v(x1.xb.xcore.tp)))
let ox_in = mx(ox_in, gox(v(OUT), v(x1.xb.xcore.dpm), v(x1.xb.xcore.tp), v(x1.xb.xcore.tp)))
let oxide_v = mx(mx(ox_tsw, ox_lvsh), ox_in)
let oxide_tsw_v = ox_tsw
let oxide_lvsh_v = ox_lvsh
let oxide_in_v = ox_in
print over_v
print rail_rise_v
print node_peak_v
print vdd_peak_v
print clamp_peak_ma
print supply_peak_ma
print supply_min_ma
print oxide_v
print oxide_tsw_v
print oxide_lvsh_v
print oxide_in_v
.endc
.end
