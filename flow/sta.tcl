# ZEBIN control logic: final timing at one Liberty corner
# openroad -exit -no_init flow/sta.tcl, with ZEBIN_RESULTS (the flow's results folder), ZEBIN_SDC and
# ZEBIN_LIBS (that corner's Liberty files) set. Writes the reports to stdout.

# load the corner's Liberty alone and the routed design
foreach lib $::env(ZEBIN_LIBS) {
  read_liberty $lib
}
read_db $::env(ZEBIN_RESULTS)/6_final.odb

# read the constraints, then the extracted parasitics
# The SPEF goes after the SDC's set_load, which it would otherwise not see.
read_sdc $::env(ZEBIN_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ZEBIN_RESULTS)/6_final.spef
report_parasitic_annotation -report_unannotated

# derate by 5 % in the final timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report the worst paths and slacks
check_setup -verbose
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
puts "---- worst slack (ns) ----"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
