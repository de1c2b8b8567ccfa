ZEBIN model block: input-stage gm and selection against common mode
.include @HEADER@
.include @NETLIST@

* power the stage from its own reference
VDD vdd 0 {vdd}
XBIAS vdd 0 vbn vbnc vbp vbpc vbnf vbnp zebin_bias

* drive INP at the common mode
VINP inp 0 dc {vdd/2} ac 1

* probe IA and IB into the summing stage
XCORE inp inm iac ibc vdd 0 vbn vbnc vbp vbpc vbnp zebin_core
VPA iac iaf 0
VPB ibc ibf 0
XFOLD iaf ibf x vdd 0 vbnf vbpc zebin_fold

* hold OUT at VDD/2
XOUT x out vdd 0 vbp zebin_out
VOUT out 0 {vdd/2}

* ground X for AC
CXAC x 0 1

* servo INM so that X sits at its quiescent voltage
* INM moves +1 mV per uA that the output device sources too much; the 1 GOhm x 1 F filter opens
* the loop above ~1 nHz, so the AC test sees the stage alone.
BSV nsv 0 V = v(inp) + 1e3*i(VOUT)
RSV nsv inm 1G
CSV inm 0 1

* start the reference in the operating point
.nodeset v(xbias.n2)=0.75 v(vbn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* read the supply for the sweep's top
op
let vbn_op = v(vbn)
if vbn_op < 0.5
  echo "log: the reference did not start"
  quit 1
end
let cm_hi = v(vdd) - 0.1
* sweep the common mode in 10 mV steps for the selection's hand-over
* Positive da, db: the cell passes the n pair's current.
dc vinp 0.1 $&cm_hi 0.01
let da = v(xcore.dan) - v(xcore.dap)
let db = v(xcore.dbn) - v(xcore.dbp)
let vb = v(vbn)
wrdata sel da db vb
let vb_min = vecmin(vb)
if vb_min < 0.5
  echo "log: the reference did not start in the sweep"
  quit 1
end
* take gm at each common mode of the list
* The AC run solves its own operating point: no op before it.
foreach c @CMS@
  alter vinp dc = $c
  ac lin 1 1k 1k
  let g = abs(i(VPA) - i(VPB))*1e6
  echo "gm_row $c $&g"
end
quit 0
.endc
.end
