# Yosys (run as `yosys -c sta/yosys_map.tcl`): read one ZAPEX Liberty and map sta/small_rtl.v onto it.
# Environment: ZAPEX_LIB (Liberty file), ZAPEX_RTL (Verilog), ZAPEX_MAPPED (output netlist).
# abc needs TERM set and a short TMPDIR (zapex.liberty.tools sets both).
yosys -import
set lib $::env(ZAPEX_LIB)
read_liberty -lib $lib
read_verilog $::env(ZAPEX_RTL)
synth -flatten -top zapex_rtl
abc -liberty $lib
opt_clean
stat -liberty $lib
check -assert
write_verilog -noattr $::env(ZAPEX_MAPPED)
