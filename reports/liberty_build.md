# Liberty build notes (step convergence, index range, area)

Regenerate: `make lib`.

## Step convergence (full index grid, every arc, both edges)

Max step per point = max(expected output edge time, ramp/10) / steps_per_edge; expected edge time from a probe deck at the largest slew and load, scaled by load. Entry-wise max relative change when the step is 4x finer:

| cell | corner | steps_per_edge | max change % | where |
| --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 320 vs 1280 | 0.153 | A_default cell_fall slew 5 ps, load 23.04 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | 320 vs 1280 | 0.142 | B_A1 cell_fall slew 5 ps, load 11.52 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 320 vs 1280 | 0.549 | A_default cell_rise slew 5 ps, load 0.72 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 320 vs 1280 | 0.390 | A_B1 cell_fall slew 5 ps, load 1.44 fF |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 320 vs 1280 | 0.209 | A_default cell_fall slew 5 ps, load 23.04 fF |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | 320 vs 1280 | 0.185 | A_B1 cell_fall slew 5 ps, load 11.52 fF |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 320 vs 1280 | 0.175 | A_default cell_fall slew 5 ps, load 46.08 fF |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | 320 vs 1280 | 0.134 | B_A1 cell_fall slew 5 ps, load 23.04 fF |

## Output transitions outside the slew index

Index grids come from `zapex.liberty.grid.cell_grid` (rule in each library's header comment): shipped slews at 0.70 V; below it the slew index reaches the cell's slowest output transition (bound: <= 5 % outside).

| corner | cell | entries outside index / total | index grid |
| --- | --- | --- | --- |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 21 / 140 (15.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.108, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1083 fF at this corner). slews: shipped. |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 35 / 252 (13.9 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.108, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1083 fF at this corner). slews: shipped. |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 30 / 378 (7.9 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.108, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1083 fF at this corner). slews: shipped. |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 77 / 1512 (5.1 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.108, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1083 fF at this corner). slews: shipped. |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 24 / 1008 (2.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.108, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1083 fF at this corner). slews: shipped. |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 62 / 504 (12.3 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.108, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1083 fF at this corner). slews: shipped. |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 29 / 168 (17.3 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.108, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.1083 fF at this corner). slews: shipped. |
| tt_0p30v_25c | INVx1_ASAP7_75t_R | 0 / 240 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.069, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-8930 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_25c | NAND2xp33_ASAP7_75t_L | 0 / 396 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.069, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-3670 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | NOR3xp33_ASAP7_75t_SL | 2 / 540 (0.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.069, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-1810 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | AOI22xp5_ASAP7_75t_R | 0 / 2592 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.069, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-9410 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | OAI211xp5_ASAP7_75t_SL | 0 / 1440 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.069, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-1790 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | XOR2xp5_ASAP7_75t_L | 0 / 720 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.069, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-2540 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | BUFx4_ASAP7_75t_R | 0 / 288 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.069, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-9010 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ss_0p63v_100c | INVx1_ASAP7_75t_R | 30 / 140 (21.4 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0927, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09274 fF at this corner). slews: shipped. |
| ss_0p63v_100c | NAND2xp33_ASAP7_75t_L | 45 / 252 (17.9 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0927, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09274 fF at this corner). slews: shipped. |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | 48 / 378 (12.7 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0927, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09274 fF at this corner). slews: shipped. |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | 228 / 1512 (15.1 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0927, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09274 fF at this corner). slews: shipped. |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | 126 / 1008 (12.5 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0927, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09274 fF at this corner). slews: shipped. |
| ss_0p63v_100c | XOR2xp5_ASAP7_75t_L | 56 / 504 (11.1 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0927, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09274 fF at this corner). slews: shipped. |
| ss_0p63v_100c | BUFx4_ASAP7_75t_R | 21 / 168 (12.5 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0927, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.09274 fF at this corner). slews: shipped. |
| ff_0p77v_0c | INVx1_ASAP7_75t_R | 11 / 126 (8.7 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.13, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.13 fF at this corner). slews: shipped. |
| ff_0p77v_0c | NAND2xp33_ASAP7_75t_L | 21 / 224 (9.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.13 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.13 fF at this corner). slews: shipped. |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | 11 / 336 (3.3 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.13 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.13 fF at this corner). slews: shipped. |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | 20 / 1344 (1.5 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.13 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.13 fF at this corner). slews: shipped. |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | 7 / 896 (0.8 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.13 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.13 fF at this corner). slews: shipped. |
| ff_0p77v_0c | XOR2xp5_ASAP7_75t_L | 41 / 448 (9.2 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.13 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.13 fF at this corner). slews: shipped. |
| ff_0p77v_0c | BUFx4_ASAP7_75t_R | 30 / 154 (19.5 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.13, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.13 fF at this corner). slews: shipped. |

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
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 0.1 |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | 0.1 |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | 0.3 |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | 0.2 |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | 0.1 |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 0.1 |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 0.1 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | 0.2 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 0.7 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 0.4 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 0.2 |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 0.1 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 0.0 |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | 0.1 |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | 0.3 |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | 0.2 |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | 0.1 |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | 0.0 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 0.1 |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | 0.1 |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | 0.3 |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | 0.2 |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | 0.1 |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | 0.0 |
