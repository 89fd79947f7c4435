# Liberty build notes (step convergence, index range, area)

Regenerate: `make lib`.

## Step convergence (full index grid, every arc, both edges)

Max step per point = max(expected output edge time, ramp x 0.025) / steps_per_edge, chgtol 1e-18 C (zapex.cells.characterise); expected edge time from a probe deck at the largest slew and load, scaled by load. Worst error per entry against the same decks at 320 steps per edge (gates step.*: delay and transition 0.5 %, energy 1 % of the arc's peak, pin charge 0.5 %; every default cell at 0.70 V and 0.30 V: `make steps`, reports/steps.md):

| cell | corner | steps_per_edge | delay % | transition % | energy % | pin charge % | worst at |
| --- | --- | --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 80 vs 320 | 0.046 | 0.205 | 0.166 | 0.055 | INVx1_ASAP7_75t_R A_default fall_transition slew 5 ps, load 0.72 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | 80 vs 320 | 0.082 | 0.122 | 0.121 | 0.058 | NAND2xp33_ASAP7_75t_L A_B1 fall_transition slew 20 ps, load 0.36 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 80 vs 320 | 0.175 | 0.311 | 0.084 | 0.108 | INVx1_ASAP7_75t_R A_default rise_transition slew 150 ps, load 0.0714 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 80 vs 320 | 0.171 | 0.378 | 0.115 | 0.074 | NAND2xp33_ASAP7_75t_L B_A1 fall_transition slew 69.9 ps, load 0.36 fF |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 80 vs 320 | 0.038 | 0.183 | 0.210 | 0.029 | INVx1_ASAP7_75t_R A_default supply charge (input rise) slew 320 ps, load 23.04 fF |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | 80 vs 320 | 0.079 | 0.148 | 0.150 | 0.075 | NAND2xp33_ASAP7_75t_L B_A1 supply charge (input rise) slew 320 ps, load 11.52 fF |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 80 vs 320 | 0.061 | 0.140 | 0.135 | 0.064 | INVx1_ASAP7_75t_R A_default fall_transition slew 5 ps, load 0.72 fF |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | 80 vs 320 | 0.083 | 0.120 | 0.116 | 0.052 | NAND2xp33_ASAP7_75t_L A_B1 fall_transition slew 20 ps, load 0.36 fF |

## Output transitions outside the slew index

Index grids come from `zapex.liberty.grid.cell_grid` (rule in each library's header comment): shipped slews at 0.70 V; below it the slew index reaches the cell's slowest output transition (bound: <= 5 % outside).

| corner | cell | entries outside index / total | index grid |
| --- | --- | --- | --- |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 21 / 140 (15.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.109, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1086 fF at this corner). slews: shipped. |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 34 / 252 (13.5 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.109, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1086 fF at this corner). slews: shipped. |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 30 / 378 (7.9 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.109, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1086 fF at this corner). slews: shipped. |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 76 / 1512 (5.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.109, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1086 fF at this corner). slews: shipped. |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 24 / 1008 (2.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.109, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1086 fF at this corner). slews: shipped. |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 62 / 504 (12.3 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.109, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1086 fF at this corner). slews: shipped. |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 29 / 168 (17.3 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.109, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1086 fF at this corner). slews: shipped. |
| tt_0p30v_25c | INVx1_ASAP7_75t_R | 0 / 240 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0714, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07142 fF at this corner). slews: 5-8930 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_25c | NAND2xp33_ASAP7_75t_L | 0 / 396 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0714, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07142 fF at this corner). slews: 5-3650 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | NOR3xp33_ASAP7_75t_SL | 2 / 540 (0.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0714, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07142 fF at this corner). slews: 5-1790 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | AOI22xp5_ASAP7_75t_R | 0 / 2592 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0714, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07142 fF at this corner). slews: 5-9400 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_25c | OAI211xp5_ASAP7_75t_SL | 0 / 1440 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0714, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07142 fF at this corner). slews: 5-1770 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | XOR2xp5_ASAP7_75t_L | 0 / 720 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0714, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07142 fF at this corner). slews: 5-2500 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | BUFx4_ASAP7_75t_R | 0 / 288 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0714, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07142 fF at this corner). slews: 5-9010 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ss_0p63v_100c | INVx1_ASAP7_75t_R | 30 / 140 (21.4 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0949, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09493 fF at this corner). slews: shipped. |
| ss_0p63v_100c | NAND2xp33_ASAP7_75t_L | 45 / 252 (17.9 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0949, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09493 fF at this corner). slews: shipped. |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | 48 / 378 (12.7 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0949, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09493 fF at this corner). slews: shipped. |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | 228 / 1512 (15.1 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0949, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09493 fF at this corner). slews: shipped. |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | 126 / 1008 (12.5 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0949, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09493 fF at this corner). slews: shipped. |
| ss_0p63v_100c | XOR2xp5_ASAP7_75t_L | 56 / 504 (11.1 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0949, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09493 fF at this corner). slews: shipped. |
| ss_0p63v_100c | BUFx4_ASAP7_75t_R | 21 / 168 (12.5 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0949, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09493 fF at this corner). slews: shipped. |
| ff_0p77v_0c | INVx1_ASAP7_75t_R | 11 / 126 (8.7 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.13, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1296 fF at this corner). slews: shipped. |
| ff_0p77v_0c | NAND2xp33_ASAP7_75t_L | 21 / 224 (9.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.13 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1296 fF at this corner). slews: shipped. |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | 11 / 336 (3.3 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.13 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1296 fF at this corner). slews: shipped. |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | 20 / 1344 (1.5 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.13 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1296 fF at this corner). slews: shipped. |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | 7 / 896 (0.8 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.13 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1296 fF at this corner). slews: shipped. |
| ff_0p77v_0c | XOR2xp5_ASAP7_75t_L | 41 / 448 (9.2 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.13 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1296 fF at this corner). slews: shipped. |
| ff_0p77v_0c | BUFx4_ASAP7_75t_R | 30 / 154 (19.5 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.13, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1296 fF at this corner). slews: shipped. |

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
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 0.2 |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | 0.1 |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | 0.6 |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | 0.3 |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | 0.2 |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 0.1 |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 0.1 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 0.3 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | 0.3 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 1.2 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 0.8 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 0.4 |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 0.2 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 0.1 |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | 0.2 |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | 0.8 |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | 0.5 |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | 0.3 |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | 0.1 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 0.1 |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | 0.2 |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | 0.7 |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | 0.4 |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | 0.3 |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | 0.1 |
