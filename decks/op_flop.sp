* ZAPEX flop initial state: {{cell}} at VDD={{vdd}} V, {{temp_c}} C, clock at its idle level {{clk}} V, data {{d}} V
* The operating point every flop deck of this corner starts from (zapex.cells.sequential.initial_state): the
* decks hold these node voltages with .ic while ngspice solves their own operating point, which then takes a
* few iterations instead of thousands (DFFHQNx1_R at ff_0p77v_0c: 30,000 iterations, 4 s, per trial deck).
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
.option reltol={{reltol}}
VDD vdd 0 {{vdd}}
VSS vss 0 0
Vclk {{clock}} 0 {{clk}}
Vd {{data}} 0 {{d}}
X1 {{ports}} {{cell}}
.op
.end
