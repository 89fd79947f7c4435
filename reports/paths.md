# Liberty verification: paths replayed in SPICE, SDF, table sanity, arc replay

Each corner's candidate library (`make lib`, less what missed the kit's tables) is judged here: a cell whose arc replay misses is left out, a corner whose whole paths miss is not written, a flop at a corner without kit tables is not judged (no replay yet) and stays out. What passes is `out/lib/zapex_<corner>.lib` (`reports/lib/`). Written: tt_0p30v_25c 7 cells; not written: tt_0p70v_25c, ss_0p63v_100c, ff_0p77v_0c.

Regenerate: `make verify` (after `make lib`; this run: 7 s, simulations cached by deck hash; from an empty cache it took ~38 min at J=2 on a shared 8-core machine). Per-stage data: `out/reports/paths.csv`; every arc-replay point: `out/reports/arc_replay.csv`.

## Path replay

`sta/paths.v`: three paths, each through all seven cells (AOI22xp5_ASAP7_75t_R, BUFx4_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp33_ASAP7_75t_L, NOR3xp33_ASAP7_75t_SL, OAI211xp5_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_L), fanouts 1 to 3 (off-path loads are real gates), side inputs held by `set_case_analysis` on `t0`/`t1`. OpenSTA (`sta/paths.tcl`) times each path for both start edges at two input slews (index points 3, 6 of the first cell's slew index), 1 fF on every output. The SPICE reference is a flat deck built by `zapex.liberty.paths`, not by OpenSTA's `write_path_spice`. Tried on this build, that command does put the off-path load gates in at transistor level, but it drops the output port's `set_load`, takes the `.tran` stop time from the STA arrival (the reference would depend on the library under test), writes no `.measure` and no OSDI load, and starts from the DC state. Here every gate a path net drives is a transistor-level kit cell, with the same ramp (10-90 % = slew), output load and case values, no wires on either side, window and step from a first SPICE run. The start port toggles (the opposite edge first), so each stage switches with the internal charge its previous transition left, as in the table decks. Bound: end-to-end worst |error| <= 10 %.

| corner | worst end-to-end | worst stage | end-to-end cases (STA / SPICE ps, error) | replay step check |
| --- | --- | --- | --- | --- |
| tt_0p30v_25c | **6.6 %** | +47.0 % (p1_nor, b->y1 fall 19.5 ps) | a->y0 rise 19.5 ps: 701.6/658.0 (+6.6 %); a->y0 fall 19.5 ps: 807.6/804.1 (+0.4 %); b->y1 rise 19.5 ps: 800.3/776.3 (+3.1 %); b->y1 fall 19.5 ps: 778.3/759.0 (+2.5 %); c->y2 rise 19.5 ps: 876.7/882.5 (-0.7 %); c->y2 fall 19.5 ps: 793.6/791.4 (+0.3 %); a->y0 rise 150 ps: 765.1/721.1 (+6.1 %); a->y0 fall 150 ps: 870.6/865.8 (+0.6 %); b->y1 rise 150 ps: 864.7/840.6 (+2.9 %); b->y1 fall 150 ps: 840.9/821.7 (+2.3 %); c->y2 rise 150 ps: 925.0/924.3 (+0.1 %); c->y2 fall 150 ps: 830.5/823.6 (+0.8 %) | 4x finer step: 0.002 % (a->y0 rise, 19.5 ps) |

Stage errors are larger than end-to-end ones. The worst stage of each corner, replayed from its input net with the path's real loads, splits its error into: the waveform (an ideal ramp of the same 10-90 % slew instead of the real curved edge), the slew (OpenSTA's propagated slew instead of SPICE's), and the load and table (OpenSTA's value, with the Liberty pin capacitances as load):

| corner | stage | SPICE real waveform | ramp, SPICE slew | ramp, OpenSTA slew | OpenSTA | waveform | slew | load + table |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p30v_25c | p1_nor (b->y1 fall 19.5 ps) | 41.31 ps | 43.89 ps (102.4 ps) | 55.56 ps (152.8 ps) | 60.74 ps | +6.2 % | +26.6 % | +9.3 % |

The tables are made with linear ramps (10-90 % = slew); a real edge is curved, slow at its ends and steep in the middle, so a gate it drives switches sooner than under the ramp of equal 10-90 % slew. That, and the pin capacitance (charge over the whole edge / VDD) exceeding the load a gate presents while its driver switches, make OpenSTA pessimistic per stage; they partly cancel along a path through the slews.

![path errors](paths.png)

## SDF round trip

OpenSTA writes SDF (`write_sdf -digits 6`) for each corner and input slew, a fresh OpenSTA reads it back (`read_sdf`, `report_annotated_delay`), and the annotated end-point arrivals are compared with the Liberty-timed ones (tolerance 0.0001 ps: 6 decimals in the file, 32-bit floats in OpenSTA).

| corner | slew | cell arcs annotated | max |annotated - Liberty-timed| arrival | warnings / problems |
| --- | --- | --- | --- | --- |
| tt_0p30v_25c | 19.5 | 204 / 204 | 0 ps | none |
| tt_0p30v_25c | 150 | 204 / 204 | 0 ps | none |

## Table sanity (every library `zapex.liberty.writer` writes)

Delay and transition may not fall with load by more than 0.5 % (entry-wise numerical noise, of one sign along a row: <= 0.15 % at 0.70 V, <= 0.55 % at 0.30 V, reports/liberty_build.md); an entry may not miss both its row's and its column's neighbour line by more than 25 % (relative to the larger of it, the line and the two neighbours).

Exception (physical, not a finding): an output transition may fall with load where the input slew is >= 4x the transition (the later output crossing meets a further-driven input); such entries are listed.

| corner | findings | largest neighbour-line miss of a clean entry | slow-input transition drops |
| --- | --- | --- | --- |
| tt_0p30v_25c | 0 | 8.5 % (NAND2xp33_ASAP7_75t_L B  cell_fall at 3650 ps, 0.0714 fF) | BUFx4_ASAP7_75t_R A  rise_transition at 9010 ps: 552.181 -> 549.292 from 0.0714 to 0.18 fF (-0.52 %) |

**XOR2xp5_ASAP7_75t_L pin B `when "!A"` fall_transition at 0.30 V, (5 ps, 0.36 fF)**: the table used to read 63.75 ps against 38.46 ps at the next load and 25.52 ps at the next slew. Root cause, from the waveform: with A = 0 and a 5 ps fall on B, B couples through the gate-drain capacitance of MM10 (gate B, drain Y) and pulls Y from 0.300 V to 0.264 V, below the 90 % threshold (0.27 V), 1.6 ps after the edge; Y recovers to 0.325 V and only then falls through net036. The measurement took the first 90 % crossing (the glitch). The table deck now takes the last crossing of each threshold inside each edge's window (`decks/tran_table.sp`): 25.53 ps, in line with its row and column. The sanity check flags the old value (tests/test_verify.py).

## Arc replay (each cell of the library against its own SPICE replay)

`zapex.liberty.replay`: every timing group and table of each cell, read as a tool reads it (units and indices from the header, value by bilinear lookup, input edge from `timing_sense`, state from `when`), against `decks/arc_replay.sp` (one measured edge, output direction measured, its own fine step: 1280 per output edge). At index points the tolerance is 10 x the largest measured numerical noise of a table entry at the corner (change under a 320-steps-per-edge step: reports/golden/noise.csv at tt_0p70v_25c, the step-convergence check of `make lib` elsewhere): tt_0p30v_25c 3.78 %. Between index points (geometric midpoints, never simulated for the table) the bound is 5 %.

A default (no-`when`) arc of a pin with several sensitising states is the entry-wise maximum of its state tables, an envelope: between index points its interpolated maximum can exceed the largest interpolated state. Those points are compared with the worst SPICE state and listed apart; the bound applies to the state arcs.

| corner | points on the index | worst on the index | state-arc points between | worst between (bound 5 %) | envelope points between | worst envelope between |
| --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | 0 | - | 0 | - | 0 | - |
| tt_0p30v_25c | 468 | AOI22xp5_ASAP7_75t_R A2->Y when (A1 * !B1 * !B2) cell_rise at 9.92 ps, 0.18 fF: library 89.75 ps, SPICE 88.24 ps (+1.7 %) | 372 | NOR3xp33_ASAP7_75t_SL A->Y cell_fall at 1291 ps, 16.29 fF: library 646.9 ps, SPICE 666.1 ps (-2.9 %) | 96 | OAI211xp5_ASAP7_75t_SL B->Y cell_rise at 1277 ps, 16.29 fF: library 740.4 ps, SPICE 756.1 ps (-2.1 %) |
| ss_0p63v_100c | 0 | - | 0 | - | 0 | - |
| ff_0p77v_0c | 0 | - | 0 | - | 0 | - |

## Index coverage (`zapex.liberty.grid`, stated in each library's header)

Output transitions outside the slew index of their cell (bound 5 % below the nominal VDD; at 0.70 V the index is the shipped one, kept for the comparison with the shipped tables).

| corner | cells (transitions outside / total) |
| --- | --- |
| tt_0p30v_25c | INVx1 0/240 (0 %), NAND2xp33 0/396 (0 %), NOR3xp33 2/540 (0 %), AOI22xp5 0/3456 (0 %), OAI211xp5 0/1800 (0 %), XOR2xp5 0/1080 (0 %), BUFx4 0/288 (0 %) |

## Bounds missed by what is written

None.

## Left out of the written libraries

By `make lib` (the kit's tables) and here (replay, paths, flops not judged); the same items stand in `reports/unmet.md`.

- AOI22xp5_ASAP7_75t_R at tt_0p70v_25c (cell): shipped.capacitance 41.51 % (<= 25.00 %); signed median -41.5 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- AOI22xp5_ASAP7_75t_R at tt_0p70v_25c (internal_power groups): shipped.power 35.13 % (<= 25.00 %); signed median +6.4 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power) on the plain netlist
- AOI22xp5_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 29.23 % (<= 25.00 %); signed median -29.2 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- BUFx4_ASAP7_75t_R at tt_0p70v_25c (cell): shipped.capacitance 59.68 % (<= 25.00 %); signed median -59.7 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- BUFx4_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 27.52 % (<= 25.00 %); signed median -27.5 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- DFFHQNx1_ASAP7_75t_L at tt_0p70v_25c (cell): shipped.capacitance 47.79 % (<= 25.00 %); signed median -47.8 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFHQNx1_ASAP7_75t_L at tt_0p70v_25c (cell): shipped.delay 35.79 % (<= 25.00 %); signed median -35.8 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- DFFHQNx1_ASAP7_75t_L at tt_0p70v_25c (timing arc D <- CLK hold_rising): shipped.constraint 39.22 % (<= 25.00 %); signed median -38.8 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF)
- DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c (cell): shipped.capacitance 49.50 % (<= 25.00 %); signed median -49.5 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c (cell): shipped.delay 35.99 % (<= 25.00 %); signed median -36.0 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- DFFHQNx1_ASAP7_75t_SL at tt_0p70v_25c (cell): shipped.capacitance 46.03 % (<= 25.00 %); signed median -46.0 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFHQNx1_ASAP7_75t_SL at tt_0p70v_25c (cell): shipped.delay 35.06 % (<= 25.00 %); signed median -35.1 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- DFFHQNx1_ASAP7_75t_SL at tt_0p70v_25c (timing arc D <- CLK hold_rising): shipped.constraint 29.88 % (<= 25.00 %); signed median -29.9 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF)
- DFFLQNx1_ASAP7_75t_R at tt_0p70v_25c (cell): shipped.capacitance 49.75 % (<= 25.00 %); signed median -49.8 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFLQNx1_ASAP7_75t_R at tt_0p70v_25c (cell): shipped.delay 38.70 % (<= 25.00 %); signed median -38.7 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- INVx1_ASAP7_75t_R at tt_0p70v_25c (cell): shipped.capacitance 47.43 % (<= 25.00 %); signed median -47.4 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- INVx1_ASAP7_75t_R at tt_0p70v_25c (leakage_power groups): shipped.leakage 28.30 % (<= 25.00 %); signed median -28.3 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NAND2xp33_ASAP7_75t_L at tt_0p70v_25c (cell): shipped.capacitance 51.08 % (<= 25.00 %); signed median -51.1 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- NAND2xp33_ASAP7_75t_L at tt_0p70v_25c (leakage_power groups): shipped.leakage 41.88 % (<= 25.00 %); signed median -41.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NOR3xp33_ASAP7_75t_SL at tt_0p70v_25c (cell): shipped.capacitance 41.17 % (<= 25.00 %); signed median -41.2 % over 6 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- OAI211xp5_ASAP7_75t_SL at tt_0p70v_25c (cell): shipped.capacitance 40.17 % (<= 25.00 %); signed median -40.2 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- OAI211xp5_ASAP7_75t_SL at tt_0p70v_25c (leakage_power groups): shipped.leakage 41.29 % (<= 25.00 %); signed median -41.3 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- XOR2xp5_ASAP7_75t_L at tt_0p70v_25c (cell): shipped.capacitance 45.88 % (<= 25.00 %); signed median -45.9 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- XOR2xp5_ASAP7_75t_L at tt_0p70v_25c (leakage_power groups): shipped.leakage 35.45 % (<= 25.00 %); signed median -35.4 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AOI22xp5_ASAP7_75t_R at ss_0p63v_100c (cell): shipped.capacitance 44.56 % (<= 25.00 %); signed median -44.6 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- AOI22xp5_ASAP7_75t_R at ss_0p63v_100c (internal_power groups): shipped.power 35.04 % (<= 25.00 %); signed median +1.5 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power) on the plain netlist
- AOI22xp5_ASAP7_75t_R at ss_0p63v_100c (leakage_power groups): shipped.leakage 38.84 % (<= 25.00 %); signed median -38.8 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- BUFx4_ASAP7_75t_R at ss_0p63v_100c (cell): shipped.capacitance 62.84 % (<= 25.00 %); signed median -62.8 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- BUFx4_ASAP7_75t_R at ss_0p63v_100c (leakage_power groups): shipped.leakage 26.12 % (<= 25.00 %); signed median -26.1 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- DFFHQNx1_ASAP7_75t_L at ss_0p63v_100c (cell): shipped.capacitance 50.91 % (<= 25.00 %); signed median -50.9 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFHQNx1_ASAP7_75t_L at ss_0p63v_100c (cell): shipped.delay 36.04 % (<= 25.00 %); signed median -36.0 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- DFFHQNx1_ASAP7_75t_L at ss_0p63v_100c (timing arc D <- CLK hold_rising): shipped.constraint 27.21 % (<= 25.00 %); signed median -27.2 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF)
- DFFHQNx1_ASAP7_75t_R at ss_0p63v_100c (cell): shipped.capacitance 52.75 % (<= 25.00 %); signed median -52.7 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFHQNx1_ASAP7_75t_R at ss_0p63v_100c (cell): shipped.delay 36.50 % (<= 25.00 %); signed median -36.5 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- DFFHQNx1_ASAP7_75t_SL at ss_0p63v_100c (cell): shipped.capacitance 49.26 % (<= 25.00 %); signed median -49.3 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFHQNx1_ASAP7_75t_SL at ss_0p63v_100c (cell): shipped.delay 35.21 % (<= 25.00 %); signed median -35.2 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- DFFHQNx1_ASAP7_75t_SL at ss_0p63v_100c (timing arc D <- CLK hold_rising): shipped.constraint 27.76 % (<= 25.00 %); signed median -27.2 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF)
- DFFLQNx1_ASAP7_75t_R at ss_0p63v_100c (cell): shipped.capacitance 52.99 % (<= 25.00 %); signed median -53.0 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFLQNx1_ASAP7_75t_R at ss_0p63v_100c (cell): shipped.delay 40.59 % (<= 25.00 %); signed median -40.6 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- INVx1_ASAP7_75t_R at ss_0p63v_100c (cell): shipped.capacitance 50.76 % (<= 25.00 %); signed median -50.8 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- INVx1_ASAP7_75t_R at ss_0p63v_100c (leakage_power groups): shipped.leakage 28.50 % (<= 25.00 %); signed median -28.5 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NAND2xp33_ASAP7_75t_L at ss_0p63v_100c (cell): shipped.capacitance 54.53 % (<= 25.00 %); signed median -54.5 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- NAND2xp33_ASAP7_75t_L at ss_0p63v_100c (leakage_power groups): shipped.leakage 39.87 % (<= 25.00 %); signed median -39.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NOR3xp33_ASAP7_75t_SL at ss_0p63v_100c (cell): shipped.capacitance 44.27 % (<= 25.00 %); signed median -44.3 % over 6 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- OAI211xp5_ASAP7_75t_SL at ss_0p63v_100c (cell): shipped.capacitance 43.54 % (<= 25.00 %); signed median -43.5 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- OAI211xp5_ASAP7_75t_SL at ss_0p63v_100c (leakage_power groups): shipped.leakage 38.62 % (<= 25.00 %); signed median -38.6 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- XOR2xp5_ASAP7_75t_L at ss_0p63v_100c (cell): shipped.capacitance 49.00 % (<= 25.00 %); signed median -49.0 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- XOR2xp5_ASAP7_75t_L at ss_0p63v_100c (leakage_power groups): shipped.leakage 27.86 % (<= 25.00 %); signed median -27.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- AOI22xp5_ASAP7_75t_R at ff_0p77v_0c (cell): shipped.capacitance 37.31 % (<= 25.00 %); signed median -37.3 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- BUFx4_ASAP7_75t_R at ff_0p77v_0c (cell): shipped.capacitance 55.46 % (<= 25.00 %); signed median -55.5 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFHQNx1_ASAP7_75t_L at ff_0p77v_0c (cell): shipped.capacitance 43.47 % (<= 25.00 %); signed median -43.5 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFHQNx1_ASAP7_75t_L at ff_0p77v_0c (cell): shipped.delay 34.80 % (<= 25.00 %); signed median -34.8 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- DFFHQNx1_ASAP7_75t_L at ff_0p77v_0c (timing arc D <- CLK hold_rising): shipped.constraint 40.80 % (<= 25.00 %); signed median -40.8 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF)
- DFFHQNx1_ASAP7_75t_R at ff_0p77v_0c (cell): shipped.capacitance 45.17 % (<= 25.00 %); signed median -45.2 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFHQNx1_ASAP7_75t_R at ff_0p77v_0c (cell): shipped.delay 34.58 % (<= 25.00 %); signed median -34.6 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- DFFHQNx1_ASAP7_75t_R at ff_0p77v_0c (timing arc D <- CLK hold_rising): shipped.constraint 28.59 % (<= 25.00 %); signed median -28.6 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF)
- DFFHQNx1_ASAP7_75t_SL at ff_0p77v_0c (cell): shipped.capacitance 41.76 % (<= 25.00 %); signed median -41.8 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFHQNx1_ASAP7_75t_SL at ff_0p77v_0c (cell): shipped.delay 33.67 % (<= 25.00 %); signed median -33.7 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- DFFHQNx1_ASAP7_75t_SL at ff_0p77v_0c (timing arc D <- CLK hold_rising): shipped.constraint 28.18 % (<= 25.00 %); signed median -28.2 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF)
- DFFLQNx1_ASAP7_75t_R at ff_0p77v_0c (cell): shipped.capacitance 45.37 % (<= 25.00 %); signed median -45.4 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- DFFLQNx1_ASAP7_75t_R at ff_0p77v_0c (cell): shipped.delay 36.32 % (<= 25.00 %); signed median -36.3 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111)
- INVx1_ASAP7_75t_R at ff_0p77v_0c (cell): shipped.capacitance 43.15 % (<= 25.00 %); signed median -43.1 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- INVx1_ASAP7_75t_R at ff_0p77v_0c (leakage_power groups): shipped.leakage 26.09 % (<= 25.00 %); signed median -26.1 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NAND2xp33_ASAP7_75t_L at ff_0p77v_0c (cell): shipped.capacitance 46.69 % (<= 25.00 %); signed median -46.7 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- NAND2xp33_ASAP7_75t_L at ff_0p77v_0c (leakage_power groups): shipped.leakage 38.77 % (<= 25.00 %); signed median -38.8 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- NOR3xp33_ASAP7_75t_SL at ff_0p77v_0c (cell): shipped.capacitance 37.02 % (<= 25.00 %); signed median -37.0 % over 6 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- OAI211xp5_ASAP7_75t_SL at ff_0p77v_0c (cell): shipped.capacitance 36.06 % (<= 25.00 %); signed median -36.1 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- OAI211xp5_ASAP7_75t_SL at ff_0p77v_0c (leakage_power groups): shipped.leakage 40.98 % (<= 25.00 %); signed median -41.0 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- XOR2xp5_ASAP7_75t_L at ff_0p77v_0c (cell): shipped.capacitance 41.33 % (<= 25.00 %); signed median -41.3 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)
- XOR2xp5_ASAP7_75t_L at ff_0p77v_0c (leakage_power groups): shipped.leakage 38.10 % (<= 25.00 %); signed median -38.1 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)
- zapex_tt_0p70v_25c.lib at tt_0p70v_25c (library): every cell left out
- DFFHQNx1_ASAP7_75t_R at tt_0p30v_25c (cell): not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/)
- DFFHQNx1_ASAP7_75t_L at tt_0p30v_25c (cell): not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/)
- DFFHQNx1_ASAP7_75t_SL at tt_0p30v_25c (cell): not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/)
- DFFLQNx1_ASAP7_75t_R at tt_0p30v_25c (cell): not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/)
- zapex_ss_0p63v_100c.lib at ss_0p63v_100c (library): every cell left out
- zapex_ff_0p77v_0c.lib at ff_0p77v_0c (library): every cell left out
