#!/bin/sh
# Builds the co-simulation models that the decks load through d_cosim (simulation="ivlng"):
#   build/cosim/scan_cosim.vvp   zebin_ctrl with the scan bench's sequencer (benches/scan.sp)
# Run from the project's root (make rtl). Built files only, under build/.
set -eu
cd "$(dirname "$0")/.."
mkdir -p build/cosim
iverilog -g2012 -Wall -s scan_cosim -o build/cosim/scan_cosim.vvp \
    rtl/zebin_ctrl.sv benches/scan_seq.sv benches/scan_cosim.sv
