# Liberty build notes (step convergence, index range, area)

Regenerate: `make lib`. Extrapolated: tt_0p30v_m55c, ss_0p30v_m55c lie below the kit's qualified -40 C; every figure at them extrapolates the models.

## Step convergence (full index grid, every arc, both edges)

Max step per point = max(expected output edge time, ramp x 0.1) / steps_per_edge, chgtol 1e-18 C (zapex.cells.characterise); expected edge time from a probe deck at the largest slew and load, scaled by load. Worst error per entry against the same decks at 320 steps per edge (gates step.*: delay and transition 0.5 %, energy 1 % of the arc's peak, pin charge 0.5 %; every default cell at 0.70 V and 0.30 V: `make steps`, reports/steps.md):

| cell | corner | steps_per_edge | delay % | transition % | energy % | pin charge % | worst at |
| --- | --- | --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | tt_0p30v_m55c | 80 vs 320 | 0.388 | 0.296 | 0.085 | 0.113 | INVx1_ASAP7_75t_R A_default cell_fall slew 2.41e+04 ps, load 46.08 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m55c | 80 vs 320 | 0.211 | 0.362 | 0.104 | 0.094 | NAND2xp33_ASAP7_75t_L A_B1 fall_transition slew 7410 ps, load 23.04 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_m40c | 80 vs 320 | 0.346 | 0.329 | 0.127 | 0.127 | INVx1_ASAP7_75t_R A_default cell_fall slew 1.53e+04 ps, load 46.08 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m40c | 80 vs 320 | 0.207 | 0.352 | 0.098 | 0.089 | NAND2xp33_ASAP7_75t_L B_A1 fall_transition slew 243 ps, load 0.72 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_125c | 80 vs 320 | 0.196 | 0.370 | 0.073 | 0.075 | INVx1_ASAP7_75t_R A_default rise_transition slew 36.1 ps, load 0.0777 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_125c | 80 vs 320 | 0.137 | 0.343 | 0.078 | 0.072 | NAND2xp33_ASAP7_75t_L B_A1 fall_transition slew 39.8 ps, load 0.36 fF |
| INVx1_ASAP7_75t_R | ss_0p30v_m55c | 80 vs 320 | 0.436 | 0.433 | 0.108 | 0.109 | INVx1_ASAP7_75t_R A_default cell_fall slew 1.55e+04 ps, load 46.08 fF |
| NAND2xp33_ASAP7_75t_L | ss_0p30v_m55c | 80 vs 320 | 0.258 | 0.357 | 0.218 | 0.098 | NAND2xp33_ASAP7_75t_L B_A1 fall_transition slew 305 ps, load 0.36 fF |
| INVx1_ASAP7_75t_R | ff_0p30v_125c | 80 vs 320 | 0.107 | 0.303 | 0.072 | 0.076 | INVx1_ASAP7_75t_R A_default fall_transition slew 32.8 ps, load 0.0838 fF |
| NAND2xp33_ASAP7_75t_L | ff_0p30v_125c | 80 vs 320 | 0.115 | 0.311 | 0.078 | 0.062 | NAND2xp33_ASAP7_75t_L B_A1 fall_transition slew 36.7 ps, load 0.36 fF |

## Output transitions outside the slew index

Index grids come from `zapex.liberty.grid.cell_grid` (rule in each library's header comment): shipped slews at 0.70 V; below it the slew index reaches the cell's slowest output transition (bound: <= 5 % outside).

| corner | cell | entries outside index / total | index grid |
| --- | --- | --- | --- |
| tt_0p30v_m55c | INVx1_ASAP7_75t_R | 0 / 300 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0685, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06845 fF at this corner). slews: 5-46200 ps, 15 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_m55c | NAND2xp33_ASAP7_75t_L | 0 / 432 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0685, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06845 fF at this corner). slews: 5-7410 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m55c | NOR3xp33_ASAP7_75t_SL | 2 / 540 (0.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0685, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06845 fF at this corner). slews: 5-2120 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_m55c | AOI22xp5_ASAP7_75t_R | 0 / 3240 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0685, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06845 fF at this corner). slews: 5-48800 ps, 15 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m55c | OAI211xp5_ASAP7_75t_SL | 0 / 1440 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0685, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06845 fF at this corner). slews: 5-2090 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m55c | XOR2xp5_ASAP7_75t_L | 0 / 864 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0685, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06845 fF at this corner). slews: 5-5140 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m55c | BUFx4_ASAP7_75t_R | 0 / 360 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0685, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06845 fF at this corner). slews: 5-46500 ps, 15 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_m40c | INVx1_ASAP7_75t_R | 0 / 280 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0688, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06882 fF at this corner). slews: 5-29900 ps, 14 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_m40c | NAND2xp33_ASAP7_75t_L | 0 / 432 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0688, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06882 fF at this corner). slews: 5-6190 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m40c | NOR3xp33_ASAP7_75t_SL | 2 / 540 (0.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0688, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06882 fF at this corner). slews: 5-2030 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_m40c | AOI22xp5_ASAP7_75t_R | 0 / 3024 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0688, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06882 fF at this corner). slews: 5-31400 ps, 14 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m40c | OAI211xp5_ASAP7_75t_SL | 0 / 1440 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0688, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06882 fF at this corner). slews: 5-2010 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_m40c | XOR2xp5_ASAP7_75t_L | 0 / 792 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0688, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06882 fF at this corner). slews: 5-4280 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m40c | BUFx4_ASAP7_75t_R | 0 / 336 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0688, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06882 fF at this corner). slews: 5-30100 ps, 14 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_125c | INVx1_ASAP7_75t_R | 0 / 220 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0777, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0777 fF at this corner). slews: 5-3640 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | NAND2xp33_ASAP7_75t_L | 0 / 360 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0777, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0777 fF at this corner). slews: 5-2520 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | NOR3xp33_ASAP7_75t_SL | 2 / 540 (0.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0777, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0777 fF at this corner). slews: 5-1690 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | AOI22xp5_ASAP7_75t_R | 0 / 2376 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0777, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0777 fF at this corner). slews: 5-3830 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | OAI211xp5_ASAP7_75t_SL | 0 / 1440 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0777, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0777 fF at this corner). slews: 5-1660 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | XOR2xp5_ASAP7_75t_L | 0 / 720 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0777, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0777 fF at this corner). slews: 5-1710 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | BUFx4_ASAP7_75t_R | 0 / 264 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0777, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0777 fF at this corner). slews: 5-3610 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ss_0p30v_m55c | INVx1_ASAP7_75t_R | 0 / 300 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.064, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06399 fF at this corner). slews: 5-59000 ps, 15 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| ss_0p30v_m55c | NAND2xp33_ASAP7_75t_L | 0 / 432 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.064, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06399 fF at this corner). slews: 5-9400 ps, 12 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| ss_0p30v_m55c | NOR3xp33_ASAP7_75t_SL | 0 / 594 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.064, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06399 fF at this corner). slews: 5-2670 ps, 11 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ss_0p30v_m55c | AOI22xp5_ASAP7_75t_R | 0 / 3240 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.064, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06399 fF at this corner). slews: 5-61700 ps, 15 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ss_0p30v_m55c | OAI211xp5_ASAP7_75t_SL | 0 / 1584 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.064, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06399 fF at this corner). slews: 5-2650 ps, 11 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ss_0p30v_m55c | XOR2xp5_ASAP7_75t_L | 0 / 864 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.064, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06399 fF at this corner). slews: 5-6500 ps, 12 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ss_0p30v_m55c | BUFx4_ASAP7_75t_R | 15 / 360 (4.2 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.064, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06399 fF at this corner). slews: 5-59400 ps, 15 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| ff_0p30v_125c | INVx1_ASAP7_75t_R | 0 / 220 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0838, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.08377 fF at this corner). slews: 5-2650 ps, 11 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ff_0p30v_125c | NAND2xp33_ASAP7_75t_L | 0 / 360 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0838, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.08377 fF at this corner). slews: 5-1980 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | NOR3xp33_ASAP7_75t_SL | 3 / 540 (0.6 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0838, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.08377 fF at this corner). slews: 5-1330 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | AOI22xp5_ASAP7_75t_R | 0 / 2376 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0838, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.08377 fF at this corner). slews: 5-2790 ps, 11 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | OAI211xp5_ASAP7_75t_SL | 0 / 1440 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0838, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.08377 fF at this corner). slews: 5-1310 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | XOR2xp5_ASAP7_75t_L | 0 / 720 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0838, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.08377 fF at this corner). slews: 5-1350 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | BUFx4_ASAP7_75t_R | 0 / 264 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0838, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.08377 fF at this corner). slews: 5-2630 ps, 11 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |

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
| INVx1_ASAP7_75t_R | tt_0p30v_m55c | 0.5 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m55c | 0.4 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m55c | 0.4 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | 3.0 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | 1.0 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m55c | 0.5 |
| BUFx4_ASAP7_75t_R | tt_0p30v_m55c | 0.2 |
| INVx1_ASAP7_75t_R | tt_0p30v_m40c | 0.2 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m40c | 0.3 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m40c | 0.4 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | 2.5 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | 1.2 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m40c | 0.6 |
| BUFx4_ASAP7_75t_R | tt_0p30v_m40c | 0.3 |
| INVx1_ASAP7_75t_R | tt_0p30v_125c | 0.2 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_125c | 0.3 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_125c | 0.5 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | 1.6 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | 1.1 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_125c | 0.6 |
| BUFx4_ASAP7_75t_R | tt_0p30v_125c | 0.2 |
| INVx1_ASAP7_75t_R | ss_0p30v_m55c | 0.2 |
| NAND2xp33_ASAP7_75t_L | ss_0p30v_m55c | 0.3 |
| NOR3xp33_ASAP7_75t_SL | ss_0p30v_m55c | 0.4 |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | 3.0 |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | 1.1 |
| XOR2xp5_ASAP7_75t_L | ss_0p30v_m55c | 0.6 |
| BUFx4_ASAP7_75t_R | ss_0p30v_m55c | 0.3 |
| INVx1_ASAP7_75t_R | ff_0p30v_125c | 0.2 |
| NAND2xp33_ASAP7_75t_L | ff_0p30v_125c | 0.3 |
| NOR3xp33_ASAP7_75t_SL | ff_0p30v_125c | 0.4 |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | 1.6 |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | 1.1 |
| XOR2xp5_ASAP7_75t_L | ff_0p30v_125c | 0.6 |
| BUFx4_ASAP7_75t_R | ff_0p30v_125c | 0.2 |
