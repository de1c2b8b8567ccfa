ZEBIN hbm_neg: -1 kV HBM into pin 0, channel 0 on
* start the pulse at 100 ns
.param thbm=100n
* keep the nominal supply for the rail's rise
.csparam vsup_v={vdd}

* charge to -1 kV and build the circuit
.param vhbm=-1000
.include $ROOT/benches/hbm_supply_stiff.inc
.include $ROOT/benches/hbm_circuit.inc

.option method=gear reltol=1e-4

.control
save v(x1.node0) v(VDD) v(PAD0)
tran 0.1n 0.6u 0.09u
* take NODE0 against the IP's own VSS pin, the bench ground
let min_v = vecmin(v(x1.node0))
let rail_rise_v = vecmax(v(VDD)) - $&vsup_v
print min_v
print rail_rise_v
.endc
.end
