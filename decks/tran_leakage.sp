* ZAPEX leakage by power-up transient: {{cell}} at VDD={{vdd}} V, {{temp_c}} C, input state {{state}}
* For a state whose .op does not converge with any option set of zapex.cells.power.OP_OPTIONS: the supply and
* the inputs ramp up in 1 ns, then the cell settles for {{tstop}} s (nodes held only by off transistors
* charge through leakage: at -55 C and 0.30 V their time constants reach ~100 us). The leakage is the
* supply current averaged over the last fifth of the run; the fifth before it must agree (settled).
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
* abstol 1e-15 A: with 1e-16 the run stopped ("timestep too small" at an input source) on AOI22xp5_R 0100, ss_0p30v_m55c.
.option reltol=1e-4 abstol=1e-15 method=gear
{{copies}}
.tran {{tstep}} {{tstop}} 0 {{tmax}} uic
.measure tran i_late avg i(VDD0) from={{t_late}} to={{tstop}}
.measure tran i_early avg i(VDD0) from={{t_early}} to={{t_late}}
{{out_measures}}
.end
