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
| R | 9684 | 0 | 2.2 | 9.8 | -81.5 | 10 % | +1.5 |
| L | 4000 | 0 | 5.5 | 48.2 | -1082.9 | 42 % | -4.5 |
| SL | 6448 | 0 | 2.8 | 64.8 | -7463.8 | 25 % | -1.1 |

Per flavour and corner (model a; model (b), the effective-current stack model, beside it):

| flavour | corner | points | median abs % | p90 abs % | worst % | beyond 10 % | median signed % | median abs % (b) | worst % (b) |
|---|---|---|---|---|---|---|---|---|---|
| R | ff_0p77v_0c | 2044 | 2.6 | 14.7 | -81.5 | 16 % | +1.0 | 26.8 | +72.7 |
| R | ss_0p63v_100c | 2044 | 1.9 | 8.3 | -24.3 | 6 % | +1.4 | 18.6 | +61.5 |
| R | tt_0p30v_25c | 3552 | 2.1 | 8.6 | +21.8 | 7 % | +1.8 | 8.8 | +64.0 |
| R | tt_0p70v_25c | 2044 | 2.4 | 10.0 | -25.0 | 10 % | +1.7 | 22.2 | +66.3 |
| L | ff_0p77v_0c | 896 | 10.1 | 90.0 | -1082.9 | 50 % | -9.8 | 19.8 | -816.9 |
| L | ss_0p63v_100c | 896 | 6.6 | 49.8 | -152.8 | 44 % | -6.2 | 15.0 | -140.0 |
| L | tt_0p30v_25c | 1312 | 3.0 | 36.5 | -62.5 | 34 % | -1.8 | 9.4 | -57.6 |
| L | tt_0p70v_25c | 896 | 7.4 | 55.5 | -384.6 | 46 % | -5.9 | 17.6 | -199.7 |
| SL | ff_0p77v_0c | 1456 | 5.4 | 136.6 | -7463.8 | 39 % | -4.6 | 26.8 | -6024.5 |
| SL | ss_0p63v_100c | 1456 | 2.4 | 74.3 | -1418.3 | 27 % | -1.3 | 19.1 | -1204.8 |
| SL | tt_0p30v_25c | 2080 | 2.0 | 8.5 | -119.9 | 9 % | +0.5 | 19.0 | -89.7 |
| SL | tt_0p70v_25c | 1456 | 3.4 | 89.1 | -5490.4 | 31 % | -2.7 | 26.1 | +4119.2 |

![error histogram per flavour](predict/hist.png)

Per cell (model a):

| cell | corner | median abs % | p90 abs % | worst % | beyond 10 % |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | 2.3 | 14.4 | -54.9 | 16 % |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | 1.8 | 8.2 | -21.8 | 6 % |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 2.0 | 7.9 | +21.8 | 6 % |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | 2.3 | 10.1 | -22.1 | 10 % |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | 6.2 | 16.6 | -20.9 | 19 % |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | 4.1 | 8.6 | -14.3 | 6 % |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 7.0 | 12.3 | -14.4 | 27 % |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 4.8 | 9.1 | -14.6 | 8 % |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 2.4 | 13.7 | -81.5 | 17 % |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 0.6 | 7.6 | -24.3 | 6 % |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 1.8 | 3.5 | +8.1 | 0 % |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 1.3 | 8.5 | -25.0 | 8 % |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | 3.6 | 45.1 | -1082.9 | 21 % |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | 1.0 | 10.4 | -96.7 | 10 % |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 2.1 | 5.1 | +10.8 | 0 % |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | 2.0 | 18.9 | -384.6 | 13 % |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | 4.7 | 146.5 | -7463.8 | 40 % |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | 2.7 | 86.9 | -566.4 | 28 % |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | 1.9 | 10.6 | -119.9 | 10 % |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | 3.1 | 98.6 | -5490.4 | 34 % |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | 5.6 | 133.7 | -6945.0 | 38 % |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | 2.4 | 72.1 | -1418.3 | 27 % |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 2.0 | 8.4 | -111.1 | 9 % |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | 3.4 | 85.1 | +5119.6 | 30 % |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | 19.2 | 97.3 | -428.2 | 60 % |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | 15.2 | 59.1 | -152.8 | 55 % |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 8.4 | 40.2 | -62.5 | 47 % |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | 14.8 | 66.0 | -162.1 | 56 % |

## Causes of bounds wider than 10 %, each with the numbers that measure it

Each cause names a set of points (model a) and is measured there: how many of them lie beyond 10 %, what share of all points beyond 10 % they hold, and their median error against the points outside. The sets overlap; the last row of each group counts the points beyond 10 % that no cause names.
- **near-zero delay**: the output crosses 50 % while the slow input is itself near 50 %, so the relative error of any shift is large; the shift is given in ps and as a share of the input ramp (where the prediction, not the metric, is off).
- **input ramp longer than the delay**, and the specification's example, **input slew >= 80 ps**: the input-slew term assumes a separable current g(v_in) I(VDD, V), taken at the output's start value (zapex.predict.delay); it sets most of the delay where the ramp outlasts it.
- **multi-stage cell** (BUFx4, XOR2): stage delays add, and the second stage's input slew is the first stage's 10-90 % integral for a step input (zapex.predict.model).

Per flavour, every Liberty corner pooled:

| points of | cause | points | beyond 10 % there | share of all beyond 10 % | median abs % there | median abs % elsewhere | median signed % there | measured there |
|---|---|---|---|---|---|---|---|---|
| R (9684 points, 926 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 9 | 100 % | 1 % | 31.4 | 2.2 | -31.4 | abs(t_pred - t_lib) of those beyond 10 %: median 5.4 ps = 1 % of the input ramp |
| R (9684 points, 926 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 4785 | 13 % | 68 % | 3.2 | 1.6 | +1.9 |  |
| R (9684 points, 926 beyond 10 %) | input slew >= 80 ps | 4700 | 10 % | 48 % | 1.9 | 2.4 | +1.1 |  |
| R (9684 points, 926 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 684 | 17 % | 13 % | 5.7 | 2.0 | -5.7 |  |
| R (9684 points, 926 beyond 10 %) | none of these | 216 | 100 % | 23 % | 13.3 | - | +13.3 | most in AOI22xp5 tt_0p30v_25c 176, AOI22xp5 tt_0p70v_25c 18, AOI22xp5 ss_0p63v_100c 14 |
| L (4000 points, 1699 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 30 | 100 % | 2 % | 173.0 | 5.4 | -144.7 | abs(t_pred - t_lib) of those beyond 10 %: median 17.2 ps = 5 % of the input ramp |
| L (4000 points, 1699 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 2131 | 52 % | 66 % | 13.3 | 3.1 | -13.2 |  |
| L (4000 points, 1699 beyond 10 %) | input slew >= 80 ps | 1824 | 50 % | 54 % | 10.3 | 3.8 | -10.3 |  |
| L (4000 points, 1699 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 2976 | 54 % | 94 % | 13.8 | 2.1 | -13.8 |  |
| L (4000 points, 1699 beyond 10 %) | none of these | 1 | 100 % | 0 % | 10.8 | - | +10.8 | most in NAND2xp33 tt_0p30v_25c 1 |
| SL (6448 points, 1594 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 181 | 100 % | 11 % | 376.6 | 2.6 | -293.8 | abs(t_pred - t_lib) of those beyond 10 %: median 37.5 ps = 10 % of the input ramp |
| SL (6448 points, 1594 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 3964 | 40 % | 99 % | 5.4 | 1.4 | -4.3 |  |
| SL (6448 points, 1594 beyond 10 %) | input slew >= 80 ps | 2912 | 51 % | 93 % | 11.2 | 1.9 | -10.0 |  |
| SL (6448 points, 1594 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 0 | - | 0 % | - | 2.8 | - |  |
| SL (6448 points, 1594 beyond 10 %) | none of these | 9 | 100 % | 1 % | 11.1 | - | +11.1 | most in OAI211xp5 ff_0p77v_0c 4, NOR3xp33 tt_0p70v_25c 2, OAI211xp5 tt_0p70v_25c 2 |

Per corner, every flavour pooled:

| points of | cause | points | beyond 10 % there | share of all beyond 10 % | median abs % there | median abs % elsewhere | median signed % there | measured there |
|---|---|---|---|---|---|---|---|---|
| ff_0p77v_0c (4396 points, 1349 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 123 | 100 % | 9 % | 360.5 | 4.1 | -258.4 | abs(t_pred - t_lib) of those beyond 10 %: median 28.7 ps = 9 % of the input ramp |
| ff_0p77v_0c (4396 points, 1349 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 3031 | 41 % | 93 % | 7.1 | 1.3 | -2.7 |  |
| ff_0p77v_0c (4396 points, 1349 beyond 10 %) | input slew >= 80 ps | 1884 | 50 % | 70 % | 10.3 | 2.8 | -8.6 |  |
| ff_0p77v_0c (4396 points, 1349 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 812 | 53 % | 32 % | 11.9 | 3.7 | -11.9 |  |
| ff_0p77v_0c (4396 points, 1349 beyond 10 %) | none of these | 12 | 100 % | 1 % | 11.5 | - | +11.5 | most in AOI22xp5 ff_0p77v_0c 8, OAI211xp5 ff_0p77v_0c 4 |
| ss_0p63v_100c (4396 points, 907 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 31 | 100 % | 3 % | 313.6 | 2.4 | -313.6 | abs(t_pred - t_lib) of those beyond 10 %: median 37.3 ps = 9 % of the input ramp |
| ss_0p63v_100c (4396 points, 907 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 2328 | 33 % | 84 % | 4.8 | 1.4 | -1.6 |  |
| ss_0p63v_100c (4396 points, 907 beyond 10 %) | input slew >= 80 ps | 1884 | 36 % | 75 % | 4.7 | 1.8 | -2.4 |  |
| ss_0p63v_100c (4396 points, 907 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 812 | 46 % | 42 % | 8.6 | 1.9 | -8.6 |  |
| ss_0p63v_100c (4396 points, 907 beyond 10 %) | none of these | 15 | 100 % | 2 % | 10.9 | - | +10.9 | most in AOI22xp5 ss_0p63v_100c 14, OAI211xp5 ss_0p63v_100c 1 |
| tt_0p30v_25c (6944 points, 902 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 0 | - | 0 % | - | 2.1 | - | abs(t_pred - t_lib) of those beyond 10 %: median - ps = - of the input ramp |
| tt_0p30v_25c (6944 points, 902 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 2814 | 14 % | 43 % | 2.3 | 2.0 | +0.7 |  |
| tt_0p30v_25c (6944 points, 902 beyond 10 %) | input slew >= 80 ps | 3784 | 12 % | 50 % | 1.9 | 2.3 | +0.7 |  |
| tt_0p30v_25c (6944 points, 902 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 1224 | 42 % | 58 % | 7.4 | 2.0 | -7.4 |  |
| tt_0p30v_25c (6944 points, 902 beyond 10 %) | none of these | 177 | 100 % | 20 % | 14.1 | - | +14.1 | most in AOI22xp5 tt_0p30v_25c 176, NAND2xp33 tt_0p30v_25c 1 |
| tt_0p70v_25c (4396 points, 1061 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 66 | 100 % | 6 % | 307.6 | 3.0 | -255.6 | abs(t_pred - t_lib) of those beyond 10 %: median 34.5 ps = 9 % of the input ramp |
| tt_0p70v_25c (4396 points, 1061 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 2707 | 34 % | 87 % | 5.3 | 1.6 | -0.7 |  |
| tt_0p70v_25c (4396 points, 1061 beyond 10 %) | input slew >= 80 ps | 1884 | 41 % | 72 % | 6.1 | 2.3 | -2.9 |  |
| tt_0p70v_25c (4396 points, 1061 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 812 | 48 % | 37 % | 9.0 | 2.7 | -9.0 |  |
| tt_0p70v_25c (4396 points, 1061 beyond 10 %) | none of these | 22 | 100 % | 2 % | 11.3 | - | +11.3 | most in AOI22xp5 tt_0p70v_25c 18, NOR3xp33 tt_0p70v_25c 2, OAI211xp5 tt_0p70v_25c 2 |

Per corner, the worst points:

- **ff_0p77v_0c**: 1349 of 4396 points beyond 10 %; 86 % of them predicted too fast. Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.72 fF: t_pred -44.5 ps vs t_lib -2.64 ps; OAI211xp5_SL cell_fall slew 320 ps load 1.44 fF: t_pred -34.6 ps vs t_lib 3.37 ps; NAND2xp33_L cell_fall slew 320 ps load 0.294 fF: t_pred -24.5 ps vs t_lib 2.49 ps.
- **ss_0p63v_100c**: 907 of 4396 points beyond 10 %; 90 % of them predicted too fast. Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.259 fF: t_pred -32.6 ps vs t_lib 4.62 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.36 fF: t_pred -29.7 ps vs t_lib 6.42 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.72 fF: t_pred -20.6 ps vs t_lib 12.39 ps.
- **tt_0p30v_25c**: 902 of 6944 points beyond 10 %; 78 % of them predicted too fast. Worst: NOR3xp33_SL cell_rise slew 1810 ps load 0.235 fF: t_pred 15.1 ps vs t_lib 142.45 ps; NOR3xp33_SL cell_rise slew 1810 ps load 0.36 fF: t_pred 42.9 ps vs t_lib 160.86 ps; NOR3xp33_SL cell_fall slew 1810 ps load 0.235 fF: t_pred 75.0 ps vs t_lib 219.84 ps.
- **tt_0p70v_25c**: 1061 of 4396 points beyond 10 %; 83 % of them predicted too fast. Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.36 fF: t_pred -37.1 ps vs t_lib -0.71 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.273 fF: t_pred -38.9 ps vs t_lib -1.86 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.72 fF: t_pred -30.0 ps vs t_lib 3.76 ps.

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
| tt | SL | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ss | R | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| ss | R | -40 | 0.15 | none (bottom of the list) | - | - | - |
| ss | R | 0 | 0.15 | none (bottom of the list) | - | - | - |
| ss | R | 25 | 0.15 | none (bottom of the list) | - | - | - |
| ss | R | 85 | 0.15 | none (bottom of the list) | - | - | - |
| ss | R | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | -55 (extrapolated) | 0.35 | 0.30 | prediction | +31.7 % (INVx1 fall) | +2.4 % (NAND2xp33 cell_rise) |
| ss | L | -40 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | 0 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | 25 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | 85 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ss | SL | -55 (extrapolated) | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated)) | failed: needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card |
| ss | SL | -40 | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated)) | failed: needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card |
| ss | SL | 0 | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated)) | failed: needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card |
| ss | SL | 25 | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated)) | failed: needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card |
| ss | SL | 85 | 0.15 | none (bottom of the list) | - | - | - |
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
| ff | SL | 85 | 0.15 | none (bottom of the list) | - | - | - |
| ff | SL | 125 | none (the top VDD fails) | 0.70 | prediction | -10.4 % (INVx1 rise) | -0.8 % (NAND2xp33 cell_rise) |

Direct runs retried (first run failed, kept in out/failed/):

- tt INVx1_ASAP7_75t_L fall 0.70 V 0 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `dda577ad0890`
- ss INVx1_ASAP7_75t_L fall 0.30 V -55 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `db4db8a7421d`

![sweep R](predict/sweep_R.png)

![sweep L](predict/sweep_L.png)

![sweep SL](predict/sweep_SL.png)
