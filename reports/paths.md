# Liberty verification: paths replayed in SPICE, SDF, table sanity, arc replay

Regenerate: `make verify` (after `make lib`; this run: 25 s, simulations cached by deck hash; from an empty cache it took ~38 min at J=2 on a shared 8-core machine). Per-stage data: `out/reports/paths.csv`; every arc-replay point: `out/reports/arc_replay.csv`.

## Path replay

`sta/paths.v`: three paths, each through all seven cells (AOI22xp5_ASAP7_75t_R, BUFx4_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp33_ASAP7_75t_L, NOR3xp33_ASAP7_75t_SL, OAI211xp5_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_L), fanouts 1 to 3 (off-path loads are real gates), side inputs held by `set_case_analysis` on `t0`/`t1`. OpenSTA (`sta/paths.tcl`) times each path for both start edges at two input slews (index points 3, 6 of the first cell's slew index), 1 fF on every output. The SPICE reference is a flat deck built by `zapex.liberty.paths`, not by OpenSTA's `write_path_spice`. Tried on this build, that command does put the off-path load gates in at transistor level, but it drops the output port's `set_load`, takes the `.tran` stop time from the STA arrival (the reference would depend on the library under test), writes no `.measure` and no OSDI load, and starts from the DC state. Here every gate a path net drives is a transistor-level kit cell, with the same ramp (10-90 % = slew), output load and case values, no wires on either side, window and step from a first SPICE run. The start port toggles (the opposite edge first), so each stage switches with the internal charge its previous transition left, as in the table decks. Bound: end-to-end worst |error| <= 10 %.

| corner | worst end-to-end | worst stage | end-to-end cases (STA / SPICE ps, error) | replay step check |
| --- | --- | --- | --- | --- |
| tt_0p70v_25c | **9.3 %** | +31.0 % (p2_inv, c->y2 fall 160 ps) | a->y0 rise 20 ps: 69.7/64.7 (+7.6 %); a->y0 fall 20 ps: 78.8/74.5 (+5.9 %); b->y1 rise 20 ps: 67.4/63.7 (+5.8 %); b->y1 fall 20 ps: 67.3/64.6 (+4.2 %); c->y2 rise 20 ps: 68.6/66.4 (+3.4 %); c->y2 fall 20 ps: 69.2/65.7 (+5.4 %); a->y0 rise 160 ps: 80.1/73.3 (+9.3 %); a->y0 fall 160 ps: 89.1/83.5 (+6.6 %); b->y1 rise 160 ps: 93.8/89.8 (+4.5 %); b->y1 fall 160 ps: 96.2/93.5 (+2.9 %); c->y2 rise 160 ps: 78.0/73.7 (+5.8 %); c->y2 fall 160 ps: 87.1/82.5 (+5.6 %) | 4x finer step: 0.002 % (a->y0 rise, 20 ps) |
| tt_0p30v_25c | **6.6 %** | +47.1 % (p1_nor, b->y1 fall 19.5 ps) | a->y0 rise 19.5 ps: 701.5/658.0 (+6.6 %); a->y0 fall 19.5 ps: 807.6/804.1 (+0.4 %); b->y1 rise 19.5 ps: 800.4/776.3 (+3.1 %); b->y1 fall 19.5 ps: 778.3/759.0 (+2.5 %); c->y2 rise 19.5 ps: 876.8/882.5 (-0.6 %); c->y2 fall 19.5 ps: 793.3/791.4 (+0.2 %); a->y0 rise 150 ps: 765.1/721.1 (+6.1 %); a->y0 fall 150 ps: 870.6/865.8 (+0.6 %); b->y1 rise 150 ps: 864.7/840.6 (+2.9 %); b->y1 fall 150 ps: 840.9/821.7 (+2.3 %); c->y2 rise 150 ps: 925.1/924.3 (+0.1 %); c->y2 fall 150 ps: 830.2/823.6 (+0.8 %) | 4x finer step: 0.002 % (a->y0 rise, 19.5 ps) |
| ss_0p63v_100c | **8.8 %** | +29.9 % (p2_inv, c->y2 fall 160 ps) | a->y0 rise 20 ps: 95.3/88.7 (+7.4 %); a->y0 fall 20 ps: 107.5/102.1 (+5.2 %); b->y1 rise 20 ps: 90.9/86.3 (+5.4 %); b->y1 fall 20 ps: 91.2/87.4 (+4.4 %); c->y2 rise 20 ps: 93.1/90.6 (+2.8 %); c->y2 fall 20 ps: 95.0/90.6 (+4.9 %); a->y0 rise 160 ps: 111.1/102.2 (+8.8 %); a->y0 fall 160 ps: 117.6/110.8 (+6.1 %); b->y1 rise 160 ps: 124.8/119.7 (+4.3 %); b->y1 fall 160 ps: 123.4/119.6 (+3.2 %); c->y2 rise 160 ps: 106.5/101.3 (+5.2 %); c->y2 fall 160 ps: 114.2/107.8 (+5.9 %) | 4x finer step: 0.001 % (a->y0 rise, 20 ps) |
| ff_0p77v_0c | **9.6 %** | +35.1 % (p2_inv, c->y2 fall 160 ps) | a->y0 rise 20 ps: 55.9/51.9 (+7.8 %); a->y0 fall 20 ps: 63.5/60.0 (+5.8 %); b->y1 rise 20 ps: 54.7/51.3 (+6.7 %); b->y1 fall 20 ps: 54.3/52.3 (+4.0 %); c->y2 rise 20 ps: 55.9/53.7 (+4.0 %); c->y2 fall 20 ps: 55.6/52.6 (+5.6 %); a->y0 rise 160 ps: 61.9/56.5 (+9.6 %); a->y0 fall 160 ps: 72.0/67.9 (+6.0 %); b->y1 rise 160 ps: 73.6/69.9 (+5.3 %); b->y1 fall 160 ps: 77.1/75.1 (+2.7 %); c->y2 rise 160 ps: 62.0/58.4 (+6.3 %); c->y2 fall 160 ps: 72.8/69.2 (+5.3 %) | 4x finer step: 0.002 % (a->y0 rise, 20 ps) |

Stage errors are larger than end-to-end ones. The worst stage of each corner, replayed from its input net with the path's real loads, splits its error into: the waveform (an ideal ramp of the same 10-90 % slew instead of the real curved edge), the slew (OpenSTA's propagated slew instead of SPICE's), and the load and table (OpenSTA's value, with the Liberty pin capacitances as load):

| corner | stage | SPICE real waveform | ramp, SPICE slew | ramp, OpenSTA slew | OpenSTA | waveform | slew | load + table |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | p2_inv (c->y2 fall 160 ps) | 6.05 ps | 6.60 ps (11.6 ps) | 7.15 ps (13.7 ps) | 7.92 ps | +9.1 % | +8.4 % | +10.8 % |
| tt_0p30v_25c | p1_nor (b->y1 fall 19.5 ps) | 41.31 ps | 43.89 ps (102.4 ps) | 55.53 ps (152.6 ps) | 60.76 ps | +6.2 % | +26.5 % | +9.4 % |
| ss_0p63v_100c | p2_inv (c->y2 fall 160 ps) | 8.47 ps | 9.14 ps (15.6 ps) | 9.87 ps (18.4 ps) | 11.01 ps | +7.9 % | +8.0 % | +11.5 % |
| ff_0p77v_0c | p2_inv (c->y2 fall 160 ps) | 4.80 ps | 5.38 ps (11.0 ps) | 5.87 ps (13.2 ps) | 6.49 ps | +12.2 % | +9.0 % | +10.5 % |

The tables are made with linear ramps (10-90 % = slew); a real edge is curved, slow at its ends and steep in the middle, so a gate it drives switches sooner than under the ramp of equal 10-90 % slew. That, and the pin capacitance (charge over the whole edge / VDD) exceeding the load a gate presents while its driver switches, make OpenSTA pessimistic per stage; they partly cancel along a path through the slews.

![path errors](paths.png)

## SDF round trip

OpenSTA writes SDF (`write_sdf -digits 6`) for each corner and input slew, a fresh OpenSTA reads it back (`read_sdf`, `report_annotated_delay`), and the annotated end-point arrivals are compared with the Liberty-timed ones (tolerance 0.0001 ps: 6 decimals in the file, 32-bit floats in OpenSTA).

| corner | slew | cell arcs annotated | max |annotated - Liberty-timed| arrival | warnings / problems |
| --- | --- | --- | --- | --- |
| tt_0p70v_25c | 20 | 204 / 204 | 0 ps | none |
| tt_0p70v_25c | 160 | 204 / 204 | 7e-06 ps | none |
| tt_0p30v_25c | 19.5 | 204 / 204 | 6.1e-05 ps | none |
| tt_0p30v_25c | 150 | 204 / 204 | 0 ps | none |
| ss_0p63v_100c | 20 | 204 / 204 | 8e-06 ps | none |
| ss_0p63v_100c | 160 | 204 / 204 | 0 ps | none |
| ff_0p77v_0c | 20 | 204 / 204 | 4e-06 ps | none |
| ff_0p77v_0c | 160 | 204 / 204 | 8e-06 ps | none |

## Table sanity (every library `zapex.liberty.writer` writes)

Delay and transition may not fall with load by more than 0.5 % (entry-wise numerical noise, of one sign along a row: <= 0.15 % at 0.70 V, <= 0.55 % at 0.30 V, reports/liberty_build.md); an entry may not miss both its row's and its column's neighbour line by more than 25 % (relative to the larger of it, the line and the two neighbours).

Exception (physical, not a finding): an output transition may fall with load where the input slew is >= 4x the transition (the later output crossing meets a further-driven input); such entries are listed.

| corner | findings | largest neighbour-line miss of a clean entry | slow-input transition drops |
| --- | --- | --- | --- |
| tt_0p70v_25c | 0 | 9.0 % (NAND2xp33_ASAP7_75t_L B  cell_fall at 320 ps, 0.108 fF) | none |
| tt_0p30v_25c | 0 | 8.8 % (NAND2xp33_ASAP7_75t_L B  cell_fall at 3670 ps, 0.069 fF) | BUFx4_ASAP7_75t_R A  rise_transition at 9010 ps: 552.274 -> 549.292 from 0.069 to 0.18 fF (-0.54 %) |
| ss_0p63v_100c | 0 | 8.7 % (NAND2xp33_ASAP7_75t_L A  cell_fall at 320 ps, 0.0927 fF) | none |
| ff_0p77v_0c | 0 | 19.3 % (NAND2xp33_ASAP7_75t_L B  cell_fall at 320 ps, 0.13 fF) | none |

**XOR2xp5_ASAP7_75t_L pin B `when "!A"` fall_transition at 0.30 V, (5 ps, 0.36 fF)**: the table used to read 63.75 ps against 38.46 ps at the next load and 25.52 ps at the next slew. Root cause, from the waveform: with A = 0 and a 5 ps fall on B, B couples through the gate-drain capacitance of MM10 (gate B, drain Y) and pulls Y from 0.300 V to 0.264 V, below the 90 % threshold (0.27 V), 1.6 ps after the edge; Y recovers to 0.325 V and only then falls through net036. The measurement took the first 90 % crossing (the glitch). The table deck now takes the last crossing of each threshold inside each edge's window (`decks/tran_table.sp`): 25.53 ps, in line with its row and column. The sanity check flags the old value (tests/test_verify.py).

## Arc replay (each cell of the library against its own SPICE replay)

`zapex.liberty.replay`: every timing group and table of each cell, read as a tool reads it (units and indices from the header, value by bilinear lookup, input edge from `timing_sense`, state from `when`), against `decks/arc_replay.sp` (one measured edge, output direction measured, 4x finer step). At index points the tolerance is 10 x the largest measured numerical noise of a table entry at the corner (change under a 4x finer step: reports/golden/noise.csv at tt_0p70v_25c, the step-convergence check of `make lib` elsewhere): tt_0p70v_25c 1.42 %, tt_0p30v_25c 5.49 %, ss_0p63v_100c 2.09 %, ff_0p77v_0c 1.75 %. Between index points (geometric midpoints, never simulated for the table) the bound is 5 %.

A default (no-`when`) arc of a pin with several sensitising states is the entry-wise maximum of its state tables, an envelope: between index points its interpolated maximum can exceed the largest interpolated state. Those points are compared with the worst SPICE state and listed apart; the bound applies to the state arcs.

| corner | points on the index | worst on the index | state-arc points between | worst between (bound 5 %) | envelope points between | worst envelope between |
| --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | 468 | AOI22xp5_ASAP7_75t_R A2->Y when (A1 * !B1 * !B2) cell_rise at 10 ps, 0.18 fF: library 6.783 ps, SPICE 6.814 ps (-0.5 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y cell_fall at 56.57 ps, 2.036 fF: library 17.08 ps, SPICE 17.64 ps (-3.2 %) | 96 | XOR2xp5_ASAP7_75t_L B->Y rise_transition at 14.14 ps, 0.2546 fF: library 8.224 ps, SPICE 7.651 ps (+7.5 %) |
| tt_0p30v_25c | 468 | AOI22xp5_ASAP7_75t_R A2->Y when (A1 * !B1 * !B2) cell_rise at 9.92 ps, 0.18 fF: library 89.64 ps, SPICE 88.24 ps (+1.6 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y cell_fall at 1305 ps, 16.29 fF: library 651.5 ps, SPICE 670.5 ps (-2.8 %) | 96 | OAI211xp5_ASAP7_75t_SL B->Y cell_rise at 1291 ps, 16.29 fF: library 744.9 ps, SPICE 760.8 ps (-2.1 %) |
| ss_0p63v_100c | 468 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2) cell_rise at 10 ps, 0.18 fF: library 10.26 ps, SPICE 10.31 ps (-0.5 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y cell_fall at 56.57 ps, 2.036 fF: library 22.71 ps, SPICE 23.43 ps (-3.1 %) | 96 | XOR2xp5_ASAP7_75t_L B->Y cell_fall at 56.57 ps, 2.036 fF: library 30.87 ps, SPICE 31.5 ps (-2.0 %) |
| ff_0p77v_0c | 468 | AOI22xp5_ASAP7_75t_R A2->Y when (A1 * !B1 * !B2) cell_rise at 10 ps, 0.36 fF: library 6.126 ps, SPICE 6.151 ps (-0.4 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y cell_fall at 226.3 ps, 16.29 fF: library 79.28 ps, SPICE 81.76 ps (-3.0 %) | 96 | XOR2xp5_ASAP7_75t_L B->Y rise_transition at 14.14 ps, 0.5091 fF: library 8.913 ps, SPICE 8.495 ps (+4.9 %) |

## Index coverage (`zapex.liberty.grid`, stated in each library's header)

Output transitions outside the slew index of their cell (bound 5 % below the nominal VDD; at 0.70 V the index is the shipped one, kept for the comparison with the shipped tables).

| corner | INVx1 | NAND2xp33 | NOR3xp33 | AOI22xp5 | OAI211xp5 | XOR2xp5 | BUFx4 | DFFHQNx1 | DFFHQNx1 | DFFHQNx1 | DFFLQNx1 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | 21/140 (15 %) | 35/252 (14 %) | 30/378 (8 %) | 105/2016 (5 %) | 27/1260 (2 %) | 78/756 (10 %) | 29/168 (17 %) | 7/98 (7 %) | 7/98 (7 %) | 0/98 (0 %) | 7/98 (7 %) |
| tt_0p30v_25c | 0/240 (0 %) | 0/396 (0 %) | 2/540 (0 %) | 0/3456 (0 %) | 0/1800 (0 %) | 0/1080 (0 %) | 0/288 (0 %) | 84/98 (86 %) | 42/98 (43 %) | 28/98 (29 %) | 84/98 (86 %) |
| ss_0p63v_100c | 30/140 (21 %) | 45/252 (18 %) | 48/378 (13 %) | 312/2016 (15 %) | 154/1260 (12 %) | 84/756 (11 %) | 21/168 (12 %) | 21/98 (21 %) | 14/98 (14 %) | 14/98 (14 %) | 21/98 (21 %) |
| ff_0p77v_0c | 11/126 (9 %) | 21/224 (9 %) | 11/336 (3 %) | 21/1792 (1 %) | 7/1120 (1 %) | 46/672 (7 %) | 30/154 (19 %) | 0/98 (0 %) | 0/98 (0 %) | 0/98 (0 %) | 0/98 (0 %) |

## Bounds missed

- tt_0p30v_25c: DFFHQNx1_ASAP7_75t_R: 84/98 output transitions outside the slew index (> 5 %)
- tt_0p30v_25c: DFFHQNx1_ASAP7_75t_L: 42/98 output transitions outside the slew index (> 5 %)
- tt_0p30v_25c: DFFHQNx1_ASAP7_75t_SL: 28/98 output transitions outside the slew index (> 5 %)
- tt_0p30v_25c: DFFLQNx1_ASAP7_75t_R: 84/98 output transitions outside the slew index (> 5 %)
