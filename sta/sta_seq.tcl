# OpenSTA register-to-register check of one ZAPEX merged Liberty (issue 14).
# Environment: ZAPEX_LIB, ZAPEX_NETLIST, ZAPEX_TOP, ZAPEX_PERIOD (ps). One clock `clk` on port clk;
# data inputs and outputs are constrained on it, so every path is timed; the caller
# (zapex.liberty.tools_seq) fails on any "Warning"/"Error" line and on unconstrained endpoints.
set lib     $::env(ZAPEX_LIB)
set netlist $::env(ZAPEX_NETLIST)
set top     $::env(ZAPEX_TOP)
set period  $::env(ZAPEX_PERIOD)

read_liberty $lib
read_verilog $netlist
link_design $top

create_clock -name clk -period $period [get_ports clk]
set_clock_transition 20 [get_clocks clk]
set data_in [lsearch -all -inline -not -exact [all_inputs] [get_ports clk]]
set_input_delay  0 -clock clk $data_in
set_input_transition 20 $data_in
set_output_delay 0 -clock clk [all_outputs]
set_load 1.44 [all_outputs]

# registers whose data pin carries a setup/hold check (a flop without them is no timing endpoint)
puts "REGISTERS [llength [all_registers -data_pins]]"

puts "ZAPEX-BEGIN check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "ZAPEX-END check_setup"
puts "ZAPEX-BEGIN unconstrained"
report_checks -unconstrained -path_delay max -group_path_count 1000 -format end
puts "ZAPEX-END unconstrained"

puts "ZAPEX-BEGIN setup"
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -fields {slew cap input_pins} -digits 3
puts "ZAPEX-END setup"
puts "ZAPEX-BEGIN hold"
report_checks -path_delay min -from [all_registers -clock_pins] -to [all_registers -data_pins] -fields {slew cap input_pins} -digits 3
puts "ZAPEX-END hold"

# Register-to-register slack per capturing register: SLACK <register data pin> setup=<ps> hold=<ps>.
# A path list from find_timing_paths is freed by the next call: read each slack before the next search.
puts "ZAPEX-BEGIN slack"
foreach reg [all_registers -data_pins] {
  set smax ""
  set smin ""
  set p [find_timing_paths -from [all_registers -clock_pins] -to $reg -path_delay max]
  if {[llength $p] > 0} { set smax [get_property $p slack] }
  set p [find_timing_paths -from [all_registers -clock_pins] -to $reg -path_delay min]
  if {[llength $p] > 0} { set smin [get_property $p slack] }
  if {$smax eq "" || $smin eq ""} {
    puts "NOPATH [get_full_name $reg]"
  } else {
    puts "SLACK [get_full_name $reg] setup=$smax hold=$smin"
  }
}
puts "ZAPEX-END slack"
exit
