read_db $::env(RX_CTRL_ODB)
read_liberty $::env(RX_CTRL_LIBERTY)
read_spef $::env(RX_CTRL_SPEF)

# derates come before the SDC, which measures the tree's mean arrival
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set ::clock_tree_built 1
read_sdc $::env(RX_CTRL_SDC)
set_propagated_clock [all_clocks]

set reports $::env(RX_CTRL_REPORTS)
report_checks -path_delay max -digits 4 -format full_clock_expanded > $reports/setup.rpt
report_checks -path_delay min -digits 4 -format full_clock_expanded > $reports/hold.rpt
report_power -digits 6 > $reports/power.rpt
