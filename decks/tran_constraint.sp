* ZAPEX flop constraint trial ({{test}}): {{cell}} {{data}}/{{clock}} -> {{out}} at VDD={{vdd}} V, {{temp_c}} C,
* data slew={{d_slew}} s, clock slew={{slew}} s, skew={{skew}} s, load={{c_load}} F
* The deck starts from the state after capturing the opposite value, clock idle (an idle-level pulse first
* captures it itself); the data (setup/hold) or the clock pulse width (min_pulse_width) is then
* placed at the trial skew around the test edge (50% point at {{t_test}} s). The trial passes when {{out}}
* crosses VDD/2 {{q_edge}} after the test edge and ends at the captured value; its clock-to-output delay is
* then compared (in Python) with the relaxed trial's.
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
* the start state at this data level (zapex.cells.sequential.captured_state; initial_state for an idle-level pulse)
{{ic}}
CL {{out}} 0 {{c_load}}
.tran {{tstep}} {{tstop}} 0 {{tstep}}
.measure tran tq when v({{out}})={{vmid}} {{q_edge}}=1 td={{td}}
.measure tran qend find v({{out}}) at={{t_end}}
.end
