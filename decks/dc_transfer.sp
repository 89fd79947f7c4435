* ZAPEX DC transfer: {{cell}} input {{pin}} swept {{v_start}}..{{v_stop}} V (VDD {{vdd}} V) at {{temp_c}} C, side inputs at their sensitising state
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
* Operating-point strategy of this attempt (zapex.reports.swing.VARIANTS): ngspice-45 with the
* BSIM-CMG OSDI model sometimes accepts a non-physical first point (v(Y) ~ 1e22 V) and keeps it
* along the sweep; such a run is rejected and the next strategy tried. No element or tolerance
* of the circuit is changed.
{{op_options}}
VDD vdd 0 {{vdd}}
VSS vss 0 0
Vin {{pin}} 0 0
{{side_sources}}
X1 {{ports}} {{cell}}
.save v({{pin}}) v({{out}}) i(VDD)
.dc Vin {{v_start}} {{v_stop}} {{vstep}}
.end
