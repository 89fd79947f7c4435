# Liberty build notes (step convergence, index range, area)

Regenerate: `make lib`. Extrapolated: tt_0p30v_m55c, ss_0p30v_m55c lie below the kit's qualified -40 C; every figure at them extrapolates the models.

## Step convergence (full index grid, every arc, both edges)

Max step per point = max(expected output edge time, ramp x 0.1) / steps_per_edge, chgtol 1e-18 C (zapex.cells.characterise); expected edge time from a probe deck at the largest slew and load, scaled by load. Worst error per entry against the same decks at 320 steps per edge (gates step.*: delay and transition 0.5 %, energy 1 % of the arc's peak, pin charge 0.5 %; every default cell at 0.70 V and 0.30 V: `make steps`, reports/steps.md):

| cell | corner | steps_per_edge | delay % | transition % | energy % | pin charge % | worst at |
| --- | --- | --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | tt_0p30v_m55c | 80 vs 320 | 0.302 | 0.197 | 0.101 | 0.070 | INVx1_ASAP7_75t_R A_default cell_fall slew 2.42e+04 ps, load 46.08 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m55c | 80 vs 320 | 0.165 | 0.373 | 0.080 | 0.067 | NAND2xp33_ASAP7_75t_L A_B1 fall_transition slew 7460 ps, load 23.04 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_m40c | 80 vs 320 | 0.253 | 0.158 | 0.082 | 0.064 | INVx1_ASAP7_75t_R A_default cell_fall slew 1.54e+04 ps, load 46.08 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m40c | 80 vs 320 | 0.162 | 0.334 | 0.124 | 0.061 | NAND2xp33_ASAP7_75t_L A_B1 fall_transition slew 6230 ps, load 23.04 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_125c | 80 vs 320 | 0.104 | 0.179 | 0.082 | 0.059 | INVx1_ASAP7_75t_R A_default fall_transition slew 135 ps, load 0.72 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_125c | 80 vs 320 | 0.115 | 0.183 | 0.087 | 0.045 | NAND2xp33_ASAP7_75t_L B_A1 fall_transition slew 39.8 ps, load 0.36 fF |
| INVx1_ASAP7_75t_R | ss_0p30v_m55c | 80 vs 320 | 0.394 | 0.133 | 0.095 | 0.060 | INVx1_ASAP7_75t_R A_default cell_fall slew 1.55e+04 ps, load 46.08 fF |
| NAND2xp33_ASAP7_75t_L | ss_0p30v_m55c | 80 vs 320 | 0.198 | 0.275 | 0.151 | 0.074 | NAND2xp33_ASAP7_75t_L B_A1 fall_transition slew 9460 ps, load 23.04 fF |
| INVx1_ASAP7_75t_R | ff_0p30v_125c | 80 vs 320 | 0.097 | 0.142 | 0.092 | 0.056 | INVx1_ASAP7_75t_R A_default rise_transition slew 115 ps, load 0.72 fF |
| NAND2xp33_ASAP7_75t_L | ff_0p30v_125c | 80 vs 320 | 0.102 | 0.166 | 0.088 | 0.049 | NAND2xp33_ASAP7_75t_L B_A1 fall_transition slew 36.8 ps, load 0.36 fF |

## Output transitions outside the slew index

Index grids come from `zapex.liberty.grid.cell_grid` (rule in each library's header comment): shipped slews at 0.70 V; below it the slew index reaches the cell's slowest output transition (bound: <= 5 % outside).

| corner | cell | entries outside index / total | index grid |
| --- | --- | --- | --- |
| tt_0p30v_m55c | INVx1_ASAP7_75t_R | 0 / 270 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.232, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2324 fF at this corner). slews: 5-46400 ps, 15 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_m55c | NAND2xp33_ASAP7_75t_L | 0 / 384 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.232 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2324 fF at this corner). slews: 5-7460 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m55c | NOR3xp33_ASAP7_75t_SL | 0 / 480 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.232 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2324 fF at this corner). slews: 5-2130 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m55c | AOI22xp5_ASAP7_75t_R | 0 / 2880 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.232 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2324 fF at this corner). slews: 5-49200 ps, 15 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_m55c | OAI211xp5_ASAP7_75t_SL | 0 / 1280 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.232 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2324 fF at this corner). slews: 5-2120 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m55c | XOR2xp5_ASAP7_75t_L | 0 / 768 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.232 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2324 fF at this corner). slews: 5-5210 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m55c | BUFx4_ASAP7_75t_R | 15 / 330 (4.5 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.232, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2324 fF at this corner). slews: 5-46900 ps, 15 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_m40c | INVx1_ASAP7_75t_R | 0 / 252 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.233, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2328 fF at this corner). slews: 5-30000 ps, 14 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_m40c | NAND2xp33_ASAP7_75t_L | 0 / 384 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.233 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2328 fF at this corner). slews: 5-6230 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m40c | NOR3xp33_ASAP7_75t_SL | 0 / 480 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.233 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2328 fF at this corner). slews: 5-2050 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_m40c | AOI22xp5_ASAP7_75t_R | 0 / 2688 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.233 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2328 fF at this corner). slews: 5-31600 ps, 14 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_m40c | OAI211xp5_ASAP7_75t_SL | 0 / 1280 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.233 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2328 fF at this corner). slews: 5-2030 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_m40c | XOR2xp5_ASAP7_75t_L | 0 / 704 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.233 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2328 fF at this corner). slews: 5-4340 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m40c | BUFx4_ASAP7_75t_R | 0 / 308 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.233, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2328 fF at this corner). slews: 5-30400 ps, 14 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_125c | INVx1_ASAP7_75t_R | 0 / 176 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.242 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2416 fF at this corner). slews: 5-3650 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_125c | NAND2xp33_ASAP7_75t_L | 0 / 320 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.242 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2416 fF at this corner). slews: 5-2530 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | NOR3xp33_ASAP7_75t_SL | 0 / 480 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.242 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2416 fF at this corner). slews: 5-1710 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | AOI22xp5_ASAP7_75t_R | 0 / 2112 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.242 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2416 fF at this corner). slews: 5-3860 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | OAI211xp5_ASAP7_75t_SL | 0 / 1280 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.242 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2416 fF at this corner). slews: 5-1680 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | XOR2xp5_ASAP7_75t_L | 0 / 640 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.242 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2416 fF at this corner). slews: 5-1730 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | BUFx4_ASAP7_75t_R | 0 / 220 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.242, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2416 fF at this corner). slews: 5-3650 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ss_0p30v_m55c | INVx1_ASAP7_75t_R | 0 / 270 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.228, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.228 fF at this corner). slews: 5-59200 ps, 15 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| ss_0p30v_m55c | NAND2xp33_ASAP7_75t_L | 0 / 384 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.228 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.228 fF at this corner). slews: 5-9460 ps, 12 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| ss_0p30v_m55c | NOR3xp33_ASAP7_75t_SL | 0 / 528 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.228 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.228 fF at this corner). slews: 5-2700 ps, 11 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ss_0p30v_m55c | AOI22xp5_ASAP7_75t_R | 16 / 2880 (0.6 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.228 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.228 fF at this corner). slews: 5-62200 ps, 15 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| ss_0p30v_m55c | OAI211xp5_ASAP7_75t_SL | 0 / 1408 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.228 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.228 fF at this corner). slews: 5-2680 ps, 11 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ss_0p30v_m55c | XOR2xp5_ASAP7_75t_L | 0 / 768 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.228 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.228 fF at this corner). slews: 5-6590 ps, 12 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ss_0p30v_m55c | BUFx4_ASAP7_75t_R | 0 / 330 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.228, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.228 fF at this corner). slews: 5-60100 ps, 15 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| ff_0p30v_125c | INVx1_ASAP7_75t_R | 0 / 176 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.248 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2476 fF at this corner). slews: 5-2660 ps, 11 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ff_0p30v_125c | NAND2xp33_ASAP7_75t_L | 0 / 320 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.248 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2476 fF at this corner). slews: 5-1990 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | NOR3xp33_ASAP7_75t_SL | 0 / 480 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.248 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2476 fF at this corner). slews: 5-1350 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | AOI22xp5_ASAP7_75t_R | 0 / 2112 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.248 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2476 fF at this corner). slews: 5-2820 ps, 11 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | OAI211xp5_ASAP7_75t_SL | 0 / 1280 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.248 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2476 fF at this corner). slews: 5-1330 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | XOR2xp5_ASAP7_75t_L | 0 / 640 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.248 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2476 fF at this corner). slews: 5-1370 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | BUFx4_ASAP7_75t_R | 0 / 220 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.248, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2476 fF at this corner). slews: 5-2660 ps, 11 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |

## Area

From the kit LEF (`SIZE w BY h`): /opt/orfs/flow/platforms/asap7/lef.

| cell | area um^2 |
| --- | --- |
| INVx1_ASAP7_75t_R | 0.04374 |
| NAND2xp33_ASAP7_75t_L | 0.05832 |
| NOR3xp33_ASAP7_75t_SL | 0.0729 |
| AOI22xp5_ASAP7_75t_R | 0.08748 |
| OAI211xp5_ASAP7_75t_SL | 0.08748 |
| XOR2xp5_ASAP7_75t_L | 0.13122 |
| BUFx4_ASAP7_75t_R | 0.10206 |

## Wall time per cell (this run; cache hits count as ~0 s — see reports/bench.md for cold timings)

| cell | corner | s |
| --- | --- | --- |
| INVx1_ASAP7_75t_R | tt_0p30v_m55c | 0.4 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m55c | 0.3 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m55c | 0.3 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | 2.2 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | 21.2 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m55c | 16.1 |
| BUFx4_ASAP7_75t_R | tt_0p30v_m55c | 8.2 |
| INVx1_ASAP7_75t_R | tt_0p30v_m40c | 1.8 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m40c | 3.8 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m40c | 7.2 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | 128.3 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | 20.7 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m40c | 13.8 |
| BUFx4_ASAP7_75t_R | tt_0p30v_m40c | 6.2 |
| INVx1_ASAP7_75t_R | tt_0p30v_125c | 1.1 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_125c | 2.6 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_125c | 5.1 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | 24.3 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | 18.0 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_125c | 11.5 |
| BUFx4_ASAP7_75t_R | tt_0p30v_125c | 4.5 |
| INVx1_ASAP7_75t_R | ss_0p30v_m55c | 1.5 |
| NAND2xp33_ASAP7_75t_L | ss_0p30v_m55c | 2.8 |
| NOR3xp33_ASAP7_75t_SL | ss_0p30v_m55c | 5.5 |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | 116.0 |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | 17.4 |
| XOR2xp5_ASAP7_75t_L | ss_0p30v_m55c | 12.9 |
| BUFx4_ASAP7_75t_R | ss_0p30v_m55c | 6.7 |
| INVx1_ASAP7_75t_R | ff_0p30v_125c | 1.2 |
| NAND2xp33_ASAP7_75t_L | ff_0p30v_125c | 2.6 |
| NOR3xp33_ASAP7_75t_SL | ff_0p30v_125c | 5.0 |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | 23.2 |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | 17.1 |
| XOR2xp5_ASAP7_75t_L | ff_0p30v_125c | 13.2 |
| BUFx4_ASAP7_75t_R | ff_0p30v_125c | 5.6 |
