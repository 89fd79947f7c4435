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
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 320 vs 1280 | 0.209 | A_default cell_fall slew 5 ps, load 23.04 fF |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | 320 vs 1280 | 0.185 | A_B1 cell_fall slew 5 ps, load 11.52 fF |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 320 vs 1280 | 0.175 | A_default cell_fall slew 5 ps, load 46.08 fF |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | 320 vs 1280 | 0.134 | B_A1 cell_fall slew 5 ps, load 23.04 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_m55c | 320 vs 1280 | 0.580 | A_default cell_fall slew 20 ps, load 1.44 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m55c | 320 vs 1280 | 0.565 | A_B1 cell_fall slew 10 ps, load 2.88 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_m40c | 320 vs 1280 | 0.453 | A_default cell_fall slew 40 ps, load 5.76 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m40c | 320 vs 1280 | 0.487 | A_B1 cell_fall slew 5 ps, load 0.72 fF |
| INVx1_ASAP7_75t_R | tt_0p30v_125c | 320 vs 1280 | 0.246 | A_default cell_rise slew 5 ps, load 5.76 fF |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_125c | 320 vs 1280 | 0.226 | A_B1 cell_fall slew 20 ps, load 23.04 fF |
| INVx1_ASAP7_75t_R | ss_0p30v_m55c | 320 vs 1280 | 0.386 | A_default cell_fall slew 80 ps, load 5.76 fF |
| NAND2xp33_ASAP7_75t_L | ss_0p30v_m55c | 320 vs 1280 | 0.513 | A_B1 cell_fall slew 10 ps, load 1.44 fF |
| INVx1_ASAP7_75t_R | ff_0p30v_125c | 320 vs 1280 | 0.247 | A_default cell_fall slew 5 ps, load 5.76 fF |
| NAND2xp33_ASAP7_75t_L | ff_0p30v_125c | 320 vs 1280 | 0.213 | A_B1 cell_fall slew 20 ps, load 23.04 fF |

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
| ss_0p63v_100c | INVx1_ASAP7_75t_R | 21 / 98 |
| ss_0p63v_100c | NAND2xp33_ASAP7_75t_L | 42 / 196 |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | 42 / 294 |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | 224 / 1176 |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | 126 / 784 |
| ss_0p63v_100c | XOR2xp5_ASAP7_75t_L | 42 / 392 |
| ss_0p63v_100c | BUFx4_ASAP7_75t_R | 21 / 98 |
| ff_0p77v_0c | INVx1_ASAP7_75t_R | 0 / 98 |
| ff_0p77v_0c | NAND2xp33_ASAP7_75t_L | 14 / 196 |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | 3 / 294 |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | 0 / 1176 |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | 2 / 784 |
| ff_0p77v_0c | XOR2xp5_ASAP7_75t_L | 0 / 392 |
| ff_0p77v_0c | BUFx4_ASAP7_75t_R | 0 / 98 |
| tt_0p30v_m55c | INVx1_ASAP7_75t_R | 98 / 98 |
| tt_0p30v_m55c | NAND2xp33_ASAP7_75t_L | 126 / 196 |
| tt_0p30v_m55c | NOR3xp33_ASAP7_75t_SL | 84 / 294 |
| tt_0p30v_m55c | AOI22xp5_ASAP7_75t_R | 1176 / 1176 |
| tt_0p30v_m55c | OAI211xp5_ASAP7_75t_SL | 238 / 784 |
| tt_0p30v_m55c | XOR2xp5_ASAP7_75t_L | 238 / 392 |
| tt_0p30v_m55c | BUFx4_ASAP7_75t_R | 98 / 98 |
| tt_0p30v_m40c | INVx1_ASAP7_75t_R | 98 / 98 |
| tt_0p30v_m40c | NAND2xp33_ASAP7_75t_L | 126 / 196 |
| tt_0p30v_m40c | NOR3xp33_ASAP7_75t_SL | 84 / 294 |
| tt_0p30v_m40c | AOI22xp5_ASAP7_75t_R | 1176 / 1176 |
| tt_0p30v_m40c | OAI211xp5_ASAP7_75t_SL | 238 / 784 |
| tt_0p30v_m40c | XOR2xp5_ASAP7_75t_L | 182 / 392 |
| tt_0p30v_m40c | BUFx4_ASAP7_75t_R | 98 / 98 |
| tt_0p30v_125c | INVx1_ASAP7_75t_R | 56 / 98 |
| tt_0p30v_125c | NAND2xp33_ASAP7_75t_L | 85 / 196 |
| tt_0p30v_125c | NOR3xp33_ASAP7_75t_SL | 84 / 294 |
| tt_0p30v_125c | AOI22xp5_ASAP7_75t_R | 648 / 1176 |
| tt_0p30v_125c | OAI211xp5_ASAP7_75t_SL | 238 / 784 |
| tt_0p30v_125c | XOR2xp5_ASAP7_75t_L | 128 / 392 |
| tt_0p30v_125c | BUFx4_ASAP7_75t_R | 56 / 98 |
| ss_0p30v_m55c | INVx1_ASAP7_75t_R | 98 / 98 |
| ss_0p30v_m55c | NAND2xp33_ASAP7_75t_L | 140 / 196 |
| ss_0p30v_m55c | NOR3xp33_ASAP7_75t_SL | 126 / 294 |
| ss_0p30v_m55c | AOI22xp5_ASAP7_75t_R | 1176 / 1176 |
| ss_0p30v_m55c | OAI211xp5_ASAP7_75t_SL | 350 / 784 |
| ss_0p30v_m55c | XOR2xp5_ASAP7_75t_L | 238 / 392 |
| ss_0p30v_m55c | BUFx4_ASAP7_75t_R | 98 / 98 |
| ff_0p30v_125c | INVx1_ASAP7_75t_R | 50 / 98 |
| ff_0p30v_125c | NAND2xp33_ASAP7_75t_L | 84 / 196 |
| ff_0p30v_125c | NOR3xp33_ASAP7_75t_SL | 66 / 294 |
| ff_0p30v_125c | AOI22xp5_ASAP7_75t_R | 644 / 1176 |
| ff_0p30v_125c | OAI211xp5_ASAP7_75t_SL | 180 / 784 |
| ff_0p30v_125c | XOR2xp5_ASAP7_75t_L | 100 / 392 |
| ff_0p30v_125c | BUFx4_ASAP7_75t_R | 56 / 98 |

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
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 0.0 |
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
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 0.0 |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | 0.1 |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | 0.3 |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | 0.2 |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | 0.1 |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | 0.0 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 0.0 |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | 0.1 |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | 0.3 |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | 0.2 |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | 0.6 |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | 0.0 |
| INVx1_ASAP7_75t_R | tt_0p30v_m55c | 0.0 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m55c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m55c | 0.1 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | 40.5 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | 0.2 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m55c | 0.2 |
| BUFx4_ASAP7_75t_R | tt_0p30v_m55c | 0.0 |
| INVx1_ASAP7_75t_R | tt_0p30v_m40c | 0.0 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m40c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m40c | 0.2 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | 35.7 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | 0.6 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m40c | 0.2 |
| BUFx4_ASAP7_75t_R | tt_0p30v_m40c | 0.0 |
| INVx1_ASAP7_75t_R | tt_0p30v_125c | 0.0 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_125c | 0.1 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_125c | 0.1 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | 0.3 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | 0.2 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_125c | 0.1 |
| BUFx4_ASAP7_75t_R | tt_0p30v_125c | 0.0 |
| INVx1_ASAP7_75t_R | ss_0p30v_m55c | 0.0 |
| NAND2xp33_ASAP7_75t_L | ss_0p30v_m55c | 0.0 |
| NOR3xp33_ASAP7_75t_SL | ss_0p30v_m55c | 0.1 |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | 51.5 |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | 0.2 |
| XOR2xp5_ASAP7_75t_L | ss_0p30v_m55c | 0.2 |
| BUFx4_ASAP7_75t_R | ss_0p30v_m55c | 0.0 |
| INVx1_ASAP7_75t_R | ff_0p30v_125c | 0.0 |
| NAND2xp33_ASAP7_75t_L | ff_0p30v_125c | 0.0 |
| NOR3xp33_ASAP7_75t_SL | ff_0p30v_125c | 0.1 |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | 0.3 |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | 0.2 |
| XOR2xp5_ASAP7_75t_L | ff_0p30v_125c | 0.1 |
| BUFx4_ASAP7_75t_R | ff_0p30v_125c | 0.0 |
