# Figures not yet met

The one list of ZAPEX figures that miss their bound (issue 17). `make run` (and each stage) exits 0 only while
every miss has its row here, and fails on a row whose figure is met; `.ci/run` prints this list; no release
while it holds a row (README, "Gates and the unmet list"). Each `measured` value is kept current by
`make gates`; the record of every measured figure is `reports/figures.csv`; every gate with its cases just
inside and just past: `reports/gates.md`. Regenerate the measured values: `make run` (`make coverage` for
`coverage.*`).

| figure | bound | measured | cause | issue | command |
| --- | --- | --- | --- | --- | --- |
| `devices.heldout_4pm ff` | <= 5.00 % | 7.74 % | 14 of 36 rows miss; worst nmos_slvt -55 C (extrapolated), 4PM above simulation at VGS = 0.30 V, VDS ~ 0.10 V in moderate inversion (i_f ~ 21-27): constant n and linear DIBL do not follow gm/ID above threshold; the pmos misses sit in the deep linear region (VDS < 3 phi_t). Every row with its worst point: reports/devices.md. The domain is not shrunk to pass | none: the four-parameter form; ACMX is the model over 0..0.70 V (devices.heldout_acmx) | make devices |
| `devices.heldout_4pm ss` | <= 5.00 % | 6.84 % | 14 of 42 rows miss; worst nmos_slvt -55 C (extrapolated), 4PM above simulation at VGS = 0.30 V, VDS ~ 0.10 V in moderate inversion (i_f ~ 21-27): constant n and linear DIBL do not follow gm/ID above threshold; the pmos misses sit in the deep linear region (VDS < 3 phi_t). Every row with its worst point: reports/devices.md. The domain is not shrunk to pass | none: the four-parameter form; ACMX is the model over 0..0.70 V (devices.heldout_acmx) | make devices |
| `devices.heldout_4pm tt` | <= 5.00 % | 7.46 % | 14 of 36 rows miss; worst nmos_slvt -55 C (extrapolated), 4PM above simulation at VGS = 0.30 V, VDS ~ 0.10 V in moderate inversion (i_f ~ 21-27): constant n and linear DIBL do not follow gm/ID above threshold; the pmos misses sit in the deep linear region (VDS < 3 phi_t). Every row with its worst point: reports/devices.md. The domain is not shrunk to pass | none: the four-parameter form; ACMX is the model over 0..0.70 V (devices.heldout_acmx) | make devices |
| `devices.heldout_acmx ff` | <= 5.00 % | 5.73 % | 2 of 36 rows miss: pmos_rvt -40 C 5.32 % at VGS = 0.215 V, VDS = 0.010 V and pmos_slvt -55 C (extrapolated) 5.73 % at VGS = 0.110 V, VDS = 0.010 V, both weak inversion, linear region (reports/devices.md) | none filed | make devices |
| `devices.heldout_acmx ss` | <= 5.00 % | 5.27 % | 4 of 42 rows miss, all pmos_slvt (-55, -40, 0, 25 C): 5.02-5.27 % at VGS = VDS = 0.70 V, strong inversion (q_S 18-22), saturated; the term ladder stops there (reports/devices.md) | none filed | make devices |
| `index.outside tt_0p30v_25c` | <= 5.00 % | 85.71 % | the four flops: DFFHQNx1_R 84/98, DFFLQNx1_R 84/98, DFFHQNx1_L 42/98, DFFHQNx1_SL 28/98 output transitions above 320 ps: the flop procedure keeps the shipped 7x7 delay grid at every VDD (clock-to-output up to 5.2 ns at 0.30 V), the grid rule of zapex.liberty.grid covers combinational cells only; those are within it | #25 (flops at reduced VDD) | make verify |
| `playback.arcs ff_0p77v_0c` | <= 5.00 % | 1536.55 % | 184 of 8848 points beyond 5 %; 69 are near-zero delays (t_BSIM below 5 % of the input ramp: the output crosses 50 % while the slow input is near 50 %, so a sub-ps shift is a large fraction); the other 115 (OAI211xp5_SL 98, mostly cell_rise), worst 7.2 %: inferred: the ACMX card's device error in the SL cells, measured per worst point in reports/playback.md | none filed | make playback |
| `playback.arcs ss_0p63v_100c` | <= 5.00 % | 239.84 % | 126 of 9940 points beyond 5 %; 91 are near-zero delays (t_BSIM below 5 % of the input ramp: the output crosses 50 % while the slow input is near 50 %, so a sub-ps shift is a large fraction); the other 35 (OAI211xp5_SL 20, XOR2xp5_L 8, NOR3xp33_SL 6, NAND2xp33_L 1), worst 8.3 %: inferred: the ACMX card's device error in the SL cells, measured per worst point in reports/playback.md | none filed | make playback |
| `playback.arcs tt_0p30v_25c` | <= 5.00 % | 5.86 % | 7 of 15600 points beyond 5 %; 5 are near-zero delays (t_BSIM below 5 % of the input ramp: the output crosses 50 % while the slow input is near 50 %, so a sub-ps shift is a large fraction); the other 2 (OAI211xp5_SL cell_rise at 5 ps), worst 5.4 %: inferred: the ACMX card's device error in the SL cells, measured per worst point in reports/playback.md | none filed | make playback |
| `playback.arcs tt_0p70v_25c` | <= 5.00 % | 642.94 % | 124 of 9940 points beyond 5 %; 113 are near-zero delays (t_BSIM below 5 % of the input ramp: the output crosses 50 % while the slow input is near 50 %, so a sub-ps shift is a large fraction); the other 11 (OAI211xp5_SL 10, XOR2xp5_L 1), worst 6.6 %: inferred: the ACMX card's device error in the SL cells, measured per worst point in reports/playback.md | none filed | make playback |
| `predict.arcs ff_0p77v_0c` | <= 10.00 % | 262355.15 % | 1587 of 4424 table points beyond 10 %: 12 % of them near-zero delays (relative error not meaningful there), 66 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `predict.arcs ss_0p63v_100c` | <= 10.00 % | 20172.53 % | 1410 of 4970 table points beyond 10 %: 7 % of them near-zero delays (relative error not meaningful there), 64 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `predict.arcs tt_0p30v_25c` | <= 10.00 % | 749.36 % | 1420 of 7800 table points beyond 10 %: 3 % of them near-zero delays (relative error not meaningful there), 44 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `predict.arcs tt_0p70v_25c` | <= 10.00 % | 21755.04 % | 1662 of 4970 table points beyond 10 %: 10 % of them near-zero delays (relative error not meaningful there), 61 % at input slews >= 80 ps (the separable current g(v_in) I(VDD, V) of the input-slew term), most in XOR2/BUFx4/AOI22 (multi-stage and stacked). reports/predict.md | none filed | make predict |
| `sdf.arrival tt_0p30v_m40c` | <= 0.0001 ps | 0.000245 ps | one 32-bit float step of the arrival: OpenSTA holds times as 32-bit floats, and the end arrivals here are 1.96-2.45 ns (sta/paths.v at 0.30 V), where one step is 2.2e-4 ps (numpy.spacing(float32(3e-9 s))); above 0.94 ns a step is 1.1e-4 ps or more, above the bound. SDF carries 6 decimals in ps; every cell arc annotated (204 of 204), no warning. The bound was set on the default corners' sub-ns arrivals; it is below what the check resolves here (make space, reports/space_corners/paths.md) | none filed: a bound in float32 steps of the arrival would state what the check resolves | make verify |
| `sdf.arrival tt_0p30v_m55c` | <= 0.0001 ps | 0.000244 ps | one 32-bit float step of the arrival: OpenSTA holds times as 32-bit floats, and the end arrivals here are 2.62-3.62 ns (sta/paths.v at 0.30 V), where one step is 2.2e-4 ps (numpy.spacing(float32(3e-9 s))); above 0.94 ns a step is 1.1e-4 ps or more, above the bound. SDF carries 6 decimals in ps; every cell arc annotated (204 of 204), no warning. The bound was set on the default corners' sub-ns arrivals; it is below what the check resolves here (make space, reports/space_corners/paths.md) | none filed: a bound in float32 steps of the arrival would state what the check resolves | make verify |
| `shipped.capacitance ff_0p77v_0c` | <= 25.00 % | 39.91 % | every input pin below shipped (50 of 50, signed median -39.9 %); ZAPEX's pin charge comes from the kit's plain CDL netlists, which carry no wiring (gate contacts, LIG/M1) while the shipped tables were made on extracted netlists; the flop experiment in reports/sequential.md adds 0.1-0.5 fF per internal node and moves the tables toward shipped. Inferred from the sign and pattern, the per-pin wiring not yet extracted | #21 (extracted netlists), #18 | make lib |
| `shipped.capacitance ss_0p63v_100c` | <= 25.00 % | 47.41 % | every input pin below shipped (50 of 50, signed median -47.4 %); ZAPEX's pin charge comes from the kit's plain CDL netlists, which carry no wiring (gate contacts, LIG/M1) while the shipped tables were made on extracted netlists; the flop experiment in reports/sequential.md adds 0.1-0.5 fF per internal node and moves the tables toward shipped. Inferred from the sign and pattern, the per-pin wiring not yet extracted | #21 (extracted netlists), #18 | make lib |
| `shipped.capacitance tt_0p70v_25c` | <= 25.00 % | 44.16 % | every input pin below shipped (50 of 50, signed median -44.2 %); ZAPEX's pin charge comes from the kit's plain CDL netlists, which carry no wiring (gate contacts, LIG/M1) while the shipped tables were made on extracted netlists; the flop experiment in reports/sequential.md adds 0.1-0.5 fF per internal node and moves the tables toward shipped. Inferred from the sign and pattern, the per-pin wiring not yet extracted | #21 (extracted netlists), #18 | make lib |
| `shipped.leakage ff_0p77v_0c` | <= 25.00 % | 33.26 % | ZAPEX below shipped in 32 of 52 states (signed median -33.3 %); make coverage: ZAPEX/shipped median 0.69 over 21542 states. Not the solver: the DC .op and the table decks' transient rest current agree within median 0.02 %. The kit's OSDI BSIM-CMG is 111.0 and ignores the cards' version = 107, coremod, capmod, nseg (every ngspice log); the shipped library was made with the 107 model. Which of the two moves leakage was not isolated | none filed: needs the 107 model to isolate | make lib |
| `shipped.leakage ss_0p63v_100c` | <= 25.00 % | 37.94 % | ZAPEX below shipped in 31 of 52 states (signed median -37.9 %); make coverage: ZAPEX/shipped median 0.69 over 21542 states. Not the solver: the DC .op and the table decks' transient rest current agree within median 0.02 %. The kit's OSDI BSIM-CMG is 111.0 and ignores the cards' version = 107, coremod, capmod, nseg (every ngspice log); the shipped library was made with the 107 model. Which of the two moves leakage was not isolated | none filed: needs the 107 model to isolate | make lib |
| `shipped.leakage tt_0p70v_25c` | <= 25.00 % | 31.49 % | ZAPEX below shipped in 31 of 52 states (signed median -31.5 %); make coverage: ZAPEX/shipped median 0.69 over 21542 states. Not the solver: the DC .op and the table decks' transient rest current agree within median 0.02 %. The kit's OSDI BSIM-CMG is 111.0 and ignores the cards' version = 107, coremod, capmod, nseg (every ngspice log); the shipped library was made with the 107 model. Which of the two moves leakage was not isolated | none filed: needs the 107 model to isolate | make lib |
| `coverage.failed tt_0p70v_25c` | <= 0 | 6 | 6 kit cells compared with their leakage failed (NOR5xp2 R and L, OA332x1_R, OA332x2_R, OA333x2_R, OAI333xp33_R): one input state's .op fails every option set, and the power-up transient that replaces it (decks/tran_leakage.sp: 1 ns supply ramp, 1 us step, 5 us max step, to 1 ms, abstol 1e-15) stops with 'timestep too small' inside the ramp (NOR5xp2_R state 10110: 0.32 ns, 6.25e-18 s step, node x0.net29); every deck is named in reports/coverage.md. Their timing and internal power were compared | none filed | make coverage |
