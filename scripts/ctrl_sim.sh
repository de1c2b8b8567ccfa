#!/bin/sh
# ZEBIN control logic benches in Icarus
#   sh scripts/ctrl_sim.sh ctrl_bench|ctrl_reset [OUT]
# Works in OUT ($SIGNOFF_DIR under signoff, else build/ctrl/NAME). Exits non-zero on a compile
# error, a failed or hung run ($fatal), or a run that did not reach the bench's end line.
set -eu
cd "$(dirname "$0")/.."

name=${1:?usage: ctrl_sim.sh ctrl_bench|ctrl_reset [OUT]}
out=${2:-${SIGNOFF_DIR:-build/ctrl/$name}}

# pick the sources
case $name in
    ctrl_bench) src="rtl/zebin_ctrl.sv model/zebin.sv benches/ctrl_bench.sv" ;;
    ctrl_reset) src="rtl/zebin_ctrl.sv benches/ctrl_reset.sv" ;;
    *) echo "ctrl_sim: unknown bench $name" >&2; exit 2 ;;
esac
command -v iverilog >/dev/null || { echo "ctrl_sim: iverilog not found" >&2; exit 1; }
for f in $src; do
    [ -f "$f" ] || { echo "ctrl_sim: missing $f" >&2; exit 1; }
done

# compile and run
mkdir -p "$out"
# shellcheck disable=SC2086
iverilog -g2012 -Wall -s "$name" -o "$out/$name.vvp" $src
rc=0
vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1 || rc=$?
cat "$out/$name.log"
[ "$rc" -eq 0 ] || { echo "ctrl_sim: vvp exited with $rc" >&2; exit 1; }

# refuse a run that stopped early
grep -q "^$name: end\$" "$out/$name.log" || { echo "ctrl_sim: $name did not reach its end" >&2; exit 1; }
