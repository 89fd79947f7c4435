# OpenSTA on a synthesized design (zapex.verify.design): every endpoint's worst setup and hold path.
# Environment: ZAPEX_LIBS (Liberty files, space-separated), ZAPEX_NETLIST, ZAPEX_TOP, ZAPEX_SDC.
foreach lib $::env(ZAPEX_LIBS) { read_liberty $lib }
read_verilog $::env(ZAPEX_NETLIST)
link_design $::env(ZAPEX_TOP)
read_sdc $::env(ZAPEX_SDC)

puts "ZAPEX-BEGIN max"
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -format end -digits 3
puts "ZAPEX-END max"
puts "ZAPEX-BEGIN min"
report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 1 -format end -digits 3
puts "ZAPEX-END min"
puts "ZAPEX-BEGIN worst"
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
puts "ZAPEX-END worst"
