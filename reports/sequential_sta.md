# Registers in OpenSTA and Yosys (issue 14)

Regenerate: `make sta` (after `make lib`); full logs in `out/reports/sta_<corner>.txt`.

OpenSTA (`sta/sta_seq.tcl`) times a netlist generated from each merged library's own cells: every flop's output runs through every combinational cell (the seven) into the next flop's data pin, one clock on port `clk` (period below, 20 ps clock and input transitions), data inputs and outputs constrained on it. Yosys (`sta/yosys_map_seq.tcl`) maps `sta/small_rtl_seq.v` (three registers) with `dfflibmap -liberty`, then `abc -liberty`; OpenSTA times the mapped netlist the same way. The check fails on any OpenSTA warning or error, an unconstrained endpoint, a register without setup/hold check or timed path, any Yosys warning, or a register left unmapped.

| corner | verdict | period ps | register (data pin) | setup slack ps | hold slack ps |
| --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | PASS | 2000 | r0/D (DFFHQNx1_ASAP7_75t_R) | 829.68 | 1130.16 |
| tt_0p70v_25c | PASS | 2000 | r1/D (DFFHQNx1_ASAP7_75t_SL) | 1826.83 | 144.35 |
| tt_0p70v_25c | PASS | 2000 | r2/D (DFFLQNx1_ASAP7_75t_R) | 859.05 | 1105.35 |
| tt_0p70v_25c | PASS | 2000 | mapped _18_/D | 1898.30 | 74.02 |
| tt_0p70v_25c | PASS | 2000 | mapped _19_/D | 1917.33 | 65.00 |
| tt_0p70v_25c | PASS | 2000 | mapped _20_/D | 1884.78 | 55.40 |
| ss_0p63v_100c | PASS | 4030 | r0/D (DFFHQNx1_ASAP7_75t_R) | 1757.77 | 2208.57 |
| ss_0p63v_100c | PASS | 4030 | r1/D (DFFHQNx1_ASAP7_75t_L) | 3769.74 | 216.09 |
| ss_0p63v_100c | PASS | 4030 | r2/D (DFFHQNx1_ASAP7_75t_SL) | 3815.46 | 174.16 |
| ss_0p63v_100c | PASS | 4030 | r3/D (DFFLQNx1_ASAP7_75t_R) | 1807.96 | 2163.87 |
| ss_0p63v_100c | PASS | 4030 | mapped _18_/D | 3871.61 | 113.45 |
| ss_0p63v_100c | PASS | 4030 | mapped _19_/D | 3905.28 | 99.95 |
| ss_0p63v_100c | PASS | 4030 | mapped _20_/D | 3855.53 | 82.72 |
| ff_0p77v_0c | PASS | 990 | r0/D (DFFHQNx1_ASAP7_75t_SL) | 372.60 | 593.56 |
| ff_0p77v_0c | PASS | 990 | r1/D (DFFLQNx1_ASAP7_75t_R) | 384.19 | 581.32 |
| ff_0p77v_0c | PASS | 990 | mapped _18_/D | 933.92 | 39.05 |
| ff_0p77v_0c | PASS | 990 | mapped _19_/D | 944.36 | 35.86 |
| ff_0p77v_0c | PASS | 990 | mapped _20_/D | 921.60 | 30.07 |

Yosys mapping of `sta/small_rtl_seq.v` per corner:

- tt_0p70v_25c: 3 x DFFHQNx1_ASAP7_75t_R, 5 x INVx1_ASAP7_75t_R, 4 x NAND2xp33_ASAP7_75t_L, 1 x XOR2xp5_ASAP7_75t_L
- ss_0p63v_100c: 3 x DFFHQNx1_ASAP7_75t_R, 5 x INVx1_ASAP7_75t_R, 4 x NAND2xp33_ASAP7_75t_L, 1 x XOR2xp5_ASAP7_75t_L
- ff_0p77v_0c: 3 x DFFHQNx1_ASAP7_75t_SL, 5 x INVx1_ASAP7_75t_R, 4 x NAND2xp33_ASAP7_75t_L, 1 x XOR2xp5_ASAP7_75t_L

Problems:

none
