* ZAPEX DC transfer: {{cell}} input {{pin}} swept 0..{{vdd}} V at {{temp_c}} C, side inputs at their sensitising state
.include {{model_card}}
.include {{netlist}}
.temp {{temp_c}}
VDD vdd 0 {{vdd}}
VSS vss 0 0
Vin {{pin}} 0 0
{{side_sources}}
X1 {{ports}} {{cell}}
.save v({{pin}}) v({{out}}) i(VDD)
.dc Vin 0 {{vdd}} {{vstep}}
.end
