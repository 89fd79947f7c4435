* ZAPEX leakage: {{cell}} at VDD={{vdd}} V, {{temp_c}} C; one independent copy of the cell per input state
* Copy k has its own supply VDDk (its current is the copy's leakage, read from the .op raw file as i(vddk)),
* its inputs held by DC sources at the state's levels, its outputs unloaded; VSS is the common ground.
* Options: tried in the order of zapex.cells.power.OP_OPTIONS until the .op converges (the operating point of
* nodes held only by off transistors is ill-conditioned; which set converges varies from cell to cell).
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
.option {{options}}
{{copies}}
.op
.end
