# ZAPEX Liberty against the shipped ASAP7 tables (tt_0p70v_25c, ss_0p63v_100c, ff_0p77v_0c)

Regenerate: `make lib` (or `.venv/bin/python -m zapex lib`). Per-entry data: `out/reports/liberty_vs_shipped.csv`; cache key of each ZAPEX entry: `out/lib/<cell>__<corner>.keys.csv`.

## Every shipped corner in the list

Same rules at every corner: the kit's plain CDL netlists, linear input ramps, the kit's card of the corner's process (7nm_TT/SS/FF.pm) at the shipped library's own nom_voltage and nom_temperature, read from its header; nothing tuned toward the shipped numbers. Per-entry data (with `corner`): `out/reports/liberty_vs_shipped.csv`.

| corner | entries | median abs % | worst abs % | median signed % | near-zero delay entries | worst abs % of the others |
| --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | 7252 | 5.9 | 86.4 | -5.7 | 54 | 43.2 |
| ss_0p63v_100c | 7252 | 5.8 | 163.0 | -5.0 | 33 | 46.2 |
| ff_0p77v_0c | 7252 | 6.2 | 5378.4 | -6.1 | 102 | 41.6 |

Near-zero delay entries: |shipped cell_rise/cell_fall| < 5 % of the input ramp (slew/0.8); they stay in every statistic, the last column only shows what the worst is without them.

![error histograms per corner](liberty_vs_shipped_corners.png)

## tt_0p70v_25c against the shipped TT library

Overall: 7252 entries, median |error| **5.9%** (bound 25%).

| group | entries | median abs % | p90 abs % | max abs % | median signed % | histogram abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 1813 | 7.0 | 19.9 | 40.6 | -7.0 | 336 / 342 / 469 / 291 / 300 / 75 / 0 |
| cell_fall | 1813 | 4.3 | 19.9 | 86.4 | -2.5 | 462 / 540 / 318 / 182 / 213 / 95 / 3 |
| rise_transition | 1813 | 7.8 | 20.6 | 38.6 | -7.8 | 444 / 238 / 443 / 297 / 316 / 75 / 0 |
| fall_transition | 1813 | 5.1 | 19.4 | 42.8 | -5.1 | 427 / 467 / 413 / 230 / 199 / 77 / 0 |
| INVx1_ASAP7_75t_R | 196 | 4.1 | 12.7 | 20.9 | -3.7 | 54 / 55 / 50 / 24 / 13 / 0 / 0 |
| NAND2xp33_ASAP7_75t_L | 392 | 4.5 | 16.4 | 26.6 | -4.0 | 105 / 99 / 87 / 52 / 48 / 1 / 0 |
| NOR3xp33_ASAP7_75t_SL | 588 | 6.8 | 21.3 | 41.1 | -6.0 | 138 / 115 / 128 / 78 / 95 / 34 / 0 |
| AOI22xp5_ASAP7_75t_R | 3136 | 4.9 | 16.5 | 29.2 | -4.7 | 803 / 781 / 744 / 406 / 374 / 28 / 0 |
| OAI211xp5_ASAP7_75t_SL | 1960 | 6.8 | 19.6 | 86.4 | -6.5 | 415 / 388 / 466 / 330 / 302 / 56 / 3 |
| XOR2xp5_ASAP7_75t_L | 784 | 10.0 | 32.3 | 43.2 | -10.0 | 135 / 118 / 140 / 88 / 140 / 163 / 0 |
| BUFx4_ASAP7_75t_R | 196 | 14.8 | 28.4 | 35.9 | -14.8 | 19 / 31 / 28 / 22 / 56 / 40 / 0 |
| INVx1 cell_rise | 49 | 4.7 | 13.7 | 20.9 | -4.7 | 15 / 10 / 15 / 6 / 3 / 0 / 0 |
| INVx1 cell_fall | 49 | 3.3 | 10.6 | 18.7 | -1.2 | 13 / 19 / 11 / 4 / 2 / 0 / 0 |
| INVx1 rise_transition | 49 | 5.0 | 14.0 | 19.9 | -5.0 | 17 / 7 / 12 / 8 / 5 / 0 / 0 |
| INVx1 fall_transition | 49 | 4.0 | 12.8 | 17.8 | -4.0 | 9 / 19 / 12 / 6 / 3 / 0 / 0 |
| NAND2xp33 cell_rise | 98 | 5.8 | 16.6 | 26.6 | -5.8 | 22 / 17 / 29 / 15 / 14 / 1 / 0 |
| NAND2xp33 cell_fall | 98 | 3.5 | 14.9 | 24.8 | -0.2 | 22 / 38 / 18 / 10 / 10 / 0 / 0 |
| NAND2xp33 rise_transition | 98 | 7.4 | 17.4 | 24.3 | -7.4 | 30 / 12 / 21 / 17 / 18 / 0 / 0 |
| NAND2xp33 fall_transition | 98 | 2.8 | 13.4 | 22.5 | -2.8 | 31 / 32 / 19 / 10 / 6 / 0 / 0 |
| NOR3xp33 cell_rise | 147 | 8.7 | 23.8 | 34.1 | -8.7 | 28 / 22 / 32 / 17 / 36 / 12 / 0 |
| NOR3xp33 cell_fall | 147 | 5.3 | 19.4 | 41.1 | -3.5 | 40 / 33 / 30 / 19 / 18 / 7 / 0 |
| NOR3xp33 rise_transition | 147 | 7.9 | 21.2 | 30.4 | -7.9 | 32 / 23 / 29 / 25 / 28 / 10 / 0 |
| NOR3xp33 fall_transition | 147 | 4.8 | 18.5 | 31.8 | -4.8 | 38 / 37 / 37 / 17 / 13 / 5 / 0 |
| AOI22xp5 cell_rise | 784 | 5.8 | 16.4 | 29.2 | -5.8 | 186 / 167 / 197 / 126 / 102 / 6 / 0 |
| AOI22xp5 cell_fall | 784 | 3.8 | 12.1 | 26.1 | -0.6 | 207 / 315 / 149 / 65 / 44 / 4 / 0 |
| AOI22xp5 rise_transition | 784 | 7.0 | 18.0 | 27.4 | -7.0 | 228 / 87 / 207 / 114 / 140 / 8 / 0 |
| AOI22xp5 fall_transition | 784 | 5.0 | 16.0 | 26.4 | -5.0 | 182 / 212 / 191 / 101 / 88 / 10 / 0 |
| OAI211xp5 cell_rise | 490 | 7.9 | 18.6 | 33.2 | -7.9 | 65 / 87 / 153 / 95 / 83 / 7 / 0 |
| OAI211xp5 cell_fall | 490 | 4.5 | 20.7 | 86.4 | -2.5 | 155 / 98 / 71 / 60 / 89 / 14 / 3 |
| OAI211xp5 rise_transition | 490 | 8.3 | 19.8 | 34.1 | -8.3 | 84 / 67 / 134 / 113 / 77 / 15 / 0 |
| OAI211xp5 fall_transition | 490 | 5.0 | 19.6 | 30.3 | -5.0 | 111 / 136 / 108 / 62 / 53 / 20 / 0 |
| XOR2xp5 cell_rise | 196 | 11.6 | 30.6 | 40.6 | -11.6 | 20 / 34 / 34 / 25 / 44 / 39 / 0 |
| XOR2xp5 cell_fall | 196 | 12.0 | 33.3 | 43.2 | -12.0 | 25 / 32 / 33 / 21 / 30 / 55 / 0 |
| XOR2xp5 rise_transition | 196 | 8.8 | 29.0 | 38.6 | -8.8 | 47 / 28 / 33 / 14 / 39 / 35 / 0 |
| XOR2xp5 fall_transition | 196 | 8.5 | 32.0 | 42.8 | -8.5 | 43 / 24 / 40 / 28 / 27 / 34 / 0 |
| BUFx4 cell_rise | 49 | 18.5 | 28.9 | 34.8 | -18.5 | 0 / 5 / 9 / 7 / 18 / 10 / 0 |
| BUFx4 cell_fall | 49 | 21.2 | 30.1 | 35.9 | -21.2 | 0 / 5 / 6 / 3 / 20 / 15 / 0 |
| BUFx4 rise_transition | 49 | 6.7 | 27.2 | 28.4 | -6.7 | 6 / 14 / 7 / 6 / 9 / 7 / 0 |
| BUFx4 fall_transition | 49 | 7.8 | 29.4 | 31.1 | -7.8 | 13 / 7 / 6 / 6 / 9 / 8 / 0 |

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
| NOR3xp33_ASAP7_75t_SL | B | 0.3081 | 0.506506 | 0.3080 | 0.511651 |
| NOR3xp33_ASAP7_75t_SL | C | 0.3067 | 0.519004 | 0.3067 | 0.523432 |
| AOI22xp5_ASAP7_75t_R | A1 | 0.3160 | 0.509756 | 0.3090 | 0.509082 |
| AOI22xp5_ASAP7_75t_R | A2 | 0.3176 | 0.544106 | 0.3176 | 0.551941 |
| AOI22xp5_ASAP7_75t_R | B1 | 0.3241 | 0.549289 | 0.3173 | 0.541345 |
| AOI22xp5_ASAP7_75t_R | B2 | 0.3258 | 0.58294 | 0.3258 | 0.583476 |
| OAI211xp5_ASAP7_75t_SL | A1 | 0.3073 | 0.520173 | 0.3073 | 0.521349 |
| OAI211xp5_ASAP7_75t_SL | A2 | 0.3091 | 0.555194 | 0.3091 | 0.555628 |
| OAI211xp5_ASAP7_75t_SL | B | 0.3083 | 0.504605 | 0.3066 | 0.502158 |
| OAI211xp5_ASAP7_75t_SL | C | 0.3075 | 0.507334 | 0.3053 | 0.503855 |
| XOR2xp5_ASAP7_75t_L | A | 0.5733 | 1.02719 | 0.5692 | 1.02639 |
| XOR2xp5_ASAP7_75t_L | B | 0.4857 | 1.0243 | 0.4858 | 0.920383 |
| BUFx4_ASAP7_75t_R | A | 0.2172 | 0.538751 | 0.2172 | 0.538594 |

## ss_0p63v_100c against the shipped SS library

7252 entries: median |error| **5.8 %**, worst 163.0 %, median signed -5.0 %; worst entry +163.0 %: OAI211xp5_ASAP7_75t_SL Y<-C when (!A1 * A2 * B) cell_fall at slew 320 ps, load 0.36 fF (ZAPEX -1.0349 ps, shipped -0.3935 ps). 33 entries are near-zero delays (|shipped| < 5 % of the input ramp slew/0.8: the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay and the relative error says little); over the other 7219 the worst entry -46.2 %: XOR2xp5_ASAP7_75t_L Y<-B when !A cell_fall at slew 5 ps, load 0.36 fF (ZAPEX 10.2981 ps, shipped 19.1484 ps).

Measured split (all 7252 entries that also exist at tt_0p70v_25c): the same entries miss the shipped TT table by median 5.9 %; the corner scaling (ZAPEX ss_0p63v_100c/TT ratio against the shipped ratio) differs by median 1.6 % (signed +1.2 %). Most of the error is already there at TT, i.e. it has the TT causes below (plain netlists without parasitics, ramp against driver waveform), not a process-card cause.

| group | entries | median abs % | worst abs % | median signed % | histogram abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) | median abs TT error of the same entries % | median abs scaling error % | worst abs scaling error % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 1813 | 7.0 | 41.7 | -7.0 | 375 / 364 / 383 / 269 / 331 / 91 / 0 | 7.0 | 1.5 | 6.5 |
| cell_fall | 1813 | 5.0 | 163.0 | -1.4 | 353 / 544 / 462 / 158 / 195 / 99 / 2 | 4.3 | 1.9 | 380.2 |
| rise_transition | 1813 | 6.7 | 38.3 | -6.7 | 465 / 333 / 380 / 247 / 309 / 79 / 0 | 7.8 | 1.4 | 4.6 |
| fall_transition | 1813 | 5.4 | 43.8 | -4.6 | 344 / 490 / 467 / 240 / 196 / 76 / 0 | 5.1 | 2.1 | 11.0 |
| INVx1_ASAP7_75t_R | 196 | 4.9 | 21.3 | -2.6 | 39 / 61 / 63 / 21 / 12 / 0 / 0 | 4.1 | 2.3 | 5.2 |
| NAND2xp33_ASAP7_75t_L | 392 | 4.4 | 27.1 | -2.7 | 101 / 113 / 79 / 48 / 49 / 2 / 0 | 4.5 | 1.5 | 8.1 |
| NOR3xp33_ASAP7_75t_SL | 588 | 6.1 | 35.4 | -5.7 | 155 / 113 / 112 / 81 / 91 / 36 / 0 | 6.8 | 1.2 | 36.0 |
| AOI22xp5_ASAP7_75t_R | 3136 | 5.4 | 29.9 | -3.4 | 626 / 851 / 866 / 370 / 399 / 24 / 0 | 4.9 | 1.8 | 11.0 |
| OAI211xp5_ASAP7_75t_SL | 1960 | 5.9 | 163.0 | -5.8 | 432 / 431 / 432 / 285 / 311 / 67 / 2 | 6.8 | 1.3 | 380.2 |
| XOR2xp5_ASAP7_75t_L | 784 | 9.5 | 46.2 | -9.5 | 149 / 137 / 114 / 92 / 123 / 169 / 0 | 10.0 | 1.5 | 10.5 |
| BUFx4_ASAP7_75t_R | 196 | 13.8 | 38.4 | -13.8 | 35 / 25 / 26 / 17 / 46 / 47 / 0 | 14.8 | 2.4 | 5.7 |
| INVx1 cell_rise | 49 | 5.0 | 21.3 | -5.0 | 11 / 14 / 13 / 8 / 3 / 0 / 0 | 4.7 | 1.8 | 3.1 |
| INVx1 cell_fall | 49 | 4.3 | 17.8 | +0.3 | 11 / 17 / 16 / 3 / 2 / 0 / 0 | 3.3 | 2.7 | 3.6 |
| INVx1 rise_transition | 49 | 3.2 | 18.1 | -3.2 | 11 / 18 / 12 / 4 / 4 / 0 / 0 | 5.0 | 1.7 | 4.5 |
| INVx1 fall_transition | 49 | 5.6 | 17.7 | -2.5 | 6 / 12 / 22 / 6 / 3 / 0 / 0 | 4.0 | 3.1 | 5.2 |
| NAND2xp33 cell_rise | 98 | 5.8 | 27.1 | -5.8 | 26 / 19 / 20 / 13 / 18 / 2 / 0 | 5.8 | 1.3 | 2.9 |
| NAND2xp33 cell_fall | 98 | 4.8 | 24.7 | +0.9 | 19 / 32 / 30 / 9 / 8 / 0 / 0 | 3.5 | 2.0 | 8.1 |
| NAND2xp33 rise_transition | 98 | 5.3 | 23.8 | -5.3 | 36 / 13 / 17 / 15 / 17 / 0 / 0 | 7.4 | 1.3 | 3.2 |
| NAND2xp33 fall_transition | 98 | 3.8 | 21.4 | -1.9 | 20 / 49 / 12 / 11 / 6 / 0 / 0 | 2.8 | 2.3 | 3.3 |
| NOR3xp33 cell_rise | 147 | 8.8 | 35.4 | -8.8 | 34 / 20 / 29 / 18 / 30 / 16 / 0 | 8.7 | 1.1 | 6.5 |
| NOR3xp33 cell_fall | 147 | 4.6 | 29.8 | -2.2 | 38 / 37 / 27 / 20 / 20 / 5 / 0 | 5.3 | 1.3 | 36.0 |
| NOR3xp33 rise_transition | 147 | 7.0 | 31.3 | -7.0 | 39 / 20 / 25 / 26 / 28 / 9 / 0 | 7.9 | 1.0 | 3.3 |
| NOR3xp33 fall_transition | 147 | 4.4 | 31.7 | -4.4 | 44 / 36 / 31 / 17 / 13 / 6 / 0 | 4.8 | 1.9 | 2.8 |
| AOI22xp5 cell_rise | 784 | 5.2 | 29.9 | -5.2 | 171 / 208 / 157 / 120 / 119 / 9 / 0 | 5.8 | 1.6 | 4.8 |
| AOI22xp5 cell_fall | 784 | 4.9 | 25.8 | +0.5 | 161 / 238 / 280 / 56 / 45 / 4 / 0 | 3.8 | 2.0 | 6.7 |
| AOI22xp5 rise_transition | 784 | 5.9 | 27.1 | -5.9 | 198 / 179 / 166 / 82 / 152 / 7 / 0 | 7.0 | 1.5 | 4.4 |
| AOI22xp5 fall_transition | 784 | 5.9 | 25.5 | -4.4 | 96 / 226 / 263 / 112 / 83 / 4 / 0 | 5.0 | 3.0 | 11.0 |
| OAI211xp5 cell_rise | 490 | 7.9 | 34.2 | -7.9 | 91 / 73 / 130 / 81 / 103 / 12 / 0 | 7.9 | 1.3 | 4.3 |
| OAI211xp5 cell_fall | 490 | 4.2 | 163.0 | -1.4 | 100 / 178 / 74 / 45 / 81 / 10 / 2 | 4.5 | 1.4 | 380.2 |
| OAI211xp5 rise_transition | 490 | 7.4 | 34.2 | -7.4 | 107 / 71 / 120 / 100 / 72 / 20 / 0 | 8.3 | 1.2 | 2.8 |
| OAI211xp5 fall_transition | 490 | 5.0 | 30.6 | -5.0 | 134 / 109 / 108 / 59 / 55 / 25 / 0 | 5.0 | 1.7 | 3.3 |
| XOR2xp5 cell_rise | 196 | 10.9 | 41.7 | -10.9 | 38 / 27 / 27 / 22 / 42 / 40 / 0 | 11.6 | 1.5 | 6.0 |
| XOR2xp5 cell_fall | 196 | 11.5 | 46.2 | -11.5 | 20 / 40 / 29 / 23 / 25 / 59 / 0 | 12.0 | 2.0 | 10.5 |
| XOR2xp5 rise_transition | 196 | 7.5 | 38.3 | -7.5 | 54 / 26 / 33 / 18 / 29 / 36 / 0 | 8.8 | 1.4 | 3.5 |
| XOR2xp5 fall_transition | 196 | 7.5 | 43.8 | -7.5 | 37 / 44 / 25 / 29 / 27 / 34 / 0 | 8.5 | 1.8 | 3.5 |
| BUFx4 cell_rise | 49 | 17.8 | 36.2 | -17.8 | 4 / 3 / 7 / 7 / 16 / 12 / 0 | 18.5 | 1.9 | 2.8 |
| BUFx4 cell_fall | 49 | 23.0 | 38.4 | -23.0 | 4 / 2 / 6 / 2 / 14 / 21 / 0 | 21.2 | 2.3 | 5.7 |
| BUFx4 rise_transition | 49 | 3.7 | 26.9 | -3.7 | 20 / 6 / 7 / 2 / 7 / 7 / 0 | 6.7 | 2.9 | 4.6 |
| BUFx4 fall_transition | 49 | 5.6 | 31.9 | -5.6 | 7 / 14 / 6 / 6 / 9 / 7 / 0 | 7.8 | 2.6 | 4.2 |

Input pin capacitance (fF):

| corner | cell | pin | rise zapex | rise shipped | fall zapex | fall shipped |
| --- | --- | --- | --- | --- | --- | --- |
| ss_0p63v_100c | INVx1_ASAP7_75t_R | A | 0.2848 | 0.578766 | 0.2848 | 0.578112 |
| ss_0p63v_100c | NAND2xp33_ASAP7_75t_L | A | 0.1495 | 0.325086 | 0.1484 | 0.321305 |
| ss_0p63v_100c | NAND2xp33_ASAP7_75t_L | B | 0.1505 | 0.335357 | 0.1505 | 0.334972 |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | A | 0.2714 | 0.516355 | 0.2714 | 0.515141 |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | B | 0.2699 | 0.468541 | 0.2699 | 0.471065 |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | C | 0.2690 | 0.48171 | 0.2690 | 0.48357 |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | A1 | 0.2782 | 0.471418 | 0.2730 | 0.469587 |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | A2 | 0.2797 | 0.505055 | 0.2797 | 0.509718 |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | B1 | 0.2833 | 0.508004 | 0.2784 | 0.501465 |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | B2 | 0.2848 | 0.542195 | 0.2848 | 0.541389 |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | A1 | 0.2670 | 0.478892 | 0.2670 | 0.480048 |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | A2 | 0.2680 | 0.514767 | 0.2680 | 0.513882 |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | B | 0.2673 | 0.461993 | 0.2670 | 0.461594 |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | C | 0.2663 | 0.465916 | 0.2656 | 0.463674 |
| ss_0p63v_100c | XOR2xp5_ASAP7_75t_L | A | 0.5015 | 0.953491 | 0.4994 | 0.949859 |
| ss_0p63v_100c | XOR2xp5_ASAP7_75t_L | B | 0.4247 | 0.950186 | 0.4251 | 0.860258 |
| ss_0p63v_100c | BUFx4_ASAP7_75t_R | A | 0.1899 | 0.511385 | 0.1899 | 0.510635 |


## ff_0p77v_0c against the shipped FF library

7252 entries: median |error| **6.2 %**, worst 5378.4 %, median signed -6.1 %; worst entry +5378.4 %: OAI211xp5_ASAP7_75t_SL Y<-C when (!A1 * A2 * B) cell_fall at slew 160 ps, load 0.36 fF (ZAPEX -1.3455 ps, shipped -0.0246 ps). 102 entries are near-zero delays (|shipped| < 5 % of the input ramp slew/0.8: the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay and the relative error says little); over the other 7150 the worst entry -41.6 %: XOR2xp5_ASAP7_75t_L Y<-A when !B fall_transition at slew 5 ps, load 0.36 fF (ZAPEX 3.0900 ps, shipped 5.2868 ps).

Measured split (all 7252 entries that also exist at tt_0p70v_25c): the same entries miss the shipped TT table by median 5.9 %; the corner scaling (ZAPEX ff_0p77v_0c/TT ratio against the shipped ratio) differs by median 1.2 % (signed -0.6 %). Most of the error is already there at TT, i.e. it has the TT causes below (plain netlists without parasitics, ramp against driver waveform), not a process-card cause.

| group | entries | median abs % | worst abs % | median signed % | histogram abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) | median abs TT error of the same entries % | median abs scaling error % | worst abs scaling error % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 1813 | 7.0 | 38.7 | -7.0 | 248 / 419 / 511 / 301 / 270 / 64 / 0 | 7.0 | 1.1 | 6.8 |
| cell_fall | 1813 | 4.7 | 5378.4 | -3.2 | 528 / 417 / 349 / 191 / 232 / 87 / 9 | 4.3 | 1.4 | 10607.5 |
| rise_transition | 1813 | 8.1 | 38.1 | -8.1 | 260 / 308 / 543 / 336 / 304 / 62 / 0 | 7.8 | 1.2 | 4.8 |
| fall_transition | 1813 | 5.3 | 41.6 | -5.3 | 363 / 481 / 500 / 210 / 197 / 62 / 0 | 5.1 | 1.6 | 6.3 |
| INVx1_ASAP7_75t_R | 196 | 4.8 | 20.5 | -4.0 | 53 / 47 / 61 / 25 / 10 / 0 / 0 | 4.1 | 1.9 | 3.4 |
| NAND2xp33_ASAP7_75t_L | 392 | 5.0 | 93.6 | -4.6 | 114 / 84 / 91 / 47 / 52 / 2 / 2 | 4.5 | 1.2 | 93.0 |
| NOR3xp33_ASAP7_75t_SL | 588 | 6.6 | 297.7 | -6.1 | 98 / 140 / 136 / 83 / 104 / 25 / 2 | 6.8 | 1.0 | 575.0 |
| AOI22xp5_ASAP7_75t_R | 3136 | 5.4 | 27.7 | -5.2 | 770 / 710 / 852 / 451 / 335 / 18 / 0 | 4.9 | 1.4 | 4.9 |
| OAI211xp5_ASAP7_75t_SL | 1960 | 6.8 | 5378.4 | -6.7 | 280 / 479 / 561 / 307 / 277 / 51 / 5 | 6.8 | 1.1 | 10607.5 |
| XOR2xp5_ASAP7_75t_L | 784 | 10.5 | 41.6 | -10.5 | 84 / 142 / 153 / 101 / 156 / 148 / 0 | 10.0 | 1.1 | 7.7 |
| BUFx4_ASAP7_75t_R | 196 | 15.2 | 32.7 | -15.2 | 0 / 23 / 49 / 24 / 69 / 31 / 0 | 14.8 | 2.3 | 5.5 |
| INVx1 cell_rise | 49 | 4.8 | 20.5 | -4.8 | 12 / 13 / 16 / 6 / 2 / 0 / 0 | 4.7 | 1.3 | 2.8 |
| INVx1 cell_fall | 49 | 3.3 | 18.9 | -1.1 | 16 / 15 / 11 / 5 / 2 / 0 / 0 | 3.3 | 1.8 | 3.1 |
| INVx1 rise_transition | 49 | 6.6 | 19.9 | -6.6 | 11 / 9 / 18 / 7 / 4 / 0 / 0 | 5.0 | 1.8 | 3.3 |
| INVx1 fall_transition | 49 | 5.2 | 18.8 | -5.2 | 14 / 10 / 16 / 7 / 2 / 0 / 0 | 4.0 | 2.3 | 3.4 |
| NAND2xp33 cell_rise | 98 | 6.4 | 25.8 | -6.4 | 16 / 23 / 30 / 17 / 11 / 1 / 0 | 5.8 | 1.0 | 2.2 |
| NAND2xp33 cell_fall | 98 | 3.9 | 93.6 | -1.6 | 37 / 19 / 18 / 7 / 14 / 1 / 2 | 3.5 | 1.4 | 93.0 |
| NAND2xp33 rise_transition | 98 | 7.9 | 24.5 | -7.9 | 22 / 16 / 24 / 15 / 21 / 0 / 0 | 7.4 | 0.9 | 2.4 |
| NAND2xp33 fall_transition | 98 | 3.4 | 22.5 | -3.4 | 39 / 26 / 19 / 8 / 6 / 0 / 0 | 2.8 | 1.4 | 3.4 |
| NOR3xp33 cell_rise | 147 | 9.1 | 32.6 | -9.1 | 14 / 28 / 39 / 21 / 37 / 8 / 0 | 8.7 | 0.8 | 3.5 |
| NOR3xp33 cell_fall | 147 | 5.6 | 297.7 | -3.5 | 33 / 35 / 29 / 18 / 23 / 7 / 2 | 5.3 | 1.0 | 575.0 |
| NOR3xp33 rise_transition | 147 | 8.7 | 29.0 | -8.7 | 16 / 33 / 30 / 31 / 31 / 6 / 0 | 7.9 | 0.8 | 4.0 |
| NOR3xp33 fall_transition | 147 | 4.6 | 31.1 | -4.6 | 35 / 44 / 38 / 13 / 13 / 4 / 0 | 4.8 | 1.4 | 4.0 |
| AOI22xp5 cell_rise | 784 | 5.6 | 27.7 | -5.6 | 161 / 200 / 207 / 131 / 83 / 2 / 0 | 5.8 | 1.2 | 3.3 |
| AOI22xp5 cell_fall | 784 | 3.2 | 25.7 | -1.6 | 263 / 232 / 165 / 78 / 42 / 4 / 0 | 3.8 | 1.5 | 2.8 |
| AOI22xp5 rise_transition | 784 | 7.3 | 26.9 | -7.3 | 146 / 111 / 245 / 147 / 129 / 6 / 0 | 7.0 | 1.2 | 4.5 |
| AOI22xp5 fall_transition | 784 | 5.2 | 26.7 | -5.2 | 200 / 167 / 235 / 95 / 81 / 6 / 0 | 5.0 | 2.1 | 4.9 |
| OAI211xp5 cell_rise | 490 | 7.4 | 31.8 | -7.4 | 33 / 115 / 173 / 90 / 73 / 6 / 0 | 7.9 | 0.9 | 3.1 |
| OAI211xp5 cell_fall | 490 | 5.3 | 5378.4 | -3.9 | 150 / 91 / 84 / 50 / 88 / 22 / 5 | 4.5 | 1.3 | 10607.5 |
| OAI211xp5 rise_transition | 490 | 8.4 | 33.2 | -8.4 | 42 / 96 / 166 / 108 / 68 / 10 / 0 | 8.3 | 1.0 | 4.8 |
| OAI211xp5 fall_transition | 490 | 5.3 | 29.0 | -5.3 | 55 / 177 / 138 / 59 / 48 / 13 / 0 | 5.0 | 1.2 | 6.3 |
| XOR2xp5 cell_rise | 196 | 12.1 | 38.7 | -12.1 | 12 / 40 / 34 / 27 / 45 / 38 / 0 | 11.6 | 1.0 | 6.8 |
| XOR2xp5 cell_fall | 196 | 12.3 | 39.8 | -12.3 | 29 / 22 / 34 / 27 / 40 / 44 / 0 | 12.0 | 1.5 | 7.7 |
| XOR2xp5 rise_transition | 196 | 9.8 | 38.1 | -9.8 | 23 / 36 / 42 / 22 / 39 / 34 / 0 | 8.8 | 1.0 | 4.4 |
| XOR2xp5 fall_transition | 196 | 8.8 | 41.6 | -8.8 | 20 / 44 / 43 / 25 / 32 / 32 / 0 | 8.5 | 1.5 | 3.9 |
| BUFx4 cell_rise | 49 | 17.9 | 32.3 | -17.9 | 0 / 0 / 12 / 9 / 19 / 9 / 0 | 18.5 | 1.5 | 3.9 |
| BUFx4 cell_fall | 49 | 19.7 | 32.7 | -19.7 | 0 / 3 / 8 / 6 / 23 / 9 / 0 | 21.2 | 2.0 | 5.5 |
| BUFx4 rise_transition | 49 | 9.6 | 28.9 | -9.6 | 0 / 7 / 18 / 6 / 12 / 6 / 0 | 6.7 | 2.8 | 3.8 |
| BUFx4 fall_transition | 49 | 10.2 | 29.8 | -10.2 | 0 / 13 / 11 / 3 / 15 / 7 / 0 | 7.8 | 2.3 | 3.4 |

Input pin capacitance (fF):

| corner | cell | pin | rise zapex | rise shipped | fall zapex | fall shipped |
| --- | --- | --- | --- | --- | --- | --- |
| ff_0p77v_0c | INVx1_ASAP7_75t_R | A | 0.3887 | 0.683678 | 0.3887 | 0.683716 |
| ff_0p77v_0c | NAND2xp33_ASAP7_75t_L | A | 0.2072 | 0.385349 | 0.2044 | 0.378271 |
| ff_0p77v_0c | NAND2xp33_ASAP7_75t_L | B | 0.2081 | 0.393865 | 0.2081 | 0.393714 |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | A | 0.3714 | 0.617283 | 0.3714 | 0.617602 |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | B | 0.3680 | 0.567384 | 0.3680 | 0.572676 |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | C | 0.3667 | 0.57979 | 0.3667 | 0.584806 |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | A1 | 0.3776 | 0.572493 | 0.3710 | 0.572256 |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | A2 | 0.3798 | 0.607441 | 0.3798 | 0.615126 |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | B1 | 0.3864 | 0.613453 | 0.3799 | 0.604446 |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | B2 | 0.3887 | 0.647479 | 0.3887 | 0.647777 |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | A1 | 0.3684 | 0.582664 | 0.3684 | 0.5834 |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | A2 | 0.3706 | 0.618484 | 0.3706 | 0.618111 |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | B | 0.3699 | 0.566899 | 0.3679 | 0.564601 |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | C | 0.3691 | 0.569882 | 0.3666 | 0.566969 |
| ff_0p77v_0c | XOR2xp5_ASAP7_75t_L | A | 0.6929 | 1.15087 | 0.6884 | 1.14951 |
| ff_0p77v_0c | XOR2xp5_ASAP7_75t_L | B | 0.5785 | 1.14248 | 0.5785 | 1.00683 |
| ff_0p77v_0c | BUFx4_ASAP7_75t_R | A | 0.2591 | 0.581966 | 0.2591 | 0.581489 |


## Judged by the kit's tables: what is written, what is left out

Each cell of the candidate library at a shipped corner, per kind of entry, by the gate's own metric on that cell (median |ZAPEX/shipped - 1|; power and constraint relative to the table's peak; a flop's constraint per arc), bound 25 % (the specification's, plain netlists). A cell whose timing or pin capacitance misses is left out of the written library; leakage or internal power alone: those groups; a constraint arc: that arc (`reports/unmet.md`). What stays is judged again by its arc and path replay (`make verify`, reports/paths.md).

| corner | cell | delay | transition | capacitance | power | leakage | constraint | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 3.8 | 4.5 | 47.4* | 19.4 | 28.3* | - | left out: cell, leakage_power groups |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 4.9 | 3.9 | 51.1* | 4.7 | 41.9* | - | left out: cell, leakage_power groups |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 7.5 | 6.5 | 41.2* | 4.1 | 17.7 | - | left out: cell |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 4.4 | 5.9 | 41.5* | 35.1* | 29.2* | - | left out: cell, internal_power groups, leakage_power groups |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 6.2 | 7.1 | 40.2* | 6.7 | 41.3* | - | left out: cell, leakage_power groups |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 11.8 | 8.7 | 45.9* | 14.6 | 35.4* | - | left out: cell, leakage_power groups |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 19.4 | 7.7 | 59.7* | 9.5 | 27.5* | - | left out: cell, leakage_power groups |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_R | 36.0* | 14.1 | 49.5* | - | - | 18.8 | left out: cell |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_L | 35.8* | 14.1 | 47.8* | - | - | 39.2* | left out: cell, timing arc D <- CLK hold_rising |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_SL | 35.1* | 13.8 | 46.0* | - | - | 29.9* | left out: cell, timing arc D <- CLK hold_rising |
| tt_0p70v_25c | DFFLQNx1_ASAP7_75t_R | 38.7* | 14.1 | 49.8* | - | - | 16.3 | left out: cell |
| ss_0p63v_100c | INVx1_ASAP7_75t_R | 4.7 | 5.3 | 50.8* | 13.7 | 28.5* | - | left out: cell, leakage_power groups |
| ss_0p63v_100c | NAND2xp33_ASAP7_75t_L | 5.1 | 4.0 | 54.5* | 9.0 | 39.9* | - | left out: cell, leakage_power groups |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | 6.7 | 5.6 | 44.3* | 8.0 | 14.2 | - | left out: cell |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | 5.1 | 5.9 | 44.6* | 35.0* | 38.8* | - | left out: cell, internal_power groups, leakage_power groups |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | 5.9 | 6.0 | 43.5* | 12.0 | 38.6* | - | left out: cell, leakage_power groups |
| ss_0p63v_100c | XOR2xp5_ASAP7_75t_L | 11.2 | 7.5 | 49.0* | 14.5 | 27.9* | - | left out: cell, leakage_power groups |
| ss_0p63v_100c | BUFx4_ASAP7_75t_R | 19.2 | 5.5 | 62.8* | 10.4 | 26.1* | - | left out: cell, leakage_power groups |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_R | 36.5* | 13.2 | 52.7* | - | - | 18.9 | left out: cell |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_L | 36.0* | 13.6 | 50.9* | - | - | 27.2* | left out: cell, timing arc D <- CLK hold_rising |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_SL | 35.2* | 14.0 | 49.3* | - | - | 27.8* | left out: cell, timing arc D <- CLK hold_rising |
| ss_0p63v_100c | DFFLQNx1_ASAP7_75t_R | 40.6* | 13.3 | 53.0* | - | - | 19.1 | left out: cell |
| ff_0p77v_0c | INVx1_ASAP7_75t_R | 4.0 | 5.8 | 43.1* | 12.4 | 26.1* | - | left out: cell, leakage_power groups |
| ff_0p77v_0c | NAND2xp33_ASAP7_75t_L | 5.1 | 4.6 | 46.7* | 3.3 | 38.8* | - | left out: cell, leakage_power groups |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | 7.7 | 6.0 | 37.0* | 5.5 | 20.8 | - | left out: cell |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | 4.4 | 6.1 | 37.3* | 22.0 | 22.3 | - | left out: cell |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | 6.7 | 6.9 | 36.1* | 7.4 | 41.0* | - | left out: cell, leakage_power groups |
| ff_0p77v_0c | XOR2xp5_ASAP7_75t_L | 12.2 | 9.4 | 41.3* | 12.3 | 38.1* | - | left out: cell, leakage_power groups |
| ff_0p77v_0c | BUFx4_ASAP7_75t_R | 18.8 | 10.0 | 55.5* | 15.2 | 21.6 | - | left out: cell |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_R | 34.6* | 14.6 | 45.2* | - | - | 28.6* | left out: cell, timing arc D <- CLK hold_rising |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_L | 34.8* | 14.3 | 43.5* | - | - | 40.8* | left out: cell, timing arc D <- CLK hold_rising |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_SL | 33.7* | 14.1 | 41.8* | - | - | 28.2* | left out: cell, timing arc D <- CLK hold_rising |
| ff_0p77v_0c | DFFLQNx1_ASAP7_75t_R | 36.3* | 14.9 | 45.4* | - | - | 15.1 | left out: cell |

`*`: beyond the bound (for constraints, the worst arc's median is shown).
