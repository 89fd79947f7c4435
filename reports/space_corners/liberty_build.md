# Liberty build notes (step convergence, index range, area)

Regenerate: `make lib`.

## Step convergence (full index grid, every arc, both edges)

Max step per point = max(expected output edge time, ramp/10) / steps_per_edge; expected edge time from a probe deck at the largest slew and load, scaled by load. Entry-wise max relative change when the step is 4x finer:

| cell | corner | steps_per_edge | max change % | where |
| --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | tt_0p30v_m55c | 320 vs 1280 | 1.020 | A_default cell_fall slew 18.4 ps, load 0.72 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m55c | 320 vs 1280 | 0.683 | A_B1 cell_fall slew 5 ps, load 0.36 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_m40c | 320 vs 1280 | 0.538 | A_default cell_fall slew 142 ps, load 11.52 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m40c | 320 vs 1280 | 0.712 | A_B1 cell_fall slew 5 ps, load 0.72 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_125c | 320 vs 1280 | 0.299 | A_default cell_rise slew 5 ps, load 2.88 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_125c | 320 vs 1280 | 0.270 | A_B1 cell_fall slew 9.99 ps, load 5.76 fF |
| INVx1_ASAP7_75t_R | ss_0p30v_m55c | 320 vs 1280 | 0.445 | A_default cell_fall slew 543 ps, load 23.04 fF |
| NAND2xp33_ASAP7_75t_L | ss_0p30v_m55c | 320 vs 1280 | 0.727 | A_B1 cell_fall slew 5 ps, load 0.36 fF |
| INVx1_ASAP7_75t_R | ff_0p30v_125c | 320 vs 1280 | 0.257 | A_default cell_fall slew 5 ps, load 11.52 fF |
| NAND2xp33_ASAP7_75t_L | ff_0p30v_125c | 320 vs 1280 | 0.228 | A_B1 cell_fall slew 19 ps, load 11.52 fF |

## Output transitions outside the slew index

Index grids come from `zapex.liberty.grid.cell_grid` (rule in each library's header comment): shipped slews at 0.70 V; below it the slew index reaches the cell's slowest output transition (bound: <= 5 % outside).

| corner | cell | entries outside index / total | index grid |
| --- | --- | --- | --- |
| tt_0p30v_m55c | INVx1_ASAP7_75t_R | 0 / 300 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0676, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06761 fF at this corner). slews: 5-46200 ps, 15 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_m55c | NAND2xp33_ASAP7_75t_L | 0 / 432 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0676, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06761 fF at this corner). slews: 5-7410 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m55c | NOR3xp33_ASAP7_75t_SL | 2 / 540 (0.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0676, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06761 fF at this corner). slews: 5-2150 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_m55c | AOI22xp5_ASAP7_75t_R | 0 / 3240 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0676, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06761 fF at this corner). slews: 5-48800 ps, 15 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m55c | OAI211xp5_ASAP7_75t_SL | 0 / 1440 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0676, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06761 fF at this corner). slews: 5-2130 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_m55c | XOR2xp5_ASAP7_75t_L | 0 / 864 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0676, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06761 fF at this corner). slews: 5-5150 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m55c | BUFx4_ASAP7_75t_R | 0 / 360 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0676, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06761 fF at this corner). slews: 5-46500 ps, 15 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_m40c | INVx1_ASAP7_75t_R | 0 / 280 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0678, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0678 fF at this corner). slews: 5-29900 ps, 14 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_m40c | NAND2xp33_ASAP7_75t_L | 0 / 432 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0678, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0678 fF at this corner). slews: 5-6200 ps, 12 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_m40c | NOR3xp33_ASAP7_75t_SL | 2 / 540 (0.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0678, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0678 fF at this corner). slews: 5-2070 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_m40c | AOI22xp5_ASAP7_75t_R | 0 / 3024 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0678, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0678 fF at this corner). slews: 5-31400 ps, 14 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m40c | OAI211xp5_ASAP7_75t_SL | 0 / 1440 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0678, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0678 fF at this corner). slews: 5-2040 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_m40c | XOR2xp5_ASAP7_75t_L | 0 / 792 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0678, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0678 fF at this corner). slews: 5-4300 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| tt_0p30v_m40c | BUFx4_ASAP7_75t_R | 0 / 336 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0678, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.0678 fF at this corner). slews: 5-30100 ps, 14 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| tt_0p30v_125c | INVx1_ASAP7_75t_R | 0 / 220 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0742, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07421 fF at this corner). slews: 5-3650 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | NAND2xp33_ASAP7_75t_L | 0 / 360 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0742, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07421 fF at this corner). slews: 5-2540 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | NOR3xp33_ASAP7_75t_SL | 2 / 540 (0.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0742, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07421 fF at this corner). slews: 5-1700 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | AOI22xp5_ASAP7_75t_R | 0 / 2376 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0742, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07421 fF at this corner). slews: 5-3850 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | OAI211xp5_ASAP7_75t_SL | 0 / 1440 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0742, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07421 fF at this corner). slews: 5-1670 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | XOR2xp5_ASAP7_75t_L | 0 / 720 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0742, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07421 fF at this corner). slews: 5-1750 ps, 10 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| tt_0p30v_125c | BUFx4_ASAP7_75t_R | 0 / 264 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0742, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07421 fF at this corner). slews: 5-3610 ps, 11 points, ratio <= 2 (below the shipped TT library's 0.7 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ss_0p30v_m55c | INVx1_ASAP7_75t_R | 0 / 300 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0633, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06329 fF at this corner). slews: 5-59000 ps, 15 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| ss_0p30v_m55c | NAND2xp33_ASAP7_75t_L | 0 / 432 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0633, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06329 fF at this corner). slews: 5-9400 ps, 12 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ss_0p30v_m55c | NOR3xp33_ASAP7_75t_SL | 0 / 594 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0633, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06329 fF at this corner). slews: 5-2710 ps, 11 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ss_0p30v_m55c | AOI22xp5_ASAP7_75t_R | 0 / 3240 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0633, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06329 fF at this corner). slews: 5-61700 ps, 15 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ss_0p30v_m55c | OAI211xp5_ASAP7_75t_SL | 0 / 1584 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0633, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06329 fF at this corner). slews: 5-2690 ps, 11 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ss_0p30v_m55c | XOR2xp5_ASAP7_75t_L | 0 / 864 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0633, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06329 fF at this corner). slews: 5-6510 ps, 12 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |
| ss_0p30v_m55c | BUFx4_ASAP7_75t_R | 0 / 360 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0633, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.06329 fF at this corner). slews: 5-59400 ps, 15 points, ratio <= 2 (below the shipped SS library's 0.63 V the largest slew is the slowest output transition of the cell at the largest slew and load, 2 probe rounds). |
| ff_0p30v_125c | INVx1_ASAP7_75t_R | 0 / 220 (0.0 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.0798, 0.18, 0.36 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07976 fF at this corner). slews: 5-2670 ps, 11 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | NAND2xp33_ASAP7_75t_L | 0 / 360 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0798, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07976 fF at this corner). slews: 5-2020 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | NOR3xp33_ASAP7_75t_SL | 3 / 540 (0.6 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0798, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07976 fF at this corner). slews: 5-1350 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | AOI22xp5_ASAP7_75t_R | 0 / 2376 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0798, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07976 fF at this corner). slews: 5-2840 ps, 11 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | OAI211xp5_ASAP7_75t_SL | 0 / 1440 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0798, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07976 fF at this corner). slews: 5-1320 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | XOR2xp5_ASAP7_75t_L | 0 / 720 (0.0 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.0798, 0.18 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07976 fF at this corner). slews: 5-1370 ps, 10 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 4 probe rounds). |
| ff_0p30v_125c | BUFx4_ASAP7_75t_R | 0 / 264 (0.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.0798, 0.18, 0.36, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.07976 fF at this corner). slews: 5-2630 ps, 11 points, ratio <= 2 (below the shipped FF library's 0.77 V the largest slew is the slowest output transition of the cell at the largest slew and load, 3 probe rounds). |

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
| INVx1_ASAP7_75t_R | tt_0p30v_m55c | 0.2 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m55c | 0.2 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m55c | 0.2 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | 1.2 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | 0.5 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m55c | 0.3 |
| BUFx4_ASAP7_75t_R | tt_0p30v_m55c | 0.1 |
| INVx1_ASAP7_75t_R | tt_0p30v_m40c | 0.1 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m40c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m40c | 0.2 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | 1.0 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | 0.4 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m40c | 0.3 |
| BUFx4_ASAP7_75t_R | tt_0p30v_m40c | 0.1 |
| INVx1_ASAP7_75t_R | tt_0p30v_125c | 0.1 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_125c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_125c | 0.2 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | 0.7 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | 0.4 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_125c | 0.2 |
| BUFx4_ASAP7_75t_R | tt_0p30v_125c | 0.1 |
| INVx1_ASAP7_75t_R | ss_0p30v_m55c | 0.1 |
| NAND2xp33_ASAP7_75t_L | ss_0p30v_m55c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | ss_0p30v_m55c | 0.2 |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | 1.1 |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | 0.4 |
| XOR2xp5_ASAP7_75t_L | ss_0p30v_m55c | 0.2 |
| BUFx4_ASAP7_75t_R | ss_0p30v_m55c | 0.1 |
| INVx1_ASAP7_75t_R | ff_0p30v_125c | 0.1 |
| NAND2xp33_ASAP7_75t_L | ff_0p30v_125c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | ff_0p30v_125c | 0.2 |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | 0.6 |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | 0.4 |
| XOR2xp5_ASAP7_75t_L | ff_0p30v_125c | 0.2 |
| BUFx4_ASAP7_75t_R | ff_0p30v_125c | 0.1 |
