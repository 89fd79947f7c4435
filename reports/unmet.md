# Figures not yet met

The one list of what ZAPEX has not yet met. `make run` (and each stage) exits 0 only while every miss has its row
here, and fails on a row whose figure is met; `.ci/run` prints this list; no release while it holds a row (README,
"Gates and the unmet list"). An accuracy gate (a median against the kit's tables, a worst error over points a fit
never saw, a worst error over whole timed paths) never has a row: what misses one is left out of what ZAPEX
writes and stands in the second table by name, with its measured error and cause; a miss in what is written fails. Each `measured` value is kept current by
`make gates`; the record of every measured figure is `reports/figures.csv`; every gate with its cases just
inside and just past: `reports/gates.md`. Regenerate the measured values: `make run` (`make coverage` for
`coverage.*`, `make steps` for `step.*`).

| figure | bound | measured | cause | issue | command |
| --- | --- | --- | --- | --- | --- |
| `predict.arcs ff_0p77v_0c` | <= 10.00 % | 7463.77 % | 1349 of 4396 table points beyond 10 %: 9 % of them near-zero delays (relative error not meaningful there), 70 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2, OAI211 and AOI22 (multi-stage and stacked; XOR2xp5_L also has wiring capacitance on numbered internal nets the prediction leaves out, 0.43 fF). reports/predict.md | none filed | make predict |
| `predict.arcs ss_0p63v_100c` | <= 10.00 % | 1418.30 % | 907 of 4396 table points beyond 10 %: 3 % of them near-zero delays (relative error not meaningful there), 75 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2, OAI211 and AOI22 (multi-stage and stacked; XOR2xp5_L also has wiring capacitance on numbered internal nets the prediction leaves out, 0.43 fF). reports/predict.md | none filed | make predict |
| `predict.arcs tt_0p30v_25c` | <= 10.00 % | 119.89 % | 902 of 6944 table points beyond 10 %: 0 % of them near-zero delays (relative error not meaningful there), 50 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2, OAI211 and AOI22 (multi-stage and stacked; XOR2xp5_L also has wiring capacitance on numbered internal nets the prediction leaves out, 0.43 fF). reports/predict.md | none filed | make predict |
| `predict.arcs tt_0p70v_25c` | <= 10.00 % | 5490.36 % | 1061 of 4396 table points beyond 10 %: 6 % of them near-zero delays (relative error not meaningful there), 72 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2, OAI211 and AOI22 (multi-stage and stacked; XOR2xp5_L also has wiring capacitance on numbered internal nets the prediction leaves out, 0.43 fF). reports/predict.md | none filed | make predict |
| `sdf.arrival tt_0p30v_25c` | <= 0.0001 ps | 0.000244 ps | one 32-bit float step of the arrival: OpenSTA holds times as 32-bit floats, and the end arrival of the slowest path here (sta/paths.v at 0.30 V, 151 ps input slew) lies above 0.94 ns, where one step is 1.1e-4 ps or more (numpy.spacing(float32(1e-9 s))); the tables of this round moved it past that point (the table decks' first edge a tenth of a ramp in). SDF carries 6 decimals in ps; every cell arc annotated (204 of 204), no warning | none filed: a bound in float32 steps of the arrival would state what the check resolves | make verify |
| `sdf.arrival tt_0p30v_m40c` | <= 0.0001 ps | 0.000245 ps | one 32-bit float step of the arrival: OpenSTA holds times as 32-bit floats, and the end arrivals here are 1.96-2.45 ns (sta/paths.v at 0.30 V), where one step is 2.2e-4 ps (numpy.spacing(float32(3e-9 s))); above 0.94 ns a step is 1.1e-4 ps or more, above the bound. SDF carries 6 decimals in ps; every cell arc annotated (204 of 204), no warning. The bound was set on the default corners' sub-ns arrivals; it is below what the check resolves here (make space, reports/space_corners/paths.md) | none filed: a bound in float32 steps of the arrival would state what the check resolves | make verify |
| `sdf.arrival tt_0p30v_m55c` | <= 0.0001 ps | 0.000244 ps | one 32-bit float step of the arrival: OpenSTA holds times as 32-bit floats, and the end arrivals here are 2.62-3.62 ns (sta/paths.v at 0.30 V), where one step is 2.2e-4 ps (numpy.spacing(float32(3e-9 s))); above 0.94 ns a step is 1.1e-4 ps or more, above the bound. SDF carries 6 decimals in ps; every cell arc annotated (204 of 204), no warning. The bound was set on the default corners' sub-ns arrivals; it is below what the check resolves here (make space, reports/space_corners/paths.md) | none filed: a bound in float32 steps of the arrival would state what the check resolves | make verify |
| `coverage.failed tt_0p70v_25c` | <= 0 | 6 | 6 kit cells compared with their leakage failed (NOR5xp2 R and L, OA332x1_R, OA332x2_R, OA333x2_R, OAI333xp33_R): one input state's .op fails every option set, and the power-up transient that replaces it (decks/tran_leakage.sp: 1 ns supply ramp, 1 us step, 5 us max step, to 1 ms, abstol 1e-15) stops with 'timestep too small' inside the ramp (NOR5xp2_R state 10110: 0.32 ns, 6.25e-18 s step, node x0.net29); every deck is named in reports/coverage.md. Their timing and internal power were compared | none filed | make coverage |

## Not yet built

Clauses of the specification not yet built or not met, by their id in `reports/spec_inventory.md` (the inventory of
every clause and how ZAPEX shows it; tests/test_inventory.py fails on a clause without its check or its row, and on a
row whose clause passes), then parts of an issue not yet built, each with what stands instead.

| part | what is missing | issue |
| --- | --- | --- |
| `user.extrapolated` (User: every report says when a figure is below -40 C) | reports/space_corners/paths.md (written by `make space`'s verify stage at an earlier commit) lists the -55 C corners without the word; the code now writes it (each corner written is named extrapolated), and the build notes, rewritten this round by the lib stage, name them; the verify stage was not rerun to the end (the row below) | "The unmet list names every part of the specification not yet built" |
| `out.header` (Outputs: thresholds, units, grids and derate matched to the shipped header) | the written header's presence is tested, its values against the shipped header's (thresholds, slew_derate_from_library, units, operating conditions, voltage map) are not; the measurement's thresholds are constants of their own | "The spec test: headers, thresholds, limits, STA constraints and corners held against the spec" |
| `inv.shipped_plain` (Invariants: median at most 25 % against the shipped tables, plain netlists) | on the plain CDL every default cell misses pin capacitance by 36-55 % (no wiring on the input net; measured, reports/liberty_vs_shipped.md of the plain run) and the flops' delay by 34 %; the default run is on the extracted netlists (the CI check's 10 %), `netlists = plain` reruns the plain figures | "The cells as laid out" |
| `inv.predict` (Invariants: a prediction bound wider than 10 % states its measured cause) | `predict.arcs` stands on this list with causes shared out by share of points; the worst single points (BUFx4_R at ff_0p77v_0c: 25 ns predicted against 9.5 ps simulated) have no measured cause of their own | "The unmet list names every part of the specification not yet built" |
| `next.flops` (Next release: flip-flops with setup and hold by bisection at reduced VDD) | four flops at tt_0p30v_25c; none at the cold space corners (the clock-to-output deck's initial point fails at -40 and -55 C, 0.30 V) | "Flip-flops where the space team needs them" |
| `ci.spef` (the CI check: OpenSTA reads every SPEF written) | ZAPEX writes no SPEF: no net between path stages carries a wire | "Wires: RC nets between the path stages" |
| `ci.reason` (the CI check: a wider bound needs a measured reason) | the playback and capacitance causes are inferred from the pattern of errors, the leakage cause was not isolated in a ZAPEX run (the kit notes measured it) | "The unmet list names every part of the specification not yet built" |
| `make run` from an empty out/ within 30 min at -j8 | measured on the extracted netlists (the default list), -j8, from an empty out/: 62.3 min (reports/bench.md; before this round about 117): devices 4.5, lib 32.9 (the 16 flop characterisations about 29 of it: 12.5 bisection trials per constraint point), playback 4.5, predict 2.5, verify 9.6 (arc replay at 320 steps per output edge, was 1280), report 7.7 (7,188 slow-ramp transfer decks). What costs now is the flop searches' trials and the report's transfer curves | the flop search: "Flip-flops where the space team needs them"; the rest none filed (the issue "Table points at a fraction of today's CPU" ended with its CPU per point met) |
| flop constraint search in fewer trials | bisection takes 12.5 trials per constraint point (DFFHQNx1_R at tt_0p70v_25c); each trial now costs 0.58x the CPU (it starts from the captured state, solved once per data level: 3.07x less flop CPU than a2876ac in one run, reports/bench.md), the number of trials is unchanged. Tried: a pushout false-position search (Illinois, safeguarded by bisection) took 12.0 (the clock-to-output rises over a fraction of a picosecond before capture fails, so the line through the ends says little); brackets predicted from already solved entries of the same table (a 3x3 lattice of the 7x7, bilinear in the slews) miss by a median 0.75 ps and a 90th percentile 3.7 ps at tt_0p70v_25c (6.3 ps at 0.30 V), about a third fewer trials at one more sequential wave per table (measured on the run's tables, not built) | "Flip-flops where the space team needs them" |
| `make coverage` on the full grid by default; the three-flavour combinational set per corner within 3 h at -j8 | projected from the measured CPU per point (reports/bench.md, the seven default cells, a lower bound for the 9-input AO/OA cells): 4.5 h per corner for the three flavours on the plain netlists (0.1438 CPU-s per point), 5.4 h on the extracted ones (0.1725); `COVERAGE_POINTS=diag` stays the default | none filed (the issue "Table points at a fraction of today's CPU" ended with its CPU per point met) |
| the space corners on the extracted netlists | corners/space.corners now runs on the extracted netlists; its lib stage ran through (reports/space_corners/liberty_build.md; AOI22xp5_R's leakage at tt_0p30v_m55c left out, one state without a solution), the delay at 0.30 V against the plain netlists is measured (extracted / plain: median 1.04-1.08 for the single-stage cells, 1.15-1.18 XOR2xp5, 1.36-1.41 BUFx4; reports/space_corners/README.md) and the predictable window too (0.15 V at all 18 TT rows, the model version stated); not done: the verify stage on them (the row below), so the written libraries, lib/ samples and paths.md there are still the plain run's | "The cells as laid out" |
| the second edge of a table deck from a settled state | each table deck times the input's fall 3 edge times + one ramp after its rise; a deep series stack's internal nodes settle over nanoseconds, so that edge starts from a history, not from rest. Measured on OR5x1_R (extracted, tt_0p70v_25c, pin E falling, 10 ps, 0.72 fF): cell_fall 45.73 ps at the deck's window, 46.56 / 47.09 / 47.54 ps at 4 / 16 / 64 times it (the arc replay, which waits 6 edge times: 46.67 ps); OR5x1_R is left out of the gcd list's written library by the replay (1.36 x its tolerance). Not built: each edge from the operating point of its own pre-edge state (two decks per point) | none filed (found by `make gcd`) |
| `make coverage` on the extracted netlists | corners/coverage.corners runs on the plain netlists (`netlists = plain`, bound 25 %); every kit cell on the extracted ones is not run (started this round at -j6: after 28 of 627 cells, the AO33x cells at about 2 min each, its own estimate was 97 min more; stopped for lack of time) | "The cells as laid out" |
| the space corners rerun on the current rules | `make space`'s lib stage ran through on the extracted netlists this round; its verify stage (arc and path replay at five 0.30 V corners) was stopped after 18 min on the first corner (tt_0p30v_m55c: the path replay's power-up starts run 48 ns at a 2.7 ps step through the seven extracted cells, minutes per deck, and its 4x-finer convergence check runs one such deck alone), so reports/space_corners/lib, paths.md and figures.csv stay those of 67d5f69 (plain netlists) | "The cells as laid out" (the space corners) |

## Left out of what ZAPEX writes

Items whose model misses an accuracy gate (a median against the kit's tables, a worst error over points a fit never saw, a worst error over whole timed paths), items that need one of those, and items no independent check has judged yet. Each is left out of the written libraries, parameter files and cards, and out of every count, until it passes; its candidate stays under `out/` for the comparison reports. Written by `make gates` from `reports/**/left_out.csv`.

| item | scope | what | gate | measured | bound | cause | command |
| --- | --- | --- | --- | --- | --- | --- | --- |
| AND2x2_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 79.83 % | <= 10.00 % | signed median +79.8 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AND2x2_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 25.77 % | <= 10.00 % | signed median -25.8 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AND3x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 76.66 % | <= 10.00 % | signed median +76.7 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AND3x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 23.73 % | <= 10.00 % | signed median -23.7 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AND4x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 77.52 % | <= 10.00 % | signed median +77.5 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AND4x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 22.43 % | <= 10.00 % | signed median -22.4 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AO21x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 74.30 % | <= 10.00 % | signed median +74.3 % over 490 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AO21x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 29.59 % | <= 10.00 % | signed median -29.6 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AO221x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 78.90 % | <= 10.00 % | signed median +78.9 % over 2058 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AO221x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 29.40 % | <= 10.00 % | signed median -29.4 % over 32 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AO22x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 78.08 % | <= 10.00 % | signed median +78.1 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AO22x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 28.33 % | <= 10.00 % | signed median -28.3 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AO32x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 78.72 % | <= 10.00 % | signed median +78.7 % over 1862 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AO32x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 27.79 % | <= 10.00 % | signed median -27.8 % over 32 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AOI21x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 68.72 % | <= 10.00 % | signed median +41.5 % over 490 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AOI21x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 25.88 % | <= 10.00 % | signed median -25.9 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 69.25 % | <= 10.00 % | signed median +39.2 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 29.23 % | <= 10.00 % | signed median -29.2 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| BUFx2_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 82.07 % | <= 10.00 % | signed median +82.1 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| BUFx2_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 27.71 % | <= 10.00 % | signed median -27.7 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 88.46 % | <= 10.00 % | signed median +88.5 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 27.39 % | <= 10.00 % | signed median -27.4 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| BUFx6f_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 82.49 % | <= 10.00 % | signed median +82.5 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| BUFx6f_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 27.58 % | <= 10.00 % | signed median -27.6 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| FAx1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 208.75 % | <= 10.00 % | signed median +208.7 % over 1764 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| FAx1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 29.15 % | <= 10.00 % | signed median -29.1 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| HAxp5_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 232.17 % | <= 10.00 % | signed median +232.2 % over 588 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| HAxp5_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 28.48 % | <= 10.00 % | signed median -28.5 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 60.72 % | <= 10.00 % | signed median +33.9 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 28.22 % | <= 10.00 % | signed median -28.2 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| INVx2_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 54.77 % | <= 10.00 % | signed median +32.5 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| INVx2_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 28.38 % | <= 10.00 % | signed median -28.4 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| INVx3_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 53.04 % | <= 10.00 % | signed median +35.0 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| INVx3_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 28.63 % | <= 10.00 % | signed median -28.6 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NAND2x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 67.53 % | <= 10.00 % | signed median +40.1 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| NAND2x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 30.39 % | <= 10.00 % | signed median -30.4 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | internal_power groups | shipped.power | 34.38 % | <= 10.00 % | signed median +34.4 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | leakage_power groups | shipped.leakage | 41.84 % | <= 10.00 % | signed median -41.8 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NAND3x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 70.76 % | <= 10.00 % | signed median +44.1 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| NAND3x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 26.18 % | <= 10.00 % | signed median -26.2 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NOR2x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 75.00 % | <= 10.00 % | signed median +17.6 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| NOR2x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 22.73 % | <= 10.00 % | signed median -22.7 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | internal_power groups | shipped.power | 20.81 % | <= 10.00 % | signed median +20.8 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | leakage_power groups | shipped.leakage | 17.66 % | <= 10.00 % | signed median -17.7 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OA211x2_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 83.84 % | <= 10.00 % | signed median +83.8 % over 784 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| OA211x2_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 21.82 % | <= 10.00 % | signed median -21.8 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OA21x2_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 78.37 % | <= 10.00 % | signed median +78.4 % over 490 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| OA21x2_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 26.64 % | <= 10.00 % | signed median -26.6 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OA22x2_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 78.85 % | <= 10.00 % | signed median +78.8 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| OA22x2_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 28.33 % | <= 10.00 % | signed median -28.3 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | internal_power groups | shipped.power | 22.26 % | <= 10.00 % | signed median +22.3 % over 784 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | leakage_power groups | shipped.leakage | 41.31 % | <= 10.00 % | signed median -41.3 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OR2x2_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 81.45 % | <= 10.00 % | signed median +81.4 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| OR2x2_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 30.08 % | <= 10.00 % | signed median -30.1 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OR3x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 77.04 % | <= 10.00 % | signed median +77.0 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| OR3x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 31.48 % | <= 10.00 % | signed median -31.5 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OR4x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 69.92 % | <= 10.00 % | signed median +69.9 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| OR4x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 32.68 % | <= 10.00 % | signed median -32.7 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OR5x1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 73.02 % | <= 10.00 % | signed median +73.0 % over 490 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| OR5x1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 32.78 % | <= 10.00 % | signed median -32.8 % over 32 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| XNOR2x2_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 84.56 % | <= 10.00 % | signed median +84.6 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| XNOR2x2_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 27.44 % | <= 10.00 % | signed median -27.4 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | internal_power groups | shipped.power | 40.54 % | <= 10.00 % | signed median +40.5 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | leakage_power groups | shipped.leakage | 35.46 % | <= 10.00 % | signed median -35.5 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OR5x1_ASAP7_75t_R | tt_0p70v_25c | cell | replay.on_grid | 1.36 x tolerance | <= 1 x tolerance | 60 points; worst OR5x1_ASAP7_75t_R E->Y cell_fall at 10 ps, 0.72 fF: library 45.73 ps, SPICE 46.67 ps (-2.0 %); tolerance 1.48 % (10 x the step noise) | make verify |
| nmos_slvt -40 C | ff | 4PM row (params.csv) | devices.heldout_4pm | 7.33 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 25.6) | make devices |
| nmos_slvt -55 C (extrapolated) | ff | 4PM row (params.csv) | devices.heldout_4pm | 7.74 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 27.0) | make devices |
| nmos_slvt 0 C | ff | 4PM row (params.csv) | devices.heldout_4pm | 6.93 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 23.6) | make devices |
| nmos_slvt 125 C | ff | 4PM row (params.csv) | devices.heldout_4pm | 6.93 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 20.0) | make devices |
| nmos_slvt 25 C | ff | 4PM row (params.csv) | devices.heldout_4pm | 6.99 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 22.5) | make devices |
| nmos_slvt 85 C | ff | 4PM row (params.csv) | devices.heldout_4pm | 7.00 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 20.9) | make devices |
| pmos_lvt -40 C | ff | 4PM row (params.csv) | devices.heldout_4pm | 6.28 % | <= 5.00 % | worst held-out point VGS = 0.120 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_lvt -55 C (extrapolated) | ff | 4PM row (params.csv) | devices.heldout_4pm | 6.79 % | <= 5.00 % | worst held-out point VGS = 0.120 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_rvt -40 C | ff | 4PM row (params.csv) | devices.heldout_4pm | 6.55 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_rvt -40 C | ff | ACMX row (params_acmx.csv, card acm_ff_m40c.pm) | devices.heldout_acmx | 5.32 % | <= 5.00 % | worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear | make devices |
| pmos_rvt -55 C (extrapolated) | ff | 4PM row (params.csv) | devices.heldout_4pm | 7.29 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_slvt -40 C | ff | 4PM row (params.csv) | devices.heldout_4pm | 6.47 % | <= 5.00 % | worst held-out point VGS = 0.005 V, VDS = 0.080 V, weak inversion (i_f = 0.00019) | make devices |
| pmos_slvt -55 C (extrapolated) | ff | 4PM row (params.csv) | devices.heldout_4pm | 6.53 % | <= 5.00 % | worst held-out point VGS = 0.070 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_slvt -55 C (extrapolated) | ff | ACMX row (params_acmx.csv, card acm_ff_m55c.pm) | devices.heldout_acmx | 5.73 % | <= 5.00 % | worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear | make devices |
| pmos_slvt 0 C | ff | 4PM row (params.csv) | devices.heldout_4pm | 5.37 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 23.2) | make devices |
| pmos_slvt 25 C | ff | 4PM row (params.csv) | devices.heldout_4pm | 5.05 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 24.0) | make devices |
| nmos_slvt -40 C | ss | 4PM row (params.csv) | devices.heldout_4pm | 6.50 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 20.1) | make devices |
| nmos_slvt -55 C (extrapolated) | ss | 4PM row (params.csv) | devices.heldout_4pm | 6.84 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 21.1) | make devices |
| nmos_slvt 0 C | ss | 4PM row (params.csv) | devices.heldout_4pm | 5.84 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 18.5) | make devices |
| nmos_slvt 100 C | ss | 4PM row (params.csv) | devices.heldout_4pm | 6.38 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 16.7) | make devices |
| nmos_slvt 125 C | ss | 4PM row (params.csv) | devices.heldout_4pm | 6.42 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 16.6) | make devices |
| nmos_slvt 25 C | ss | 4PM row (params.csv) | devices.heldout_4pm | 6.07 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 17.8) | make devices |
| nmos_slvt 85 C | ss | 4PM row (params.csv) | devices.heldout_4pm | 6.32 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 16.9) | make devices |
| pmos_lvt -40 C | ss | 4PM row (params.csv) | devices.heldout_4pm | 5.73 % | <= 5.00 % | worst held-out point VGS = 0.125 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_lvt -55 C (extrapolated) | ss | 4PM row (params.csv) | devices.heldout_4pm | 6.20 % | <= 5.00 % | worst held-out point VGS = 0.125 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_rvt -40 C | ss | 4PM row (params.csv) | devices.heldout_4pm | 5.51 % | <= 5.00 % | worst held-out point VGS = 0.175 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_rvt -55 C (extrapolated) | ss | 4PM row (params.csv) | devices.heldout_4pm | 5.78 % | <= 5.00 % | worst held-out point VGS = 0.195 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_slvt -40 C | ss | 4PM row (params.csv) | devices.heldout_4pm | 5.69 % | <= 5.00 % | worst held-out point VGS = 0.070 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_slvt -40 C | ss | ACMX row (params_acmx.csv, card acm_ss_m40c.pm) | devices.heldout_acmx | 5.02 % | <= 5.00 % | worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated | make devices |
| pmos_slvt -55 C (extrapolated) | ss | 4PM row (params.csv) | devices.heldout_4pm | 6.07 % | <= 5.00 % | worst held-out point VGS = 0.070 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_slvt -55 C (extrapolated) | ss | ACMX row (params_acmx.csv, card acm_ss_m55c.pm) | devices.heldout_acmx | 5.22 % | <= 5.00 % | worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated | make devices |
| pmos_slvt 0 C | ss | 4PM row (params.csv) | devices.heldout_4pm | 5.23 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 23.6) | make devices |
| pmos_slvt 0 C | ss | ACMX row (params_acmx.csv, card acm_ss_0c.pm) | devices.heldout_acmx | 5.27 % | <= 5.00 % | worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated | make devices |
| pmos_slvt 25 C | ss | ACMX row (params_acmx.csv, card acm_ss_25c.pm) | devices.heldout_acmx | 5.18 % | <= 5.00 % | worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated | make devices |
| nmos_slvt -40 C | tt | 4PM row (params.csv) | devices.heldout_4pm | 7.07 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 23.0) | make devices |
| nmos_slvt -55 C (extrapolated) | tt | 4PM row (params.csv) | devices.heldout_4pm | 7.46 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 24.2) | make devices |
| nmos_slvt 0 C | tt | 4PM row (params.csv) | devices.heldout_4pm | 6.63 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 21.3) | make devices |
| nmos_slvt 125 C | tt | 4PM row (params.csv) | devices.heldout_4pm | 6.86 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 18.6) | make devices |
| nmos_slvt 25 C | tt | 4PM row (params.csv) | devices.heldout_4pm | 6.77 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 20.4) | make devices |
| nmos_slvt 85 C | tt | 4PM row (params.csv) | devices.heldout_4pm | 6.89 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 19.1) | make devices |
| pmos_lvt -40 C | tt | 4PM row (params.csv) | devices.heldout_4pm | 6.02 % | <= 5.00 % | worst held-out point VGS = 0.120 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_lvt -55 C (extrapolated) | tt | 4PM row (params.csv) | devices.heldout_4pm | 6.50 % | <= 5.00 % | worst held-out point VGS = 0.120 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_rvt -40 C | tt | 4PM row (params.csv) | devices.heldout_4pm | 6.36 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_rvt -55 C (extrapolated) | tt | 4PM row (params.csv) | devices.heldout_4pm | 6.97 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_slvt -40 C | tt | 4PM row (params.csv) | devices.heldout_4pm | 5.84 % | <= 5.00 % | worst held-out point VGS = 0.070 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_slvt -55 C (extrapolated) | tt | 4PM row (params.csv) | devices.heldout_4pm | 6.31 % | <= 5.00 % | worst held-out point VGS = 0.070 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) | make devices |
| pmos_slvt 0 C | tt | 4PM row (params.csv) | devices.heldout_4pm | 5.38 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 23.5) | make devices |
| pmos_slvt 25 C | tt | 4PM row (params.csv) | devices.heldout_4pm | 5.06 % | <= 5.00 % | worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 24.3) | make devices |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | internal_power groups | shipped.power | 47.78 % | <= 10.00 % | signed median +47.8 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | leakage_power groups | shipped.leakage | 22.13 % | <= 10.00 % | signed median -22.1 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | internal_power groups | shipped.power | 73.69 % | <= 10.00 % | signed median +73.7 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | leakage_power groups | shipped.leakage | 21.43 % | <= 10.00 % | signed median -21.4 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| DFFHQNx1_ASAP7_75t_L | ff_0p77v_0c | timing arc D <- CLK hold_rising | shipped.constraint | 10.31 % | <= 10.00 % | signed median -8.2 % over 98 entries; constraint from bisection with ZAPEX's criterion (clock-to-output +10 %); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| DFFHQNx1_ASAP7_75t_R | ff_0p77v_0c | timing arc D <- CLK hold_rising | shipped.constraint | 10.25 % | <= 10.00 % | signed median -5.8 % over 98 entries; constraint from bisection with ZAPEX's criterion (clock-to-output +10 %); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | internal_power groups | shipped.power | 37.77 % | <= 10.00 % | signed median +37.8 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | leakage_power groups | shipped.leakage | 26.09 % | <= 10.00 % | signed median -26.1 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | internal_power groups | shipped.power | 24.36 % | <= 10.00 % | signed median +24.4 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | leakage_power groups | shipped.leakage | 38.88 % | <= 10.00 % | signed median -38.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | internal_power groups | shipped.power | 16.70 % | <= 10.00 % | signed median +16.7 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | leakage_power groups | shipped.leakage | 20.83 % | <= 10.00 % | signed median -20.8 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | internal_power groups | shipped.power | 17.68 % | <= 10.00 % | signed median +17.7 % over 784 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | leakage_power groups | shipped.leakage | 40.98 % | <= 10.00 % | signed median -41.0 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | internal_power groups | shipped.power | 30.12 % | <= 10.00 % | signed median +30.1 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | leakage_power groups | shipped.leakage | 38.07 % | <= 10.00 % | signed median -38.1 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | internal_power groups | shipped.power | 70.16 % | <= 10.00 % | signed median +34.1 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | leakage_power groups | shipped.leakage | 38.85 % | <= 10.00 % | signed median -38.9 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | internal_power groups | shipped.power | 87.23 % | <= 10.00 % | signed median +87.2 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | leakage_power groups | shipped.leakage | 26.13 % | <= 10.00 % | signed median -26.1 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | internal_power groups | shipped.power | 63.53 % | <= 10.00 % | signed median +30.3 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | leakage_power groups | shipped.leakage | 28.51 % | <= 10.00 % | signed median -28.5 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | internal_power groups | shipped.power | 36.92 % | <= 10.00 % | signed median +36.9 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | leakage_power groups | shipped.leakage | 39.87 % | <= 10.00 % | signed median -39.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | internal_power groups | shipped.power | 12.41 % | <= 10.00 % | signed median +12.4 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | leakage_power groups | shipped.leakage | 14.18 % | <= 10.00 % | signed median -14.2 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | internal_power groups | shipped.power | 19.70 % | <= 10.00 % | signed median +14.1 % over 784 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | leakage_power groups | shipped.leakage | 38.62 % | <= 10.00 % | signed median -38.6 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | internal_power groups | shipped.power | 39.53 % | <= 10.00 % | signed median +39.5 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | leakage_power groups | shipped.leakage | 27.86 % | <= 10.00 % | signed median -27.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 69.25 % | <= 10.00 % | signed median +39.2 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 29.23 % | <= 10.00 % | signed median -29.2 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 88.46 % | <= 10.00 % | signed median +88.5 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 27.39 % | <= 10.00 % | signed median -27.4 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| DFFHQNx1_ASAP7_75t_L | tt_0p70v_25c | timing arc D <- CLK hold_rising | shipped.constraint | 10.27 % | <= 10.00 % | signed median -8.2 % over 98 entries; constraint from bisection with ZAPEX's criterion (clock-to-output +10 %); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 60.72 % | <= 10.00 % | signed median +33.9 % over 98 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 28.22 % | <= 10.00 % | signed median -28.2 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | internal_power groups | shipped.power | 34.38 % | <= 10.00 % | signed median +34.4 % over 196 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | leakage_power groups | shipped.leakage | 41.84 % | <= 10.00 % | signed median -41.8 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | internal_power groups | shipped.power | 20.81 % | <= 10.00 % | signed median +20.8 % over 294 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | leakage_power groups | shipped.leakage | 17.66 % | <= 10.00 % | signed median -17.7 % over 8 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | internal_power groups | shipped.power | 22.26 % | <= 10.00 % | signed median +22.3 % over 784 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | leakage_power groups | shipped.leakage | 41.31 % | <= 10.00 % | signed median -41.3 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | internal_power groups | shipped.power | 40.54 % | <= 10.00 % | signed median +40.5 % over 392 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power); the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow rising inputs and the smallest load) | make verify |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | leakage_power groups | shipped.leakage | 35.46 % | <= 10.00 % | signed median -35.5 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| INVx1_ASAP7_75t_R | ff -40 C | playback sweep (predictable window) |  | not measured |  | needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_R | ff -40 C | playback sweep (predictable window) |  | not measured |  | needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear): not in what is written | make playback |
| INVx1_ASAP7_75t_SL | ff -55 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_SL | ff -55 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | ACMX card's reach | playback.arcs | 23.85 % | <= 5.00 % | 14 of 448 points beyond 5 %; 6 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.682 ps); the other 8 are not near zero, worst -5.18 % at A->Y cell_rise slew 5 ps load 23.04 fF: t_ACMX 155.9 ps vs t_BSIM 164.4 ps; worst point +23.8 % at A->Y cell_fall slew 320 ps load 0.72 fF: t_ACMX 2.988 ps vs t_BSIM 2.412 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %) | make playback |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | ACMX card's reach | playback.arcs | 17.29 % | <= 5.00 % | 6 of 672 points beyond 5 %; 6 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.719 ps); worst point -17.3 % at A->Y cell_fall slew 160 ps load 0.294 fF: t_ACMX 0.3857 ps vs t_BSIM 0.4663 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %) | make playback |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | ACMX card's reach | playback.arcs | 55.11 % | <= 5.00 % | 112 of 2240 points beyond 5 %; 30 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.661 ps); the other 82 are not near zero, worst +7.45 % at A1->Y cell_rise slew 320 ps load 0.294 fF: t_ACMX 24.61 ps vs t_BSIM 22.9 ps; worst point -55.1 % at A2->Y cell_fall slew 320 ps load 0.294 fF: t_ACMX 0.3417 ps vs t_BSIM 0.7613 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %) | make playback |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | ACMX card's reach | playback.arcs | 8.02 % | <= 5.00 % | 3 of 1344 points beyond 5 %; 3 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.638 ps); worst point +8.0 % at A when B->Y cell_fall slew 320 ps load 0.294 fF: t_ACMX 8.102 ps vs t_BSIM 7.501 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %) | make playback |
| INVx1_ASAP7_75t_SL | ss -40 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_SL | ss -40 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated): not in what is written | make playback |
| INVx1_ASAP7_75t_SL | ss -55 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_SL | ss -55 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated): not in what is written | make playback |
| INVx1_ASAP7_75t_SL | ss 0 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_SL | ss 0 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated): not in what is written | make playback |
| INVx1_ASAP7_75t_SL | ss 25 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_SL | ss 25 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | ACMX card's reach | playback.arcs | 6.81 % | <= 5.00 % | 2 of 448 points beyond 5 %; 2 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.936 ps); worst point +6.8 % at A->Y cell_fall slew 320 ps load 0.259 fF: t_ACMX 14.05 ps vs t_BSIM 13.16 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %) | make playback |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | ACMX card's reach | playback.arcs | 14.20 % | <= 5.00 % | 9 of 672 points beyond 5 %; 5 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.32 ps); the other 4 are not near zero, worst +8.92 % at C->Y cell_fall slew 320 ps load 0.259 fF: t_ACMX 22.47 ps vs t_BSIM 20.63 ps; worst point +14.2 % at A->Y cell_fall slew 320 ps load 0.259 fF: t_ACMX 7.576 ps vs t_BSIM 6.635 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %) | make playback |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | ACMX card's reach | playback.arcs | 55.48 % | <= 5.00 % | 37 of 2240 points beyond 5 %; 22 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.6 ps); the other 15 are not near zero, worst +8.37 % at C when (A1 * A2 * B)->Y cell_fall slew 160 ps load 0.36 fF: t_ACMX 10.89 ps vs t_BSIM 10.05 ps; worst point +55.5 % at C when (A1 * A2 * B)->Y cell_fall slew 320 ps load 0.259 fF: t_ACMX 4.489 ps vs t_BSIM 2.887 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %) | make playback |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | ACMX card's reach | playback.arcs | 19.43 % | <= 5.00 % | 4 of 448 points beyond 5 %; 4 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.813 ps); worst point +19.4 % at A->Y cell_fall slew 320 ps load 0.273 fF: t_ACMX 4.067 ps vs t_BSIM 3.405 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %) | make playback |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | ACMX card's reach | playback.arcs | 41.52 % | <= 5.00 % | 6 of 672 points beyond 5 %; 6 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.11 ps); worst point +41.5 % at A->Y cell_fall slew 320 ps load 0.36 fF: t_ACMX 0.9301 ps vs t_BSIM 0.6573 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %) | make playback |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | ACMX card's reach | playback.arcs | 156.05 % | <= 5.00 % | 44 of 2240 points beyond 5 %; 40 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.23 ps); the other 4 are not near zero, worst +6.02 % at C when (A1 * A2 * B)->Y cell_fall slew 80 ps load 0.273 fF: t_ACMX 6.992 ps vs t_BSIM 6.595 ps; worst point -156.1 % at C when (A1 * !A2 * B)->Y cell_fall slew 320 ps load 0.36 fF: t_ACMX 0.398 ps vs t_BSIM -0.71 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %) | make playback |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | ACMX card's reach | playback.arcs | 5.66 % | <= 5.00 % | 2 of 1344 points beyond 5 %; 2 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.875 ps); worst point +5.7 % at A when B->Y cell_fall slew 320 ps load 0.273 fF: t_ACMX 16.11 ps vs t_BSIM 15.25 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %) | make playback |
| prediction sweep R | ff -40 C | predicted delay (predictable window) |  | not measured |  | needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear): not in what is written | make predict |
| prediction sweep SL | ff -55 C | predicted delay (predictable window) |  | not measured |  | needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear): not in what is written | make predict |
| prediction sweep SL | ss -40 C | predicted delay (predictable window) |  | not measured |  | needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated): not in what is written | make predict |
| prediction sweep SL | ss -55 C | predicted delay (predictable window) |  | not measured |  | needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated): not in what is written | make predict |
| prediction sweep SL | ss 0 C | predicted delay (predictable window) |  | not measured |  | needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated): not in what is written | make predict |
| prediction sweep SL | ss 25 C | predicted delay (predictable window) |  | not measured |  | needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated): not in what is written | make predict |
| DFFHQNx1_ASAP7_75t_L | tt_0p30v_25c | cell |  | not measured |  | not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/) | make verify |
| DFFHQNx1_ASAP7_75t_R | tt_0p30v_25c | cell |  | not measured |  | not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/) | make verify |
| DFFHQNx1_ASAP7_75t_SL | tt_0p30v_25c | cell |  | not measured |  | not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/) | make verify |
| DFFLQNx1_ASAP7_75t_R | tt_0p30v_25c | cell |  | not measured |  | not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/) | make verify |
