# Model-predicted delay against the direct-run Liberty

Regenerate: `make predict` (writes `out/reports/predict_vs_liberty.csv`, `out/reports/predict_sweep.csv` and this file). Direct runs and Liberty: the kit's card of each corner's process, `7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm` (BSIM-CMG OSDI), ngspice-45; prediction: the extended ACM model (ACMX, `out/devices/params_acmx.csv`, reports/devices.md).

## Method

t = integral from the start value to VDD/2 of (C_out(V) + C_load) dV / I(V):
- C_out(V): AC runs (`decks/cv_bias_op.sp`, 1 MHz, flat cell, inputs at the arc's final state), 21 biases; every other stage output is held by a source (the stages before the switching one at their final value, those after it at their start value: they switch later, and their Miller term books the coupling), and each bias's operating point is checked against a physical current bound (1 mA per fin of the cell): ngspice can report convergence off the circuit's branch (BUFx4_R at ff 0.77 V 0 C with its output left floating: 1e7 A through VDD, C(AN) read as 13 pF, the arc predicted at 25 ns for 9.5 ps); such a bias is a failed run.
- I(V), model (a): every transistor of the switching stage as an ACMX device (params_acmx.csv, fitted over 0..0.70 V, current scaled by nfin), internal stack nodes solved from KCL (bisection per node); model (b): nfin (c_H I_H + c_L I_L + c_3 I_3) from `stack_coeffs.csv` / `ieff.csv` (column `t_pred_ieff_ps`).
- Input-slew term (derived in `src/zapex/predict/delay.py`): with a ramp of t_r = slew/0.8 and a separable current I = g(v_in) I(VDD, V), the output reaches VDD/2 at t* with integral_0^t* g dt = t_step, delay = t* - t_r/2; for t* > t_r: t_step + t_r (1/2 - <g>), <g> ~ n phi_t / VDD in weak inversion.
- Miller term: C_m VDD / I(V0), C_m the AC trigger-to-output capacitance averaged over the input swing.
- Multi-stage cells (BUFx4, XOR2): stage delays add; a stage's input slew is the 10-90 % integral of the stage before it. Nothing is fitted to the Liberty.

## Error spread per flavour (model a, against the direct-run Liberty)

Every table point of every combinational Liberty arc (cell_rise, cell_fall), all Liberty corners pooled; |error| = |t_pred / t_lib - 1|. The specification asks for this spread per flavour; the bound is 10 % (`predict.arcs`, on reports/unmet.md), and every figure wider than it states its measured cause below. Histograms: `predict/hist.png` (clipped to +-50 %, the count outside in each panel's title).

| flavour | points | failed | median abs % | p90 abs % | worst % | beyond 10 % | median signed % |
|---|---|---|---|---|---|---|---|
| R | 10704 | 0 | 2.7 | 15.6 | -378.0 | 19 % | +1.6 |
| L | 4388 | 0 | 2.9 | 44.2 | -46708.6 | 25 % | +0.3 |
| SL | 7072 | 0 | 4.0 | 110.2 | +143841.7 | 33 % | -0.8 |

Per flavour and corner (model a; model (b), the effective-current stack model, beside it):

| flavour | corner | points | median abs % | p90 abs % | worst % | beyond 10 % | median signed % | median abs % (b) | worst % (b) |
|---|---|---|---|---|---|---|---|---|---|
| R | ff_0p77v_0c | 2072 | 3.0 | 22.9 | -378.0 | 23 % | +1.1 | 27.1 | -154.8 |
| R | ss_0p63v_100c | 2324 | 2.5 | 14.7 | -161.2 | 18 % | +1.5 | 19.2 | +85.0 |
| R | tt_0p30v_25c | 3984 | 2.4 | 13.1 | +41.3 | 15 % | +2.0 | 9.2 | +84.9 |
| R | tt_0p70v_25c | 2324 | 3.1 | 17.2 | -108.4 | 22 % | +1.7 | 23.1 | +86.5 |
| L | ff_0p77v_0c | 896 | 5.0 | 101.0 | -46708.6 | 37 % | -1.0 | 25.7 | -38256.2 |
| L | ss_0p63v_100c | 1008 | 3.2 | 57.2 | -1839.8 | 29 % | +0.0 | 18.4 | -1557.8 |
| L | tt_0p30v_25c | 1476 | 1.9 | 9.0 | -50.5 | 8 % | +0.6 | 10.0 | +37.2 |
| L | tt_0p70v_25c | 1008 | 4.2 | 67.2 | -13838.7 | 35 % | +0.2 | 23.7 | -11210.1 |
| SL | ff_0p77v_0c | 1456 | 6.4 | 198.4 | +143841.7 | 43 % | -4.6 | 28.7 | +113748.1 |
| SL | ss_0p63v_100c | 1638 | 4.1 | 132.4 | +20165.3 | 35 % | -1.0 | 23.3 | +18372.0 |
| SL | tt_0p30v_25c | 2340 | 2.3 | 21.2 | -715.6 | 20 % | +0.7 | 21.0 | -585.9 |
| SL | tt_0p70v_25c | 1638 | 5.4 | 160.9 | -21781.4 | 41 % | -2.6 | 30.3 | -17632.2 |

![error histogram per flavour](predict/hist.png)

Per cell (model a):

| cell | corner | median abs % | p90 abs % | worst % | beyond 10 % |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | 2.5 | 22.2 | -150.1 | 23 % |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | 2.3 | 14.4 | -87.0 | 18 % |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 2.3 | 13.2 | +41.3 | 14 % |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | 2.9 | 17.1 | -64.7 | 22 % |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | 5.3 | 28.8 | -33.9 | 27 % |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | 4.2 | 14.5 | -25.3 | 17 % |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 7.6 | 13.7 | -18.9 | 34 % |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 4.6 | 16.2 | -23.3 | 18 % |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 2.8 | 34.1 | -378.0 | 25 % |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 1.0 | 18.8 | -161.2 | 22 % |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 1.8 | 6.0 | +16.4 | 2 % |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 1.3 | 23.6 | -108.4 | 26 % |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | 3.7 | 78.3 | -46708.6 | 27 % |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | 1.1 | 35.5 | -1839.8 | 21 % |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 2.1 | 7.0 | -50.5 | 6 % |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | 2.4 | 51.0 | -13838.7 | 25 % |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | 7.1 | 216.4 | -4513.2 | 45 % |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | 5.1 | 153.4 | -3181.7 | 39 % |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | 2.6 | 25.8 | -507.2 | 24 % |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | 6.5 | 185.6 | -15044.3 | 44 % |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | 5.9 | 190.9 | +143841.7 | 42 % |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | 3.9 | 127.4 | +20165.3 | 34 % |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 2.2 | 19.8 | -715.6 | 19 % |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | 4.8 | 150.6 | -21781.4 | 40 % |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | 6.6 | 105.0 | -2321.6 | 41 % |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | 4.6 | 65.9 | -286.5 | 32 % |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 1.8 | 9.6 | -39.7 | 9 % |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | 6.0 | 68.7 | -404.8 | 38 % |

## Causes of bounds wider than 10 %, each with the numbers that measure it

Each cause names a set of points (model a) and is measured there: how many of them lie beyond 10 %, what share of all points beyond 10 % they hold, and their median error against the points outside. The sets overlap; the last row of each group counts the points beyond 10 % that no cause names.
- **near-zero delay**: the output crosses 50 % while the slow input is itself near 50 %, so the relative error of any shift is large; the shift is given in ps and as a share of the input ramp (where the prediction, not the metric, is off).
- **input ramp longer than the delay**, and the specification's example, **input slew >= 80 ps**: the input-slew term assumes a separable current g(v_in) I(VDD, V), taken at the output's start value (zapex.predict.delay); it sets most of the delay where the ramp outlasts it.
- **multi-stage cell** (BUFx4, XOR2): stage delays add, and the second stage's input slew is the first stage's 10-90 % integral for a step input (zapex.predict.model).

Per flavour, every Liberty corner pooled:

| points of | cause | points | beyond 10 % there | share of all beyond 10 % | median abs % there | median abs % elsewhere | median signed % there | measured there |
|---|---|---|---|---|---|---|---|---|
| R (10704 points, 2004 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 56 | 82 % | 2 % | 65.6 | 2.6 | -65.6 | abs(t_pred - t_lib) of those beyond 10 %: median 10.5 ps = 3 % of the input ramp |
| R (10704 points, 2004 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 5869 | 25 % | 74 % | 4.5 | 1.7 | +2.1 |  |
| R (10704 points, 2004 beyond 10 %) | input slew >= 80 ps | 5204 | 18 % | 46 % | 2.3 | 3.0 | +0.9 |  |
| R (10704 points, 2004 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 778 | 25 % | 10 % | 5.6 | 2.4 | -5.2 |  |
| R (10704 points, 2004 beyond 10 %) | none of these | 436 | 100 % | 22 % | 17.7 | - | +17.7 | most in AOI22xp5 tt_0p30v_25c 365, AOI22xp5 ss_0p63v_100c 44, AOI22xp5 tt_0p70v_25c 22 |
| L (4388 points, 1103 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 88 | 98 % | 8 % | 221.1 | 2.8 | -189.7 | abs(t_pred - t_lib) of those beyond 10 %: median 26.1 ps = 7 % of the input ramp |
| L (4388 points, 1103 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 2651 | 39 % | 94 % | 6.5 | 1.2 | -1.2 |  |
| L (4388 points, 1103 beyond 10 %) | input slew >= 80 ps | 2004 | 42 % | 76 % | 5.9 | 2.1 | -4.2 |  |
| L (4388 points, 1103 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 3264 | 28 % | 82 % | 3.4 | 2.4 | +0.3 |  |
| L (4388 points, 1103 beyond 10 %) | none of these | 6 | 100 % | 1 % | 12.4 | - | +12.4 | most in NAND2xp33 tt_0p30v_25c 6 |
| SL (7072 points, 2339 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 367 | 100 % | 16 % | 440.2 | 3.5 | -285.0 | abs(t_pred - t_lib) of those beyond 10 %: median 40.7 ps = 10 % of the input ramp |
| SL (7072 points, 2339 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 4770 | 48 % | 97 % | 8.9 | 1.5 | -4.2 |  |
| SL (7072 points, 2339 beyond 10 %) | input slew >= 80 ps | 3198 | 57 % | 78 % | 18.4 | 2.3 | -14.1 |  |
| SL (7072 points, 2339 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 0 | - | 0 % | - | 4.0 | - |  |
| SL (7072 points, 2339 beyond 10 %) | none of these | 73 | 100 % | 3 % | 13.1 | - | +13.1 | most in OAI211xp5 tt_0p30v_25c 46, NOR3xp33 tt_0p30v_25c 14, OAI211xp5 ss_0p63v_100c 6 |

Per corner, every flavour pooled:

| points of | cause | points | beyond 10 % there | share of all beyond 10 % | median abs % there | median abs % elsewhere | median signed % there | measured there |
|---|---|---|---|---|---|---|---|---|
| ff_0p77v_0c (4424 points, 1434 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 203 | 98 % | 14 % | 312.9 | 4.0 | -196.8 | abs(t_pred - t_lib) of those beyond 10 %: median 23.2 ps = 9 % of the input ramp |
| ff_0p77v_0c (4424 points, 1434 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 3202 | 44 % | 99 % | 8.1 | 1.3 | -1.6 |  |
| ff_0p77v_0c (4424 points, 1434 beyond 10 %) | input slew >= 80 ps | 1896 | 54 % | 72 % | 14.1 | 2.7 | -10.1 |  |
| ff_0p77v_0c (4424 points, 1434 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 826 | 38 % | 22 % | 5.7 | 4.0 | -2.0 |  |
| ff_0p77v_0c (4424 points, 1434 beyond 10 %) | none of these | 6 | 100 % | 0 % | 10.7 | - | +10.7 | most in AOI22xp5 ff_0p77v_0c 5, NOR3xp33 ff_0p77v_0c 1 |
| ss_0p63v_100c (4970 points, 1291 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 102 | 100 % | 8 % | 455.2 | 2.9 | -300.2 | abs(t_pred - t_lib) of those beyond 10 %: median 37.0 ps = 10 % of the input ramp |
| ss_0p63v_100c (4970 points, 1291 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 3061 | 40 % | 95 % | 7.4 | 1.3 | -0.6 |  |
| ss_0p63v_100c (4970 points, 1291 beyond 10 %) | input slew >= 80 ps | 2130 | 43 % | 72 % | 7.4 | 1.9 | -3.5 |  |
| ss_0p63v_100c (4970 points, 1291 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 924 | 29 % | 21 % | 4.5 | 2.7 | -0.8 |  |
| ss_0p63v_100c (4970 points, 1291 beyond 10 %) | none of these | 53 | 100 % | 4 % | 12.8 | - | +12.8 | most in AOI22xp5 ss_0p63v_100c 44, OAI211xp5 ss_0p63v_100c 6, NOR3xp33 ss_0p63v_100c 3 |
| tt_0p30v_25c (7800 points, 1186 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 40 | 100 % | 3 % | 200.1 | 2.3 | -200.1 | abs(t_pred - t_lib) of those beyond 10 %: median 140.8 ps = 7 % of the input ramp |
| tt_0p30v_25c (7800 points, 1186 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 3586 | 18 % | 55 % | 3.3 | 2.0 | +1.1 |  |
| tt_0p30v_25c (7800 points, 1186 beyond 10 %) | input slew >= 80 ps | 4250 | 14 % | 52 % | 2.0 | 2.6 | +0.8 |  |
| tt_0p30v_25c (7800 points, 1186 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 1368 | 14 % | 17 % | 2.7 | 2.3 | +0.0 |  |
| tt_0p30v_25c (7800 points, 1186 beyond 10 %) | none of these | 431 | 100 % | 36 % | 18.0 | - | +18.0 | most in AOI22xp5 tt_0p30v_25c 365, OAI211xp5 tt_0p30v_25c 46, NOR3xp33 tt_0p30v_25c 14 |
| tt_0p70v_25c (4970 points, 1535 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 166 | 96 % | 10 % | 379.9 | 3.5 | -217.0 | abs(t_pred - t_lib) of those beyond 10 %: median 24.3 ps = 9 % of the input ramp |
| tt_0p70v_25c (4970 points, 1535 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 3441 | 43 % | 97 % | 7.8 | 1.6 | +0.3 |  |
| tt_0p70v_25c (4970 points, 1535 beyond 10 %) | input slew >= 80 ps | 2130 | 48 % | 67 % | 9.2 | 2.7 | -4.0 |  |
| tt_0p70v_25c (4970 points, 1535 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 924 | 34 % | 21 % | 5.1 | 3.4 | -0.7 |  |
| tt_0p70v_25c (4970 points, 1535 beyond 10 %) | none of these | 25 | 100 % | 2 % | 13.2 | - | +13.2 | most in AOI22xp5 tt_0p70v_25c 22, OAI211xp5 tt_0p70v_25c 2, NOR3xp33 tt_0p70v_25c 1 |

Per corner, the worst points:

- **ff_0p77v_0c**: 1434 of 4424 points beyond 10 %; 74 % of them predicted too fast. Worst: OAI211xp5_SL cell_fall slew 160 ps load 0.36 fF: t_pred -18.3 ps vs t_lib -0.01 ps; NAND2xp33_L cell_fall slew 320 ps load 0.36 fF: t_pred -32.5 ps vs t_lib 0.07 ps; OAI211xp5_SL cell_fall slew 320 ps load 1.44 fF: t_pred -39.2 ps vs t_lib 1.01 ps.
- **ss_0p63v_100c**: 1291 of 4970 points beyond 10 %; 68 % of them predicted too fast. Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.36 fF: t_pred -40.4 ps vs t_lib 1.02 ps; NAND2xp33_L cell_fall slew 320 ps load 0.0949 fF: t_pred -33.0 ps vs t_lib 1.89 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.18 fF: t_pred -46.9 ps vs t_lib -2.67 ps.
- **tt_0p30v_25c**: 1186 of 7800 points beyond 10 %; 40 % of them predicted too fast. Worst: NOR3xp33_SL cell_rise slew 1790 ps load 0.0714 fF: t_pred -124.7 ps vs t_lib 58.87 ps; NOR3xp33_SL cell_rise slew 1790 ps load 0.18 fF: t_pred -83.8 ps vs t_lib 83.56 ps; OAI211xp5_SL cell_fall slew 1770 ps load 0.0714 fF: t_pred -57.5 ps vs t_lib 65.62 ps.
- **tt_0p70v_25c**: 1535 of 4970 points beyond 10 %; 63 % of them predicted too fast. Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.72 fF: t_pred -36.8 ps vs t_lib 0.17 ps; OAI211xp5_SL cell_fall slew 160 ps load 0.109 fF: t_pred -15.6 ps vs t_lib -0.07 ps; NAND2xp33_L cell_fall slew 320 ps load 0.18 fF: t_pred -28.7 ps vs t_lib 0.21 ps.

![median error vs input slew](predict/err_vs_slew.png)

![median error vs load](predict/err_vs_load.png)

Measured on-current error at |VGS| = VDD, |VDS| = VDD/2 against the device LUT (the current that sets the integral), the 4PM (fitted on its 0.30 V domain) beside the ACMX the prediction uses:

| device | corner | I_4PM / I_LUT - 1 (%) | I_ACMX / I_LUT - 1 (%) |
|---|---|---|---|
| nmos_rvt | tt_0p70v_25c | +110.5 | +1.5 |
| pmos_rvt | tt_0p70v_25c | +39.4 | +3.2 |
| nmos_lvt | tt_0p70v_25c | +142.9 | +2.0 |
| pmos_lvt | tt_0p70v_25c | +55.6 | +3.8 |
| nmos_slvt | tt_0p70v_25c | n/a (nmos_slvt at tt 25 C left out of params.csv: 4PM held-out, worst 6.77 % (<= 5.00 %), worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 20.4)) | +1.9 |
| pmos_slvt | tt_0p70v_25c | n/a (pmos_slvt at tt 25 C left out of params.csv: 4PM held-out, worst 5.06 % (<= 5.00 %), worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 24.3)) | +3.7 |
| nmos_rvt | tt_0p30v_25c | -0.2 | -1.8 |
| pmos_rvt | tt_0p30v_25c | +1.0 | -2.7 |
| nmos_lvt | tt_0p30v_25c | +1.3 | -2.1 |
| pmos_lvt | tt_0p30v_25c | +1.7 | -1.8 |
| nmos_slvt | tt_0p30v_25c | n/a (nmos_slvt at tt 25 C left out of params.csv: 4PM held-out, worst 6.77 % (<= 5.00 %), worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 20.4)) | -0.2 |
| pmos_slvt | tt_0p30v_25c | n/a (pmos_slvt at tt 25 C left out of params.csv: 4PM held-out, worst 5.06 % (<= 5.00 %), worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 24.3)) | +1.9 |
| nmos_rvt | ss_0p63v_100c | +69.7 | +1.0 |
| pmos_rvt | ss_0p63v_100c | +27.1 | +2.2 |
| nmos_lvt | ss_0p63v_100c | +92.4 | +2.3 |
| pmos_lvt | ss_0p63v_100c | +32.7 | +2.5 |
| nmos_slvt | ss_0p63v_100c | n/a (nmos_slvt at ss 100 C left out of params.csv: 4PM held-out, worst 6.38 % (<= 5.00 %), worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 16.7)) | +2.4 |
| pmos_slvt | ss_0p63v_100c | +36.8 | +2.0 |
| nmos_rvt | ff_0p77v_0c | n/a (VDD 0.77 V beyond the device table's 0.7 V) | n/a (VDD 0.77 V beyond the device table's 0.7 V) |
| pmos_rvt | ff_0p77v_0c | n/a (VDD 0.77 V beyond the device table's 0.7 V) | n/a (VDD 0.77 V beyond the device table's 0.7 V) |
| nmos_lvt | ff_0p77v_0c | n/a (VDD 0.77 V beyond the device table's 0.7 V) | n/a (VDD 0.77 V beyond the device table's 0.7 V) |
| pmos_lvt | ff_0p77v_0c | n/a (VDD 0.77 V beyond the device table's 0.7 V) | n/a (VDD 0.77 V beyond the device table's 0.7 V) |
| nmos_slvt | ff_0p77v_0c | n/a (nmos_slvt at ff 0 C left out of params.csv: 4PM held-out, worst 6.93 % (<= 5.00 %), worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 23.6)) | n/a (VDD 0.77 V beyond the device table's 0.7 V) |
| pmos_slvt | ff_0p77v_0c | n/a (pmos_slvt at ff 0 C left out of params.csv: 4PM held-out, worst 5.37 % (<= 5.00 %), worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 23.2)) | n/a (VDD 0.77 V beyond the device table's 0.7 V) |

## Down to where it breaks: INVx1 and NAND2xp33, slew 20 ps, load 1 fF, against direct transients

Predictable window, read from the top VDD of the list down: every VDD from the top down to `predictable down to` has all four arcs (both cells, both edges) within 10 % of the direct transient, and (when `make playback` has run) the same cells on the ACMX card within 10 % of BSIM-CMG at every point of their playback sub-grid. `first failure` is the VDD just below, with what left the bound there.

| process | flavour | temp C | predictable down to (V) | first failure (V) | what | worst prediction error there | worst playback error there |
|---|---|---|---|---|---|---|---|
| tt | R | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| tt | R | -40 | 0.15 | none (bottom of the list) | - | - | - |
| tt | R | 0 | 0.15 | none (bottom of the list) | - | - | - |
| tt | R | 25 | 0.15 | none (bottom of the list) | - | - | - |
| tt | R | 85 | 0.15 | none (bottom of the list) | - | - | - |
| tt | R | 125 | 0.15 | none (bottom of the list) | - | - | - |
| tt | L | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| tt | L | -40 | 0.15 | none (bottom of the list) | - | - | - |
| tt | L | 0 | 0.15 | none (bottom of the list) | - | - | - |
| tt | L | 25 | 0.15 | none (bottom of the list) | - | - | - |
| tt | L | 85 | 0.15 | none (bottom of the list) | - | - | - |
| tt | L | 125 | 0.15 | none (bottom of the list) | - | - | - |
| tt | SL | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| tt | SL | -40 | 0.15 | none (bottom of the list) | - | - | - |
| tt | SL | 0 | 0.15 | none (bottom of the list) | - | - | - |
| tt | SL | 25 | 0.15 | none (bottom of the list) | - | - | - |
| tt | SL | 85 | 0.15 | none (bottom of the list) | - | - | - |
| tt | SL | 125 | none (the top VDD fails) | 0.70 | prediction | -12.3 % (INVx1 rise) | -0.8 % (NAND2xp33 cell_rise) |
| ss | R | -55 (extrapolated) | 0.20 | 0.15 | playback | +9.0 % (NAND2xp33 fall) | +11.9 % (NAND2xp33 cell_fall) |
| ss | R | -40 | 0.15 | none (bottom of the list) | - | - | - |
| ss | R | 0 | 0.15 | none (bottom of the list) | - | - | - |
| ss | R | 25 | 0.15 | none (bottom of the list) | - | - | - |
| ss | R | 85 | 0.15 | none (bottom of the list) | - | - | - |
| ss | R | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | -40 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | 0 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | 25 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | 85 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ss | SL | -55 (extrapolated) | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated)) | failed: needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card |
| ss | SL | -40 | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated)) | failed: needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card |
| ss | SL | 0 | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated)) | failed: needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card |
| ss | SL | 25 | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated)) | failed: needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card |
| ss | SL | 85 | 0.35 | 0.30 | prediction | run failed: INVx1 rise (non-convergence: timestep too small) | +1.3 % (INVx1 cell_fall) |
| ss | SL | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ff | R | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| ff | R | -40 | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear)) | failed: needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card |
| ff | R | 0 | 0.15 | none (bottom of the list) | - | - | - |
| ff | R | 25 | 0.15 | none (bottom of the list) | - | - | - |
| ff | R | 85 | 0.15 | none (bottom of the list) | - | - | - |
| ff | R | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ff | L | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| ff | L | -40 | 0.15 | none (bottom of the list) | - | - | - |
| ff | L | 0 | 0.15 | none (bottom of the list) | - | - | - |
| ff | L | 25 | 0.15 | none (bottom of the list) | - | - | - |
| ff | L | 85 | 0.15 | none (bottom of the list) | - | - | - |
| ff | L | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ff | SL | -55 (extrapolated) | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear)) | failed: needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card |
| ff | SL | -40 | 0.15 | none (bottom of the list) | - | - | - |
| ff | SL | 0 | 0.15 | none (bottom of the list) | - | - | - |
| ff | SL | 25 | 0.15 | none (bottom of the list) | - | - | - |
| ff | SL | 85 | none (the top VDD fails) | 0.70 | prediction | -13.6 % (INVx1 rise) | +0.8 % (INVx1 cell_rise) |
| ff | SL | 125 | none (the top VDD fails) | 0.70 | prediction | -18.0 % (INVx1 rise) | +0.8 % (INVx1 cell_rise) |

Direct runs retried (first run failed, kept in out/failed/):

- tt NAND2xp33_ASAP7_75t_R rise 0.15 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `d1067da24683`
- tt NAND2xp33_ASAP7_75t_R rise 0.30 V 0 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `1e19a32cffee`
- ss INVx1_ASAP7_75t_R fall 0.50 V -55 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `ca48eb94657b`
- ss INVx1_ASAP7_75t_L rise 0.25 V 0 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `9b79ca337b9d`
- ss NAND2xp33_ASAP7_75t_L rise 0.30 V 25 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `d266f5579a10`
- ss INVx1_ASAP7_75t_SL rise 0.30 V 85 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry failed too: non-convergence: timestep too small
- ss INVx1_ASAP7_75t_SL rise 0.70 V 125 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `31edf88935ac`
- ff INVx1_ASAP7_75t_R rise 0.50 V -55 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `9f64937223f5`
- ff INVx1_ASAP7_75t_R rise 0.40 V -55 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `e779923c63ce`
- ff NAND2xp33_ASAP7_75t_R rise 0.15 V 0 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `29fc717ff409`
- ff NAND2xp33_ASAP7_75t_R rise 0.15 V 25 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `85527cbfddca`
- ff INVx1_ASAP7_75t_L fall 0.70 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `15d6c9335959`
- ff NAND2xp33_ASAP7_75t_L rise 0.40 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `8b75631e5c92`
- ff INVx1_ASAP7_75t_L fall 0.35 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `e2d11bf173dd`
- ff INVx1_ASAP7_75t_L rise 0.35 V 85 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `2dc471097bd3`

![sweep R](predict/sweep_R.png)

![sweep L](predict/sweep_L.png)

![sweep SL](predict/sweep_SL.png)
