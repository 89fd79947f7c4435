# Model-predicted delay against the direct-run Liberty

Regenerate: `make predict` (writes `out/reports/predict_vs_liberty.csv`, `out/reports/predict_sweep.csv` and this file). Direct runs and Liberty: `7nm_TT.pm` (BSIM-CMG OSDI), ngspice-45; prediction: the extended ACM model (ACMX, `out/devices/params_acmx.csv`, reports/devices.md).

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
| R | tt_0p30v_25c | 1764 | 2.3 | 0.4 | 14.5 | 25.3 | 10 % | 10.8 | 68.4 |
| R | tt_0p70v_25c | 1764 | 1.7 | -3.1 | 12.4 | 40.0 | 10 % | 21.5 | 98.9 |
| L | tt_0p30v_25c | 784 | 2.8 | -0.3 | 19.6 | 34.3 | 18 % | 12.9 | 46.8 |
| L | tt_0p70v_25c | 784 | 0.7 | -76.6 | 12.6 | -1449.9 | 27 % | 21.6 | -947.0 |
| SL | tt_0p30v_25c | 1274 | 1.5 | -1.3 | 6.1 | 16.0 | 1 % | 21.6 | 57.6 |
| SL | tt_0p70v_25c | 1274 | -2.6 | -162.0 | 3.7 | -21755.0 | 32 % | 23.7 | -17610.9 |

![error histogram per flavour](predict/hist.png)

Per cell (model a):

| cell | corner | median % | 5th % | 95th % | worst % |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 2.3 | 0.3 | 14.7 | 25.3 |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | 1.7 | -3.2 | 10.6 | -35.4 |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 5.2 | 1.7 | 14.0 | 16.6 |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 8.5 | 0.5 | 31.3 | 40.0 |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 1.5 | 0.9 | 2.5 | 2.8 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | -0.4 | -4.4 | 4.5 | -27.9 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 2.3 | -0.3 | 4.4 | 8.2 |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | -0.9 | -41.3 | 2.9 | -1449.9 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | 1.7 | -1.5 | 6.3 | 16.0 |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | -1.1 | -174.1 | 5.0 | -1671.6 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 1.4 | -0.9 | 6.0 | 12.5 |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | -2.7 | -157.8 | 3.7 | -21755.0 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 4.1 | -0.2 | 21.5 | 34.3 |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | 1.0 | -86.9 | 14.3 | -210.3 |

## Causes of bounds wider than 10 %

- **tt_0p30v_25c**: 336 of 3822 points beyond 10 %; 0 % of them predicted too fast; 80 % at loads <= 0.72 fF; 97 % in XOR2/BUFx4/AOI22; 0 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 26 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: XOR2xp5_L cell_fall slew 10 ps load 0.36 fF: t_pred 67.7 ps vs t_lib 53.32 ps; XOR2xp5_L cell_fall slew 5 ps load 0.36 fF: t_pred 65.8 ps vs t_lib 51.90 ps; XOR2xp5_L cell_fall slew 20 ps load 0.36 fF: t_pred 71.6 ps vs t_lib 56.64 ps.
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

## Down to where it breaks: INVx1 and NAND2xp33, slew 20 ps, load 1 fF, against direct transients

Predictable window, read from the top VDD of the list down: every VDD from the top down to `predictable down to` has all four arcs (both cells, both edges) within 10 % of the direct transient, and (when `make playback` has run) the same cells on the ACMX card within 10 % of BSIM-CMG at every point of their playback sub-grid. `first failure` is the VDD just below, with what left the bound there.

| flavour | temp C | predictable down to (V) | first failure (V) | what | worst prediction error there | worst playback error there |
|---|---|---|---|---|---|---|
| R | -55 (extrapolated) | 0.20 | 0.15 | playback | +6.4 % (INVx1 fall) | failed: BSIM-CMG run failed: .measure failed: delay1, slew1: no output edge within the probe window even at 1000x its first guess; the deck's operating point at t = 0 was not found (gmin and source stepping failed), so the output started from an unsettled state (/work/wt/i10/out/failed/64687443ca317d82/deck.sp) |
| R | -40 | 0.20 | 0.15 | playback | +5.1 % (INVx1 fall) | failed: BSIM-CMG run failed: .measure failed: delay1, slew1: no output edge within the probe window even at 1000x its first guess; the deck's operating point at t = 0 was not found (gmin and source stepping failed), so the output started from an unsettled state (/work/wt/i10/out/failed/1eb6aeea13d2a386/deck.sp) |
| R | 0 | 0.15 | none (bottom of the list) | - | - | - |
| R | 25 | 0.15 | none (bottom of the list) | - | - | - |
| R | 85 | 0.15 | none (bottom of the list) | - | - | - |
| R | 125 | 0.15 | none (bottom of the list) | - | - | - |
| L | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| L | -40 | 0.15 | none (bottom of the list) | - | - | - |
| L | 0 | 0.15 | none (bottom of the list) | - | - | - |
| L | 25 | 0.15 | none (bottom of the list) | - | - | - |
| L | 85 | 0.15 | none (bottom of the list) | - | - | - |
| L | 125 | 0.15 | none (bottom of the list) | - | - | - |
| SL | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| SL | -40 | 0.15 | none (bottom of the list) | - | - | - |
| SL | 0 | 0.15 | none (bottom of the list) | - | - | - |
| SL | 25 | 0.15 | none (bottom of the list) | - | - | - |
| SL | 85 | 0.15 | none (bottom of the list) | - | - | - |
| SL | 125 | none (the top VDD fails) | 0.70 | prediction | -12.3 % (INVx1 rise) | -0.8 % (NAND2xp33 cell_rise) |

Direct runs retried (first run failed, kept in out/failed/):

- NAND2xp33_ASAP7_75t_R rise 0.15 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `d2ea3b54a425`
- NAND2xp33_ASAP7_75t_R rise 0.30 V 0 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `a17fcc0c5bcd`

![sweep R](predict/sweep_R.png)

![sweep L](predict/sweep_L.png)

![sweep SL](predict/sweep_SL.png)
