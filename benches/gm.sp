* gm: transconductance of the input stage (zebin_core with its maximum-current selection) against
* common mode, 0.1 V to VDD - 0.1 V in 50 mV steps.
* Drives: INP at the common mode from a bench source; INM from a bench servo that holds X at its
* quiescent voltage (design review R3): the servo reads the output stage's current imbalance with
* OUT held at VDD/2 and moves INM by +1 mV per uA (explicit sign: X rises as INM rises, and a PMOS
* output device that sources too much means X is too low). The servo's 1 GOhm x 1 F filter opens it
* above ~1 nHz, so the AC test sees the stage alone, with X held for AC by a 1 F bench capacitor.
* Loads: zebin_core feeds zebin_fold through zero-volt probes at IA and IB; X drives zebin_out, the
* real reference zebin_bias biases all (design review R2).
* Figure: gm = |d(IA - IB)/dVid| at 1 kHz (AC of 1 V on INP, INM held), in uS, at each common mode;
* gm.ripple_pct = (max - min)/mean x 100 over the sweep. Also printed: gm.mean_us, gm.min_us,
* gm.max_us, gm.vid_max_mv (largest |INP - INM| the servo needed: small against n UT, R3).
.param cmv=1.65
VDD vdd 0 {vdd}
XBIAS vdd 0 vbn vbnc vbp vbpc vbnf vbnp zebin_bias
VINP inp 0 dc {cmv} ac 1
XCORE inp inm iac ibc vdd 0 vbn vbnc vbp vbpc vbnp zebin_core
VPA iac iaf 0
VPB ibc ibf 0
XFOLD iaf ibf x vdd 0 vbnf vbpc zebin_fold
XOUT x out vdd 0 vbp zebin_out
VOUT out 0 {vdd/2}
* X is grounded for AC by a 1 F bench capacitor: the operating point is the servo's, while the AC
* test reads IA and IB into a fixed X, not through X's own (open-loop) swing.
CXAC x 0 1
BSV nsv 0 V = v(inp) + 1e3*i(VOUT)
RSV nsv inm 1G
CSV inm 0 1
.nodeset v(xbias.n2)=0.75 v(vbn)=0.9
.control
set num_threads=1
op
let vsup = v(vdd)
set vsupv = "$&vsup"
setplot const
let cm_lo = 0.1
let cm_hi = $vsupv - 0.1
let npts = floor((cm_hi - cm_lo)/0.05 + 1.5)
let gmv = vector(npts)
let vidv = vector(npts)
let k = 0
while k < npts
  let c = const.cm_lo + const.k*0.05
  if c > const.cm_hi
    let c = const.cm_hi
  end
  alterparam cmv = $&c
  reset
  op
  let vbn_op = v(vbn)
  if vbn_op < 0.5
    echo "log: the reference did not start at cm = $&c; no figure"
    quit 1
  end
  let const.vidv[const.k] = abs(v(inp) - v(inm))*1000
  ac lin 1 1k 1k
  let g = abs(i(VPA) - i(VPB))*1e6
  let const.gmv[const.k] = g
  echo "log: cm = $&c V  gm = $&g uS"
  setplot const
  let k = k + 1
end
let gmax = vecmax(gmv)
let gmin = vecmin(gmv)
let gmean = mean(gmv)
let ripple = (gmax - gmin)/gmean*100
let vidmax = vecmax(vidv)
echo "ripple_pct = $&ripple"
echo "mean_us = $&gmean"
echo "min_us = $&gmin"
echo "max_us = $&gmax"
echo "vid_max_mv = $&vidmax"
.endc
.end
