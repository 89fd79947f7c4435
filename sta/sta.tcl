# OpenSTA check of one ZAPEX merged Liberty (issue 5, step 5).
# Environment: ZAPEX_LIB (Liberty file), ZAPEX_NETLIST (gate-level Verilog), ZAPEX_TOP (module).
# Every input and output is constrained on a virtual clock, so no path may be unconstrained;
# the caller (zapex.liberty.tools) fails on any "Warning"/"Error" line and on unconstrained paths.
set lib     $::env(ZAPEX_LIB)
set netlist $::env(ZAPEX_NETLIST)
set top     $::env(ZAPEX_TOP)

read_liberty $lib
read_verilog $netlist
link_design $top

create_clock -name vclk -period 1000
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 20 [all_inputs]
set_load 1.44 [all_outputs]

puts "ZAPEX-BEGIN check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "ZAPEX-END check_setup"

puts "ZAPEX-BEGIN unconstrained"
report_checks -unconstrained -path_delay max -group_path_count 1000 -format end
puts "ZAPEX-END unconstrained"

puts "ZAPEX-BEGIN max"
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
puts "ZAPEX-END max"
puts "ZAPEX-BEGIN min"
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
puts "ZAPEX-END min"

# Every cell output: slack and slew. An INF slack means the pin lies on no constrained path.
puts "ZAPEX-BEGIN pins"
foreach inst [get_cells *] {
  set cell [get_property $inst ref_name]
  set pin [get_pins [get_full_name $inst]/Y]
  puts "PIN [get_full_name $pin] $cell slack_max_rise=[get_property $pin slack_max_rise] slack_max_fall=[get_property $pin slack_max_fall] slew_max_rise=[get_property $pin slew_max_rise] slew_max_fall=[get_property $pin slew_max_fall]"
}
puts "ZAPEX-END pins"
puts "ZAPEX-BEGIN paths"
foreach out [get_ports -filter "direction==output"] {
  set p [find_timing_paths -to $out -path_delay max]
  puts "PATH [get_full_name $out] slack=[get_property $p slack]"
}
puts "ZAPEX-END paths"
# Power groups (leakage_power, internal_power) must be read without a warning and used.
puts "ZAPEX-BEGIN power"
set_power_activity -input -activity 0.1 -duty 0.5
report_power
puts "ZAPEX-END power"
exit
