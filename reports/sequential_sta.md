# Registers in OpenSTA and Yosys (issue 14)

Regenerate: `make sta` (after `make lib`); full logs in `out/reports/sta_<corner>.txt`.

OpenSTA (`sta/sta_seq.tcl`) times a netlist generated from each merged library's own cells: every flop's output runs through every combinational cell (the seven) into the next flop's data pin, one clock on port `clk` (period below, 20 ps clock and input transitions), data inputs and outputs constrained on it. Yosys (`sta/yosys_map_seq.tcl`) maps `sta/small_rtl_seq.v` (three registers) with `dfflibmap -liberty`, then `abc -liberty`; OpenSTA times the mapped netlist the same way. The check fails on any OpenSTA warning or error, an unconstrained endpoint, a register without setup/hold check or timed path, any Yosys warning, or a register left unmapped.

| corner | verdict | period ps | register (data pin) | setup slack ps | hold slack ps |
| --- | --- | --- | --- | --- | --- |
| (none) | - | - | no written library holds a flop | - | - |

Every flop of the list is left out of what ZAPEX writes (`reports/unmet.md`, 'Left out'): at the shipped corners by the kit's tables, at the others not judged (a flop's tables have no independent replay yet). The same register checks run on the candidate libraries in the test suite (`tests/test_tools.py`).
