# Sign-off timing at one Liberty corner

# Load the corner alone, then the constraints and the extracted wiring
read_liberty $::env(BOTAQ_LIBERTY)
read_db $::env(BOTAQ_ODB)
read_sdc $::env(BOTAQ_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1
read_spef $::env(BOTAQ_SPEF)

# Report the worst paths of each check for the log
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Check for unconstrained endpoints, unclocked registers and loops
set setup_clean [check_setup -verbose]

# Count the asynchronous pins that reach a recovery and a removal check
# Each path end is read at once, before any other timing query, because a
# handle kept past a later query crashed OpenROAD.
set async_pins [all_registers -async_pins]
foreach {min_max check} {max recovery min removal} {
  set checked($check) {}
  set ends [find_timing_paths -path_delay $min_max -path_group asynchronous \
              -group_path_count 1000000 -endpoint_path_count 1]
  foreach end $ends {
    if {[$end check_role] eq $check} {
      lappend checked($check) [get_full_name [$end pin]]
    }
  }
}

# Print the figures for the flow script
puts "sta: async_pins = [llength $async_pins]"
foreach check {recovery removal} {
  set count 0
  foreach pin $async_pins {
    if {[get_full_name $pin] in $checked($check)} {
      incr count
    }
  }
  puts "sta: ${check}_checked = $count"
}
puts "sta: setup_clean = $setup_clean"
puts "sta: setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "sta: hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
