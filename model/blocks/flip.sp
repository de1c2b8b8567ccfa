ZEBIN model block: the selection's change of side after a common-mode step
.include @HEADER@
.include @NETLIST@

* power the stage from its own reference
VDD vdd 0 {vdd}
XBIAS vdd 0 vbn vbnc vbp vbpc vbnf vbnp zebin_bias

* drive INP at the common mode; in the transient, step it down across the hand-over
* Then pull INP 0.4 V under INM for 150 ns, as a downward slew does: branch A's inputs starve.
* Then push it 0.4 V over INM for 150 ns: branch A passes the n pair's whole tail.
VINP inp 0 dc {vdd/2} ac 1 pwl(0 @CHI@ 0.5u @CHI@ 0.501u @CLO@ 2.5u @CLO@ 2.501u {@CLO@ - 0.4}
+ 2.65u {@CLO@ - 0.4} 2.651u @CLO@ 3.0u @CLO@ 3.001u {@CLO@ + 0.4} 3.15u {@CLO@ + 0.4} 3.151u @CLO@)

* probe IA and IB into the summing stage
XCORE inp inm iac ibc vdd 0 vbn vbnc vbp vbpc vbnp zebin_core
VPA iac iaf 0
VPB ibc ibf 0
XFOLD iaf ibf x vdd 0 vbnf vbpc zebin_fold

* hold OUT at VDD/2
XOUT x out vdd 0 vbp zebin_out
VOUT out 0 {vdd/2}

* hold X in the transient
CXAC x 0 1

* servo INM so that X sits at its quiescent voltage
* INM moves +1 mV per uA that the output device sources too much; the 1 GOhm x 1 F filter opens
* the loop above ~1 nHz, so the transient sees the stage alone.
BSV nsv 0 V = v(inp) + 1e3*i(VOUT)
RSV nsv inm 1G
CSV inm nstep 1

* step INM with INP in the transient
* CSV holds INM - nstep, so INM follows the step while INP - INM stays at the servo's value.
VSTEP nstep 0 dc 0 pwl(0 0 0.5u 0 0.501u {@CLO@ - @CHI@})

* start the reference in the operating point
.nodeset v(xbias.n2)=0.75 v(vbn)=0.9
* Gear and a tighter reltol: with the default trapezoid the run took 389 s at ss (23637 points).
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* time each cell's change to the p side after the step
alter vinp dc = @CHI@
save v(xcore.dan) v(xcore.dap) v(xcore.dbn) v(xcore.dbp) v(xcore.ga) v(xcore.gb) v(xcore.dnp) v(xcore.dnm) v(xcore.tp) v(xcore.dpp) v(xcore.dpm) v(xfold.yb) i(VPA) i(VPB) v(vbn)
tran 1n 4u
let vbn_tr = v(vbn)[0]
if vbn_tr < 0.5
  echo "log: the reference did not start in the transient"
  quit 1
end
* write each cell's drains, gate and output current, the n pair's mirror gates, the p pair's tail and drains,
* the summing stage's mirror gate
let ia = -i(VPA)
let ib = -i(VPB)
wrdata flip v(xcore.dan) v(xcore.dap) v(xcore.ga) ia v(xcore.dbn) v(xcore.dbp) v(xcore.gb) ib v(xcore.dnp) v(xcore.dnm) v(xcore.tp) v(xcore.dpp) v(xcore.dpm) v(xfold.yb)
quit 0
.endc
.end
