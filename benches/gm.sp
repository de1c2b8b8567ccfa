ZEBIN gm: input-stage gm against common mode
.param cmv=1.65

* power the stage from its own reference
VDD vdd 0 {vdd}
XBIAS vdd 0 vbn vbnc vbp vbpc vbnf vbnp zebin_bias

* drive INP at the common mode
VINP inp 0 dc {cmv} ac 1

* probe IA and IB into the summing stage
XCORE inp inm iac ibc vdd 0 vbn vbnc vbp vbpc vbnp zebin_core
VPA iac iaf 0
VPB ibc ibf 0
XFOLD iaf ibf x vdd 0 vbnf vbpc zebin_fold

* hold OUT at VDD/2
XOUT x out vdd 0 vbp zebin_out
VOUT out 0 {vdd/2}

* ground X for AC
* The operating point stays the servo's, while the AC test reads IA and IB into a fixed X: through
* X's own open-loop swing it read half the stage's gm (doc/failures.md).
CXAC x 0 1

* servo INM so that X sits at its quiescent voltage
* Explicit sign (design review R3): INM moves +1 mV per uA that the output device sources too much,
* since X rises with INM and too much current means X is too low. The 1 GOhm x 1 F filter opens the
* loop above ~1 nHz, so the AC test sees the stage alone.
BSV nsv 0 V = v(inp) + 1e3*i(VOUT)
RSV nsv inm 1G
CSV inm 0 1

* start the reference in the operating point
.nodeset v(xbias.n2)=0.75 v(vbn)=0.9

.control
set num_threads=1
* read the supply for the sweep's top
op
let vsup = v(vdd)
set vsupv = "$&vsup"
setplot const
let cm_lo = 0.1
let cm_hi = $vsupv - 0.1
let gmv = vector(200)
let vidv = vector(200)
let nall = 0

* take the operating points of the coarse pass, 0.1 V to VDD-0.1 V in 100 mV steps
* Beyond 0.1 V of the hand-over gm is smooth: the 50 mV grid gave the same ripple within 0.04 %
* over 13 runs. A DC sweep gives every point's operating values; the AC runs below read gm alone.
let sw_hi = cm_hi + 0.05
dc VINP $&cm_lo $&sw_hi 0.1
let vbn_min = vecmin(v(vbn))
if vbn_min < 0.5
  echo "log: the reference did not start in the coarse pass; no figure"
  quit 1
end
let cmc = v(inp)
let vidc = abs(v(inp) - v(inm))*1000
let dav = v(xcore.dan) - v(xcore.dap)
let dbv = v(xcore.dbn) - v(xcore.dbp)
set dcp = $curplot
setplot const
let cmc = {$dcp}.cmc
let vidc = {$dcp}.vidc
let dav = {$dcp}.dav
let dbv = {$dcp}.dbv
let npts = length(cmc)
let cm_last = cmc[npts - 1]
if abs(cm_last - cm_hi) > 1m
  echo "Error: gm: the coarse pass ends at $&cm_last V, not VDD-0.1 V; no figure"
  quit 1
end

* read gm at each point with INM and X held for AC
* The source is altered in place: a reset would rebuild the circuit at every point.
let k = 0
while k < npts
  let c = const.cmc[const.k]
  alter VINP dc = $&c
  ac lin 1 1k 1k
  let g = abs(i(VPA) - i(VPB))*1e6
  let const.gmv[const.nall] = g
  let const.vidv[const.nall] = const.vidc[const.k]
  echo "log: cm = $&c V  gm = $&g uS"
  setplot const
  let k = k + 1
  let nall = nall + 1
end

* find each cell's last change of winner to the n side as cm rises
* The change is sharp: between grid points gm can dip further than at either (design review R23).
let hoa = -1
let hob = -1
let k = 1
while k < npts
  if dav[k - 1] <= 0 & dav[k] > 0
    let hoa = cmc[k - 1] + 0.1*dav[k - 1]/(dav[k - 1] - dav[k])
  end
  if dbv[k - 1] <= 0 & dbv[k] > 0
    let hob = cmc[k - 1] + 0.1*dbv[k - 1]/(dbv[k - 1] - dbv[k])
  end
  let k = k + 1
end
if hoa < 0 | hob < 0
  echo "Error: gm: a cell never changed to the n side; no figure"
  quit 1
end
let ho = (hoa + hob)/2
echo "log: hand-over: branch A at $&hoa V, branch B at $&hob V"

* sweep 100 mV either side of it in 5 mV steps
let f_lo = ho - 0.1
let f_hi = ho + 0.1
if f_lo < cm_lo | f_hi > cm_hi
  echo "Error: gm: the hand-over lies within 0.1 V of the sweep's ends; no figure"
  quit 1
end
let sw_hi = f_hi + 0.0025
dc VINP $&f_lo $&sw_hi 0.005
let vbn_min = vecmin(v(vbn))
if vbn_min < 0.5
  echo "log: the reference did not start in the fine pass; no figure"
  quit 1
end
let cmf = v(inp)
let vidf = abs(v(inp) - v(inm))*1000
set dcp = $curplot
setplot const
let cmf = {$dcp}.cmf
let vidf = {$dcp}.vidf
let nf = length(cmf)
if nf <> 41
  echo "Error: gm: the fine pass has $&nf points, not 41; no figure"
  quit 1
end
let j = 0
while j < nf
  let c = const.cmf[const.j]
  alter VINP dc = $&c
  ac lin 1 1k 1k
  let g = abs(i(VPA) - i(VPB))*1e6
  let const.gmv[const.nall] = g
  let const.vidv[const.nall] = const.vidf[const.j]
  echo "log: cm = $&c V  gm = $&g uS"
  setplot const
  let nall = nall + 1
  let j = j + 1
end
let gmv = gmv[0, nall - 1]
let vidv = vidv[0, nall - 1]

* print the ripple over the sweep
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
echo "ho_v = $&ho"
.endc
.end
