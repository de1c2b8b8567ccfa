ZEBIN model block: on-resistance of a pin's rppd and T-switch
.include @HEADER@
.include @NETLIST@

* power the channel, closed
VDD vdd 0 {vdd}
VON on 0 {vdd}
VONB onb 0 0

* drive the pin, BUS 10 mV below it
VPAD pad 0 dc 0
XE pad node vdd 0 zebin_esd
XS node bus on onb vdd 0 zebin_tsw
EB busf 0 pad 0 1
VD busf bus dc 10m

.control
set num_threads=1
* read the supply for the sweep's top
op
let vsup = v(vdd)
* sweep the pin from 0 to VDD in 50 mV steps
dc vpad 0 $&vsup 0.05
let ich = -i(vpad)
let resd = (v(pad) - v(node))/ich
let rsw = (v(node) - v(bus))/ich
let vmid = (v(node) + v(bus))/2
set wr_singlescale
set wr_vecnames
wrdata ron.dat vmid resd rsw
quit 0
.endc
.end
