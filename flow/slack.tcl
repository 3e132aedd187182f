# Worst setup and hold slack of the routed SAR at one corner, 5% derate.

read_db $::env(GWAPS_ODB)
read_liberty $::env(GWAPS_LIB)
read_sdc $::env(GWAPS_SDC)
read_spef $::env(GWAPS_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An endpoint left unconstrained reads as a huge slack that passes, so any gap in the
# constraints stops the run.
if {![check_setup -verbose]} {
    puts "timing constraints are incomplete"
    exit 1
}

report_checks -path_delay max -format short
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
