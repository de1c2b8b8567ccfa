#!/bin/sh
# ZEBIN control logic through the kit's stock OpenROAD flow
#   sh flow/flow.sh [OUT]      OUT: $SIGNOFF_DIR under signoff, else build/flow
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

out=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
: "${FLOW_HOME:?flow: FLOW_HOME not set}"
for t in make openroad yosys klayout python3; do
    command -v $t >/dev/null || { echo "flow: $t not found" >&2; exit 1; }
done
start=$(date +%s)

# run the stock flow to the final report
# From OUT, so that nothing the tools leave in their working folder lands in $FLOW_HOME.
plat=$FLOW_HOME/platforms/ihp-sg13g2
results=$out/results/ihp-sg13g2/zebin_ctrl/base
rc=0
(cd "$out" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/zebin_ctrl/config.mk" WORK_HOME="$out" \
    NUM_CORES="${NUM_CORES:-2}" finish) >"$out/flow.log" 2>&1 || rc=$?
if [ "$rc" -ne 0 ]; then
    tail -n 40 "$out/flow.log"
    echo "flow: the stock flow failed (exit $rc, log $out/flow.log)" >&2
    exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s (log $out/flow.log)"

# time the routed design at each corner alone
for corner in slow fast; do
    case $corner in
        slow) libs=$plat/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) libs=$plat/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    rc=0
    ZEBIN_RESULTS=$results ZEBIN_SDC=$root/flow/zebin_ctrl/constraint.sdc ZEBIN_LIBS=$libs \
        openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" >"$out/sta_$corner.log" 2>&1 || rc=$?
    [ "$rc" -eq 0 ] || { tail -n 20 "$out/sta_$corner.log"; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# print the figures
python3 scripts/flow_figures.py "$out"
echo "flow: finished in $(( $(date +%s) - start )) s"
