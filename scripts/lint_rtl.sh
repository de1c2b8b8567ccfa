#!/bin/sh
# The control logic through Yosys (read_slang is built in): synthesis must succeed and leave no
# latch of any kind. Fails on a missing tool, a parse error or a latch.
set -eu
cd "$(dirname "$0")/.."
command -v yosys >/dev/null || { echo "lint-rtl: yosys not found" >&2; exit 1; }
mkdir -p build/lint
TMPDIR=${TMPDIR:-/tmp} yosys -q -l build/lint/yosys.log -p "read_slang rtl/zebin_ctrl.sv; \
  synth -top zebin_ctrl; \
  select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*; \
  stat"
echo "lint-rtl: zebin_ctrl synthesised with no latch (log: build/lint/yosys.log)"
