# ZAPEX Liberty against the shipped ASAP7 tables (tt_0p70v_25c)

Regenerate: `make lib` (or `.venv/bin/python -m zapex lib`). Per-entry data: `out/reports/liberty_vs_shipped.csv`; cache key of each ZAPEX entry: `out/lib/<cell>__<corner>.keys.csv`.

Overall: 42140 entries, median |error| **2.9%** (bound <= 10.00 % per cell and kind of entry, extracted netlists).

| group | entries | median abs % | p90 abs % | max abs % | median signed % | histogram abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 10535 | 3.1 | 9.9 | 67.1 | +2.8 | 2442 / 5670 / 1393 / 476 / 138 / 287 / 129 |
| cell_fall | 10535 | 3.6 | 9.0 | 3291.3 | +3.4 | 2189 / 6331 / 1016 / 244 / 241 / 233 / 281 |
| rise_transition | 10535 | 2.1 | 5.0 | 175.8 | +1.9 | 4182 / 5300 / 788 / 55 / 63 / 121 / 26 |
| fall_transition | 10535 | 3.6 | 5.0 | 162.0 | +3.2 | 2402 / 7089 / 516 / 249 / 235 / 24 / 20 |
| AND2x2_ASAP7_75t_R | 392 | 3.1 | 4.8 | 16.7 | +3.0 | 88 / 269 / 25 / 8 / 2 / 0 / 0 |
| AND3x1_ASAP7_75t_R | 588 | 3.4 | 5.5 | 16.0 | +3.4 | 116 / 384 / 76 / 11 / 1 / 0 / 0 |
| AND4x1_ASAP7_75t_R | 784 | 3.2 | 5.1 | 14.8 | +3.2 | 169 / 529 / 77 / 9 / 0 / 0 / 0 |
| AO21x1_ASAP7_75t_R | 1176 | 2.9 | 4.8 | 17.9 | +2.9 | 269 / 803 / 68 / 26 / 10 / 0 / 0 |
| AO221x1_ASAP7_75t_R | 5096 | 2.9 | 4.5 | 14.0 | +2.9 | 1242 / 3526 / 261 / 67 / 0 / 0 / 0 |
| AO22x1_ASAP7_75t_R | 3136 | 3.0 | 4.6 | 16.0 | +3.0 | 762 / 2151 / 163 / 56 / 4 / 0 / 0 |
| AO32x1_ASAP7_75t_R | 4704 | 2.9 | 4.5 | 17.6 | +2.9 | 1142 / 3224 / 246 / 82 / 10 / 0 / 0 |
| AOI21x1_ASAP7_75t_R | 1176 | 2.5 | 7.2 | 25.8 | +0.9 | 418 / 561 / 142 / 31 / 23 / 1 / 0 |
| BUFx2_ASAP7_75t_R | 196 | 2.8 | 4.6 | 13.9 | +2.5 | 54 / 130 / 8 / 4 / 0 / 0 / 0 |
| BUFx6f_ASAP7_75t_R | 196 | 2.5 | 4.7 | 14.5 | +2.3 | 65 / 115 / 12 / 4 / 0 / 0 / 0 |
| FAx1_ASAP7_75t_R | 4704 | 5.1 | 43.4 | 175.8 | +1.0 | 803 / 1517 / 846 / 253 / 369 / 562 / 354 |
| HAxp5_ASAP7_75t_R | 1176 | 4.9 | 35.2 | 67.1 | -1.3 | 222 / 372 / 210 / 121 / 109 / 63 / 79 |
| INVx1_ASAP7_75t_R | 196 | 2.7 | 7.0 | 23.4 | +1.0 | 57 / 97 / 34 / 5 / 3 / 0 / 0 |
| INVx2_ASAP7_75t_R | 196 | 2.6 | 6.9 | 24.5 | +0.9 | 61 / 94 / 33 / 5 / 3 / 0 / 0 |
| INVx3_ASAP7_75t_R | 196 | 2.9 | 8.1 | 27.4 | +0.4 | 55 / 101 / 31 / 4 / 4 / 1 / 0 |
| NAND2x1_ASAP7_75t_R | 392 | 2.7 | 6.6 | 35.7 | +1.5 | 121 / 184 / 67 / 11 / 6 / 3 / 0 |
| NAND3x1_ASAP7_75t_R | 588 | 2.8 | 7.3 | 39.8 | +1.6 | 198 / 242 / 118 / 14 / 11 / 5 / 0 |
| NOR2x1_ASAP7_75t_R | 392 | 2.4 | 5.8 | 18.0 | +1.4 | 134 / 202 / 47 / 8 / 1 / 0 / 0 |
| OA211x2_ASAP7_75t_R | 1960 | 2.8 | 4.8 | 16.4 | +2.6 | 452 / 1344 / 127 / 31 / 6 / 0 / 0 |
| OA21x2_ASAP7_75t_R | 1176 | 2.9 | 4.6 | 14.2 | +2.8 | 289 / 808 / 58 / 21 / 0 / 0 / 0 |
| OA22x2_ASAP7_75t_R | 3136 | 2.8 | 4.5 | 15.0 | +2.8 | 770 / 2162 / 148 / 54 / 2 / 0 / 0 |
| OR2x2_ASAP7_75t_R | 392 | 3.0 | 4.7 | 12.8 | +2.8 | 96 / 266 / 24 / 6 / 0 / 0 / 0 |
| OR3x1_ASAP7_75t_R | 588 | 3.0 | 5.0 | 20.3 | +3.0 | 127 / 401 / 37 / 15 / 8 / 0 / 0 |
| OR4x1_ASAP7_75t_R | 784 | 2.6 | 4.6 | 20.2 | +2.6 | 201 / 516 / 40 / 17 / 10 / 0 / 0 |
| OR5x1_ASAP7_75t_R | 980 | 2.7 | 4.3 | 15.8 | +2.6 | 259 / 658 / 45 / 17 / 1 / 0 / 0 |
| XNOR2x2_ASAP7_75t_R | 784 | 3.1 | 4.8 | 13.8 | +3.1 | 134 / 583 / 53 / 14 / 0 / 0 / 0 |
| AOI22xp5_ASAP7_75t_R | 3136 | 2.4 | 5.8 | 26.7 | +1.7 | 1061 / 1581 / 390 / 63 / 39 / 2 / 0 |
| BUFx4_ASAP7_75t_R | 196 | 2.8 | 4.5 | 10.5 | +2.3 | 48 / 136 / 11 / 1 / 0 / 0 / 0 |
| NAND2xp33_ASAP7_75t_L | 392 | 2.5 | 5.9 | 452.7 | +1.5 | 164 / 175 / 33 / 7 / 7 / 3 / 3 |
| NOR3xp33_ASAP7_75t_SL | 588 | 1.9 | 6.2 | 237.4 | +0.5 | 311 / 191 / 54 / 10 / 11 / 6 / 5 |
| OAI211xp5_ASAP7_75t_SL | 1960 | 2.2 | 6.2 | 3291.3 | +0.3 | 927 / 752 / 192 / 30 / 27 / 17 / 15 |
| XOR2xp5_ASAP7_75t_L | 784 | 1.9 | 4.4 | 42.4 | +1.7 | 400 / 316 / 37 / 19 / 10 / 2 / 0 |
| AND2x2 cell_rise | 98 | 3.9 | 10.1 | 16.7 | +3.9 | 6 / 60 / 22 / 8 / 2 / 0 / 0 |
| AND2x2 cell_fall | 98 | 3.5 | 4.6 | 5.1 | +3.5 | 23 / 73 / 2 / 0 / 0 / 0 / 0 |
| AND2x2 rise_transition | 98 | 2.1 | 2.2 | 2.3 | +2.1 | 44 / 54 / 0 / 0 / 0 / 0 / 0 |
| AND2x2 fall_transition | 98 | 3.7 | 4.0 | 5.4 | +3.6 | 15 / 82 / 1 / 0 / 0 / 0 / 0 |
| AND3x1 cell_rise | 147 | 4.2 | 9.3 | 16.0 | +4.2 | 1 / 90 / 44 / 11 / 1 / 0 / 0 |
| AND3x1 cell_fall | 147 | 4.2 | 5.4 | 6.9 | +4.2 | 26 / 89 / 32 / 0 / 0 / 0 / 0 |
| AND3x1 rise_transition | 147 | 2.1 | 2.3 | 2.4 | +2.1 | 61 / 86 / 0 / 0 / 0 / 0 / 0 |
| AND3x1 fall_transition | 147 | 3.8 | 4.1 | 4.1 | +3.8 | 28 / 119 / 0 / 0 / 0 / 0 / 0 |
| AND4x1 cell_rise | 196 | 4.1 | 7.9 | 14.8 | +4.1 | 4 / 135 / 48 / 9 / 0 / 0 / 0 |
| AND4x1 cell_fall | 196 | 3.7 | 5.2 | 6.9 | +3.7 | 47 / 120 / 29 / 0 / 0 / 0 / 0 |
| AND4x1 rise_transition | 196 | 2.1 | 2.2 | 2.4 | +2.1 | 81 / 115 / 0 / 0 / 0 / 0 / 0 |
| AND4x1 fall_transition | 196 | 3.8 | 4.1 | 4.1 | +3.8 | 37 / 159 / 0 / 0 / 0 / 0 / 0 |
| AO21x1 cell_rise | 294 | 3.2 | 11.2 | 17.9 | +3.2 | 38 / 154 / 66 / 26 / 10 / 0 / 0 |
| AO21x1 cell_fall | 294 | 3.7 | 4.7 | 5.0 | +3.7 | 46 / 246 / 2 / 0 / 0 / 0 / 0 |
| AO21x1 rise_transition | 294 | 2.1 | 2.2 | 2.3 | +2.1 | 130 / 164 / 0 / 0 / 0 / 0 / 0 |
| AO21x1 fall_transition | 294 | 3.7 | 4.1 | 4.4 | +3.7 | 55 / 239 / 0 / 0 / 0 / 0 / 0 |
| AO221x1 cell_rise | 1274 | 3.2 | 8.1 | 14.0 | +3.2 | 192 / 781 / 234 / 67 / 0 / 0 / 0 |
| AO221x1 cell_fall | 1274 | 3.4 | 4.6 | 5.6 | +3.4 | 271 / 980 / 23 / 0 / 0 / 0 / 0 |
| AO221x1 rise_transition | 1274 | 2.1 | 2.2 | 5.5 | +2.1 | 508 / 762 / 4 / 0 / 0 / 0 / 0 |
| AO221x1 fall_transition | 1274 | 3.5 | 4.1 | 4.3 | +3.5 | 271 / 1003 / 0 / 0 / 0 / 0 / 0 |
| AO22x1 cell_rise | 784 | 3.5 | 9.0 | 16.0 | +3.5 | 70 / 496 / 158 / 56 / 4 / 0 / 0 |
| AO22x1 cell_fall | 784 | 3.4 | 4.6 | 5.3 | +3.4 | 179 / 600 / 5 / 0 / 0 / 0 / 0 |
| AO22x1 rise_transition | 784 | 2.1 | 2.2 | 2.3 | +2.1 | 354 / 430 / 0 / 0 / 0 / 0 / 0 |
| AO22x1 fall_transition | 784 | 3.6 | 4.1 | 4.1 | +3.6 | 159 / 625 / 0 / 0 / 0 / 0 / 0 |
| AO32x1 cell_rise | 1176 | 3.6 | 9.0 | 17.6 | +3.6 | 80 / 763 / 241 / 82 / 10 / 0 / 0 |
| AO32x1 cell_fall | 1176 | 3.1 | 4.5 | 5.1 | +3.1 | 316 / 855 / 5 / 0 / 0 / 0 / 0 |
| AO32x1 rise_transition | 1176 | 2.1 | 2.2 | 2.8 | +2.1 | 517 / 659 / 0 / 0 / 0 / 0 / 0 |
| AO32x1 fall_transition | 1176 | 3.5 | 4.1 | 4.7 | +3.4 | 229 / 947 / 0 / 0 / 0 / 0 / 0 |
| AOI21x1 cell_rise | 294 | 1.9 | 3.7 | 5.3 | +0.2 | 151 / 142 / 1 / 0 / 0 / 0 / 0 |
| AOI21x1 cell_fall | 294 | 3.7 | 13.6 | 25.8 | +3.7 | 83 / 114 / 44 / 29 / 23 / 1 / 0 |
| AOI21x1 rise_transition | 294 | 2.2 | 5.8 | 11.3 | -0.3 | 108 / 144 / 41 / 1 / 0 / 0 / 0 |
| AOI21x1 fall_transition | 294 | 3.6 | 7.5 | 10.6 | -0.5 | 76 / 161 / 56 / 1 / 0 / 0 / 0 |
| BUFx2 cell_rise | 49 | 3.0 | 8.9 | 13.9 | +3.0 | 11 / 26 / 8 / 4 / 0 / 0 / 0 |
| BUFx2 cell_fall | 49 | 3.4 | 4.7 | 5.0 | +3.4 | 12 / 37 / 0 / 0 / 0 / 0 / 0 |
| BUFx2 rise_transition | 49 | 2.1 | 2.2 | 3.4 | +2.0 | 21 / 28 / 0 / 0 / 0 / 0 / 0 |
| BUFx2 fall_transition | 49 | 3.7 | 4.0 | 4.6 | +3.5 | 10 / 39 / 0 / 0 / 0 / 0 / 0 |
| BUFx6f cell_rise | 49 | 2.7 | 9.7 | 14.5 | +2.7 | 13 / 22 / 10 / 4 / 0 / 0 / 0 |
| BUFx6f cell_fall | 49 | 3.2 | 4.4 | 4.7 | +3.2 | 16 / 33 / 0 / 0 / 0 / 0 / 0 |
| BUFx6f rise_transition | 49 | 2.0 | 2.1 | 4.2 | +1.9 | 26 / 23 / 0 / 0 / 0 / 0 / 0 |
| BUFx6f fall_transition | 49 | 3.3 | 3.8 | 5.4 | +3.1 | 10 / 37 / 2 / 0 / 0 / 0 / 0 |
| FAx1 cell_rise | 1176 | 3.0 | 47.2 | 54.0 | -1.9 | 372 / 357 / 12 / 23 / 67 / 259 / 86 |
| FAx1 cell_fall | 1176 | 6.2 | 56.9 | 65.9 | +2.8 | 92 / 279 / 317 / 35 / 73 / 158 / 222 |
| FAx1 rise_transition | 1176 | 3.6 | 36.8 | 175.8 | +1.7 | 199 / 500 / 321 / 9 / 0 / 121 / 26 |
| FAx1 fall_transition | 1176 | 5.8 | 21.0 | 162.0 | +4.2 | 140 / 381 / 196 / 186 / 229 / 24 / 20 |
| HAxp5 cell_rise | 294 | 2.8 | 58.0 | 67.1 | -2.2 | 99 / 87 / 15 / 9 / 13 / 28 / 43 |
| HAxp5 cell_fall | 294 | 6.9 | 52.6 | 59.5 | +3.6 | 17 / 75 / 77 / 27 / 27 / 35 / 36 |
| HAxp5 rise_transition | 294 | 4.8 | 18.3 | 22.0 | -3.1 | 48 / 104 / 48 / 31 / 63 / 0 / 0 |
| HAxp5 fall_transition | 294 | 4.7 | 10.5 | 17.5 | -1.4 | 58 / 106 / 70 / 54 / 6 / 0 / 0 |
| INVx1 cell_rise | 49 | 2.4 | 5.0 | 5.4 | -0.2 | 19 / 25 / 5 / 0 / 0 / 0 / 0 |
| INVx1 cell_fall | 49 | 3.0 | 11.7 | 23.4 | +3.0 | 15 / 22 / 6 / 3 / 3 / 0 / 0 |
| INVx1 rise_transition | 49 | 2.2 | 7.4 | 10.5 | +0.1 | 13 / 22 / 12 / 2 / 0 / 0 / 0 |
| INVx1 fall_transition | 49 | 4.0 | 7.0 | 9.3 | +1.3 | 10 / 28 / 11 / 0 / 0 / 0 / 0 |
| INVx2 cell_rise | 49 | 2.4 | 5.0 | 5.3 | +0.4 | 21 / 24 / 4 / 0 / 0 / 0 / 0 |
| INVx2 cell_fall | 49 | 2.9 | 12.0 | 24.5 | +2.9 | 16 / 22 / 5 / 3 / 3 / 0 / 0 |
| INVx2 rise_transition | 49 | 2.2 | 7.0 | 10.7 | +0.7 | 12 / 22 / 13 / 2 / 0 / 0 / 0 |
| INVx2 fall_transition | 49 | 3.9 | 7.0 | 8.6 | +0.7 | 12 / 26 / 11 / 0 / 0 / 0 / 0 |
| INVx3 cell_rise | 49 | 2.5 | 4.9 | 5.9 | -0.1 | 18 / 26 / 5 / 0 / 0 / 0 / 0 |
| INVx3 cell_fall | 49 | 3.5 | 14.4 | 27.4 | +3.5 | 13 / 22 / 6 / 3 / 4 / 1 / 0 |
| INVx3 rise_transition | 49 | 2.1 | 8.4 | 10.8 | -0.6 | 14 / 23 / 11 / 1 / 0 / 0 / 0 |
| INVx3 fall_transition | 49 | 4.0 | 7.6 | 9.3 | -0.0 | 10 / 30 / 9 / 0 / 0 / 0 / 0 |
| NAND2x1 cell_rise | 98 | 2.0 | 4.6 | 5.8 | -0.4 | 49 / 39 / 10 / 0 / 0 / 0 / 0 |
| NAND2x1 cell_fall | 98 | 4.6 | 14.2 | 35.7 | +4.6 | 16 / 40 / 26 / 7 / 6 / 3 / 0 |
| NAND2x1 rise_transition | 98 | 2.1 | 8.9 | 11.1 | -1.0 | 30 / 41 / 23 / 4 / 0 / 0 / 0 |
| NAND2x1 fall_transition | 98 | 3.5 | 4.3 | 9.2 | +1.7 | 26 / 64 / 8 / 0 / 0 / 0 / 0 |
| NAND3x1 cell_rise | 147 | 1.9 | 5.2 | 6.0 | -0.6 | 76 / 54 / 17 / 0 / 0 / 0 / 0 |
| NAND3x1 cell_fall | 147 | 5.3 | 15.4 | 39.8 | +5.3 | 16 / 46 / 58 / 11 / 11 / 5 / 0 |
| NAND3x1 rise_transition | 147 | 2.1 | 8.8 | 10.6 | -0.4 | 58 / 49 / 37 / 3 / 0 / 0 / 0 |
| NAND3x1 fall_transition | 147 | 3.0 | 4.3 | 7.6 | +2.0 | 48 / 93 / 6 / 0 / 0 / 0 / 0 |
| NOR2x1 cell_rise | 98 | 2.2 | 3.7 | 5.6 | +0.2 | 45 / 52 / 1 / 0 / 0 / 0 / 0 |
| NOR2x1 cell_fall | 98 | 2.9 | 8.8 | 18.0 | +2.9 | 31 / 46 / 13 / 7 / 1 / 0 / 0 |
| NOR2x1 rise_transition | 98 | 2.3 | 5.1 | 8.7 | +1.4 | 36 / 51 / 11 / 0 / 0 / 0 / 0 |
| NOR2x1 fall_transition | 98 | 4.0 | 7.0 | 10.2 | +0.3 | 22 / 53 / 22 / 1 / 0 / 0 / 0 |
| OA211x2 cell_rise | 490 | 3.9 | 9.3 | 16.4 | +3.9 | 12 / 345 / 96 / 31 / 6 / 0 / 0 |
| OA211x2 cell_fall | 490 | 2.5 | 4.4 | 5.2 | +2.5 | 190 / 299 / 1 / 0 / 0 / 0 / 0 |
| OA211x2 rise_transition | 490 | 2.1 | 2.2 | 2.8 | +2.1 | 197 / 293 / 0 / 0 / 0 / 0 / 0 |
| OA211x2 fall_transition | 490 | 3.5 | 4.0 | 8.4 | +3.2 | 53 / 407 / 30 / 0 / 0 / 0 / 0 |
| OA21x2 cell_rise | 294 | 3.3 | 8.8 | 14.2 | +3.3 | 22 / 193 / 58 / 21 / 0 / 0 / 0 |
| OA21x2 cell_fall | 294 | 3.4 | 4.5 | 5.0 | +3.4 | 74 / 220 / 0 / 0 / 0 / 0 / 0 |
| OA21x2 rise_transition | 294 | 2.1 | 2.2 | 2.4 | +2.1 | 133 / 161 / 0 / 0 / 0 / 0 / 0 |
| OA21x2 fall_transition | 294 | 3.7 | 4.0 | 4.3 | +3.6 | 60 / 234 / 0 / 0 / 0 / 0 / 0 |
| OA22x2 cell_rise | 784 | 3.3 | 8.9 | 15.0 | +3.3 | 80 / 501 / 147 / 54 / 2 / 0 / 0 |
| OA22x2 cell_fall | 784 | 3.3 | 4.5 | 5.0 | +3.3 | 184 / 599 / 1 / 0 / 0 / 0 / 0 |
| OA22x2 rise_transition | 784 | 2.1 | 2.2 | 2.9 | +2.1 | 341 / 443 / 0 / 0 / 0 / 0 / 0 |
| OA22x2 fall_transition | 784 | 3.5 | 4.0 | 4.6 | +3.5 | 165 / 619 / 0 / 0 / 0 / 0 / 0 |
| OR2x2 cell_rise | 98 | 3.0 | 8.2 | 12.8 | +3.0 | 19 / 55 / 18 / 6 / 0 / 0 / 0 |
| OR2x2 cell_fall | 98 | 4.0 | 4.9 | 5.4 | +4.0 | 15 / 77 / 6 / 0 / 0 / 0 / 0 |
| OR2x2 rise_transition | 98 | 2.1 | 2.2 | 3.6 | +2.0 | 42 / 56 / 0 / 0 / 0 / 0 / 0 |
| OR2x2 fall_transition | 98 | 3.5 | 4.0 | 4.0 | +3.5 | 20 / 78 / 0 / 0 / 0 / 0 / 0 |
| OR3x1 cell_rise | 147 | 3.4 | 12.0 | 20.3 | +3.4 | 19 / 77 / 28 / 15 / 8 / 0 / 0 |
| OR3x1 cell_fall | 147 | 3.7 | 4.9 | 5.2 | +3.7 | 11 / 127 / 9 / 0 / 0 / 0 / 0 |
| OR3x1 rise_transition | 147 | 2.1 | 2.2 | 2.3 | +2.1 | 68 / 79 / 0 / 0 / 0 / 0 / 0 |
| OR3x1 fall_transition | 147 | 3.8 | 4.1 | 4.1 | +3.8 | 29 / 118 / 0 / 0 / 0 / 0 / 0 |
| OR4x1 cell_rise | 196 | 2.9 | 11.2 | 20.2 | +2.9 | 32 / 98 / 39 / 17 / 10 / 0 / 0 |
| OR4x1 cell_fall | 196 | 2.9 | 4.5 | 5.0 | +2.9 | 53 / 142 / 1 / 0 / 0 / 0 / 0 |
| OR4x1 rise_transition | 196 | 2.1 | 2.2 | 2.3 | +2.1 | 85 / 111 / 0 / 0 / 0 / 0 / 0 |
| OR4x1 fall_transition | 196 | 3.6 | 4.0 | 4.1 | +3.6 | 31 / 165 / 0 / 0 / 0 / 0 / 0 |
| OR5x1 cell_rise | 245 | 2.9 | 8.9 | 15.8 | +2.9 | 50 / 134 / 43 / 17 / 1 / 0 / 0 |
| OR5x1 cell_fall | 245 | 2.9 | 4.4 | 5.1 | +2.9 | 78 / 165 / 2 / 0 / 0 / 0 / 0 |
| OR5x1 rise_transition | 245 | 2.1 | 2.2 | 3.2 | +2.1 | 99 / 146 / 0 / 0 / 0 / 0 / 0 |
| OR5x1 fall_transition | 245 | 3.7 | 4.0 | 4.1 | +3.7 | 32 / 213 / 0 / 0 / 0 / 0 / 0 |
| XNOR2x2 cell_rise | 196 | 3.1 | 5.7 | 13.8 | +3.1 | 19 / 152 / 19 / 6 / 0 / 0 / 0 |
| XNOR2x2 cell_fall | 196 | 4.3 | 7.4 | 12.6 | +4.3 | 16 / 138 / 34 / 8 / 0 / 0 / 0 |
| XNOR2x2 rise_transition | 196 | 2.1 | 2.2 | 2.8 | +2.1 | 77 / 119 / 0 / 0 / 0 / 0 / 0 |
| XNOR2x2 fall_transition | 196 | 3.7 | 4.0 | 4.1 | +3.7 | 22 / 174 / 0 / 0 / 0 / 0 / 0 |
| AOI22xp5 cell_rise | 784 | 1.8 | 3.6 | 5.3 | +0.2 | 417 / 361 / 6 / 0 / 0 / 0 / 0 |
| AOI22xp5 cell_fall | 784 | 4.4 | 11.5 | 26.7 | +4.4 | 133 / 343 / 211 / 56 / 39 / 2 / 0 |
| AOI22xp5 rise_transition | 784 | 2.2 | 5.2 | 9.3 | +0.5 | 304 / 390 / 90 / 0 / 0 / 0 / 0 |
| AOI22xp5 fall_transition | 784 | 3.4 | 5.1 | 13.9 | +1.9 | 207 / 487 / 83 / 7 / 0 / 0 / 0 |
| BUFx4 cell_rise | 49 | 2.8 | 6.4 | 10.5 | +2.8 | 12 / 28 / 8 / 1 / 0 / 0 / 0 |
| BUFx4 cell_fall | 49 | 3.4 | 4.5 | 5.0 | +3.4 | 16 / 33 / 0 / 0 / 0 / 0 / 0 |
| BUFx4 rise_transition | 49 | 2.1 | 2.3 | 5.2 | +2.1 | 15 / 33 / 1 / 0 / 0 / 0 / 0 |
| BUFx4 fall_transition | 49 | 3.7 | 4.0 | 7.0 | +3.5 | 5 / 42 / 2 / 0 / 0 / 0 / 0 |
| NAND2xp33 cell_rise | 98 | 1.7 | 4.0 | 4.8 | -0.7 | 57 / 41 / 0 / 0 / 0 / 0 / 0 |
| NAND2xp33 cell_fall | 98 | 4.4 | 17.4 | 452.7 | +4.4 | 13 / 52 / 13 / 7 / 7 / 3 / 3 |
| NAND2xp33 rise_transition | 98 | 1.7 | 6.1 | 7.6 | -0.8 | 56 / 24 / 18 / 0 / 0 / 0 / 0 |
| NAND2xp33 fall_transition | 98 | 2.5 | 3.5 | 6.4 | +2.2 | 38 / 58 / 2 / 0 / 0 / 0 / 0 |
| NOR3xp33 cell_rise | 147 | 1.8 | 4.1 | 7.3 | -1.2 | 86 / 52 / 9 / 0 / 0 / 0 / 0 |
| NOR3xp33 cell_fall | 147 | 2.6 | 21.0 | 237.4 | +2.6 | 65 / 35 / 17 / 8 / 11 / 6 / 5 |
| NOR3xp33 rise_transition | 147 | 1.3 | 6.1 | 10.7 | -0.3 | 92 / 31 / 22 / 2 / 0 / 0 / 0 |
| NOR3xp33 fall_transition | 147 | 2.1 | 4.1 | 6.2 | +0.6 | 68 / 73 / 6 / 0 / 0 / 0 / 0 |
| OAI211xp5 cell_rise | 490 | 1.9 | 3.7 | 4.9 | -1.9 | 256 / 234 / 0 / 0 / 0 / 0 / 0 |
| OAI211xp5 cell_fall | 490 | 3.7 | 17.5 | 3291.3 | +3.7 | 57 / 287 / 57 / 30 / 27 / 17 / 15 |
| OAI211xp5 rise_transition | 490 | 1.8 | 6.5 | 9.8 | -1.7 | 258 / 97 / 135 / 0 / 0 / 0 / 0 |
| OAI211xp5 fall_transition | 490 | 1.2 | 2.3 | 4.8 | +0.5 | 356 / 134 / 0 / 0 / 0 / 0 / 0 |
| XOR2xp5 cell_rise | 196 | 2.0 | 7.7 | 19.2 | +2.0 | 96 / 66 / 21 / 9 / 4 / 0 / 0 |
| XOR2xp5 cell_fall | 196 | 3.0 | 9.2 | 42.4 | +3.0 | 49 / 115 / 14 / 10 / 6 / 2 / 0 |
| XOR2xp5 rise_transition | 196 | 1.7 | 2.9 | 5.1 | +1.3 | 155 / 40 / 1 / 0 / 0 / 0 / 0 |
| XOR2xp5 fall_transition | 196 | 1.9 | 3.1 | 5.8 | +1.3 | 100 / 95 / 1 / 0 / 0 / 0 / 0 |

## What lies above the ramp-driven INVx1 level (~4%)

- Every ZAPEX number is from the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic R and C, resistors below 0.001 ohm raised to it), the kind of netlist the shipped tables were characterised from. What remains differs in the model: the kit's BSIM-CMG here is 111, the shipped tables were made with 107 (the kit notes, the model version: on four cells 1.3 % median with 107 against 3.1 % with 111, the worst points at slow rising inputs and the smallest load).
- Inputs: linear ramp (10-90% = index slew, full swing over slew/0.8) against Liberate's `normalized_driver_waveform` (PreDriver20.5); the shape difference shows most at the largest slews and smallest loads, where the worst entries of INVx1/NAND2 sit.
- Pin capacitance is compared below; ZAPEX's values come from the charge drawn by the ideal ramp source (`.measure integ i(Vin)`) over each edge's window, at the 40 ps slew, smallest-load point, max over side states.
Nothing was tuned toward the shipped numbers.

![error histograms](liberty_vs_shipped.png)

## Input pin capacitance (ZAPEX vs shipped, fF)

| cell | pin | rise zapex | rise shipped | fall zapex | fall shipped |
| --- | --- | --- | --- | --- | --- |
| AND2x2_ASAP7_75t_R | A | 0.5067 | 0.483326 | 0.4955 | 0.470103 |
| AND2x2_ASAP7_75t_R | B | 0.5170 | 0.526025 | 0.5170 | 0.526322 |
| AND3x1_ASAP7_75t_R | A | 0.5824 | 0.589102 | 0.5824 | 0.589755 |
| AND3x1_ASAP7_75t_R | B | 0.5430 | 0.553015 | 0.5320 | 0.541101 |
| AND3x1_ASAP7_75t_R | C | 0.5753 | 0.55229 | 0.5630 | 0.539277 |
| AND4x1_ASAP7_75t_R | A | 0.5866 | 0.593463 | 0.5866 | 0.59462 |
| AND4x1_ASAP7_75t_R | B | 0.5449 | 0.552521 | 0.5338 | 0.541169 |
| AND4x1_ASAP7_75t_R | C | 0.5428 | 0.549304 | 0.5304 | 0.53609 |
| AND4x1_ASAP7_75t_R | D | 0.5604 | 0.567779 | 0.5471 | 0.554802 |
| AO21x1_ASAP7_75t_R | A1 | 0.5478 | 0.556025 | 0.5408 | 0.547479 |
| AO21x1_ASAP7_75t_R | A2 | 0.5764 | 0.57002 | 0.5764 | 0.56961 |
| AO21x1_ASAP7_75t_R | B | 0.5574 | 0.56451 | 0.5574 | 0.570737 |
| AO221x1_ASAP7_75t_R | A1 | 0.4588 | 0.464921 | 0.4588 | 0.47191 |
| AO221x1_ASAP7_75t_R | A2 | 0.4295 | 0.435392 | 0.4249 | 0.437606 |
| AO221x1_ASAP7_75t_R | B1 | 0.5105 | 0.517645 | 0.5105 | 0.517836 |
| AO221x1_ASAP7_75t_R | B2 | 0.4788 | 0.484954 | 0.4741 | 0.479405 |
| AO221x1_ASAP7_75t_R | C | 0.4692 | 0.475252 | 0.4692 | 0.481658 |
| AO22x1_ASAP7_75t_R | A1 | 0.3688 | 0.373286 | 0.3642 | 0.372736 |
| AO22x1_ASAP7_75t_R | A2 | 0.3982 | 0.404259 | 0.3982 | 0.408576 |
| AO22x1_ASAP7_75t_R | B1 | 0.4024 | 0.396932 | 0.3978 | 0.391589 |
| AO22x1_ASAP7_75t_R | B2 | 0.4177 | 0.423442 | 0.4177 | 0.423239 |
| AO32x1_ASAP7_75t_R | A1 | 0.4911 | 0.498511 | 0.4911 | 0.502399 |
| AO32x1_ASAP7_75t_R | A2 | 0.4109 | 0.416872 | 0.4040 | 0.413182 |
| AO32x1_ASAP7_75t_R | A3 | 0.4617 | 0.465327 | 0.4539 | 0.461051 |
| AO32x1_ASAP7_75t_R | B1 | 0.4379 | 0.443051 | 0.4378 | 0.443037 |
| AO32x1_ASAP7_75t_R | B2 | 0.3951 | 0.401133 | 0.3905 | 0.395474 |
| AOI21x1_ASAP7_75t_R | A1 | 1.0836 | 1.09883 | 1.0835 | 1.11252 |
| AOI21x1_ASAP7_75t_R | A2 | 0.9602 | 0.963289 | 0.9459 | 0.962465 |
| AOI21x1_ASAP7_75t_R | B | 1.1196 | 1.13437 | 1.1196 | 1.1324 |
| BUFx2_ASAP7_75t_R | A | 0.5315 | 0.534279 | 0.5315 | 0.53423 |
| BUFx6f_ASAP7_75t_R | A | 1.1771 | 1.20169 | 1.1771 | 1.20287 |
| FAx1_ASAP7_75t_R | A | 1.7838 | 1.82329 | 1.7002 | 1.82696 |
| FAx1_ASAP7_75t_R | B | 1.9738 | 1.99586 | 1.9401 | 1.99671 |
| FAx1_ASAP7_75t_R | CI | 1.4685 | 1.4923 | 1.4743 | 1.49446 |
| HAxp5_ASAP7_75t_R | A | 0.9663 | 0.981185 | 0.9551 | 0.973416 |
| HAxp5_ASAP7_75t_R | B | 0.8330 | 0.849183 | 0.8365 | 0.91359 |
| INVx1_ASAP7_75t_R | A | 0.6151 | 0.619928 | 0.6151 | 0.619647 |
| INVx2_ASAP7_75t_R | A | 1.1740 | 1.19281 | 1.1740 | 1.19161 |
| INVx3_ASAP7_75t_R | A | 1.7360 | 1.76574 | 1.7360 | 1.76686 |
| NAND2x1_ASAP7_75t_R | A | 0.9712 | 0.990183 | 0.9359 | 0.953971 |
| NAND2x1_ASAP7_75t_R | B | 0.9707 | 0.988843 | 0.9707 | 0.990331 |
| NAND3x1_ASAP7_75t_R | A | 1.2725 | 1.29249 | 1.2725 | 1.29358 |
| NAND3x1_ASAP7_75t_R | B | 1.2395 | 1.26033 | 1.1917 | 1.20717 |
| NAND3x1_ASAP7_75t_R | C | 1.1906 | 1.208 | 1.1371 | 1.14982 |
| NOR2x1_ASAP7_75t_R | A | 0.9505 | 0.963743 | 0.9504 | 1.00136 |
| NOR2x1_ASAP7_75t_R | B | 0.9980 | 1.01718 | 0.9981 | 1.01471 |
| OA211x2_ASAP7_75t_R | A1 | 0.4784 | 0.483123 | 0.4784 | 0.488092 |
| OA211x2_ASAP7_75t_R | A2 | 0.5086 | 0.516651 | 0.5086 | 0.516908 |
| OA211x2_ASAP7_75t_R | B | 0.3885 | 0.393812 | 0.3811 | 0.387549 |
| OA211x2_ASAP7_75t_R | C | 0.3987 | 0.404454 | 0.3908 | 0.395856 |
| OA21x2_ASAP7_75t_R | A1 | 0.5395 | 0.547145 | 0.5395 | 0.554684 |
| OA21x2_ASAP7_75t_R | A2 | 0.5768 | 0.583924 | 0.5768 | 0.584891 |
| OA21x2_ASAP7_75t_R | B | 0.5653 | 0.572654 | 0.5582 | 0.565111 |
| OA22x2_ASAP7_75t_R | A1 | 0.5324 | 0.540577 | 0.5325 | 0.547235 |
| OA22x2_ASAP7_75t_R | A2 | 0.5769 | 0.585863 | 0.5769 | 0.585277 |
| OA22x2_ASAP7_75t_R | B1 | 0.4945 | 0.500072 | 0.4875 | 0.500152 |
| OA22x2_ASAP7_75t_R | B2 | 0.5473 | 0.554659 | 0.5402 | 0.547861 |
| OR2x2_ASAP7_75t_R | A | 0.5052 | 0.495458 | 0.5052 | 0.506717 |
| OR2x2_ASAP7_75t_R | B | 0.5134 | 0.520764 | 0.5134 | 0.519559 |
| OR3x1_ASAP7_75t_R | A | 0.5827 | 0.591509 | 0.5827 | 0.589412 |
| OR3x1_ASAP7_75t_R | B | 0.5333 | 0.541743 | 0.5333 | 0.553062 |
| OR3x1_ASAP7_75t_R | C | 0.5640 | 0.540973 | 0.5640 | 0.553348 |
| OR4x1_ASAP7_75t_R | A | 0.5859 | 0.596175 | 0.5859 | 0.592498 |
| OR4x1_ASAP7_75t_R | B | 0.5339 | 0.541074 | 0.5339 | 0.551855 |
| OR4x1_ASAP7_75t_R | C | 0.5309 | 0.537029 | 0.5309 | 0.547777 |
| OR4x1_ASAP7_75t_R | D | 0.5470 | 0.554792 | 0.5470 | 0.567232 |
| OR5x1_ASAP7_75t_R | A | 0.5085 | 0.516661 | 0.5078 | 0.515297 |
| OR5x1_ASAP7_75t_R | B | 0.4551 | 0.458156 | 0.4545 | 0.469667 |
| OR5x1_ASAP7_75t_R | C | 0.4515 | 0.456165 | 0.4510 | 0.468006 |
| OR5x1_ASAP7_75t_R | D | 0.4503 | 0.457041 | 0.4499 | 0.468636 |
| OR5x1_ASAP7_75t_R | E | 0.4893 | 0.493509 | 0.4890 | 0.505944 |
| XNOR2x2_ASAP7_75t_R | A | 0.9550 | 0.968393 | 0.9489 | 0.972655 |
| XNOR2x2_ASAP7_75t_R | B | 0.8234 | 0.940348 | 0.8234 | 0.83577 |
| AOI22xp5_ASAP7_75t_R | A1 | 0.5037 | 0.509756 | 0.4968 | 0.509082 |
| AOI22xp5_ASAP7_75t_R | A2 | 0.5373 | 0.544106 | 0.5373 | 0.551941 |
| AOI22xp5_ASAP7_75t_R | B1 | 0.5413 | 0.549289 | 0.5345 | 0.541345 |
| AOI22xp5_ASAP7_75t_R | B2 | 0.5746 | 0.58294 | 0.5745 | 0.583476 |
| BUFx4_ASAP7_75t_R | A | 0.5368 | 0.538751 | 0.5368 | 0.538594 |
| NAND2xp33_ASAP7_75t_L | A | 0.3445 | 0.349482 | 0.3399 | 0.343504 |
| NAND2xp33_ASAP7_75t_L | B | 0.3662 | 0.358811 | 0.3662 | 0.358565 |
| NOR3xp33_ASAP7_75t_SL | A | 0.5483 | 0.556364 | 0.5483 | 0.556099 |
| NOR3xp33_ASAP7_75t_SL | B | 0.5013 | 0.506506 | 0.5012 | 0.511651 |
| NOR3xp33_ASAP7_75t_SL | C | 0.5138 | 0.519004 | 0.5138 | 0.523432 |
| OAI211xp5_ASAP7_75t_SL | A1 | 0.5128 | 0.520173 | 0.5128 | 0.521349 |
| OAI211xp5_ASAP7_75t_SL | A2 | 0.5460 | 0.555194 | 0.5460 | 0.555628 |
| OAI211xp5_ASAP7_75t_SL | B | 0.4976 | 0.504605 | 0.4960 | 0.502158 |
| OAI211xp5_ASAP7_75t_SL | C | 0.4994 | 0.507334 | 0.4971 | 0.503855 |
| XOR2xp5_ASAP7_75t_L | A | 1.0099 | 1.02719 | 1.0061 | 1.02639 |
| XOR2xp5_ASAP7_75t_L | B | 0.8665 | 1.0243 | 0.8666 | 0.920383 |

## Judged by the kit's tables: what is written, what is left out

Each cell of the candidate library at a shipped corner, per kind of entry, by the gate's own metric on that cell (median |ZAPEX/shipped - 1|; power and constraint relative to the table's peak; a flop's constraint per arc), bound <= 10.00 % (the specification's CI check for extracted netlists). A cell whose timing or pin capacitance misses is left out of the written library; leakage or internal power alone: those groups; a constraint arc: that arc (`reports/unmet.md`). What stays is judged again by its arc and path replay (`make verify`, reports/paths.md).

| corner | cell | delay | transition | capacitance | power | leakage | constraint | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | AND2x2_ASAP7_75t_R | 3.7 | 2.2 | 3.3 | 79.8* | 25.8* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | AND3x1_ASAP7_75t_R | 4.2 | 2.2 | 1.7 | 76.7* | 23.7* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | AND4x1_ASAP7_75t_R | 4.0 | 2.2 | 1.3 | 77.5* | 22.4* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | AO21x1_ASAP7_75t_R | 3.6 | 2.2 | 1.2 | 74.3* | 29.6* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | AO221x1_ASAP7_75t_R | 3.3 | 2.2 | 1.4 | 78.9* | 29.4* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | AO22x1_ASAP7_75t_R | 3.4 | 2.2 | 1.4 | 78.1* | 28.3* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | AO32x1_ASAP7_75t_R | 3.3 | 2.2 | 1.5 | 78.7* | 27.8* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | AOI21x1_ASAP7_75t_R | 2.5 | 2.6 | 1.3 | 68.7* | 25.9* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | BUFx2_ASAP7_75t_R | 3.2 | 2.2 | 0.5 | 82.1* | 27.7* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | BUFx6f_ASAP7_75t_R | 3.1 | 2.1 | 2.1 | 82.5* | 27.6* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | FAx1_ASAP7_75t_R | 5.5 | 4.9 | 1.9 | 208.7* | 29.1* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | HAxp5_ASAP7_75t_R | 5.4 | 4.7 | 1.9 | 232.2* | 28.5* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 2.6 | 2.7 | 0.8 | 60.7* | 28.2* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | INVx2_ASAP7_75t_R | 2.6 | 2.6 | 1.5 | 54.8* | 28.4* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | INVx3_ASAP7_75t_R | 2.6 | 3.3 | 1.7 | 53.0* | 28.6* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | NAND2x1_ASAP7_75t_R | 2.8 | 2.6 | 1.9 | 67.5* | 30.4* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | NAND3x1_ASAP7_75t_R | 3.5 | 2.4 | 1.5 | 70.8* | 26.2* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | NOR2x1_ASAP7_75t_R | 2.4 | 2.4 | 1.8 | 75.0* | 22.7* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | OA211x2_ASAP7_75t_R | 3.3 | 2.2 | 1.5 | 83.8* | 21.8* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | OA21x2_ASAP7_75t_R | 3.3 | 2.2 | 1.3 | 78.4* | 26.6* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | OA22x2_ASAP7_75t_R | 3.3 | 2.2 | 1.5 | 78.8* | 28.3* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | OR2x2_ASAP7_75t_R | 3.5 | 2.2 | 1.3 | 81.4* | 30.1* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | OR3x1_ASAP7_75t_R | 3.6 | 2.2 | 1.7 | 77.0* | 31.5* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | OR4x1_ASAP7_75t_R | 2.9 | 2.2 | 1.6 | 69.9* | 32.7* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | OR5x1_ASAP7_75t_R | 2.9 | 2.2 | 1.5 | 73.0* | 32.8* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | XNOR2x2_ASAP7_75t_R | 3.6 | 2.2 | 2.0 | 84.6* | 27.4* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 2.7 | 2.3 | 1.4 | 69.2* | 29.2* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 3.0 | 2.2 | 0.3 | 88.5* | 27.4* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 2.9 | 2.2 | 1.8 | 34.4* | 41.8* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 2.0 | 1.7 | 1.4 | 20.8* | 17.7* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 3.0 | 1.4 | 1.5 | 22.3* | 41.3* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 2.4 | 1.7 | 3.9 | 40.5* | 35.5* | - | left out: internal_power groups, leakage_power groups |
| tt_0p70v_25c | DFFHQx4_ASAP7_75t_R | 5.0 | 3.3 | 1.2 | - | - | 4.8 | kept for the replay |

`*`: beyond the bound (for constraints, the worst arc's median is shown).
