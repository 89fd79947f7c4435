# Model-predicted delay against the direct-run Liberty

Regenerate: `make predict` (writes `out/reports/predict_vs_liberty.csv`, `out/reports/predict_sweep.csv` and this file). Direct runs and Liberty: the kit's card of each corner's process, `7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm` (BSIM-CMG OSDI), ngspice-45; prediction: the extended ACM model (ACMX, `out/devices/params_acmx.csv`, reports/devices.md).

## Method

t = integral from the start value to VDD/2 of (C_out(V) + C_load) dV / I(V):
- C_out(V): AC runs (`decks/cv_bias.sp`, 1 MHz, flat cell, inputs at the arc's final state), 21 biases.
- I(V), model (a): every transistor of the switching stage as an ACMX device (params_acmx.csv, fitted over 0..0.70 V, current scaled by nfin), internal stack nodes solved from KCL (bisection per node); model (b): nfin (c_H I_H + c_L I_L + c_3 I_3) from `stack_coeffs.csv` / `ieff.csv` (column `t_pred_ieff_ps`).
- Input-slew term (derived in `src/zapex/predict/delay.py`): with a ramp of t_r = slew/0.8 and a separable current I = g(v_in) I(VDD, V), the output reaches VDD/2 at t* with integral_0^t* g dt = t_step, delay = t* - t_r/2; for t* > t_r: t_step + t_r (1/2 - <g>), <g> ~ n phi_t / VDD in weak inversion.
- Miller term: C_m VDD / I(V0), C_m the AC trigger-to-output capacitance averaged over the input swing.
- Multi-stage cells (BUFx4, XOR2): stage delays add; a stage's input slew is the 10-90 % integral of the stage before it. Nothing is fitted to the Liberty.

## Spread against the Liberty, per flavour (model a)

| flavour | corner | points | median % | 5th % | 95th % | worst % | share |err| > 10 % | median % (b) | worst % (b) |
|---|---|---|---|---|---|---|---|---|---|
| R | ff_0p30v_125c | 1764 | 1.6 | 0.0 | 10.8 | 41.2 | 6 % | 12.3 | 78.3 |
| R | ff_0p77v_0c | 1764 | 1.2 | -39.9 | 14.8 | 201710.1 | 20 % | 26.5 | 240196.3 |
| R | ss_0p30v_m55c | 1764 | 1.7 | -0.7 | 11.0 | 17.4 | 7 % | 8.1 | 54.3 |
| R | ss_0p63v_100c | 1764 | 1.5 | -3.6 | 8.7 | -38.4 | 6 % | 17.9 | 61.3 |
| R | tt_0p30v_125c | 1764 | 1.4 | -0.2 | 10.6 | 54.8 | 6 % | 10.9 | 92.4 |
| R | tt_0p30v_25c | 1764 | 2.3 | 0.4 | 14.5 | 25.3 | 10 % | 10.8 | 68.4 |
| R | tt_0p30v_m40c | 1764 | 1.7 | -0.3 | 15.5 | 38.3 | 12 % | 9.5 | 58.9 |
| R | tt_0p30v_m55c | 1764 | 1.6 | -0.9 | 12.3 | 19.8 | 9 % | 8.5 | 54.9 |
| R | tt_0p70v_25c | 1764 | 1.7 | -3.1 | 12.4 | 40.0 | 10 % | 21.5 | 98.9 |
| L | ff_0p30v_125c | 784 | 0.8 | -8.0 | 11.6 | -39.5 | 11 % | 14.3 | 37.1 |
| L | ff_0p77v_0c | 784 | -0.3 | -127.3 | 14.8 | -46467.8 | 35 % | 23.5 | -38059.1 |
| L | ss_0p30v_m55c | 784 | 2.5 | -1.0 | 12.9 | 22.2 | 9 % | 9.5 | 30.1 |
| L | ss_0p63v_100c | 784 | 0.7 | -61.4 | 11.0 | -165.3 | 25 % | 16.7 | -145.5 |
| L | tt_0p30v_125c | 784 | 0.7 | -4.6 | 10.5 | -32.0 | 7 % | 12.4 | 31.8 |
| L | tt_0p30v_25c | 784 | 2.8 | -0.3 | 19.6 | 34.3 | 18 % | 12.9 | 46.8 |
| L | tt_0p30v_m40c | 784 | 2.8 | -0.5 | 11.1 | 20.5 | 7 % | 10.2 | 30.2 |
| L | tt_0p30v_m55c | 784 | 2.5 | -0.7 | 10.9 | 17.6 | 5 % | 9.4 | 26.8 |
| L | tt_0p70v_25c | 784 | 0.7 | -76.6 | 12.6 | -1449.9 | 27 % | 21.6 | -947.0 |
| SL | ff_0p30v_125c | 1274 | 0.1 | -53.3 | 4.2 | -205.9 | 17 % | 18.7 | -176.8 |
| SL | ff_0p77v_0c | 1274 | -4.4 | -216.1 | 4.4 | 144393.1 | 38 % | 22.7 | 114184.2 |
| SL | ss_0p30v_m55c | 1274 | 2.2 | -0.8 | 7.1 | 22.8 | 2 % | 18.5 | 58.4 |
| SL | ss_0p63v_100c | 1274 | -0.9 | -132.8 | 3.2 | 6739.2 | 27 % | 16.2 | 4869.6 |
| SL | tt_0p30v_125c | 1274 | 0.0 | -38.8 | 4.1 | -167.9 | 14 % | 16.5 | -141.1 |
| SL | tt_0p30v_25c | 1274 | 1.5 | -1.3 | 6.1 | 16.0 | 1 % | 21.6 | 57.6 |
| SL | tt_0p30v_m40c | 1274 | 2.2 | -0.7 | 7.0 | 22.5 | 2 % | 20.8 | 59.6 |
| SL | tt_0p30v_m55c | 1274 | 2.3 | -0.6 | 7.2 | 23.8 | 2 % | 20.3 | 59.6 |
| SL | tt_0p70v_25c | 1274 | -2.6 | -162.0 | 3.7 | -21755.0 | 32 % | 23.7 | -17610.9 |

![error histogram per flavour](predict/hist.png)

Per cell (model a):

| cell | corner | median % | 5th % | 95th % | worst % |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | 1.3 | -0.0 | 9.4 | 18.9 |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | 1.2 | -22.4 | 11.3 | -86.1 |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | 1.7 | -0.4 | 10.9 | 17.4 |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | 1.5 | -3.3 | 8.3 | -38.4 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | 1.1 | -0.2 | 9.2 | 18.4 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 2.3 | 0.3 | 14.7 | 25.3 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | 1.7 | -0.0 | 12.9 | 20.9 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | 1.6 | -0.6 | 11.6 | 19.8 |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | 1.7 | -3.2 | 10.6 | -35.4 |
| BUFx4_ASAP7_75t_R | ff_0p30v_125c | 8.1 | 2.3 | 31.8 | 41.2 |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | 8810.9 | -30724.9 | 142838.2 | 201710.1 |
| BUFx4_ASAP7_75t_R | ss_0p30v_m55c | 4.0 | -0.7 | 11.8 | 12.3 |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | 3.1 | -6.9 | 16.2 | 21.8 |
| BUFx4_ASAP7_75t_R | tt_0p30v_125c | 9.1 | 2.0 | 43.4 | 54.8 |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 5.2 | 1.7 | 14.0 | 16.6 |
| BUFx4_ASAP7_75t_R | tt_0p30v_m40c | 13.4 | 1.2 | 35.9 | 38.3 |
| BUFx4_ASAP7_75t_R | tt_0p30v_m55c | 6.4 | -0.9 | 18.7 | 19.5 |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 8.5 | 0.5 | 31.3 | 40.0 |
| INVx1_ASAP7_75t_R | ff_0p30v_125c | 2.0 | 1.1 | 2.8 | 3.1 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | -1.3 | -20.8 | 5.2 | -74.2 |
| INVx1_ASAP7_75t_R | ss_0p30v_m55c | 0.2 | -1.6 | 1.7 | 1.8 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 0.5 | -3.4 | 3.1 | -27.3 |
| INVx1_ASAP7_75t_R | tt_0p30v_125c | 1.7 | 1.0 | 2.6 | 2.8 |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 1.5 | 0.9 | 2.5 | 2.8 |
| INVx1_ASAP7_75t_R | tt_0p30v_m40c | 0.5 | -0.9 | 1.5 | 1.7 |
| INVx1_ASAP7_75t_R | tt_0p30v_m55c | 0.1 | -1.9 | 1.7 | 1.9 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | -0.4 | -4.4 | 4.5 | -27.9 |
| NAND2xp33_ASAP7_75t_L | ff_0p30v_125c | 0.8 | -1.6 | 3.0 | -13.7 |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | -2.7 | -79.7 | 3.8 | -46467.8 |
| NAND2xp33_ASAP7_75t_L | ss_0p30v_m55c | 2.2 | -1.1 | 3.7 | 6.6 |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | -0.2 | -32.4 | 2.3 | -162.2 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_125c | 0.9 | -0.7 | 2.7 | -7.7 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 2.3 | -0.3 | 4.4 | 8.2 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m40c | 2.4 | -0.6 | 4.3 | 8.6 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m55c | 2.2 | -0.7 | 4.0 | 7.8 |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | -0.9 | -41.3 | 2.9 | -1449.9 |
| NOR3xp33_ASAP7_75t_SL | ff_0p30v_125c | -1.1 | -60.4 | 4.4 | -205.9 |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | -2.5 | -231.0 | 6.3 | 2536.6 |
| NOR3xp33_ASAP7_75t_SL | ss_0p30v_m55c | 2.8 | -0.9 | 8.0 | 22.8 |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | -0.8 | -143.5 | 3.8 | -2070.7 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_125c | -1.0 | -43.8 | 4.2 | -167.9 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | 1.7 | -1.5 | 6.3 | 16.0 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m40c | 2.7 | -0.7 | 7.6 | 22.5 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m55c | 2.7 | -0.6 | 8.5 | 23.8 |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | -1.1 | -174.1 | 5.0 | -1671.6 |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | 0.2 | -50.7 | 4.1 | -190.6 |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | -4.7 | -211.1 | 4.1 | 144393.1 |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | 2.1 | -0.8 | 6.9 | 14.8 |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | -0.9 | -132.4 | 3.0 | 6739.2 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | 0.1 | -37.6 | 3.9 | -129.9 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 1.4 | -0.9 | 6.0 | 12.5 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | 2.1 | -0.5 | 6.8 | 14.4 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | 2.2 | -0.5 | 7.0 | 14.8 |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | -2.7 | -157.8 | 3.7 | -21755.0 |
| XOR2xp5_ASAP7_75t_L | ff_0p30v_125c | 0.7 | -9.6 | 12.4 | -39.5 |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | 0.3 | -144.7 | 16.9 | -703.5 |
| XOR2xp5_ASAP7_75t_L | ss_0p30v_m55c | 3.4 | -0.9 | 13.8 | 22.2 |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | 0.9 | -74.9 | 12.1 | -165.3 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_125c | 0.6 | -6.3 | 10.8 | -32.0 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 4.1 | -0.2 | 21.5 | 34.3 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m40c | 3.2 | -0.4 | 13.0 | 20.5 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m55c | 2.9 | -0.5 | 11.6 | 17.6 |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | 1.0 | -86.9 | 14.3 | -210.3 |

## Causes of bounds wider than 10 %

- **ff_0p30v_125c**: 408 of 3822 points beyond 10 %; 58 % of them predicted too fast; 66 % at loads <= 0.72 fF; 47 % in XOR2/BUFx4/AOI22; 0 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 64 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: NOR3xp33_SL cell_rise slew 320 ps load 0.36 fF: t_pred -26.5 ps vs t_lib 27.66 ps; OAI211xp5_SL cell_rise slew 320 ps load 0.36 fF: t_pred -7.2 ps vs t_lib 51.00 ps; NOR3xp33_SL cell_rise slew 320 ps load 0.72 fF: t_pred -5.0 ps vs t_lib 41.30 ps.
- **ff_0p77v_0c**: 1106 of 3822 points beyond 10 %; 78 % of them predicted too fast; 51 % at loads <= 0.72 fF; 52 % in XOR2/BUFx4/AOI22; 10 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 74 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: BUFx4_R cell_fall slew 5 ps load 2.88 fF: t_pred 25743.3 ps vs t_lib 12.76 ps; BUFx4_R cell_fall slew 10 ps load 2.88 fF: t_pred 25744.9 ps vs t_lib 14.21 ps; BUFx4_R cell_fall slew 5 ps load 5.76 fF: t_pred 26210.0 ps vs t_lib 15.03 ps.
- **ss_0p30v_m55c**: 211 of 3822 points beyond 10 %; 0 % of them predicted too fast; 87 % at loads <= 0.72 fF; 90 % in XOR2/BUFx4/AOI22; 0 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 31 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: NOR3xp33_SL cell_rise slew 5 ps load 0.36 fF: t_pred 49.0 ps vs t_lib 39.95 ps; NOR3xp33_SL cell_rise slew 10 ps load 0.36 fF: t_pred 50.8 ps vs t_lib 42.04 ps; NOR3xp33_SL cell_rise slew 20 ps load 0.36 fF: t_pred 54.2 ps vs t_lib 46.22 ps.
- **ss_0p63v_100c**: 636 of 3822 points beyond 10 %; 81 % of them predicted too fast; 59 % at loads <= 0.72 fF; 43 % in XOR2/BUFx4/AOI22; 5 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 81 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.36 fF: t_pred -40.4 ps vs t_lib 1.02 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.72 fF: t_pred -29.4 ps vs t_lib 7.58 ps; NOR3xp33_SL cell_rise slew 320 ps load 0.36 fF: t_pred -49.6 ps vs t_lib 22.31 ps.
- **tt_0p30v_125c**: 340 of 3822 points beyond 10 %; 56 % of them predicted too fast; 65 % at loads <= 0.72 fF; 46 % in XOR2/BUFx4/AOI22; 0 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 64 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: NOR3xp33_SL cell_rise slew 320 ps load 0.36 fF: t_pred -16.5 ps vs t_lib 30.06 ps; OAI211xp5_SL cell_rise slew 320 ps load 0.36 fF: t_pred 3.1 ps vs t_lib 53.58 ps; NOR3xp33_SL cell_rise slew 320 ps load 0.72 fF: t_pred 7.0 ps vs t_lib 46.28 ps.
- **tt_0p30v_25c**: 336 of 3822 points beyond 10 %; 0 % of them predicted too fast; 80 % at loads <= 0.72 fF; 97 % in XOR2/BUFx4/AOI22; 0 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 26 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: XOR2xp5_L cell_fall slew 10 ps load 0.36 fF: t_pred 67.7 ps vs t_lib 53.32 ps; XOR2xp5_L cell_fall slew 5 ps load 0.36 fF: t_pred 65.8 ps vs t_lib 51.90 ps; XOR2xp5_L cell_fall slew 20 ps load 0.36 fF: t_pred 71.6 ps vs t_lib 56.64 ps.
- **tt_0p30v_m40c**: 286 of 3822 points beyond 10 %; 0 % of them predicted too fast; 75 % at loads <= 0.72 fF; 92 % in XOR2/BUFx4/AOI22; 0 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 29 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: BUFx4_R cell_fall slew 5 ps load 2.88 fF: t_pred 1611.1 ps vs t_lib 1164.93 ps; BUFx4_R cell_fall slew 10 ps load 2.88 fF: t_pred 1613.8 ps vs t_lib 1167.99 ps; BUFx4_R cell_fall slew 20 ps load 2.88 fF: t_pred 1619.0 ps vs t_lib 1172.79 ps.
- **tt_0p30v_m55c**: 229 of 3822 points beyond 10 %; 0 % of them predicted too fast; 82 % at loads <= 0.72 fF; 89 % in XOR2/BUFx4/AOI22; 0 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 29 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: NOR3xp33_SL cell_rise slew 5 ps load 0.36 fF: t_pred 40.9 ps vs t_lib 32.99 ps; NOR3xp33_SL cell_rise slew 10 ps load 0.36 fF: t_pred 42.6 ps vs t_lib 35.06 ps; BUFx4_R cell_fall slew 20 ps load 2.88 fF: t_pred 2094.4 ps vs t_lib 1753.15 ps.
- **tt_0p70v_25c**: 797 of 3822 points beyond 10 %; 74 % of them predicted too fast; 57 % at loads <= 0.72 fF; 45 % in XOR2/BUFx4/AOI22; 8 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 76 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.72 fF: t_pred -36.8 ps vs t_lib 0.17 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.36 fF: t_pred -45.2 ps vs t_lib -4.71 ps; OAI211xp5_SL cell_fall slew 160 ps load 0.36 fF: t_pred -11.2 ps vs t_lib 2.98 ps.

![median error vs input slew](predict/err_vs_slew.png)

![median error vs load](predict/err_vs_load.png)

Measured on-current error at |VGS| = VDD, |VDS| = VDD/2 against the device LUT (the current that sets the integral), the 4PM (fitted on its 0.30 V domain) beside the ACMX the prediction uses:

| device | corner | I_4PM / I_LUT - 1 (%) | I_ACMX / I_LUT - 1 (%) |
|---|---|---|---|
| nmos_rvt | tt_0p70v_25c | +110.5 | +1.5 |
| pmos_rvt | tt_0p70v_25c | +39.4 | +3.2 |
| nmos_lvt | tt_0p70v_25c | +142.9 | +2.0 |
| pmos_lvt | tt_0p70v_25c | +55.6 | +3.9 |
| nmos_slvt | tt_0p70v_25c | +143.8 | +1.9 |
| pmos_slvt | tt_0p70v_25c | +66.2 | +3.7 |
| nmos_rvt | tt_0p30v_25c | -0.2 | -1.8 |
| pmos_rvt | tt_0p30v_25c | +1.0 | -2.7 |
| nmos_lvt | tt_0p30v_25c | +1.3 | -2.1 |
| pmos_lvt | tt_0p30v_25c | +1.7 | -1.6 |
| nmos_slvt | tt_0p30v_25c | +6.7 | -0.2 |
| pmos_slvt | tt_0p30v_25c | +4.4 | +1.9 |
| nmos_rvt | ss_0p63v_100c | +69.7 | +1.0 |
| pmos_rvt | ss_0p63v_100c | +27.1 | +2.2 |
| nmos_lvt | ss_0p63v_100c | +92.4 | +2.3 |
| pmos_lvt | ss_0p63v_100c | +32.7 | +2.5 |
| nmos_slvt | ss_0p63v_100c | +94.1 | +2.4 |
| pmos_slvt | ss_0p63v_100c | +36.8 | +2.0 |
| nmos_rvt | ff_0p77v_0c | +193.4 | +19.7 |
| pmos_rvt | ff_0p77v_0c | +81.8 | +24.6 |
| nmos_lvt | ff_0p77v_0c | +221.7 | +14.3 |
| pmos_lvt | ff_0p77v_0c | +99.1 | +20.1 |
| nmos_slvt | ff_0p77v_0c | +210.4 | +11.1 |
| pmos_slvt | ff_0p77v_0c | +112.3 | +15.9 |
| nmos_rvt | tt_0p30v_m55c | -0.8 | -2.9 |
| pmos_rvt | tt_0p30v_m55c | +1.9 | +1.0 |
| nmos_lvt | tt_0p30v_m55c | -0.6 | -2.9 |
| pmos_lvt | tt_0p30v_m55c | -0.8 | -3.3 |
| nmos_slvt | tt_0p30v_m55c | +5.6 | -2.1 |
| pmos_slvt | tt_0p30v_m55c | +1.6 | -2.3 |
| nmos_rvt | tt_0p30v_m40c | -0.9 | -2.7 |
| pmos_rvt | tt_0p30v_m40c | +1.7 | +0.0 |
| nmos_lvt | tt_0p30v_m40c | -0.1 | -2.8 |
| pmos_lvt | tt_0p30v_m40c | -0.8 | -3.4 |
| nmos_slvt | tt_0p30v_m40c | +5.8 | -1.9 |
| pmos_slvt | tt_0p30v_m40c | +2.3 | -1.5 |
| nmos_rvt | tt_0p30v_125c | +1.1 | -0.7 |
| pmos_rvt | tt_0p30v_125c | +2.3 | +0.2 |
| nmos_lvt | tt_0p30v_125c | +3.2 | -0.2 |
| pmos_lvt | tt_0p30v_125c | +3.5 | +2.6 |
| nmos_slvt | tt_0p30v_125c | +6.6 | +1.8 |
| pmos_slvt | tt_0p30v_125c | +4.4 | +3.5 |
| nmos_rvt | ss_0p30v_m55c | -0.5 | -3.0 |
| pmos_rvt | ss_0p30v_m55c | +2.1 | +0.6 |
| nmos_lvt | ss_0p30v_m55c | -0.7 | -2.0 |
| pmos_lvt | ss_0p30v_m55c | -1.1 | -3.4 |
| nmos_slvt | ss_0p30v_m55c | +4.8 | -2.6 |
| pmos_slvt | ss_0p30v_m55c | +1.5 | -2.2 |
| nmos_rvt | ff_0p30v_125c | +1.2 | -1.1 |
| pmos_rvt | ff_0p30v_125c | +2.5 | -0.1 |
| nmos_lvt | ff_0p30v_125c | +3.5 | +0.1 |
| pmos_lvt | ff_0p30v_125c | +3.6 | +2.5 |
| nmos_slvt | ff_0p30v_125c | +6.7 | +1.8 |
| pmos_slvt | ff_0p30v_125c | +4.3 | +3.6 |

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
| ss | R | -55 (extrapolated) | 0.20 | 0.15 | playback | +9.0 % (NAND2xp33 fall) | +12.1 % (NAND2xp33 cell_fall) |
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
| ss | SL | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| ss | SL | -40 | 0.15 | none (bottom of the list) | - | - | - |
| ss | SL | 0 | 0.15 | none (bottom of the list) | - | - | - |
| ss | SL | 25 | 0.15 | none (bottom of the list) | - | - | - |
| ss | SL | 85 | 0.35 | 0.30 | prediction | run failed: INVx1 rise (non-convergence: timestep too small) | +1.3 % (INVx1 cell_fall) |
| ss | SL | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ff | R | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| ff | R | -40 | 0.15 | none (bottom of the list) | - | - | - |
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
| ff | SL | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| ff | SL | -40 | 0.15 | none (bottom of the list) | - | - | - |
| ff | SL | 0 | 0.15 | none (bottom of the list) | - | - | - |
| ff | SL | 25 | 0.15 | none (bottom of the list) | - | - | - |
| ff | SL | 85 | none (the top VDD fails) | 0.70 | prediction | -13.6 % (INVx1 rise) | +0.8 % (INVx1 cell_rise) |
| ff | SL | 125 | none (the top VDD fails) | 0.70 | prediction | -18.0 % (INVx1 rise) | +0.8 % (INVx1 cell_rise) |

Direct runs retried (first run failed, kept in out/failed/):

- tt NAND2xp33_ASAP7_75t_R rise 0.15 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `c0e627a59ded`
- tt NAND2xp33_ASAP7_75t_R rise 0.30 V 0 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `6373ba847325`
- ss INVx1_ASAP7_75t_R fall 0.50 V -55 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `196163877a99`
- ss INVx1_ASAP7_75t_L rise 0.25 V 0 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `8468861974e1`
- ss NAND2xp33_ASAP7_75t_L rise 0.30 V 25 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `3603ef1eda7c`
- ss NAND2xp33_ASAP7_75t_SL rise 0.40 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `8295880530b6`
- ss NAND2xp33_ASAP7_75t_SL rise 0.15 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `5a82e1e1efe2`
- ss INVx1_ASAP7_75t_SL rise 0.40 V 25 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `46ac7af64e10`
- ss INVx1_ASAP7_75t_SL rise 0.30 V 85 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry failed too: non-convergence: timestep too small
- ss INVx1_ASAP7_75t_SL rise 0.70 V 125 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `7968ac39316d`
- ff INVx1_ASAP7_75t_R rise 0.50 V -55 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `8cf818216322`
- ff INVx1_ASAP7_75t_R rise 0.40 V -55 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `3782d307f7d9`
- ff NAND2xp33_ASAP7_75t_R rise 0.15 V 0 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `000772f52429`
- ff NAND2xp33_ASAP7_75t_R rise 0.15 V 25 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `3db2f20513e1`
- ff INVx1_ASAP7_75t_L fall 0.70 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `d281f9af155f`
- ff NAND2xp33_ASAP7_75t_L rise 0.40 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `cb14c3fa1e80`
- ff INVx1_ASAP7_75t_L fall 0.35 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `e4b413bc6541`
- ff INVx1_ASAP7_75t_L rise 0.35 V 85 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `380bb6f0992a`

![sweep R](predict/sweep_R.png)

![sweep L](predict/sweep_L.png)

![sweep SL](predict/sweep_SL.png)
