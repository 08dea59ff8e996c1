# Worst setup and hold slack of the routed kf_counter with one corner's Liberty alone
# Usage: openroad -exit -no_init sta.tcl, with KF_ODB, KF_SPEF, KF_SDC, KF_LIB, KF_CORNER set
read_db $::env(KF_ODB)
read_liberty $::env(KF_LIB)
read_sdc $::env(KF_SDC)
read_spef $::env(KF_SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "kf_sta %s setup_ns %.4f hold_ns %.4f" $::env(KF_CORNER) $setup $hold]
