* ZAPEX NLDM table point: {{cell}} pin {{pin}} -> {{out}} ({{arc}}) at VDD={{vdd}} V, {{temp_c}} C, slew={{slew}} s, load={{c_load}} F
* Input: linear PWL ramp from rail to rail lasting slew/0.8, so that its 10-90% time equals the index slew
* (the shipped library used Liberate's normalized_driver_waveform instead). First edge (rise) at t1,
* opposite edge at t2 = t1 + ramp + window; side inputs are DC sources at their sensitising state.
* Pin charge: integral of the source current during each edge's window gives the input capacitance.
* Output crossings are the LAST ones inside each edge's window ([t1, t2] and [t2, end]): a fast input
* couples through the gate-drain capacitance into the output of two-stage cells (XOR2 pin B at 0.30 V,
* 5 ps: a 12% dip through the 90% level before the real edge), and the first crossing would time that glitch.
* Supply charge: integral of i(VDD) over the same windows, and i(VDD) at rest before each edge and at the
* end (static leakage to subtract); zapex.cells.power turns them into internal energy.
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
* chgtol: the truncation-error control sees the cell's charges (zapex.cells.characterise, the step study)
.option reltol={{reltol}} method=gear trtol=1 chgtol={{chgtol}}
VDD vdd 0 {{vdd}}
VSS vss 0 0
* (one more point just after each ramp corner, on the same line: zapex.cells.characterise.input_pwl)
Vin {{pin}} 0 {{vin_pwl}}
{{side_sources}}
X1 {{ports}} {{cell}}
CL {{out}} 0 {{c_load}}
.tran {{tstep}} {{tstop}} 0 {{tstep}}
.measure tran delay1 trig v({{pin}}) val={{vmid}} rise=1 targ v({{out}}) val={{vmid}} {{out_edge1}}=LAST from={{t1}} to={{t2}}
.measure tran slew1 trig v({{out}}) val={{vfrom_1}} {{out_edge1}}=LAST from={{t1}} to={{t2}} targ v({{out}}) val={{vto_1}} {{out_edge1}}=LAST from={{t1}} to={{t2}}
.measure tran delay2 trig v({{pin}}) val={{vmid}} fall=1 targ v({{out}}) val={{vmid}} {{out_edge2}}=LAST from={{t2}}
.measure tran slew2 trig v({{out}}) val={{vfrom_2}} {{out_edge2}}=LAST from={{t2}} targ v({{out}}) val={{vto_2}} {{out_edge2}}=LAST from={{t2}}
.measure tran qin1 integ i(Vin) from={{t1}} to={{t2}}
.measure tran qin2 integ i(Vin) from={{t2}} to={{tq2}}
.measure tran qvdd1 integ i(VDD) from={{t1}} to={{t2}}
.measure tran qvdd2 integ i(VDD) from={{t2}} to={{tq2}}
.measure tran ivdd0 find i(VDD) at={{t1}}
.measure tran ivdd1 find i(VDD) at={{t2}}
.measure tran ivdd2 find i(VDD) at={{tq2}}
.measure tran tw1 param='{{t2}}-{{t1}}'
.measure tran tw2 param='{{tq2}}-{{t2}}'
.end
