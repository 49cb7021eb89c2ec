# Routed timing at one corner

foreach name {TIMING_ODB TIMING_SDC TIMING_LIB TIMING_RC TIMING_SPEF} {
  if { ![info exists ::env($name)] || ![file exists [file dirname $::env($name)]] } {
    puts "error: $name is not set or names no folder"
    exit 1
  }
}

# load the final design with this corner's cells alone
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
report_units

# extract with this corner's wiring rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RC)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)
report_parasitic_annotation -report_unannotated

# derate cells and wires by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
