# Figures not yet met

The one list of what ZAPEX has not yet met. `make run` (and each stage) exits 0 only while every miss has its row
here, and fails on a row whose figure is met; `.ci/run` prints this list; no release while it holds a row (README,
"Gates and the unmet list"). An accuracy gate (a median against the kit's tables, a worst error over points a fit
never saw, a worst error over whole timed paths) never has a row: what misses one is left out of what ZAPEX
writes and stands in the second table by name, with its measured error and cause; a miss in what is written fails. Each `measured` value is kept current by
`make gates`; the record of every measured figure is `reports/figures.csv`; every gate with its cases just
inside and just past: `reports/gates.md`. Regenerate the measured values: `make run` (`make coverage` for
`coverage.*`).

| figure | bound | measured | cause | issue | command |
| --- | --- | --- | --- | --- | --- |
| `index.outside tt_0p30v_25c` | <= 5.00 % | 85.71 % | the four flops: DFFHQNx1_R 84/98, DFFLQNx1_R 84/98, DFFHQNx1_L 42/98, DFFHQNx1_SL 28/98 output transitions above 320 ps: the flop procedure keeps the shipped 7x7 delay grid at every VDD (clock-to-output up to 5.2 ns at 0.30 V), the grid rule of zapex.liberty.grid covers combinational cells only; those are within it | #25 (flops at reduced VDD) | make verify |
| `predict.arcs ff_0p77v_0c` | <= 10.00 % | 262355.15 % | 1587 of 4424 table points beyond 10 %: 12 % of them near-zero delays (relative error not meaningful there), 66 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `predict.arcs ss_0p63v_100c` | <= 10.00 % | 20172.53 % | 1410 of 4970 table points beyond 10 %: 7 % of them near-zero delays (relative error not meaningful there), 64 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `predict.arcs tt_0p30v_25c` | <= 10.00 % | 749.36 % | 1420 of 7800 table points beyond 10 %: 3 % of them near-zero delays (relative error not meaningful there), 44 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `predict.arcs tt_0p70v_25c` | <= 10.00 % | 21755.04 % | 1662 of 4970 table points beyond 10 %: 10 % of them near-zero delays (relative error not meaningful there), 61 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `sdf.arrival tt_0p30v_m40c` | <= 0.0001 ps | 0.000245 ps | one 32-bit float step of the arrival: OpenSTA holds times as 32-bit floats, and the end arrivals here are 1.96-2.45 ns (sta/paths.v at 0.30 V), where one step is 2.2e-4 ps (numpy.spacing(float32(3e-9 s))); above 0.94 ns a step is 1.1e-4 ps or more, above the bound. SDF carries 6 decimals in ps; every cell arc annotated (204 of 204), no warning. The bound was set on the default corners' sub-ns arrivals; it is below what the check resolves here (make space, reports/space_corners/paths.md) | none filed: a bound in float32 steps of the arrival would state what the check resolves | make verify |
| `sdf.arrival tt_0p30v_m55c` | <= 0.0001 ps | 0.000244 ps | one 32-bit float step of the arrival: OpenSTA holds times as 32-bit floats, and the end arrivals here are 2.62-3.62 ns (sta/paths.v at 0.30 V), where one step is 2.2e-4 ps (numpy.spacing(float32(3e-9 s))); above 0.94 ns a step is 1.1e-4 ps or more, above the bound. SDF carries 6 decimals in ps; every cell arc annotated (204 of 204), no warning. The bound was set on the default corners' sub-ns arrivals; it is below what the check resolves here (make space, reports/space_corners/paths.md) | none filed: a bound in float32 steps of the arrival would state what the check resolves | make verify |
| `coverage.failed tt_0p70v_25c` | <= 0 | 6 | 6 kit cells compared with their leakage failed (NOR5xp2 R and L, OA332x1_R, OA332x2_R, OA333x2_R, OAI333xp33_R): one input state's .op fails every option set, and the power-up transient that replaces it (decks/tran_leakage.sp: 1 ns supply ramp, 1 us step, 5 us max step, to 1 ms, abstol 1e-15) stops with 'timestep too small' inside the ramp (NOR5xp2_R state 10110: 0.32 ns, 6.25e-18 s step, node x0.net29); every deck is named in reports/coverage.md. Their timing and internal power were compared | none filed | make coverage |
