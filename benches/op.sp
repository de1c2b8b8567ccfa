ZEBIN op: saturation margin of every signal-path device
.include $ROOT/design/zebin_buf.sp

* power the buffer, INP at the common mode through 10 kOhm
VDD vdd 0 {vdd}
VSRC src 0 dc {vdd/2}
RSRC src inp 10k

* close the buffer as a follower
XB inp out out vdd 0 zebin_buf

* load with the sampling capacitor
XCL out 0 cap_cmim w=57.7u l=57.7u

* start the reference in the operating point
.nodeset v(xb.xbias.n2)=0.75 v(xb.vbn)=0.9

.control
set num_threads=1
op
let vdd_op = v(vdd)
set vddv = $&vdd_op
set worst = 1e9
set worst_at = none
foreach k 1 2 3
  * set the common mode: 0.2 V, VDD/2, VDD-0.2 V
  let cm = 0.2
  if $k = 2
    let cm = $vddv/2
  end
  if $k = 3
    let cm = $vddv - 0.2
  end
  set cmv = $&cm
  alter vsrc dc = $cmv
  op
  * check that the reference started
  let vbn = v(xb.vbn)
  if vbn < 0.5
    echo "log: cm $cmv V: the reference did not start; no figure"
    quit 1
  end
  let vo = v(out)
  echo "log: cm $cmv V: VBN $&vbn V, OUT $&vo V"
  * read every device
  * PSP reports vds and vdss as magnitudes for both types: margin = vds - vdss (Vsd - Vsdsat).
  * A device under 0.1 uA is off (the pair at its own rail, a losing follower, a clamp on the
  * winning side) and is printed, not judged.
  set devs = ( xcore.xtn1.nsg13_hv_nmos xcore.xtn2.nsg13_hv_nmos xcore.xn1.nsg13_hv_nmos xcore.xn2.nsg13_hv_nmos xcore.xfa1.nsg13_hv_nmos xcore.xfa2.nsg13_hv_nmos )
  set devs = ( $devs xcore.xfb1.nsg13_hv_nmos xcore.xfb2.nsg13_hv_nmos xcore.xwa1.nsg13_hv_nmos xcore.xwa2.nsg13_hv_nmos xcore.xwa3.nsg13_hv_nmos xcore.xwa4.nsg13_hv_nmos )
  set devs = ( $devs xcore.xwa5.nsg13_hv_nmos xcore.xwa6.nsg13_hv_nmos xcore.xwa7.nsg13_hv_nmos xcore.xwa8.nsg13_hv_nmos xcore.xwa10.nsg13_hv_nmos xcore.xwa11.nsg13_hv_nmos )
  set devs = ( $devs xcore.xwa12.nsg13_hv_nmos xcore.xwb1.nsg13_hv_nmos xcore.xwb2.nsg13_hv_nmos xcore.xwb3.nsg13_hv_nmos xcore.xwb4.nsg13_hv_nmos xcore.xwb5.nsg13_hv_nmos )
  set devs = ( $devs xcore.xwb6.nsg13_hv_nmos xcore.xwb7.nsg13_hv_nmos xcore.xwb8.nsg13_hv_nmos xcore.xwb10.nsg13_hv_nmos xcore.xwb11.nsg13_hv_nmos xcore.xwb12.nsg13_hv_nmos )
  set devs = ( $devs xfold.xca.nsg13_hv_nmos xfold.xcb.nsg13_hv_nmos xout.xo10.nsg13_hv_nmos xout.xf.nsg13_hv_nmos xout.xfs.nsg13_hv_nmos xout.xo1.nsg13_hv_nmos )
  set devs = ( $devs xout.xo3.nsg13_hv_nmos xout.xo8.nsg13_hv_nmos )
  set devs = ( $devs xcore.xsn1.nsg13_hv_pmos xcore.xsn2.nsg13_hv_pmos xcore.xsn3.nsg13_hv_pmos xcore.xsn4.nsg13_hv_pmos xcore.xtp1.nsg13_hv_pmos xcore.xtp2.nsg13_hv_pmos )
  set devs = ( $devs xcore.xp1.nsg13_hv_pmos xcore.xp2.nsg13_hv_pmos xcore.xua.nsg13_hv_pmos xcore.xub.nsg13_hv_pmos xcore.xwa9.nsg13_hv_pmos xcore.xwb9.nsg13_hv_pmos )
  set devs = ( $devs xfold.xmb1.nsg13_hv_pmos xfold.xmb2.nsg13_hv_pmos xfold.xma1.nsg13_hv_pmos xfold.xma2.nsg13_hv_pmos xout.xo9.nsg13_hv_pmos xout.xo6.nsg13_hv_pmos )
  set devs = ( $devs xout.xo4.nsg13_hv_pmos xout.xo7.nsg13_hv_pmos xout.xo2.nsg13_hv_pmos xout.xo5.nsg13_hv_pmos )
  foreach d $devs
    let ids = abs(@n.xb.{$d}[ids])
    let vds = @n.xb.{$d}[vds]
    let vdss = @n.xb.{$d}[vdss]
    let m = (vds - vdss)*1000
    let iu = ids*1e6
    let gmid = abs(@n.xb.{$d}[gm]) / (ids + 1e-15)
    let judged = 1
    set reg = sat
    if m < 0
      set reg = triode
    end
    if ids < 1e-7
      set reg = off
      let judged = 0
    end
    * leave out the output source stack at the top
    * At OUT = VDD-0.2 V, XO2 and XO5 share 0.2 V and cannot both be saturated (zebin_out).
    strcmp is_o2 $d xout.xo2.nsg13_hv_pmos
    strcmp is_o5 $d xout.xo5.nsg13_hv_pmos
    if $k = 3 and ($is_o2 = 0 or $is_o5 = 0)
      set reg = "$reg, not judged"
      let judged = 0
    end
    * leave out the clamps' bias sources
    * XWA9 and XWB9 feed the clamps' replica, not the signal path; CLA meets VDD (zebin_core).
    strcmp is_a9 $d xcore.xwa9.nsg13_hv_pmos
    strcmp is_b9 $d xcore.xwb9.nsg13_hv_pmos
    if $is_a9 = 0 or $is_b9 = 0
      set reg = "$reg, not judged"
      let judged = 0
    end
    echo "log: cm $cmv V $d ids $&iu uA gm/id $&gmid /V vds $&vds V vdsat $&vdss V margin $&m mV $reg"
    if judged = 1 and m < $worst
      set worst = $&m
      set worst_at = "$d at cm $cmv V"
    end
  end  * read each selection cell's losing drain under its winner
  let dap = v(xb.xcore.dap)
  let dan = v(xb.xcore.dan)
  let dbp = v(xb.xcore.dbp)
  let dbn = v(xb.xcore.dbn)
  let drop_a = abs(dap - dan)
  let drop_b = abs(dbp - dbn)
  echo "log: cm $cmv V drains DAP $&dap DAN $&dan DBP $&dbp DBN $&dbn V; loser under winner A $&drop_a V, B $&drop_b V"
end
echo "log: worst margin at $worst_at"
echo "worst_margin_mv = $worst"
.endc
.end
