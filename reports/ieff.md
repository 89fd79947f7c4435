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

Published values (von Arnim, IEDM 2007, via the lecture "Standard Cells") are for another process and are shown for comparison only.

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

Under `out/devices/`: `ieff.csv` (I_H, I_L, I_3 per device/temperature/VDD), `stack_tran.csv` (t_pd, C_out, I_meas per cell/flavour/corner/edge), `stack_coeffs.csv` (contract columns + `fit_scope`: `global` rows have temp_c = vdd_v = `all`; `per_vdd` rows one VDD), `stack_fit_residuals.csv`, `stack_heldout.csv`, `stack_tstep_check.csv`, `stack_fit.png`. Every row of `ieff.csv` and `stack_tran.csv` carries the `cache_key` of the ngspice run it came from (deck and log under `out/cache/<key[:2]>/<key>/`); e.g. INVx1_R falling at 0.70 V, -55 C: t_pd = 5.6 ps, C_out = 1.09 fF, key `2f769afd89032ece8f830e4206ba38fbcea2ed69bba6107468dabaf364e72612`.
324 ieff rows, 1620 transient edges; no run failed.

## Process ss: the same fits on 7nm_SS.pm

### One coefficient set per stack (all VDD, temperatures, flavours)

| stack | polarity | c_H | c_L | c_3 | rms % | max % | n | published c_H/c_L/c_3 |
|---|---|---|---|---|---|---|---|---|
| 1 | nmos | 0.531 | 0.28 | 1.14 | 7.25 | 20.2 | 162 | 0.45/0.48/0.07 |
| 1 | pmos | 0.685 | 0.344 | 0.768 | 5.34 | 13 | 162 | 0.45/0.48/0.07 |
| 2 | nmos | 0.466 | 0.393 | 0 | 1.51 | 5.15 | 162 | 0.18/0.38/0.44 |
| 2 | pmos | 0.453 | 0.337 | 0.0565 | 1.65 | 4.8 | 162 | 0.18/0.38/0.44 |
| 3 | nmos | 0.288 | 0.42 | 0 | 3.59 | 16.6 | 162 | 0.08/0.36/0.56 |
| 3 | pmos | 0.287 | 0.266 | 0.0213 | 2.16 | 5.99 | 162 | 0.08/0.36/0.56 |

Published values (von Arnim, IEDM 2007, via the lecture "Standard Cells") are for another process and are shown for comparison only.

### Residual of that one set, per VDD (rms % / max % / mean %)

| VDD (V) | nmos 1 | pmos 1 | nmos 2 | pmos 2 | nmos 3 | pmos 3 |
|---|---|---|---|---|---|---|
| 0.70 | 6.6 / 11.2 / +5.9 | 7.0 / 10.1 / +6.6 | 2.6 / 5.1 / -1.3 | 1.9 / 2.9 / -0.9 | 5.2 / 10.4 / -2.0 | 3.4 / 5.7 / -2.2 |
| 0.60 | 6.4 / 10.4 / +5.7 | 5.7 / 9.4 / +4.9 | 1.9 / 3.1 / -0.8 | 1.3 / 3.6 / +0.5 | 4.4 / 7.2 / -2.0 | 2.0 / 4.7 / -0.0 |
| 0.50 | 5.2 / 8.7 / +4.1 | 4.0 / 8.0 / +2.3 | 1.3 / 2.6 / -0.3 | 1.8 / 3.9 / +1.4 | 2.9 / 5.5 / -1.2 | 2.3 / 5.2 / +1.6 |
| 0.40 | 3.7 / 6.8 / +1.2 | 3.2 / 6.6 / -0.9 | 1.4 / 3.1 / +0.5 | 1.8 / 3.6 / +1.4 | 2.4 / 3.9 / +0.6 | 2.3 / 4.5 / +1.9 |
| 0.35 | 4.8 / 11.6 / +0.1 | 4.1 / 7.6 / -1.8 | 1.4 / 2.8 / +0.9 | 1.4 / 2.4 / +1.0 | 2.6 / 4.1 / +1.6 | 1.8 / 3.7 / +1.5 |
| 0.30 | 6.2 / 13.0 / -0.9 | 5.0 / 8.0 / -2.0 | 1.2 / 2.4 / +1.1 | 1.0 / 1.7 / +0.4 | 2.3 / 3.8 / +2.0 | 1.1 / 2.6 / +0.8 |
| 0.25 | 6.8 / 11.5 / -2.8 | 5.3 / 9.2 / -2.4 | 0.8 / 1.5 / +0.7 | 0.9 / 1.7 / -0.3 | 1.9 / 3.0 / +1.9 | 0.7 / 1.4 / -0.1 |
| 0.20 | 8.4 / 15.1 / -6.2 | 5.5 / 10.4 / -3.4 | 0.4 / 0.7 / +0.1 | 1.3 / 2.4 / -1.2 | 1.1 / 2.0 / +0.8 | 1.3 / 2.4 / -1.1 |
| 0.15 | 13.0 / 20.2 / -12.0 | 6.9 / 13.0 / -5.8 | 1.5 / 3.5 / -1.1 | 2.7 / 4.8 / -2.5 | 6.2 / 16.6 / -2.8 | 3.1 / 6.0 / -2.8 |

Verdict (one set holds if its rms residual is <= 5% at every VDD):

* nmos stack 1: worst per-VDD rms 13.0%, mean error +5.9% at 0.70 V -> -12.0% at 0.15 V: **VDD-dependent**: use the per-VDD coefficients below.
* pmos stack 1: worst per-VDD rms 7.0%, mean error +6.6% at 0.70 V -> -5.8% at 0.15 V: **VDD-dependent**: use the per-VDD coefficients below.
* nmos stack 2: worst per-VDD rms 2.6%, mean error -1.3% at 0.70 V -> -1.1% at 0.15 V: **one set holds** from the highest to the lowest VDD.
* pmos stack 2: worst per-VDD rms 2.7%, mean error -0.9% at 0.70 V -> -2.5% at 0.15 V: **one set holds** from the highest to the lowest VDD.
* nmos stack 3: worst per-VDD rms 6.2%, mean error -2.0% at 0.70 V -> -2.8% at 0.15 V: **VDD-dependent**: use the per-VDD coefficients below.
* pmos stack 3: worst per-VDD rms 3.4%, mean error -2.2% at 0.70 V -> -2.8% at 0.15 V: **one set holds** from the highest to the lowest VDD.

### Coefficients fitted per VDD (all temperatures and flavours pooled)

| stack | pol | VDD | c_H | c_L | c_3 | rms % | max % |
|---|---|---|---|---|---|---|---|
| 1 | nmos | 0.70 | 0.692 | 0.303 | 0 | 1.27 | 2.51 |
| 1 | nmos | 0.60 | 0.711 | 0.213 | 0 | 2.09 | 3.97 |
| 1 | nmos | 0.50 | 0.55 | 0.31 | 0.882 | 2.86 | 5.82 |
| 1 | nmos | 0.40 | 0.553 | 0.415 | 0.985 | 3.17 | 6.52 |
| 1 | nmos | 0.35 | 0.631 | 0.329 | 0.749 | 3.23 | 6.16 |
| 1 | nmos | 0.30 | 0.701 | 0.302 | 0.584 | 2.79 | 5.12 |
| 1 | nmos | 0.25 | 0.772 | 0.319 | 0.44 | 1.87 | 3.61 |
| 1 | nmos | 0.20 | 0.851 | 0.349 | 0.264 | 1.15 | 2.24 |
| 1 | nmos | 0.15 | 0.828 | 0.686 | 0.347 | 0.628 | 1.43 |
| 1 | pmos | 0.70 | 0.758 | 0.345 | 0 | 1.98 | 4.03 |
| 1 | pmos | 0.60 | 0.653 | 0.4 | 0.675 | 2.74 | 5.54 |
| 1 | pmos | 0.50 | 0.621 | 0.463 | 0.96 | 3.1 | 6.2 |
| 1 | pmos | 0.40 | 0.711 | 0.451 | 0.65 | 2.83 | 5.58 |
| 1 | pmos | 0.35 | 0.769 | 0.395 | 0.466 | 2.56 | 4.8 |
| 1 | pmos | 0.30 | 0.811 | 0.372 | 0.362 | 1.9 | 3.58 |
| 1 | pmos | 0.25 | 0.842 | 0.371 | 0.302 | 1.1 | 2.03 |
| 1 | pmos | 0.20 | 0.874 | 0.378 | 0.229 | 0.599 | 1.19 |
| 1 | pmos | 0.15 | 0.858 | 0.522 | 0.275 | 0.38 | 0.992 |
| 2 | nmos | 0.70 | 0.341 | 0.351 | 0.76 | 0.221 | 0.497 |
| 2 | nmos | 0.60 | 0.481 | 0.289 | 0 | 0.567 | 1.22 |
| 2 | nmos | 0.50 | 0.471 | 0.335 | 0 | 0.999 | 1.61 |
| 2 | nmos | 0.40 | 0.463 | 0.409 | 0 | 1.27 | 2.36 |
| 2 | nmos | 0.35 | 0.461 | 0.427 | 0 | 1.02 | 1.71 |
| 2 | nmos | 0.30 | 0.461 | 0.427 | 0 | 0.599 | 1.15 |
| 2 | nmos | 0.25 | 0.463 | 0.394 | 0 | 0.4 | 0.738 |
| 2 | nmos | 0.20 | 0.459 | 0.431 | 0.0179 | 0.339 | 0.655 |
| 2 | nmos | 0.15 | 0.367 | 0.735 | 0.304 | 0.56 | 1.68 |
| 2 | pmos | 0.70 | 0.402 | 0.293 | 0.438 | 0.824 | 1.42 |
| 2 | pmos | 0.60 | 0.467 | 0.279 | 0 | 0.817 | 1.93 |
| 2 | pmos | 0.50 | 0.459 | 0.302 | 0 | 1.03 | 2.37 |
| 2 | pmos | 0.40 | 0.46 | 0.306 | 0 | 0.959 | 2.05 |
| 2 | pmos | 0.35 | 0.461 | 0.302 | 0.00808 | 0.764 | 1.54 |
| 2 | pmos | 0.30 | 0.46 | 0.316 | 0.0255 | 0.787 | 1.47 |
| 2 | pmos | 0.25 | 0.467 | 0.307 | 0.0193 | 0.634 | 1.34 |
| 2 | pmos | 0.20 | 0.476 | 0.3 | 0.00416 | 0.413 | 0.855 |
| 2 | pmos | 0.15 | 0.465 | 0.395 | 0.041 | 0.52 | 1.61 |
| 3 | nmos | 0.70 | 0.107 | 0.355 | 1.08 | 0.629 | 1.5 |
| 3 | nmos | 0.60 | 0.305 | 0.277 | 0.0247 | 1.47 | 2.96 |
| 3 | nmos | 0.50 | 0.297 | 0.33 | 0 | 2.02 | 3.09 |
| 3 | nmos | 0.40 | 0.287 | 0.403 | 0 | 2.3 | 4.51 |
| 3 | nmos | 0.35 | 0.283 | 0.427 | 0 | 1.96 | 3.93 |
| 3 | nmos | 0.30 | 0.282 | 0.415 | 0 | 1.13 | 1.98 |
| 3 | nmos | 0.25 | 0.283 | 0.401 | 0 | 0.518 | 1.2 |
| 3 | nmos | 0.20 | 0.264 | 0.535 | 0.0597 | 0.58 | 1.15 |
| 3 | nmos | 0.15 | 0 | 1.5 | 0.834 | 2.33 | 5.61 |
| 3 | pmos | 0.70 | 0.127 | 0.283 | 1.01 | 1.69 | 3.06 |
| 3 | pmos | 0.60 | 0.296 | 0.212 | 0 | 1.48 | 2.95 |
| 3 | pmos | 0.50 | 0.289 | 0.228 | 0 | 1.33 | 2.95 |
| 3 | pmos | 0.40 | 0.287 | 0.229 | 0 | 0.859 | 1.58 |
| 3 | pmos | 0.35 | 0.288 | 0.226 | 0.0021 | 0.727 | 1.45 |
| 3 | pmos | 0.30 | 0.288 | 0.237 | 0.0123 | 0.657 | 1.4 |
| 3 | pmos | 0.25 | 0.292 | 0.245 | 0.00521 | 0.617 | 1.14 |
| 3 | pmos | 0.20 | 0.296 | 0.267 | 0 | 0.423 | 0.877 |
| 3 | pmos | 0.15 | 0.293 | 0.334 | 0.0104 | 0.251 | 0.745 |

### Held-out flavour (fit on two flavours, predict the third)

| stack | pol | held out | fit scope | rms % | max % | n |
|---|---|---|---|---|---|---|
| 1 | nmos | R | global | 8.67 | 19.1 | 54 |
| 1 | nmos | R | per_vdd | 4.31 | 9.69 | 54 |
| 1 | nmos | L | global | 7.17 | 19 | 54 |
| 1 | nmos | L | per_vdd | 2.37 | 4.96 | 54 |
| 1 | nmos | SL | global | 8.07 | 17.8 | 54 |
| 1 | nmos | SL | per_vdd | 5.74 | 11.9 | 54 |
| 1 | pmos | R | global | 5.28 | 10.2 | 54 |
| 1 | pmos | R | per_vdd | 3.5 | 7.35 | 54 |
| 1 | pmos | L | global | 5.38 | 11.4 | 54 |
| 1 | pmos | L | per_vdd | 1.94 | 4.79 | 54 |
| 1 | pmos | SL | global | 6.1 | 11.8 | 54 |
| 1 | pmos | SL | per_vdd | 4.79 | 8.25 | 54 |
| 2 | nmos | R | global | 1.96 | 5.13 | 54 |
| 2 | nmos | R | per_vdd | 1.77 | 4.14 | 54 |
| 2 | nmos | L | global | 1.38 | 3.2 | 54 |
| 2 | nmos | L | per_vdd | 0.803 | 1.94 | 54 |
| 2 | nmos | SL | global | 2.53 | 6.55 | 54 |
| 2 | nmos | SL | per_vdd | 1.62 | 5.47 | 54 |
| 2 | pmos | R | global | 1.94 | 4.9 | 54 |
| 2 | pmos | R | per_vdd | 1.61 | 5.24 | 54 |
| 2 | pmos | L | global | 1.55 | 4.37 | 54 |
| 2 | pmos | L | per_vdd | 0.727 | 1.7 | 54 |
| 2 | pmos | SL | global | 2.66 | 6.87 | 54 |
| 2 | pmos | SL | per_vdd | 1.74 | 4.8 | 54 |
| 3 | nmos | R | global | 4.25 | 16.4 | 54 |
| 3 | nmos | R | per_vdd | 4.01 | 10.7 | 54 |
| 3 | nmos | L | global | 3.22 | 11.2 | 54 |
| 3 | nmos | L | per_vdd | 1.74 | 4.81 | 54 |
| 3 | nmos | SL | global | 5.71 | 14.4 | 54 |
| 3 | nmos | SL | per_vdd | 2.68 | 7.13 | 54 |
| 3 | pmos | R | global | 2.15 | 4.78 | 54 |
| 3 | pmos | R | per_vdd | 2.34 | 7.6 | 54 |
| 3 | pmos | L | global | 2.11 | 5.76 | 54 |
| 3 | pmos | L | per_vdd | 1.07 | 3.37 | 54 |
| 3 | pmos | SL | global | 3.13 | 7.82 | 54 |
| 3 | pmos | SL | per_vdd | 1.91 | 4.61 | 54 |

### Mean residual of the one-set fit per temperature (%)

| stack | -55 C (extrap.) | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|---|
| nmos 1 | +5.0 | +3.7 | +0.4 | -1.3 | -4.6 | -6.4 |
| pmos 1 | +4.3 | +3.2 | +0.4 | -1.0 | -3.7 | -5.0 |
| nmos 2 | -0.2 | -0.1 | -0.1 | -0.1 | +0.2 | +0.2 |
| pmos 2 | +0.6 | +0.3 | -0.2 | -0.4 | -0.3 | -0.1 |
| nmos 3 | -0.9 | -0.6 | -0.1 | +0.2 | +0.7 | -0.1 |
| pmos 3 | -0.1 | -0.2 | -0.3 | -0.3 | +0.1 | +0.5 |

Reading (interpretation, not a separate measurement): for the inverter the one-set residual follows both VDD and temperature, so even the per-VDD sets leave a temperature trend; the inverter is the fastest gate, and at high VDD its delay is comparable to the fixed 5 ps input ramp, which the three DC currents do not describe. Stacks 2 and 3 are slower and show no temperature trend. I_H and I_3 are strongly correlated across the grid, so the split between c_H and c_3 is weakly determined (per-VDD sets jump between c_3 = 0 and c_3 ~ 1 at neighbouring VDDs at similar residual); read the coefficients as a set, not one by one.

### Time-step check

60 edges (first flavour, extreme VDDs and temperatures) rerun with a 10x smaller max step and reltol 1e-5: largest change of t_pd 3.09%, of I_meas 2.61% (`stack_tstep_check.csv`).

### Plot

![measured vs modelled stack current](ieff_stack_fit_ss.png)

### Files and provenance

Under `out/devices/`: `ieff.csv` (I_H, I_L, I_3 per device/temperature/VDD), `stack_tran.csv` (t_pd, C_out, I_meas per cell/flavour/corner/edge), `stack_coeffs.csv` (contract columns + `fit_scope`: `global` rows have temp_c = vdd_v = `all`; `per_vdd` rows one VDD), `stack_fit_residuals.csv`, `stack_heldout.csv`, `stack_tstep_check.csv`, `stack_fit.png`. Every row of `ieff.csv` and `stack_tran.csv` carries the `cache_key` of the ngspice run it came from (deck and log under `out/cache/<key[:2]>/<key>/`); e.g. INVx1_R falling at 0.70 V, -55 C: t_pd = 6.63 ps, C_out = 1.08 fF, key `8cdcb732262460820a22e737b039ac78c5bd979eb603a39761c69c36c59c7ffe`.
420 ieff rows, 1620 transient edges; no run failed.

## Process ff: the same fits on 7nm_FF.pm

### One coefficient set per stack (all VDD, temperatures, flavours)

| stack | polarity | c_H | c_L | c_3 | rms % | max % | n | published c_H/c_L/c_3 |
|---|---|---|---|---|---|---|---|---|
| 1 | nmos | 0.373 | 0.472 | 1.6 | 8.45 | 22.2 | 162 | 0.45/0.48/0.07 |
| 1 | pmos | 0.507 | 0.513 | 1.29 | 6.69 | 15.1 | 162 | 0.45/0.48/0.07 |
| 2 | nmos | 0.424 | 0.391 | 0.0954 | 1.76 | 5.26 | 162 | 0.18/0.38/0.44 |
| 2 | pmos | 0.406 | 0.357 | 0.18 | 2.55 | 6.39 | 162 | 0.18/0.38/0.44 |
| 3 | nmos | 0.278 | 0.347 | 0 | 2.38 | 12.1 | 162 | 0.08/0.36/0.56 |
| 3 | pmos | 0.26 | 0.277 | 0.0841 | 2.72 | 10.8 | 162 | 0.08/0.36/0.56 |

Published values (von Arnim, IEDM 2007, via the lecture "Standard Cells") are for another process and are shown for comparison only.

### Residual of that one set, per VDD (rms % / max % / mean %)

| VDD (V) | nmos 1 | pmos 1 | nmos 2 | pmos 2 | nmos 3 | pmos 3 |
|---|---|---|---|---|---|---|
| 0.70 | 6.2 / 9.9 / +5.7 | 7.6 / 10.6 / +7.2 | 0.9 / 1.8 / -0.2 | 1.4 / 3.2 / +0.8 | 2.7 / 6.0 / -1.3 | 2.3 / 4.4 / -0.2 |
| 0.60 | 6.7 / 12.6 / +5.8 | 6.3 / 10.2 / +5.6 | 1.1 / 2.1 / +1.0 | 2.2 / 4.1 / +2.0 | 2.0 / 3.8 / -0.1 | 2.2 / 5.2 / +1.4 |
| 0.50 | 6.1 / 11.5 / +4.6 | 4.5 / 7.9 / +2.8 | 1.8 / 3.1 / +1.5 | 2.6 / 5.1 / +2.2 | 1.8 / 4.3 / +0.9 | 2.8 / 5.2 / +2.3 |
| 0.40 | 4.9 / 9.8 / +1.9 | 4.1 / 8.4 / -0.6 | 1.6 / 3.4 / +1.2 | 2.1 / 4.2 / +1.2 | 2.0 / 3.8 / +1.5 | 2.3 / 4.0 / +1.8 |
| 0.35 | 5.8 / 14.6 / +0.6 | 5.4 / 10.4 / -1.8 | 1.5 / 3.6 / +0.9 | 2.0 / 4.3 / +0.5 | 1.9 / 3.4 / +1.6 | 1.7 / 3.3 / +1.0 |
| 0.30 | 7.8 / 18.0 / -0.7 | 6.8 / 11.4 / -2.2 | 1.3 / 3.3 / +0.4 | 2.2 / 4.9 / -0.2 | 1.4 / 2.8 / +1.2 | 1.7 / 4.3 / +0.2 |
| 0.25 | 8.6 / 13.7 / -3.1 | 7.3 / 12.1 / -2.8 | 1.2 / 2.1 / -0.3 | 2.5 / 4.1 / -1.0 | 0.9 / 1.7 / +0.4 | 2.0 / 3.5 / -0.7 |
| 0.20 | 10.3 / 17.0 / -7.4 | 7.4 / 13.3 / -4.4 | 1.8 / 3.1 / -1.5 | 2.8 / 4.7 / -2.1 | 1.3 / 2.7 / -1.0 | 2.8 / 4.9 / -2.0 |
| 0.15 | 15.0 / 22.2 / -13.9 | 9.1 / 15.1 / -7.8 | 3.4 / 5.3 / -3.2 | 4.2 / 6.4 / -3.9 | 5.0 / 12.1 / -3.8 | 5.1 / 10.8 / -4.5 |

Verdict (one set holds if its rms residual is <= 5% at every VDD):

* nmos stack 1: worst per-VDD rms 15.0%, mean error +5.7% at 0.70 V -> -13.9% at 0.15 V: **VDD-dependent**: use the per-VDD coefficients below.
* pmos stack 1: worst per-VDD rms 9.1%, mean error +7.2% at 0.70 V -> -7.8% at 0.15 V: **VDD-dependent**: use the per-VDD coefficients below.
* nmos stack 2: worst per-VDD rms 3.4%, mean error -0.2% at 0.70 V -> -3.2% at 0.15 V: **one set holds** from the highest to the lowest VDD.
* pmos stack 2: worst per-VDD rms 4.2%, mean error +0.8% at 0.70 V -> -3.9% at 0.15 V: **one set holds** from the highest to the lowest VDD.
* nmos stack 3: worst per-VDD rms 5.0%, mean error -1.3% at 0.70 V -> -3.8% at 0.15 V: **one set holds** from the highest to the lowest VDD.
* pmos stack 3: worst per-VDD rms 5.1%, mean error -0.2% at 0.70 V -> -4.5% at 0.15 V: **VDD-dependent**: use the per-VDD coefficients below.

### Coefficients fitted per VDD (all temperatures and flavours pooled)

| stack | pol | VDD | c_H | c_L | c_3 | rms % | max % |
|---|---|---|---|---|---|---|---|
| 1 | nmos | 0.70 | 0.614 | 0.386 | 0 | 1.66 | 3.19 |
| 1 | nmos | 0.60 | 0.624 | 0.352 | 0 | 2.15 | 4.19 |
| 1 | nmos | 0.50 | 0.434 | 0.497 | 1.08 | 3.15 | 6.84 |
| 1 | nmos | 0.40 | 0.413 | 0.583 | 1.32 | 3.83 | 8.18 |
| 1 | nmos | 0.35 | 0.478 | 0.494 | 1.13 | 4.11 | 8.36 |
| 1 | nmos | 0.30 | 0.565 | 0.411 | 0.909 | 3.98 | 7.86 |
| 1 | nmos | 0.25 | 0.647 | 0.411 | 0.753 | 3.15 | 6 |
| 1 | nmos | 0.20 | 0.78 | 0.292 | 0.453 | 2.02 | 3.92 |
| 1 | nmos | 0.15 | 0.835 | 0.515 | 0.318 | 1.01 | 2.12 |
| 1 | pmos | 0.70 | 0.389 | 0.548 | 1.67 | 2.28 | 4.8 |
| 1 | pmos | 0.60 | 0.375 | 0.648 | 1.76 | 2.61 | 5.34 |
| 1 | pmos | 0.50 | 0.442 | 0.66 | 1.47 | 3.29 | 7.14 |
| 1 | pmos | 0.40 | 0.563 | 0.553 | 1.03 | 3.67 | 7.42 |
| 1 | pmos | 0.35 | 0.638 | 0.47 | 0.803 | 3.42 | 6.72 |
| 1 | pmos | 0.30 | 0.697 | 0.423 | 0.661 | 2.75 | 5.73 |
| 1 | pmos | 0.25 | 0.755 | 0.379 | 0.545 | 1.99 | 4.24 |
| 1 | pmos | 0.20 | 0.825 | 0.314 | 0.379 | 1.07 | 1.84 |
| 1 | pmos | 0.15 | 0.857 | 0.413 | 0.286 | 0.508 | 1.15 |
| 2 | nmos | 0.70 | 0.142 | 0.519 | 1.66 | 0.299 | 0.616 |
| 2 | nmos | 0.60 | 0.428 | 0.358 | 0.072 | 0.352 | 0.862 |
| 2 | nmos | 0.50 | 0.44 | 0.321 | 0 | 0.53 | 1.13 |
| 2 | nmos | 0.40 | 0.443 | 0.306 | 0 | 0.688 | 1.45 |
| 2 | nmos | 0.35 | 0.442 | 0.31 | 0.0176 | 0.71 | 1.6 |
| 2 | nmos | 0.30 | 0.443 | 0.316 | 0.0273 | 0.786 | 1.54 |
| 2 | nmos | 0.25 | 0.448 | 0.341 | 0.0265 | 0.786 | 1.52 |
| 2 | nmos | 0.20 | 0.452 | 0.379 | 0.0254 | 0.579 | 1.09 |
| 2 | nmos | 0.15 | 0.406 | 0.566 | 0.176 | 0.37 | 0.793 |
| 2 | pmos | 0.70 | 0.439 | 0.306 | 0 | 0.833 | 1.73 |
| 2 | pmos | 0.60 | 0.432 | 0.302 | 0 | 0.724 | 1.77 |
| 2 | pmos | 0.50 | 0.432 | 0.299 | 0 | 1.1 | 2.38 |
| 2 | pmos | 0.40 | 0.426 | 0.306 | 0.0724 | 1.46 | 3.05 |
| 2 | pmos | 0.35 | 0.429 | 0.309 | 0.0844 | 1.47 | 2.96 |
| 2 | pmos | 0.30 | 0.441 | 0.298 | 0.0651 | 1.25 | 2.32 |
| 2 | pmos | 0.25 | 0.458 | 0.281 | 0.0312 | 0.895 | 1.54 |
| 2 | pmos | 0.20 | 0.473 | 0.278 | 0 | 0.47 | 0.92 |
| 2 | pmos | 0.15 | 0.467 | 0.365 | 0.0198 | 0.338 | 0.996 |
| 3 | nmos | 0.70 | 0 | 0.425 | 1.62 | 0.517 | 1.2 |
| 3 | nmos | 0.60 | 0.286 | 0.281 | 0 | 0.936 | 1.96 |
| 3 | nmos | 0.50 | 0.279 | 0.303 | 0 | 1.21 | 1.83 |
| 3 | nmos | 0.40 | 0.275 | 0.324 | 0 | 1.15 | 2.21 |
| 3 | nmos | 0.35 | 0.274 | 0.325 | 0 | 0.947 | 1.69 |
| 3 | nmos | 0.30 | 0.275 | 0.315 | 0 | 0.647 | 1.27 |
| 3 | nmos | 0.25 | 0.278 | 0.324 | 0 | 0.709 | 1.52 |
| 3 | nmos | 0.20 | 0.271 | 0.409 | 0.0268 | 0.688 | 1.49 |
| 3 | nmos | 0.15 | 0.122 | 0.945 | 0.477 | 1.19 | 2.6 |
| 3 | pmos | 0.70 | 0.284 | 0.219 | 0 | 1.63 | 3.26 |
| 3 | pmos | 0.60 | 0.275 | 0.227 | 0 | 1.25 | 2.52 |
| 3 | pmos | 0.50 | 0.271 | 0.231 | 0 | 1.06 | 2.45 |
| 3 | pmos | 0.40 | 0.271 | 0.224 | 0.0179 | 1.01 | 2.06 |
| 3 | pmos | 0.35 | 0.268 | 0.236 | 0.0439 | 1.1 | 2.37 |
| 3 | pmos | 0.30 | 0.275 | 0.234 | 0.0304 | 1.08 | 2.18 |
| 3 | pmos | 0.25 | 0.285 | 0.237 | 0.0109 | 0.83 | 1.58 |
| 3 | pmos | 0.20 | 0.291 | 0.272 | 0 | 0.464 | 0.839 |
| 3 | pmos | 0.15 | 0.273 | 0.396 | 0.0532 | 0.273 | 0.592 |

### Held-out flavour (fit on two flavours, predict the third)

| stack | pol | held out | fit scope | rms % | max % | n |
|---|---|---|---|---|---|---|
| 1 | nmos | R | global | 10.8 | 26.4 | 54 |
| 1 | nmos | R | per_vdd | 5.17 | 10.8 | 54 |
| 1 | nmos | L | global | 8.23 | 21.7 | 54 |
| 1 | nmos | L | per_vdd | 3.03 | 6.82 | 54 |
| 1 | nmos | SL | global | 9.19 | 19.9 | 54 |
| 1 | nmos | SL | per_vdd | 7.69 | 13.8 | 54 |
| 1 | pmos | R | global | 7.3 | 15.2 | 54 |
| 1 | pmos | R | per_vdd | 4.04 | 8.62 | 54 |
| 1 | pmos | L | global | 6.65 | 14.7 | 54 |
| 1 | pmos | L | per_vdd | 2.24 | 4.39 | 54 |
| 1 | pmos | SL | global | 7.7 | 14.8 | 54 |
| 1 | pmos | SL | per_vdd | 6.24 | 9.31 | 54 |
| 2 | nmos | R | global | 2.44 | 5.84 | 54 |
| 2 | nmos | R | per_vdd | 1.49 | 5.55 | 54 |
| 2 | nmos | L | global | 1.59 | 4.85 | 54 |
| 2 | nmos | L | per_vdd | 0.651 | 1.28 | 54 |
| 2 | nmos | SL | global | 2.09 | 4.46 | 54 |
| 2 | nmos | SL | per_vdd | 1.64 | 3.56 | 54 |
| 2 | pmos | R | global | 3.11 | 7.16 | 54 |
| 2 | pmos | R | per_vdd | 1.7 | 3.7 | 54 |
| 2 | pmos | L | global | 2.44 | 6.44 | 54 |
| 2 | pmos | L | per_vdd | 0.917 | 2.41 | 54 |
| 2 | pmos | SL | global | 3.25 | 7.3 | 54 |
| 2 | pmos | SL | per_vdd | 2.25 | 4.69 | 54 |
| 3 | nmos | R | global | 2.81 | 11.2 | 54 |
| 3 | nmos | R | per_vdd | 3.2 | 11.6 | 54 |
| 3 | nmos | L | global | 2 | 8.88 | 54 |
| 3 | nmos | L | per_vdd | 1.11 | 2.62 | 54 |
| 3 | nmos | SL | global | 3.58 | 10 | 54 |
| 3 | nmos | SL | per_vdd | 1.79 | 4.47 | 54 |
| 3 | pmos | R | global | 2.99 | 6.74 | 54 |
| 3 | pmos | R | per_vdd | 1.95 | 4.26 | 54 |
| 3 | pmos | L | global | 2.55 | 8 | 54 |
| 3 | pmos | L | per_vdd | 1.02 | 2.65 | 54 |
| 3 | pmos | SL | global | 3.68 | 8.54 | 54 |
| 3 | pmos | SL | per_vdd | 1.98 | 4.35 | 54 |

### Mean residual of the one-set fit per temperature (%)

| stack | -55 C (extrap.) | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|---|
| nmos 1 | +6.1 | +4.3 | +0.3 | -1.8 | -5.6 | -7.5 |
| pmos 1 | +5.6 | +4.0 | +0.3 | -1.6 | -4.8 | -6.1 |
| nmos 2 | +0.7 | +0.5 | -0.1 | -0.3 | -0.4 | -0.6 |
| pmos 2 | +1.7 | +1.1 | -0.1 | -0.6 | -1.2 | -1.2 |
| nmos 3 | -0.4 | -0.3 | -0.0 | +0.1 | +0.3 | -0.1 |
| pmos 3 | +0.9 | +0.5 | -0.2 | -0.5 | -0.6 | -0.5 |

Reading (interpretation, not a separate measurement): for the inverter the one-set residual follows both VDD and temperature, so even the per-VDD sets leave a temperature trend; the inverter is the fastest gate, and at high VDD its delay is comparable to the fixed 5 ps input ramp, which the three DC currents do not describe. Stacks 2 and 3 are slower and show no temperature trend. I_H and I_3 are strongly correlated across the grid, so the split between c_H and c_3 is weakly determined (per-VDD sets jump between c_3 = 0 and c_3 ~ 1 at neighbouring VDDs at similar residual); read the coefficients as a set, not one by one.

### Time-step check

60 edges (first flavour, extreme VDDs and temperatures) rerun with a 10x smaller max step and reltol 1e-5: largest change of t_pd 0.35%, of I_meas 0.42% (`stack_tstep_check.csv`).

### Plot

![measured vs modelled stack current](ieff_stack_fit_ff.png)

### Files and provenance

Under `out/devices/`: `ieff.csv` (I_H, I_L, I_3 per device/temperature/VDD), `stack_tran.csv` (t_pd, C_out, I_meas per cell/flavour/corner/edge), `stack_coeffs.csv` (contract columns + `fit_scope`: `global` rows have temp_c = vdd_v = `all`; `per_vdd` rows one VDD), `stack_fit_residuals.csv`, `stack_heldout.csv`, `stack_tstep_check.csv`, `stack_fit.png`. Every row of `ieff.csv` and `stack_tran.csv` carries the `cache_key` of the ngspice run it came from (deck and log under `out/cache/<key[:2]>/<key>/`); e.g. INVx1_R falling at 0.70 V, -55 C: t_pd = 4.77 ps, C_out = 1.12 fF, key `e104e5dca4412893b682a80f50b9800ff9eafc64f0fa657d5426564ef8ba7c3a`.
360 ieff rows, 1620 transient edges; no run failed.
