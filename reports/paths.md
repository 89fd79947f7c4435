# Liberty verification: paths replayed in SPICE, SDF, table sanity, arc replay

Each corner's candidate library (`make lib`, less what missed the kit's tables) is judged here: a cell whose arc replay misses is left out, a corner whose whole paths miss is not written, a flop at a corner without kit tables is not judged (no replay yet) and stays out. What passes is `out/lib/zapex_<corner>.lib` (`reports/lib/`). Written: tt_0p70v_25c 11 cells, tt_0p30v_25c 7 cells, ss_0p63v_100c 11 cells, ff_0p77v_0c 11 cells; not written: none.

Regenerate: `make verify` (after `make lib`; this run: 575 s, simulations cached by deck hash; from an empty cache it took ~38 min at J=2 on a shared 8-core machine). Per-stage data: `out/reports/paths.csv`; every arc-replay point: `out/reports/arc_replay.csv`.

## Path replay

`sta/paths.v`: three paths, each through all seven cells (AOI22xp5_ASAP7_75t_R, BUFx4_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp33_ASAP7_75t_L, NOR3xp33_ASAP7_75t_SL, OAI211xp5_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_L), fanouts 1 to 3 (off-path loads are real gates), side inputs held by `set_case_analysis` on `t0`/`t1`. OpenSTA (`sta/paths.tcl`) times each path for both start edges at two input slews (index points 3, 6 of the first cell's slew index), 1 fF on every output. The SPICE reference is a flat deck built by `zapex.liberty.paths`, not by OpenSTA's `write_path_spice`. Tried on this build, that command does put the off-path load gates in at transistor level, but it drops the output port's `set_load`, takes the `.tran` stop time from the STA arrival (the reference would depend on the library under test), writes no `.measure` and no OSDI load, and starts from the DC state. Here every gate a path net drives is a transistor-level kit cell, with the same ramp (10-90 % = slew), output load and case values, no wires on either side, window and step from a first SPICE run. The start port toggles (the opposite edge first), so each stage switches with the internal charge its previous transition left, as in the table decks. Bound: end-to-end worst |error| <= 10 %.

| corner | worst end-to-end | worst stage | end-to-end cases (STA / SPICE ps, error) | replay step check |
| --- | --- | --- | --- | --- |
| tt_0p70v_25c | **8.4 %** | +27.4 % (p0_nand, a->y0 fall 160 ps) | a->y0 rise 20 ps: 126.7/117.8 (+7.5 %); a->y0 fall 20 ps: 144.6/137.7 (+5.0 %); b->y1 rise 20 ps: 118.5/110.6 (+7.1 %); b->y1 fall 20 ps: 116.5/111.9 (+4.0 %); c->y2 rise 20 ps: 122.6/116.7 (+5.1 %); c->y2 fall 20 ps: 122.6/116.2 (+5.6 %); a->y0 rise 160 ps: 143.7/132.6 (+8.4 %); a->y0 fall 160 ps: 161.6/153.2 (+5.5 %); b->y1 rise 160 ps: 152.9/144.6 (+5.8 %); b->y1 fall 160 ps: 153.5/148.8 (+3.2 %); c->y2 rise 160 ps: 137.9/128.8 (+7.1 %); c->y2 fall 160 ps: 143.6/135.3 (+6.2 %) | 4x finer step: 0.002 % (a->y0 rise, 20 ps) |
| tt_0p30v_25c | **5.5 %** | +33.9 % (p1_nor, b->y1 fall 19.5 ps) | a->y0 rise 19.5 ps: 1530.7/1450.2 (+5.5 %); a->y0 fall 19.5 ps: 1754.2/1778.3 (-1.4 %); b->y1 rise 19.5 ps: 1680.3/1641.8 (+2.3 %); b->y1 fall 19.5 ps: 1613.7/1582.8 (+1.9 %); c->y2 rise 19.5 ps: 1906.1/1920.9 (-0.8 %); c->y2 fall 19.5 ps: 1730.9/1713.8 (+1.0 %); a->y0 rise 151 ps: 1592.9/1512.7 (+5.3 %); a->y0 fall 151 ps: 1815.3/1839.5 (-1.3 %); b->y1 rise 151 ps: 1744.6/1706.2 (+2.2 %); b->y1 fall 151 ps: 1676.3/1645.6 (+1.9 %); c->y2 rise 151 ps: 1960.7/1969.9 (-0.5 %); c->y2 fall 151 ps: 1768.4/1747.0 (+1.2 %) | 4x finer step: 0.005 % (a->y0 rise, 19.5 ps) |
| ss_0p63v_100c | **7.9 %** | +27.5 % (p0_nand, a->y0 fall 160 ps) | a->y0 rise 20 ps: 182.5/170.2 (+7.2 %); a->y0 fall 20 ps: 209.6/200.8 (+4.4 %); b->y1 rise 20 ps: 170.1/159.0 (+7.0 %); b->y1 fall 20 ps: 168.4/162.0 (+3.9 %); c->y2 rise 20 ps: 177.1/169.2 (+4.7 %); c->y2 fall 20 ps: 179.2/170.8 (+4.9 %); a->y0 rise 160 ps: 207.2/192.0 (+7.9 %); a->y0 fall 160 ps: 229.5/218.5 (+5.0 %); b->y1 rise 160 ps: 212.3/200.6 (+5.8 %); b->y1 fall 160 ps: 209.2/202.6 (+3.3 %); c->y2 rise 160 ps: 198.8/186.2 (+6.8 %); c->y2 fall 160 ps: 201.7/190.1 (+6.1 %) | 4x finer step: 0.001 % (a->y0 rise, 20 ps) |
| ff_0p77v_0c | **9.1 %** | +30.0 % (p2_inv, c->y2 fall 160 ps) | a->y0 rise 20 ps: 95.4/88.3 (+8.0 %); a->y0 fall 20 ps: 108.6/103.1 (+5.3 %); b->y1 rise 20 ps: 89.7/83.3 (+7.8 %); b->y1 fall 20 ps: 87.7/84.1 (+4.3 %); c->y2 rise 20 ps: 92.7/87.8 (+5.5 %); c->y2 fall 20 ps: 91.7/86.3 (+6.2 %); a->y0 rise 160 ps: 105.8/97.0 (+9.1 %); a->y0 fall 160 ps: 121.3/114.8 (+5.7 %); b->y1 rise 160 ps: 115.0/108.3 (+6.2 %); b->y1 fall 160 ps: 117.1/113.4 (+3.3 %); c->y2 rise 160 ps: 103.2/95.9 (+7.6 %); c->y2 fall 160 ps: 111.6/104.9 (+6.5 %) | 4x finer step: 0.001 % (a->y0 rise, 20 ps) |

Stage errors are larger than end-to-end ones. The worst stage of each corner, replayed from its input net with the path's real loads, splits its error into: the waveform (an ideal ramp of the same 10-90 % slew instead of the real curved edge), the slew (OpenSTA's propagated slew instead of SPICE's), and the load and table (OpenSTA's value, with the Liberty pin capacitances as load):

| corner | stage | SPICE real waveform | ramp, SPICE slew | ramp, OpenSTA slew | OpenSTA | waveform | slew | load + table |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | p0_nand (a->y0 fall 160 ps) | 12.43 ps | 13.29 ps (29.0 ps) | 13.22 ps (28.3 ps) | 15.83 ps | +6.9 % | -0.5 % | +19.8 % |
| tt_0p30v_25c | p1_nor (b->y1 fall 19.5 ps) | 93.96 ps | 97.23 ps (224.5 ps) | 117.09 ps (308.0 ps) | 125.84 ps | +3.5 % | +20.4 % | +7.5 % |
| ss_0p63v_100c | p0_nand (a->y0 fall 160 ps) | 17.55 ps | 18.86 ps (37.7 ps) | 18.75 ps (36.8 ps) | 22.38 ps | +7.5 % | -0.6 % | +19.4 % |
| ff_0p77v_0c | p2_inv (c->y2 fall 160 ps) | 8.71 ps | 9.45 ps (16.8 ps) | 10.09 ps (19.4 ps) | 11.32 ps | +8.5 % | +6.7 % | +12.2 % |

The tables are made with linear ramps (10-90 % = slew); a real edge is curved, slow at its ends and steep in the middle, so a gate it drives switches sooner than under the ramp of equal 10-90 % slew. That, and the pin capacitance (charge over the whole edge / VDD) exceeding the load a gate presents while its driver switches, make OpenSTA pessimistic per stage; they partly cancel along a path through the slews.

![path errors](paths.png)

## SDF round trip

OpenSTA writes SDF (`write_sdf -digits 6`) for each corner and input slew, a fresh OpenSTA reads it back (`read_sdf`, `report_annotated_delay`), and the annotated end-point arrivals are compared with the Liberty-timed ones (tolerance 0.0001 ps: 6 decimals in the file, 32-bit floats in OpenSTA).

| corner | slew | cell arcs annotated | max |annotated - Liberty-timed| arrival | warnings / problems |
| --- | --- | --- | --- | --- |
| tt_0p70v_25c | 20 | 204 / 204 | 1.5e-05 ps | none |
| tt_0p70v_25c | 160 | 204 / 204 | 1.5e-05 ps | none |
| tt_0p30v_25c | 19.5 | 204 / 204 | 0 ps | none |
| tt_0p30v_25c | 151 | 204 / 204 | 0.00024 ps | none |
| ss_0p63v_100c | 20 | 204 / 204 | 1.5e-05 ps | none |
| ss_0p63v_100c | 160 | 204 / 204 | 0 ps | none |
| ff_0p77v_0c | 20 | 204 / 204 | 1.6e-05 ps | none |
| ff_0p77v_0c | 160 | 204 / 204 | 1.5e-05 ps | none |

## Table sanity (every library `zapex.liberty.writer` writes)

Delay and transition may not fall with load by more than 0.5 % (entry-wise numerical noise, of one sign along a row: <= 0.15 % at 0.70 V, <= 0.55 % at 0.30 V, reports/liberty_build.md); an entry may not miss both its row's and its column's neighbour line by more than 25 % (relative to the larger of it, the line and the two neighbours).

Exception (physical, not a finding): an output transition may fall with load where the input slew is >= 4x the transition (the later output crossing meets a further-driven input); such entries are listed.

| corner | findings | largest neighbour-line miss of a clean entry | slow-input transition drops |
| --- | --- | --- | --- |
| tt_0p70v_25c | 0 | 5.4 % (INVx1_ASAP7_75t_R A  cell_fall at 320 ps, 0.273 fF) | none |
| tt_0p30v_25c | 0 | 7.2 % (NOR3xp33_ASAP7_75t_SL A  fall_transition at 1810 ps, 23.04 fF) | none |
| ss_0p63v_100c | 0 | 5.9 % (INVx1_ASAP7_75t_R A  cell_rise at 320 ps, 0.259 fF) | none |
| ff_0p77v_0c | 0 | 7.1 % (NOR3xp33_ASAP7_75t_SL A  cell_fall at 320 ps, 0.72 fF) | none |

**XOR2xp5_ASAP7_75t_L pin B `when "!A"` fall_transition at 0.30 V, (5 ps, 0.36 fF)**: the table used to read 63.75 ps against 38.46 ps at the next load and 25.52 ps at the next slew. Root cause, from the waveform: with A = 0 and a 5 ps fall on B, B couples through the gate-drain capacitance of MM10 (gate B, drain Y) and pulls Y from 0.300 V to 0.264 V, below the 90 % threshold (0.27 V), 1.6 ps after the edge; Y recovers to 0.325 V and only then falls through net036. The measurement took the first 90 % crossing (the glitch). The table deck now takes the last crossing of each threshold inside each edge's window (`decks/tran_table.sp`): 25.53 ps, in line with its row and column. The sanity check flags the old value (tests/test_verify.py).

## Arc replay (each cell of the library against its own SPICE replay)

`zapex.liberty.replay`: every timing group and table of each cell, read as a tool reads it (units and indices from the header, value by bilinear lookup, input edge from `timing_sense`, state from `when`), against `decks/arc_replay.sp` (one measured edge, output direction measured, its own fine step: 320 per output edge). At index points the tolerance is 10 x the largest measured numerical noise of a table entry at the corner (change under a 320-steps-per-edge step: reports/golden/noise.csv at tt_0p70v_25c, the step-convergence check of `make lib` elsewhere): tt_0p70v_25c 1.48 %, tt_0p30v_25c 2.17 %, ss_0p63v_100c 1.35 %, ff_0p77v_0c 1.00 %. Between index points (geometric midpoints, never simulated for the table) the bound is 5 %.

A default (no-`when`) arc of a pin with several sensitising states is the entry-wise maximum of its state tables, an envelope: between index points its interpolated maximum can exceed the largest interpolated state. Those points are compared with the worst SPICE state and listed apart; the bound applies to the state arcs.

| corner | points on the index | worst on the index | state-arc points between | worst between (bound 5 %) | envelope points between | worst envelope between |
| --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | 468 | NOR3xp33_ASAP7_75t_SL C->Y cell_rise at 10 ps, 0.36 fF: library 9.767 ps, SPICE 9.833 ps (-0.7 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y cell_fall at 226.3 ps, 16.29 fF: library 105.3 ps, SPICE 108.2 ps (-2.7 %) | 96 | XOR2xp5_ASAP7_75t_L A->Y cell_fall at 56.57 ps, 4.073 fF: library 34.35 ps, SPICE 33.27 ps (+3.3 %) |
| tt_0p30v_25c | 468 | NOR3xp33_ASAP7_75t_SL C->Y cell_rise at 9.62 ps, 0.36 fF: library 39.17 ps, SPICE 39.47 ps (-0.8 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y cell_fall at 1305 ps, 16.29 fF: library 657 ps, SPICE 676.1 ps (-2.8 %) | 96 | XOR2xp5_ASAP7_75t_L A->Y cell_fall at 224.9 ps, 4.073 fF: library 297.2 ps, SPICE 285.9 ps (+4.0 %) |
| ss_0p63v_100c | 468 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2) cell_rise at 10 ps, 0.36 fF: library 14.45 ps, SPICE 14.54 ps (-0.6 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y cell_fall at 226.3 ps, 16.29 fF: library 137.2 ps, SPICE 139.5 ps (-1.6 %) | 96 | XOR2xp5_ASAP7_75t_L A->Y cell_fall at 56.57 ps, 4.073 fF: library 47.35 ps, SPICE 45.81 ps (+3.4 %) |
| ff_0p77v_0c | 468 | NOR3xp33_ASAP7_75t_SL C->Y cell_rise at 10 ps, 0.36 fF: library 7.294 ps, SPICE 7.332 ps (-0.5 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y cell_fall at 226.3 ps, 16.29 fF: library 80.59 ps, SPICE 83.05 ps (-3.0 %) | 96 | XOR2xp5_ASAP7_75t_L A->Y cell_fall at 56.57 ps, 4.073 fF: library 25.82 ps, SPICE 25.12 ps (+2.8 %) |

## Index coverage (`zapex.liberty.grid`, stated in each library's header)

Output transitions outside the slew index of their cell (bound 5 % below the nominal VDD; at 0.70 V the index is the shipped one, kept for the comparison with the shipped tables).

| corner | cells (transitions outside / total) |
| --- | --- |
| tt_0p70v_25c | INVx1 17/112 (15 %), NAND2xp33 28/224 (12 %), NOR3xp33 21/336 (6 %), AOI22xp5 91/1792 (5 %), OAI211xp5 35/1120 (3 %), XOR2xp5 42/672 (6 %), BUFx4 14/140 (10 %), DFFHQNx1 14/98 (14 %), DFFHQNx1 7/98 (7 %), DFFHQNx1 0/98 (0 %), DFFLQNx1 14/98 (14 %) |
| tt_0p30v_25c | INVx1 0/216 (0 %), NAND2xp33 0/352 (0 %), NOR3xp33 0/480 (0 %), AOI22xp5 0/3072 (0 %), OAI211xp5 0/1600 (0 %), XOR2xp5 0/960 (0 %), BUFx4 0/264 (0 %) |
| ss_0p63v_100c | INVx1 21/112 (19 %), NAND2xp33 42/224 (19 %), NOR3xp33 42/336 (12 %), AOI22xp5 308/1792 (17 %), OAI211xp5 154/1120 (14 %), XOR2xp5 70/672 (10 %), BUFx4 21/140 (15 %), DFFHQNx1 21/98 (21 %), DFFHQNx1 14/98 (14 %), DFFHQNx1 14/98 (14 %), DFFLQNx1 21/98 (21 %) |
| ff_0p77v_0c | INVx1 4/112 (4 %), NAND2xp33 14/224 (6 %), NOR3xp33 5/336 (1 %), AOI22xp5 0/1792 (0 %), OAI211xp5 4/1120 (0 %), XOR2xp5 0/672 (0 %), BUFx4 0/140 (0 %), DFFHQNx1 0/98 (0 %), DFFHQNx1 0/98 (0 %), DFFHQNx1 0/98 (0 %), DFFLQNx1 0/98 (0 %) |

## Bounds missed by what is written

- tt_0p30v_25c: SDF-annotated arrivals off the Liberty-timed ones by more than 0.0001 ps (or not compared): [('19.5', 0.0, 204, 204), ('151', 0.00024400000001160576, 204, 204)]

## Left out of the written libraries

By `make lib` (the kit's tables) and here (replay, paths, flops not judged); the same items stand in `reports/unmet.md`.

- AOI22xp5_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 69.25 % (<= 10.00 %); signed median +39.2 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AOI22xp5_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 29.23 % (<= 10.00 %); signed median -29.2 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- BUFx4_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 88.46 % (<= 10.00 %); signed median +88.5 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- BUFx4_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 27.39 % (<= 10.00 %); signed median -27.4 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- DFFHQNx1_ASAP7_75t_L at tt_0p70v_25c (timing arc D <- CLK hold_rising): shipped.constraint 10.27 % (<= 10.00 %); signed median -8.2 % over 98 entries; constraint from bisection with ZAPEX's criterion (clock-to-output +10 %); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- INVx1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 60.72 % (<= 10.00 %); signed median +33.9 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- INVx1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 28.22 % (<= 10.00 %); signed median -28.2 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NAND2xp33_ASAP7_75t_L at tt_0p70v_25c (internal_power groups): shipped.power 34.38 % (<= 10.00 %); signed median +34.4 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- NAND2xp33_ASAP7_75t_L at tt_0p70v_25c (leakage_power groups): shipped.leakage 41.84 % (<= 10.00 %); signed median -41.8 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NOR3xp33_ASAP7_75t_SL at tt_0p70v_25c (internal_power groups): shipped.power 20.81 % (<= 10.00 %); signed median +20.8 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- NOR3xp33_ASAP7_75t_SL at tt_0p70v_25c (leakage_power groups): shipped.leakage 17.66 % (<= 10.00 %); signed median -17.7 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OAI211xp5_ASAP7_75t_SL at tt_0p70v_25c (internal_power groups): shipped.power 22.26 % (<= 10.00 %); signed median +22.3 % over 784 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- OAI211xp5_ASAP7_75t_SL at tt_0p70v_25c (leakage_power groups): shipped.leakage 41.31 % (<= 10.00 %); signed median -41.3 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- XOR2xp5_ASAP7_75t_L at tt_0p70v_25c (internal_power groups): shipped.power 40.54 % (<= 10.00 %); signed median +40.5 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- XOR2xp5_ASAP7_75t_L at tt_0p70v_25c (leakage_power groups): shipped.leakage 35.46 % (<= 10.00 %); signed median -35.5 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AOI22xp5_ASAP7_75t_R at ss_0p63v_100c (internal_power groups): shipped.power 70.16 % (<= 10.00 %); signed median +34.1 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AOI22xp5_ASAP7_75t_R at ss_0p63v_100c (leakage_power groups): shipped.leakage 38.85 % (<= 10.00 %); signed median -38.9 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- BUFx4_ASAP7_75t_R at ss_0p63v_100c (internal_power groups): shipped.power 87.23 % (<= 10.00 %); signed median +87.2 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- BUFx4_ASAP7_75t_R at ss_0p63v_100c (leakage_power groups): shipped.leakage 26.13 % (<= 10.00 %); signed median -26.1 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- INVx1_ASAP7_75t_R at ss_0p63v_100c (internal_power groups): shipped.power 63.53 % (<= 10.00 %); signed median +30.3 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- INVx1_ASAP7_75t_R at ss_0p63v_100c (leakage_power groups): shipped.leakage 28.51 % (<= 10.00 %); signed median -28.5 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NAND2xp33_ASAP7_75t_L at ss_0p63v_100c (internal_power groups): shipped.power 36.92 % (<= 10.00 %); signed median +36.9 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- NAND2xp33_ASAP7_75t_L at ss_0p63v_100c (leakage_power groups): shipped.leakage 39.87 % (<= 10.00 %); signed median -39.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NOR3xp33_ASAP7_75t_SL at ss_0p63v_100c (internal_power groups): shipped.power 12.41 % (<= 10.00 %); signed median +12.4 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- NOR3xp33_ASAP7_75t_SL at ss_0p63v_100c (leakage_power groups): shipped.leakage 14.18 % (<= 10.00 %); signed median -14.2 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OAI211xp5_ASAP7_75t_SL at ss_0p63v_100c (internal_power groups): shipped.power 19.70 % (<= 10.00 %); signed median +14.1 % over 784 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- OAI211xp5_ASAP7_75t_SL at ss_0p63v_100c (leakage_power groups): shipped.leakage 38.62 % (<= 10.00 %); signed median -38.6 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- XOR2xp5_ASAP7_75t_L at ss_0p63v_100c (internal_power groups): shipped.power 39.53 % (<= 10.00 %); signed median +39.5 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- XOR2xp5_ASAP7_75t_L at ss_0p63v_100c (leakage_power groups): shipped.leakage 27.86 % (<= 10.00 %); signed median -27.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AOI22xp5_ASAP7_75t_R at ff_0p77v_0c (internal_power groups): shipped.power 47.78 % (<= 10.00 %); signed median +47.8 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AOI22xp5_ASAP7_75t_R at ff_0p77v_0c (leakage_power groups): shipped.leakage 22.13 % (<= 10.00 %); signed median -22.1 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- BUFx4_ASAP7_75t_R at ff_0p77v_0c (internal_power groups): shipped.power 73.69 % (<= 10.00 %); signed median +73.7 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- BUFx4_ASAP7_75t_R at ff_0p77v_0c (leakage_power groups): shipped.leakage 21.43 % (<= 10.00 %); signed median -21.4 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- DFFHQNx1_ASAP7_75t_L at ff_0p77v_0c (timing arc D <- CLK hold_rising): shipped.constraint 10.31 % (<= 10.00 %); signed median -8.2 % over 98 entries; constraint from bisection with ZAPEX's criterion (clock-to-output +10 %); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- DFFHQNx1_ASAP7_75t_R at ff_0p77v_0c (timing arc D <- CLK hold_rising): shipped.constraint 10.25 % (<= 10.00 %); signed median -5.8 % over 98 entries; constraint from bisection with ZAPEX's criterion (clock-to-output +10 %); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- INVx1_ASAP7_75t_R at ff_0p77v_0c (internal_power groups): shipped.power 37.77 % (<= 10.00 %); signed median +37.8 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- INVx1_ASAP7_75t_R at ff_0p77v_0c (leakage_power groups): shipped.leakage 26.09 % (<= 10.00 %); signed median -26.1 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NAND2xp33_ASAP7_75t_L at ff_0p77v_0c (internal_power groups): shipped.power 24.36 % (<= 10.00 %); signed median +24.4 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- NAND2xp33_ASAP7_75t_L at ff_0p77v_0c (leakage_power groups): shipped.leakage 38.88 % (<= 10.00 %); signed median -38.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NOR3xp33_ASAP7_75t_SL at ff_0p77v_0c (internal_power groups): shipped.power 16.70 % (<= 10.00 %); signed median +16.7 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- NOR3xp33_ASAP7_75t_SL at ff_0p77v_0c (leakage_power groups): shipped.leakage 20.83 % (<= 10.00 %); signed median -20.8 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OAI211xp5_ASAP7_75t_SL at ff_0p77v_0c (internal_power groups): shipped.power 17.68 % (<= 10.00 %); signed median +17.7 % over 784 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- OAI211xp5_ASAP7_75t_SL at ff_0p77v_0c (leakage_power groups): shipped.leakage 40.98 % (<= 10.00 %); signed median -41.0 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- XOR2xp5_ASAP7_75t_L at ff_0p77v_0c (internal_power groups): shipped.power 30.12 % (<= 10.00 %); signed median +30.1 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- XOR2xp5_ASAP7_75t_L at ff_0p77v_0c (leakage_power groups): shipped.leakage 38.07 % (<= 10.00 %); signed median -38.1 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- DFFHQNx1_ASAP7_75t_R at tt_0p30v_25c (cell): not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/)
- DFFHQNx1_ASAP7_75t_L at tt_0p30v_25c (cell): not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/)
- DFFHQNx1_ASAP7_75t_SL at tt_0p30v_25c (cell): not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/)
- DFFLQNx1_ASAP7_75t_R at tt_0p30v_25c (cell): not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/)
