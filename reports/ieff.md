# Effective currents and stack coefficients (ASAP7, refitted)

Regenerate: `python -m zapex.devices.ieff --corners corners/default.corners -j 8 --report` (also run at the end of `make devices`). Corners: process tt, flavours R L SL, T = -55, -40, 0, 25, 85, 125 C, VDD = 0.70, 0.60, 0.50, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15 V. Temperatures below -40 C (-55) are **extrapolated** (column `extrapolated` in every CSV) and are included in the fits.

## Definitions

* I_H = ID(VGS=VDD, VDS=VDD/2), I_L = ID(VGS=VDD/2, VDS=VDD), I_3 = ID(VGS=VDD, VDS=0.05 VDD), per fin (nfin=1, L=20 nm), magnitudes; from **direct ngspice operating points** (`decks/op_ieff.sp`: one independent device copy per bias point, one `.op` per device and temperature), not from the LUTs. The test checks them against an independent `.dc` sweep (`decks/dc_sweep.sp`) to 0.5%.
* Transients (`decks/tran_stack.sp`) of INVx1, NAND2xp33, NOR2xp33, NAND3xp33, NOR3xp33 from the kit CDL (no parasitics), per flavour, every VDD and temperature: load 1 fF, linear input ramp with a fixed 10-90% slew of 5 ps at every VDD (a near-step at low VDD; comparable to the INVx1 delay at 0.7 V). Worst-case input: the switching input is the stack transistor next to the rail, farthest from the output (NAND2/NOR2: A, NAND3/NOR3: C), so the internal stack nodes start precharged; side inputs at their non-controlling level. Input rises first (output falls), then falls (output rises).
* t_pd: input 50% to output 50%. C_out = Q / (0.8 VDD), Q = charge through the rail source (VSS for a falling output, VDD for a rising one) integrated while the output swings between 90% and 10% of VDD, in the same transient (`meas ... integ`). Measured effective current **I_meas = C_out (VDD/2) / t_pd**.
* Stacks: pull-down NMOS from falling outputs (INVx1 = 1, NAND2 = 2, NAND3 = 3), pull-up PMOS from rising outputs (INVx1 = 1, NOR2 = 2, NOR3 = 3). Model: I_stack = nfin (c_H I_H + c_L I_L + c_3 I_3), nfin = fins of one stack transistor. Other edges (parallel networks) are in `stack_tran.csv` but not fitted.
* Fit: least squares of the relative error, coefficients bounded >= 0 (`scipy.optimize.lsq_linear`, BVLS); I_H and I_3 are nearly collinear, so a bound is needed to keep the set physical. Residual = model/measured - 1.
* Time step: max step = (a-priori delay estimate)/50, stop time and edge times scaled with the same estimate (delay grows ~exponentially at low VDD); reltol 1e-4, gear. A `.nodeset` of the output at VDD keeps the -55 C / 0.15 V operating point off a false root (without it ngspice found v(Y) = -2077 V for NOR2xp33_L).

## One coefficient set per stack (all VDD, temperatures, flavours)

| stack | polarity | c_H | c_L | c_3 | rms % | max % | n | published c_H/c_L/c_3 |
|---|---|---|---|---|---|---|---|---|
| 1 | nmos | 0.454 | 0.369 | 1.36 | 7.81 | 21.2 | 162 | 0.45/0.48/0.07 |
| 1 | pmos | 0.601 | 0.423 | 1.02 | 6.01 | 13.9 | 162 | 0.45/0.48/0.07 |
| 2 | nmos | 0.458 | 0.358 | 0.00629 | 1.29 | 4.28 | 162 | 0.18/0.38/0.44 |
| 2 | pmos | 0.433 | 0.34 | 0.11 | 1.96 | 5.42 | 162 | 0.18/0.38/0.44 |
| 3 | nmos | 0.284 | 0.376 | 0 | 2.77 | 12.8 | 162 | 0.08/0.36/0.56 |
| 3 | pmos | 0.274 | 0.269 | 0.0489 | 2.33 | 8.51 | 162 | 0.08/0.36/0.56 |

Published values (von Arnim, IEDM 2007, via the lecture seed) are for another process and are shown for comparison only.

### Residual of that one set, per VDD (rms % / max % / mean %)

| VDD (V) | nmos 1 | pmos 1 | nmos 2 | pmos 2 | nmos 3 | pmos 3 |
|---|---|---|---|---|---|---|
| 0.70 | 6.4 / 10.7 / +5.8 | 7.5 / 11.0 / +7.0 | 1.3 / 2.9 / -0.8 | 1.3 / 3.1 / -0.0 | 3.9 / 8.4 / -1.7 | 2.7 / 4.5 / -1.2 |
| 0.60 | 6.5 / 11.6 / +5.7 | 6.1 / 9.9 / +5.3 | 1.1 / 2.3 / +0.3 | 1.6 / 3.7 / +1.2 | 3.2 / 5.2 / -1.1 | 2.0 / 4.9 / +0.7 |
| 0.50 | 5.7 / 9.7 / +4.5 | 4.3 / 8.3 / +2.5 | 1.2 / 2.5 / +0.9 | 2.1 / 4.4 / +1.7 | 2.2 / 4.6 / -0.3 | 2.5 / 5.1 / +1.9 |
| 0.40 | 4.3 / 8.3 / +1.7 | 3.6 / 7.5 / -0.8 | 1.2 / 2.1 / +1.0 | 1.8 / 3.3 / +1.2 | 2.1 / 3.9 / +1.0 | 2.2 / 4.2 / +1.9 |
| 0.35 | 5.1 / 12.1 / +0.3 | 4.7 / 8.9 / -1.9 | 1.2 / 2.2 / +1.0 | 1.6 / 3.2 / +0.8 | 2.1 / 3.7 / +1.5 | 1.7 / 3.2 / +1.3 |
| 0.30 | 6.9 / 15.4 / -0.9 | 5.9 / 9.4 / -2.2 | 0.8 / 1.7 / +0.7 | 1.5 / 3.0 / +0.1 | 1.9 / 3.4 / +1.7 | 1.2 / 2.6 / +0.5 |
| 0.25 | 7.7 / 12.4 / -3.0 | 6.3 / 10.7 / -2.6 | 0.5 / 1.0 / -0.0 | 1.5 / 2.7 / -0.6 | 1.3 / 2.4 / +1.2 | 1.2 / 2.4 / -0.4 |
| 0.20 | 9.3 / 16.1 / -6.8 | 6.4 / 11.4 / -3.8 | 1.0 / 1.8 / -0.9 | 2.0 / 3.4 / -1.6 | 0.7 / 1.5 / +0.1 | 2.0 / 3.4 / -1.6 |
| 0.15 | 13.9 / 21.2 / -12.9 | 7.9 / 13.9 / -6.7 | 2.4 / 4.3 / -2.3 | 3.4 / 5.4 / -3.2 | 4.9 / 12.8 / -2.9 | 4.1 / 8.5 / -3.6 |

Verdict (one set holds if its rms residual is <= 5% at every VDD):

* nmos stack 1: worst per-VDD rms 13.9%, mean error +5.8% at 0.70 V -> -12.9% at 0.15 V: **VDD-dependent**: use the per-VDD coefficients below.
* pmos stack 1: worst per-VDD rms 7.9%, mean error +7.0% at 0.70 V -> -6.7% at 0.15 V: **VDD-dependent**: use the per-VDD coefficients below.
* nmos stack 2: worst per-VDD rms 2.4%, mean error -0.8% at 0.70 V -> -2.3% at 0.15 V: **one set holds** from the highest to the lowest VDD.
* pmos stack 2: worst per-VDD rms 3.4%, mean error -0.0% at 0.70 V -> -3.2% at 0.15 V: **one set holds** from the highest to the lowest VDD.
* nmos stack 3: worst per-VDD rms 4.9%, mean error -1.7% at 0.70 V -> -2.9% at 0.15 V: **one set holds** from the highest to the lowest VDD.
* pmos stack 3: worst per-VDD rms 4.1%, mean error -1.2% at 0.70 V -> -3.6% at 0.15 V: **one set holds** from the highest to the lowest VDD.

## Coefficients fitted per VDD (all temperatures and flavours pooled)

| stack | pol | VDD | c_H | c_L | c_3 | rms % | max % |
|---|---|---|---|---|---|---|---|
| 1 | nmos | 0.70 | 0.655 | 0.347 | 0 | 1.4 | 2.71 |
| 1 | nmos | 0.60 | 0.67 | 0.285 | 0 | 2.03 | 3.87 |
| 1 | nmos | 0.50 | 0.492 | 0.41 | 0.985 | 2.95 | 6.36 |
| 1 | nmos | 0.40 | 0.486 | 0.463 | 1.14 | 3.53 | 7.37 |
| 1 | nmos | 0.35 | 0.552 | 0.42 | 0.953 | 3.59 | 7.35 |
| 1 | nmos | 0.30 | 0.634 | 0.341 | 0.746 | 3.41 | 6.67 |
| 1 | nmos | 0.25 | 0.715 | 0.337 | 0.582 | 2.56 | 4.87 |
| 1 | nmos | 0.20 | 0.819 | 0.303 | 0.35 | 1.54 | 3.07 |
| 1 | nmos | 0.15 | 0.837 | 0.575 | 0.316 | 0.827 | 1.75 |
| 1 | pmos | 0.70 | 0.713 | 0.399 | 0 | 2.02 | 3.95 |
| 1 | pmos | 0.60 | 0.469 | 0.56 | 1.46 | 2.73 | 5.81 |
| 1 | pmos | 0.50 | 0.526 | 0.568 | 1.25 | 3.3 | 6.79 |
| 1 | pmos | 0.40 | 0.644 | 0.49 | 0.82 | 3.22 | 6.44 |
| 1 | pmos | 0.35 | 0.704 | 0.442 | 0.64 | 2.92 | 5.8 |
| 1 | pmos | 0.30 | 0.759 | 0.393 | 0.501 | 2.33 | 4.74 |
| 1 | pmos | 0.25 | 0.804 | 0.368 | 0.408 | 1.57 | 2.91 |
| 1 | pmos | 0.20 | 0.848 | 0.354 | 0.309 | 0.797 | 1.46 |
| 1 | pmos | 0.15 | 0.859 | 0.461 | 0.276 | 0.439 | 0.991 |
| 2 | nmos | 0.70 | 0.273 | 0.413 | 1.03 | 0.211 | 0.443 |
| 2 | nmos | 0.60 | 0.464 | 0.301 | 0 | 0.312 | 0.705 |
| 2 | nmos | 0.50 | 0.458 | 0.319 | 0 | 0.647 | 1.34 |
| 2 | nmos | 0.40 | 0.456 | 0.34 | 0 | 0.558 | 1.01 |
| 2 | nmos | 0.35 | 0.455 | 0.353 | 0 | 0.621 | 0.985 |
| 2 | nmos | 0.30 | 0.457 | 0.346 | 0 | 0.49 | 1.02 |
| 2 | nmos | 0.25 | 0.46 | 0.347 | 0.00193 | 0.455 | 0.966 |
| 2 | nmos | 0.20 | 0.455 | 0.409 | 0.0233 | 0.43 | 0.761 |
| 2 | nmos | 0.15 | 0.389 | 0.635 | 0.235 | 0.448 | 1.22 |
| 2 | pmos | 0.70 | 0.462 | 0.274 | 0 | 0.741 | 1.42 |
| 2 | pmos | 0.60 | 0.451 | 0.288 | 0 | 0.751 | 1.87 |
| 2 | pmos | 0.50 | 0.447 | 0.299 | 0 | 1.01 | 2.02 |
| 2 | pmos | 0.40 | 0.448 | 0.293 | 0.0203 | 1.1 | 2.29 |
| 2 | pmos | 0.35 | 0.447 | 0.304 | 0.04 | 1.1 | 2.34 |
| 2 | pmos | 0.30 | 0.451 | 0.307 | 0.0424 | 0.954 | 1.83 |
| 2 | pmos | 0.25 | 0.462 | 0.294 | 0.0248 | 0.671 | 1.24 |
| 2 | pmos | 0.20 | 0.475 | 0.29 | 0 | 0.433 | 0.86 |
| 2 | pmos | 0.15 | 0.469 | 0.371 | 0.0228 | 0.418 | 1.22 |
| 3 | nmos | 0.70 | 0.0737 | 0.373 | 1.24 | 0.485 | 1.23 |
| 3 | nmos | 0.60 | 0.3 | 0.272 | 0 | 1.17 | 2.42 |
| 3 | nmos | 0.50 | 0.289 | 0.31 | 0 | 1.6 | 2.44 |
| 3 | nmos | 0.40 | 0.281 | 0.36 | 0 | 1.83 | 3.5 |
| 3 | nmos | 0.35 | 0.28 | 0.367 | 0 | 1.49 | 2.9 |
| 3 | nmos | 0.30 | 0.279 | 0.364 | 0 | 0.959 | 1.72 |
| 3 | nmos | 0.25 | 0.281 | 0.359 | 0 | 0.569 | 1.33 |
| 3 | nmos | 0.20 | 0.271 | 0.452 | 0.0346 | 0.6 | 1.27 |
| 3 | nmos | 0.15 | 0.0702 | 1.16 | 0.632 | 1.49 | 3.23 |
| 3 | pmos | 0.70 | 0.278 | 0.215 | 0.108 | 1.71 | 3.31 |
| 3 | pmos | 0.60 | 0.286 | 0.218 | 0 | 1.35 | 2.71 |
| 3 | pmos | 0.50 | 0.281 | 0.228 | 0 | 1.19 | 2.72 |
| 3 | pmos | 0.40 | 0.282 | 0.221 | 0 | 0.82 | 1.78 |
| 3 | pmos | 0.35 | 0.279 | 0.229 | 0.0205 | 0.898 | 1.96 |
| 3 | pmos | 0.30 | 0.282 | 0.236 | 0.0206 | 0.837 | 1.84 |
| 3 | pmos | 0.25 | 0.288 | 0.242 | 0.00862 | 0.69 | 1.37 |
| 3 | pmos | 0.20 | 0.294 | 0.27 | 0 | 0.406 | 0.829 |
| 3 | pmos | 0.15 | 0.282 | 0.367 | 0.0337 | 0.219 | 0.594 |

## Held-out flavour (fit on two flavours, predict the third)

| stack | pol | held out | fit scope | rms % | max % | n |
|---|---|---|---|---|---|---|
| 1 | nmos | R | global | 9.66 | 22.4 | 54 |
| 1 | nmos | R | per_vdd | 4.7 | 9.72 | 54 |
| 1 | nmos | L | global | 7.67 | 20.3 | 54 |
| 1 | nmos | L | per_vdd | 2.68 | 6.03 | 54 |
| 1 | nmos | SL | global | 8.49 | 19.1 | 54 |
| 1 | nmos | SL | per_vdd | 6.6 | 13.2 | 54 |
| 1 | pmos | R | global | 6.28 | 12.5 | 54 |
| 1 | pmos | R | per_vdd | 3.62 | 7.77 | 54 |
| 1 | pmos | L | global | 6.02 | 12.9 | 54 |
| 1 | pmos | L | per_vdd | 2.09 | 4.52 | 54 |
| 1 | pmos | SL | global | 6.78 | 13.1 | 54 |
| 1 | pmos | SL | per_vdd | 5.55 | 8.48 | 54 |
| 2 | nmos | R | global | 1.67 | 4.37 | 54 |
| 2 | nmos | R | per_vdd | 1.09 | 3.11 | 54 |
| 2 | nmos | L | global | 1.11 | 3.81 | 54 |
| 2 | nmos | L | per_vdd | 0.588 | 1.19 | 54 |
| 2 | nmos | SL | global | 1.9 | 4.42 | 54 |
| 2 | nmos | SL | per_vdd | 1.28 | 3.93 | 54 |
| 2 | pmos | R | global | 2.33 | 5.43 | 54 |
| 2 | pmos | R | per_vdd | 1.88 | 6.05 | 54 |
| 2 | pmos | L | global | 1.86 | 5.29 | 54 |
| 2 | pmos | L | per_vdd | 0.797 | 2.21 | 54 |
| 2 | pmos | SL | global | 2.87 | 6.97 | 54 |
| 2 | pmos | SL | per_vdd | 1.85 | 4.45 | 54 |
| 3 | nmos | R | global | 3.33 | 12.2 | 54 |
| 3 | nmos | R | per_vdd | 3.42 | 10.4 | 54 |
| 3 | nmos | L | global | 2.42 | 9.08 | 54 |
| 3 | nmos | L | per_vdd | 1.42 | 3.39 | 54 |
| 3 | nmos | SL | global | 4.47 | 10.3 | 54 |
| 3 | nmos | SL | per_vdd | 2.22 | 6.25 | 54 |
| 3 | pmos | R | global | 2.41 | 5.51 | 54 |
| 3 | pmos | R | per_vdd | 2.43 | 7.71 | 54 |
| 3 | pmos | L | global | 2.22 | 6.47 | 54 |
| 3 | pmos | L | per_vdd | 1.04 | 2.98 | 54 |
| 3 | pmos | SL | global | 3.31 | 7.98 | 54 |
| 3 | pmos | SL | per_vdd | 1.85 | 4.4 | 54 |

## Mean residual of the one-set fit per temperature (%)

| stack | -55 C (extrap.) | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|---|
| nmos 1 | +5.6 | +4.0 | +0.4 | -1.5 | -5.1 | -6.9 |
| pmos 1 | +5.0 | +3.6 | +0.4 | -1.3 | -4.2 | -5.6 |
| nmos 2 | +0.1 | +0.0 | -0.1 | -0.1 | -0.0 | -0.1 |
| pmos 2 | +1.1 | +0.7 | -0.2 | -0.5 | -0.7 | -0.6 |
| nmos 3 | -0.6 | -0.4 | -0.1 | +0.1 | +0.5 | +0.0 |
| pmos 3 | +0.4 | +0.1 | -0.3 | -0.4 | -0.2 | +0.0 |

Reading (interpretation, not a separate measurement): for the inverter the one-set residual follows both VDD and temperature, so even the per-VDD sets leave a temperature trend; the inverter is the fastest gate, and at high VDD its delay is comparable to the fixed 5 ps input ramp, which the three DC currents do not describe. Stacks 2 and 3 are slower and show no temperature trend. I_H and I_3 are strongly correlated across the grid, so the split between c_H and c_3 is weakly determined (per-VDD sets jump between c_3 = 0 and c_3 ~ 1 at neighbouring VDDs at similar residual); read the coefficients as a set, not one by one.

## Time-step check

60 edges (first flavour, extreme VDDs and temperatures) rerun with a 10x smaller max step and reltol 1e-5: largest change of t_pd 0.61%, of I_meas 0.69% (`stack_tstep_check.csv`).

## Plot

![measured vs modelled stack current](ieff_stack_fit.png)

## Files and provenance

Under `out/devices/`: `ieff.csv` (I_H, I_L, I_3 per device/temperature/VDD), `stack_tran.csv` (t_pd, C_out, I_meas per cell/flavour/corner/edge), `stack_coeffs.csv` (contract columns + `fit_scope`: `global` rows have temp_c = vdd_v = `all`; `per_vdd` rows one VDD), `stack_fit_residuals.csv`, `stack_heldout.csv`, `stack_tstep_check.csv`, `stack_fit.png`. Every row of `ieff.csv` and `stack_tran.csv` carries the `cache_key` of the ngspice run it came from (deck and log under `out/cache/<key[:2]>/<key>/`); e.g. INVx1_R falling at 0.70 V, -55 C: t_pd = 5.6 ps, C_out = 1.09 fF, key `40c810a64bd836fa797d8fb801f98ef3b9d9b4078549f4c1f9ad189c9386bf83`.
324 ieff rows, 1620 transient edges; no run failed.
