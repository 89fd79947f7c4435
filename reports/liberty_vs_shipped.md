# ZAPEX Liberty against the shipped ASAP7 tables (tt_0p70v_25c, ss_0p63v_100c, ff_0p77v_0c)

Regenerate: `make lib` (or `.venv/bin/python -m zapex lib`). Per-entry data: `out/reports/liberty_vs_shipped.csv`; cache key of each ZAPEX entry: `out/lib/<cell>__<corner>.keys.csv`.

## Every shipped corner in the list

Same rules at every corner: the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic R and C, resistors below 0.001 ohm raised to it), linear input ramps, the kit's card of the corner's process (7nm_TT/SS/FF.pm) at the shipped library's own nom_voltage and nom_temperature, read from its header; nothing tuned toward the shipped numbers. Per-entry data (with `corner`): `out/reports/liberty_vs_shipped.csv`.

| corner | entries | median abs % | worst abs % | median signed % | near-zero delay entries | worst abs % of the others |
| --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | 7252 | 2.3 | 3291.3 | +1.2 | 54 | 27.7 |
| ss_0p63v_100c | 7252 | 3.4 | 1591.6 | +2.7 | 33 | 37.1 |
| ff_0p77v_0c | 7252 | 1.8 | 4806.5 | +0.3 | 102 | 24.3 |

Near-zero delay entries: |shipped cell_rise/cell_fall| < 5 % of the input ramp (slew/0.8); they stay in every statistic, the last column only shows what the worst is without them.

![error histograms per corner](liberty_vs_shipped_corners.png)

## tt_0p70v_25c against the shipped TT library

Overall: 7252 entries, median |error| **2.3%** (bound <= 10.00 % per cell and kind of entry, extracted netlists).

| group | entries | median abs % | p90 abs % | max abs % | median signed % | histogram abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 1813 | 1.9 | 3.8 | 19.2 | -0.3 | 943 / 807 / 49 / 10 / 4 / 0 / 0 |
| cell_fall | 1813 | 3.7 | 12.9 | 3291.3 | +3.7 | 348 / 887 / 318 / 114 / 93 / 30 / 23 |
| rise_transition | 1813 | 2.0 | 5.8 | 10.7 | +0.1 | 893 / 637 / 279 / 4 / 0 / 0 / 0 |
| fall_transition | 1813 | 2.2 | 4.4 | 13.9 | +1.2 | 784 / 917 / 105 / 7 / 0 / 0 / 0 |
| INVx1_ASAP7_75t_R | 196 | 2.7 | 7.0 | 23.4 | +1.0 | 57 / 97 / 34 / 5 / 3 / 0 / 0 |
| NAND2xp33_ASAP7_75t_L | 392 | 2.5 | 5.9 | 452.7 | +1.5 | 164 / 175 / 33 / 7 / 7 / 3 / 3 |
| NOR3xp33_ASAP7_75t_SL | 588 | 1.9 | 6.2 | 237.4 | +0.5 | 311 / 191 / 54 / 10 / 11 / 6 / 5 |
| AOI22xp5_ASAP7_75t_R | 3136 | 2.4 | 5.8 | 26.7 | +1.7 | 1061 / 1581 / 390 / 63 / 39 / 2 / 0 |
| OAI211xp5_ASAP7_75t_SL | 1960 | 2.2 | 6.2 | 3291.3 | +0.3 | 927 / 752 / 192 / 30 / 27 / 17 / 15 |
| XOR2xp5_ASAP7_75t_L | 784 | 1.9 | 4.4 | 42.4 | +1.7 | 400 / 316 / 37 / 19 / 10 / 2 / 0 |
| BUFx4_ASAP7_75t_R | 196 | 2.8 | 4.5 | 10.5 | +2.3 | 48 / 136 / 11 / 1 / 0 / 0 / 0 |
| INVx1 cell_rise | 49 | 2.4 | 5.0 | 5.4 | -0.2 | 19 / 25 / 5 / 0 / 0 / 0 / 0 |
| INVx1 cell_fall | 49 | 3.0 | 11.7 | 23.4 | +3.0 | 15 / 22 / 6 / 3 / 3 / 0 / 0 |
| INVx1 rise_transition | 49 | 2.2 | 7.4 | 10.5 | +0.1 | 13 / 22 / 12 / 2 / 0 / 0 / 0 |
| INVx1 fall_transition | 49 | 4.0 | 7.0 | 9.3 | +1.3 | 10 / 28 / 11 / 0 / 0 / 0 / 0 |
| NAND2xp33 cell_rise | 98 | 1.7 | 4.0 | 4.8 | -0.7 | 57 / 41 / 0 / 0 / 0 / 0 / 0 |
| NAND2xp33 cell_fall | 98 | 4.4 | 17.4 | 452.7 | +4.4 | 13 / 52 / 13 / 7 / 7 / 3 / 3 |
| NAND2xp33 rise_transition | 98 | 1.7 | 6.1 | 7.6 | -0.8 | 56 / 24 / 18 / 0 / 0 / 0 / 0 |
| NAND2xp33 fall_transition | 98 | 2.5 | 3.5 | 6.4 | +2.2 | 38 / 58 / 2 / 0 / 0 / 0 / 0 |
| NOR3xp33 cell_rise | 147 | 1.8 | 4.1 | 7.3 | -1.2 | 86 / 52 / 9 / 0 / 0 / 0 / 0 |
| NOR3xp33 cell_fall | 147 | 2.6 | 21.0 | 237.4 | +2.6 | 65 / 35 / 17 / 8 / 11 / 6 / 5 |
| NOR3xp33 rise_transition | 147 | 1.3 | 6.1 | 10.7 | -0.3 | 92 / 31 / 22 / 2 / 0 / 0 / 0 |
| NOR3xp33 fall_transition | 147 | 2.1 | 4.1 | 6.2 | +0.6 | 68 / 73 / 6 / 0 / 0 / 0 / 0 |
| AOI22xp5 cell_rise | 784 | 1.8 | 3.6 | 5.3 | +0.2 | 417 / 361 / 6 / 0 / 0 / 0 / 0 |
| AOI22xp5 cell_fall | 784 | 4.4 | 11.5 | 26.7 | +4.4 | 133 / 343 / 211 / 56 / 39 / 2 / 0 |
| AOI22xp5 rise_transition | 784 | 2.2 | 5.2 | 9.3 | +0.5 | 304 / 390 / 90 / 0 / 0 / 0 / 0 |
| AOI22xp5 fall_transition | 784 | 3.4 | 5.1 | 13.9 | +1.9 | 207 / 487 / 83 / 7 / 0 / 0 / 0 |
| OAI211xp5 cell_rise | 490 | 1.9 | 3.7 | 4.9 | -1.9 | 256 / 234 / 0 / 0 / 0 / 0 / 0 |
| OAI211xp5 cell_fall | 490 | 3.7 | 17.5 | 3291.3 | +3.7 | 57 / 287 / 57 / 30 / 27 / 17 / 15 |
| OAI211xp5 rise_transition | 490 | 1.8 | 6.5 | 9.8 | -1.7 | 258 / 97 / 135 / 0 / 0 / 0 / 0 |
| OAI211xp5 fall_transition | 490 | 1.2 | 2.3 | 4.8 | +0.5 | 356 / 134 / 0 / 0 / 0 / 0 / 0 |
| XOR2xp5 cell_rise | 196 | 2.0 | 7.7 | 19.2 | +2.0 | 96 / 66 / 21 / 9 / 4 / 0 / 0 |
| XOR2xp5 cell_fall | 196 | 3.0 | 9.2 | 42.4 | +3.0 | 49 / 115 / 14 / 10 / 6 / 2 / 0 |
| XOR2xp5 rise_transition | 196 | 1.7 | 2.9 | 5.1 | +1.3 | 155 / 40 / 1 / 0 / 0 / 0 / 0 |
| XOR2xp5 fall_transition | 196 | 1.9 | 3.1 | 5.8 | +1.3 | 100 / 95 / 1 / 0 / 0 / 0 / 0 |
| BUFx4 cell_rise | 49 | 2.8 | 6.4 | 10.5 | +2.8 | 12 / 28 / 8 / 1 / 0 / 0 / 0 |
| BUFx4 cell_fall | 49 | 3.4 | 4.5 | 5.0 | +3.4 | 16 / 33 / 0 / 0 / 0 / 0 / 0 |
| BUFx4 rise_transition | 49 | 2.1 | 2.3 | 5.2 | +2.1 | 15 / 33 / 1 / 0 / 0 / 0 / 0 |
| BUFx4 fall_transition | 49 | 3.7 | 4.0 | 7.0 | +3.5 | 5 / 42 / 2 / 0 / 0 / 0 / 0 |

## What lies above the ramp-driven INVx1 level (~4%)

- Every ZAPEX number is from the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic R and C, resistors below 0.001 ohm raised to it), the kind of netlist the shipped tables were characterised from. What remains differs in the model: the kit's BSIM-CMG here is 111, the shipped tables were made with 107 (the kit notes, the model version: on four cells 1.3 % median with 107 against 3.1 % with 111, the worst points at slow rising inputs and the smallest load).
- Inputs: linear ramp (10-90% = index slew, full swing over slew/0.8) against Liberate's `normalized_driver_waveform` (PreDriver20.5); the shape difference shows most at the largest slews and smallest loads, where the worst entries of INVx1/NAND2 sit.
- Pin capacitance is compared below; ZAPEX's values come from the charge drawn by the ideal ramp source (`.measure integ i(Vin)`) over each edge's window, at the 40 ps slew, smallest-load point, max over side states.
Nothing was tuned toward the shipped numbers.

![error histograms](liberty_vs_shipped.png)

## Input pin capacitance (ZAPEX vs shipped, fF)

| cell | pin | rise zapex | rise shipped | fall zapex | fall shipped |
| --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | A | 0.6151 | 0.619928 | 0.6151 | 0.619647 |
| NAND2xp33_ASAP7_75t_L | A | 0.3445 | 0.349482 | 0.3399 | 0.343504 |
| NAND2xp33_ASAP7_75t_L | B | 0.3662 | 0.358811 | 0.3662 | 0.358565 |
| NOR3xp33_ASAP7_75t_SL | A | 0.5483 | 0.556364 | 0.5483 | 0.556099 |
| NOR3xp33_ASAP7_75t_SL | B | 0.5013 | 0.506506 | 0.5012 | 0.511651 |
| NOR3xp33_ASAP7_75t_SL | C | 0.5138 | 0.519004 | 0.5138 | 0.523432 |
| AOI22xp5_ASAP7_75t_R | A1 | 0.5037 | 0.509756 | 0.4968 | 0.509082 |
| AOI22xp5_ASAP7_75t_R | A2 | 0.5373 | 0.544106 | 0.5373 | 0.551941 |
| AOI22xp5_ASAP7_75t_R | B1 | 0.5413 | 0.549289 | 0.5345 | 0.541345 |
| AOI22xp5_ASAP7_75t_R | B2 | 0.5746 | 0.58294 | 0.5745 | 0.583476 |
| OAI211xp5_ASAP7_75t_SL | A1 | 0.5128 | 0.520173 | 0.5128 | 0.521349 |
| OAI211xp5_ASAP7_75t_SL | A2 | 0.5460 | 0.555194 | 0.5460 | 0.555628 |
| OAI211xp5_ASAP7_75t_SL | B | 0.4976 | 0.504605 | 0.4960 | 0.502158 |
| OAI211xp5_ASAP7_75t_SL | C | 0.4994 | 0.507334 | 0.4971 | 0.503855 |
| XOR2xp5_ASAP7_75t_L | A | 1.0099 | 1.02719 | 1.0061 | 1.02639 |
| XOR2xp5_ASAP7_75t_L | B | 0.8665 | 1.0243 | 0.8666 | 0.920383 |
| BUFx4_ASAP7_75t_R | A | 0.5368 | 0.538751 | 0.5368 | 0.538594 |

## ss_0p63v_100c against the shipped SS library

7252 entries: median |error| **3.4 %**, worst 1591.6 %, median signed +2.7 %; worst entry -1591.6 %: OAI211xp5_ASAP7_75t_SL Y<-C when (A1 * A2 * B) cell_fall at slew 320 ps, load 0.36 fF (ZAPEX 4.6496 ps, shipped -0.3117 ps). 33 entries are near-zero delays (|shipped| < 5 % of the input ramp slew/0.8: the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay and the relative error says little); over the other 7219 the worst entry +37.1 %: NAND2xp33_ASAP7_75t_L Y<-A cell_fall at slew 320 ps, load 0.72 fF (ZAPEX 28.5794 ps, shipped 20.8447 ps).

Measured split (all 7252 entries that also exist at tt_0p70v_25c): the same entries miss the shipped TT table by median 2.3 %; the corner scaling (ZAPEX ss_0p63v_100c/TT ratio against the shipped ratio) differs by median 1.7 % (signed +1.6 %). Most of the error is already there at TT, i.e. it has the TT causes below (the model version, ramp against driver waveform), not a process-card cause.

| group | entries | median abs % | worst abs % | median signed % | histogram abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) | median abs TT error of the same entries % | median abs scaling error % | worst abs scaling error % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 1813 | 2.5 | 17.6 | +1.1 | 739 / 1006 / 55 / 10 / 3 / 0 / 0 | 1.9 | 1.4 | 3.9 |
| cell_fall | 1813 | 5.7 | 1591.6 | +5.7 | 188 / 491 / 896 / 110 / 80 / 35 / 13 | 3.7 | 2.1 | 3996.7 |
| rise_transition | 1813 | 2.8 | 10.4 | +1.7 | 542 / 1105 / 165 / 1 / 0 / 0 / 0 | 2.0 | 1.4 | 5.4 |
| fall_transition | 1813 | 3.8 | 15.4 | +3.2 | 525 / 688 / 593 / 6 / 1 / 0 / 0 | 2.2 | 2.2 | 9.4 |
| INVx1_ASAP7_75t_R | 196 | 3.6 | 19.7 | +2.9 | 45 / 86 / 60 / 4 / 1 / 0 / 0 | 2.7 | 2.6 | 6.0 |
| NAND2xp33_ASAP7_75t_L | 392 | 3.2 | 69.9 | +2.8 | 97 / 173 / 105 / 6 / 6 / 4 / 1 | 2.5 | 1.8 | 69.3 |
| NOR3xp33_ASAP7_75t_SL | 588 | 2.5 | 240.6 | +1.7 | 202 / 302 / 53 / 9 / 10 / 9 / 3 | 1.9 | 1.4 | 2046.0 |
| AOI22xp5_ASAP7_75t_R | 3136 | 3.6 | 23.1 | +3.4 | 774 / 1349 / 927 / 60 / 26 / 0 / 0 | 2.4 | 2.2 | 9.6 |
| OAI211xp5_ASAP7_75t_SL | 1960 | 2.8 | 1591.6 | +1.8 | 651 / 886 / 331 / 31 / 32 / 20 / 9 | 2.2 | 1.4 | 3996.7 |
| XOR2xp5_ASAP7_75t_L | 784 | 3.0 | 34.1 | +2.9 | 201 / 400 / 155 / 17 / 9 / 2 / 0 | 1.9 | 1.3 | 5.8 |
| BUFx4_ASAP7_75t_R | 196 | 4.3 | 8.6 | +4.2 | 24 / 94 / 78 / 0 / 0 / 0 / 0 | 2.8 | 1.9 | 5.9 |
| INVx1 cell_rise | 49 | 2.9 | 4.8 | +1.4 | 18 / 31 / 0 / 0 / 0 / 0 / 0 | 2.4 | 1.7 | 3.3 |
| INVx1 cell_fall | 49 | 4.8 | 19.7 | +4.8 | 12 / 13 / 20 / 3 / 1 / 0 / 0 | 3.0 | 3.1 | 3.9 |
| INVx1 rise_transition | 49 | 3.6 | 10.4 | +2.0 | 10 / 30 / 8 / 1 / 0 / 0 / 0 | 2.2 | 1.9 | 5.4 |
| INVx1 fall_transition | 49 | 6.9 | 8.8 | +3.4 | 5 / 12 / 32 / 0 / 0 / 0 / 0 | 4.0 | 2.9 | 6.0 |
| NAND2xp33 cell_rise | 98 | 2.5 | 4.5 | +0.0 | 41 / 57 / 0 / 0 / 0 / 0 / 0 | 1.7 | 1.4 | 3.4 |
| NAND2xp33 cell_fall | 98 | 6.5 | 69.9 | +6.5 | 7 / 16 / 58 / 6 / 6 / 4 / 1 | 4.4 | 2.4 | 69.3 |
| NAND2xp33 rise_transition | 98 | 2.8 | 7.7 | +1.7 | 21 / 67 / 10 / 0 / 0 / 0 / 0 | 1.7 | 1.2 | 4.0 |
| NAND2xp33 fall_transition | 98 | 4.0 | 5.7 | +3.9 | 28 / 33 / 37 / 0 / 0 / 0 / 0 | 2.5 | 2.2 | 4.8 |
| NOR3xp33 cell_rise | 147 | 2.5 | 9.7 | +0.3 | 54 / 81 / 12 / 0 / 0 / 0 / 0 | 1.8 | 1.1 | 3.4 |
| NOR3xp33 cell_fall | 147 | 4.2 | 240.6 | +4.2 | 39 / 58 / 19 / 9 / 10 / 9 / 3 | 2.6 | 1.8 | 2046.0 |
| NOR3xp33 rise_transition | 147 | 2.2 | 8.7 | +1.0 | 61 / 71 / 15 / 0 / 0 / 0 / 0 | 1.3 | 1.3 | 3.4 |
| NOR3xp33 fall_transition | 147 | 3.1 | 6.9 | +1.3 | 48 / 92 / 7 / 0 / 0 / 0 / 0 | 2.1 | 1.8 | 4.5 |
| AOI22xp5 cell_rise | 784 | 2.2 | 4.6 | +1.6 | 352 / 432 / 0 / 0 / 0 / 0 / 0 | 1.8 | 1.7 | 3.9 |
| AOI22xp5 cell_fall | 784 | 6.7 | 23.1 | +6.7 | 75 / 169 / 461 / 54 / 25 / 0 / 0 | 4.4 | 2.9 | 9.6 |
| AOI22xp5 rise_transition | 784 | 3.4 | 9.3 | +2.5 | 199 / 545 / 40 / 0 / 0 / 0 / 0 | 2.2 | 1.4 | 5.2 |
| AOI22xp5 fall_transition | 784 | 6.1 | 15.4 | +5.0 | 148 / 203 / 426 / 6 / 1 / 0 / 0 | 3.4 | 2.8 | 9.4 |
| OAI211xp5 cell_rise | 490 | 2.3 | 5.3 | -1.6 | 205 / 282 / 3 / 0 / 0 / 0 / 0 | 1.9 | 1.2 | 2.6 |
| OAI211xp5 cell_fall | 490 | 5.6 | 1591.6 | +5.6 | 23 / 139 / 236 / 31 / 32 / 20 / 9 | 3.7 | 1.9 | 3996.7 |
| OAI211xp5 rise_transition | 490 | 2.1 | 8.5 | +0.2 | 190 / 208 / 92 / 0 / 0 / 0 / 0 | 1.8 | 1.2 | 2.7 |
| OAI211xp5 fall_transition | 490 | 2.3 | 4.6 | +2.0 | 233 / 257 / 0 / 0 / 0 / 0 / 0 | 1.2 | 1.7 | 3.3 |
| XOR2xp5 cell_rise | 196 | 3.3 | 17.6 | +3.3 | 63 / 96 / 24 / 10 / 3 / 0 / 0 | 2.0 | 1.0 | 2.5 |
| XOR2xp5 cell_fall | 196 | 4.8 | 34.1 | +4.8 | 22 / 81 / 78 / 7 / 6 / 2 / 0 | 3.0 | 1.6 | 5.8 |
| XOR2xp5 rise_transition | 196 | 2.6 | 4.6 | +2.4 | 56 / 140 / 0 / 0 / 0 / 0 / 0 | 1.7 | 1.2 | 3.3 |
| XOR2xp5 fall_transition | 196 | 3.8 | 5.3 | +3.7 | 60 / 83 / 53 / 0 / 0 / 0 / 0 | 1.9 | 2.1 | 4.4 |
| BUFx4 cell_rise | 49 | 4.3 | 8.6 | +4.3 | 6 / 27 / 16 / 0 / 0 / 0 / 0 | 2.8 | 1.5 | 3.1 |
| BUFx4 cell_fall | 49 | 5.0 | 7.9 | +5.0 | 10 / 15 / 24 / 0 / 0 / 0 / 0 | 3.4 | 2.3 | 3.0 |
| BUFx4 rise_transition | 49 | 3.5 | 4.5 | +3.5 | 5 / 44 / 0 / 0 / 0 / 0 / 0 | 2.1 | 1.4 | 4.8 |
| BUFx4 fall_transition | 49 | 6.1 | 6.8 | +6.1 | 3 / 8 / 38 / 0 / 0 / 0 / 0 | 3.7 | 2.8 | 5.9 |

Input pin capacitance (fF):

| corner | cell | pin | rise zapex | rise shipped | fall zapex | fall shipped |
| --- | --- | --- | --- | --- | --- | --- |
| ss_0p63v_100c | INVx1_ASAP7_75t_R | A | 0.5741 | 0.578766 | 0.5741 | 0.578112 |
| ss_0p63v_100c | NAND2xp33_ASAP7_75t_L | A | 0.3212 | 0.325086 | 0.3186 | 0.321305 |
| ss_0p63v_100c | NAND2xp33_ASAP7_75t_L | B | 0.3431 | 0.335357 | 0.3431 | 0.334972 |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | A | 0.5090 | 0.516355 | 0.5090 | 0.515141 |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | B | 0.4641 | 0.468541 | 0.4641 | 0.471065 |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | C | 0.4771 | 0.48171 | 0.4771 | 0.48357 |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | A1 | 0.4659 | 0.471418 | 0.4607 | 0.469587 |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | A2 | 0.4993 | 0.505055 | 0.4993 | 0.509718 |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | B1 | 0.5005 | 0.508004 | 0.4955 | 0.501465 |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | B2 | 0.5336 | 0.542195 | 0.5336 | 0.541389 |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | A1 | 0.4725 | 0.478892 | 0.4724 | 0.480048 |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | A2 | 0.5049 | 0.514767 | 0.5049 | 0.513882 |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | B | 0.4566 | 0.461993 | 0.4563 | 0.461594 |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | C | 0.4582 | 0.465916 | 0.4575 | 0.463674 |
| ss_0p63v_100c | XOR2xp5_ASAP7_75t_L | A | 0.9374 | 0.953491 | 0.9355 | 0.949859 |
| ss_0p63v_100c | XOR2xp5_ASAP7_75t_L | B | 0.8055 | 0.950186 | 0.8061 | 0.860258 |
| ss_0p63v_100c | BUFx4_ASAP7_75t_R | A | 0.5095 | 0.511385 | 0.5095 | 0.510635 |


## ff_0p77v_0c against the shipped FF library

7252 entries: median |error| **1.8 %**, worst 4806.5 %, median signed +0.3 %; worst entry -4806.5 %: OAI211xp5_ASAP7_75t_SL Y<-C when (!A1 * A2 * B) cell_fall at slew 160 ps, load 0.36 fF (ZAPEX 1.1559 ps, shipped -0.0246 ps). 102 entries are near-zero delays (|shipped| < 5 % of the input ramp slew/0.8: the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay and the relative error says little); over the other 7150 the worst entry +24.3 %: AOI22xp5_ASAP7_75t_R Y<-A1 when (A2 * !B1 * !B2) cell_fall at slew 320 ps, load 0.36 fF (ZAPEX 24.9476 ps, shipped 20.0629 ps).

Measured split (all 7252 entries that also exist at tt_0p70v_25c): the same entries miss the shipped TT table by median 2.3 %; the corner scaling (ZAPEX ff_0p77v_0c/TT ratio against the shipped ratio) differs by median 1.2 % (signed -0.9 %). Most of the error is already there at TT, i.e. it has the TT causes below (the model version, ramp against driver waveform), not a process-card cause.

| group | entries | median abs % | worst abs % | median signed % | histogram abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) | median abs TT error of the same entries % | median abs scaling error % | worst abs scaling error % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 1813 | 1.7 | 21.2 | -0.7 | 1065 / 689 / 44 / 12 / 3 / 0 / 0 | 1.9 | 1.0 | 3.0 |
| cell_fall | 1813 | 2.6 | 4806.5 | +2.5 | 618 / 704 / 212 / 119 / 89 / 49 / 22 | 3.7 | 1.4 | 2998.3 |
| rise_transition | 1813 | 1.4 | 13.4 | -1.1 | 1041 / 461 / 301 / 10 / 0 / 0 / 0 | 2.0 | 1.0 | 6.3 |
| fall_transition | 1813 | 1.5 | 11.9 | +0.2 | 1183 / 553 / 71 / 6 / 0 / 0 / 0 | 2.2 | 1.5 | 7.7 |
| INVx1_ASAP7_75t_R | 196 | 2.3 | 29.2 | -0.0 | 85 / 76 / 27 / 4 / 3 / 1 / 0 | 2.7 | 2.0 | 5.8 |
| NAND2xp33_ASAP7_75t_L | 392 | 2.0 | 305.8 | +0.5 | 195 / 129 / 47 / 7 / 6 / 5 / 3 | 2.5 | 1.3 | 230.0 |
| NOR3xp33_ASAP7_75t_SL | 588 | 1.8 | 336.0 | -0.5 | 311 / 175 / 63 / 16 / 7 / 9 / 7 | 1.9 | 1.0 | 509.6 |
| AOI22xp5_ASAP7_75t_R | 3136 | 1.9 | 39.0 | +0.7 | 1614 / 1149 / 250 / 69 / 44 / 10 / 0 | 2.4 | 1.6 | 9.7 |
| OAI211xp5_ASAP7_75t_SL | 1960 | 1.8 | 4806.5 | -0.4 | 1042 / 641 / 190 / 31 / 24 / 21 / 11 | 2.2 | 0.9 | 2998.3 |
| XOR2xp5_ASAP7_75t_L | 784 | 1.4 | 71.0 | +0.9 | 552 / 161 / 42 / 17 / 8 / 3 / 1 | 1.9 | 1.0 | 20.1 |
| BUFx4_ASAP7_75t_R | 196 | 1.9 | 11.6 | +1.4 | 108 / 76 / 9 / 3 / 0 / 0 / 0 | 2.8 | 1.2 | 6.1 |
| INVx1 cell_rise | 49 | 2.3 | 5.3 | -0.7 | 22 / 22 / 5 / 0 / 0 / 0 / 0 | 2.4 | 1.5 | 2.7 |
| INVx1 cell_fall | 49 | 2.3 | 29.2 | +2.0 | 19 / 17 / 5 / 4 / 3 / 1 / 0 | 3.0 | 2.1 | 4.7 |
| INVx1 rise_transition | 49 | 1.3 | 8.6 | -1.3 | 26 / 12 / 11 / 0 / 0 / 0 / 0 | 2.2 | 2.2 | 4.1 |
| INVx1 fall_transition | 49 | 2.3 | 7.9 | -0.9 | 18 / 25 / 6 / 0 / 0 / 0 / 0 | 4.0 | 2.4 | 5.8 |
| NAND2xp33 cell_rise | 98 | 1.6 | 4.3 | -1.6 | 62 / 36 / 0 / 0 / 0 / 0 / 0 | 1.7 | 1.0 | 1.9 |
| NAND2xp33 cell_fall | 98 | 3.0 | 305.8 | +3.0 | 17 / 47 / 13 / 7 / 6 / 5 / 3 | 4.4 | 1.5 | 230.0 |
| NAND2xp33 rise_transition | 98 | 2.4 | 8.9 | -2.4 | 46 / 18 / 34 / 0 / 0 / 0 / 0 | 1.7 | 1.4 | 3.5 |
| NAND2xp33 fall_transition | 98 | 1.8 | 4.6 | +1.1 | 70 / 28 / 0 / 0 / 0 / 0 / 0 | 2.5 | 1.3 | 7.7 |
| NOR3xp33 cell_rise | 147 | 2.3 | 7.7 | -2.3 | 68 / 70 / 9 / 0 / 0 / 0 / 0 | 1.8 | 0.8 | 1.9 |
| NOR3xp33 cell_fall | 147 | 1.7 | 336.0 | +1.5 | 82 / 18 / 15 / 9 / 7 / 9 / 7 | 2.6 | 1.2 | 509.6 |
| NOR3xp33 rise_transition | 147 | 1.5 | 13.4 | -1.5 | 80 / 31 / 29 / 7 / 0 / 0 / 0 | 1.3 | 1.0 | 3.9 |
| NOR3xp33 fall_transition | 147 | 1.7 | 6.8 | -0.1 | 81 / 56 / 10 / 0 / 0 / 0 / 0 | 2.1 | 1.1 | 3.8 |
| AOI22xp5 cell_rise | 784 | 1.6 | 5.4 | -0.2 | 526 / 253 / 5 / 0 / 0 / 0 / 0 | 1.8 | 1.2 | 3.0 |
| AOI22xp5 cell_fall | 784 | 3.2 | 39.0 | +3.2 | 216 / 340 / 111 / 63 / 44 / 10 / 0 | 4.4 | 1.8 | 9.7 |
| AOI22xp5 rise_transition | 784 | 1.3 | 9.7 | -1.1 | 482 / 220 / 82 / 0 / 0 / 0 / 0 | 2.2 | 1.4 | 6.3 |
| AOI22xp5 fall_transition | 784 | 2.0 | 11.9 | +0.7 | 390 / 336 / 52 / 6 / 0 / 0 / 0 | 3.4 | 1.8 | 4.8 |
| OAI211xp5 cell_rise | 490 | 2.1 | 4.9 | -2.1 | 234 / 256 / 0 / 0 / 0 / 0 / 0 | 1.9 | 0.7 | 1.8 |
| OAI211xp5 cell_fall | 490 | 2.4 | 4806.5 | +2.4 | 158 / 195 / 53 / 28 / 24 / 21 / 11 | 3.7 | 1.3 | 2998.3 |
| OAI211xp5 rise_transition | 490 | 2.6 | 11.2 | -2.6 | 216 / 134 / 137 / 3 / 0 / 0 / 0 | 1.8 | 0.8 | 2.8 |
| OAI211xp5 fall_transition | 490 | 1.0 | 4.9 | -0.3 | 434 / 56 / 0 / 0 / 0 / 0 / 0 | 1.2 | 1.0 | 3.0 |
| XOR2xp5 cell_rise | 196 | 1.4 | 21.2 | +1.2 | 130 / 36 / 18 / 9 / 3 / 0 / 0 | 2.0 | 0.7 | 1.7 |
| XOR2xp5 cell_fall | 196 | 2.0 | 71.0 | +1.9 | 105 / 59 / 15 / 8 / 5 / 3 / 1 | 3.0 | 1.1 | 20.1 |
| XOR2xp5 rise_transition | 196 | 1.0 | 8.0 | +0.3 | 148 / 40 / 8 / 0 / 0 / 0 / 0 | 1.7 | 0.8 | 3.1 |
| XOR2xp5 fall_transition | 196 | 1.3 | 5.4 | -0.0 | 169 / 26 / 1 / 0 / 0 / 0 / 0 | 1.9 | 1.4 | 3.0 |
| BUFx4 cell_rise | 49 | 2.1 | 11.6 | +2.1 | 23 / 16 / 7 / 3 / 0 / 0 / 0 | 2.8 | 1.1 | 2.0 |
| BUFx4 cell_fall | 49 | 2.1 | 3.5 | +2.1 | 21 / 28 / 0 / 0 / 0 / 0 / 0 | 3.4 | 1.5 | 2.3 |
| BUFx4 rise_transition | 49 | 1.1 | 4.5 | +1.0 | 43 / 6 / 0 / 0 / 0 / 0 / 0 | 2.1 | 1.0 | 3.2 |
| BUFx4 fall_transition | 49 | 2.1 | 6.1 | +1.9 | 21 / 26 / 2 / 0 / 0 / 0 / 0 | 3.7 | 1.7 | 6.1 |

Input pin capacitance (fF):

| corner | cell | pin | rise zapex | rise shipped | fall zapex | fall shipped |
| --- | --- | --- | --- | --- | --- | --- |
| ff_0p77v_0c | INVx1_ASAP7_75t_R | A | 0.6780 | 0.683678 | 0.6780 | 0.683716 |
| ff_0p77v_0c | NAND2xp33_ASAP7_75t_L | A | 0.3790 | 0.385349 | 0.3742 | 0.378271 |
| ff_0p77v_0c | NAND2xp33_ASAP7_75t_L | B | 0.4007 | 0.393865 | 0.4007 | 0.393714 |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | A | 0.6091 | 0.617283 | 0.6091 | 0.617602 |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | B | 0.5610 | 0.567384 | 0.5610 | 0.572676 |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | C | 0.5738 | 0.57979 | 0.5738 | 0.584806 |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | A1 | 0.5653 | 0.572493 | 0.5587 | 0.572256 |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | A2 | 0.5995 | 0.607441 | 0.5995 | 0.615126 |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | B1 | 0.6036 | 0.613453 | 0.5971 | 0.604446 |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | B2 | 0.6374 | 0.647479 | 0.6374 | 0.647777 |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | A1 | 0.5739 | 0.582664 | 0.5739 | 0.5834 |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | A2 | 0.6076 | 0.618484 | 0.6076 | 0.618111 |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | B | 0.5592 | 0.566899 | 0.5572 | 0.564601 |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | C | 0.5610 | 0.569882 | 0.5585 | 0.566969 |
| ff_0p77v_0c | XOR2xp5_ASAP7_75t_L | A | 1.1293 | 1.15087 | 1.1252 | 1.14951 |
| ff_0p77v_0c | XOR2xp5_ASAP7_75t_L | B | 0.9593 | 1.14248 | 0.9593 | 1.00683 |
| ff_0p77v_0c | BUFx4_ASAP7_75t_R | A | 0.5787 | 0.581966 | 0.5788 | 0.581489 |


## Judged by the kit's tables: what is written, what is left out

Each cell of the candidate library at a shipped corner, per kind of entry, by the gate's own metric on that cell (median |ZAPEX/shipped - 1|; power and constraint relative to the table's peak; a flop's constraint per arc), bound <= 10.00 % (the specification's CI check for extracted netlists). A cell whose timing or pin capacitance misses is left out of the written library; leakage or internal power alone: those groups; a constraint arc: that arc (`reports/unmet.md`). What stays is judged again by its arc and path replay (`make verify`, reports/paths.md).

| corner | cell | delay | transition | capacitance | power | leakage | constraint | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 2.6 | 2.7 | 0.8 | 60.7* | 28.2* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 2.9 | 2.2 | 1.8 | 34.4* | 41.8* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 2.0 | 1.7 | 1.4 | 20.8* | 17.7* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 2.7 | 2.3 | 1.4 | 69.2* | 29.2* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 3.0 | 1.4 | 1.5 | 22.3* | 41.3* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 2.4 | 1.7 | 3.9 | 40.5* | 35.5* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 3.0 | 2.2 | 0.3 | 88.5* | 27.4* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_R | 4.8 | 3.4 | 1.0 | - | - | 5.5 | kept for the replay |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_L | 4.6 | 2.1 | 1.1 | - | - | 10.3* | left out: timing arc D <- CLK hold_rising |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_SL | 4.0 | 1.2 | 1.3 | - | - | 8.8 | kept for the replay |
| tt_0p70v_25c | DFFLQNx1_ASAP7_75t_R | 3.6 | 3.2 | 1.7 | - | - | 6.4 | kept for the replay |
| ss_0p63v_100c | INVx1_ASAP7_75t_R | 3.6 | 3.6 | 0.7 | 63.5* | 28.5* | - | left out: internal_power groups, leakage_power groups |
| ss_0p63v_100c | NAND2xp33_ASAP7_75t_L | 3.5 | 2.9 | 1.8 | 36.9* | 39.9* | - | left out: internal_power groups, leakage_power groups |
| ss_0p63v_100c | NOR3xp33_ASAP7_75t_SL | 2.9 | 2.2 | 1.3 | 12.4* | 14.2* | - | left out: internal_power groups, leakage_power groups |
| ss_0p63v_100c | AOI22xp5_ASAP7_75t_R | 3.7 | 3.6 | 1.5 | 70.2* | 38.9* | - | left out: internal_power groups, leakage_power groups |
| ss_0p63v_100c | OAI211xp5_ASAP7_75t_SL | 3.6 | 2.2 | 1.5 | 19.7* | 38.6* | - | left out: internal_power groups, leakage_power groups |
| ss_0p63v_100c | XOR2xp5_ASAP7_75t_L | 3.8 | 2.8 | 4.0 | 39.5* | 27.9* | - | left out: internal_power groups, leakage_power groups |
| ss_0p63v_100c | BUFx4_ASAP7_75t_R | 4.5 | 3.8 | 0.3 | 87.2* | 26.1* | - | left out: internal_power groups, leakage_power groups |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_R | 6.5 | 5.4 | 1.0 | - | - | 4.6 | kept for the replay |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_L | 6.1 | 4.0 | 1.2 | - | - | 8.9 | kept for the replay |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_SL | 5.5 | 2.3 | 1.1 | - | - | 7.3 | kept for the replay |
| ss_0p63v_100c | DFFLQNx1_ASAP7_75t_R | 5.3 | 5.6 | 2.0 | - | - | 2.7 | kept for the replay |
| ff_0p77v_0c | INVx1_ASAP7_75t_R | 2.3 | 2.3 | 0.8 | 37.8* | 26.1* | - | left out: internal_power groups, leakage_power groups |
| ff_0p77v_0c | NAND2xp33_ASAP7_75t_L | 2.5 | 1.8 | 1.7 | 24.4* | 38.9* | - | left out: internal_power groups, leakage_power groups |
| ff_0p77v_0c | NOR3xp33_ASAP7_75t_SL | 1.9 | 1.6 | 1.4 | 16.7* | 20.8* | - | left out: internal_power groups, leakage_power groups |
| ff_0p77v_0c | AOI22xp5_ASAP7_75t_R | 2.2 | 1.8 | 1.6 | 47.8* | 22.1* | - | left out: internal_power groups, leakage_power groups |
| ff_0p77v_0c | OAI211xp5_ASAP7_75t_SL | 2.3 | 1.2 | 1.5 | 17.7* | 41.0* | - | left out: internal_power groups, leakage_power groups |
| ff_0p77v_0c | XOR2xp5_ASAP7_75t_L | 1.7 | 1.0 | 3.4 | 30.1* | 38.1* | - | left out: internal_power groups, leakage_power groups |
| ff_0p77v_0c | BUFx4_ASAP7_75t_R | 2.1 | 1.4 | 0.5 | 73.7* | 21.4* | - | left out: internal_power groups, leakage_power groups |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_R | 3.7 | 1.7 | 1.5 | - | - | 10.2* | left out: timing arc D <- CLK hold_rising |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_L | 3.5 | 1.0 | 1.3 | - | - | 10.3* | left out: timing arc D <- CLK hold_rising |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_SL | 3.0 | 1.0 | 1.3 | - | - | 8.8 | kept for the replay |
| ff_0p77v_0c | DFFLQNx1_ASAP7_75t_R | 2.6 | 1.7 | 1.6 | - | - | 7.3 | kept for the replay |

`*`: beyond the bound (for constraints, the worst arc's median is shown).
