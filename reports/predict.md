# Model-predicted delay against the direct-run Liberty

Regenerate: `make predict` (writes `out/reports/predict_vs_liberty.csv`, `out/reports/predict_sweep.csv` and this file). Model `7nm_TT.pm` (BSIM-CMG OSDI), ngspice-45.

## Method

t = integral from the start value to VDD/2 of (C_out(V) + C_load) dV / I(V):
- C_out(V): AC runs (`decks/cv_bias.sp`, 1 MHz, flat cell, inputs at the arc's final state), 21 biases.
- I(V), model (a): every transistor of the switching stage as a 4PM device (params.csv, IS scaled by nfin), internal stack nodes solved from KCL (bisection per node); model (b): nfin (c_H I_H + c_L I_L + c_3 I_3) from `stack_coeffs.csv` / `ieff.csv` (column `t_pred_ieff_ps`).
- Input-slew term (derived in `src/zapex/predict/delay.py`): with a ramp of t_r = slew/0.8 and a separable current I = g(v_in) I(VDD, V), the output reaches VDD/2 at t* with integral_0^t* g dt = t_step, delay = t* - t_r/2; for t* > t_r: t_step + t_r (1/2 - <g>), <g> ~ n phi_t / VDD in weak inversion.
- Miller term: C_m VDD / I(V0), C_m the AC trigger-to-output capacitance averaged over the input swing.
- Multi-stage cells (BUFx4, XOR2): stage delays add; a stage's input slew is the 10-90 % integral of the stage before it. Nothing is fitted to the Liberty.

## Spread against the Liberty, per flavour (model a)

| flavour | corner | points | median % | 5th % | 95th % | worst % | share |err| > 10 % | median % (b) | worst % (b) |
|---|---|---|---|---|---|---|---|---|---|
| R | tt_0p30v_25c | 1764 | 1.2 | -0.3 | 13.6 | 24.1 | 9 % | 10.8 | 68.4 |
| R | tt_0p70v_25c | 1764 | -16.8 | -46.4 | 1.6 | -54.8 | 72 % | 26.4 | 109.9 |
| L | tt_0p30v_25c | 784 | 2.2 | 0.4 | 19.1 | 33.9 | 17 % | 12.9 | 46.9 |
| L | tt_0p70v_25c | 784 | -24.7 | -85.7 | -7.0 | -1445.0 | 90 % | 31.2 | 771.1 |
| SL | tt_0p30v_25c | 1274 | 0.6 | -2.5 | 5.9 | 16.9 | 1 % | 21.7 | 57.8 |
| SL | tt_0p70v_25c | 1274 | -32.3 | -161.6 | -12.4 | -21491.4 | 98 % | 37.2 | -6076.5 |

![error histogram per flavour](predict/hist.png)

Per cell (model a):

| cell | corner | median % | 5th % | 95th % | worst % |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 1.2 | -0.2 | 13.8 | 24.1 |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | -16.7 | -46.4 | 1.3 | -48.8 |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 3.1 | -0.8 | 12.0 | 14.2 |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | -17.3 | -43.9 | 7.4 | -49.6 |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 0.2 | -1.5 | 0.9 | -1.6 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | -17.3 | -52.6 | 1.5 | -54.8 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 1.6 | 1.0 | 3.9 | 10.2 |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | -26.1 | -48.3 | -6.2 | -1445.0 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | -0.5 | -3.5 | 5.7 | 16.9 |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | -28.4 | -177.7 | -16.6 | -1670.8 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 0.8 | -0.9 | 5.9 | 13.9 |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | -33.2 | -157.4 | -12.1 | -21491.4 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 3.7 | 0.2 | 21.0 | 33.9 |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | -24.4 | -101.8 | -8.3 | -210.6 |

## Causes of bounds wider than 10 %

- **tt_0p30v_25c**: 308 of 3822 points beyond 10 %; 0 % of them predicted too fast; 85 % at loads <= 0.72 fF; 96 % in XOR2/BUFx4/AOI22. Worst: XOR2xp5_L cell_fall slew 10 ps load 0.36 fF: t_pred 67.5 ps vs t_lib 53.32 ps; XOR2xp5_L cell_fall slew 5 ps load 0.36 fF: t_pred 65.6 ps vs t_lib 51.90 ps; XOR2xp5_L cell_fall slew 20 ps load 0.36 fF: t_pred 71.4 ps vs t_lib 56.64 ps.
- **tt_0p70v_25c**: 3214 of 3822 points beyond 10 %; 99 % of them predicted too fast; 23 % at loads <= 0.72 fF; 54 % in XOR2/BUFx4/AOI22. Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.72 fF: t_pred -36.4 ps vs t_lib 0.17 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.36 fF: t_pred -44.5 ps vs t_lib -4.71 ps; OAI211xp5_SL cell_fall slew 160 ps load 0.36 fF: t_pred -11.4 ps vs t_lib 2.98 ps.

Reading: at 0.30 V (inside the 4PM domain) the points beyond 10 % are predicted too slow and sit at the two smallest loads, mostly in the multi-stage cells (XOR2, BUFx4: the internal stage's delay and its 10-90 % slew handed to the next stage are both integral estimates) and AOI22 (stack-internal node charge): where the cell's own C_out dominates the integral. At 0.70 V the offset is the 4PM on-current error below (outside the fit domain), growing with input slew (err_vs_slew, right): the slew term uses g(v_in) from the same too-strong 4PM, so the output is predicted to start early; the largest relative errors are points where the Liberty delay itself is close to 0 ps (slow input ramp, small load), so their relative error is not a meaningful figure; their absolute error is what is listed.

![median error vs input slew](predict/err_vs_slew.png)

![median error vs load](predict/err_vs_load.png)

Measured 4PM on-current error at |VGS| = VDD, |VDS| = VDD/2 against the device LUT (the current that sets the integral):

| device | corner | I_4PM / I_LUT - 1 (%) |
|---|---|---|
| nmos_rvt | tt_0p70v_25c | +132.9 |
| pmos_rvt | tt_0p70v_25c | +38.2 |
| nmos_lvt | tt_0p70v_25c | +135.2 |
| pmos_lvt | tt_0p70v_25c | +53.6 |
| nmos_slvt | tt_0p70v_25c | +141.3 |
| pmos_slvt | tt_0p70v_25c | +63.5 |
| nmos_rvt | tt_0p30v_25c | +1.1 |
| pmos_rvt | tt_0p30v_25c | +1.7 |
| nmos_lvt | tt_0p30v_25c | -0.2 |
| pmos_lvt | tt_0p30v_25c | +1.6 |
| nmos_slvt | tt_0p30v_25c | +6.6 |
| pmos_slvt | tt_0p30v_25c | +4.4 |

The 4PM parameters are fitted (make devices) over |VGS|, |VDS| <= 0.30..0.40 V (`vgs_max_v` in params.csv); at 0.70 V the devices run far outside that domain, and the 4PM current is too high by the figures above (mobility degradation / series resistance are not in the 4PM), so every 0.70 V prediction is too fast.

## Down to where it breaks: INVx1 and NAND2xp33, slew 20 ps, load 1 fF, against direct transients

Predictable window: the longest run of consecutive VDDs of the list at which all four arcs (both cells, both edges) are within 10 % of the direct transient. `none below` = the window reaches the lowest VDD of the list.

| flavour | temp C | predictable from (V) | up to (V) | worst error above the window | worst error below |
|---|---|---|---|---|---|
| R | -55 (extrapolated) | 0.15 | 0.30 | -23.6 % (NAND2xp33 fall, 0.70 V) | none |
| R | -40 | 0.15 | 0.35 | -23.3 % (NAND2xp33 fall, 0.70 V) | none |
| R | 0 | 0.15 | 0.40 | -22.2 % (NAND2xp33 fall, 0.70 V) | none |
| R | 25 | 0.15 | 0.40 | -26.3 % (NAND2xp33 fall, 0.70 V) | none |
| R | 85 | 0.15 | 0.50 | -18.3 % (NAND2xp33 fall, 0.70 V) | none |
| R | 125 | 0.15 | 0.50 | -17.7 % (NAND2xp33 fall, 0.70 V) | none |
| L | -55 (extrapolated) | 0.15 | 0.40 | -26.7 % (NAND2xp33 fall, 0.70 V) | none |
| L | -40 | 0.15 | 0.35 | -28.7 % (NAND2xp33 fall, 0.70 V) | none |
| L | 0 | 0.15 | 0.40 | -24.9 % (NAND2xp33 fall, 0.70 V) | none |
| L | 25 | 0.15 | 0.40 | -24.2 % (NAND2xp33 fall, 0.70 V) | none |
| L | 85 | 0.15 | 0.40 | -23.1 % (NAND2xp33 fall, 0.70 V) | none |
| L | 125 | 0.15 | 0.40 | -22.3 % (NAND2xp33 fall, 0.70 V) | none |
| SL | -55 (extrapolated) | 0.15 | 0.40 | -28.6 % (NAND2xp33 fall, 0.70 V) | none |
| SL | -40 | 0.15 | 0.40 | -28.0 % (NAND2xp33 fall, 0.70 V) | none |
| SL | 0 | 0.15 | 0.40 | -27.3 % (NAND2xp33 fall, 0.70 V) | none |
| SL | 25 | 0.15 | 0.40 | -26.8 % (NAND2xp33 fall, 0.70 V) | none |
| SL | 85 | 0.15 | 0.40 | -26.0 % (NAND2xp33 fall, 0.70 V) | none |
| SL | 125 | 0.15 | 0.40 | -26.1 % (NAND2xp33 fall, 0.70 V) | none |

Direct runs retried (first run failed, kept in out/failed/):

- NAND2xp33_ASAP7_75t_R rise 0.15 V -40 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `5d1f237775aa`
- NAND2xp33_ASAP7_75t_R rise 0.30 V 0 C: first direct run failed (non-convergence: timestep too small); retried without operating point (uic); retry key `d9b9d4a9bfd9`

![sweep R](predict/sweep_R.png)

![sweep L](predict/sweep_L.png)

![sweep SL](predict/sweep_SL.png)
