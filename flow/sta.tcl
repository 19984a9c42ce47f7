# Routed decode timed at one corner, with that corner's Liberty alone
set results $::env(RESULTS)
set corner $::env(CORNER)

read_db $results/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $results/6_final.spef

report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -max_slew -max_capacitance -violators

# every output must end a constrained path, else its slack would read as infinite
foreach {check delay} {setup max hold min} {
  set worst ""
  foreach port [get_ports -filter "direction == output" *] {
    set paths [find_timing_paths -to $port -path_delay $delay]
    if { [llength $paths] == 0 } {
      puts stderr "no $check path ends at [get_full_name $port]"
      exit 1
    }
    foreach path $paths {
      set slack [$path slack]
      if { $worst == "" || $slack < $worst } { set worst $slack }
    }
  }
  puts [format "slack_%s_%s_ns = %.4f" $check $corner [sta::time_sta_ui $worst]]
}
