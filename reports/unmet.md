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
| `predict.arcs ff_0p77v_0c` | <= 10.00 % | 143841.66 % | 1587 of 4424 table points beyond 10 %: 12 % of them near-zero delays (relative error not meaningful there), 66 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `predict.arcs ss_0p63v_100c` | <= 10.00 % | 20165.25 % | 1410 of 4970 table points beyond 10 %: 7 % of them near-zero delays (relative error not meaningful there), 64 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `predict.arcs tt_0p30v_25c` | <= 10.00 % | 715.59 % | 1420 of 7800 table points beyond 10 %: 3 % of them near-zero delays (relative error not meaningful there), 44 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `predict.arcs tt_0p70v_25c` | <= 10.00 % | 21781.41 % | 1662 of 4970 table points beyond 10 %: 10 % of them near-zero delays (relative error not meaningful there), 61 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `sdf.arrival tt_0p30v_m40c` | <= 0.0001 ps | 0.000245 ps | one 32-bit float step of the arrival: OpenSTA holds times as 32-bit floats, and the end arrivals here are 1.96-2.45 ns (sta/paths.v at 0.30 V), where one step is 2.2e-4 ps (numpy.spacing(float32(3e-9 s))); above 0.94 ns a step is 1.1e-4 ps or more, above the bound. SDF carries 6 decimals in ps; every cell arc annotated (204 of 204), no warning. The bound was set on the default corners' sub-ns arrivals; it is below what the check resolves here (make space, reports/space_corners/paths.md) | none filed: a bound in float32 steps of the arrival would state what the check resolves | make verify |
| `sdf.arrival tt_0p30v_m55c` | <= 0.0001 ps | 0.000244 ps | one 32-bit float step of the arrival: OpenSTA holds times as 32-bit floats, and the end arrivals here are 2.62-3.62 ns (sta/paths.v at 0.30 V), where one step is 2.2e-4 ps (numpy.spacing(float32(3e-9 s))); above 0.94 ns a step is 1.1e-4 ps or more, above the bound. SDF carries 6 decimals in ps; every cell arc annotated (204 of 204), no warning. The bound was set on the default corners' sub-ns arrivals; it is below what the check resolves here (make space, reports/space_corners/paths.md) | none filed: a bound in float32 steps of the arrival would state what the check resolves | make verify |
| `coverage.failed tt_0p70v_25c` | <= 0 | 6 | 6 kit cells compared with their leakage failed (NOR5xp2 R and L, OA332x1_R, OA332x2_R, OA333x2_R, OAI333xp33_R): one input state's .op fails every option set, and the power-up transient that replaces it (decks/tran_leakage.sp: 1 ns supply ramp, 1 us step, 5 us max step, to 1 ms, abstol 1e-15) stops with 'timestep too small' inside the ramp (NOR5xp2_R state 10110: 0.32 ns, 6.25e-18 s step, node x0.net29); every deck is named in reports/coverage.md. Their timing and internal power were compared | none filed | make coverage |

## Not yet built

Clauses of the specification not yet built or not met, by their id in `reports/spec_inventory.md` (the inventory of
every clause and how ZAPEX shows it; tests/test_inventory.py fails on a clause without its check or its row, and on a
row whose clause passes), then parts of an issue not yet built, each with what stands instead.

| part | what is missing | issue |
| --- | --- | --- |
| `user.extrapolated` (User: every report says when a figure is below -40 C) | reports/space_corners/paths.md and liberty_build.md list the -55 C corners without the word "extrapolated" (the libraries' headers and the space report say it) | "The unmet list names every part of the specification not yet built" |
| `out.header` (Outputs: thresholds, units, grids and derate matched to the shipped header) | the written header's presence is tested, its values against the shipped header's (thresholds, slew_derate_from_library, units, operating conditions, voltage map) are not; the measurement's thresholds are constants of their own | "The spec test: headers, thresholds, limits, STA constraints and corners held against the spec" |
| `inv.shipped_plain` (Invariants: median at most 25 % against the shipped tables, plain netlists) | on the plain CDL every default cell misses pin capacitance by 36-55 % (no wiring on the input net; measured, reports/liberty_vs_shipped.md of the plain run) and the flops' delay by 34 %; the default run is on the extracted netlists (the CI check's 10 %), `netlists = plain` reruns the plain figures | "The cells as laid out" |
| `inv.predict` (Invariants: a prediction bound wider than 10 % states its measured cause) | `predict.arcs` stands on this list with causes shared out by share of points; the worst single points (BUFx4_R at ff_0p77v_0c: 25 ns predicted against 9.5 ps simulated) have no measured cause of their own | "The unmet list names every part of the specification not yet built" |
| `next.flops` (Next release: flip-flops with setup and hold by bisection at reduced VDD) | four flops at tt_0p30v_25c; none at the cold space corners (the clock-to-output deck's initial point fails at -40 and -55 C, 0.30 V) | "Flip-flops where the space team needs them" |
| `ci.spef` (the CI check: OpenSTA reads every SPEF written) | ZAPEX writes no SPEF: no net between path stages carries a wire | "Wires: RC nets between the path stages" |
| `ci.yosys` (the CI check: Yosys maps with any library written) | every library committed under reports/ is read by OpenSTA and mapped by Yosys in CI (tests/test_committed_libraries.py) except the multi-output samples, zapex_samples_tt_0p70v_25c.lib (FAx1, HAxp5, INVx1): no buffer cell and ABC's mapper stops ('ABC failed with status B'); the libraries `make run` writes out/ are checked by `make sta` only | "The unmet list names every part of the specification not yet built" |
| `ci.reason` (the CI check: a wider bound needs a measured reason) | the playback and capacitance causes are inferred from the pattern of errors, the leakage cause was not isolated in a ZAPEX run (the kit notes measured it) | "The unmet list names every part of the specification not yet built" |
| CPU per table point at least 3x below the earlier commit's | measured 2.32x (0.876 -> 0.379 ngspice CPU-s per point over the seven default cells at tt_0p70v_25c; flop 2.09x), reports/bench.md: 80 steps per edge is what holds every entry within the step budget (at 60, XOR2xp5_L fall_transition at 0.30 V missed by 0.53 %); the rest of a point is ngspice's start and model load (about 10 ms) and the output edge the rule overestimates at small loads | "Table points at a fraction of today's CPU" |
| `make run` from an empty out/ within 30 min at -j8 | measured on the extracted netlists (the default now), -j8: devices 2.4 min (its simulations partly cached by an aborted first try of 5.5 min), lib 61.5 (the 16 flop characterisations about 50 of it: 12.5 bisection trials per constraint point at 0.2-0.4 CPU-s each), playback 7.5, predict 4.1, verify 29.8 (arc and path replay at 1280 steps per output edge; tt_0p30v_25c alone 14), sta and report about 11: about 117 min (reports/bench.md) | "Table points at a fraction of today's CPU"; the flop search: "Flip-flops where the space team needs them" |
| several table points per ngspice session | measured: a deck that only loads the model card, OSDI and netlist takes 8.5 ms of CPU against about 90 ms for the average table point of the seven cells at tt_0p70v_25c on the plain netlists (reports/bench.md), under a tenth; one session per deck is still the rule | "Table points at a fraction of today's CPU" |
| flop constraint search in fewer trials | bisection takes 12.5 trials per constraint point (DFFHQNx1_R at tt_0p70v_25c); tried: a pushout false-position search (Illinois, safeguarded by bisection) took 12.0 (the clock-to-output rises over a fraction of a picosecond before capture fails, so the line through the ends says little), and brackets predicted from the neighbouring entries of the committed tables miss by a median 9 and a 90th percentile 38 times the 0.1 ps tolerance (so a predicted bracket saves about a third, at 7 sequential batches per table) | "Flip-flops where the space team needs them" |
| `make coverage` on the full grid by default | the full grid of the three flavours is projected in reports/bench.md; `COVERAGE_POINTS=diag` stays the default | "Table points at a fraction of today's CPU" |
| gcd on the extracted libraries | the flow's gcd (291 cells, 27 kinds) synthesized here, its cells characterised from the extracted netlists at tt_0p70v_25c and timed by OpenSTA against the kit's libraries, per endpoint: not built; the seven cells and four flops are judged by the kit's tables and by path replay only | "The cells as laid out" |
| the space corners on the extracted netlists | corners/space.corners runs on the plain netlists (`netlists = plain`; reports/space_corners/); the delay at 0.30 V and the predictable window against the plain netlists, with the model version (BSIM-CMG 111 here, 107 behind the shipped tables) as an uncertainty of every weak-inversion figure, are not measured | "The cells as laid out" |
| `make coverage` on the extracted netlists | corners/coverage.corners runs on the plain netlists (`netlists = plain`, bound 25 %); every kit cell on the extracted ones is not run | "The cells as laid out" |

## Left out of what ZAPEX writes

Items whose model misses an accuracy gate (a median against the kit's tables, a worst error over points a fit never saw, a worst error over whole timed paths), items that need one of those, and items no independent check has judged yet. Each is left out of the written libraries, parameter files and cards, and out of every count, until it passes; its candidate stays under `out/` for the comparison reports. Written by `make gates` from `reports/**/left_out.csv`.

| item | scope | what | gate | measured | bound | cause | command |
| --- | --- | --- | --- | --- | --- | --- | --- |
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
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | cell | shipped.capacitance | 37.31 % | <= 25.00 % | signed median -37.3 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | cell | shipped.capacitance | 55.46 % | <= 25.00 % | signed median -55.5 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFHQNx1_ASAP7_75t_L | ff_0p77v_0c | cell | shipped.capacitance | 43.47 % | <= 25.00 % | signed median -43.5 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFHQNx1_ASAP7_75t_L | ff_0p77v_0c | cell | shipped.delay | 34.80 % | <= 25.00 % | signed median -34.8 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| DFFHQNx1_ASAP7_75t_L | ff_0p77v_0c | timing arc D <- CLK hold_rising | shipped.constraint | 40.80 % | <= 25.00 % | signed median -40.8 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF) | make verify |
| DFFHQNx1_ASAP7_75t_R | ff_0p77v_0c | cell | shipped.capacitance | 45.17 % | <= 25.00 % | signed median -45.2 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFHQNx1_ASAP7_75t_R | ff_0p77v_0c | cell | shipped.delay | 34.58 % | <= 25.00 % | signed median -34.6 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| DFFHQNx1_ASAP7_75t_R | ff_0p77v_0c | timing arc D <- CLK hold_rising | shipped.constraint | 28.59 % | <= 25.00 % | signed median -28.6 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF) | make verify |
| DFFHQNx1_ASAP7_75t_SL | ff_0p77v_0c | cell | shipped.capacitance | 41.76 % | <= 25.00 % | signed median -41.8 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFHQNx1_ASAP7_75t_SL | ff_0p77v_0c | cell | shipped.delay | 33.67 % | <= 25.00 % | signed median -33.7 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| DFFHQNx1_ASAP7_75t_SL | ff_0p77v_0c | timing arc D <- CLK hold_rising | shipped.constraint | 28.18 % | <= 25.00 % | signed median -28.2 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF) | make verify |
| DFFLQNx1_ASAP7_75t_R | ff_0p77v_0c | cell | shipped.capacitance | 45.37 % | <= 25.00 % | signed median -45.4 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFLQNx1_ASAP7_75t_R | ff_0p77v_0c | cell | shipped.delay | 36.32 % | <= 25.00 % | signed median -36.3 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | cell | shipped.capacitance | 43.15 % | <= 25.00 % | signed median -43.1 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | leakage_power groups | shipped.leakage | 26.09 % | <= 25.00 % | signed median -26.1 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | cell | shipped.capacitance | 46.69 % | <= 25.00 % | signed median -46.7 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | leakage_power groups | shipped.leakage | 38.77 % | <= 25.00 % | signed median -38.8 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | cell | shipped.capacitance | 37.02 % | <= 25.00 % | signed median -37.0 % over 6 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | cell | shipped.capacitance | 36.06 % | <= 25.00 % | signed median -36.1 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | leakage_power groups | shipped.leakage | 40.98 % | <= 25.00 % | signed median -41.0 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | cell | shipped.capacitance | 41.33 % | <= 25.00 % | signed median -41.3 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | leakage_power groups | shipped.leakage | 38.10 % | <= 25.00 % | signed median -38.1 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | cell | shipped.capacitance | 44.56 % | <= 25.00 % | signed median -44.6 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | internal_power groups | shipped.power | 35.04 % | <= 25.00 % | signed median +1.5 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power) on the plain netlist | make verify |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | leakage_power groups | shipped.leakage | 38.84 % | <= 25.00 % | signed median -38.8 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | cell | shipped.capacitance | 62.84 % | <= 25.00 % | signed median -62.8 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | leakage_power groups | shipped.leakage | 26.12 % | <= 25.00 % | signed median -26.1 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| DFFHQNx1_ASAP7_75t_L | ss_0p63v_100c | cell | shipped.capacitance | 50.91 % | <= 25.00 % | signed median -50.9 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFHQNx1_ASAP7_75t_L | ss_0p63v_100c | cell | shipped.delay | 36.04 % | <= 25.00 % | signed median -36.0 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| DFFHQNx1_ASAP7_75t_L | ss_0p63v_100c | timing arc D <- CLK hold_rising | shipped.constraint | 27.21 % | <= 25.00 % | signed median -27.2 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF) | make verify |
| DFFHQNx1_ASAP7_75t_R | ss_0p63v_100c | cell | shipped.capacitance | 52.75 % | <= 25.00 % | signed median -52.7 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFHQNx1_ASAP7_75t_R | ss_0p63v_100c | cell | shipped.delay | 36.50 % | <= 25.00 % | signed median -36.5 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| DFFHQNx1_ASAP7_75t_SL | ss_0p63v_100c | cell | shipped.capacitance | 49.26 % | <= 25.00 % | signed median -49.3 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFHQNx1_ASAP7_75t_SL | ss_0p63v_100c | cell | shipped.delay | 35.21 % | <= 25.00 % | signed median -35.2 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| DFFHQNx1_ASAP7_75t_SL | ss_0p63v_100c | timing arc D <- CLK hold_rising | shipped.constraint | 27.76 % | <= 25.00 % | signed median -27.2 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF) | make verify |
| DFFLQNx1_ASAP7_75t_R | ss_0p63v_100c | cell | shipped.capacitance | 52.99 % | <= 25.00 % | signed median -53.0 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFLQNx1_ASAP7_75t_R | ss_0p63v_100c | cell | shipped.delay | 40.59 % | <= 25.00 % | signed median -40.6 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | cell | shipped.capacitance | 50.76 % | <= 25.00 % | signed median -50.8 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | leakage_power groups | shipped.leakage | 28.50 % | <= 25.00 % | signed median -28.5 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | cell | shipped.capacitance | 54.53 % | <= 25.00 % | signed median -54.5 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | leakage_power groups | shipped.leakage | 39.87 % | <= 25.00 % | signed median -39.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | cell | shipped.capacitance | 44.27 % | <= 25.00 % | signed median -44.3 % over 6 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | cell | shipped.capacitance | 43.54 % | <= 25.00 % | signed median -43.5 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | leakage_power groups | shipped.leakage | 38.62 % | <= 25.00 % | signed median -38.6 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | cell | shipped.capacitance | 49.00 % | <= 25.00 % | signed median -49.0 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | leakage_power groups | shipped.leakage | 27.86 % | <= 25.00 % | signed median -27.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | cell | shipped.capacitance | 41.51 % | <= 25.00 % | signed median -41.5 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | internal_power groups | shipped.power | 35.13 % | <= 25.00 % | signed median +6.4 % over 1176 entries; internal power from ZAPEX's own booking of the table transients (zapex.cells.power) on the plain netlist | make verify |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 29.23 % | <= 25.00 % | signed median -29.2 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | cell | shipped.capacitance | 59.68 % | <= 25.00 % | signed median -59.7 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 27.52 % | <= 25.00 % | signed median -27.5 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| DFFHQNx1_ASAP7_75t_L | tt_0p70v_25c | cell | shipped.capacitance | 47.79 % | <= 25.00 % | signed median -47.8 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFHQNx1_ASAP7_75t_L | tt_0p70v_25c | cell | shipped.delay | 35.79 % | <= 25.00 % | signed median -35.8 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| DFFHQNx1_ASAP7_75t_L | tt_0p70v_25c | timing arc D <- CLK hold_rising | shipped.constraint | 39.22 % | <= 25.00 % | signed median -38.8 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF) | make verify |
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | cell | shipped.capacitance | 49.50 % | <= 25.00 % | signed median -49.5 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | cell | shipped.delay | 35.99 % | <= 25.00 % | signed median -36.0 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| DFFHQNx1_ASAP7_75t_SL | tt_0p70v_25c | cell | shipped.capacitance | 46.03 % | <= 25.00 % | signed median -46.0 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFHQNx1_ASAP7_75t_SL | tt_0p70v_25c | cell | shipped.delay | 35.06 % | <= 25.00 % | signed median -35.1 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| DFFHQNx1_ASAP7_75t_SL | tt_0p70v_25c | timing arc D <- CLK hold_rising | shipped.constraint | 29.88 % | <= 25.00 % | signed median -29.9 % over 98 entries; constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF against the kit's 0.475 fF) | make verify |
| DFFLQNx1_ASAP7_75t_R | tt_0p70v_25c | cell | shipped.capacitance | 49.75 % | <= 25.00 % | signed median -49.8 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| DFFLQNx1_ASAP7_75t_R | tt_0p70v_25c | cell | shipped.delay | 38.70 % | <= 25.00 % | signed median -38.7 % over 98 entries; the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 3.1 % median against 5.6 % plain, BSIM-CMG 111) | make verify |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | cell | shipped.capacitance | 47.43 % | <= 25.00 % | signed median -47.4 % over 2 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | leakage_power groups | shipped.leakage | 28.30 % | <= 25.00 % | signed median -28.3 % over 2 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | cell | shipped.capacitance | 51.08 % | <= 25.00 % | signed median -51.1 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | leakage_power groups | shipped.leakage | 41.88 % | <= 25.00 % | signed median -41.9 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | cell | shipped.capacitance | 41.17 % | <= 25.00 % | signed median -41.2 % over 6 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | cell | shipped.capacitance | 40.17 % | <= 25.00 % | signed median -40.2 % over 8 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | leakage_power groups | shipped.leakage | 41.29 % | <= 25.00 % | signed median -41.3 % over 16 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | cell | shipped.capacitance | 45.88 % | <= 25.00 % | signed median -45.9 % over 4 entries; the plain CDL netlist carries no wiring on the input net; the kit's tables come from its extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF) | make verify |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | leakage_power groups | shipped.leakage | 35.45 % | <= 25.00 % | signed median -35.4 % over 4 entries; the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version) | make verify |
| INVx1_ASAP7_75t_R | ff -40 C | playback sweep (predictable window) |  | not measured |  | needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_R | ff -40 C | playback sweep (predictable window) |  | not measured |  | needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear): not in what is written | make playback |
| INVx1_ASAP7_75t_SL | ff -55 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_SL | ff -55 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear): not in what is written | make playback |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | ACMX card's reach | playback.arcs | 5.60 % | <= 5.00 % | 2 of 3584 points beyond 5 %; 2 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.512 ps); worst point +5.6 % at B1 when (!A1 * A2 * B2)->Y cell_fall slew 320 ps load 0.13 fF: t_ACMX 9.653 ps vs t_BSIM 9.141 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +0.6 % (ID 4.25e-05 A/fin); other polarity +1.5 %; median Cgg fit error 3.5 %) | make playback |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | ACMX card's reach | playback.arcs | 172.80 % | <= 5.00 % | 20 of 448 points beyond 5 %; 11 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.659 ps); the other 9 are not near zero, worst -5.20 % at B->Y cell_rise slew 5 ps load 23.04 fF: t_ACMX 153.5 ps vs t_BSIM 161.9 ps; worst point -172.8 % at B->Y cell_fall slew 320 ps load 0.36 fF: t_ACMX -0.05078 ps vs t_BSIM 0.06975 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %) | make playback |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | ACMX card's reach | playback.arcs | 20.04 % | <= 5.00 % | 11 of 672 points beyond 5 %; 11 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.844 ps); worst point -20.0 % at B->Y cell_fall slew 160 ps load 0.13 fF: t_ACMX 0.3952 ps vs t_BSIM 0.4943 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %) | make playback |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | ACMX card's reach | playback.arcs | 1529.91 % | <= 5.00 % | 133 of 2240 points beyond 5 %; 35 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.57 ps); the other 98 are not near zero, worst +7.19 % at A1->Y cell_rise slew 160 ps load 0.13 fF: t_ACMX 11.62 ps vs t_BSIM 10.84 ps; worst point -1529.9 % at C when (A1 * !A2 * B)->Y cell_fall slew 160 ps load 0.36 fF: t_ACMX 0.1814 ps vs t_BSIM -0.01268 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %) | make playback |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | ACMX card's reach | playback.arcs | 37.13 % | <= 5.00 % | 18 of 1344 points beyond 5 %; 10 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.925 ps); the other 8 are not near zero, worst +6.09 % at B when !A->Y rise_transition slew 320 ps load 0.13 fF: t_ACMX 7.548 ps vs t_BSIM 7.115 ps; worst point +37.1 % at A when B->Y cell_fall slew 320 ps load 0.13 fF: t_ACMX 2.053 ps vs t_BSIM 1.497 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %) | make playback |
| INVx1_ASAP7_75t_SL | ss -40 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_SL | ss -40 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated): not in what is written | make playback |
| INVx1_ASAP7_75t_SL | ss -55 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_SL | ss -55 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated): not in what is written | make playback |
| INVx1_ASAP7_75t_SL | ss 0 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_SL | ss 0 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated): not in what is written | make playback |
| INVx1_ASAP7_75t_SL | ss 25 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_SL | ss 25 C | playback sweep (predictable window) |  | not measured |  | needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated): not in what is written | make playback |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | ACMX card's reach | playback.arcs | 32.38 % | <= 5.00 % | 7 of 504 points beyond 5 %; 6 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.867 ps); the other 1 is not near zero, worst +5.40 % at A->Y cell_fall slew 80 ps load 0.0949 fF: t_ACMX 5.779 ps vs t_BSIM 5.483 ps; worst point +32.4 % at A->Y cell_fall slew 320 ps load 0.18 fF: t_ACMX 3.109 ps vs t_BSIM 2.348 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %) | make playback |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | ACMX card's reach | playback.arcs | 79.50 % | <= 5.00 % | 25 of 756 points beyond 5 %; 19 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 2.05 ps); the other 6 are not near zero, worst +7.82 % at C->Y cell_fall slew 160 ps load 0.18 fF: t_ACMX 12.34 ps vs t_BSIM 11.44 ps; worst point +79.5 % at A->Y cell_fall slew 160 ps load 0.0949 fF: t_ACMX 1.037 ps vs t_BSIM 0.578 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %) | make playback |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | ACMX card's reach | playback.arcs | 239.75 % | <= 5.00 % | 82 of 2520 points beyond 5 %; 62 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.54 ps); the other 20 are not near zero, worst +8.25 % at C when (A1 * A2 * B)->Y cell_fall slew 80 ps load 0.18 fF: t_ACMX 5.995 ps vs t_BSIM 5.538 ps; worst point -239.8 % at C when (A1 * A2 * B)->Y cell_fall slew 320 ps load 0.36 fF: t_ACMX 0.8888 ps vs t_BSIM -0.636 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %) | make playback |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | ACMX card's reach | playback.arcs | 8.88 % | <= 5.00 % | 12 of 1512 points beyond 5 %; 4 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.24 ps); the other 8 are not near zero, worst +5.86 % at A when B->Y cell_fall slew 320 ps load 0.36 fF: t_ACMX 22.15 ps vs t_BSIM 20.92 ps; worst point +8.9 % at A when B->Y cell_fall slew 320 ps load 0.0949 fF: t_ACMX 15.17 ps vs t_BSIM 13.93 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %) | make playback |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | ACMX card's reach | playback.arcs | 5.51 % | <= 5.00 % | 1 of 1080 points beyond 5 %; 1 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 3.24 ps); worst point +5.5 % at C->Y cell_rise slew 1790 ps load 0.0714 fF: t_ACMX 62.12 ps vs t_BSIM 58.88 ps (cell_rise drawn by pmos: ACMX on-current error at VGS = 0.30 V, VDS = 0.15 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.06e-06 A/fin); other polarity -0.2 %; median Cgg fit error 3.2 %) | make playback |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | ACMX card's reach | playback.arcs | 5.77 % | <= 5.00 % | 6 of 3600 points beyond 5 %; 4 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 3.78 ps); the other 2 are not near zero, worst +5.43 % at C when (A1 * A2 * B)->Y cell_rise slew 5 ps load 0.0714 fF: t_ACMX 12.55 ps vs t_BSIM 11.9 ps; worst point +5.8 % at C when (A1 * !A2 * B)->Y cell_fall slew 1770 ps load 0.0714 fF: t_ACMX 69.4 ps vs t_BSIM 65.62 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.30 V, VDS = 0.15 V (magnitudes; the device table's point nearest VDD, VDD/2) -0.2 % (ID 6.14e-06 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %) | make playback |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | ACMX card's reach | playback.arcs | 176.47 % | <= 5.00 % | 10 of 504 points beyond 5 %; 10 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.768 ps); worst point -176.5 % at A->Y cell_fall slew 160 ps load 0.109 fF: t_ACMX 0.1419 ps vs t_BSIM -0.1856 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %) | make playback |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | ACMX card's reach | playback.arcs | 155.30 % | <= 5.00 % | 15 of 756 points beyond 5 %; 15 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.32 ps); worst point +155.3 % at B->Y cell_fall slew 320 ps load 0.18 fF: t_ACMX 0.8532 ps vs t_BSIM 0.3342 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %) | make playback |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | ACMX card's reach | playback.arcs | 757.53 % | <= 5.00 % | 90 of 2520 points beyond 5 %; 80 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.25 ps); the other 10 are not near zero, worst +6.61 % at C when (A1 * A2 * B)->Y cell_fall slew 40 ps load 0.109 fF: t_ACMX 3.839 ps vs t_BSIM 3.601 ps; worst point -757.5 % at C when (A1 * !A2 * B)->Y cell_fall slew 160 ps load 0.109 fF: t_ACMX 0.4805 ps vs t_BSIM -0.07308 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %) | make playback |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | ACMX card's reach | playback.arcs | 12.05 % | <= 5.00 % | 9 of 1512 points beyond 5 %; 8 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.901 ps); the other 1 is not near zero, worst +5.42 % at B when !A->Y rise_transition slew 20 ps load 0.109 fF: t_ACMX 5.66 ps vs t_BSIM 5.369 ps; worst point +12.1 % at A when B->Y cell_fall slew 320 ps load 0.109 fF: t_ACMX 7.536 ps vs t_BSIM 6.726 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %) | make playback |
| prediction sweep R | ff -40 C | predicted delay (predictable window) |  | not measured |  | needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear): not in what is written | make predict |
| prediction sweep SL | ff -55 C | predicted delay (predictable window) |  | not measured |  | needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear): not in what is written | make predict |
| prediction sweep SL | ss -40 C | predicted delay (predictable window) |  | not measured |  | needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated): not in what is written | make predict |
| prediction sweep SL | ss -55 C | predicted delay (predictable window) |  | not measured |  | needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated): not in what is written | make predict |
| prediction sweep SL | ss 0 C | predicted delay (predictable window) |  | not measured |  | needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated): not in what is written | make predict |
| prediction sweep SL | ss 25 C | predicted delay (predictable window) |  | not measured |  | needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated): not in what is written | make predict |
| OpenSTA and Yosys checks | ff_0p77v_0c | tool check |  | not measured |  | needs zapex_ff_0p77v_0c.lib: not in what is written | make sta |
| OpenSTA and Yosys checks | ss_0p63v_100c | tool check |  | not measured |  | needs zapex_ss_0p63v_100c.lib: not in what is written | make sta |
| OpenSTA and Yosys checks | tt_0p70v_25c | tool check |  | not measured |  | needs zapex_tt_0p70v_25c.lib: not in what is written | make sta |
| zapex_ff_0p77v_0c.lib | ff_0p77v_0c | library |  | not measured |  | every cell left out | make verify |
| zapex_ss_0p63v_100c.lib | ss_0p63v_100c | library |  | not measured |  | every cell left out | make verify |
| DFFHQNx1_ASAP7_75t_L | tt_0p30v_25c | cell |  | not measured |  | not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/) | make verify |
| DFFHQNx1_ASAP7_75t_R | tt_0p30v_25c | cell |  | not measured |  | not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/) | make verify |
| DFFHQNx1_ASAP7_75t_SL | tt_0p30v_25c | cell |  | not measured |  | not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/) | make verify |
| DFFLQNx1_ASAP7_75t_R | tt_0p30v_25c | cell |  | not measured |  | not judged: a flop's tables have no independent replay yet and the corner has no kit table; it stays a candidate (out/lib/candidates/) | make verify |
| zapex_tt_0p70v_25c.lib | tt_0p70v_25c | library |  | not measured |  | every cell left out | make verify |
