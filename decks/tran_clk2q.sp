* ZAPEX flop clock-to-output: {{cell}} {{clock}} -> {{out}} at VDD={{vdd}} V, {{temp_c}} C, clock slew={{slew}} s, load={{c_load}} F
* Clock and data are PWL linear ramps (10-90% = the slew). The first capturing edge sets the state; the
* data then moves long before each later capturing edge (relaxed data), so edge 1 drives {{out}} {{q_edge1}}
* and edge 2 drives it {{q_edge2}}. The charge drawn by each source during its edges gives the pin capacitances.
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
* chgtol=1e-16 (default 1e-14 C): with the default, flop decks stopped with "timestep too small" at QN
* edges (0.70 V, 320 ps clock slew, 46 fF), whatever trtol, reltol, gmin or step; 1e-16 runs them.
.option reltol={{reltol}} method=gear trtol=1 chgtol=1e-16
VDD vdd 0 {{vdd}}
VSS vss 0 0
Vclk {{clock}} 0 pwl({{clk_pwl}})
Vd {{data}} 0 pwl({{d_pwl}})
X1 {{ports}} {{cell}}
* the corner's initial state at this data level (zapex.cells.sequential.initial_state)
{{ic}}
CL {{out}} 0 {{c_load}}
.tran {{tstep}} {{tstop}} 0 {{tstep}}
.measure tran tq1 when v({{out}})={{vmid}} {{q_edge1}}=1 td={{td1}}
.measure tran slew1 trig v({{out}}) val={{vfrom_1}} {{q_edge1}}=1 td={{td1}} targ v({{out}}) val={{vto_1}} {{q_edge1}}=1 td={{td1}}
.measure tran tq2 when v({{out}})={{vmid}} {{q_edge2}}=1 td={{td2}}
.measure tran slew2 trig v({{out}}) val={{vfrom_2}} {{q_edge2}}=1 td={{td2}} targ v({{out}}) val={{vto_2}} {{q_edge2}}=1 td={{td2}}
.measure tran qclk_r integ i(Vclk) from={{clk_r_from}} to={{clk_r_to}}
.measure tran qclk_f integ i(Vclk) from={{clk_f_from}} to={{clk_f_to}}
.measure tran qd_r integ i(Vd) from={{d_r_from}} to={{d_r_to}}
.measure tran qd_f integ i(Vd) from={{d_f_from}} to={{d_f_to}}
.end
