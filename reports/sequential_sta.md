# Registers in OpenSTA and Yosys (issue 14)

Regenerate: `make sta` (after `make lib`); full logs in `out/reports/sta_<corner>.txt`.

OpenSTA (`sta/sta_seq.tcl`) times a netlist generated from each merged library's own cells: every flop's output runs through every combinational cell (the seven) into the next flop's data pin, one clock on port `clk` (period below, 20 ps clock and input transitions), data inputs and outputs constrained on it. Yosys (`sta/yosys_map_seq.tcl`) maps `sta/small_rtl_seq.v` (three registers) with `dfflibmap -liberty`, then `abc -liberty`; OpenSTA times the mapped netlist the same way. The check fails on any OpenSTA warning or error, an unconstrained endpoint, a register without setup/hold check or timed path, any Yosys warning, or a register left unmapped.

| corner | verdict | period ps | register (data pin) | setup slack ps | hold slack ps |
| --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | PASS | 2000 | r0/D (DFFHQNx1_ASAP7_75t_R) | 913.15 | 1071.03 |
| tt_0p70v_25c | PASS | 2000 | r1/D (DFFHQNx1_ASAP7_75t_L) | 1903.60 | 81.93 |
| tt_0p70v_25c | PASS | 2000 | r2/D (DFFHQNx1_ASAP7_75t_SL) | 1920.96 | 65.53 |
| tt_0p70v_25c | PASS | 2000 | r3/D (DFFLQNx1_ASAP7_75t_R) | 923.16 | 1056.64 |
| tt_0p70v_25c | PASS | 2000 | mapped _18_/D | 1947.17 | 40.45 |
| tt_0p70v_25c | PASS | 2000 | mapped _19_/D | 1961.37 | 34.88 |
| tt_0p70v_25c | PASS | 2000 | mapped _20_/D | 1941.46 | 28.46 |
| tt_0p30v_25c | PASS | 109200 | r0/D (DFFHQNx1_ASAP7_75t_R) | 53102.72 | 55765.87 |
| tt_0p30v_25c | PASS | 109200 | r1/D (DFFHQNx1_ASAP7_75t_L) | 107542.66 | 1508.42 |
| tt_0p30v_25c | PASS | 109200 | r2/D (DFFHQNx1_ASAP7_75t_SL) | 108336.63 | 722.06 |
| tt_0p30v_25c | PASS | 109200 | r3/D (DFFLQNx1_ASAP7_75t_R) | 53686.61 | 55211.02 |
| tt_0p30v_25c | PASS | 109200 | mapped _18_/D | 107967.62 | 910.49 |
| tt_0p30v_25c | PASS | 109200 | mapped _19_/D | 108323.30 | 659.18 |
| tt_0p30v_25c | PASS | 109200 | mapped _20_/D | 107931.48 | 623.42 |

Yosys mapping of `sta/small_rtl_seq.v` per corner:

- tt_0p70v_25c: 3 x DFFHQNx1_ASAP7_75t_R, 5 x INVx1_ASAP7_75t_R, 4 x NAND2xp33_ASAP7_75t_L, 1 x XOR2xp5_ASAP7_75t_L
- tt_0p30v_25c: 3 x DFFHQNx1_ASAP7_75t_R, 5 x INVx1_ASAP7_75t_R, 4 x NAND2xp33_ASAP7_75t_L, 1 x XOR2xp5_ASAP7_75t_L

Problems:

none
