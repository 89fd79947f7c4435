* ZAPEX transfer curve by slow transient ramp: {{cell}} input {{pin}} ramped {{v_start}}..{{v_stop}} V over {{t_ramp}} s after a hold of {{t_hold}} s (VDD {{vdd}} V) at {{temp_c}} C
* Used beside the DC sweep (dc_transfer.sp): at cold the series stacks' internal nodes sit between two
* nearly-off devices and Newton fails, or lands on a wrong branch, near the high-gain point. The ramp is
* slow against the cell's own edges (quasi-static); zapex.reports.swing checks this with a ramp 10x slower.
* Start: {{start_note}}
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
VDD vdd 0 {{vdd_source}}
VSS vss 0 0
Vin {{pin}} 0 pwl(0 {{v_start}} {{t_hold}} {{v_start}} {{t_end}} {{v_stop}})
{{side_sources}}
X1 {{ports}} {{cell}}
.save v({{pin}}) v({{out}}) i(VDD)
.tran {{t_step}} {{t_end}} 0 {{t_step}}
.end
