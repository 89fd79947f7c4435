# Liberty verification: paths replayed in SPICE, SDF, table sanity, arc replay

Regenerate: `make verify CORNERS=corners/space.corners` (after `make lib`; this run: 33 s, simulations cached by deck hash; from an empty cache it took ~38 min at J=2 on a shared 8-core machine). Per-stage data: `out/reports/paths.csv`; every arc-replay point: `out/reports/arc_replay.csv`.

## Path replay

`sta/paths.v`: three paths, each through all seven cells (AOI22xp5_ASAP7_75t_R, BUFx4_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp33_ASAP7_75t_L, NOR3xp33_ASAP7_75t_SL, OAI211xp5_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_L), fanouts 1 to 3 (off-path loads are real gates), side inputs held by `set_case_analysis` on `t0`/`t1`. OpenSTA (`sta/paths.tcl`) times each path for both start edges at two input slews (index points 3, 6 of the first cell's slew index), 1 fF on every output. The SPICE reference is a flat deck built by `zapex.liberty.paths`, not by OpenSTA's `write_path_spice`. Tried on this build, that command does put the off-path load gates in at transistor level, but it drops the output port's `set_load`, takes the `.tran` stop time from the STA arrival (the reference would depend on the library under test), writes no `.measure` and no OSDI load, and starts from the DC state. Here every gate a path net drives is a transistor-level kit cell, with the same ramp (10-90 % = slew), output load and case values, no wires on either side, window and step from a first SPICE run. The start port toggles (the opposite edge first), so each stage switches with the internal charge its previous transition left, as in the table decks. Bound: end-to-end worst |error| <= 10 %.

| corner | worst end-to-end | worst stage | end-to-end cases (STA / SPICE ps, error) | replay step check |
| --- | --- | --- | --- | --- |
| tt_0p30v_m55c | **4.9 %** | +41.6 % (p1_nor, b->y1 fall 130 ps) | a->y0 rise 18.4 ps: 2838.3/2705.1 (+4.9 %); a->y0 fall 18.4 ps: 2617.3/2578.6 (+1.5 %); b->y1 rise 18.4 ps: 2983.9/2894.8 (+3.1 %); b->y1 fall 18.4 ps: 3286.7/3184.8 (+3.2 %); c->y2 rise 18.4 ps: 2969.3/2968.4 (+0.0 %); c->y2 fall 18.4 ps: 3574.9/3481.8 (+2.7 %); a->y0 rise 130 ps: 2896.3/2763.5 (+4.8 %); a->y0 fall 130 ps: 2673.9/2635.3 (+1.5 %); b->y1 rise 130 ps: 3044.0/2955.2 (+3.0 %); b->y1 fall 130 ps: 3346.3/3244.1 (+3.1 %); c->y2 rise 130 ps: 3019.9/3014.0 (+0.2 %); c->y2 fall 130 ps: 3618.6/3523.5 (+2.7 %) | 4x finer step: 0.006 % (a->y0 rise, 18.4 ps) |
| tt_0p30v_m40c | **5.6 %** | +45.5 % (p1_nor, b->y1 fall 19.1 ps) | a->y0 rise 19.1 ps: 1967.7/1863.4 (+5.6 %); a->y0 fall 19.1 ps: 1955.3/1926.5 (+1.5 %); b->y1 rise 19.1 ps: 2153.1/2087.5 (+3.1 %); b->y1 fall 19.1 ps: 2270.2/2199.6 (+3.2 %); c->y2 rise 19.1 ps: 2219.3/2214.9 (+0.2 %); c->y2 fall 19.1 ps: 2406.1/2359.5 (+2.0 %); a->y0 rise 142 ps: 2030.5/1927.5 (+5.3 %); a->y0 fall 142 ps: 2017.0/1988.5 (+1.4 %); b->y1 rise 142 ps: 2218.2/2152.8 (+3.0 %); b->y1 fall 142 ps: 2334.6/2263.9 (+3.1 %); c->y2 rise 142 ps: 2273.6/2262.7 (+0.5 %); c->y2 fall 142 ps: 2452.2/2402.3 (+2.1 %) | 4x finer step: 0.026 % (a->y0 rise, 19.1 ps) |
| tt_0p30v_125c | **7.3 %** | +38.8 % (p1_nor, b->y1 fall 135 ps) | a->y0 rise 18.7 ps: 333.1/311.8 (+6.8 %); a->y0 fall 18.7 ps: 396.1/397.9 (-0.5 %); b->y1 rise 18.7 ps: 356.8/346.4 (+3.0 %); b->y1 fall 18.7 ps: 344.1/337.1 (+2.1 %); c->y2 rise 18.7 ps: 392.4/399.2 (-1.7 %); c->y2 fall 18.7 ps: 360.1/357.9 (+0.6 %); a->y0 rise 135 ps: 385.6/359.3 (+7.3 %); a->y0 fall 135 ps: 438.8/436.0 (+0.6 %); b->y1 rise 135 ps: 407.5/397.1 (+2.6 %); b->y1 fall 135 ps: 390.1/383.1 (+1.8 %); c->y2 rise 135 ps: 427.0/426.2 (+0.2 %); c->y2 fall 135 ps: 382.7/374.2 (+2.3 %) | 4x finer step: 0.000 % (a->y0 rise, 18.7 ps) |
| ss_0p30v_m55c | **4.9 %** | +43.2 % (p1_nor, b->y1 fall 142 ps) | a->y0 rise 19.1 ps: 3601.1/3431.3 (+4.9 %); a->y0 fall 19.1 ps: 3863.4/3798.9 (+1.7 %); b->y1 rise 19.1 ps: 4367.8/4243.8 (+2.9 %); b->y1 fall 19.1 ps: 4313.4/4178.6 (+3.2 %); c->y2 rise 19.1 ps: 4546.1/4501.8 (+1.0 %); c->y2 fall 19.1 ps: 4415.6/4308.0 (+2.5 %); a->y0 rise 142 ps: 3663.8/3494.6 (+4.8 %); a->y0 fall 142 ps: 3926.3/3861.6 (+1.7 %); b->y1 rise 142 ps: 4434.0/4310.2 (+2.9 %); b->y1 fall 142 ps: 4379.5/4244.1 (+3.2 %); c->y2 rise 142 ps: 4603.6/4554.2 (+1.1 %); c->y2 fall 142 ps: 4463.5/4353.7 (+2.5 %) | 4x finer step: 0.008 % (a->y0 rise, 19.1 ps) |
| ff_0p30v_125c | **7.4 %** | +37.8 % (p1_nor, b->y1 fall 17.6 ps) | a->y0 rise 17.6 ps: 279.8/262.0 (+6.8 %); a->y0 fall 17.6 ps: 326.1/326.9 (-0.2 %); b->y1 rise 17.6 ps: 291.8/283.4 (+3.0 %); b->y1 fall 17.6 ps: 286.0/279.9 (+2.2 %); c->y2 rise 17.6 ps: 319.5/325.6 (-1.9 %); c->y2 fall 17.6 ps: 302.6/300.5 (+0.7 %); a->y0 rise 116 ps: 323.4/301.1 (+7.4 %); a->y0 fall 116 ps: 362.3/358.9 (+0.9 %); b->y1 rise 116 ps: 334.4/326.0 (+2.6 %); b->y1 fall 116 ps: 325.0/318.9 (+1.9 %); c->y2 rise 116 ps: 347.8/347.0 (+0.2 %); c->y2 fall 116 ps: 322.6/314.9 (+2.4 %) | 4x finer step: 0.000 % (a->y0 rise, 17.6 ps) |

Stage errors are larger than end-to-end ones. The worst stage of each corner, replayed from its input net with the path's real loads, splits its error into: the waveform (an ideal ramp of the same 10-90 % slew instead of the real curved edge), the slew (OpenSTA's propagated slew instead of SPICE's), and the load and table (OpenSTA's value, with the Liberty pin capacitances as load):

| corner | stage | SPICE real waveform | ramp, SPICE slew | ramp, OpenSTA slew | OpenSTA | waveform | slew | load + table |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p30v_m55c | p1_nor (b->y1 fall 130 ps) | 157.45 ps | 159.46 ps (525.9 ps) | 208.29 ps (791.2 ps) | 222.94 ps | +1.3 % | +30.6 % | +7.0 % |
| tt_0p30v_m40c | p1_nor (b->y1 fall 19.1 ps) | 110.29 ps | 113.65 ps (344.2 ps) | 147.71 ps (517.4 ps) | 160.43 ps | +3.0 % | +30.0 % | +8.6 % |
| tt_0p30v_125c | p1_nor (b->y1 fall 135 ps) | 22.29 ps | 23.05 ps (45.3 ps) | 27.80 ps (65.5 ps) | 30.95 ps | +3.4 % | +20.6 % | +11.3 % |
| ss_0p30v_m55c | p1_nor (b->y1 fall 142 ps) | 198.65 ps | 202.63 ps (617.5 ps) | 265.82 ps (918.9 ps) | 284.56 ps | +2.0 % | +31.2 % | +7.0 % |
| ff_0p30v_125c | p1_nor (b->y1 fall 17.6 ps) | 18.85 ps | 19.59 ps (39.3 ps) | 23.49 ps (56.9 ps) | 25.97 ps | +3.9 % | +19.9 % | +10.5 % |

The tables are made with linear ramps (10-90 % = slew); a real edge is curved, slow at its ends and steep in the middle, so a gate it drives switches sooner than under the ramp of equal 10-90 % slew. That, and the pin capacitance (charge over the whole edge / VDD) exceeding the load a gate presents while its driver switches, make OpenSTA pessimistic per stage; they partly cancel along a path through the slews.

![path errors](paths.png)

## SDF round trip

OpenSTA writes SDF (`write_sdf -digits 6`) for each corner and input slew, a fresh OpenSTA reads it back (`read_sdf`, `report_annotated_delay`), and the annotated end-point arrivals are compared with the Liberty-timed ones (tolerance 0.0001 ps: 6 decimals in the file, 32-bit floats in OpenSTA).

| corner | slew | cell arcs annotated | max |annotated - Liberty-timed| arrival | warnings / problems |
| --- | --- | --- | --- | --- |
| tt_0p30v_m55c | 18.4 | 204 / 204 | 0.00024 ps | none |
| tt_0p30v_m55c | 130 | 204 / 204 | 0 ps | none |
| tt_0p30v_m40c | 19.1 | 204 / 204 | 0.00025 ps | none |
| tt_0p30v_m40c | 142 | 204 / 204 | 0.00024 ps | none |
| tt_0p30v_125c | 18.7 | 204 / 204 | 0 ps | none |
| tt_0p30v_125c | 135 | 204 / 204 | 0 ps | none |
| ss_0p30v_m55c | 19.1 | 204 / 204 | 0 ps | none |
| ss_0p30v_m55c | 142 | 204 / 204 | 0 ps | none |
| ff_0p30v_125c | 17.6 | 204 / 204 | 0 ps | none |
| ff_0p30v_125c | 116 | 204 / 204 | 0 ps | none |

## Table sanity (every library `zapex.liberty.writer` writes)

Delay and transition may not fall with load by more than 0.5 % (entry-wise numerical noise, of one sign along a row: <= 0.15 % at 0.70 V, <= 0.55 % at 0.30 V, reports/liberty_build.md); an entry may not miss both its row's and its column's neighbour line by more than 25 % (relative to the larger of it, the line and the two neighbours).

Exception (physical, not a finding): an output transition may fall with load where the input slew is >= 4x the transition (the later output crossing meets a further-driven input); such entries are listed.

| corner | findings | largest neighbour-line miss of a clean entry | slow-input transition drops |
| --- | --- | --- | --- |
| tt_0p30v_m55c | 0 | 8.1 % (NAND2xp33_ASAP7_75t_L B  cell_fall at 7410 ps, 0.0676 fF) | BUFx4_ASAP7_75t_R A  fall_transition at 46500 ps: 1771.3 -> 1761.87 from 0.0676 to 0.18 fF (-0.53 %) |
| tt_0p30v_m40c | 0 | 8.8 % (NAND2xp33_ASAP7_75t_L B  cell_fall at 6200 ps, 0.0678 fF) | BUFx4_ASAP7_75t_R A  fall_transition at 30100 ps: 1253.35 -> 1246.4 from 0.0678 to 0.18 fF (-0.55 %) |
| tt_0p30v_125c | 0 | 10.6 % (INVx1_ASAP7_75t_R A  cell_rise at 3650 ps, 0.0742 fF) | none |
| ss_0p30v_m55c | 0 | 8.2 % (NAND2xp33_ASAP7_75t_L B  cell_fall at 9400 ps, 0.0633 fF) | none |
| ff_0p30v_125c | 0 | 8.4 % (NOR3xp33_ASAP7_75t_SL A  cell_fall at 1350 ps, 23.04 fF) | none |

**XOR2xp5_ASAP7_75t_L pin B `when "!A"` fall_transition at 0.30 V, (5 ps, 0.36 fF)**: the table used to read 63.75 ps against 38.46 ps at the next load and 25.52 ps at the next slew. Root cause, from the waveform: with A = 0 and a 5 ps fall on B, B couples through the gate-drain capacitance of MM10 (gate B, drain Y) and pulls Y from 0.300 V to 0.264 V, below the 90 % threshold (0.27 V), 1.6 ps after the edge; Y recovers to 0.325 V and only then falls through net036. The measurement took the first 90 % crossing (the glitch). The table deck now takes the last crossing of each threshold inside each edge's window (`decks/tran_table.sp`): 25.53 ps, in line with its row and column. The sanity check flags the old value (tests/test_verify.py).

## Arc replay (each cell of the library against its own SPICE replay)

`zapex.liberty.replay`: every timing group and table of each cell, read as a tool reads it (units and indices from the header, value by bilinear lookup, input edge from `timing_sense`, state from `when`), against `decks/arc_replay.sp` (one measured edge, output direction measured, 4x finer step). At index points the tolerance is 10 x the largest measured numerical noise of a table entry at the corner (change under a 4x finer step: reports/golden/noise.csv at tt_0p70v_25c, the step-convergence check of `make lib` elsewhere): tt_0p30v_m55c 10.20 %, tt_0p30v_m40c 7.12 %, tt_0p30v_125c 2.99 %, ss_0p30v_m55c 7.27 %, ff_0p30v_125c 2.57 %. Between index points (geometric midpoints, never simulated for the table) the bound is 5 %.

A default (no-`when`) arc of a pin with several sensitising states is the entry-wise maximum of its state tables, an envelope: between index points its interpolated maximum can exceed the largest interpolated state. Those points are compared with the worst SPICE state and listed apart; the bound applies to the state arcs.

| corner | points on the index | worst on the index | state-arc points between | worst between (bound 5 %) | envelope points between | worst envelope between |
| --- | --- | --- | --- | --- | --- | --- |
| tt_0p30v_m55c | 468 | AOI22xp5_ASAP7_75t_R A2->Y when (A1 * !B1 * !B2) cell_rise at 9.64 ps, 0.18 fF: library 481 ps, SPICE 476.5 ps (+1.0 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y fall_transition at 203.3 ps, 2.036 fF: library 74.97 ps, SPICE 73.39 ps (+2.2 %) | 96 | XOR2xp5_ASAP7_75t_L A->Y cell_fall at 301.4 ps, 2.036 fF: library 311.9 ps, SPICE 300.6 ps (+3.7 %) |
| tt_0p30v_m40c | 468 | AOI22xp5_ASAP7_75t_R A2->Y when (A1 * !B1 * !B2) cell_rise at 9.8 ps, 0.18 fF: library 312.2 ps, SPICE 309.3 ps (+0.9 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y cell_fall at 1481 ps, 16.29 fF: library 810.5 ps, SPICE 828.9 ps (-2.2 %) | 96 | XOR2xp5_ASAP7_75t_L A->Y cell_fall at 205.8 ps, 2.036 fF: library 244.9 ps, SPICE 238.2 ps (+2.8 %) |
| tt_0p30v_125c | 468 | AOI22xp5_ASAP7_75t_R A2->Y when (A1 * !B1 * !B2) cell_rise at 9.72 ps, 0.18 fF: library 34.75 ps, SPICE 34.4 ps (+1.0 %) | 372 | OAI211xp5_ASAP7_75t_SL B->Y when (!A1 * A2 * C) cell_rise at 1210 ps, 16.29 fF: library 507.2 ps, SPICE 523.8 ps (-3.2 %) | 96 | OAI211xp5_ASAP7_75t_SL B->Y cell_rise at 1210 ps, 16.29 fF: library 513.5 ps, SPICE 530 ps (-3.1 %) |
| ss_0p30v_m55c | 468 | AOI22xp5_ASAP7_75t_R A2->Y when (A1 * !B1 * !B2) cell_rise at 9.8 ps, 0.18 fF: library 585.8 ps, SPICE 577.9 ps (+1.4 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y fall_transition at 1975 ps, 16.29 fF: library 760.4 ps, SPICE 743.3 ps (+2.3 %) | 96 | OAI211xp5_ASAP7_75t_SL B->Y rise_transition at 1961 ps, 16.29 fF: library 1054 ps, SPICE 1033 ps (+2.0 %) |
| ff_0p30v_125c | 468 | AOI22xp5_ASAP7_75t_R A2->Y when (A1 * !B1 * !B2) cell_rise at 9.43 ps, 0.18 fF: library 29.3 ps, SPICE 29.07 ps (+0.8 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y cell_fall at 989.3 ps, 16.29 fF: library 382.2 ps, SPICE 394.6 ps (-3.1 %) | 96 | OAI211xp5_ASAP7_75t_SL B->Y cell_rise at 968.1 ps, 16.29 fF: library 413.1 ps, SPICE 425.5 ps (-2.9 %) |

## Index coverage (`zapex.liberty.grid`, stated in each library's header)

Output transitions outside the slew index of their cell (bound 5 % below the nominal VDD; at 0.70 V the index is the shipped one, kept for the comparison with the shipped tables).

| corner | INVx1 | NAND2xp33 | NOR3xp33 | AOI22xp5 | OAI211xp5 | XOR2xp5 | BUFx4 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p30v_m55c | 0/300 (0 %) | 0/432 (0 %) | 2/540 (0 %) | 0/4320 (0 %) | 0/1800 (0 %) | 0/1296 (0 %) | 0/360 (0 %) |
| tt_0p30v_m40c | 0/280 (0 %) | 0/432 (0 %) | 2/540 (0 %) | 0/4032 (0 %) | 0/1800 (0 %) | 0/1188 (0 %) | 0/336 (0 %) |
| tt_0p30v_125c | 0/220 (0 %) | 0/360 (0 %) | 2/540 (0 %) | 0/3168 (0 %) | 0/1800 (0 %) | 0/1080 (0 %) | 0/264 (0 %) |
| ss_0p30v_m55c | 0/300 (0 %) | 0/432 (0 %) | 0/594 (0 %) | 0/4320 (0 %) | 0/1980 (0 %) | 0/1296 (0 %) | 0/360 (0 %) |
| ff_0p30v_125c | 0/220 (0 %) | 0/360 (0 %) | 3/540 (1 %) | 0/3168 (0 %) | 0/1800 (0 %) | 0/1080 (0 %) | 0/264 (0 %) |

## Bounds missed

- tt_0p30v_m55c: SDF-annotated arrivals off the Liberty-timed ones by more than 0.0001 ps (or not compared): [('18.4', 0.00024400000001160576, 204, 204), ('130', 0.0, 204, 204)]
- tt_0p30v_m40c: SDF-annotated arrivals off the Liberty-timed ones by more than 0.0001 ps (or not compared): [('19.1', 0.00024500000016081704, 204, 204), ('142', 0.00024400000042519606, 204, 204)]
