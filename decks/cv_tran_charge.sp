* ZAPEX charge check: {{title}} at {{temp_c}} C
* The probed node is driven by a linear ramp 0 -> {{vdd}} V over {{t_ramp}} s; a DC sweep of the same
* source gives the static current, so Q = integral (i_tran - i_dc(v(t))) dt is the node's charge.
.include {{model_card}}
.temp {{temp_c}}
{{circuit}}
{{probe_source}} {{probe_node}} 0 dc 0 pwl(0 0 {{t_ramp}} {{vdd}})
.control
set appendwrite
dc {{probe_source}} 0 {{vdd}} {{dc_step}}
write out.raw v({{probe_node}}) i({{probe_source}})
tran {{tstep}} {{t_ramp}} 0 {{tstep}}
write out.raw v({{probe_node}}) i({{probe_source}})
.endc
.end
