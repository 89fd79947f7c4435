# ZAPEX space report: how far below 0.70 V each flavour stays predictable, -55 to 125 C

Regenerate: `make report` (after `make devices predict`). Model files `7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm` (BSIM-CMG OSDI), ngspice-45. Backquoted hex after a number = cache key (first 12 characters) of the ngspice run it comes from (`out/cache/<key>`). Temperatures below -40 C are outside the kit's qualified range: every figure for them is marked (extrapolated).

## Per process: lowest predictable VDD per flavour and temperature

Predictable = from the top VDD of the list down, INVx1 and NAND2xp33 (pin A, both edges, 20 ps, 1 fF) predicted by the ACMX integral within 10 % of the direct BSIM-CMG transient and, where `make playback` ran, the same cells on the ACMX card of that process and temperature within 10 % of BSIM-CMG; `rail` = lowest VDD where every listed cell switches rail to rail (DC transfer). Each process on its own kit card and its own ACMX fit. The per-process sections below give the first failure and its measured cause.

| flavour | temperature | tt: predictable down to (V) | tt: rail to rail (V) | ss: predictable down to (V) | ss: rail to rail (V) | ff: predictable down to (V) | ff: rail to rail (V) |
|---|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | none (0.70 V fails: prediction) | 0.15 `b6dcee927623` | none (0.70 V fails: prediction) | 0.15 `9c3925049251` | 0.60 `0dc631910748` | 0.15 `ad66ee81b3cd` |
| R | -40 C | none (0.70 V fails: prediction) | 0.15 `a0e2994af321` | none (0.70 V fails: prediction) | 0.15 `4c1e6a267187` | none (0.70 V fails: prediction and playback) | 0.15 `5a33ede676f2` |
| R | 0 C | none (0.70 V fails: prediction) | 0.15 `8aafab3a5b0b` | none (0.70 V fails: prediction) | 0.15 `5eda30b2ff53` | 0.60 `a25c82846d11` | 0.15 `97ca20855165` |
| R | 25 C | none (0.70 V fails: prediction) | 0.15 `0a3558d1e5ed` | none (0.70 V fails: prediction) | 0.15 `6755be20eafa` | 0.70 `e1a5e2054c7d` | 0.15 `dbc24c9d6a76` |
| R | 85 C | none (0.70 V fails: prediction) | 0.15 `a4e40809d060` | none (0.70 V fails: prediction) | 0.15 `6ab49d11e894` | none (0.70 V fails: prediction) | 0.15 `351b37292ade` |
| R | 125 C | none (0.70 V fails: prediction) | 0.15 `d214221f1f1e` | none (0.70 V fails: prediction) | 0.15 `7472858d406e` | none (0.70 V fails: prediction) | 0.15 `192390b7f257` |
| L | -55 C (extrapolated) | none (0.70 V fails: prediction) | 0.15 `5e3b8e265035` | none (0.70 V fails: prediction) | 0.15 `7b7d7a5bfacd` | 0.50 `98cf64f60cd4` | 0.15 `627eb8072447` |
| L | -40 C | none (0.70 V fails: prediction) | 0.15 `311e754a37d8` | none (0.70 V fails: prediction) | 0.15 `483f010ab7f6` | 0.50 `da89ca18dd15` | 0.15 `76887dfbdbf1` |
| L | 0 C | none (0.70 V fails: prediction) | 0.15 `93cf235fbe16` | none (0.70 V fails: prediction) | 0.15 `2df699760eef` | none (0.70 V fails: prediction) | 0.15 `c03c272bc66d` |
| L | 25 C | none (0.70 V fails: prediction) | 0.15 `6c2b24689c46` | none (0.70 V fails: prediction) | 0.15 `9547aa336320` | none (0.70 V fails: prediction) | 0.15 `61820eea6b52` |
| L | 85 C | none (0.70 V fails: prediction) | 0.15 `0d53b2d2aa96` | none (0.70 V fails: prediction) | 0.15 `38468b621d44` | none (0.70 V fails: prediction) | 0.15 `1d06d2144d6b` |
| L | 125 C | none (0.70 V fails: prediction) | 0.15 `f5451ca5f4cf` | none (0.70 V fails: prediction) | 0.15 `11b3f829ccdf` | none (0.70 V fails: prediction) | 0.15 `5ef52874dea1` |
| SL | -55 C (extrapolated) | none (0.70 V fails: prediction) | 0.15 `c281c9a449a1` | none (0.70 V fails: prediction and playback) | 0.15 `4b258bead69c` | none (0.70 V fails: prediction and playback) | 0.15 `142fe4a7cb78` |
| SL | -40 C | none (0.70 V fails: prediction) | 0.15 `e5d17def1619` | none (0.70 V fails: prediction and playback) | 0.15 `98237a055444` | none (0.70 V fails: prediction) | 0.15 `4df741d911ff` |
| SL | 0 C | none (0.70 V fails: prediction) | 0.15 `421b4d606b40` | none (0.70 V fails: prediction and playback) | 0.15 `9c14615d8da7` | none (0.70 V fails: prediction) | 0.15 `b9dc2f1bd89a` |
| SL | 25 C | none (0.70 V fails: prediction) | 0.15 `fcefba15c8dd` | none (0.70 V fails: prediction and playback) | 0.15 `4ee54f2190c6` | none (0.70 V fails: prediction) | 0.15 `3a1ee61b29a5` |
| SL | 85 C | none (0.70 V fails: prediction) | 0.15 `3ecdd963032a` | none (0.70 V fails: prediction) | 0.15 `e17dca16da1f` | none (0.70 V fails: prediction) | 0.15 `5b638051321f` |
| SL | 125 C | none (0.70 V fails: prediction) | 0.15 `4bb5188d9714` | none (0.70 V fails: prediction) | 0.15 `c9214c72ff7f` | none (0.70 V fails: prediction) | 0.15 `f15478eb1a2f` |

## The worst case to design for

Over every process and temperature of the list, per flavour and VDD: the corner with the slowest INVx1 (slower edge, direct transient, 20 ps / 1 fF) and the one with the largest INVx1 leakage (supply current, input low, DC). The brief's design corners are ss -55 C (extrapolated) for delay and ff 125 C for leakage; the tables say whether the runs agree and give the factor against tt 25 C.

| flavour | VDD (V) | slowest corner | its delay (ps) | tt 25 C delay (ps) | factor | ss -55 C delay (ps) | leakiest corner | its leakage (A) | tt 25 C leakage (A) | factor | ff 125 C leakage (A) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| R | 0.70 | ss 85 C | 14.53 `25341a5ff5a1` | 12.6 `e8dcc796be1d` | 1.15 | 13.91 `ecd0d6328265` | ff 125 C | 2.379e-09 `6a5d0a7c90e8` | 5.059e-11 `b6d1b6cb83a1` | 47 | 2.379e-09 `6a5d0a7c90e8` |
| R | 0.60 | ss 25 C | 17.69 `6b83f8dfb147` | 15.33 `6326b7c29ebb` | 1.15 | 17.42 `d33192ef5539` | ff 125 C | 2.219e-09 `0e1c8178f7c3` | 4.127e-11 `80d83acbaa89` | 53.8 | 2.219e-09 `0e1c8178f7c3` |
| R | 0.50 | ss -55 C (extrapolated) | 25.96 `81b50b940eb6` | 20.94 `6a5be934d67f` | 1.24 | 25.96 `81b50b940eb6` | ff 125 C | 2.067e-09 `42acb92253ad` | 3.376e-11 `ed6bc0109c82` | 61.2 | 2.067e-09 `42acb92253ad` |
| R | 0.40 | ss -55 C (extrapolated) | 66.8 `76b7b79bed7d` | 38.38 `e9152cbfc388` | 1.74 | 66.8 `76b7b79bed7d` | ff 125 C | 1.922e-09 `94354de7d1e5` | 2.768e-11 `5d0cf7f62584` | 69.4 | 1.922e-09 `94354de7d1e5` |
| R | 0.35 | ss -55 C (extrapolated) | 188.6 `087e38ae3aa7` | 66.82 `055891368af9` | 2.82 | 188.6 `087e38ae3aa7` | ff 125 C | 1.851e-09 `d5ea7e9a198f` | 2.530e-11 `98da55d70a3f` | 73.2 | 1.851e-09 `d5ea7e9a198f` |
| R | 0.30 | ss -55 C (extrapolated) | 1096 `3134c25d491a` | 177.4 `b3ee8d2b044f` | 6.18 | 1096 `3134c25d491a` | ff 125 C | 1.780e-09 `ce0cbd96b528` | 2.331e-11 `659365eeea54` | 76.4 | 1.780e-09 `ce0cbd96b528` |
| R | 0.25 | ss -55 C (extrapolated) | 1.171e+04 `55dcb257d3ea` | 792.3 `20d51f071a0e` | 14.78 | 1.171e+04 `55dcb257d3ea` | ff 125 C | 1.709e-09 `b3fb10a45493` | 2.169e-11 `e917620e2e9a` | 78.8 | 1.709e-09 `b3fb10a45493` |
| R | 0.20 | ss -55 C (extrapolated) | 1.295e+05 `41a9e8045f3e` | 4163 `1e88f0e30390` | 31.10 | 1.295e+05 `41a9e8045f3e` | ff 125 C | 1.635e-09 `637e251b42dd` | 2.026e-11 `ad03cf280f95` | 80.7 | 1.635e-09 `637e251b42dd` |
| R | 0.15 | ss -55 C (extrapolated) | 1.368e+06 `03d2e4a63531` | 2.174e+04 `ddd57daa017b` | 62.93 | 1.368e+06 `03d2e4a63531` | ff 125 C | 1.549e-09 `7f7cf0de0753` | 1.910e-11 `fef220c3a913` | 81.1 | 1.549e-09 `7f7cf0de0753` |
| L | 0.70 | ss 125 C | 12.14 `0592fb8c41c2` | 10.29 `79b20e3b3ccf` | 1.18 | 11.44 `00ab55026dc0` | ff 125 C | 1.625e-08 `8eb93ac3ba92` | 4.161e-10 `cbb1624ff010` | 39 | 1.625e-08 `8eb93ac3ba92` |
| L | 0.60 | ss 25 C | 14 `688f915c49a6` | 12.29 `ec04800ad9ee` | 1.14 | 13.75 `b1878a961e68` | ff 125 C | 1.523e-08 `02aaccf0a816` | 3.801e-10 `9b883272aa29` | 40.1 | 1.523e-08 `02aaccf0a816` |
| L | 0.50 | ss -40 C | 17.95 `4998fc15c2b0` | 15.35 `78f0319daa0c` | 1.17 | 17.94 `6926255667c4` | ff 125 C | 1.426e-08 `67116c422c8a` | 3.471e-10 `ab9132d11df3` | 41.1 | 1.426e-08 `67116c422c8a` |
| L | 0.40 | ss -55 C (extrapolated) | 30.18 `4450f219dd35` | 22.37 `77f9154921a0` | 1.35 | 30.18 `4450f219dd35` | ff 125 C | 1.331e-08 `236d5e18d168` | 3.171e-10 `776c971f9700` | 42 | 1.331e-08 `236d5e18d168` |
| L | 0.35 | ss -55 C (extrapolated) | 50.43 `075163907e44` | 30.69 `e7c657a699d2` | 1.64 | 50.43 `075163907e44` | ff 125 C | 1.284e-08 `9ee9dc2f98c1` | 3.027e-10 `869214348cc4` | 42.4 | 1.284e-08 `9ee9dc2f98c1` |
| L | 0.30 | ss -55 C (extrapolated) | 126 `948d4c0af1fb` | 49.95 `d0bf3236c9ee` | 2.52 | 126 `948d4c0af1fb` | ff 125 C | 1.238e-08 `56cd992aafdf` | 2.888e-10 `554b1dd45e58` | 42.9 | 1.238e-08 `56cd992aafdf` |
| L | 0.25 | ss -55 C (extrapolated) | 631.6 `3261c610e693` | 108.6 `0460ebc913c6` | 5.82 | 631.6 `3261c610e693` | ff 125 C | 1.190e-08 `617b6503b57b` | 2.755e-10 `ed76b998aa71` | 43.2 | 1.190e-08 `617b6503b57b` |
| L | 0.20 | ss -55 C (extrapolated) | 5775 `620e85799619` | 352.6 `3b8279cd8ee6` | 16.38 | 5775 `620e85799619` | ff 125 C | 1.140e-08 `e3c9598c3c95` | 2.623e-10 `3adc546d41b5` | 43.4 | 1.140e-08 `e3c9598c3c95` |
| L | 0.15 | ss -55 C (extrapolated) | 6.085e+04 `06b6c6e0f6d0` | 1683 `dc9ab6b22c8e` | 36.16 | 6.085e+04 `06b6c6e0f6d0` | ff 125 C | 1.081e-08 `03c94004d453` | 2.485e-10 `dda58467e603` | 43.5 | 1.081e-08 `03c94004d453` |
| SL | 0.70 | ss 125 C | 10.4 `0d8225752704` | 8.575 `db1fc72a89cb` | 1.21 | not run | ff 125 C | 9.329e-08 `575469f6d530` | 4.120e-09 `20056e529ab8` | 22.6 | 9.329e-08 `575469f6d530` |
| SL | 0.60 | ss 125 C | 11.6 `d3077a8d8d9d` | 9.902 `04f1ccd4bd32` | 1.17 | not run | ff 125 C | 8.780e-08 `53532a704a5f` | 3.822e-09 `d4f948e34d68` | 23 | 8.780e-08 `53532a704a5f` |
| SL | 0.50 | ss 85 C | 13.51 `5e44ed75b40b` | 11.99 `b76e9827a613` | 1.13 | not run | ff 125 C | 8.249e-08 `7ec8b229550d` | 3.541e-09 `76b3433acf25` | 23.3 | 8.249e-08 `7ec8b229550d` |
| SL | 0.40 | ss 85 C | 16.9 `c7b10e357f5f` | 15.43 `db7f1d67fe61` | 1.10 | not run | ff 125 C | 7.731e-08 `8cd99e4b71b2` | 3.274e-09 `73d2f4903b62` | 23.6 | 7.731e-08 `8cd99e4b71b2` |
| SL | 0.35 | tt -55 C (extrapolated) | 21.1 `2d7638120152` | 18.62 `92c5c9799993` | 1.13 | not run | ff 125 C | 7.474e-08 `f28af948bd56` | 3.145e-09 `f7f569895548` | 23.8 | 7.474e-08 `f28af948bd56` |
| SL | 0.30 | tt -55 C (extrapolated) | 31.75 `e645c78fda94` | 24.39 `85d0df590a66` | 1.30 | not run | ff 125 C | 7.215e-08 `b8263c4c33e0` | 3.017e-09 `7da8bc84dd2a` | 23.9 | 7.215e-08 `b8263c4c33e0` |
| SL | 0.25 | tt -55 C (extrapolated) | 66.85 `d170c773134d` | 36.81 `1c2fd4ca5665` | 1.82 | not run | ff 125 C | 6.950e-08 `9bc0d4425427` | 2.890e-09 `2022c0e572aa` | 24.1 | 6.950e-08 `9bc0d4425427` |
| SL | 0.20 | tt -55 C (extrapolated) | 268.4 `6c710ab78863` | 71.03 `6c9f8592b89e` | 3.78 | not run | ff 125 C | 6.667e-08 `9622d24ea9c3` | 2.761e-09 `1968e9846ea4` | 24.1 | 6.667e-08 `9622d24ea9c3` |
| SL | 0.15 | tt -55 C (extrapolated) | 2117 `e7dfa3f770d5` | 197.6 `e714a5d427a0` | 10.71 | not run | ff 125 C | 6.335e-08 `0dbbd2beafb5` | 2.623e-09 `b985b6a213bf` | 24.2 | 6.335e-08 `0dbbd2beafb5` |

Measured: the slowest corner is ss -55 C (extrapolated) in 13 of 27 flavour/VDD rows; the leakiest is ff 125 C in 27 of 27. Where another corner is named, that is the one to design for at that flavour and VDD (e.g. a hot corner is slower than a cold one at high VDD when the temperature inversion point of the flavour lies below that VDD).

## Delay and leakage against temperature at 0.30 V, per process

INVx1, slower edge of the direct transient (20 ps, 1 fF) and supply current at input low (DC).

| flavour | temperature | tt delay (ps) | ss delay (ps) | ff delay (ps) | tt leakage (A) | ss leakage (A) | ff leakage (A) |
|---|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 854 `dcba13a35035` | 1096 `3134c25d491a` | 681.6 `7f330d1847e4` | 1.194e-12 `98687da31144` | 6.821e-13 `40ebee4d4a53` | 1.421e-12 `9ef24b787eb7` |
| R | -40 C | 559.9 `9a00ad3d3323` | 801.9 `23ebef5461db` | n/a | 1.307e-12 `f816118fe041` | 1.023e-12 `d831a0a82d00` | 1.819e-12 `a211271e8e59` |
| R | 0 C | 245.5 `e1af76734a3c` | 398.8 `2fd6f4341a8c` | 191.4 `57c814ebc0e3` | 6.594e-12 `822c3f06c7f1` | 4.036e-12 `322bcc13e24a` | 1.006e-11 `0c15368ad3a6` |
| R | 25 C | 177.4 `b3ee8d2b044f` | 279.7 `793fba223317` | 129.7 `bea3081b3681` | 2.331e-11 `659365eeea54` | 1.381e-11 `0f7becb5b74a` | 3.593e-11 `e8481fa9b1a2` |
| R | 85 C | 97.83 `00004ad2900e` | 144.2 `b0b65d331464` | 72.06 `aee5dafcb744` | 3.166e-10 `873f057737fc` | 1.920e-10 `3a0fae725492` | 4.725e-10 `00ef4f0e85de` |
| R | 125 C | 72.9 `bf3185085e44` | 103.5 `a6f2d3253779` | 55.43 `6560f14e01ee` | 1.223e-09 `d162d2f6d22e` | 7.614e-10 `b2879da7a84e` | 1.780e-09 `ce0cbd96b528` |
| L | -55 C (extrapolated) | 101.2 `f0cdd2645f6d` | 126 `948d4c0af1fb` | 82.97 `0bb830e20709` | 3.467e-12 `bae750c1797a` | 2.160e-12 `10da0caf015a` | 5.457e-12 `7330a9378772` |
| L | -40 C | 85.29 `3a60bbc86f64` | 105.8 `5d33b7e9d728` | 70.22 `89fe42b9955f` | 8.868e-12 `3ba9034a9c1b` | 5.116e-12 `875e9778db78` | 1.398e-11 `e9f462083644` |
| L | 0 C | 59.52 `02b34fe71877` | 73.15 `828fca16a215` | 49.42 `1446e5bfb77a` | 8.777e-11 `0e61819153e8` | 5.070e-11 `9e90fc80e1ad` | 1.384e-10 `1f6f91422fef` |
| L | 25 C | 49.95 `d0bf3236c9ee` | 61.13 `870d6d67a485` | 41.64 `735891adb46f` | 2.888e-10 `554b1dd45e58` | 1.691e-10 `a862cc79d51d` | 4.473e-10 `f59e21a2660d` |
| L | 85 C | 36.12 `45d7b4aade6b` | 43.9 `bfacc83ac0fb` | 30.29 `6fe3e770cccd` | 2.722e-09 `070f23107d25` | 1.661e-09 `73d857cc0738` | 4.036e-09 `7f2edf26097a` |
| L | 125 C | 30.56 `9c538d159848` | 37.06 `f7af22753bfa` | 25.68 `784deb9d2ddd` | 8.563e-09 `fbfc9a45124f` | 5.376e-09 `f19f00713321` | 1.238e-08 `56cd992aafdf` |
| SL | -55 C (extrapolated) | 31.75 `e645c78fda94` | n/a | n/a | 6.401e-11 `dbc20e22f9f6` | 3.621e-11 `54b5e9e850e2` | 1.046e-10 `e78c448d4e8b` |
| SL | -40 C | 30.06 `f98b059e41d3` | n/a | 25.72 `48be3a6423a5` | 1.566e-10 `a731d8d861ea` | 8.851e-11 `a5b7d2c44dfb` | 2.536e-10 `a4c9a185df80` |
| SL | 0 C | 26.31 `47d03c4d6057` | n/a | 22.55 `848d4613973f` | 1.121e-09 `0e2f03527747` | 6.465e-10 `4401191c0d9f` | 1.764e-09 `e475efb521b5` |
| SL | 25 C | 24.39 `85d0df590a66` | n/a | 20.93 `c3163b69ad3f` | 3.017e-09 `7da8bc84dd2a` | 1.771e-09 `998677f8252a` | 4.658e-09 `c8d8dcf9d556` |
| SL | 85 C | 20.75 `a2b3bd58493e` | 24.66 `a9bfcfb45bff` | 17.81 `9a43df8eb309` | 1.938e-08 `3ea9712f2e0c` | 1.190e-08 `1ac20321bc30` | 2.861e-08 `a02e1260437a` |
| SL | 125 C | 18.87 `2dcc683b82b9` | 22.44 `9889a2df8316` | 16.19 `a2b0db208342` | 5.018e-08 `a1e0e07ef534` | 3.171e-08 `be97a2568ada` | 7.215e-08 `b8263c4c33e0` |

![delay and leakage vs temperature per process](space/space_process_temp.png)

Figure: `make report`; ngspice-45; shaded band below -40 C (extrapolated).

## Process tt (`7nm_TT.pm`)

### Lowest VDD at which the listed cells switch rail to rail

Criterion (measured on DC transfer curves, input swept 0..VDD, side inputs sensitising): the output reaches <= 10 % and >= 90 % of VDD at the two ends, and |dVout/dVin| > 1 where Vout crosses VDD/2. Cells: INVx1, NAND2xp33, NOR3xp33, AOI22xp5, OAI211xp5, XOR2xp5, BUFx4 in the flavour's own netlists. VDD list: 0.70, 0.60, 0.50, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15 V.

Each curve is a DC sweep where one of the operating-point strategies (`swing.VARIANTS`) gives a physical solution, else a slow transient ramp of the input (`decks/tran_transfer.sp`), made 10x slower until the switching voltage moves by less than 0.5 % of VDD (quasi-static). A row is a failed run only if both fail; the first column then says `none`, the second gives the limit over the cells that were measured.

| flavour | temperature | lowest VDD (V) | same, failed runs left out | first failure below | failed runs | from ramp (no DC solution) |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.15 `b6dcee927623` | 0.15 `b6dcee927623` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.20 V, AOI22xp5 0.15 V, OAI211xp5 0.50 V, OAI211xp5 0.40 V, OAI211xp5 0.35 V, OAI211xp5 0.30 V, BUFx4 0.15 V |
| R | -40 C | 0.15 `a0e2994af321` | 0.15 `a0e2994af321` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.15 V |
| R | 0 C | 0.15 `8aafab3a5b0b` | 0.15 `8aafab3a5b0b` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `0a3558d1e5ed` | 0.15 `0a3558d1e5ed` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `a4e40809d060` | 0.15 `a4e40809d060` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `d214221f1f1e` | 0.15 `d214221f1f1e` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `5e3b8e265035` | 0.15 `5e3b8e265035` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `311e754a37d8` | 0.15 `311e754a37d8` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `93cf235fbe16` | 0.15 `93cf235fbe16` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `6c2b24689c46` | 0.15 `6c2b24689c46` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `0d53b2d2aa96` | 0.15 `0d53b2d2aa96` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `f5451ca5f4cf` | 0.15 `f5451ca5f4cf` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `c281c9a449a1` | 0.15 `c281c9a449a1` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `e5d17def1619` | 0.15 `e5d17def1619` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `421b4d606b40` | 0.15 `421b4d606b40` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `fcefba15c8dd` | 0.15 `fcefba15c8dd` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `3ecdd963032a` | 0.15 `3ecdd963032a` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `4bb5188d9714` | 0.15 `4bb5188d9714` | all switch at every VDD of the list | - | - |

Check of one method against the other (1120 rows with both a DC curve and a ramp): the switching voltages differ by median 0.004 %, worst 0.859 % of VDD (R XOR2xp5, 0.15 V, -55 C (extrapolated), DC `4f747f490343`). 6 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 14 rows use the ramp because no DC strategy gave an accepted solution, 1 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.2 % (NAND2xp33, fall) `099c77229883`: predicted too fast (15.2 ps vs direct 16.9 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.3 % (NAND2xp33, fall) `b5a43034d19b`: predicted too fast (15.4 ps vs direct 17.1 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.2 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.5 % (NAND2xp33, fall) `99391fb14676`: predicted too fast (15.7 ps vs direct 17.5 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.4 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.6 % (NAND2xp33, fall) `8c46adca875a`: predicted too fast (15.8 ps vs direct 17.7 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.5 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.1 % (NAND2xp33, fall) `c0d60fdb9f2c`: predicted too fast (15.9 ps vs direct 17.9 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.4 % (NAND2xp33, fall) `07b52f525e98`: predicted too fast (15.9 ps vs direct 18 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.8 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.7 % (NAND2xp33, fall) `e9f9d00ed062`: predicted too fast (11.7 ps vs direct 13.1 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.0 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.8 % (NAND2xp33, fall) `badd0f08d04f`: predicted too fast (11.8 ps vs direct 13.2 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.2 % (NAND2xp33, fall) `ec259fa6a804`: predicted too fast (12 ps vs direct 13.5 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.8 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.4 % (NAND2xp33, fall) `52ee4f4d391a`: predicted too fast (12.1 ps vs direct 13.6 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +2.0 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.2 % (NAND2xp33, fall) `0c7feb3df93b`: predicted too fast (12.1 ps vs direct 13.8 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +2.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -13.0 % (INVx1, fall) `a855f3a91feb`: predicted too fast (7.88 ps vs direct 9.05 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction | prediction -13.8 % (INVx1, fall) `e76b09ef8ad1`: predicted too fast (5.94 ps vs direct 6.89 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +0.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -14.4 % (INVx1, fall) `441c2b263b88`: predicted too fast (5.96 ps vs direct 6.96 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -16.1 % (INVx1, fall) `673be34dea96`: predicted too fast (5.98 ps vs direct 7.12 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.8 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -17.3 % (INVx1, fall) `cf7bbbeadb18`: predicted too fast (5.96 ps vs direct 7.2 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -20.6 % (INVx1, fall) `bff9fb4a73e5`: predicted too fast (5.83 ps vs direct 7.35 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -23.0 % (INVx1, rise) `04153e8fbb40`: predicted too fast (6.83 ps vs direct 8.87 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

### Delay against VDD, per flavour (direct solid, predicted dashed, limit dotted)

![delay vs VDD, R](space/space_delay_R.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; curves below -40 C labelled (extrapolated).

![delay vs VDD, L](space/space_delay_L.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; curves below -40 C labelled (extrapolated).

![delay vs VDD, SL](space/space_delay_SL.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; curves below -40 C labelled (extrapolated).

### From -55 to 125 C: VT0, n, IS, delay, leakage

| flavour | device | temperature | VT0 (V) | n | IS (A/fin) | key |
|---|---|---|---|---|---|---|
| R | nmos_rvt | -55 C (extrapolated) | 0.3477 | 1.021 | 2.416e-07 | `94482154bd10` |
| R | nmos_rvt | -40 C | 0.3452 | 1.021 | 2.576e-07 | `1f8a11b97cd1` |
| R | nmos_rvt | 0 C | 0.3409 | 1.023 | 3.360e-07 | `39a1c8b93cb6` |
| R | nmos_rvt | 25 C | 0.3369 | 1.023 | 3.744e-07 | `731bc616685a` |
| R | nmos_rvt | 85 C | 0.3260 | 1.023 | 4.631e-07 | `2e5a963e413b` |
| R | nmos_rvt | 125 C | 0.3183 | 1.023 | 5.226e-07 | `f24a60ddd324` |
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
| L | pmos_lvt | 0 C | 0.2591 | 1.023 | 1.676e-07 | `666132ac64ba` |
| L | pmos_lvt | 25 C | 0.2476 | 1.025 | 1.813e-07 | `1d319a906443` |
| L | pmos_lvt | 85 C | 0.2171 | 1.028 | 2.057e-07 | `e475615b68de` |
| L | pmos_lvt | 125 C | 0.1942 | 1.023 | 2.158e-07 | `9f6f749aef01` |
| SL | pmos_slvt | 85 C | 0.1540 | 1.022 | 2.002e-07 | `7ab821e5ec86` |
| SL | pmos_slvt | 125 C | 0.1300 | 1.012 | 2.087e-07 | `7ce702e2a2bb` |

| flavour | temperature | INVx1 fall delay at 0.30 V (ps) | key | INVx1 leakage at 0.30 V (A) | key |
|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 636.66 | `44365ea2e01a` | 1.194e-12 | `98687da31144` |
| R | -40 C | 472.27 | `e56011fcf90b` | 1.307e-12 | `f816118fe041` |
| R | 0 C | 245.53 | `e1af76734a3c` | 6.594e-12 | `822c3f06c7f1` |
| R | 25 C | 177.39 | `b3ee8d2b044f` | 2.331e-11 | `659365eeea54` |
| R | 85 C | 97.83 | `00004ad2900e` | 3.166e-10 | `873f057737fc` |
| R | 125 C | 72.90 | `bf3185085e44` | 1.223e-09 | `d162d2f6d22e` |
| L | -55 C (extrapolated) | 57.39 | `44946b95a115` | 3.467e-12 | `bae750c1797a` |
| L | -40 C | 53.08 | `1abd28b02499` | 8.868e-12 | `3ba9034a9c1b` |
| L | 0 C | 43.84 | `8cafdc8a2215` | 8.777e-11 | `0e61819153e8` |
| L | 25 C | 39.41 | `ada5eba6ecb4` | 2.888e-10 | `554b1dd45e58` |
| L | 85 C | 31.63 | `ea89aa0b42e4` | 2.722e-09 | `070f23107d25` |
| L | 125 C | 27.96 | `27cba2726f17` | 8.563e-09 | `fbfc9a45124f` |
| SL | -55 C (extrapolated) | 21.98 | `699aba23885c` | 6.401e-11 | `dbc20e22f9f6` |
| SL | -40 C | 21.55 | `af3dbd4c4156` | 1.566e-10 | `a731d8d861ea` |
| SL | 0 C | 20.27 | `5d7815d3cebd` | 1.121e-09 | `0e2f03527747` |
| SL | 25 C | 19.46 | `fbd707237255` | 3.017e-09 | `7da8bc84dd2a` |
| SL | 85 C | 17.61 | `4ac7d37716a7` | 1.938e-08 | `3ea9712f2e0c` |
| SL | 125 C | 16.54 | `469b8ef40a65` | 5.018e-08 | `a1e0e07ef534` |

![temperature trends R](space/space_temp_R.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends L](space/space_temp_L.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends SL](space/space_temp_SL.png)

Figure: `make report`; model 7nm_TT.pm; ngspice-45; shaded band below -40 C (extrapolated).

## Process ss (`7nm_SS.pm`)

### Lowest VDD at which the listed cells switch rail to rail

Criterion (measured on DC transfer curves, input swept 0..VDD, side inputs sensitising): the output reaches <= 10 % and >= 90 % of VDD at the two ends, and |dVout/dVin| > 1 where Vout crosses VDD/2. Cells: INVx1, NAND2xp33, NOR3xp33, AOI22xp5, OAI211xp5, XOR2xp5, BUFx4 in the flavour's own netlists. VDD list: 0.70, 0.60, 0.50, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15 V.

Each curve is a DC sweep where one of the operating-point strategies (`swing.VARIANTS`) gives a physical solution, else a slow transient ramp of the input (`decks/tran_transfer.sp`), made 10x slower until the switching voltage moves by less than 0.5 % of VDD (quasi-static). A row is a failed run only if both fail; the first column then says `none`, the second gives the limit over the cells that were measured.

| flavour | temperature | lowest VDD (V) | same, failed runs left out | first failure below | failed runs | from ramp (no DC solution) |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.15 `9c3925049251` | 0.15 `9c3925049251` | all switch at every VDD of the list | - | NAND2xp33 0.15 V, AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.40 V, AOI22xp5 0.35 V, AOI22xp5 0.15 V, OAI211xp5 0.60 V, OAI211xp5 0.50 V, OAI211xp5 0.40 V, OAI211xp5 0.35 V, OAI211xp5 0.30 V, XOR2xp5 0.70 V, XOR2xp5 0.60 V, XOR2xp5 0.50 V, XOR2xp5 0.40 V, XOR2xp5 0.35 V, XOR2xp5 0.15 V, BUFx4 0.15 V |
| R | -40 C | 0.15 `4c1e6a267187` | 0.15 `4c1e6a267187` | all switch at every VDD of the list | - | AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.35 V |
| R | 0 C | 0.15 `5eda30b2ff53` | 0.15 `5eda30b2ff53` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `6755be20eafa` | 0.15 `6755be20eafa` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `6ab49d11e894` | 0.15 `6ab49d11e894` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `7472858d406e` | 0.15 `7472858d406e` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `7b7d7a5bfacd` | 0.15 `7b7d7a5bfacd` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `483f010ab7f6` | 0.15 `483f010ab7f6` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `2df699760eef` | 0.15 `2df699760eef` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `9547aa336320` | 0.15 `9547aa336320` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `38468b621d44` | 0.15 `38468b621d44` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `11b3f829ccdf` | 0.15 `11b3f829ccdf` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `4b258bead69c` | 0.15 `4b258bead69c` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `98237a055444` | 0.15 `98237a055444` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `9c14615d8da7` | 0.15 `9c14615d8da7` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `4ee54f2190c6` | 0.15 `4ee54f2190c6` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `e17dca16da1f` | 0.15 `e17dca16da1f` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `c9214c72ff7f` | 0.15 `c9214c72ff7f` | all switch at every VDD of the list | - | - |

Check of one method against the other (1112 rows with both a DC curve and a ramp): the switching voltages differ by median 0.004 %, worst 0.879 % of VDD (R XOR2xp5, 0.20 V, -55 C (extrapolated), DC `ac29eb705997`). 4 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 22 rows use the ramp because no DC strategy gave an accepted solution, 4 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.9 % (NAND2xp33, fall) `7d764dca4bc9`: predicted too fast (17.9 ps vs direct 20 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.0 % (NAND2xp33, rise) `f661a031b65a`: predicted too fast (24 ps vs direct 27 ps); ACMX on-current error of pmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +2.4 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.5 % (NAND2xp33, rise) `6dcaef9d68e7`: predicted too fast (25 ps vs direct 28.3 ps); ACMX on-current error of pmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +2.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.7 % (NAND2xp33, rise) `637b9eef9d2f`: predicted too fast (25.5 ps vs direct 28.9 ps); ACMX on-current error of pmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +3.2 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.1 % (NAND2xp33, rise) `d03a94956007`: predicted too fast (26.4 ps vs direct 30 ps); ACMX on-current error of pmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +3.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.3 % (NAND2xp33, rise) `fdc549df2211`: predicted too fast (26.8 ps vs direct 30.5 ps); ACMX on-current error of pmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +3.2 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.4 % (NAND2xp33, fall) `6b90ca87588c`: predicted too fast (13.7 ps vs direct 15.5 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.5 % (NAND2xp33, fall) `b59ddd7e3f24`: predicted too fast (13.9 ps vs direct 15.7 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.7 % (NAND2xp33, fall) `d1dd56a67d26`: predicted too fast (14.2 ps vs direct 16.1 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +2.2 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.0 % (NAND2xp33, rise) `115fad55b39f`: predicted too fast (21 ps vs direct 23.9 ps); ACMX on-current error of pmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +3.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.6 % (NAND2xp33, rise) `42d1dd04e25c`: predicted too fast (21.7 ps vs direct 24.9 ps); ACMX on-current error of pmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +3.6 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -13.0 % (NAND2xp33, rise) `dcd0fb13ea47`: predicted too fast (22 ps vs direct 25.3 ps); ACMX on-current error of pmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +3.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card |
| SL | -40 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card |
| SL | 0 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card |
| SL | 25 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card |
| SL | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -17.8 % (INVx1, fall) `02fdebde157b`: predicted too fast (7.17 ps vs direct 8.72 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -19.6 % (INVx1, fall) `9a212014a04c`: predicted too fast (7.08 ps vs direct 8.8 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

### Delay against VDD, per flavour (direct solid, predicted dashed, limit dotted)

![delay vs VDD, R](space/space_delay_R_ss.png)

Figure: `make report`; model 7nm_SS.pm; ngspice-45; curves below -40 C labelled (extrapolated).

![delay vs VDD, L](space/space_delay_L_ss.png)

Figure: `make report`; model 7nm_SS.pm; ngspice-45; curves below -40 C labelled (extrapolated).

![delay vs VDD, SL](space/space_delay_SL_ss.png)

Figure: `make report`; model 7nm_SS.pm; ngspice-45; curves below -40 C labelled (extrapolated).

### From -55 to 125 C: VT0, n, IS, delay, leakage

| flavour | device | temperature | VT0 (V) | n | IS (A/fin) | key |
|---|---|---|---|---|---|---|
| R | nmos_rvt | -55 C (extrapolated) | 0.3545 | 1.021 | 1.942e-07 | `d3da8ed07a33` |
| R | nmos_rvt | -40 C | 0.3527 | 1.021 | 2.091e-07 | `fb0ae14ea8e4` |
| R | nmos_rvt | 0 C | 0.3487 | 1.023 | 2.688e-07 | `279ffadc69e5` |
| R | nmos_rvt | 25 C | 0.3450 | 1.023 | 3.000e-07 | `32928fd7b5c7` |
| R | nmos_rvt | 85 C | 0.3346 | 1.023 | 3.731e-07 | `db6119486fa5` |
| R | nmos_rvt | 100 C | 0.3318 | 1.023 | 3.914e-07 | `368c15cb7b1a` |
| R | nmos_rvt | 125 C | 0.3270 | 1.023 | 4.215e-07 | `509d8d6a015d` |
| R | pmos_rvt | 0 C | 0.3158 | 1.022 | 1.199e-07 | `66ce77107c69` |
| R | pmos_rvt | 25 C | 0.3049 | 1.025 | 1.325e-07 | `d57800924aa9` |
| R | pmos_rvt | 85 C | 0.2763 | 1.031 | 1.570e-07 | `cdbe47d4fb48` |
| R | pmos_rvt | 100 C | 0.2683 | 1.031 | 1.606e-07 | `571b8922e486` |
| R | pmos_rvt | 125 C | 0.2540 | 1.030 | 1.645e-07 | `5283da51705d` |
| L | nmos_lvt | -55 C (extrapolated) | 0.2903 | 1.022 | 2.249e-07 | `83757b9980e4` |
| L | nmos_lvt | -40 C | 0.2881 | 1.021 | 2.381e-07 | `bbc016ea0537` |
| L | nmos_lvt | 0 C | 0.2827 | 1.023 | 2.880e-07 | `db0479201298` |
| L | nmos_lvt | 25 C | 0.2784 | 1.023 | 3.164e-07 | `130c09384294` |
| L | nmos_lvt | 85 C | 0.2667 | 1.023 | 3.832e-07 | `3e0d8791f781` |
| L | nmos_lvt | 100 C | 0.2635 | 1.022 | 3.996e-07 | `3a73da735b0c` |
| L | nmos_lvt | 125 C | 0.2572 | 1.021 | 4.220e-07 | `242b33bedd9e` |
| L | pmos_lvt | 0 C | 0.2586 | 1.023 | 1.319e-07 | `496c4e6a4f81` |
| L | pmos_lvt | 25 C | 0.2470 | 1.026 | 1.423e-07 | `9b3cf176a85e` |
| L | pmos_lvt | 85 C | 0.2161 | 1.028 | 1.600e-07 | `cb43e9c0fdd8` |
| L | pmos_lvt | 100 C | 0.2077 | 1.027 | 1.632e-07 | `3203b2aae6f4` |
| L | pmos_lvt | 125 C | 0.1930 | 1.023 | 1.672e-07 | `2da51d838b9e` |
| SL | pmos_slvt | 25 C | 0.1853 | 1.026 | 1.402e-07 | `9aa299d3822c` |
| SL | pmos_slvt | 85 C | 0.1528 | 1.021 | 1.556e-07 | `828f17cd6561` |
| SL | pmos_slvt | 100 C | 0.1440 | 1.018 | 1.583e-07 | `8ad3a3d2dfda` |
| SL | pmos_slvt | 125 C | 0.1286 | 1.010 | 1.618e-07 | `40b79604bd34` |

| flavour | temperature | INVx1 fall delay at 0.30 V (ps) | key | INVx1 leakage at 0.30 V (A) | key |
|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 1096.33 | `3134c25d491a` | 6.821e-13 | `40ebee4d4a53` |
| R | -40 C | 801.92 | `23ebef5461db` | 1.023e-12 | `d831a0a82d00` |
| R | 0 C | 398.79 | `2fd6f4341a8c` | 4.036e-12 | `322bcc13e24a` |
| R | 25 C | 279.67 | `793fba223317` | 1.381e-11 | `0f7becb5b74a` |
| R | 85 C | 144.24 | `b0b65d331464` | 1.920e-10 | `3a0fae725492` |
| R | 125 C | 103.51 | `a6f2d3253779` | 7.614e-10 | `b2879da7a84e` |
| L | -55 C (extrapolated) | nan | `-` | 2.160e-12 | `10da0caf015a` |
| L | -40 C | 74.65 | `7eeb492cf386` | 5.116e-12 | `875e9778db78` |
| L | 0 C | 60.08 | `2f1866c85b77` | 5.070e-11 | `9e90fc80e1ad` |
| L | 25 C | 53.14 | `f908f0f942f3` | 1.691e-10 | `a862cc79d51d` |
| L | 85 C | 41.21 | `4777f18db136` | 1.661e-09 | `73d857cc0738` |
| L | 125 C | 35.76 | `fa600441ef49` | 5.376e-09 | `f19f00713321` |
| SL | -55 C (extrapolated) | nan | `-` | 3.621e-11 | `54b5e9e850e2` |
| SL | -40 C | nan | `-` | 8.851e-11 | `a5b7d2c44dfb` |
| SL | 0 C | nan | `-` | 6.465e-10 | `4401191c0d9f` |
| SL | 25 C | nan | `-` | 1.771e-09 | `998677f8252a` |
| SL | 85 C | 21.36 | `f2250cc8a691` | 1.190e-08 | `1ac20321bc30` |
| SL | 125 C | 19.94 | `c854f5e47564` | 3.171e-08 | `be97a2568ada` |

![temperature trends R](space/space_temp_R_ss.png)

Figure: `make report`; model 7nm_SS.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends L](space/space_temp_L_ss.png)

Figure: `make report`; model 7nm_SS.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends SL](space/space_temp_SL_ss.png)

Figure: `make report`; model 7nm_SS.pm; ngspice-45; shaded band below -40 C (extrapolated).

## Process ff (`7nm_FF.pm`)

### Lowest VDD at which the listed cells switch rail to rail

Criterion (measured on DC transfer curves, input swept 0..VDD, side inputs sensitising): the output reaches <= 10 % and >= 90 % of VDD at the two ends, and |dVout/dVin| > 1 where Vout crosses VDD/2. Cells: INVx1, NAND2xp33, NOR3xp33, AOI22xp5, OAI211xp5, XOR2xp5, BUFx4 in the flavour's own netlists. VDD list: 0.70, 0.60, 0.50, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15 V.

Each curve is a DC sweep where one of the operating-point strategies (`swing.VARIANTS`) gives a physical solution, else a slow transient ramp of the input (`decks/tran_transfer.sp`), made 10x slower until the switching voltage moves by less than 0.5 % of VDD (quasi-static). A row is a failed run only if both fail; the first column then says `none`, the second gives the limit over the cells that were measured.

| flavour | temperature | lowest VDD (V) | same, failed runs left out | first failure below | failed runs | from ramp (no DC solution) |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.15 `ad66ee81b3cd` | 0.15 `ad66ee81b3cd` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.20 V, AOI22xp5 0.15 V, OAI211xp5 0.35 V, OAI211xp5 0.30 V |
| R | -40 C | 0.15 `5a33ede676f2` | 0.15 `5a33ede676f2` | all switch at every VDD of the list | - | - |
| R | 0 C | 0.15 `97ca20855165` | 0.15 `97ca20855165` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `dbc24c9d6a76` | 0.15 `dbc24c9d6a76` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `351b37292ade` | 0.15 `351b37292ade` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `192390b7f257` | 0.15 `192390b7f257` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `627eb8072447` | 0.15 `627eb8072447` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `76887dfbdbf1` | 0.15 `76887dfbdbf1` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `c03c272bc66d` | 0.15 `c03c272bc66d` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `61820eea6b52` | 0.15 `61820eea6b52` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `1d06d2144d6b` | 0.15 `1d06d2144d6b` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `5ef52874dea1` | 0.15 `5ef52874dea1` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `142fe4a7cb78` | 0.15 `142fe4a7cb78` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `4df741d911ff` | 0.15 `4df741d911ff` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `b9dc2f1bd89a` | 0.15 `b9dc2f1bd89a` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `3a1ee61b29a5` | 0.15 `3a1ee61b29a5` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `5b638051321f` | 0.15 `5b638051321f` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `f15478eb1a2f` | 0.15 `f15478eb1a2f` | all switch at every VDD of the list | - | - |

Check of one method against the other (1127 rows with both a DC curve and a ramp): the switching voltages differ by median 0.003 %, worst 0.826 % of VDD (R XOR2xp5, 0.15 V, -55 C (extrapolated), DC `f32e77bce315`). 3 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 7 rows use the ramp because no DC strategy gave an accepted solution, 2 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.70 V `351ccc6e6c53` | 0.60 V `8eff1ceea0e1` | 0.50 V | prediction | prediction -10.5 % (NAND2xp33, fall) `df8329014db8`: predicted too fast (25.1 ps vs direct 28.1 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: -2.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | -40 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear); playback failed (INVx1 cell_rise): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card |
| R | 0 C | 0.70 V `e3da67b1954d` | 0.60 V `dbc3809c0826` | 0.50 V | prediction | prediction -10.6 % (NAND2xp33, fall) `5b5cdc3a7649`: predicted too fast (25.1 ps vs direct 28.1 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: -1.6 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 25 C | 0.70 V `2fb907707018` | 0.70 V `2fb907707018` | 0.60 V | prediction | prediction -10.0 % (NAND2xp33, fall) `d2c0990ae5a0`: predicted too fast (17.3 ps vs direct 19.2 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +0.2 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.3 % (NAND2xp33, fall) `a40c6cb9de5d`: predicted too fast (13.6 ps vs direct 15.2 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.7 % (NAND2xp33, fall) `f319d9cf87ec`: predicted too fast (13.6 ps vs direct 15.2 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -55 C (extrapolated) | 0.70 V `854a63383b24` | 0.50 V `87712ff1761d` | 0.40 V | prediction | prediction -10.8 % (NAND2xp33, fall) `cb994604369c`: predicted too fast (26.7 ps vs direct 29.9 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: -1.8 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -40 C | 0.70 V `4e5466993006` | 0.50 V `7448a65e7e93` | 0.40 V | prediction | prediction -10.8 % (NAND2xp33, fall) `ae891ca7a2f7`: predicted too fast (26.5 ps vs direct 29.7 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: -1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.3 % (NAND2xp33, fall) `cb728c54a057`: predicted too fast (10.2 ps vs direct 11.4 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.7 % (NAND2xp33, fall) `2142ecc8f0e7`: predicted too fast (10.3 ps vs direct 11.5 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +2.0 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.8 % (NAND2xp33, fall) `04734584dcda`: predicted too fast (10.3 ps vs direct 11.7 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -13.6 % (INVx1, rise) `ab9bf8457482`: predicted too fast (7.64 ps vs direct 8.84 ps); ACMX on-current error of pmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +3.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear); playback failed (INVx1 cell_rise): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card |
| SL | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -16.2 % (INVx1, fall) `52405f31bf9d`: predicted too fast (4.88 ps vs direct 5.82 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.8 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -18.5 % (INVx1, fall) `8b51764b03d6`: predicted too fast (4.87 ps vs direct 5.97 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -20.1 % (INVx1, fall) `32fcf7c2314d`: predicted too fast (4.83 ps vs direct 6.05 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -24.2 % (INVx1, fall) `bb47a0321b38`: predicted too fast (4.7 ps vs direct 6.2 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -27.6 % (INVx1, rise) `81caafdbd2c2`: predicted too fast (5.48 ps vs direct 7.57 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.6 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

### Delay against VDD, per flavour (direct solid, predicted dashed, limit dotted)

![delay vs VDD, R](space/space_delay_R_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; curves below -40 C labelled (extrapolated).

![delay vs VDD, L](space/space_delay_L_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; curves below -40 C labelled (extrapolated).

![delay vs VDD, SL](space/space_delay_SL_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; curves below -40 C labelled (extrapolated).

### From -55 to 125 C: VT0, n, IS, delay, leakage

| flavour | device | temperature | VT0 (V) | n | IS (A/fin) | key |
|---|---|---|---|---|---|---|
| R | nmos_rvt | -55 C (extrapolated) | 0.3422 | 1.021 | 2.998e-07 | `2f9cb296a33c` |
| R | nmos_rvt | -40 C | 0.3394 | 1.021 | 3.196e-07 | `319defb7f239` |
| R | nmos_rvt | 0 C | 0.3349 | 1.023 | 4.163e-07 | `15f1885ac52d` |
| R | nmos_rvt | 25 C | 0.3307 | 1.023 | 4.616e-07 | `9507feddce3d` |
| R | nmos_rvt | 85 C | 0.3198 | 1.023 | 5.671e-07 | `db981f914a88` |
| R | nmos_rvt | 125 C | 0.3122 | 1.023 | 6.375e-07 | `c2d9ea02bfb6` |
| R | pmos_rvt | 0 C | 0.3177 | 1.021 | 1.982e-07 | `ee64bacb2af9` |
| R | pmos_rvt | 25 C | 0.3069 | 1.024 | 2.187e-07 | `a4172905e84f` |
| R | pmos_rvt | 85 C | 0.2785 | 1.030 | 2.590e-07 | `b2a5ba2b38f8` |
| R | pmos_rvt | 125 C | 0.2573 | 1.030 | 2.772e-07 | `c4dfd3018e65` |
| L | nmos_lvt | -55 C (extrapolated) | 0.2774 | 1.021 | 3.323e-07 | `d098884a7180` |
| L | nmos_lvt | -40 C | 0.2751 | 1.022 | 3.580e-07 | `80dab79cd61e` |
| L | nmos_lvt | 0 C | 0.2678 | 1.022 | 4.212e-07 | `fff9e9f27220` |
| L | nmos_lvt | 25 C | 0.2629 | 1.021 | 4.600e-07 | `8075342b508a` |
| L | nmos_lvt | 85 C | 0.2494 | 1.017 | 5.443e-07 | `33682ec3532f` |
| L | nmos_lvt | 125 C | 0.2390 | 1.011 | 5.905e-07 | `15629084089f` |
| L | pmos_lvt | 0 C | 0.2602 | 1.022 | 2.122e-07 | `26211829e4a0` |
| L | pmos_lvt | 25 C | 0.2488 | 1.025 | 2.303e-07 | `68774bd8fff4` |
| L | pmos_lvt | 85 C | 0.2189 | 1.027 | 2.643e-07 | `981f4c1e8318` |
| L | pmos_lvt | 125 C | 0.1968 | 1.025 | 2.802e-07 | `60af8269a442` |
| SL | pmos_slvt | 85 C | 0.1559 | 1.022 | 2.574e-07 | `bda85d27dde9` |
| SL | pmos_slvt | 125 C | 0.1328 | 1.015 | 2.714e-07 | `d1fa01814f13` |

| flavour | temperature | INVx1 fall delay at 0.30 V (ps) | key | INVx1 leakage at 0.30 V (A) | key |
|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 399.92 | `8cd430afa5f6` | 1.421e-12 | `9ef24b787eb7` |
| R | -40 C | nan | `-` | 1.819e-12 | `a211271e8e59` |
| R | 0 C | 165.07 | `edeecd8952a8` | 1.006e-11 | `0c15368ad3a6` |
| R | 25 C | 122.89 | `c0fb5ca1881b` | 3.593e-11 | `e8481fa9b1a2` |
| R | 85 C | 72.06 | `aee5dafcb744` | 4.725e-10 | `00ef4f0e85de` |
| R | 125 C | 55.43 | `6560f14e01ee` | 1.780e-09 | `ce0cbd96b528` |
| L | -55 C (extrapolated) | 43.22 | `f603506df462` | 5.457e-12 | `7330a9378772` |
| L | -40 C | 40.36 | `1c4b599b2165` | 1.398e-11 | `e9f462083644` |
| L | 0 C | 34.19 | `b4856bc5133b` | 1.384e-10 | `1f6f91422fef` |
| L | 25 C | 31.18 | `c43737d84b5b` | 4.473e-10 | `f59e21a2660d` |
| L | 85 C | 25.75 | `8d0472bd8dfa` | 4.036e-09 | `7f2edf26097a` |
| L | 125 C | 23.09 | `807de9f89dcb` | 1.238e-08 | `56cd992aafdf` |
| SL | -55 C (extrapolated) | nan | `-` | 1.046e-10 | `e78c448d4e8b` |
| SL | -40 C | 18.23 | `b0672b2e5b6e` | 2.536e-10 | `a4c9a185df80` |
| SL | 0 C | 17.21 | `ab99c90b213b` | 1.764e-09 | `e475efb521b5` |
| SL | 25 C | 16.57 | `86d695c4daf5` | 4.658e-09 | `c8d8dcf9d556` |
| SL | 85 C | 15.12 | `3a4faaf8892c` | 2.861e-08 | `a02e1260437a` |
| SL | 125 C | 14.28 | `828fd54ac622` | 7.215e-08 | `b8263c4c33e0` |

![temperature trends R](space/space_temp_R_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends L](space/space_temp_L_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends SL](space/space_temp_SL_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

