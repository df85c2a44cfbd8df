# One corner alone on the routed netlist

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design tulip_ctrl
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)

# List the ports
set report [open $::env(STA_REPORT) w]
puts $report "corner $::env(STA_CORNER)"
foreach port [all_inputs] {
  puts $report "input [get_full_name $port]"
}
foreach port [all_outputs] {
  puts $report "output [get_full_name $port]"
}

# Worst path of every input to output pair
foreach delay {max min} {
  foreach from [all_inputs] {
    foreach to [all_outputs] {
      foreach path [find_timing_paths -from $from -to $to -path_delay $delay] {
        puts $report "path $delay [get_full_name $from] [get_full_name $to] [get_property $path slack]"
      }
    }
  }
}
close $report
report_checks -path_delay min_max -group_path_count 12 -fields {slew cap}
