#!/bin/sh
# ZEBIN control logic lint
set -eu
cd "$(dirname "$0")/.."

# synthesise with Yosys (read_slang built in); fail on a missing tool, a parse error or any latch
command -v yosys >/dev/null || { echo "lint-rtl: yosys not found" >&2; exit 1; }
mkdir -p build/lint
TMPDIR=${TMPDIR:-/tmp} yosys -q -l build/lint/yosys.log -p "read_slang rtl/zebin_ctrl.sv; \
  synth -top zebin_ctrl; \
  select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*; \
  stat"
echo "lint-rtl: zebin_ctrl synthesised with no latch (log: build/lint/yosys.log)"
