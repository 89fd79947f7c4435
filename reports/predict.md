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
| R | ff_0p77v_0c | 2072 | 1.2 | -73.9 | 30.8 | 262355.2 | 29 % | 27.3 | 299254.8 |
| R | ss_0p63v_100c | 2324 | 1.7 | -8.4 | 18.9 | -163.5 | 20 % | 19.6 | 88.9 |
| R | tt_0p30v_25c | 3984 | 2.5 | 0.2 | 21.1 | 41.6 | 15 % | 9.8 | 85.3 |
| R | tt_0p70v_25c | 2324 | 2.2 | -7.8 | 25.1 | -108.8 | 26 % | 23.3 | 137.3 |
| L | ff_0p77v_0c | 896 | -0.2 | -160.1 | 20.2 | -46467.8 | 42 % | 23.9 | -38059.1 |
| L | ss_0p63v_100c | 1008 | 0.8 | -99.7 | 18.6 | -2022.0 | 36 % | 17.2 | -1713.6 |
| L | tt_0p30v_25c | 1476 | 2.8 | -1.4 | 23.5 | -52.5 | 23 % | 11.9 | 59.0 |
| L | tt_0p70v_25c | 1008 | 0.8 | -117.2 | 20.6 | -13830.4 | 39 % | 22.2 | -11203.3 |
| SL | ff_0p77v_0c | 1456 | -4.6 | -277.7 | 9.3 | 144393.1 | 43 % | 22.7 | 114184.2 |
| SL | ss_0p63v_100c | 1638 | -1.0 | -227.5 | 7.9 | 20172.5 | 35 % | 16.2 | 18378.6 |
| SL | tt_0p30v_25c | 2340 | 0.7 | -58.0 | 11.6 | -749.4 | 20 % | 19.3 | -614.9 |
| SL | tt_0p70v_25c | 1638 | -2.6 | -237.3 | 10.7 | -21755.0 | 41 % | 23.7 | -18660.0 |

![error histogram per flavour](predict/hist.png)

Per cell (model a):

| cell | corner | median % | 5th % | 95th % | worst % |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | 1.3 | -29.5 | 17.0 | -150.1 |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | 1.7 | -8.3 | 16.5 | -87.8 |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | 2.4 | 0.2 | 20.1 | 41.6 |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | 2.0 | -7.8 | 19.6 | -64.9 |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | 8810.9 | -53794.8 | 199463.9 | 262355.2 |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | 7.3 | -5.5 | 37.7 | 46.6 |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | 5.8 | -6.9 | 29.9 | 36.5 |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | 16.9 | 1.0 | 53.7 | 64.8 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | -1.1 | -72.8 | 20.6 | -378.0 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 0.6 | -27.4 | 16.9 | -163.5 |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | 1.8 | 0.3 | 7.4 | 16.7 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | -0.1 | -25.0 | 23.1 | -108.8 |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | -2.6 | -104.2 | 15.8 | -46467.8 |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | -0.1 | -78.8 | 8.5 | -2022.0 |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | 1.8 | -1.1 | 9.7 | -52.5 |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | -0.6 | -79.9 | 13.6 | -13830.4 |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | -2.7 | -295.5 | 12.7 | -4513.0 |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | -1.2 | -247.8 | 10.1 | -3592.6 |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | 0.7 | -77.2 | 12.8 | -521.7 |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | -1.2 | -274.6 | 13.9 | -15043.2 |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | -4.7 | -261.8 | 8.4 | 144393.1 |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | -1.0 | -218.3 | 7.5 | 20172.5 |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | 0.6 | -56.0 | 11.0 | -749.4 |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | -2.7 | -224.3 | 9.6 | -21755.0 |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | 0.3 | -165.4 | 20.8 | -2321.6 |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | 1.0 | -101.7 | 19.9 | -279.5 |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | 4.0 | -1.6 | 26.7 | 47.1 |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | 1.1 | -124.8 | 21.7 | -406.3 |

## Causes of bounds wider than 10 %

- **ff_0p77v_0c**: 1587 of 4424 points beyond 10 %; 68 % of them predicted too fast; 65 % at loads <= 0.72 fF; 55 % in XOR2/BUFx4/AOI22; 12 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 66 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: BUFx4_R cell_fall slew 5 ps load 0.13 fF: t_pred 24969.4 ps vs t_lib 9.51 ps; BUFx4_R cell_fall slew 5 ps load 0.36 fF: t_pred 25060.2 ps vs t_lib 9.93 ps; BUFx4_R cell_fall slew 5 ps load 0.72 fF: t_pred 25190.1 ps vs t_lib 10.47 ps.
- **ss_0p63v_100c**: 1410 of 4970 points beyond 10 %; 60 % of them predicted too fast; 81 % at loads <= 0.72 fF; 53 % in XOR2/BUFx4/AOI22; 7 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 64 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.36 fF: t_pred -40.4 ps vs t_lib 1.02 ps; NAND2xp33_L cell_fall slew 320 ps load 0.0927 fF: t_pred -33.2 ps vs t_lib 1.73 ps; OAI211xp5_SL cell_fall slew 320 ps load 0.18 fF: t_pred -46.9 ps vs t_lib -2.67 ps.
- **tt_0p30v_25c**: 1420 of 7800 points beyond 10 %; 24 % of them predicted too fast; 89 % at loads <= 0.72 fF; 64 % in XOR2/BUFx4/AOI22; 3 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 44 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: NOR3xp33_SL cell_rise slew 1810 ps load 0.069 fF: t_pred -129.6 ps vs t_lib 58.28 ps; NOR3xp33_SL cell_rise slew 1810 ps load 0.18 fF: t_pred -87.2 ps vs t_lib 83.68 ps; OAI211xp5_SL cell_fall slew 1790 ps load 0.069 fF: t_pred -61.3 ps vs t_lib 65.08 ps.
- **tt_0p70v_25c**: 1662 of 4970 points beyond 10 %; 55 % of them predicted too fast; 79 % at loads <= 0.72 fF; 54 % in XOR2/BUFx4/AOI22; 10 % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure); 61 % at input slews >= 80 ps (the input-slew term, whose separable current g(v_in) I(VDD, V) is the approximation that slow ramps test). Worst: OAI211xp5_SL cell_fall slew 320 ps load 0.72 fF: t_pred -36.8 ps vs t_lib 0.17 ps; OAI211xp5_SL cell_fall slew 160 ps load 0.108 fF: t_pred -15.6 ps vs t_lib -0.09 ps; NAND2xp33_L cell_fall slew 320 ps load 0.18 fF: t_pred -28.7 ps vs t_lib 0.21 ps.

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

## Down to where it breaks: INVx1 and NAND2xp33, slew 20 ps, load 1 fF, against direct transients

Predictable window, read from the top VDD of the list down: every VDD from the top down to `predictable down to` has all four arcs (both cells, both edges) within 10 % of the direct transient, and (when `make playback` has run) the same cells on the ACMX card within 10 % of BSIM-CMG at every point of their playback sub-grid. `first failure` is the VDD just below, with what left the bound there.

| process | flavour | temp C | predictable down to (V) | first failure (V) | what | worst prediction error there | worst playback error there |
|---|---|---|---|---|---|---|---|
| tt | R | -55 (extrapolated) | 0.30 | 0.25 | playback | +2.2 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/f5114d3dd24b7dfd/deck.sp) |
| tt | R | -40 | 0.30 | 0.25 | playback | +2.9 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/32d5d60724256480/deck.sp) |
| tt | R | 0 | 0.25 | 0.20 | playback | +4.7 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/4ada77d691aabcdd/deck.sp) |
| tt | R | 25 | 0.20 | 0.15 | playback | +5.3 % (NAND2xp33 fall) | failed: BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/c1812174de6d0003/deck.sp) |
| tt | R | 85 | 0.20 | 0.15 | playback | +4.0 % (NAND2xp33 fall) | failed: BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/244026c599fa8634/deck.sp) |
| tt | R | 125 | 0.15 | none (bottom of the list) | - | - | - |
| tt | L | -55 (extrapolated) | 0.20 | 0.15 | playback | +5.3 % (NAND2xp33 fall) | failed: BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 1 more failed runs) (/work/main/out/failed/4abb5e81723da3f8/deck.sp) |
| tt | L | -40 | 0.20 | 0.15 | playback | +5.9 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/03e5bd0190911269/deck.sp) |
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
| ss | R | -55 (extrapolated) | 0.30 | 0.25 | playback | +2.1 % (NAND2xp33 fall) | failed: BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/0bfbe7d9b755c56f/deck.sp) |
| ss | R | -40 | 0.30 | 0.25 | playback | +2.1 % (NAND2xp33 fall) | failed: BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/1d6afb5454cd4d5d/deck.sp) |
| ss | R | 0 | 0.25 | 0.20 | playback | +4.4 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/da1e1d937d23e881/deck.sp) |
| ss | R | 25 | 0.25 | 0.20 | playback | +4.9 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/40911718fd83d2b8/deck.sp) |
| ss | R | 85 | 0.20 | 0.15 | playback | +3.9 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/91df639e1d78f35e/deck.sp) |
| ss | R | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | -55 (extrapolated) | 0.25 | 0.20 | playback | +3.5 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/3d406ed38025e3ab/deck.sp) |
| ss | L | -40 | 0.25 | 0.20 | playback | +4.7 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/389db765ac9adb0a/deck.sp) |
| ss | L | 0 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | 25 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | 85 | 0.15 | none (bottom of the list) | - | - | - |
| ss | L | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ss | SL | -55 (extrapolated) | 0.15 | none (bottom of the list) | - | - | - |
| ss | SL | -40 | 0.15 | none (bottom of the list) | - | - | - |
| ss | SL | 0 | 0.15 | none (bottom of the list) | - | - | - |
| ss | SL | 25 | 0.15 | none (bottom of the list) | - | - | - |
| ss | SL | 85 | 0.35 | 0.30 | prediction | run failed: INVx1 rise (non-convergence: timestep too small (remembered failure; the deck is unchanged)) | +1.3 % (INVx1 cell_fall) |
| ss | SL | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ff | R | -55 (extrapolated) | 0.25 | 0.20 | playback | +2.3 % (NAND2xp33 fall) | failed: BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/558d49cbf98e1962/deck.sp) |
| ff | R | -40 | 0.25 | 0.20 | playback | +2.9 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/30adc84c770bc4e3/deck.sp) |
| ff | R | 0 | 0.25 | 0.20 | playback | +5.1 % (NAND2xp33 fall) | failed: BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/565715f853e5076c/deck.sp) |
| ff | R | 25 | 0.20 | 0.15 | playback | +5.5 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/cddf2c554a82416b/deck.sp) |
| ff | R | 85 | 0.15 | none (bottom of the list) | - | - | - |
| ff | R | 125 | 0.15 | none (bottom of the list) | - | - | - |
| ff | L | -55 (extrapolated) | 0.20 | 0.15 | playback | +5.4 % (NAND2xp33 fall) | failed: BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 1 more failed runs) (/work/main/out/failed/cbec16515f28a490/deck.sp) |
| ff | L | -40 | 0.20 | 0.15 | playback | +5.8 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/11da1999aca88a00/deck.sp) |
| ff | L | 0 | 0.20 | 0.15 | playback | +5.4 % (NAND2xp33 fall) | failed: ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/b0ec925271795a6e/deck.sp) |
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

- tt NAND2xp33_ASAP7_75t_R rise 0.15 V -40 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `c799a568d287`
- tt NAND2xp33_ASAP7_75t_R rise 0.30 V 0 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `5ac209e10bbe`
- ss INVx1_ASAP7_75t_R fall 0.50 V -55 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `23fc7d725d59`
- ss INVx1_ASAP7_75t_L rise 0.25 V 0 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `6551fa40787e`
- ss NAND2xp33_ASAP7_75t_L rise 0.30 V 25 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `d5db5beaa7ba`
- ss NAND2xp33_ASAP7_75t_SL rise 0.40 V -40 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `fc11eaa92e3a`
- ss NAND2xp33_ASAP7_75t_SL rise 0.15 V -40 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `7847bf236260`
- ss INVx1_ASAP7_75t_SL rise 0.40 V 25 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `0c51539785fd`
- ss INVx1_ASAP7_75t_SL rise 0.30 V 85 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry failed too: non-convergence: timestep too small (remembered failure; the deck is unchanged)
- ss INVx1_ASAP7_75t_SL rise 0.70 V 125 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `9b7b6db75a28`
- ff INVx1_ASAP7_75t_R rise 0.50 V -55 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `7e50fef4d477`
- ff INVx1_ASAP7_75t_R rise 0.40 V -55 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `d8825d6721b5`
- ff NAND2xp33_ASAP7_75t_R rise 0.15 V 0 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `d0e6e94065b7`
- ff NAND2xp33_ASAP7_75t_R rise 0.15 V 25 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `b4c1b3d9e92c`
- ff INVx1_ASAP7_75t_L fall 0.70 V -40 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `445868d22050`
- ff NAND2xp33_ASAP7_75t_L rise 0.40 V -40 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `1dcff0f2af0e`
- ff INVx1_ASAP7_75t_L fall 0.35 V -40 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `6e576e751808`
- ff INVx1_ASAP7_75t_L rise 0.35 V 85 C: first direct run failed (non-convergence: timestep too small (remembered failure; the deck is unchanged)); retried without operating point (uic); retry key `7d53aa3da06f`

![sweep R](predict/sweep_R.png)

![sweep L](predict/sweep_L.png)

![sweep SL](predict/sweep_SL.png)
