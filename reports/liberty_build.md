# Liberty build notes (step convergence, index range, area)

Regenerate: `make lib`.

## Step convergence (full 7x7 grid, every arc, both edges)

Max step per point = max(expected output edge time, ramp/10) / steps_per_edge; expected edge time from a probe deck at the largest slew and load, scaled by load. Entry-wise max relative change when the step is 4x finer:

| cell | corner | steps_per_edge | max change % | where |
| --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 320 vs 1280 | 0.153 | A_default cell_fall slew 5 ps, load 23.04 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | 320 vs 1280 | 0.142 | B_A1 cell_fall slew 5 ps, load 11.52 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 320 vs 1280 | 0.326 | A_default cell_rise slew 5 ps, load 0.72 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 320 vs 1280 | 0.307 | A_B1 cell_fall slew 5 ps, load 2.88 fF |

## Output transitions above the largest index slew (320 ps)

The 0.30 V corner uses the same index grid as 0.70 V; its output transitions mostly lie beyond it (tools extrapolate there).

| corner | cell | entries above index / total |
| --- | --- | --- |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 8 / 98 |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 28 / 196 |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 21 / 294 |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 60 / 1176 |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 23 / 784 |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 28 / 392 |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 7 / 98 |
| tt_0p30v_25c | INVx1_ASAP7_75t_R | 70 / 98 |
| tt_0p30v_25c | NAND2xp33_ASAP7_75t_L | 112 / 196 |
| tt_0p30v_25c | NOR3xp33_ASAP7_75t_SL | 84 / 294 |
| tt_0p30v_25c | AOI22xp5_ASAP7_75t_R | 966 / 1176 |
| tt_0p30v_25c | OAI211xp5_ASAP7_75t_SL | 238 / 784 |
| tt_0p30v_25c | XOR2xp5_ASAP7_75t_L | 155 / 392 |
| tt_0p30v_25c | BUFx4_ASAP7_75t_R | 84 / 98 |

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
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 0.0 |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 0.0 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | 0.1 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 0.3 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 0.2 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 0.1 |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 0.0 |
