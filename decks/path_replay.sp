* ZAPEX path replay: {{design}} path {{path}} ({{edge}} at {{start}}) at VDD={{vdd}} V, {{temp_c}} C, input slew={{slew}} s
* Flat transistor-level netlist of the path's gates and of every gate its nets drive (kit CDL, BSIM-CMG),
* side inputs as DC sources at their set_case_analysis values, output load {{c_out}} F, no wires
* (OpenSTA times the same design without parasitics). The start port toggles: the opposite edge first,
* then the measured edge at t1, so every stage switches with the charge its previous transition left.
* Each net's time is its last 50% crossing; `settled` checks the end point is at a rail before and after.
* Start: {{start_note}}
.include {{model_card}}
{{includes}}
.temp {{temp_c}}
.option reltol={{reltol}} method=gear trtol=1
VDD vdd 0 {{vdd_source}}
VSS vss 0 0
Vstart {{start}} 0 pwl({{pwl}})
{{sources}}
{{instances}}
{{loads}}
.tran {{tstep}} {{tstop}} 0 {{tstep}}
.measure tran t_start when v({{start}})={{vmid}} cross=LAST
{{measures}}
.measure tran vinit find v({{end}}) at={{t1}}
.measure tran vfinal find v({{end}}) at={{tfinal}}
.end
