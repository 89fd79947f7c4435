# ZAPEX space report: how far below 0.70 V each flavour stays predictable, -55 to 125 C

Regenerate: `make report` (after `make devices predict`). Model file `7nm_TT.pm` (BSIM-CMG OSDI), ngspice-45. Backquoted hex after a number = cache key (first 12 characters) of the ngspice run it comes from (`out/cache/<key>`). Temperatures below -40 C are outside the kit's qualified range: every figure for them is marked (extrapolated).

## Lowest VDD at which the seven cells switch rail to rail

Criterion (measured on DC transfer curves, input swept 0..VDD, side inputs sensitising): the output reaches <= 10 % and >= 90 % of VDD at the two ends, and |dVout/dVin| > 1 where Vout crosses VDD/2. Cells: INVx1, NAND2xp33, NOR3xp33, AOI22xp5, OAI211xp5, XOR2xp5, BUFx4 in the flavour's own netlists. VDD list: 0.70, 0.60, 0.50, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15 V.

A run whose DC solution fails or is non-physical is retried with other operating-point strategies (`swing.VARIANTS`); if all fail it is a failed run: the first column then says `none`, the second gives the limit over the cells that were measured and names the unmeasured ones.

| flavour | temperature | lowest VDD (V) | same, failed runs left out | first failure below | failed runs |
|---|---|---|---|---|---|
| R | -55 C (extrapolated) | none | 0.35 `c5d8ebc15c77` | OAI211xp5 at 0.30 V: output 0..100 % of VDD, gain 0.00 `217083359f3c` | AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, OAI211xp5 0.60 V, OAI211xp5 0.40 V, XOR2xp5 0.50 V, XOR2xp5 0.30 V |
| R | -40 C | none | 0.15 `387da40bb634` | all switch at every VDD of the list | AOI22xp5 0.70 V, AOI22xp5 0.60 V |
| R | 0 C | 0.15 `a9a54dd5b9dc` | 0.15 `a9a54dd5b9dc` | all switch at every VDD of the list | - |
| R | 25 C | 0.15 `8ace9bdc26f9` | 0.15 `8ace9bdc26f9` | all switch at every VDD of the list | - |
| R | 85 C | 0.15 `8db09ab187ca` | 0.15 `8db09ab187ca` | all switch at every VDD of the list | - |
| R | 125 C | 0.15 `d345e723815d` | 0.15 `d345e723815d` | all switch at every VDD of the list | - |
| L | -55 C (extrapolated) | 0.15 `479ef05758f1` | 0.15 `479ef05758f1` | all switch at every VDD of the list | - |
| L | -40 C | 0.15 `1ca3c79081bb` | 0.15 `1ca3c79081bb` | all switch at every VDD of the list | - |
| L | 0 C | 0.15 `ae27f3a9c326` | 0.15 `ae27f3a9c326` | all switch at every VDD of the list | - |
| L | 25 C | 0.15 `c938e42956b8` | 0.15 `c938e42956b8` | all switch at every VDD of the list | - |
| L | 85 C | 0.15 `05c826327687` | 0.15 `05c826327687` | all switch at every VDD of the list | - |
| L | 125 C | 0.15 `4cf51727c443` | 0.15 `4cf51727c443` | all switch at every VDD of the list | - |
| SL | -55 C (extrapolated) | 0.15 `b47312f1e16f` | 0.15 `b47312f1e16f` | all switch at every VDD of the list | - |
| SL | -40 C | 0.15 `362887af6fc1` | 0.15 `362887af6fc1` | all switch at every VDD of the list | - |
| SL | 0 C | 0.15 `2d180473a77f` | 0.15 `2d180473a77f` | all switch at every VDD of the list | - |
| SL | 25 C | 0.15 `0b4915e114b8` | 0.15 `0b4915e114b8` | all switch at every VDD of the list | - |
| SL | 85 C | 0.15 `2d44a3cf8fee` | 0.15 `2d44a3cf8fee` | all switch at every VDD of the list | - |
| SL | 125 C | 0.15 `5e2a7e21d5c3` | 0.15 `5e2a7e21d5c3` | all switch at every VDD of the list | - |

## Lowest VDD at which the predicted delay stays within 10 % of the direct transient

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF; prediction = integral C dV / I with fitted 4PM devices (see reports/predict.md). Predictable window = the longest run of consecutive VDDs of the list where all four arcs are within the bound; `lowest VDD of the list` means nothing breaks it below within the corner list. The 4PM is fitted for |VGS|, |VDS| <= 0.30..0.40 V, so the window also has an upper end; the cause above it is stated too.

| flavour | temperature | predictable from | up to | cause below | first failure above the window | cause above |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.15 V `d8e12eb6c65b` | 0.30 V `a457663c11d1` | none below (lowest VDD of the list) | +10.7 % at 0.35 V (NAND2xp33_ASAP7_75t_R, rise) `851ec25c10c2` | VDD 0.35 V beyond the 4PM fit domain of pmos_rvt (|VGS| <= 0.300 V) `52929ecc4a71`: predicted too slow |
| R | -40 C | 0.15 V `5d1f237775aa` | 0.35 V `650cbaded8c7` | none below (lowest VDD of the list) | +13.4 % at 0.40 V (NAND2xp33_ASAP7_75t_R, rise) `84706b8e59d5` | VDD 0.40 V beyond the 4PM fit domain of pmos_rvt (|VGS| <= 0.300 V) `eb59f02c9f8b`: predicted too slow |
| R | 0 C | 0.15 V `4e2e00d6caa5` | 0.40 V `0112fee5d859` | none below (lowest VDD of the list) | -11.5 % at 0.50 V (NAND2xp33_ASAP7_75t_R, fall) `1de0d68b0565` | VDD 0.50 V beyond the 4PM fit domain of nmos_rvt (|VGS| <= 0.375 V) `39a1c8b93cb6`: predicted too fast |
| R | 25 C | 0.15 V `504f35d5480b` | 0.40 V `f612b59361df` | none below (lowest VDD of the list) | -17.1 % at 0.50 V (NAND2xp33_ASAP7_75t_R, fall) `bd80ec8fe8c9` | VDD 0.50 V beyond the 4PM fit domain of nmos_rvt (|VGS| <= 0.300 V) `731bc616685a`: predicted too fast |
| R | 85 C | 0.15 V `0760614bf329` | 0.50 V `28dfd0d82f5e` | none below (lowest VDD of the list) | -13.9 % at 0.60 V (NAND2xp33_ASAP7_75t_R, fall) `fca91b23deaf` | VDD 0.60 V beyond the 4PM fit domain of nmos_rvt (|VGS| <= 0.400 V) `2e5a963e413b`: predicted too fast |
| R | 125 C | 0.15 V `45687381af5f` | 0.50 V `acd6b909eba3` | none below (lowest VDD of the list) | -13.2 % at 0.60 V (NAND2xp33_ASAP7_75t_R, fall) `beea45d8a2a1` | VDD 0.60 V beyond the 4PM fit domain of nmos_rvt (|VGS| <= 0.400 V) `f24a60ddd324`: predicted too fast |
| L | -55 C (extrapolated) | 0.15 V `aacfda83bc85` | 0.40 V `fa5fe4d4ae45` | none below (lowest VDD of the list) | -17.1 % at 0.50 V (NAND2xp33_ASAP7_75t_L, fall) `e1ac71cd71e1` | VDD 0.50 V beyond the 4PM fit domain of nmos_lvt (|VGS| <= 0.325 V) `728d6d7b8c1b`: predicted too fast |
| L | -40 C | 0.15 V `f1ff0481e878` | 0.35 V `4dda61092ef0` | none below (lowest VDD of the list) | -11.2 % at 0.40 V (NAND2xp33_ASAP7_75t_L, fall) `f2d4077e7cd1` | VDD 0.40 V beyond the 4PM fit domain of nmos_lvt (|VGS| <= 0.300 V) `d8d6dda9bc84`: predicted too fast |
| L | 0 C | 0.15 V `44de9e46c7d8` | 0.40 V `db0fc89330df` | none below (lowest VDD of the list) | -15.1 % at 0.50 V (NAND2xp33_ASAP7_75t_L, fall) `fb0e9a7d4413` | VDD 0.50 V beyond the 4PM fit domain of nmos_lvt (|VGS| <= 0.325 V) `c57749b921fe`: predicted too fast |
| L | 25 C | 0.15 V `4aa0cf93160a` | 0.40 V `79010c8b3012` | none below (lowest VDD of the list) | -14.3 % at 0.50 V (NAND2xp33_ASAP7_75t_L, fall) `636ea5d33a3f` | VDD 0.50 V beyond the 4PM fit domain of nmos_lvt (|VGS| <= 0.325 V) `a8f16fcfb33b`: predicted too fast |
| L | 85 C | 0.15 V `a584287093d2` | 0.40 V `d43639c562fb` | none below (lowest VDD of the list) | -13.0 % at 0.50 V (NAND2xp33_ASAP7_75t_L, fall) `02e84f2b39d4` | VDD 0.50 V beyond the 4PM fit domain of nmos_lvt (|VGS| <= 0.325 V) `bc69a60819c2`: predicted too fast |
| L | 125 C | 0.15 V `aa63ae74a1dd` | 0.40 V `ea1fb2a16b20` | none below (lowest VDD of the list) | -12.0 % at 0.50 V (NAND2xp33_ASAP7_75t_L, fall) `f4d0de5792ae` | VDD 0.50 V beyond the 4PM fit domain of nmos_lvt (|VGS| <= 0.325 V) `0908c1a92c41`: predicted too fast |
| SL | -55 C (extrapolated) | 0.15 V `5107747d0811` | 0.40 V `be3981b05e97` | none below (lowest VDD of the list) | -15.6 % at 0.50 V (NAND2xp33_ASAP7_75t_SL, fall) `1766e52b0750` | VDD 0.50 V beyond the 4PM fit domain of nmos_slvt (|VGS| <= 0.300 V) `07885a672458`: predicted too fast |
| SL | -40 C | 0.15 V `5dee9ce20353` | 0.40 V `f4a3e1012fa3` | none below (lowest VDD of the list) | -15.0 % at 0.50 V (NAND2xp33_ASAP7_75t_SL, fall) `a0c06263f553` | VDD 0.50 V beyond the 4PM fit domain of nmos_slvt (|VGS| <= 0.300 V) `45821ac68da5`: predicted too fast |
| SL | 0 C | 0.15 V `bf29715e4928` | 0.40 V `1761949d0afc` | none below (lowest VDD of the list) | -14.3 % at 0.50 V (NAND2xp33_ASAP7_75t_SL, fall) `141d53414f56` | VDD 0.50 V beyond the 4PM fit domain of nmos_slvt (|VGS| <= 0.300 V) `ab995edc4cfd`: predicted too fast |
| SL | 25 C | 0.15 V `0bdfd329f35f` | 0.40 V `6f2c02c352b4` | none below (lowest VDD of the list) | -13.7 % at 0.50 V (NAND2xp33_ASAP7_75t_SL, fall) `ad878cd521c9` | VDD 0.50 V beyond the 4PM fit domain of nmos_slvt (|VGS| <= 0.300 V) `20c1434b4453`: predicted too fast |
| SL | 85 C | 0.15 V `c46b33facd0e` | 0.40 V `52845ea37f23` | none below (lowest VDD of the list) | -12.8 % at 0.50 V (NAND2xp33_ASAP7_75t_SL, fall) `047cc8a34244` | VDD 0.50 V beyond the 4PM fit domain of nmos_slvt (|VGS| <= 0.300 V) `eaef4f3bdbb9`: predicted too fast |
| SL | 125 C | 0.15 V `9e91ba54eb7e` | 0.40 V `cc981cf8a774` | none below (lowest VDD of the list) | -12.7 % at 0.50 V (NAND2xp33_ASAP7_75t_SL, fall) `3b7f89319de5` | VDD 0.50 V beyond the 4PM fit domain of nmos_slvt (|VGS| <= 0.300 V) `c8878afca9f4`: predicted too fast |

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
| R | nmos_rvt | -55 C (extrapolated) | 0.3491 | 1.023 | 2.546e-07 | `94482154bd10` |
| R | nmos_rvt | -40 C | 0.3472 | 1.024 | 2.759e-07 | `1f8a11b97cd1` |
| R | nmos_rvt | 0 C | 0.3408 | 1.024 | 3.286e-07 | `39a1c8b93cb6` |
| R | nmos_rvt | 25 C | 0.3408 | 1.025 | 4.214e-07 | `731bc616685a` |
| R | nmos_rvt | 85 C | 0.3214 | 1.021 | 4.108e-07 | `2e5a963e413b` |
| R | nmos_rvt | 125 C | 0.3123 | 1.019 | 4.571e-07 | `f24a60ddd324` |
| R | pmos_rvt | -55 C (extrapolated) | 0.3361 | 1.011 | 1.025e-07 | `52929ecc4a71` |
| R | pmos_rvt | -40 C | 0.3308 | 1.012 | 1.164e-07 | `eb59f02c9f8b` |
| R | pmos_rvt | 0 C | 0.3161 | 1.020 | 1.530e-07 | `325eecee902b` |
| R | pmos_rvt | 25 C | 0.3046 | 1.020 | 1.666e-07 | `d9cdfde3f9cf` |
| R | pmos_rvt | 85 C | 0.2742 | 1.022 | 1.899e-07 | `ea5cb389820f` |
| R | pmos_rvt | 125 C | 0.2526 | 1.024 | 2.018e-07 | `06a18f732002` |
| L | nmos_lvt | -55 C (extrapolated) | 0.2824 | 1.023 | 2.618e-07 | `728d6d7b8c1b` |
| L | nmos_lvt | -40 C | 0.2824 | 1.025 | 3.072e-07 | `d8d6dda9bc84` |
| L | nmos_lvt | 0 C | 0.2735 | 1.023 | 3.377e-07 | `c57749b921fe` |
| L | nmos_lvt | 25 C | 0.2685 | 1.023 | 3.696e-07 | `a8f16fcfb33b` |
| L | nmos_lvt | 85 C | 0.2556 | 1.021 | 4.457e-07 | `bc69a60819c2` |
| L | nmos_lvt | 125 C | 0.2454 | 1.017 | 4.850e-07 | `0908c1a92c41` |
| L | pmos_lvt | -55 C (extrapolated) | 0.2838 | 1.021 | 1.387e-07 | `f829c474200b` |
| L | pmos_lvt | -40 C | 0.2776 | 1.022 | 1.484e-07 | `d5b1f8188f02` |
| L | pmos_lvt | 0 C | 0.2588 | 1.022 | 1.660e-07 | `666132ac64ba` |
| L | pmos_lvt | 25 C | 0.2467 | 1.022 | 1.772e-07 | `1d319a906443` |
| L | pmos_lvt | 85 C | 0.2168 | 1.026 | 2.034e-07 | `e475615b68de` |
| L | pmos_lvt | 125 C | 0.1937 | 1.023 | 2.120e-07 | `9f6f749aef01` |
| SL | nmos_slvt | -55 C (extrapolated) | 0.2150 | 0.996 | 2.223e-07 | `07885a672458` |
| SL | nmos_slvt | -40 C | 0.2122 | 0.994 | 2.385e-07 | `45821ac68da5` |
| SL | nmos_slvt | 0 C | 0.2059 | 1.005 | 2.958e-07 | `ab995edc4cfd` |
| SL | nmos_slvt | 25 C | 0.2002 | 1.002 | 3.238e-07 | `20c1434b4453` |
| SL | nmos_slvt | 85 C | 0.1859 | 1.000 | 3.929e-07 | `eaef4f3bdbb9` |
| SL | nmos_slvt | 125 C | 0.1775 | 1.011 | 4.511e-07 | `c8878afca9f4` |
| SL | pmos_slvt | -55 C (extrapolated) | 0.2236 | 1.022 | 1.422e-07 | `c61ef4d8bc3e` |
| SL | pmos_slvt | -40 C | 0.2172 | 1.025 | 1.504e-07 | `fa56af3707b4` |
| SL | pmos_slvt | 0 C | 0.1974 | 1.018 | 1.648e-07 | `848ac3b93ccb` |
| SL | pmos_slvt | 25 C | 0.1838 | 1.010 | 1.712e-07 | `4529bd823b8f` |
| SL | pmos_slvt | 85 C | 0.1539 | 1.021 | 1.999e-07 | `7ab821e5ec86` |
| SL | pmos_slvt | 125 C | 0.1285 | 1.006 | 2.036e-07 | `7ce702e2a2bb` |

| flavour | temperature | INVx1 fall delay at 0.30 V (ps) | key | INVx1 leakage at 0.30 V (A) | key |
|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 497.90 | `a82306836139` | 1.080e-12 | `a5b35af0810e` |
| R | -40 C | 369.87 | `f1e6fe7db918` | 1.251e-12 | `abd4308e5ad5` |
| R | 0 C | 193.41 | `6a51a076e67e` | 6.480e-12 | `4c037927d1c8` |
| R | 25 C | 140.37 | `df6af6faf83b` | 2.331e-11 | `55ccf86187dd` |
| R | 85 C | 78.40 | `a81985669cd6` | 3.166e-10 | `d440f0e6c925` |
| R | 125 C | 58.94 | `54b4ecdbc384` | 1.223e-09 | `b2d4e1dc1a6f` |
| L | -55 C (extrapolated) | 46.92 | `0fdfbed40bc8` | 3.524e-12 | `e27034bcc7fb` |
| L | -40 C | 43.54 | `7b2930ba8cda` | 8.811e-12 | `692e4af331a3` |
| L | 0 C | 36.28 | `6e6d57e6bd06` | 8.771e-11 | `a967ffa1f05b` |
| L | 25 C | 32.78 | `be7bb204c4c8` | 2.889e-10 | `14e10dbadc99` |
| L | 85 C | 26.60 | `fa9c34c3300d` | 2.722e-09 | `a378e1fbbb1e` |
| L | 125 C | 23.66 | `65447bfa19f8` | 8.563e-09 | `5cd0ad51fa6f` |
| SL | -55 C (extrapolated) | 19.08 | `fb02732cac5d` | 6.401e-11 | `510e455ce7b9` |
| SL | -40 C | 18.71 | `e230a7ae98d3` | 1.565e-10 | `e9b0d90c888b` |
| SL | 0 C | 17.64 | `d23908d4e15d` | 1.121e-09 | `f307397891a7` |
| SL | 25 C | 16.94 | `aa537cdb418a` | 3.017e-09 | `f5caac0d5d0e` |
| SL | 85 C | 15.38 | `300001803c78` | 1.938e-08 | `f9e85d543e3f` |
| SL | 125 C | 14.46 | `702cc834b0aa` | 5.018e-08 | `02ffc73ee04e` |

![temperature trends R](space/space_temp_R.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends L](space/space_temp_L.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends SL](space/space_temp_SL.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; shaded band below -40 C (extrapolated).
