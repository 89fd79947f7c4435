# Liberty build notes (step convergence, index range, area)

Regenerate: `make lib`.

## Step convergence (full index grid, every arc, both edges)

Max step per point = max(expected output edge time, ramp x 0.1) / steps_per_edge, chgtol 1e-18 C (zapex.cells.characterise); expected edge time from a probe deck at the largest slew and load, scaled by load. Worst error per entry against the same decks at 320 steps per edge (gates step.*: delay and transition 0.5 %, energy 1 % of the arc's peak, pin charge 0.5 %; every default cell at 0.70 V and 0.30 V: `make steps`, reports/steps.md):

| cell | corner | steps_per_edge | delay % | transition % | energy % | pin charge % | worst at |
| --- | --- | --- | --- | --- | --- | --- | --- |
| AND2x2_ASAP7_75t_R | tt_0p70v_25c | 80 vs 320 | 0.031 | 0.189 | 0.036 | 0.040 | AND2x2_ASAP7_75t_R B_A1 rise_transition slew 320 ps, load 0.273 fF |
| AND3x1_ASAP7_75t_R | tt_0p70v_25c | 80 vs 320 | 0.028 | 0.293 | 0.039 | 0.041 | AND3x1_ASAP7_75t_R C_A1B1 fall_transition slew 320 ps, load 0.273 fF |

## Output transitions outside the slew index

Index grids come from `zapex.liberty.grid.cell_grid` (rule in each library's header comment): shipped slews at 0.70 V; below it the slew index reaches the cell's slowest output transition (bound: <= 5 % outside).

| corner | cell | entries outside index / total | index grid |
| --- | --- | --- | --- |
| tt_0p70v_25c | AND2x2_ASAP7_75t_R | 28 / 252 (11.1 %) | loads: shipped 1.44-92.16 fF kept, extended below by 0.273, 0.72 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | AND3x1_ASAP7_75t_R | 42 / 336 (12.5 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | AND4x1_ASAP7_75t_R | 56 / 448 (12.5 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | AO21x1_ASAP7_75t_R | 70 / 560 (12.5 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | AO221x1_ASAP7_75t_R | 294 / 2352 (12.5 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | AO22x1_ASAP7_75t_R | 168 / 1344 (12.5 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | AO32x1_ASAP7_75t_R | 322 / 2576 (12.5 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | AOI21x1_ASAP7_75t_R | 2 / 560 (0.4 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | BUFx2_ASAP7_75t_R | 14 / 126 (11.1 %) | loads: shipped 1.44-92.16 fF kept, extended below by 0.273, 0.72 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | BUFx6f_ASAP7_75t_R | 6 / 140 (4.3 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.273, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | FAx1_ASAP7_75t_R | 407 / 2016 (20.2 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | HAxp5_ASAP7_75t_R | 19 / 672 (2.8 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 17 / 112 (15.2 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | INVx2_ASAP7_75t_R | 21 / 126 (16.7 %) | loads: shipped 1.44-92.16 fF kept, extended below by 0.273, 0.72 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | INVx3_ASAP7_75t_R | 8 / 126 (6.3 %) | loads: shipped 1.44-92.16 fF kept, extended below by 0.273, 0.72 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | NAND2x1_ASAP7_75t_R | 15 / 224 (6.7 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | NAND3x1_ASAP7_75t_R | 22 / 336 (6.5 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | NOR2x1_ASAP7_75t_R | 28 / 224 (12.5 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | OA211x2_ASAP7_75t_R | 112 / 1008 (11.1 %) | loads: shipped 1.44-92.16 fF kept, extended below by 0.273, 0.72 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | OA21x2_ASAP7_75t_R | 72 / 630 (11.4 %) | loads: shipped 1.44-92.16 fF kept, extended below by 0.273, 0.72 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | OA22x2_ASAP7_75t_R | 168 / 1512 (11.1 %) | loads: shipped 1.44-92.16 fF kept, extended below by 0.273, 0.72 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | OR2x2_ASAP7_75t_R | 28 / 252 (11.1 %) | loads: shipped 1.44-92.16 fF kept, extended below by 0.273, 0.72 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | OR3x1_ASAP7_75t_R | 42 / 336 (12.5 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | OR4x1_ASAP7_75t_R | 56 / 448 (12.5 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | OR5x1_ASAP7_75t_R | 70 / 560 (12.5 %) | loads: shipped 0.72-46.08 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | XNOR2x2_ASAP7_75t_R | 56 / 504 (11.1 %) | loads: shipped 1.44-92.16 fF kept, extended below by 0.273, 0.72 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 62 / 1344 (4.6 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 14 / 140 (10.0 %) | loads: shipped 2.88-184.32 fF kept, extended below by 0.273, 0.72, 1.44 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 28 / 224 (12.5 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 21 / 336 (6.2 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 29 / 896 (3.2 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 28 / 448 (6.2 %) | loads: shipped 0.36-23.04 fF kept, extended below by 0.273 fF (smallest = one minimum-size input: INVxp33_ASAP7_75t_R pin A, 0.2726 fF at this corner). slews: shipped. |

## Area

From the kit LEF (`SIZE w BY h`): /opt/orfs/flow/platforms/asap7/lef.

| cell | area um^2 |
| --- | --- |
| AND2x2_ASAP7_75t_R | 0.08748 |
| AND3x1_ASAP7_75t_R | 0.08748 |
| AND4x1_ASAP7_75t_R | 0.10206 |
| AO21x1_ASAP7_75t_R | 0.08748 |
| AO221x1_ASAP7_75t_R | 0.1458 |
| AO22x1_ASAP7_75t_R | 0.13122 |
| AO32x1_ASAP7_75t_R | 0.11664 |
| AOI21x1_ASAP7_75t_R | 0.11664 |
| BUFx2_ASAP7_75t_R | 0.0729 |
| BUFx6f_ASAP7_75t_R | 0.1458 |
| DFFHQx4_ASAP7_75t_R | 0.3645 |
| FAx1_ASAP7_75t_R | 0.20412 |
| HAxp5_ASAP7_75t_R | 0.13122 |
| INVx1_ASAP7_75t_R | 0.04374 |
| INVx2_ASAP7_75t_R | 0.05832 |
| INVx3_ASAP7_75t_R | 0.0729 |
| NAND2x1_ASAP7_75t_R | 0.08748 |
| NAND3x1_ASAP7_75t_R | 0.16038 |
| NOR2x1_ASAP7_75t_R | 0.08748 |
| OA211x2_ASAP7_75t_R | 0.11664 |
| OA21x2_ASAP7_75t_R | 0.10206 |
| OA22x2_ASAP7_75t_R | 0.1458 |
| OR2x2_ASAP7_75t_R | 0.08748 |
| OR3x1_ASAP7_75t_R | 0.08748 |
| OR4x1_ASAP7_75t_R | 0.10206 |
| OR5x1_ASAP7_75t_R | 0.11664 |
| XNOR2x2_ASAP7_75t_R | 0.16038 |
| AOI22xp5_ASAP7_75t_R | 0.08748 |
| BUFx4_ASAP7_75t_R | 0.10206 |
| NAND2xp33_ASAP7_75t_L | 0.05832 |
| NOR3xp33_ASAP7_75t_SL | 0.0729 |
| OAI211xp5_ASAP7_75t_SL | 0.08748 |
| XOR2xp5_ASAP7_75t_L | 0.13122 |

## Wall time per cell (this run; cache hits count as ~0 s — see reports/bench.md for cold timings)

| cell | corner | s |
| --- | --- | --- |
| AND2x2_ASAP7_75t_R | tt_0p70v_25c | 0.4 |
| AND3x1_ASAP7_75t_R | tt_0p70v_25c | 0.2 |
| AND4x1_ASAP7_75t_R | tt_0p70v_25c | 0.3 |
| AO21x1_ASAP7_75t_R | tt_0p70v_25c | 0.3 |
| AO221x1_ASAP7_75t_R | tt_0p70v_25c | 1.3 |
| AO22x1_ASAP7_75t_R | tt_0p70v_25c | 0.7 |
| AO32x1_ASAP7_75t_R | tt_0p70v_25c | 1.1 |
| AOI21x1_ASAP7_75t_R | tt_0p70v_25c | 0.2 |
| BUFx2_ASAP7_75t_R | tt_0p70v_25c | 0.1 |
| BUFx6f_ASAP7_75t_R | tt_0p70v_25c | 0.1 |
| FAx1_ASAP7_75t_R | tt_0p70v_25c | 1.8 |
| HAxp5_ASAP7_75t_R | tt_0p70v_25c | 0.2 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 0.1 |
| INVx2_ASAP7_75t_R | tt_0p70v_25c | 0.1 |
| INVx3_ASAP7_75t_R | tt_0p70v_25c | 0.1 |
| NAND2x1_ASAP7_75t_R | tt_0p70v_25c | 0.1 |
| NAND3x1_ASAP7_75t_R | tt_0p70v_25c | 0.2 |
| NOR2x1_ASAP7_75t_R | tt_0p70v_25c | 0.1 |
| OA211x2_ASAP7_75t_R | tt_0p70v_25c | 0.5 |
| OA21x2_ASAP7_75t_R | tt_0p70v_25c | 0.3 |
| OA22x2_ASAP7_75t_R | tt_0p70v_25c | 0.8 |
| OR2x2_ASAP7_75t_R | tt_0p70v_25c | 0.2 |
| OR3x1_ASAP7_75t_R | tt_0p70v_25c | 0.3 |
| OR4x1_ASAP7_75t_R | tt_0p70v_25c | 1.3 |
| OR5x1_ASAP7_75t_R | tt_0p70v_25c | 15.0 |
| XNOR2x2_ASAP7_75t_R | tt_0p70v_25c | 14.6 |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | 14.9 |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 2.8 |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | 1.6 |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | 3.4 |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | 11.7 |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | 8.6 |
