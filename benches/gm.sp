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
* sweep the common mode in 50 mV steps
let cm_lo = 0.1
let cm_hi = $vsupv - 0.1
let npts = floor((cm_hi - cm_lo)/0.05 + 1.5)
let nfine = 41
let gmv = vector(npts + nfine)
let vidv = vector(npts + nfine)
let dav = vector(npts)
let dbv = vector(npts)
let cmv_k = vector(npts)
let nall = 0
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
  let const.vidv[const.nall] = abs(v(inp) - v(inm))*1000
  let const.cmv_k[const.k] = c
  let const.dav[const.k] = v(xcore.dan) - v(xcore.dap)
  let const.dbv[const.k] = v(xcore.dbn) - v(xcore.dbp)
  ac lin 1 1k 1k
  let g = abs(i(VPA) - i(VPB))*1e6
  let const.gmv[const.nall] = g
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
    let hoa = cmv_k[k - 1] + 0.05*dav[k - 1]/(dav[k - 1] - dav[k])
  end
  if dbv[k - 1] <= 0 & dbv[k] > 0
    let hob = cmv_k[k - 1] + 0.05*dbv[k - 1]/(dbv[k - 1] - dbv[k])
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
let j = 0
while j < nfine
  let c = const.ho - 0.1 + const.j*0.005
  if c >= const.cm_lo & c <= const.cm_hi
    alterparam cmv = $&c
    reset
    op
    let vbn_op = v(vbn)
    if vbn_op < 0.5
      echo "log: the reference did not start at cm = $&c; no figure"
      quit 1
    end
    let const.vidv[const.nall] = abs(v(inp) - v(inm))*1000
    ac lin 1 1k 1k
    let g = abs(i(VPA) - i(VPB))*1e6
    let const.gmv[const.nall] = g
    echo "log: cm = $&c V  gm = $&g uS"
    setplot const
    let nall = nall + 1
  end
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
