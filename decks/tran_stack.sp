* ZAPEX stack transient: {{cell}} switching pin {{pin}} -> {{out}} at VDD={{vdd}} V, {{temp_c}} C,
* slew(10-90%)={{slew}} s, load={{c_load}} F. Input rises at t1 (output falls), falls at t2 (output rises);
* side inputs held at their sensitising level. Per output edge: t_pd (50%-50%), the 90->10% (10->90%)
* crossing times of the output, and the charge through the rail source between them
* (VSS source for the falling edge, VDD source for the rising edge).
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
.option reltol={{reltol}} method=gear
VDD vdd 0 {{vdd}}
VSS vss 0 0
Vin {{pin}} 0 pwl(0 0 {{t1}} 0 {{t1e}} {{vdd}} {{t2}} {{vdd}} {{t2e}} 0)
{{side_sources}}
X1 {{ports}} {{cell}}
CL {{out}} 0 {{c_load}}
* the input starts low, so the output starts high: the nodeset keeps the cold low-VDD .op off a false root
.nodeset v({{out}})={{vdd}}
.control
tran {{tstep}} {{tstop}} 0 {{tstep}}
meas tran tpd_f trig v({{pin}}) val={{vmid}} rise=1 targ v({{out}}) val={{vmid}} fall=1
meas tran ta_f when v({{out}})={{v90}} fall=1
meas tran tb_f when v({{out}})={{v10}} fall=1
meas tran q_f integ i(VSS) from=$&ta_f to=$&tb_f
meas tran tpd_r trig v({{pin}}) val={{vmid}} fall=1 targ v({{out}}) val={{vmid}} rise=1
meas tran ta_r when v({{out}})={{v10}} rise=1
meas tran tb_r when v({{out}})={{v90}} rise=1
meas tran q_r integ i(VDD) from=$&ta_r to=$&tb_r
.endc
.end
