* ZAPEX flop captured state: {{cell}} {{data}}/{{clock}} -> {{out}} at VDD={{vdd}} V, {{temp_c}} C, data held at {{d}} V
* From the operating point at the idle clock (decks/op_flop.sp), one capturing clock pulse of the held data, then
* the clock idle until every node has settled (to {{tstop}} s). The last time point is the state every constraint
* trial of this data level starts from (zapex.cells.sequential.captured_state): the flop has captured the data
* and the clock is idle, as after the initialising capture each trial deck once ran itself. The output must end
* at the captured level's rail, far from its threshold {{vmid}} V (checked in Python: within 10 % of VDD).
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
.option reltol={{reltol}} method=gear trtol=1 chgtol=1e-16
VDD vdd 0 {{vdd}}
VSS vss 0 0
Vclk {{clock}} 0 pwl({{clk_pwl}})
Vd {{data}} 0 {{d}}
X1 {{ports}} {{cell}}
* the corner's operating point at this data level (zapex.cells.sequential.initial_state)
{{ic}}
CL {{out}} 0 {{c_load}}
.tran {{tstep}} {{tstop}} 0 {{tstep}}
.end
