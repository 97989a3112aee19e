# Worst setup and hold slack of the routed jarnic_ctrl at one corner, 5 % derate
# Environment: ODB, SPEF, SDC, LIBERTY
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)

foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

# An output without a constrained path would leave the worst slack at infinity, so every
# output is checked for a path of its own first.
foreach port [get_ports -filter "direction == output"] {
  foreach delay {max min} {
    set paths [find_timing_paths -to $port -path_delay $delay]
    if {[llength $paths] == 0} {
      puts "error: no $delay path to [get_full_name $port]"
      exit 1
    }
  }
}

puts "outputs [llength [get_ports -filter "direction == output"]]"
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
exit 0
