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
| tt_0p30v_25c | INVx1_ASAP7_75t_R | 0 / 240 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.069, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-8930 ps, 12 points, ratio <= 2 (below the nominal 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_25c | NAND2xp33_ASAP7_75t_L | 0 / 396 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.069, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-3670 ps, 11 points, ratio <= 2 (below the nominal 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | NOR3xp33_ASAP7_75t_SL | 2 / 540 (0.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.069, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-1810 ps, 10 points, ratio <= 2 (below the nominal 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | AOI22xp5_ASAP7_75t_R | 0 / 2592 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.069, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-9410 ps, 12 points, ratio <= 2 (below the nominal 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | OAI211xp5_ASAP7_75t_SL | 0 / 1440 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.069, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-1790 ps, 10 points, ratio <= 2 (below the nominal 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | XOR2xp5_ASAP7_75t_L | 0 / 720 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.069, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-2540 ps, 10 points, ratio <= 2 (below the nominal 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_25c | BUFx4_ASAP7_75t_R | 0 / 288 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.069, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06905 fF at this corner). slews: 5-9010 ps, 12 points, ratio <= 2 (below the nominal 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |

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
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | 22.5 |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | 113.4 |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | 75.4 |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | 49.2 |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 8.5 |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 4.5 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 11.1 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | 23.7 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 124.1 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 91.0 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 53.4 |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 11.2 |
