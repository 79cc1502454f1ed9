# Timing and antenna report of the routed sawxo_trim, one Liberty corner a
# session (flow/run.sh runs it for slow and for fast).
# env: SAWXO_ODB (6_final.odb), SAWXO_SPEF (6_final.spef, from the flow's
# extraction), SAWXO_SDC (flow/constraint.sdc, with the 5 % derate),
# SAWXO_CORNER (name), SAWXO_LIBS (that corner's Liberty files).
# Prints, for flow_report.py:
#   sawxo_report corner=NAME setup_ns=X hold_ns=Y
#   sawxo_report antenna_nets=N antenna_pins=M
foreach v {SAWXO_ODB SAWXO_SPEF SAWXO_SDC SAWXO_CORNER SAWXO_LIBS} {
  if {![info exists ::env($v)] || $::env($v) eq ""} {
    puts "sawxo_report error: $v is not set"
    exit 1
  }
}
foreach f [list $::env(SAWXO_ODB) $::env(SAWXO_SPEF) $::env(SAWXO_SDC) {*}$::env(SAWXO_LIBS)] {
  if {![file readable $f]} {
    puts "sawxo_report error: $f is missing"
    exit 1
  }
}
foreach lib $::env(SAWXO_LIBS) { read_liberty $lib }
read_db $::env(SAWXO_ODB)
read_sdc $::env(SAWXO_SDC)
# the derate of the constraints, again in case the SDC reader dropped it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
read_spef $::env(SAWXO_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
# seconds to ns
puts [format "sawxo_report corner=%s setup_ns=%.4f hold_ns=%.4f" \
  $::env(SAWXO_CORNER) [expr {$setup * 1e9}] [expr {$hold * 1e9}]]

check_antennas -verbose
set ant_nets [ant::antenna_violation_count]
puts [format "sawxo_report antenna_nets=%d" $ant_nets]
