# ZAPEX Liberty against the shipped ASAP7 tables (tt_0p70v_25c)

Regenerate: `make lib` (or `.venv/bin/python -m zapex lib`). Per-entry data: `out/reports/liberty_vs_shipped.csv`; cache key of each ZAPEX entry: `out/lib/<cell>__<corner>.keys.csv`.

Overall: 7252 entries, median |error| **6.0%** (bound 25%).

| group | entries | median abs % | p90 abs % | max abs % | median signed % | histogram abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 1813 | 7.0 | 19.9 | 40.6 | -7.0 | 334 / 342 / 471 / 290 / 301 / 75 / 0 |
| cell_fall | 1813 | 4.3 | 19.9 | 86.4 | -2.5 | 471 / 531 / 318 / 182 / 213 / 95 / 3 |
| rise_transition | 1813 | 7.8 | 20.7 | 38.6 | -7.8 | 443 / 235 / 447 / 297 / 314 / 77 / 0 |
| fall_transition | 1813 | 5.2 | 19.4 | 42.9 | -5.2 | 426 / 466 / 413 / 230 / 201 / 77 / 0 |
| INVx1_ASAP7_75t_R | 196 | 4.0 | 12.7 | 21.0 | -3.7 | 55 / 54 / 50 / 24 / 13 / 0 / 0 |
| NAND2xp33_ASAP7_75t_L | 392 | 4.5 | 16.4 | 26.7 | -4.0 | 104 / 100 / 87 / 52 / 48 / 1 / 0 |
| NOR3xp33_ASAP7_75t_SL | 588 | 6.8 | 21.3 | 41.1 | -6.1 | 138 / 113 / 130 / 77 / 96 / 34 / 0 |
| AOI22xp5_ASAP7_75t_R | 3136 | 5.0 | 16.5 | 29.2 | -4.7 | 805 / 774 / 748 / 405 / 375 / 29 / 0 |
| OAI211xp5_ASAP7_75t_SL | 1960 | 6.8 | 19.6 | 86.4 | -6.5 | 420 / 383 / 466 / 330 / 301 / 57 / 3 |
| XOR2xp5_ASAP7_75t_L | 784 | 10.0 | 32.3 | 43.2 | -10.0 | 134 / 118 / 140 / 89 / 140 / 163 / 0 |
| BUFx4_ASAP7_75t_R | 196 | 14.8 | 28.5 | 35.9 | -14.8 | 18 / 32 / 28 / 22 / 56 / 40 / 0 |
| INVx1 cell_rise | 49 | 4.7 | 13.7 | 21.0 | -4.7 | 15 / 10 / 15 / 6 / 3 / 0 / 0 |
| INVx1 cell_fall | 49 | 3.3 | 10.6 | 18.7 | -1.3 | 14 / 18 / 11 / 4 / 2 / 0 / 0 |
| INVx1 rise_transition | 49 | 5.1 | 14.0 | 20.0 | -5.1 | 17 / 7 / 12 / 8 / 5 / 0 / 0 |
| INVx1 fall_transition | 49 | 4.0 | 12.8 | 17.9 | -4.0 | 9 / 19 / 12 / 6 / 3 / 0 / 0 |
| NAND2xp33 cell_rise | 98 | 5.9 | 16.6 | 26.7 | -5.9 | 21 / 18 / 29 / 15 / 14 / 1 / 0 |
| NAND2xp33 cell_fall | 98 | 3.3 | 14.9 | 24.8 | -0.3 | 22 / 38 / 18 / 10 / 10 / 0 / 0 |
| NAND2xp33 rise_transition | 98 | 7.4 | 17.4 | 24.3 | -7.4 | 30 / 12 / 21 / 17 / 18 / 0 / 0 |
| NAND2xp33 fall_transition | 98 | 2.8 | 13.5 | 22.5 | -2.8 | 31 / 32 / 19 / 10 / 6 / 0 / 0 |
| NOR3xp33 cell_rise | 147 | 8.8 | 23.8 | 34.1 | -8.8 | 28 / 21 / 33 / 16 / 37 / 12 / 0 |
| NOR3xp33 cell_fall | 147 | 5.3 | 19.4 | 41.1 | -3.5 | 40 / 33 / 30 / 19 / 18 / 7 / 0 |
| NOR3xp33 rise_transition | 147 | 7.9 | 21.2 | 30.4 | -7.9 | 32 / 22 / 30 / 25 / 28 / 10 / 0 |
| NOR3xp33 fall_transition | 147 | 4.9 | 18.6 | 31.8 | -4.9 | 38 / 37 / 37 / 17 / 13 / 5 / 0 |
| AOI22xp5 cell_rise | 784 | 5.8 | 16.4 | 29.2 | -5.8 | 186 / 167 / 197 / 126 / 102 / 6 / 0 |
| AOI22xp5 cell_fall | 784 | 3.7 | 12.2 | 26.1 | -0.6 | 209 / 313 / 149 / 65 / 44 / 4 / 0 |
| AOI22xp5 rise_transition | 784 | 7.0 | 18.0 | 27.5 | -7.0 | 228 / 84 / 210 / 114 / 139 / 9 / 0 |
| AOI22xp5 fall_transition | 784 | 5.0 | 16.1 | 26.4 | -5.0 | 182 / 210 / 192 / 100 / 90 / 10 / 0 |
| OAI211xp5 cell_rise | 490 | 7.9 | 18.6 | 33.2 | -7.9 | 64 / 88 / 153 / 95 / 83 / 7 / 0 |
| OAI211xp5 cell_fall | 490 | 4.5 | 20.7 | 86.4 | -2.6 | 161 / 92 / 71 / 60 / 89 / 14 / 3 |
| OAI211xp5 rise_transition | 490 | 8.4 | 19.8 | 34.1 | -8.4 | 84 / 67 / 134 / 113 / 76 / 16 / 0 |
| OAI211xp5 fall_transition | 490 | 5.0 | 19.6 | 30.3 | -5.0 | 111 / 136 / 108 / 62 / 53 / 20 / 0 |
| XOR2xp5 cell_rise | 196 | 11.6 | 30.6 | 40.6 | -11.6 | 20 / 33 / 35 / 25 / 44 / 39 / 0 |
| XOR2xp5 cell_fall | 196 | 12.0 | 33.3 | 43.2 | -12.0 | 25 / 32 / 33 / 21 / 30 / 55 / 0 |
| XOR2xp5 rise_transition | 196 | 8.8 | 29.0 | 38.6 | -8.8 | 47 / 28 / 33 / 14 / 39 / 35 / 0 |
| XOR2xp5 fall_transition | 196 | 8.5 | 32.1 | 42.9 | -8.5 | 42 / 25 / 39 / 29 / 27 / 34 / 0 |
| BUFx4 cell_rise | 49 | 18.5 | 28.9 | 34.8 | -18.5 | 0 / 5 / 9 / 7 / 18 / 10 / 0 |
| BUFx4 cell_fall | 49 | 21.2 | 30.1 | 35.9 | -21.2 | 0 / 5 / 6 / 3 / 20 / 15 / 0 |
| BUFx4 rise_transition | 49 | 6.7 | 27.3 | 28.4 | -6.7 | 5 / 15 / 7 / 6 / 9 / 7 / 0 |
| BUFx4 fall_transition | 49 | 7.9 | 29.5 | 31.2 | -7.9 | 13 / 7 / 6 / 6 / 9 / 8 / 0 |

## What lies above the ramp-driven INVx1 level (~4%)

- Every ZAPEX number is from the kit's plain CDL netlists, which carry no extracted parasitics; the shipped tables were characterised on extracted netlists. The signed medians are negative (ZAPEX faster) for every cell, and the largest errors are in the two-stage cells (XOR2xp5, BUFx4), whose internal node (net036 / AN) carries no wiring capacitance here: the missing parasitic load is counted twice along their path. (This is the cause inferred from the sign and the per-cell pattern; an internal-node capacitance sweep was not run.)
- Inputs: linear ramp (10-90% = index slew, full swing over slew/0.8) against Liberate's `normalized_driver_waveform` (PreDriver20.5); the shape difference shows most at the largest slews and smallest loads, where the worst entries of INVx1/NAND2 sit.
- Pin capacitance is compared below; ZAPEX's values come from the charge drawn by the ideal ramp source (`.measure integ i(Vin)`) over each edge's window, at the 40 ps slew, smallest-load point, max over side states.
Nothing was tuned toward the shipped numbers.

![error histograms](liberty_vs_shipped.png)

## Input pin capacitance (ZAPEX vs shipped, fF)

| cell | pin | rise zapex | rise shipped | fall zapex | fall shipped |
| --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | A | 0.3258 | 0.619928 | 0.3258 | 0.619647 |
| NAND2xp33_ASAP7_75t_L | A | 0.1727 | 0.349482 | 0.1701 | 0.343504 |
| NAND2xp33_ASAP7_75t_L | B | 0.1736 | 0.358811 | 0.1736 | 0.358565 |
| NOR3xp33_ASAP7_75t_SL | A | 0.3107 | 0.556364 | 0.3107 | 0.556099 |
| NOR3xp33_ASAP7_75t_SL | B | 0.3081 | 0.506506 | 0.3081 | 0.511651 |
| NOR3xp33_ASAP7_75t_SL | C | 0.3067 | 0.519004 | 0.3066 | 0.523432 |
| AOI22xp5_ASAP7_75t_R | A1 | 0.3160 | 0.509756 | 0.3090 | 0.509082 |
| AOI22xp5_ASAP7_75t_R | A2 | 0.3176 | 0.544106 | 0.3176 | 0.551941 |
| AOI22xp5_ASAP7_75t_R | B1 | 0.3241 | 0.549289 | 0.3173 | 0.541345 |
| AOI22xp5_ASAP7_75t_R | B2 | 0.3258 | 0.58294 | 0.3258 | 0.583476 |
| OAI211xp5_ASAP7_75t_SL | A1 | 0.3073 | 0.520173 | 0.3073 | 0.521349 |
| OAI211xp5_ASAP7_75t_SL | A2 | 0.3090 | 0.555194 | 0.3090 | 0.555628 |
| OAI211xp5_ASAP7_75t_SL | B | 0.3083 | 0.504605 | 0.3066 | 0.502158 |
| OAI211xp5_ASAP7_75t_SL | C | 0.3075 | 0.507334 | 0.3053 | 0.503855 |
| XOR2xp5_ASAP7_75t_L | A | 0.5733 | 1.02719 | 0.5692 | 1.02639 |
| XOR2xp5_ASAP7_75t_L | B | 0.4857 | 1.0243 | 0.4858 | 0.920383 |
| BUFx4_ASAP7_75t_R | A | 0.2172 | 0.538751 | 0.2172 | 0.538594 |
