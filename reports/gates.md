# Gates: every bound, with a case just inside and one just past it

Regenerate: `.venv/bin/python tests/cases/gate_cases.py > reports/gates.md` (checked by `tests/test_gates.py`). Each case is built from real outputs (`tests/cases/gates/`, cut from a `make run` by `make_fixtures.py`) scaled or moved to just inside / just past the limit, and measured by the same function the stage uses. The measured figures of the last run: `reports/figures.csv`; the misses: `reports/unmet.md`.

| gate | limit | measured by | side | kind | case | just inside | just past |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `shipped.delay` | <= 10.00 % | `make verify` | high | delay | fixture library's delay items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped.delay` | <= 10.00 % | `make verify` | low | delay | fixture library's delay items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped.transition` | <= 10.00 % | `make verify` | high | transition | fixture library's transition items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped.transition` | <= 10.00 % | `make verify` | low | transition | fixture library's transition items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped.capacitance` | <= 10.00 % | `make verify` | high | capacitance | fixture library's capacitance items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped.capacitance` | <= 10.00 % | `make verify` | low | capacitance | fixture library's capacitance items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped.power` | <= 10.00 % | `make verify` | high | power | fixture library's power items centred, the first one's entries + d x table peak (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped.power` | <= 10.00 % | `make verify` | low | power | fixture library's power items centred, the first one's entries + d x table peak (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped.leakage` | <= 10.00 % | `make verify` | high | leakage | fixture library's leakage items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped.leakage` | <= 10.00 % | `make verify` | low | leakage | fixture library's leakage items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped.constraint` | <= 10.00 % | `make verify` | high | constraint | fixture library's constraint items centred, the first one's entries + d x table peak (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped.constraint` | <= 10.00 % | `make verify` | low | constraint | fixture library's constraint items centred, the first one's entries + d x table peak (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from extracted netlists | 9.80 % (pass) | 10.20 % (fail) |
| `shipped_plain.delay` | <= 25.00 % | `make verify` | high | delay | fixture library's delay items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `shipped_plain.delay` | <= 25.00 % | `make verify` | low | delay | fixture library's delay items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `shipped_plain.transition` | <= 25.00 % | `make verify` | high | transition | fixture library's transition items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `shipped_plain.transition` | <= 25.00 % | `make verify` | low | transition | fixture library's transition items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `shipped_plain.capacitance` | <= 25.00 % | `make verify` | high | capacitance | fixture library's capacitance items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `shipped_plain.capacitance` | <= 25.00 % | `make verify` | low | capacitance | fixture library's capacitance items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `shipped_plain.power` | <= 25.00 % | `make verify` | high | power | fixture library's power items centred, the first one's entries + d x table peak (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `shipped_plain.power` | <= 25.00 % | `make verify` | low | power | fixture library's power items centred, the first one's entries + d x table peak (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `shipped_plain.leakage` | <= 25.00 % | `make verify` | high | leakage | fixture library's leakage items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `shipped_plain.leakage` | <= 25.00 % | `make verify` | low | leakage | fixture library's leakage items centred, the first one's entries x k (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `shipped_plain.constraint` | <= 25.00 % | `make verify` | high | constraint | fixture library's constraint items centred, the first one's entries + d x table peak (its median abs error at 0.98 / 1.02 x the bound, ZAPEX above shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `shipped_plain.constraint` | <= 25.00 % | `make verify` | low | constraint | fixture library's constraint items centred, the first one's entries + d x table peak (its median abs error at 0.98 / 1.02 x the bound, ZAPEX below shipped): the largest item median over what is written from plain netlists | 24.50 % (pass) | 25.50 % (fail) |
| `devices.heldout_4pm` | <= 5.00 % | `make devices` | high | held-out row | real tt rows (misses capped at 4.5 %), the worst set to 4.9 / 5.1 % | 4.90 % (pass) | 5.10 % (fail) |
| `devices.heldout_4pm` | <= 5.00 % | `make devices` | high | held-out point | one LUT point: 4PM high of it by 4.9 / 5.1 % | 4.90 % (pass) | 5.10 % (fail) |
| `devices.heldout_4pm` | <= 5.00 % | `make devices` | low | held-out point | one LUT point: 4PM low of it by 4.9 / 5.1 % | 4.90 % (pass) | 5.10 % (fail) |
| `devices.heldout_acmx` | <= 5.00 % | `make devices` | high | held-out row | real tt ACMX rows, the worst set to 4.9 / 5.1 % | 4.90 % (pass) | 5.10 % (fail) |
| `devices.vt0_order` | >= 0.00 mV | `make devices` | high | VT0 | nmos_lvt VT0 at 25 C moved to 1 mV below R (inside) / above R (past) | 1.00 mV (pass) | -1.00 mV (fail) |
| `devices.vt0_order` | >= 0.00 mV | `make devices` | low | VT0 | nmos_lvt VT0 at 25 C moved to 1 mV above SL (inside) / below SL (past) | 1.00 mV (pass) | -1.00 mV (fail) |
| `playback.arcs` | <= 5.00 % | `make playback` | high | delay | the real rows of playback.csv within the bound, one set to t_model_ps = (1 + bound x 0.98 / 1.02) x t_bsim_ps | 4.90 % (pass) | 5.10 % (fail) |
| `playback.arcs` | <= 5.00 % | `make playback` | low | delay | the real rows of playback.csv within the bound, one set to t_model_ps = (1 - bound x 0.98 / 1.02) x t_bsim_ps | 4.90 % (pass) | 5.10 % (fail) |
| `predict.arcs` | <= 10.00 % | `make predict` | high | delay | the real rows of predict.csv within the bound, one set to t_pred_ps = (1 + bound x 0.98 / 1.02) x t_lib_ps | 9.80 % (pass) | 10.20 % (fail) |
| `predict.arcs` | <= 10.00 % | `make predict` | low | delay | the real rows of predict.csv within the bound, one set to t_pred_ps = (1 - bound x 0.98 / 1.02) x t_lib_ps | 9.80 % (pass) | 10.20 % (fail) |
| `paths.end_to_end` | <= 10.00 % | `make verify` | high | delay | one real end-to-end path: STA = (1 +- 9.8 / 10.2 %) x SPICE | 9.80 % (pass) | 10.20 % (fail) |
| `sdf.arrival` | <= 0.0001 ps | `make verify` | high | delay | a real end arrival annotated 0.98 / 1.02 x 1e-4 ps late | 9.8e-05 ps (pass) | 0.000102 ps (fail) |
| `paths.end_to_end` | <= 10.00 % | `make verify` | low | delay | one real end-to-end path: STA = (1 +- 9.8 / 10.2 %) x SPICE | 9.80 % (pass) | 10.20 % (fail) |
| `sdf.arrival` | <= 0.0001 ps | `make verify` | low | delay | a real end arrival annotated 0.98 / 1.02 x 1e-4 ps early | 9.8e-05 ps (pass) | 0.000102 ps (fail) |
| `paths.problems` | <= 0 | `make verify` | high | count | no problem (inside) / one problem line (past) | 0 (pass) | 1 (fail) |
| `sdf.problems` | <= 0 | `make verify` | high | count | no problem (inside) / one problem line (past) | 0 (pass) | 1 (fail) |
| `coverage.failed` | <= 0 | `make coverage` | high | count | no problem (inside) / one problem line (past) | 0 (pass) | 1 (fail) |
| `sanity.falls_with_load` | <= 0.50 % | `make verify` | low | delay | INVx1 delay entry 0.98 / 1.02 x 0.5 % below its neighbour | 0.49 % (pass) | 0.51 % (fail) |
| `sanity.outlier` | <= 25.00 % | `make verify` | high | delay | INVx1 delay entry (3,3) moved high to miss both lines by 24.5 / 25.5 % | 24.50 % (pass) | 25.50 % (fail) |
| `sanity.outlier` | <= 25.00 % | `make verify` | low | delay | INVx1 delay entry (3,3) moved low to miss both lines by 24.5 / 25.5 % | 24.50 % (pass) | 25.50 % (fail) |
| `sanity.falls_with_load` | <= 0.50 % | `make verify` | low | transition | INVx1 transition entry 0.98 / 1.02 x 0.5 % below its neighbour | 0.49 % (pass) | 0.51 % (fail) |
| `sanity.outlier` | <= 25.00 % | `make verify` | high | transition | INVx1 transition entry (3,3) moved high to miss both lines by 24.5 / 25.5 % | 24.50 % (pass) | 25.50 % (fail) |
| `sanity.outlier` | <= 25.00 % | `make verify` | low | transition | INVx1 transition entry (3,3) moved low to miss both lines by 24.5 / 25.5 % | 24.50 % (pass) | 25.50 % (fail) |
| `replay.on_grid` | <= 1 x tolerance | `make verify` | high | delay | a real replay point: library = (1 +- bound x 0.98 / 1.02) x SPICE | 0.98 x tolerance (pass) | 1.02 x tolerance (fail) |
| `replay.on_grid` | <= 1 x tolerance | `make verify` | low | delay | a real replay point: library = (1 +- bound x 0.98 / 1.02) x SPICE | 0.98 x tolerance (pass) | 1.02 x tolerance (fail) |
| `replay.off_grid` | <= 5.00 % | `make verify` | high | delay | a real replay point: library = (1 +- bound x 0.98 / 1.02) x SPICE | 4.90 % (pass) | 5.10 % (fail) |
| `replay.off_grid` | <= 5.00 % | `make verify` | low | delay | a real replay point: library = (1 +- bound x 0.98 / 1.02) x SPICE | 4.90 % (pass) | 5.10 % (fail) |
| `step.delay` | <= 0.50 % | `make lib` | high | delay | INVx1 at 0.70 V, product step against 320 steps per edge (tests/cases/step_case/): one entry moved above the fine one by 0.98 / 1.02 x the bound | 0.49 % (pass) | 0.51 % (fail) |
| `step.delay` | <= 0.50 % | `make lib` | low | delay | INVx1 at 0.70 V, product step against 320 steps per edge (tests/cases/step_case/): one entry moved below the fine one by 0.98 / 1.02 x the bound | 0.49 % (pass) | 0.51 % (fail) |
| `step.transition` | <= 0.50 % | `make lib` | high | transition | INVx1 at 0.70 V, product step against 320 steps per edge (tests/cases/step_case/): one entry moved above the fine one by 0.98 / 1.02 x the bound | 0.49 % (pass) | 0.51 % (fail) |
| `step.transition` | <= 0.50 % | `make lib` | low | transition | INVx1 at 0.70 V, product step against 320 steps per edge (tests/cases/step_case/): one entry moved below the fine one by 0.98 / 1.02 x the bound | 0.49 % (pass) | 0.51 % (fail) |
| `step.energy` | <= 1.00 % | `make lib` | high | energy | INVx1 at 0.70 V, product step against 320 steps per edge (tests/cases/step_case/): one entry moved above the fine one by 0.98 / 1.02 x the bound | 0.98 % (pass) | 1.02 % (fail) |
| `step.energy` | <= 1.00 % | `make lib` | low | energy | INVx1 at 0.70 V, product step against 320 steps per edge (tests/cases/step_case/): one entry moved below the fine one by 0.98 / 1.02 x the bound | 0.98 % (pass) | 1.02 % (fail) |
| `step.charge` | <= 0.50 % | `make lib` | high | charge | INVx1 at 0.70 V, product step against 320 steps per edge (tests/cases/step_case/): one entry moved above the fine one by 0.98 / 1.02 x the bound | 0.49 % (pass) | 0.51 % (fail) |
| `step.charge` | <= 0.50 % | `make lib` | low | charge | INVx1 at 0.70 V, product step against 320 steps per edge (tests/cases/step_case/): one entry moved below the fine one by 0.98 / 1.02 x the bound | 0.49 % (pass) | 0.51 % (fail) |
| `design.arrival` | <= 10.00 % | `make gcd` | high | delay | the gcd run's real setup endpoints, every ZAPEX arrival moved by one share of the kit's (later) to a median |error| of 0.98 / 1.02 x the bound | 9.80 % (pass) | 10.20 % (fail) |
| `design.arrival` | <= 10.00 % | `make gcd` | low | delay | the gcd run's real setup endpoints, every ZAPEX arrival moved by one share of the kit's (earlier) to a median |error| of 0.98 / 1.02 x the bound | 9.80 % (pass) | 10.20 % (fail) |
| `index.outside` | <= 5.00 % | `make verify` | high | transition | INVx1 at 0.30 V: output transitions just above the largest slew, share just under / over 5 % | 5.00 % (pass) | 5.42 % (fail) |
| `index.outside` | <= 5.00 % | `make verify` | low | transition | INVx1 at 0.30 V: output transitions just below the smallest slew, share just under / over 5 % | 5.00 % (pass) | 5.42 % (fail) |

## What each gate measures

| gate | figure |
| --- | --- |
| `shipped.delay` | median \|ZAPEX/shipped - 1\| of a cell's cell_rise/cell_fall entries (combinational and clock-to-output) at a shipped corner, largest over the cells written, extracted netlists |
| `shipped.transition` | median \|ZAPEX/shipped - 1\| of a cell's rise/fall_transition entries at a shipped corner, largest over the cells written, extracted netlists |
| `shipped.capacitance` | median \|ZAPEX/shipped - 1\| of a cell's input pin rise/fall_capacitance at a shipped corner, largest over the cells written, extracted netlists |
| `shipped.power` | median \|ZAPEX - shipped\| / peak \|shipped\| of a cell's internal_power entries at a shipped corner, largest over the cells written with power, extracted netlists |
| `shipped.leakage` | median \|ZAPEX/shipped - 1\| of a cell's leakage_power per state at a shipped corner, largest over the cells written with leakage, extracted netlists |
| `shipped.constraint` | median \|ZAPEX - shipped\| / peak \|shipped\| of one setup/hold/min_pulse_width arc's entries at a shipped corner, largest over the arcs written, extracted netlists |
| `shipped_plain.delay` | median \|ZAPEX/shipped - 1\| of a cell's cell_rise/cell_fall entries (combinational and clock-to-output) at a shipped corner, largest over the cells written, plain netlists |
| `shipped_plain.transition` | median \|ZAPEX/shipped - 1\| of a cell's rise/fall_transition entries at a shipped corner, largest over the cells written, plain netlists |
| `shipped_plain.capacitance` | median \|ZAPEX/shipped - 1\| of a cell's input pin rise/fall_capacitance at a shipped corner, largest over the cells written, plain netlists |
| `shipped_plain.power` | median \|ZAPEX - shipped\| / peak \|shipped\| of a cell's internal_power entries at a shipped corner, largest over the cells written with power, plain netlists |
| `shipped_plain.leakage` | median \|ZAPEX/shipped - 1\| of a cell's leakage_power per state at a shipped corner, largest over the cells written with leakage, plain netlists |
| `shipped_plain.constraint` | median \|ZAPEX - shipped\| / peak \|shipped\| of one setup/hold/min_pulse_width arc's entries at a shipped corner, largest over the arcs written, plain netlists |
| `devices.heldout_4pm` | worst held-out \|error\| of the 4PM fit over every device and temperature of a process (on its validity domain) |
| `devices.heldout_acmx` | worst held-out \|error\| of the extended ACM (ACMX) over every device and temperature of a process (0..0.70 V, ID >= 1 nA/fin) |
| `devices.vt0_order` | smallest of VT0(L) - VT0(SL) and VT0(R) - VT0(L) (fitted 4PM) per polarity over the temperatures of a process: SL < L < R |
| `playback.arcs` | worst \|t_ACMX/t_BSIM - 1\| over every Liberty arc and table point of a corner |
| `predict.arcs` | worst \|t_pred/t_lib - 1\| of the integral C dV / I prediction over every Liberty arc and table point of a corner |
| `paths.end_to_end` | worst \|OpenSTA/SPICE - 1\| of whole-path arrival over the paths, edges and slews of a corner |
| `paths.problems` | OpenSTA warnings or errors and end-edge mismatches on the path replay of a corner |
| `sdf.arrival` | largest \|SDF-annotated - Liberty-timed\| path arrival (6 decimals in the file, 32-bit floats in OpenSTA) |
| `sdf.problems` | SDF write/read warnings and cell arcs left unannotated |
| `sanity.falls_with_load` | largest fall of a delay/transition entry below its smaller-load neighbour (slow-input transition compression excepted) |
| `sanity.outlier` | largest miss of a delay/transition entry against both its row and column neighbour lines |
| `replay.on_grid` | worst \|table/SPICE - 1\| at index points over the corner's tolerance (10 x the measured step noise), as a ratio |
| `replay.off_grid` | worst \|interpolated table/SPICE - 1\| between index points (state arcs) |
| `index.outside` | largest share of one cell's output transitions outside its slew index, below the nominal VDD |
| `design.arrival` | median \|ZAPEX/kit - 1\| of the data arrival over a design's endpoints (one check: setup or hold), timed by OpenSTA on the written library and on the kit's |
| `step.delay` | worst \|delay - fine\| / max(\|fine\|, 1 ps) of a cell_rise/cell_fall entry against the same deck at 320 steps per edge |
| `step.transition` | worst \|transition - fine\| / max(\|fine\|, 1 ps) of a rise/fall_transition entry against the same deck at 320 steps per edge |
| `step.energy` | worst \|supply charge - fine\| of an edge over the arc's largest \|fine\| of that edge (internal energy), against 320 steps per edge |
| `step.charge` | worst \|pin charge/fine - 1\| of an edge (pin capacitance), against 320 steps per edge |
| `coverage.failed` | kit cells whose characterisation or comparison failed |
