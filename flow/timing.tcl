read_db $::env(ROUTED_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# A slack beyond a microsecond means that no path was timed
foreach {name check} {setup_slack_ns -max hold_slack_ns -min} {
  set slack [sta::worst_slack $check]
  if {abs($slack) > 1e3} {
    error "no constrained path for $name"
  }
  puts "$name = [format %.4f $slack]"
}
