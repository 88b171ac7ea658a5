read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design weylift_trim
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -loops -generated_clocks
set warnings [sta::redirect_string_end]
puts $warnings
puts "constraint_warnings = [llength [regexp -all -inline -line {^Warning.*$} $warnings]]"
# a driver without a net, such as a clock tree's dummy load, needs no parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  set pin [string trim $line]
  if {[string match " *" $line] && ![catch {get_full_name [get_nets -quiet -of_objects [get_pins $pin]]}]} {
    incr unannotated
  }
}
puts "unannotated_nets = $unannotated"
puts "registers = [llength [all_registers]]"

report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
