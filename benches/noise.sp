ZEBIN noise: output noise of the follower into 5 pF, worst of three common modes
.include $ROOT/design/zebin_buf.sp

* power the buffer, INP at the common mode through 10 kOhm
* The 10 kOhm is the source's own resistance: its noise is the user's, printed apart as src_uv and
* taken out of out_uv, which holds the IP's own noise.
VDD vdd 0 {vdd}
VSRC src 0 dc {vdd/2} ac 1
RSRC src inp 10k

* close the buffer as a follower
XB inp out out vdd 0 zebin_buf

* load with the sampling capacitor
XCL out 0 cap_cmim w=57.7u l=57.7u

* start the reference in the operating point
.nodeset v(xb.xbias.n2)=0.75 v(xb.vbn)=0.9

* keep .noise off KLU
* KLU refuses .noise; the sparse solver is named so that a default never changes it.
.option sparse

.control
set num_threads=1
* read VDD
op
let vdd_op = v(vdd)
set vddv = $&vdd_op
* take common mode 1: 0.2 V
let cm1 = 0.2
alter vsrc dc = $&cm1
set cm1 = $&cm1
op
let vbn1 = v(xb.vbn)
let out1 = v(out)
echo "log: cm 0.2 V = $cm1 V, VBN = $&vbn1 V, OUT = $&out1 V"
if vbn1 < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
* find the closed-loop bandwidth
ac dec 40 1k 1g
let g1 = db(v(out)/v(src))
meas ac bw1 when g1=-3 fall=1
let fstop1 = 10*bw1
set bw1 = $&bw1
* integrate the output noise from 1 Hz to 10 times the bandwidth
noise v(out) vsrc dec 20 1 $&fstop1 1
* check that the kit's resistor noise is there
* The reference resistor's thermal noise must reach OUT; a zero means the resistors' noise is off.
let rb1 = 0
let rb1 = "onoise_total_n.xb.xbias.xrb.nr1_body thermal noise"
if rb1 <= 0
  echo "log: the rppd's noise is missing from the noise summary; no figure"
  quit 1
end
let src1 = onoise_total_rsrc_thermal
let own1 = sqrt(onoise_total^2 - src1^2)
set own1 = $&own1
set src1 = $&src1
echo "log: cm 0.2 V: bandwidth $bw1 Hz, own $&own1 V, source $&src1 V, reference rppd $&rb1 V rms"
* take common mode 2: VDD/2
let cm2 = $vddv/2
alter vsrc dc = $&cm2
set cm2 = $&cm2
op
let vbn2 = v(xb.vbn)
let out2 = v(out)
echo "log: cm VDD/2 = $cm2 V, VBN = $&vbn2 V, OUT = $&out2 V"
if vbn2 < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
* find the closed-loop bandwidth
ac dec 40 1k 1g
let g2 = db(v(out)/v(src))
meas ac bw2 when g2=-3 fall=1
let fstop2 = 10*bw2
set bw2 = $&bw2
* integrate the output noise from 1 Hz to 10 times the bandwidth
noise v(out) vsrc dec 20 1 $&fstop2 1
* write OUT's noise density at VDD/2 for the datasheet's curves
* Each noise analysis leaves its totals as the current plot, its densities the one before.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
setplot next
* check that the kit's resistor noise is there
* The reference resistor's thermal noise must reach OUT; a zero means the resistors' noise is off.
let rb2 = 0
let rb2 = "onoise_total_n.xb.xbias.xrb.nr1_body thermal noise"
if rb2 <= 0
  echo "log: the rppd's noise is missing from the noise summary; no figure"
  quit 1
end
let src2 = onoise_total_rsrc_thermal
let own2 = sqrt(onoise_total^2 - src2^2)
set own2 = $&own2
set src2 = $&src2
echo "log: cm VDD/2: bandwidth $bw2 Hz, own $&own2 V, source $&src2 V, reference rppd $&rb2 V rms"
* take common mode 3: VDD-0.2 V
let cm3 = $vddv - 0.2
alter vsrc dc = $&cm3
set cm3 = $&cm3
op
let vbn3 = v(xb.vbn)
let out3 = v(out)
echo "log: cm VDD-0.2 V = $cm3 V, VBN = $&vbn3 V, OUT = $&out3 V"
if vbn3 < 0.5
  echo "log: the reference did not start; no figure"
  quit 1
end
* find the closed-loop bandwidth
ac dec 40 1k 1g
let g3 = db(v(out)/v(src))
meas ac bw3 when g3=-3 fall=1
let fstop3 = 10*bw3
set bw3 = $&bw3
* integrate the output noise from 1 Hz to 10 times the bandwidth
noise v(out) vsrc dec 20 1 $&fstop3 1
* check that the kit's resistor noise is there
* The reference resistor's thermal noise must reach OUT; a zero means the resistors' noise is off.
let rb3 = 0
let rb3 = "onoise_total_n.xb.xbias.xrb.nr1_body thermal noise"
if rb3 <= 0
  echo "log: the rppd's noise is missing from the noise summary; no figure"
  quit 1
end
let src3 = onoise_total_rsrc_thermal
let own3 = sqrt(onoise_total^2 - src3^2)
set own3 = $&own3
set src3 = $&src3
echo "log: cm VDD-0.2 V: bandwidth $bw3 Hz, own $&own3 V, source $&src3 V, reference rppd $&rb3 V rms"
* report the worst common mode
set own = $own1
set src = $src1
set bw = $bw1
if $own2 > $own
  set own = $own2
  set src = $src2
  set bw = $bw2
end
if $own3 > $own
  set own = $own3
  set src = $src3
  set bw = $bw3
end
let out_uv = $own*1e6
let src_uv = $src*1e6
let bw_mhz = $bw/1e6
echo "out_uv = $&out_uv"
echo "src_uv = $&src_uv"
echo "bw_mhz = $&bw_mhz"
.endc
.end
