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
| R | 9684 | 0 | 4.7 | 24.0 | -152.6 | 28 % | -4.7 |
| L | 4000 | 0 | 15.6 | 55.8 | -1533.2 | 62 % | -15.5 |
| SL | 6448 | 0 | 13.1 | 92.6 | -8714.2 | 58 % | -13.0 |

Per flavour and corner (model a; model (b), the effective-current stack model, beside it):

| flavour | corner | points | median abs % | p90 abs % | worst % | beyond 10 % | median signed % | median abs % (b) | worst % (b) |
|---|---|---|---|---|---|---|---|---|---|
| R | ff_0p77v_0c | 2044 | 4.7 | 28.6 | -152.6 | 27 % | -4.7 | 16.7 | -69.8 |
| R | ss_0p63v_100c | 2044 | 6.0 | 21.8 | -83.9 | 31 % | -6.0 | 10.3 | +53.1 |
| R | tt_0p30v_25c | 3552 | 4.3 | 24.3 | -60.7 | 28 % | -4.3 | 5.5 | -55.9 |
| R | tt_0p70v_25c | 2044 | 4.1 | 20.0 | -72.4 | 25 % | -4.1 | 12.2 | +59.7 |
| L | ff_0p77v_0c | 896 | 18.8 | 98.2 | -1533.2 | 67 % | -18.7 | 16.3 | -1304.9 |
| L | ss_0p63v_100c | 896 | 18.2 | 60.1 | -198.7 | 64 % | -18.2 | 13.7 | -155.0 |
| L | tt_0p30v_25c | 1312 | 11.4 | 41.6 | -63.2 | 55 % | -11.4 | 8.6 | -58.4 |
| L | tt_0p70v_25c | 896 | 16.4 | 68.8 | -683.2 | 64 % | -16.4 | 15.1 | -517.0 |
| SL | ff_0p77v_0c | 1456 | 17.2 | 169.1 | -8714.2 | 67 % | -16.8 | 19.7 | -7938.2 |
| SL | ss_0p63v_100c | 1456 | 14.8 | 100.3 | -1869.5 | 60 % | -14.8 | 14.1 | -1671.0 |
| SL | tt_0p30v_25c | 2080 | 8.6 | 30.0 | -214.4 | 46 % | -8.6 | 10.5 | -183.7 |
| SL | tt_0p70v_25c | 1456 | 15.0 | 114.3 | -7385.5 | 62 % | -14.7 | 19.4 | -5523.7 |

![error histogram per flavour](predict/hist.png)

Per cell (model a):

| cell | corner | median abs % | p90 abs % | worst % | beyond 10 % |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | 3.9 | 18.8 | -98.6 | 22 % |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | 5.4 | 16.8 | -63.4 | 27 % |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 3.8 | 16.9 | -40.7 | 22 % |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | 3.6 | 14.5 | -55.3 | 19 % |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | 28.3 | 41.3 | -51.3 | 99 % |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | 33.1 | 43.2 | -47.6 | 91 % |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 32.3 | 59.0 | -60.7 | 92 % |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 30.0 | 40.3 | -43.3 | 94 % |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 5.6 | 24.3 | -152.6 | 27 % |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 4.5 | 19.2 | -83.9 | 28 % |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 4.4 | 24.4 | -41.5 | 30 % |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 4.4 | 16.8 | -72.4 | 24 % |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | 10.7 | 71.2 | -1533.2 | 52 % |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | 8.5 | 30.4 | -198.7 | 46 % |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 4.9 | 22.1 | -39.8 | 32 % |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | 8.3 | 40.6 | -683.2 | 46 % |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | 18.9 | 188.5 | -8618.4 | 68 % |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | 16.2 | 106.1 | -832.3 | 62 % |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | 9.5 | 34.4 | -211.2 | 48 % |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | 15.9 | 133.6 | -7385.5 | 62 % |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | 16.9 | 162.4 | -8714.2 | 67 % |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | 14.6 | 97.8 | -1869.5 | 60 % |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 8.5 | 29.0 | -214.4 | 45 % |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | 14.4 | 112.0 | +6265.4 | 62 % |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | 23.6 | 100.7 | -489.4 | 72 % |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | 22.0 | 65.9 | -157.4 | 70 % |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 16.7 | 46.0 | -63.2 | 63 % |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | 20.9 | 74.1 | -200.2 | 70 % |

## Causes of bounds wider than 10 %, each with the numbers that measure it

Each cause names a set of points (model a) and is measured there: how many of them lie beyond 10 %, what share of all points beyond 10 % they hold, and their median error against the points outside. The sets overlap; the last row of each group counts the points beyond 10 % that no cause names.
- **near-zero delay**: the output crosses 50 % while the slow input is itself near 50 %, so the relative error of any shift is large; the shift is given in ps and as a share of the input ramp (where the prediction, not the metric, is off).
- **input ramp longer than the delay**, and the specification's example, **input slew >= 80 ps**: the input-slew term assumes a separable current g(v_in) I(VDD, V), taken at the output's start value (zapex.predict.delay); it sets most of the delay where the ramp outlasts it.
- **multi-stage cell** (BUFx4, XOR2): stage delays add, and the second stage's input slew is the first stage's 10-90 % integral for a step input (zapex.predict.model).

Per flavour, every Liberty corner pooled:

| points of | cause | points | beyond 10 % there | share of all beyond 10 % | median abs % there | median abs % elsewhere | median signed % there | measured there |
|---|---|---|---|---|---|---|---|---|
| R (9684 points, 2692 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 9 | 100 % | 0 % | 72.8 | 4.7 | -72.8 | abs(t_pred - t_lib) of those beyond 10 %: median 12.2 ps = 3 % of the input ramp |
| R (9684 points, 2692 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 4785 | 29 % | 51 % | 5.6 | 3.6 | -5.6 |  |
| R (9684 points, 2692 beyond 10 %) | input slew >= 80 ps | 4700 | 27 % | 47 % | 3.8 | 5.5 | -3.8 |  |
| R (9684 points, 2692 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 684 | 93 % | 24 % | 31.0 | 4.0 | -31.0 |  |
| R (9684 points, 2692 beyond 10 %) | none of these | 840 | 100 % | 31 % | 16.3 | - | -16.3 | most in AOI22xp5 tt_0p30v_25c 453, AOI22xp5 ss_0p63v_100c 189, AOI22xp5 tt_0p70v_25c 99 |
| L (4000 points, 2468 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 30 | 100 % | 1 % | 247.7 | 15.3 | -224.2 | abs(t_pred - t_lib) of those beyond 10 %: median 26.6 ps = 7 % of the input ramp |
| L (4000 points, 2468 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 2131 | 74 % | 64 % | 22.8 | 9.4 | -22.6 |  |
| L (4000 points, 2468 beyond 10 %) | input slew >= 80 ps | 1824 | 63 % | 46 % | 18.5 | 14.8 | -18.3 |  |
| L (4000 points, 2468 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 2976 | 68 % | 82 % | 19.9 | 7.6 | -19.9 |  |
| L (4000 points, 2468 beyond 10 %) | none of these | 122 | 100 % | 5 % | 18.2 | - | -18.2 | most in NAND2xp33 tt_0p30v_25c 61, NAND2xp33 ss_0p63v_100c 27, NAND2xp33 tt_0p70v_25c 19 |
| SL (6448 points, 3716 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 181 | 100 % | 5 % | 468.8 | 12.5 | -373.3 | abs(t_pred - t_lib) of those beyond 10 %: median 47.1 ps = 12 % of the input ramp |
| SL (6448 points, 3716 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 3964 | 75 % | 80 % | 20.4 | 5.2 | -20.1 |  |
| SL (6448 points, 3716 beyond 10 %) | input slew >= 80 ps | 2912 | 65 % | 51 % | 22.4 | 10.5 | -21.5 |  |
| SL (6448 points, 3716 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 0 | - | 0 % | - | 13.1 | - |  |
| SL (6448 points, 3716 beyond 10 %) | none of these | 741 | 100 % | 20 % | 17.2 | - | -17.2 | most in OAI211xp5 tt_0p30v_25c 268, OAI211xp5 ss_0p63v_100c 123, OAI211xp5 tt_0p70v_25c 108 |

Per corner, every flavour pooled:

| points of | cause | points | beyond 10 % there | share of all beyond 10 % | median abs % there | median abs % elsewhere | median signed % there | measured there |
|---|---|---|---|---|---|---|---|---|
| ff_0p77v_0c (4396 points, 2141 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 123 | 100 % | 6 % | 452.1 | 9.1 | -303.6 | abs(t_pred - t_lib) of those beyond 10 %: median 35.9 ps = 11 % of the input ramp |
| ff_0p77v_0c (4396 points, 2141 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 3031 | 60 % | 85 % | 14.9 | 4.3 | -14.6 |  |
| ff_0p77v_0c (4396 points, 2141 beyond 10 %) | input slew >= 80 ps | 1884 | 62 % | 55 % | 20.9 | 7.4 | -19.8 |  |
| ff_0p77v_0c (4396 points, 2141 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 812 | 77 % | 29 % | 26.7 | 7.6 | -26.7 |  |
| ff_0p77v_0c (4396 points, 2141 beyond 10 %) | none of these | 156 | 100 % | 7 % | 13.2 | - | -13.2 | most in OAI211xp5 ff_0p77v_0c 73, AOI22xp5 ff_0p77v_0c 46, NOR3xp33 ff_0p77v_0c 19 |
| ss_0p63v_100c (4396 points, 2095 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 31 | 100 % | 1 % | 405.8 | 9.2 | -405.8 | abs(t_pred - t_lib) of those beyond 10 %: median 50.1 ps = 13 % of the input ramp |
| ss_0p63v_100c (4396 points, 2095 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 2328 | 63 % | 70 % | 14.9 | 4.6 | -14.9 |  |
| ss_0p63v_100c (4396 points, 2095 beyond 10 %) | input slew >= 80 ps | 1884 | 52 % | 47 % | 10.8 | 8.8 | -10.8 |  |
| ss_0p63v_100c (4396 points, 2095 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 812 | 74 % | 29 % | 25.1 | 7.7 | -25.1 |  |
| ss_0p63v_100c (4396 points, 2095 beyond 10 %) | none of these | 388 | 100 % | 19 % | 16.2 | - | -16.2 | most in AOI22xp5 ss_0p63v_100c 189, OAI211xp5 ss_0p63v_100c 123, NOR3xp33 ss_0p63v_100c 42 |
| tt_0p30v_25c (6944 points, 2663 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 0 | - | 0 % | - | 6.4 | - | abs(t_pred - t_lib) of those beyond 10 %: median - ps = - of the input ramp |
| tt_0p30v_25c (6944 points, 2663 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 2814 | 40 % | 42 % | 7.3 | 5.7 | -7.3 |  |
| tt_0p30v_25c (6944 points, 2663 beyond 10 %) | input slew >= 80 ps | 3784 | 31 % | 44 % | 5.0 | 8.5 | -5.0 |  |
| tt_0p30v_25c (6944 points, 2663 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 1224 | 69 % | 32 % | 21.0 | 5.2 | -21.0 |  |
| tt_0p30v_25c (6944 points, 2663 beyond 10 %) | none of these | 905 | 100 % | 34 % | 19.0 | - | -19.0 | most in AOI22xp5 tt_0p30v_25c 453, OAI211xp5 tt_0p30v_25c 268, NOR3xp33 tt_0p30v_25c 83 |
| tt_0p70v_25c (4396 points, 1977 beyond 10 %) | near-zero delay (abs(t_lib) < 5 % of the input ramp) | 66 | 100 % | 3 % | 386.3 | 7.9 | -341.0 | abs(t_pred - t_lib) of those beyond 10 %: median 42.5 ps = 11 % of the input ramp |
| tt_0p70v_25c (4396 points, 1977 beyond 10 %) | input ramp longer than the delay (slew/0.8 > abs(t_lib)) | 2707 | 56 % | 77 % | 13.0 | 4.4 | -12.9 |  |
| tt_0p70v_25c (4396 points, 1977 beyond 10 %) | input slew >= 80 ps | 1884 | 52 % | 49 % | 12.1 | 7.5 | -11.7 |  |
| tt_0p70v_25c (4396 points, 1977 beyond 10 %) | multi-stage cell (BUFx4, XOR2) | 812 | 74 % | 30 % | 25.1 | 6.6 | -25.1 |  |
| tt_0p70v_25c (4396 points, 1977 beyond 10 %) | none of these | 254 | 100 % | 13 % | 15.0 | - | -15.0 | most in OAI211xp5 tt_0p70v_25c 108, AOI22xp5 tt_0p70v_25c 99, NOR3xp33 tt_0p70v_25c 25 |

Per corner, the worst points:

- **ff_0p77v_0c**: 2141 of 4396 points beyond 10 %; 99 % of them predicted too fast. Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.72 fF: t_pred -50.2 ps vs t_lib -2.64 ps; NAND2xp33_L cell_fall slew 320 ps load 0.294 fF: t_pred -35.7 ps vs t_lib 2.49 ps; OAI211xp5_SL cell_fall slew 320 ps load 1.44 fF: t_pred -39.2 ps vs t_lib 3.37 ps.
- **ss_0p63v_100c**: 2095 of 4396 points beyond 10 %; 100 % of them predicted too fast. Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.259 fF: t_pred -44.0 ps vs t_lib 4.62 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.36 fF: t_pred -40.4 ps vs t_lib 6.42 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.72 fF: t_pred -29.4 ps vs t_lib 12.39 ps.
- **tt_0p30v_25c**: 2663 of 6944 points beyond 10 %; 100 % of them predicted too fast. Worst: NOR3xp33_SL cell_rise slew 1810 ps load 0.235 fF: t_pred -68.7 ps vs t_lib 142.45 ps; NOR3xp33_SL cell_rise slew 1810 ps load 0.36 fF: t_pred -31.0 ps vs t_lib 160.86 ps; OAI211xp5_SL cell_fall slew 1790 ps load 0.235 fF: t_pred -16.1 ps vs t_lib 137.28 ps.
- **tt_0p70v_25c**: 1977 of 4396 points beyond 10 %; 100 % of them predicted too fast. Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.36 fF: t_pred -45.2 ps vs t_lib -0.71 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.273 fF: t_pred -47.5 ps vs t_lib -1.86 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.72 fF: t_pred -36.8 ps vs t_lib 3.76 ps.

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
| tt | R | -55 (extrapolated) | none (the top VDD fails) | 0.70 | prediction | -10.2 % (NAND2xp33 fall) | +1.3 % (NAND2xp33 cell_fall) |
| tt | R | -40 | none (the top VDD fails) | 0.70 | prediction | -10.3 % (NAND2xp33 fall) | +1.2 % (NAND2xp33 cell_fall) |
| tt | R | 0 | none (the top VDD fails) | 0.70 | prediction | -10.5 % (NAND2xp33 fall) | +0.9 % (NAND2xp33 cell_fall) |
| tt | R | 25 | none (the top VDD fails) | 0.70 | prediction | -10.6 % (NAND2xp33 fall) | -0.8 % (NAND2xp33 cell_rise) |
| tt | R | 85 | none (the top VDD fails) | 0.70 | prediction | -11.1 % (NAND2xp33 fall) | +0.8 % (NAND2xp33 cell_fall) |
| tt | R | 125 | none (the top VDD fails) | 0.70 | prediction | -11.4 % (NAND2xp33 fall) | +0.7 % (NAND2xp33 cell_fall) |
| tt | L | -55 (extrapolated) | none (the top VDD fails) | 0.70 | prediction | -10.7 % (NAND2xp33 fall) | -1.0 % (NAND2xp33 cell_rise) |
| tt | L | -40 | none (the top VDD fails) | 0.70 | prediction | -10.8 % (NAND2xp33 fall) | -1.1 % (NAND2xp33 cell_rise) |
| tt | L | 0 | none (the top VDD fails) | 0.70 | prediction | -11.2 % (NAND2xp33 fall) | -1.2 % (NAND2xp33 cell_rise) |
| tt | L | 25 | none (the top VDD fails) | 0.70 | prediction | -11.4 % (NAND2xp33 fall) | -1.2 % (NAND2xp33 cell_rise) |
| tt | L | 85 | none (the top VDD fails) | 0.70 | prediction | -12.2 % (NAND2xp33 fall) | -1.1 % (NAND2xp33 cell_rise) |
| tt | L | 125 | none (the top VDD fails) | 0.70 | prediction | -13.0 % (INVx1 fall) | -1.0 % (NAND2xp33 cell_rise) |
| tt | SL | -55 (extrapolated) | none (the top VDD fails) | 0.70 | prediction | -13.8 % (INVx1 fall) | -1.0 % (NAND2xp33 cell_rise) |
| tt | SL | -40 | none (the top VDD fails) | 0.70 | prediction | -14.4 % (INVx1 fall) | -1.0 % (NAND2xp33 cell_rise) |
| tt | SL | 0 | none (the top VDD fails) | 0.70 | prediction | -16.1 % (INVx1 fall) | -1.1 % (NAND2xp33 cell_rise) |
| tt | SL | 25 | none (the top VDD fails) | 0.70 | prediction | -17.3 % (INVx1 fall) | -1.1 % (NAND2xp33 cell_rise) |
| tt | SL | 85 | none (the top VDD fails) | 0.70 | prediction | -20.6 % (INVx1 fall) | -1.1 % (NAND2xp33 cell_rise) |
| tt | SL | 125 | none (the top VDD fails) | 0.70 | prediction | -23.0 % (INVx1 rise) | -1.0 % (NAND2xp33 cell_rise) |
| ss | R | -55 (extrapolated) | none (the top VDD fails) | 0.70 | prediction | -10.9 % (NAND2xp33 fall) | +1.5 % (NAND2xp33 cell_fall) |
| ss | R | -40 | none (the top VDD fails) | 0.70 | prediction | -11.0 % (NAND2xp33 rise) | +1.4 % (NAND2xp33 cell_fall) |
| ss | R | 0 | none (the top VDD fails) | 0.70 | prediction | -11.5 % (NAND2xp33 rise) | -1.2 % (NAND2xp33 cell_rise) |
| ss | R | 25 | none (the top VDD fails) | 0.70 | prediction | -11.7 % (NAND2xp33 rise) | -1.2 % (NAND2xp33 cell_rise) |
| ss | R | 85 | none (the top VDD fails) | 0.70 | prediction | -12.1 % (NAND2xp33 rise) | -1.2 % (NAND2xp33 cell_rise) |
| ss | R | 125 | none (the top VDD fails) | 0.70 | prediction | -12.3 % (NAND2xp33 rise) | -1.0 % (NAND2xp33 cell_rise) |
| ss | L | -55 (extrapolated) | none (the top VDD fails) | 0.70 | prediction | -11.4 % (NAND2xp33 fall) | -1.4 % (NAND2xp33 cell_rise) |
| ss | L | -40 | none (the top VDD fails) | 0.70 | prediction | -11.5 % (NAND2xp33 fall) | -1.5 % (NAND2xp33 cell_rise) |
| ss | L | 0 | none (the top VDD fails) | 0.70 | prediction | -11.7 % (NAND2xp33 fall) | -1.5 % (NAND2xp33 cell_rise) |
| ss | L | 25 | none (the top VDD fails) | 0.70 | prediction | -12.0 % (NAND2xp33 rise) | -1.6 % (NAND2xp33 cell_rise) |
| ss | L | 85 | none (the top VDD fails) | 0.70 | prediction | -12.6 % (NAND2xp33 rise) | -1.6 % (NAND2xp33 cell_rise) |
| ss | L | 125 | none (the top VDD fails) | 0.70 | prediction | -13.0 % (NAND2xp33 rise) | -1.5 % (NAND2xp33 cell_rise) |
| ss | SL | -55 (extrapolated) | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated)) | failed: needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card |
| ss | SL | -40 | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated)) | failed: needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card |
| ss | SL | 0 | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated)) | failed: needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card |
| ss | SL | 25 | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated)) | failed: needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card |
| ss | SL | 85 | none (the top VDD fails) | 0.70 | prediction | -17.8 % (INVx1 fall) | -1.5 % (NAND2xp33 cell_rise) |
| ss | SL | 125 | none (the top VDD fails) | 0.70 | prediction | -19.6 % (INVx1 fall) | -1.4 % (NAND2xp33 cell_rise) |
| ff | R | -55 (extrapolated) | 0.60 | 0.50 | prediction | -10.5 % (NAND2xp33 fall) | +2.6 % (NAND2xp33 cell_rise) |
| ff | R | -40 | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear)) | failed: needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card |
| ff | R | 0 | 0.60 | 0.50 | prediction | -10.6 % (NAND2xp33 fall) | +2.6 % (NAND2xp33 cell_rise) |
| ff | R | 25 | 0.70 | 0.60 | prediction | -10.0 % (NAND2xp33 fall) | +1.4 % (NAND2xp33 cell_rise) |
| ff | R | 85 | none (the top VDD fails) | 0.70 | prediction | -10.3 % (NAND2xp33 fall) | +0.6 % (NAND2xp33 cell_fall) |
| ff | R | 125 | none (the top VDD fails) | 0.70 | prediction | -10.7 % (NAND2xp33 fall) | +0.6 % (NAND2xp33 cell_fall) |
| ff | L | -55 (extrapolated) | 0.50 | 0.40 | prediction | -10.8 % (NAND2xp33 fall) | +3.0 % (NAND2xp33 cell_rise) |
| ff | L | -40 | 0.50 | 0.40 | prediction | -10.8 % (NAND2xp33 fall) | +3.0 % (NAND2xp33 cell_rise) |
| ff | L | 0 | none (the top VDD fails) | 0.70 | prediction | -10.3 % (NAND2xp33 fall) | -0.8 % (NAND2xp33 cell_rise) |
| ff | L | 25 | none (the top VDD fails) | 0.70 | prediction | -10.7 % (NAND2xp33 fall) | -0.8 % (NAND2xp33 cell_rise) |
| ff | L | 85 | none (the top VDD fails) | 0.70 | prediction | -11.8 % (NAND2xp33 fall) | -0.8 % (NAND2xp33 cell_rise) |
| ff | L | 125 | none (the top VDD fails) | 0.70 | prediction | -13.6 % (INVx1 rise) | -0.7 % (NAND2xp33 cell_rise) |
| ff | SL | -55 (extrapolated) | none (the top VDD fails) | 0.70 | prediction and playback | run failed: INVx1 fall (needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear)) | failed: needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card |
| ff | SL | -40 | none (the top VDD fails) | 0.70 | prediction | -16.2 % (INVx1 fall) | -1.6 % (NAND2xp33 cell_rise) |
| ff | SL | 0 | none (the top VDD fails) | 0.70 | prediction | -18.5 % (INVx1 fall) | -1.2 % (NAND2xp33 cell_rise) |
| ff | SL | 25 | none (the top VDD fails) | 0.70 | prediction | -20.1 % (INVx1 fall) | -1.1 % (NAND2xp33 cell_rise) |
| ff | SL | 85 | none (the top VDD fails) | 0.70 | prediction | -24.2 % (INVx1 fall) | -1.0 % (NAND2xp33 cell_rise) |
| ff | SL | 125 | none (the top VDD fails) | 0.70 | prediction | -27.6 % (INVx1 rise) | -0.8 % (NAND2xp33 cell_rise) |

Direct runs retried (first run failed, kept in out/failed/):

- tt INVx1_ASAP7_75t_L fall 0.70 V 0 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `a4d1a6c6648b`
- ss NAND2xp33_ASAP7_75t_R rise 0.15 V 125 C: first direct run failed (.measure failed: slew2); retried without operating point (uic); retry key `a535124e0636`
- ss INVx1_ASAP7_75t_L fall 0.30 V -55 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry failed too: .measure failed: slew1
- ss INVx1_ASAP7_75t_SL rise 0.30 V 85 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `2c100e3c70f7`

![sweep R](predict/sweep_R.png)

![sweep L](predict/sweep_L.png)

![sweep SL](predict/sweep_SL.png)
