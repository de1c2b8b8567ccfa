ZEBIN hbm_pos: +1 kV HBM into pin 0 of the unpowered part
* start the pulse at 10 ns
.param thbm=10n
* keep the corner's supply: VDD's peak is printed against it
.csparam vsup_v={vdd}

* hold VCORE, the selects and the pins' source at 0 V: the part is unpowered
* VDD has no source: the kit's rail clamp alone holds it. The corner's supply enters no element.
.param vcore_b=0 vsw0=0 vpin=0

* charge to +1 kV and build the circuit
.param vhbm=1000
.include $ROOT/benches/hbm_circuit.inc

.option method=gear reltol=1e-4

.control
* take the transit time out of the clamp gate's antenna diode
* With it, ngspice chatters at the diode's forward/reverse boundary (-3 n Vt, -78 mV) while the
* gate sits near 0 V, and the run takes 10 fs steps. The diode (0.31 um^2, reverse-biased) stores
* under a femtocoulomb at its nanoamperes even forward; the log prints the gate's lowest voltage.
altermod darea tt=0

* run 2 us from zero, no operating point, at most 10000 steps
* Steps of up to 5 ns give the figures of 0.5 ns steps within 1.3 mV (tt) in a quarter the time.
* The step count, not the seconds, bounds the run (about 800 steps at each corner): a run that
* stops short gives no figure.
stop after 10000
tran 5n 2u 0 uic
let tend_s = time[length(time) - 1]
if tend_s < 1.999e-6
  echo "Error: hbm_pos: the transient stopped at $&tend_s s, short of 2 us (step limit)"
else
  * write the waveforms and the flattened netlist for the stress reader
  write stress.raw
  listing e > stress.net
  * take NODE0 against the IP's own VDD pin
  let d = v(x1.node0) - v(VDD)
  let over_v = vecmax(d)
  * take the peaks: NODE0, VDD (and past the corner's supply), the clamp's current
  let node_peak_v = vecmax(v(x1.node0))
  let vdd_peak_v = vecmax(v(VDD))
  let vdd_over_supply_v = vdd_peak_v - $&vsup_v
  let clamp_peak_ma = vecmax(abs(i(Vclamp))) * 1e3
  print over_v
  print node_peak_v
  print vdd_peak_v
  print vdd_over_supply_v
  print clamp_peak_ma
  let gate_min_v = vecmin(v(rc_gate))
  echo "clamp gate's lowest voltage (antenna diode forward below about -0.5 V): $&gate_min_v V"
end
.endc
.end
