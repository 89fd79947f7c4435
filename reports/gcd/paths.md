# Liberty verification: paths replayed in SPICE, SDF, table sanity, arc replay

Each corner's candidate library (`make lib`, less what missed the kit's tables) is judged here: a cell whose arc replay misses is left out, a corner whose whole paths miss is not written, a flop at a corner without kit tables is not judged (no replay yet) and stays out. What passes is `out/lib/zapex_<corner>.lib` (`reports/lib/`). Written: tt_0p70v_25c 32 cells; not written: none.

Regenerate: `make verify CORNERS=corners/gcd.corners` (after `make lib`; this run: 259 s, simulations cached by deck hash; from an empty cache it took ~38 min at J=2 on a shared 8-core machine). Per-stage data: `out/reports/paths.csv`; every arc-replay point: `out/reports/arc_replay.csv`.

## Path replay

`sta/paths.v`: three paths, each through all seven cells (AOI22xp5_ASAP7_75t_R, BUFx4_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp33_ASAP7_75t_L, NOR3xp33_ASAP7_75t_SL, OAI211xp5_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_L), fanouts 1 to 3 (off-path loads are real gates), side inputs held by `set_case_analysis` on `t0`/`t1`. OpenSTA (`sta/paths.tcl`) times each path for both start edges at two input slews (index points 3, 6 of the first cell's slew index), 1 fF on every output. The SPICE reference is a flat deck built by `zapex.liberty.paths`, not by OpenSTA's `write_path_spice`. Tried on this build, that command does put the off-path load gates in at transistor level, but it drops the output port's `set_load`, takes the `.tran` stop time from the STA arrival (the reference would depend on the library under test), writes no `.measure` and no OSDI load, and starts from the DC state. Here every gate a path net drives is a transistor-level kit cell, with the same ramp (10-90 % = slew), output load and case values, no wires on either side, window and step from a first SPICE run. The start port toggles (the opposite edge first), so each stage switches with the internal charge its previous transition left, as in the table decks. Bound: end-to-end worst |error| <= 10 %.

| corner | worst end-to-end | worst stage | end-to-end cases (STA / SPICE ps, error) | replay step check |
| --- | --- | --- | --- | --- |
| tt_0p70v_25c | **8.4 %** | +27.4 % (p0_nand, a->y0 fall 160 ps) | a->y0 rise 20 ps: 126.7/117.8 (+7.5 %); a->y0 fall 20 ps: 144.6/137.7 (+5.0 %); b->y1 rise 20 ps: 118.5/110.6 (+7.1 %); b->y1 fall 20 ps: 116.5/111.9 (+4.0 %); c->y2 rise 20 ps: 122.6/116.7 (+5.1 %); c->y2 fall 20 ps: 122.6/116.2 (+5.6 %); a->y0 rise 160 ps: 143.7/132.6 (+8.4 %); a->y0 fall 160 ps: 161.6/153.2 (+5.5 %); b->y1 rise 160 ps: 152.9/144.6 (+5.8 %); b->y1 fall 160 ps: 153.5/148.8 (+3.2 %); c->y2 rise 160 ps: 137.9/128.8 (+7.1 %); c->y2 fall 160 ps: 143.6/135.3 (+6.2 %) | 4x finer step: 0.002 % (a->y0 rise, 20 ps) |

Stage errors are larger than end-to-end ones. The worst stage of each corner, replayed from its input net with the path's real loads, splits its error into: the waveform (an ideal ramp of the same 10-90 % slew instead of the real curved edge), the slew (OpenSTA's propagated slew instead of SPICE's), and the load and table (OpenSTA's value, with the Liberty pin capacitances as load):

| corner | stage | SPICE real waveform | ramp, SPICE slew | ramp, OpenSTA slew | OpenSTA | waveform | slew | load + table |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | p0_nand (a->y0 fall 160 ps) | 12.43 ps | 13.29 ps (29.0 ps) | 13.22 ps (28.3 ps) | 15.83 ps | +6.9 % | -0.5 % | +19.8 % |

The tables are made with linear ramps (10-90 % = slew); a real edge is curved, slow at its ends and steep in the middle, so a gate it drives switches sooner than under the ramp of equal 10-90 % slew. That, and the pin capacitance (charge over the whole edge / VDD) exceeding the load a gate presents while its driver switches, make OpenSTA pessimistic per stage; they partly cancel along a path through the slews.

![path errors](paths.png)

## SDF round trip

OpenSTA writes SDF (`write_sdf -digits 6`) for each corner and input slew, a fresh OpenSTA reads it back (`read_sdf`, `report_annotated_delay`), and the annotated end-point arrivals are compared with the Liberty-timed ones (tolerance 0.0001 ps: 6 decimals in the file, 32-bit floats in OpenSTA).

| corner | slew | cell arcs annotated | max |annotated - Liberty-timed| arrival | warnings / problems |
| --- | --- | --- | --- | --- |
| tt_0p70v_25c | 20 | 204 / 204 | 1.5e-05 ps | none |
| tt_0p70v_25c | 160 | 204 / 204 | 1.5e-05 ps | none |

## Table sanity (every library `zapex.liberty.writer` writes)

Delay and transition may not fall with load by more than 0.5 % (entry-wise numerical noise, of one sign along a row: <= 0.15 % at 0.70 V, <= 0.55 % at 0.30 V, reports/liberty_build.md); an entry may not miss both its row's and its column's neighbour line by more than 25 % (relative to the larger of it, the line and the two neighbours).

Exception (physical, not a finding): an output transition may fall with load where the input slew is >= 4x the transition (the later output crossing meets a further-driven input); such entries are listed.

| corner | findings | largest neighbour-line miss of a clean entry | slow-input transition drops |
| --- | --- | --- | --- |
| tt_0p70v_25c | 0 | 5.8 % (AOI21x1_ASAP7_75t_R B (!A1 * A2) fall_transition at 320 ps, 23.04 fF) | none |

**XOR2xp5_ASAP7_75t_L pin B `when "!A"` fall_transition at 0.30 V, (5 ps, 0.36 fF)**: the table used to read 63.75 ps against 38.46 ps at the next load and 25.52 ps at the next slew. Root cause, from the waveform: with A = 0 and a 5 ps fall on B, B couples through the gate-drain capacitance of MM10 (gate B, drain Y) and pulls Y from 0.300 V to 0.264 V, below the 90 % threshold (0.27 V), 1.6 ps after the edge; Y recovers to 0.325 V and only then falls through net036. The measurement took the first 90 % crossing (the glitch). The table deck now takes the last crossing of each threshold inside each edge's window (`decks/tran_table.sp`): 25.53 ps, in line with its row and column. The sanity check flags the old value (tests/test_verify.py).

## Arc replay (each cell of the library against its own SPICE replay)

`zapex.liberty.replay`: every timing group and table of each cell, read as a tool reads it (units and indices from the header, value by bilinear lookup, input edge from `timing_sense`, state from `when`), against `decks/arc_replay.sp` (one measured edge, output direction measured, its own fine step: 320 per output edge). At index points the tolerance is 10 x the largest measured numerical noise of a table entry at the corner (change under a 320-steps-per-edge step: reports/golden/noise.csv at tt_0p70v_25c, the step-convergence check of `make lib` elsewhere): tt_0p70v_25c 1.48 %. Between index points (geometric midpoints, never simulated for the table) the bound is 5 %.

A default (no-`when`) arc of a pin with several sensitising states is the entry-wise maximum of its state tables, an envelope: between index points its interpolated maximum can exceed the largest interpolated state. Those points are compared with the worst SPICE state and listed apart; the bound applies to the state arcs.

| corner | points on the index | worst on the index | state-arc points between | worst between (bound 5 %) | envelope points between | worst envelope between |
| --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | 2700 | OR5x1_ASAP7_75t_R E->Y cell_fall at 10 ps, 0.72 fF: library 45.73 ps, SPICE 46.67 ps (-2.0 %) | 2208 | AOI21x1_ASAP7_75t_R B->Y when (!A1 * A2) cell_fall at 226.3 ps, 16.29 fF: library 110.5 ps, SPICE 113.5 ps (-2.7 %) | 492 | XOR2xp5_ASAP7_75t_L A->Y cell_fall at 56.57 ps, 4.073 fF: library 34.35 ps, SPICE 33.27 ps (+3.3 %) |

## Index coverage (`zapex.liberty.grid`, stated in each library's header)

Output transitions outside the slew index of their cell (bound 5 % below the nominal VDD; at 0.70 V the index is the shipped one, kept for the comparison with the shipped tables).

| corner | cells (transitions outside / total) |
| --- | --- |
| tt_0p70v_25c | AND2x2 28/252 (11 %), AND3x1 42/336 (12 %), AND4x1 56/448 (12 %), AO21x1 84/672 (12 %), AO221x1 364/2912 (12 %), AO22x1 224/1792 (12 %), AO32x1 392/3136 (12 %), AOI21x1 2/672 (0 %), BUFx2 14/126 (11 %), BUFx6f 6/140 (4 %), FAx1 560/2688 (21 %), HAxp5 33/896 (4 %), INVx1 17/112 (15 %), INVx2 21/126 (17 %), INVx3 8/126 (6 %), NAND2x1 15/224 (7 %), NAND3x1 22/336 (7 %), NOR2x1 28/224 (12 %), OA211x2 140/1260 (11 %), OA21x2 86/756 (11 %), OA22x2 224/2016 (11 %), OR2x2 28/252 (11 %), OR3x1 42/336 (12 %), OR4x1 56/448 (12 %), XNOR2x2 84/756 (11 %), AOI22xp5 91/1792 (5 %), BUFx4 14/140 (10 %), NAND2xp33 28/224 (12 %), NOR3xp33 21/336 (6 %), OAI211xp5 35/1120 (3 %), XOR2xp5 42/672 (6 %), DFFHQx4 0/98 (0 %) |

## Bounds missed by what is written

None.

## Left out of the written libraries

By `make lib` (the kit's tables) and here (replay, paths, flops not judged); the same items stand in `reports/unmet.md`.

- AND2x2_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 79.83 % (<= 10.00 %); signed median +79.8 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AND2x2_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 25.77 % (<= 10.00 %); signed median -25.8 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AND3x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 76.66 % (<= 10.00 %); signed median +76.7 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AND3x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 23.73 % (<= 10.00 %); signed median -23.7 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AND4x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 77.52 % (<= 10.00 %); signed median +77.5 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AND4x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 22.43 % (<= 10.00 %); signed median -22.4 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AO21x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 74.30 % (<= 10.00 %); signed median +74.3 % over 490 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AO21x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 29.59 % (<= 10.00 %); signed median -29.6 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AO221x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 78.90 % (<= 10.00 %); signed median +78.9 % over 2058 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AO221x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 29.40 % (<= 10.00 %); signed median -29.4 % over 32 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AO22x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 78.08 % (<= 10.00 %); signed median +78.1 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AO22x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 28.33 % (<= 10.00 %); signed median -28.3 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AO32x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 78.72 % (<= 10.00 %); signed median +78.7 % over 1862 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AO32x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 27.79 % (<= 10.00 %); signed median -27.8 % over 32 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AOI21x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 68.72 % (<= 10.00 %); signed median +41.5 % over 490 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AOI21x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 25.88 % (<= 10.00 %); signed median -25.9 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AOI22xp5_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 69.25 % (<= 10.00 %); signed median +39.2 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- AOI22xp5_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 29.23 % (<= 10.00 %); signed median -29.2 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- BUFx2_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 82.07 % (<= 10.00 %); signed median +82.1 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- BUFx2_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 27.71 % (<= 10.00 %); signed median -27.7 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- BUFx4_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 88.46 % (<= 10.00 %); signed median +88.5 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- BUFx4_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 27.39 % (<= 10.00 %); signed median -27.4 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- BUFx6f_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 82.49 % (<= 10.00 %); signed median +82.5 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- BUFx6f_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 27.58 % (<= 10.00 %); signed median -27.6 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- FAx1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 208.75 % (<= 10.00 %); signed median +208.7 % over 1764 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- FAx1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 29.15 % (<= 10.00 %); signed median -29.1 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- HAxp5_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 232.17 % (<= 10.00 %); signed median +232.2 % over 588 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- HAxp5_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 28.48 % (<= 10.00 %); signed median -28.5 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- INVx1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 60.72 % (<= 10.00 %); signed median +33.9 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- INVx1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 28.22 % (<= 10.00 %); signed median -28.2 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- INVx2_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 54.77 % (<= 10.00 %); signed median +32.5 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- INVx2_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 28.38 % (<= 10.00 %); signed median -28.4 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- INVx3_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 53.04 % (<= 10.00 %); signed median +35.0 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- INVx3_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 28.63 % (<= 10.00 %); signed median -28.6 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NAND2x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 67.53 % (<= 10.00 %); signed median +40.1 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- NAND2x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 30.39 % (<= 10.00 %); signed median -30.4 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NAND2xp33_ASAP7_75t_L at tt_0p70v_25c (internal_power groups): shipped.power 34.38 % (<= 10.00 %); signed median +34.4 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- NAND2xp33_ASAP7_75t_L at tt_0p70v_25c (leakage_power groups): shipped.leakage 41.84 % (<= 10.00 %); signed median -41.8 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NAND3x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 70.76 % (<= 10.00 %); signed median +44.1 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- NAND3x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 26.18 % (<= 10.00 %); signed median -26.2 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NOR2x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 75.00 % (<= 10.00 %); signed median +17.6 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- NOR2x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 22.73 % (<= 10.00 %); signed median -22.7 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NOR3xp33_ASAP7_75t_SL at tt_0p70v_25c (internal_power groups): shipped.power 20.81 % (<= 10.00 %); signed median +20.8 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- NOR3xp33_ASAP7_75t_SL at tt_0p70v_25c (leakage_power groups): shipped.leakage 17.66 % (<= 10.00 %); signed median -17.7 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OA211x2_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 83.84 % (<= 10.00 %); signed median +83.8 % over 784 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- OA211x2_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 21.82 % (<= 10.00 %); signed median -21.8 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OA21x2_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 78.37 % (<= 10.00 %); signed median +78.4 % over 490 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- OA21x2_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 26.64 % (<= 10.00 %); signed median -26.6 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OA22x2_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 78.85 % (<= 10.00 %); signed median +78.8 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- OA22x2_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 28.33 % (<= 10.00 %); signed median -28.3 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OAI211xp5_ASAP7_75t_SL at tt_0p70v_25c (internal_power groups): shipped.power 22.26 % (<= 10.00 %); signed median +22.3 % over 784 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- OAI211xp5_ASAP7_75t_SL at tt_0p70v_25c (leakage_power groups): shipped.leakage 41.31 % (<= 10.00 %); signed median -41.3 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OR2x2_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 81.45 % (<= 10.00 %); signed median +81.4 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- OR2x2_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 30.08 % (<= 10.00 %); signed median -30.1 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OR3x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 77.04 % (<= 10.00 %); signed median +77.0 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- OR3x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 31.48 % (<= 10.00 %); signed median -31.5 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OR4x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 69.92 % (<= 10.00 %); signed median +69.9 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- OR4x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 32.68 % (<= 10.00 %); signed median -32.7 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OR5x1_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 73.02 % (<= 10.00 %); signed median +73.0 % over 490 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- OR5x1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 32.78 % (<= 10.00 %); signed median -32.8 % over 32 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- XNOR2x2_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 84.56 % (<= 10.00 %); signed median +84.6 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- XNOR2x2_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 27.44 % (<= 10.00 %); signed median -27.4 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- XOR2xp5_ASAP7_75t_L at tt_0p70v_25c (internal_power groups): shipped.power 40.54 % (<= 10.00 %); signed median +40.5 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load)
- XOR2xp5_ASAP7_75t_L at tt_0p70v_25c (leakage_power groups): shipped.leakage 35.46 % (<= 10.00 %); signed median -35.5 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- OR5x1_ASAP7_75t_R at tt_0p70v_25c (cell): replay.on_grid 1.36 x tolerance (<= 1 x tolerance); 60 points; worst OR5x1_ASAP7_75t_R E->Y cell_fall at 10 ps, 0.72 fF: library 45.73 ps, SPICE 46.67 ps (-2.0 %); tolerance 1.48 % (10 x the step noise)
