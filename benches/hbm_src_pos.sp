ZEBIN hbm_src_pos: +1 kV HBM into pin 0 of the powered part, channel 0 on
* start the pulse at 100 ns
.param thbm=100n
* keep the nominal supply for the rail's rise
.csparam vsup_v={vdd}

* charge to +1 kV and build the circuit
.param vhbm=1000
.include $ROOT/benches/hbm_supply_source.inc
.include $ROOT/benches/hbm_circuit.inc

.option method=gear reltol=1e-4

.control
* take the transit time out of the clamp gate's antenna diode
* With it, ngspice chatters at the diode's forward/reverse boundary (-3 n Vt, -78 mV) while the
* gate sits near 0 V, and the run takes 10 fs steps. The diode (0.31 um^2, reverse-biased) stores
* under a femtocoulomb at its nanoamperes even forward; the log prints the gate's lowest voltage.
altermod darea tt=0

* run 0.6 us from the operating point, at most 10000 steps
* Steps of up to 5 ns give the figures of 0.1 ns steps within 0.1 mV (tt) in a quarter the time.
* The step count, not the seconds, bounds the run (about 800 steps at each corner): a run that
* stops short gives no figure.
stop after 10000
tran 5n 0.6u 0.09u
let tend_s = time[length(time) - 1]
if tend_s < 0.5999e-6
  echo "Error: hbm_src_pos: the transient stopped at $&tend_s s, short of 0.6 us (step limit)"
else
  * write the waveforms and the flattened netlist for the stress reader
  write stress.raw
  listing e > stress.net
  * take NODE0 against the IP's own VDD pin
  let d = v(x1.node0) - v(VDD)
  let over_v = vecmax(d)
  let rail_rise_v = vecmax(v(VDD)) - $&vsup_v
  * take the peaks and the currents (clamp into VSS, supply out of the bench)
  let node_peak_v = vecmax(v(x1.node0))
  let vdd_peak_v = vecmax(v(VDD))
  let clamp_peak_ma = vecmax(abs(i(Vclamp))) * 1e3
  let supply_min_ma = vecmin(i(Vsupi)) * 1e3
  print over_v
  print rail_rise_v
  print node_peak_v
  print vdd_peak_v
  print clamp_peak_ma
  print supply_min_ma
  let gate_min_v = vecmin(v(rc_gate))
  echo "clamp gate's lowest voltage (antenna diode forward below about -0.5 V): $&gate_min_v V"
end
.endc
.end
