* ZAPEX transient: {{cell}} pin {{pin}} -> {{out}} at VDD={{vdd}} V, {{temp_c}} C, slew={{slew}} s, load={{c_load}} F
* Retry variant of tran_arc.sp (used by zapex.predict.direct when the operating point at t=0 fails
* with "timestep too small"): uic starts every node at 0 V; the first edge at t1 = 2 x the delay
* estimate leaves time for nodes that start away from their DC value to settle (about one delay).
* Input: linear ramp whose 10-90% time is the index slew (full-swing ramp of slew/0.8),
* first edge at t1, opposite edge at t2; side inputs held at their sensitising state.
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
.option reltol={{reltol}} method=gear
VDD vdd 0 {{vdd}}
VSS vss 0 0
Vin {{pin}} 0 pwl(0 {{v0}} {{t1}} {{v0}} {{t1e}} {{v1}} {{t2}} {{v1}} {{t2e}} {{v0}})
{{side_sources}}
X1 {{ports}} {{cell}}
CL {{out}} 0 {{c_load}}
.save v({{pin}}) v({{out}}) i(VDD)
.tran {{tstep}} {{tstop}} 0 {{tstep}} uic
.measure tran delay1 trig v({{pin}}) val={{vmid}} {{in_edge1}}=1 targ v({{out}}) val={{vmid}} {{out_edge1}}=1
.measure tran slew1 trig v({{out}}) val={{vfrom_1}} {{out_edge1}}=1 targ v({{out}}) val={{vto_1}} {{out_edge1}}=1
.measure tran delay2 trig v({{pin}}) val={{vmid}} {{in_edge2}}=1 targ v({{out}}) val={{vmid}} {{out_edge2}}=1
.measure tran slew2 trig v({{out}}) val={{vfrom_2}} {{out_edge2}}=1 targ v({{out}}) val={{vto_2}} {{out_edge2}}=1
.end
