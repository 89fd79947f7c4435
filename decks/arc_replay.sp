* ZAPEX arc replay: {{cell}} pin {{pin}} ({{in_edge}}) -> {{out}} at VDD={{vdd}} V, {{temp_c}} C, slew={{slew}} s, load={{c_load}} F{{start_note}}
* An independent check of one Liberty table point: one measured input edge (a linear ramp whose 10-90%
* time is the slew); as in the table decks, a rising edge starts from the DC state and a falling edge
* follows a rising one (internal nodes then hold the charge that edge left); side inputs at the state of
* the arc; the output's direction found from its values before and after, not assumed from a
* timing_sense. Output crossings are the last ones (a fast input can push a glitch through the output
* before the real edge).
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
.option reltol={{reltol}} method=gear trtol=1
VDD vdd 0 {{vdd_source}}
VSS vss 0 0
Vin {{pin}} 0 pwl({{pwl}})
{{side_sources}}
X1 {{ports}} {{cell}}
CL {{out}} 0 {{c_load}}
.tran {{tstep}} {{tstop}} 0 {{tstep}}
.measure tran tin when v({{pin}})={{vmid}} cross=LAST
.measure tran tmid when v({{out}})={{vmid}} cross=LAST
.measure tran tlo when v({{out}})={{vlo}} cross=LAST
.measure tran thi when v({{out}})={{vhi}} cross=LAST
.measure tran vinit find v({{out}}) at={{t1}}
.measure tran vfinal find v({{out}}) at={{tfinal}}
.end
