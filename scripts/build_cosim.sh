#!/bin/sh
# ZEBIN co-simulation models
set -eu
cd "$(dirname "$0")/.."

# build zebin_ctrl with the scan bench's sequencer for d_cosim (ivlng)
mkdir -p build/cosim
iverilog -g2012 -Wall -s scan_cosim -o build/cosim/scan_cosim.vvp \
    rtl/zebin_ctrl.sv benches/scan_seq.sv benches/scan_cosim.sv
