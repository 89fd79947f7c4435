# Yosys (run as `yosys -c sta/yosys_map_seq.tcl`): map a design with registers onto one ZAPEX Liberty:
# registers by `dfflibmap -liberty`, logic by `abc -liberty`.
# Environment: ZAPEX_LIB, ZAPEX_RTL, ZAPEX_RTL_TOP, ZAPEX_MAPPED. abc needs TERM and a short TMPDIR.
yosys -import
set lib $::env(ZAPEX_LIB)
read_liberty -lib $lib
read_verilog $::env(ZAPEX_RTL)
synth -flatten -top $::env(ZAPEX_RTL_TOP)
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
stat -liberty $lib
check -assert
write_verilog -noattr $::env(ZAPEX_MAPPED)
