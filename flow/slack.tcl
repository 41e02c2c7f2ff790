# One corner per session, so that clock latencies at the ports are not mixed between corners.
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)

# The SDC's set_load is timed wrongly until the SPEF is read again, so it is read on both sides.
set ::clock_tree_built 1
read_spef $::env(TIMING_SPEF)
source $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# PARASITICS
sta::with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found 0 unannotated drivers} $annotation] || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  puts stderr "the SPEF leaves nets unannotated:\n$annotation"
  exit 1
}

# CONSTRAINTS
if {![check_setup -verbose]} {
  puts stderr "check_setup found unconstrained or unclocked logic"
  exit 1
}

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
foreach {name side} {setup -max hold -min} {
  set slack [worst_slack $side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "no timed path for $name"
    exit 1
  }
  puts [format "%s_ns = %.4f" $name $slack]
}
