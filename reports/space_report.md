# ZAPEX space report: how far below 0.70 V each flavour stays predictable, -55 to 125 C

Regenerate: `make report` (after `make devices predict`). Model file `7nm_TT.pm` (BSIM-CMG OSDI), ngspice-45. Backquoted hex after a number = cache key (first 12 characters) of the ngspice run it comes from (`out/cache/<key>`). Temperatures below -40 C are outside the kit's qualified range: every figure for them is marked (extrapolated).

## Lowest VDD at which the listed cells switch rail to rail

Criterion (measured on DC transfer curves, input swept 0..VDD, side inputs sensitising): the output reaches <= 10 % and >= 90 % of VDD at the two ends, and |dVout/dVin| > 1 where Vout crosses VDD/2. Cells: INVx1, NAND2xp33, NOR3xp33, AOI22xp5, OAI211xp5, XOR2xp5, BUFx4 in the flavour's own netlists. VDD list: 0.70, 0.60, 0.50, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15 V.

A run whose DC solution fails or is non-physical is retried with other operating-point strategies (`swing.VARIANTS`); if all fail it is a failed run: the first column then says `none`, the second gives the limit over the cells that were measured and names the unmeasured ones.

| flavour | temperature | lowest VDD (V) | same, failed runs left out | first failure below | failed runs |
|---|---|---|---|---|---|
| R | -55 C (extrapolated) | none | 0.35 `c78c47004530` | OAI211xp5 at 0.30 V: output 0..100 % of VDD, gain 0.00 `40b6ad306b76` | AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, OAI211xp5 0.60 V, OAI211xp5 0.40 V, XOR2xp5 0.50 V, XOR2xp5 0.30 V |
| R | -40 C | none | 0.15 `a7ef641703a3` | all switch at every VDD of the list | AOI22xp5 0.70 V, AOI22xp5 0.60 V |
| R | 0 C | 0.15 `243bee50ab51` | 0.15 `243bee50ab51` | all switch at every VDD of the list | - |
| R | 25 C | 0.15 `c40e711b0520` | 0.15 `c40e711b0520` | all switch at every VDD of the list | - |
| R | 85 C | 0.15 `590e3411ad29` | 0.15 `590e3411ad29` | all switch at every VDD of the list | - |
| R | 125 C | 0.15 `2e2e4ede8454` | 0.15 `2e2e4ede8454` | all switch at every VDD of the list | - |
| L | -55 C (extrapolated) | 0.15 `dfdd98311a40` | 0.15 `dfdd98311a40` | all switch at every VDD of the list | - |
| L | -40 C | 0.15 `aa5910562ac1` | 0.15 `aa5910562ac1` | all switch at every VDD of the list | - |
| L | 0 C | 0.15 `3d282b3fed3f` | 0.15 `3d282b3fed3f` | all switch at every VDD of the list | - |
| L | 25 C | 0.15 `1c69372b4d07` | 0.15 `1c69372b4d07` | all switch at every VDD of the list | - |
| L | 85 C | 0.15 `b990764385ae` | 0.15 `b990764385ae` | all switch at every VDD of the list | - |
| L | 125 C | 0.15 `d8bc62f4ce2c` | 0.15 `d8bc62f4ce2c` | all switch at every VDD of the list | - |
| SL | -55 C (extrapolated) | 0.15 `2b1bf32fa450` | 0.15 `2b1bf32fa450` | all switch at every VDD of the list | - |
| SL | -40 C | 0.15 `df1175e7f780` | 0.15 `df1175e7f780` | all switch at every VDD of the list | - |
| SL | 0 C | 0.15 `48844711adce` | 0.15 `48844711adce` | all switch at every VDD of the list | - |
| SL | 25 C | 0.15 `7b24db260cb7` | 0.15 `7b24db260cb7` | all switch at every VDD of the list | - |
| SL | 85 C | 0.15 `013402582c2e` | 0.15 `013402582c2e` | all switch at every VDD of the list | - |
| SL | 125 C | 0.15 `09c00592c418` | 0.15 `09c00592c418` | all switch at every VDD of the list | - |

## Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.70 V `09a740eaee52` | 0.20 V `a89bfb37364d` | 0.15 V | playback | playback failed (NAND2xp33 cell_rise): BSIM-CMG run failed: .measure failed: delay1, slew1: no output edge within the probe window even at 1000x its first guess; the deck's operating point at t = 0 was not found (gmin and source stepping failed), so the output started from an unsettled state (/work/wt/i10/out/failed/64687443ca317d82/deck.sp) |
| R | -40 C | 0.70 V `f33a967a2821` | 0.20 V `725d505c4d22` | 0.15 V | playback | playback failed (NAND2xp33 cell_rise): BSIM-CMG run failed: .measure failed: delay1, slew1: no output edge within the probe window even at 1000x its first guess; the deck's operating point at t = 0 was not found (gmin and source stepping failed), so the output started from an unsettled state (/work/wt/i10/out/failed/1eb6aeea13d2a386/deck.sp) |
| R | 0 C | 0.70 V `214d3ebb8ab0` | 0.15 V `9ef69d9ae39b` | none (lowest VDD of the list) | - | - |
| R | 25 C | 0.70 V `c3280122bf9a` | 0.15 V `7968d7de9ab3` | none (lowest VDD of the list) | - | - |
| R | 85 C | 0.70 V `c1d3678b56f6` | 0.15 V `918e93a19149` | none (lowest VDD of the list) | - | - |
| R | 125 C | 0.70 V `923d0e5c2f7a` | 0.15 V `99c2692fd814` | none (lowest VDD of the list) | - | - |
| L | -55 C (extrapolated) | 0.70 V `115e2939d78c` | 0.15 V `b4902bc99c9c` | none (lowest VDD of the list) | - | - |
| L | -40 C | 0.70 V `05af72fc2a69` | 0.15 V `6ab945d4f963` | none (lowest VDD of the list) | - | - |
| L | 0 C | 0.70 V `af4507ffe32e` | 0.15 V `a320073e81f9` | none (lowest VDD of the list) | - | - |
| L | 25 C | 0.70 V `fc6a99dd90e8` | 0.15 V `6a0e4125c81a` | none (lowest VDD of the list) | - | - |
| L | 85 C | 0.70 V `3184f97b3278` | 0.15 V `f219cd254501` | none (lowest VDD of the list) | - | - |
| L | 125 C | 0.70 V `747fdaa5f62f` | 0.15 V `ef3b34633908` | none (lowest VDD of the list) | - | - |
| SL | -55 C (extrapolated) | 0.70 V `fdd962f5df7b` | 0.15 V `456907596109` | none (lowest VDD of the list) | - | - |
| SL | -40 C | 0.70 V `0fc64a304c92` | 0.15 V `a9c7772cf3d1` | none (lowest VDD of the list) | - | - |
| SL | 0 C | 0.70 V `edd8e66dd775` | 0.15 V `72f2f0fa44b4` | none (lowest VDD of the list) | - | - |
| SL | 25 C | 0.70 V `0fb88e6b43be` | 0.15 V `86b010547515` | none (lowest VDD of the list) | - | - |
| SL | 85 C | 0.70 V `edce03946b4b` | 0.15 V `5f60a93bf24f` | none (lowest VDD of the list) | - | - |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.3 % (INVx1, rise) `5dfa93aee95f`: predicted too fast (6.83 ps vs direct 7.79 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

## Delay against VDD, per flavour (direct solid, predicted dashed, limit dotted)

![delay vs VDD, R](space/space_delay_R.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; curves below -40 C labelled (extrapolated).

![delay vs VDD, L](space/space_delay_L.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; curves below -40 C labelled (extrapolated).

![delay vs VDD, SL](space/space_delay_SL.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; curves below -40 C labelled (extrapolated).

## From -55 to 125 C: VT0, n, IS, delay, leakage

| flavour | device | temperature | VT0 (V) | n | IS (A/fin) | key |
|---|---|---|---|---|---|---|
| R | nmos_rvt | -55 C (extrapolated) | 0.3477 | 1.021 | 2.416e-07 | `94482154bd10` |
| R | nmos_rvt | -40 C | 0.3452 | 1.021 | 2.576e-07 | `1f8a11b97cd1` |
| R | nmos_rvt | 0 C | 0.3409 | 1.023 | 3.360e-07 | `39a1c8b93cb6` |
| R | nmos_rvt | 25 C | 0.3369 | 1.023 | 3.744e-07 | `731bc616685a` |
| R | nmos_rvt | 85 C | 0.3260 | 1.023 | 4.631e-07 | `2e5a963e413b` |
| R | nmos_rvt | 125 C | 0.3183 | 1.023 | 5.226e-07 | `f24a60ddd324` |
| R | pmos_rvt | -55 C (extrapolated) | 0.3353 | 1.011 | 9.835e-08 | `52929ecc4a71` |
| R | pmos_rvt | -40 C | 0.3307 | 1.013 | 1.154e-07 | `eb59f02c9f8b` |
| R | pmos_rvt | 0 C | 0.3164 | 1.021 | 1.537e-07 | `325eecee902b` |
| R | pmos_rvt | 25 C | 0.3055 | 1.024 | 1.702e-07 | `d9cdfde3f9cf` |
| R | pmos_rvt | 85 C | 0.2771 | 1.031 | 2.022e-07 | `ea5cb389820f` |
| R | pmos_rvt | 125 C | 0.2551 | 1.030 | 2.134e-07 | `06a18f732002` |
| L | nmos_lvt | -55 C (extrapolated) | 0.2830 | 1.022 | 2.728e-07 | `728d6d7b8c1b` |
| L | nmos_lvt | -40 C | 0.2809 | 1.022 | 2.947e-07 | `d8d6dda9bc84` |
| L | nmos_lvt | 0 C | 0.2744 | 1.023 | 3.503e-07 | `c57749b921fe` |
| L | nmos_lvt | 25 C | 0.2696 | 1.023 | 3.831e-07 | `a8f16fcfb33b` |
| L | nmos_lvt | 85 C | 0.2563 | 1.019 | 4.557e-07 | `bc69a60819c2` |
| L | nmos_lvt | 125 C | 0.2458 | 1.014 | 4.947e-07 | `0908c1a92c41` |
| L | pmos_lvt | -55 C (extrapolated) | 0.2822 | 1.015 | 1.310e-07 | `f829c474200b` |
| L | pmos_lvt | -40 C | 0.2758 | 1.016 | 1.397e-07 | `d5b1f8188f02` |
| L | pmos_lvt | 0 C | 0.2591 | 1.023 | 1.676e-07 | `666132ac64ba` |
| L | pmos_lvt | 25 C | 0.2476 | 1.025 | 1.813e-07 | `1d319a906443` |
| L | pmos_lvt | 85 C | 0.2171 | 1.028 | 2.057e-07 | `e475615b68de` |
| L | pmos_lvt | 125 C | 0.1942 | 1.023 | 2.158e-07 | `9f6f749aef01` |
| SL | nmos_slvt | -55 C (extrapolated) | 0.2177 | 1.015 | 2.383e-07 | `07885a672458` |
| SL | nmos_slvt | -40 C | 0.2151 | 1.014 | 2.563e-07 | `45821ac68da5` |
| SL | nmos_slvt | 0 C | 0.2070 | 1.011 | 3.028e-07 | `ab995edc4cfd` |
| SL | nmos_slvt | 25 C | 0.2015 | 1.009 | 3.316e-07 | `20c1434b4453` |
| SL | nmos_slvt | 85 C | 0.1869 | 1.005 | 3.993e-07 | `eaef4f3bdbb9` |
| SL | nmos_slvt | 125 C | 0.1763 | 1.001 | 4.417e-07 | `c8878afca9f4` |
| SL | pmos_slvt | -55 C (extrapolated) | 0.2229 | 1.019 | 1.397e-07 | `c61ef4d8bc3e` |
| SL | pmos_slvt | -40 C | 0.2164 | 1.020 | 1.479e-07 | `fa56af3707b4` |
| SL | pmos_slvt | 0 C | 0.1982 | 1.024 | 1.683e-07 | `848ac3b93ccb` |
| SL | pmos_slvt | 25 C | 0.1860 | 1.025 | 1.792e-07 | `4529bd823b8f` |
| SL | pmos_slvt | 85 C | 0.1540 | 1.022 | 2.002e-07 | `7ab821e5ec86` |
| SL | pmos_slvt | 125 C | 0.1300 | 1.012 | 2.087e-07 | `7ce702e2a2bb` |

| flavour | temperature | INVx1 fall delay at 0.30 V (ps) | key | INVx1 leakage at 0.30 V (A) | key |
|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 497.90 | `5fe2084afc98` | 1.080e-12 | `7a0a666430e1` |
| R | -40 C | 369.89 | `961d59936f16` | 1.251e-12 | `3c7dde5f64fe` |
| R | 0 C | 193.40 | `e04c3cbfa12b` | 6.480e-12 | `1f39e099afca` |
| R | 25 C | 140.37 | `422a00b3acb2` | 2.331e-11 | `7084723614c4` |
| R | 85 C | 78.40 | `72f0e237fba0` | 3.166e-10 | `9baf6c740f46` |
| R | 125 C | 58.94 | `0fc8c577aa0c` | 1.223e-09 | `dac71ef7a56f` |
| L | -55 C (extrapolated) | 46.92 | `0d8945abbc60` | 3.524e-12 | `8e8fac973f80` |
| L | -40 C | 43.54 | `da896921c4d0` | 8.811e-12 | `58c5bcfbbec2` |
| L | 0 C | 36.28 | `ac733f7f2485` | 8.771e-11 | `bb870438eb55` |
| L | 25 C | 32.78 | `563b2c69639d` | 2.889e-10 | `8a91397753d7` |
| L | 85 C | 26.60 | `442e5e1142fa` | 2.722e-09 | `184f7c9005a2` |
| L | 125 C | 23.66 | `e876c63952c7` | 8.563e-09 | `6711c19c43d3` |
| SL | -55 C (extrapolated) | 19.08 | `3b4ece8810fd` | 6.401e-11 | `328f760c2be0` |
| SL | -40 C | 18.71 | `c5d2c1895fc7` | 1.565e-10 | `864d52d41a86` |
| SL | 0 C | 17.64 | `5ea05c0e187d` | 1.121e-09 | `7b913bbcabbc` |
| SL | 25 C | 16.94 | `af4e8824b1b7` | 3.017e-09 | `daafbafb450b` |
| SL | 85 C | 15.38 | `e3bed004b7f1` | 1.938e-08 | `6bbc70d1613d` |
| SL | 125 C | 14.46 | `ea88d47ef57f` | 5.018e-08 | `9f2883733fa1` |

![temperature trends R](space/space_temp_R.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends L](space/space_temp_L.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends SL](space/space_temp_SL.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; shaded band below -40 C (extrapolated).
