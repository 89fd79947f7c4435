# Path replay (issue 11): time sta/paths.v with one Liberty, for each input slew and both start edges.
# Environment: ZAPEX_LIB (Liberty), ZAPEX_NETLIST, ZAPEX_TOP, ZAPEX_SLEWS (input slews, library time
# unit), ZAPEX_LOAD (output load, library capacitance unit), ZAPEX_PATHS ("from to" pairs),
# ZAPEX_SDF_WRITE (optional: write <dir>/<slew>.sdf per slew), ZAPEX_SDF_READ (optional: annotate this SDF).
# Side inputs: t0/t1 held by set_case_analysis. With the side inputs constant, OpenSTA times a pin that
# has `when` arcs with the arc whose condition holds (its default arc, the worst state, is not used), and
# a pin with a single sensitising state with its default arc.
foreach lib $::env(ZAPEX_LIB) { read_liberty $lib }
read_verilog $::env(ZAPEX_NETLIST)
link_design $::env(ZAPEX_TOP)
create_clock -name vclk -period 1000000
set starts {}
foreach {from to} $::env(ZAPEX_PATHS) { lappend starts $from }
set_input_delay 0 -clock vclk [get_ports $starts]
set_output_delay 0 -clock vclk [get_ports -filter "direction==output" *]
set_load $::env(ZAPEX_LOAD) [get_ports -filter "direction==output" *]
set_case_analysis 0 [get_ports t0]
set_case_analysis 1 [get_ports t1]
if {[info exists ::env(ZAPEX_SDF_READ)]} {
  read_sdf $::env(ZAPEX_SDF_READ)
  puts "ZAPEX-BEGIN annotated"
  report_annotated_delay -cell -report_unannotated
  puts "ZAPEX-END annotated"
}
foreach slew $::env(ZAPEX_SLEWS) {
  set_input_transition $slew [get_ports $starts]
  if {[info exists ::env(ZAPEX_SDF_WRITE)]} {
    write_sdf -digits 6 -no_timestamp "$::env(ZAPEX_SDF_WRITE)/$slew.sdf"
  }
  foreach {from to} $::env(ZAPEX_PATHS) {
    foreach edge {rise fall} {
      puts "ZAPEX-BEGIN path $from $to $edge $slew"
      report_checks -path_delay max -${edge}_from [get_ports $from] -to [get_ports $to] \
        -format full -fields {slew cap input_pins} -digits 6
      puts "ZAPEX-END path"
    }
  }
}
puts "ZAPEX-DONE"
exit
