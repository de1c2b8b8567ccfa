ZEBIN model block: offset, input delay and loop gain of the closed channel and buffer
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/zebin_buf.sp

* power the channel and buffer, channel 0 closed
VDD vdd 0 {vdd}
VON on 0 {vdd}
VONB onb 0 0

* drive pin 0 at the common mode through 10 kOhm
VSRC src 0 dc {vdd/2} ac 0
RSRC src pad0 10k
XE0 pad0 node0 vdd 0 zebin_esd
XS0 node0 bus on onb vdd 0 zebin_tsw

* load BUS with the three open channels, their pins at VDD/2
VPOTH poth 0 {vdd/2}
RP1 poth pad1 10k
XE1 pad1 node1 vdd 0 zebin_esd
XS1 node1 bus 0 vdd vdd 0 zebin_tsw
RP2 poth pad2 10k
XE2 pad2 node2 vdd 0 zebin_esd
XS2 node2 bus 0 vdd vdd 0 zebin_tsw
RP3 poth pad3 10k
XE3 pad3 node3 vdd 0 zebin_esd
XS3 node3 bus 0 vdd vdd 0 zebin_tsw
Cw_bus bus 0 20f   $ as the top level's estimate

* inject the loop's test signal in series at INM
XB bus inm out vdd 0 zebin_buf
VINJ inm out dc 0 ac 1

* load with the sampling capacitor
XCL out 0 cap_cmim w=57.7u l=57.7u

* start the reference in the operating point
.nodeset v(xb.xbias.n2)=0.75 v(xb.vbn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c @CMS@
  alter vsrc dc = $c
  * check that the reference started
  op
  let vbn_op = v(xb.vbn)
  if vbn_op < 0.5
    echo "log: the reference did not start at cm = $c"
    quit 1
  end
  let vos = (v(out) - v(src))*1000
  echo "vos_row $c $&vos"
  * take the input delay from pin to BUS at 1 MHz
  alter @vinj[acmag] = 0
  alter @vsrc[acmag] = 1
  ac lin 1 1meg 1meg
  let ph = cph(v(bus)/v(src))
  echo "tau_row $c $&ph"
  * take the loop gain
  alter @vinj[acmag] = 1
  alter @vsrc[acmag] = 0
  ac dec 40 1k 1g
  let tdb = db(-v(out)/v(inm))
  let tph = 180/pi*cph(-v(out)/v(inm))
  wrdata loop_$c tdb tph
  echo "loop_row $c"
end
quit 0
.endc
.end
