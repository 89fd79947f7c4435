# Registers in OpenSTA and Yosys (issue 14)

Regenerate: `make sta` (after `make lib`); full logs in `out/reports/sta_<corner>.txt`.

OpenSTA (`sta/sta_seq.tcl`) times a netlist generated from each merged library's own cells: every flop's output runs through every combinational cell (the seven) into the next flop's data pin, one clock on port `clk` (period below, 20 ps clock and input transitions), data inputs and outputs constrained on it. Yosys (`sta/yosys_map_seq.tcl`) maps `sta/small_rtl_seq.v` (three registers) with `dfflibmap -liberty`, then `abc -liberty`; OpenSTA times the mapped netlist the same way. The check fails on any OpenSTA warning or error, an unconstrained endpoint, a register without setup/hold check or timed path, any Yosys warning, or a register left unmapped.

| corner | verdict | period ps | register (data pin) | setup slack ps | hold slack ps |
| --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | PASS | 2000 | r0/D (DFFHQNx1_ASAP7_75t_R) | 914.73 | 1069.13 |
| tt_0p70v_25c | PASS | 2000 | r1/D (DFFHQNx1_ASAP7_75t_L) | 1906.17 | 78.89 |
| tt_0p70v_25c | PASS | 2000 | r2/D (DFFHQNx1_ASAP7_75t_SL) | 1922.33 | 63.91 |
| tt_0p70v_25c | PASS | 2000 | r3/D (DFFLQNx1_ASAP7_75t_R) | 924.90 | 1055.17 |
| tt_0p70v_25c | PASS | 2000 | mapped _18_/D | 1947.79 | 40.23 |
| tt_0p70v_25c | PASS | 2000 | mapped _19_/D | 1961.71 | 34.61 |
| tt_0p70v_25c | PASS | 2000 | mapped _20_/D | 1941.46 | 28.42 |
| tt_0p30v_25c | PASS | 109200 | r0/D (DFFHQNx1_ASAP7_75t_R) | 53124.80 | 55738.75 |
| tt_0p30v_25c | PASS | 109200 | r1/D (DFFHQNx1_ASAP7_75t_L) | 107572.91 | 1483.87 |
| tt_0p30v_25c | PASS | 109200 | r2/D (DFFHQNx1_ASAP7_75t_SL) | 108359.09 | 697.26 |
| tt_0p30v_25c | PASS | 109200 | r3/D (DFFLQNx1_ASAP7_75t_R) | 53713.32 | 55187.27 |
| tt_0p30v_25c | PASS | 109200 | mapped _18_/D | 107974.09 | 905.77 |
| tt_0p30v_25c | PASS | 109200 | mapped _19_/D | 108326.58 | 656.42 |
| tt_0p30v_25c | PASS | 109200 | mapped _20_/D | 107935.82 | 621.47 |
| ss_0p63v_100c | PASS | 4030 | r0/D (DFFHQNx1_ASAP7_75t_R) | 1897.09 | 2111.49 |
| ss_0p63v_100c | PASS | 4030 | r1/D (DFFHQNx1_ASAP7_75t_L) | 3900.17 | 111.99 |
| ss_0p63v_100c | PASS | 4030 | r2/D (DFFHQNx1_ASAP7_75t_SL) | 3924.90 | 87.95 |
| ss_0p63v_100c | PASS | 4030 | r3/D (DFFLQNx1_ASAP7_75t_R) | 1912.18 | 2090.07 |
| ss_0p63v_100c | PASS | 4030 | mapped _18_/D | 3953.78 | 57.55 |
| ss_0p63v_100c | PASS | 4030 | mapped _19_/D | 3974.15 | 49.40 |
| ss_0p63v_100c | PASS | 4030 | mapped _20_/D | 3945.12 | 39.91 |
| ff_0p77v_0c | PASS | 990 | r0/D (DFFHQNx1_ASAP7_75t_R) | 427.22 | 549.10 |
| ff_0p77v_0c | PASS | 990 | r1/D (DFFHQNx1_ASAP7_75t_L) | 916.18 | 60.39 |
| ff_0p77v_0c | PASS | 990 | r2/D (DFFHQNx1_ASAP7_75t_SL) | 927.01 | 50.72 |
| ff_0p77v_0c | PASS | 990 | r3/D (DFFLQNx1_ASAP7_75t_R) | 434.45 | 540.06 |
| ff_0p77v_0c | PASS | 990 | mapped _18_/D | 950.76 | 30.30 |
| ff_0p77v_0c | PASS | 990 | mapped _19_/D | 960.39 | 26.23 |
| ff_0p77v_0c | PASS | 990 | mapped _20_/D | 945.71 | 21.97 |

Yosys mapping of `sta/small_rtl_seq.v` per corner:

- tt_0p70v_25c: 3 x DFFHQNx1_ASAP7_75t_R, 5 x INVx1_ASAP7_75t_R, 4 x NAND2xp33_ASAP7_75t_L, 1 x XOR2xp5_ASAP7_75t_L
- tt_0p30v_25c: 3 x DFFHQNx1_ASAP7_75t_R, 5 x INVx1_ASAP7_75t_R, 4 x NAND2xp33_ASAP7_75t_L, 1 x XOR2xp5_ASAP7_75t_L
- ss_0p63v_100c: 3 x DFFHQNx1_ASAP7_75t_R, 5 x INVx1_ASAP7_75t_R, 4 x NAND2xp33_ASAP7_75t_L, 1 x XOR2xp5_ASAP7_75t_L
- ff_0p77v_0c: 3 x DFFHQNx1_ASAP7_75t_R, 5 x INVx1_ASAP7_75t_R, 4 x NAND2xp33_ASAP7_75t_L, 1 x XOR2xp5_ASAP7_75t_L

Problems:

none
