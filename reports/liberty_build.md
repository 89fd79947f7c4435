# Liberty build notes (step convergence, index range, area)

Regenerate: `make lib`.

## Step convergence (full index grid, every arc, both edges)

Max step per point = max(expected output edge time, ramp x 0.1) / steps_per_edge, chgtol 1e-18 C (zapex.cells.characterise); expected edge time from a probe deck at the largest slew and load, scaled by load. Worst error per entry against the same decks at 320 steps per edge (gates step.*: delay and transition 0.5 %, energy 1 % of the arc's peak, pin charge 0.5 %; every default cell at 0.70 V and 0.30 V: `make steps`, reports/steps.md):

| cell | corner | steps_per_edge | delay % | transition % | energy % | pin charge % | worst at |
| --- | --- | --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 80 vs 320 | 0.028 | 0.106 | 0.259 | 0.015 | INVx1_ASAP7_75t_R A_default supply charge (input rise) slew 320 ps, load 23.04 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | 80 vs 320 | 0.062 | 0.089 | 0.140 | 0.041 | NAND2xp33_ASAP7_75t_L B_A1 supply charge (input rise) slew 320 ps, load 23.04 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 80 vs 320 | 0.147 | 0.190 | 0.087 | 0.054 | INVx1_ASAP7_75t_R A_default rise_transition slew 588 ps, load 0.72 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 80 vs 320 | 0.153 | 0.217 | 0.133 | 0.065 | NAND2xp33_ASAP7_75t_L A_B1 fall_transition slew 507 ps, load 2.88 fF |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 80 vs 320 | 0.024 | 0.135 | 0.332 | 0.043 | INVx1_ASAP7_75t_R A_default supply charge (input rise) slew 320 ps, load 23.04 fF |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | 80 vs 320 | 0.055 | 0.106 | 0.191 | 0.032 | NAND2xp33_ASAP7_75t_L B_A1 supply charge (input rise) slew 320 ps, load 11.52 fF |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 80 vs 320 | 0.039 | 0.100 | 0.161 | 0.018 | INVx1_ASAP7_75t_R A_default supply charge (input rise) slew 320 ps, load 46.08 fF |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | 80 vs 320 | 0.083 | 0.096 | 0.134 | 0.035 | NAND2xp33_ASAP7_75t_L B_A1 supply charge (input rise) slew 320 ps, load 23.04 fF |

## Output transitions outside the slew index

Index grids come from `zapex.liberty.grid.cell_grid` (rule in each library's header comment): shipped slews at 0.70 V; below it the slew index reaches the cell's slowest output transition (bound: <= 5 % outside).

| corner | cell | entries outside index / total | index grid |
| --- | --- | --- | --- |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 17 / 112 (15.2 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 28 / 224 (12.5 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 21 / 336 (6.2 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 62 / 1344 (4.6 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 29 / 896 (3.2 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 28 / 448 (6.2 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 14 / 140 (10.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.273, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p30v_25c | INVx1_ASAP7_75t_R | 0 / 216 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.235, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2354 fF at this corner). slews: 5-8970 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_25c | NAND2xp33_ASAP7_75t_L | 0 / 352 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.235 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2354 fF at this corner). slews: 5-3670 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_25c | NOR3xp33_ASAP7_75t_SL | 0 / 480 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.235 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2354 fF at this corner). slews: 5-1810 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | AOI22xp5_ASAP7_75t_R | 0 / 2304 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.235 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2354 fF at this corner). slews: 5-9490 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | OAI211xp5_ASAP7_75t_SL | 0 / 1280 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.235 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2354 fF at this corner). slews: 5-1790 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | XOR2xp5_ASAP7_75t_L | 0 / 640 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.235 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2354 fF at this corner). slews: 5-2540 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | BUFx4_ASAP7_75t_R | 0 / 264 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.235, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2354 fF at this corner). slews: 5-9110 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| ss_0p63v_100c | INVx1_ASAP7_75t_R | 21 / 112 (18.8 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.259 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2589 fF at this corner). slews: shipped. |
| ss_0p63v_100c | NAND2xp33_ASAP7_75t_L | 42 / 224 (18.8 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.259 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2589 fF at this corner). slews: shipped. |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | 42 / 336 (12.5 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.259 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2589 fF at this corner). slews: shipped. |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | 224 / 1344 (16.7 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.259 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2589 fF at this corner). slews: shipped. |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | 126 / 896 (14.1 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.259 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2589 fF at this corner). slews: shipped. |
| ss_0p63v_100c | XOR2xp5_ASAP7_75t_L | 42 / 448 (9.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.259 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2589 fF at this corner). slews: shipped. |
| ss_0p63v_100c | BUFx4_ASAP7_75t_R | 21 / 140 (15.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.259, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2589 fF at this corner). slews: shipped. |
| ff_0p77v_0c | INVx1_ASAP7_75t_R | 4 / 112 (3.6 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.294 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2936 fF at this corner). slews: shipped. |
| ff_0p77v_0c | NAND2xp33_ASAP7_75t_L | 14 / 224 (6.2 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.294 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2936 fF at this corner). slews: shipped. |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | 5 / 336 (1.5 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.294 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2936 fF at this corner). slews: shipped. |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | 0 / 1344 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.294 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2936 fF at this corner). slews: shipped. |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | 4 / 896 (0.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.294 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2936 fF at this corner). slews: shipped. |
| ff_0p77v_0c | XOR2xp5_ASAP7_75t_L | 0 / 448 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.294 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2936 fF at this corner). slews: shipped. |
| ff_0p77v_0c | BUFx4_ASAP7_75t_R | 0 / 140 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.294, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2936 fF at this corner). slews: shipped. |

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
| DFFHQNx1_ASAP7_75t_R | 0.2916 |
| DFFHQNx1_ASAP7_75t_L | 0.2916 |
| DFFHQNx1_ASAP7_75t_SL | 0.2916 |
| DFFLQNx1_ASAP7_75t_R | 0.2916 |

## Wall time per cell (this run; cache hits count as ~0 s — see reports/bench.md for cold timings)

| cell | corner | s |
| --- | --- | --- |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 0.9 |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | 1.4 |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | 3.0 |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | 15.3 |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | 10.7 |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | 6.9 |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 2.7 |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 1.0 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 2.1 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | 4.1 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 21.9 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 13.3 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 9.0 |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 4.3 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 0.6 |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | 1.3 |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | 2.7 |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | 12.4 |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | 9.1 |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | 6.5 |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | 2.5 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 0.7 |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | 1.5 |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | 3.1 |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | 15.1 |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | 10.3 |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | 7.6 |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | 2.8 |
