read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SDC)

# the SDC's output load is timed only once the SPEF is read again
read_spef $::env(RESULTS)/6_final.spef

if {![check_setup -verbose]} {
  puts "error: the constraints leave endpoints or clocks unchecked"
  exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
