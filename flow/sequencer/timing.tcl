# Sequencer timing at both corners

source $::env(SCRIPTS_DIR)/load.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

# Read the routed design, its parasitics and the source constraints
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(TIMING_REPORT) w]

# List whatever would leave a path untimed
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set unchecked [string trim [sta::redirect_string_end]]
puts $report "check_setup"
if { $unchecked ne "" } {
  puts $report $unchecked
}
puts $report "end check_setup"

# Write the worst path of each corner, over every path group
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set worst ""
    foreach path [find_timing_paths -path_delay $min_max -scenes $corner -group_path_count 1] {
      set slack [get_property $path slack]
      if { $worst eq "" || $slack < $worst } {
        set worst $slack
        set endpoint [get_full_name [get_property $path endpoint]]
      }
    }
    if { $worst eq "" } {
      puts $report "corner $corner $check none"
    } else {
      puts $report [format "corner %s %s %.4f %s" $corner $check $worst $endpoint]
    }
  }
}
puts $report "end"
close $report

# Log the worst paths for reading
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded
}
