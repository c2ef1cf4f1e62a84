# one corner's Liberty with the flow's final database and parasitics, derated 5 % both ways
foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_SPEF} {
  if {![file readable $::env($name)]} {
    puts "slack: cannot read $::env($name)"
    exit 1
  }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# prints a warning for each port without a delay, unconstrained endpoint or loop
check_setup -verbose

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
