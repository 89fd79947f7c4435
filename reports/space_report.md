# ZAPEX space report: how far below 0.70 V each flavour stays predictable, -55 to 125 C

Regenerate: `make report` (after `make devices predict`). Model files `7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm` (BSIM-CMG OSDI), ngspice-45. Backquoted hex after a number = cache key (first 12 characters) of the ngspice run it comes from (`out/cache/<key>`). Temperatures below -40 C are outside the kit's qualified range: every figure for them is marked (extrapolated).

## Per process: lowest predictable VDD per flavour and temperature

Predictable = from the top VDD of the list down, INVx1 and NAND2xp33 (pin A, both edges, 20 ps, 1 fF) predicted by the ACMX integral within 10 % of the direct BSIM-CMG transient and, where `make playback` ran, the same cells on the ACMX card of that process and temperature within 10 % of BSIM-CMG; `rail` = lowest VDD where every listed cell switches rail to rail (DC transfer). Each process on its own kit card and its own ACMX fit. The per-process sections below give the first failure and its measured cause.

| flavour | temperature | tt: predictable down to (V) | tt: rail to rail (V) | ss: predictable down to (V) | ss: rail to rail (V) | ff: predictable down to (V) | ff: rail to rail (V) |
|---|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.30 `86dc036f3c47` | 0.15 `6d7ca481fa02` | 0.30 `c1bf82a80ece` | 0.15 `1ff93692ef2d` | 0.25 `027f5f511c17` | 0.15 `1939c5b03c0a` |
| R | -40 C | 0.30 `51389b7d532a` | 0.15 `387da40bb634` | 0.30 `0c60e4e8c506` | 0.15 `aec861a12381` | 0.25 `cfaaf7ee94a4` | 0.40 `490d4797faa8` |
| R | 0 C | 0.25 `0e091a99aad3` | 0.15 `a9a54dd5b9dc` | 0.25 `4f585ebc50ef` | 0.15 `255234f9c3ed` | 0.25 `df6bdb4f8a49` | 0.15 `1c08f6ea725d` |
| R | 25 C | 0.20 `f7e1b08028c8` | 0.15 `8ace9bdc26f9` | 0.25 `71ead02fe2be` | 0.15 `e341e46beab6` | 0.20 `0e175d48054b` | 0.15 `33b7ac235fe1` |
| R | 85 C | 0.20 `04ea10fb1f76` | 0.15 `8db09ab187ca` | 0.20 `3d8446635baf` | 0.15 `b6b033d1ee46` | 0.15 `bfaa4816b620` | 0.15 `6759f3ba5a68` |
| R | 125 C | 0.15 `696d23a23d5c` | 0.15 `d345e723815d` | 0.15 `7311d959d45b` | 0.15 `52ec2f946357` | 0.15 `715dbc7b0160` | 0.15 `24030bc13715` |
| L | -55 C (extrapolated) | 0.20 `e90c44113a81` | 0.15 `479ef05758f1` | 0.25 `8eb61f392d3b` | 0.15 `0bcec4d68389` | 0.20 `f661f9f757e0` | 0.15 `fdd6943b0b43` |
| L | -40 C | 0.20 `1b1980073eec` | 0.15 `1ca3c79081bb` | 0.25 `1fe17b8b43a4` | 0.15 `2340a138ae4d` | 0.20 `eb00f459488d` | 0.15 `cc044b35edec` |
| L | 0 C | 0.15 `41ba564a2269` | 0.15 `ae27f3a9c326` | 0.15 `5b421e334ea4` | 0.15 `edcc11f9cba3` | 0.20 `e6150ae5ed22` | 0.15 `837a92e26847` |
| L | 25 C | 0.15 `30a226a1cbc3` | 0.15 `c938e42956b8` | 0.15 `9aeec24e6fa7` | 0.15 `3b3a4dc08be1` | 0.15 `fe798fa503bd` | 0.15 `491f8885b7b6` |
| L | 85 C | 0.15 `e39c32fad004` | 0.15 `05c826327687` | 0.15 `3225e5230937` | 0.15 `f7f118c8d392` | 0.15 `70bd9c8aa130` | 0.15 `4617403ef017` |
| L | 125 C | 0.15 `8a6144ac62b6` | 0.15 `4cf51727c443` | 0.15 `229ae7dc1bd6` | 0.15 `49e909681231` | 0.15 `f2602d855758` | 0.15 `0482365a1856` |
| SL | -55 C (extrapolated) | 0.15 `2fe6f706ecfa` | 0.15 `b47312f1e16f` | 0.15 `b5b264850c8d` | 0.15 `574ddcb98394` | 0.15 `8dd692826ceb` | 0.15 `89d1a600388d` |
| SL | -40 C | 0.15 `637844904133` | 0.15 `362887af6fc1` | 0.15 `fffebafcac24` | 0.15 `1abcb1f85a9c` | 0.15 `33e176a2bc75` | 0.15 `a91f44750377` |
| SL | 0 C | 0.15 `c9df31753ba7` | 0.15 `2d180473a77f` | 0.15 `10202acd7f23` | 0.15 `a4133d4fba7f` | 0.15 `92ffcd4f851e` | 0.15 `5cf78c7ffc67` |
| SL | 25 C | 0.15 `d2d12bafe40e` | 0.15 `0b4915e114b8` | 0.15 `62d909a05f85` | 0.15 `b41c7703ff50` | 0.15 `713f081bdaf8` | 0.15 `2ce241268fe3` |
| SL | 85 C | 0.15 `f3a177d137c2` | 0.15 `2d44a3cf8fee` | 0.35 `4f1b02922148` | 0.15 `0d73c17a493b` | none (0.70 V fails: prediction) | 0.15 `1e669e9b8441` |
| SL | 125 C | none (0.70 V fails: prediction) | 0.15 `5e2a7e21d5c3` | 0.15 `34d0e9640bc0` | 0.15 `b50f74c8a4af` | none (0.70 V fails: prediction) | 0.15 `9272a982311f` |

## The worst case to design for

Over every process and temperature of the list, per flavour and VDD: the corner with the slowest INVx1 (slower edge, direct transient, 20 ps / 1 fF) and the one with the largest INVx1 leakage (supply current, input low, DC). The brief's design corners are ss -55 C (extrapolated) for delay and ff 125 C for leakage; the tables say whether the runs agree and give the factor against tt 25 C.

| flavour | VDD (V) | slowest corner | its delay (ps) | tt 25 C delay (ps) | factor | ss -55 C delay (ps) | leakiest corner | its leakage (A) | tt 25 C leakage (A) | factor | ff 125 C leakage (A) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| R | 0.70 | ss 85 C | 12.81 `5c89b6f667fb` | 11.25 `eda8f70c2fef` | 1.14 | 12.5 `87988dc67b43` | ff 125 C | 2.380e-09 `d44e6ae1bc96` | 5.048e-11 `b14e1a8b9809` | 47.1 | 2.380e-09 `d44e6ae1bc96` |
| R | 0.60 | ss 0 C | 15.57 `9bc31f17516a` | 13.69 `388ccc583d25` | 1.14 | 15.46 `d9fc5b394f7d` | ff 125 C | 2.219e-09 `209c6535aa80` | 4.150e-11 `4769e48186c3` | 53.5 | 2.219e-09 `209c6535aa80` |
| R | 0.50 | ss -55 C (extrapolated) | 22.33 `a2ad4603c13f` | 18.26 `2ff3080d2502` | 1.22 | 22.33 `a2ad4603c13f` | ff 125 C | 2.067e-09 `454760444126` | 3.376e-11 `ac7fecadd136` | 61.2 | 2.067e-09 `454760444126` |
| R | 0.40 | ss -55 C (extrapolated) | 54.29 `5098ec235075` | 32.03 `065085e5b88c` | 1.69 | 54.29 `5098ec235075` | ff 125 C | 1.922e-09 `ce0c301aa9f4` | 2.780e-11 `17af7ed72fe5` | 69.1 | 1.922e-09 `ce0c301aa9f4` |
| R | 0.35 | ss -55 C (extrapolated) | 149.1 `8466bddead20` | 54.26 `c198995edb23` | 2.75 | 149.1 `8466bddead20` | ff 125 C | 1.851e-09 `accb584e4698` | 2.530e-11 `7846c28da1a2` | 73.2 | 1.851e-09 `accb584e4698` |
| R | 0.30 | ss -55 C (extrapolated) | 855.2 `d41a76506586` | 140.4 `35b681c3749d` | 6.09 | 855.2 `d41a76506586` | ff 125 C | 1.780e-09 `217d741bafb5` | 2.331e-11 `55ccf86187dd` | 76.4 | 1.780e-09 `217d741bafb5` |
| R | 0.25 | ss -55 C (extrapolated) | 9092 `ade084828b72` | 618.5 `0baa22b8977e` | 14.70 | 9092 `ade084828b72` | ff 125 C | 1.709e-09 `cee947919576` | 2.166e-11 `1494c41b6267` | 78.9 | 1.709e-09 `cee947919576` |
| R | 0.20 | ss -55 C (extrapolated) | 1.005e+05 `0ee96988c863` | 3239 `f7e1b08028c8` | 31.01 | 1.005e+05 `0ee96988c863` | ff 125 C | 1.635e-09 `e2667f495792` | 2.024e-11 `9fc58b9a94c0` | 80.8 | 1.635e-09 `e2667f495792` |
| R | 0.15 | ss -55 C (extrapolated) | 1.062e+06 `620dcccda8b3` | 1.691e+04 `c0fd31ae7767` | 62.81 | 1.062e+06 `620dcccda8b3` | ff 125 C | 1.549e-09 `29eb9dfdab88` | 1.904e-11 `76ff702158a3` | 81.3 | 1.549e-09 `29eb9dfdab88` |
| L | 0.70 | ss 125 C | 10.57 `b842a9ecdee3` | 9.089 `5e12f07abe0b` | 1.16 | 10.15 `e0d9a9a245f1` | ff 125 C | 1.625e-08 `333c7355b77d` | 4.164e-10 `4dafca37c130` | 39 | 1.625e-08 `333c7355b77d` |
| L | 0.60 | ss 0 C | 12.44 `bb8d6175c484` | 10.94 `00a3f3cca588` | 1.14 | 12.35 `460c9fd25671` | ff 125 C | 1.523e-08 `e46e969e7372` | 3.802e-10 `a54a0d6c6716` | 40.1 | 1.523e-08 `e46e969e7372` |
| L | 0.50 | ss -55 C (extrapolated) | 15.87 `a66dd2632961` | 13.67 `656aa069968d` | 1.16 | 15.87 `a66dd2632961` | ff 125 C | 1.426e-08 `4356735908c8` | 3.471e-10 `a5565d7de423` | 41.1 | 1.426e-08 `4356735908c8` |
| L | 0.40 | ss -55 C (extrapolated) | 25.63 `9d49512f077b` | 19.35 `bbdc4935ac18` | 1.32 | 25.63 `9d49512f077b` | ff 125 C | 1.331e-08 `4a71524ab27d` | 3.172e-10 `8ecabf03070c` | 42 | 1.331e-08 `4a71524ab27d` |
| L | 0.35 | ss -55 C (extrapolated) | 41.49 `360947e0c662` | 25.93 `b84185e33b50` | 1.60 | 41.49 `360947e0c662` | ff 125 C | 1.284e-08 `c20a25ca19d3` | 3.027e-10 `a3d6cb763c41` | 42.4 | 1.284e-08 `c20a25ca19d3` |
| L | 0.30 | ss -55 C (extrapolated) | 100.3 `6cb1e2701f6e` | 41.02 `b7224e5864ac` | 2.45 | 100.3 `6cb1e2701f6e` | ff 125 C | 1.238e-08 `5f7d9e38911b` | 2.889e-10 `14e10dbadc99` | 42.8 | 1.238e-08 `5f7d9e38911b` |
| L | 0.25 | ss -55 C (extrapolated) | 493.5 `1ee0f8e48a2d` | 86.69 `52b7cce0dc30` | 5.69 | 493.5 `1ee0f8e48a2d` | ff 125 C | 1.190e-08 `6c154e05e740` | 2.756e-10 `c680b77f0938` | 43.2 | 1.190e-08 `6c154e05e740` |
| L | 0.20 | ss -55 C (extrapolated) | 4492 `39ff8eadefaa` | 276.6 `224ee79003e1` | 16.24 | 4492 `39ff8eadefaa` | ff 125 C | 1.140e-08 `8e892cd2b482` | 2.623e-10 `aaf8e98fb90a` | 43.4 | 1.140e-08 `8e892cd2b482` |
| L | 0.15 | ss -55 C (extrapolated) | 4.726e+04 `9399e87958cb` | 1311 `30a226a1cbc3` | 36.06 | 4.726e+04 `9399e87958cb` | ff 125 C | 1.081e-08 `1eea7949b94c` | 2.485e-10 `80f0930622ba` | 43.5 | 1.081e-08 `1eea7949b94c` |
| SL | 0.70 | ss 125 C | 9.056 `9b7b6db75a28` | 7.557 `edc188c4164f` | 1.20 | 8.289 `0590cf5d4ecf` | ff 125 C | 9.329e-08 `97330a64f2c4` | 4.120e-09 `cc6fd203f127` | 22.6 | 9.329e-08 `97330a64f2c4` |
| SL | 0.60 | ss 85 C | 10.09 `ff23c36ea9a9` | 8.733 `12b715b0e16b` | 1.16 | 9.824 `a61120c3b663` | ff 125 C | 8.780e-08 `876278a840bf` | 3.822e-09 `96b1879d9211` | 23 | 8.780e-08 `876278a840bf` |
| SL | 0.50 | ss -40 C | 12.23 `d1607d188ecc` | 10.62 `c04eb371b5bb` | 1.15 | 12.23 `c5dcfba559f4` | ff 125 C | 8.249e-08 `768191ba19e1` | 3.541e-09 `33f139f54f2d` | 23.3 | 8.249e-08 `768191ba19e1` |
| SL | 0.40 | ss -55 C (extrapolated) | 16.5 `d8d8e4823958` | 13.66 `2324c2038375` | 1.21 | 16.5 `d8d8e4823958` | ff 125 C | 7.731e-08 `6b6bcdddbbb1` | 3.274e-09 `fbef0cf0febe` | 23.6 | 7.731e-08 `6b6bcdddbbb1` |
| SL | 0.35 | ss -55 C (extrapolated) | 21.14 `1f043c35f718` | 16.26 `c85468505271` | 1.30 | 21.14 `1f043c35f718` | ff 125 C | 7.474e-08 `d1d4d883f31a` | 3.145e-09 `6778db96c18d` | 23.8 | 7.474e-08 `d1d4d883f31a` |
| SL | 0.30 | ss -55 C (extrapolated) | 31.64 `ec14428b725c` | 20.85 `8147e99369ae` | 1.52 | 31.64 `ec14428b725c` | ff 125 C | 7.215e-08 `10af5ea315a8` | 3.017e-09 `f5caac0d5d0e` | 23.9 | 7.215e-08 `10af5ea315a8` |
| SL | 0.25 | ss -55 C (extrapolated) | 66.02 `31ed3837f2fb` | 30.61 `2aa5216f57c0` | 2.16 | 66.02 `31ed3837f2fb` | ff 125 C | 6.950e-08 `5b9c61754acc` | 2.890e-09 `60ebc5ca97bf` | 24.1 | 6.950e-08 `5b9c61754acc` |
| SL | 0.20 | ss -55 C (extrapolated) | 262.7 `909121b2c4d5` | 57.29 `b2c3cfb7aaae` | 4.59 | 262.7 `909121b2c4d5` | ff 125 C | 6.667e-08 `c1fcb9204e7b` | 2.761e-09 `3d58e3d1e2db` | 24.2 | 6.667e-08 `c1fcb9204e7b` |
| SL | 0.15 | ss -55 C (extrapolated) | 2052 `1f0dc7532ac2` | 155.7 `651b1981c704` | 13.18 | 2052 `1f0dc7532ac2` | ff 125 C | 6.335e-08 `29fb70508165` | 2.623e-09 `10e3e1d5590c` | 24.2 | 6.335e-08 `29fb70508165` |

Measured: the slowest corner is ss -55 C (extrapolated) in 20 of 27 flavour/VDD rows; the leakiest is ff 125 C in 27 of 27. Where another corner is named, that is the one to design for at that flavour and VDD (e.g. a hot corner is slower than a cold one at high VDD when the temperature inversion point of the flavour lies below that VDD).

## Delay and leakage against temperature at 0.30 V, per process

INVx1, slower edge of the direct transient (20 ps, 1 fF) and supply current at input low (DC).

| flavour | temperature | tt delay (ps) | ss delay (ps) | ff delay (ps) | tt leakage (A) | ss leakage (A) | ff leakage (A) |
|---|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 669.7 `68a50f85285e` | 855.2 `d41a76506586` | 537 `7734894aff53` | 1.080e-12 `a5b35af0810e` | 6.821e-13 `939cfdccee92` | 1.535e-12 `bdc2f94fe0d3` |
| R | -40 C | 439.5 `21fd670afe8e` | 624.8 `0c60e4e8c506` | 353.6 `d583d3fdf1c9` | 1.251e-12 `abd4308e5ad5` | 1.080e-12 `498f0e5914b6` | 1.933e-12 `74c3452b518f` |
| R | 0 C | 193.4 `d519ceb721e1` | 311.9 `ce63a91de71f` | 151.9 `5dd9e4215f5c` | 6.480e-12 `4c037927d1c8` | 3.979e-12 `26895692899d` | 1.006e-11 `3657242fd33b` |
| R | 25 C | 140.4 `35b681c3749d` | 219.5 `51162b1d4b98` | 103.6 `fe42b26fba23` | 2.331e-11 `55ccf86187dd` | 1.381e-11 `2b10499284d0` | 3.598e-11 `959f38787ad2` |
| R | 85 C | 78.4 `0f1c383e6f98` | 114.3 `a264e7d24199` | 58.41 `83c5b7a47ee8` | 3.166e-10 `d440f0e6c925` | 1.920e-10 `0c8744f11d4d` | 4.725e-10 `66f4d389d4e4` |
| R | 125 C | 58.94 `1ba4882c24ac` | 82.67 `2552a06b9eba` | 45.37 `5f2251a925d8` | 1.223e-09 `b2d4e1dc1a6f` | 7.614e-10 `a02230f279aa` | 1.780e-09 `217d741bafb5` |
| L | -55 C (extrapolated) | 81.27 `593c47459d84` | 100.3 `6cb1e2701f6e` | 67.28 `a3828f5dffec` | 3.524e-12 `e27034bcc7fb` | 2.103e-12 `15fec12ed3f4` | 5.400e-12 `5b2bd7f1b11b` |
| L | -40 C | 68.82 `ee2c7b2cd446` | 84.53 `90b26ba68d51` | 57.23 `7c7b986762f4` | 8.811e-12 `692e4af331a3` | 5.173e-12 `7513bf3c53d5` | 1.393e-11 `ee259392d576` |
| L | 0 C | 48.57 `0557876f1523` | 59.03 `7fe57f2fe1b5` | 40.79 `19d02f4a65f3` | 8.771e-11 `a967ffa1f05b` | 5.070e-11 `7664c4c79521` | 1.383e-10 `457c4ea55461` |
| L | 25 C | 41.02 `b7224e5864ac` | 49.61 `4ad643fa1dab` | 34.62 `603a0425d6ee` | 2.889e-10 `14e10dbadc99` | 1.690e-10 `ba0a653c0779` | 4.474e-10 `004780ec949b` |
| L | 85 C | 30.02 `7d66d47eeef0` | 36.01 `566051f1fc0f` | 25.52 `d5ce581d26f4` | 2.722e-09 `a378e1fbbb1e` | 1.661e-09 `d0a3e1dbdeab` | 4.036e-09 `210c1d6088f1` |
| L | 125 C | 25.54 `ab2bb4702c12` | 30.55 `dccd6385f09a` | 21.77 `ea8a71d070d8` | 8.563e-09 `5cd0ad51fa6f` | 5.376e-09 `86d76cecbd01` | 1.238e-08 `5f7d9e38911b` |
| SL | -55 C (extrapolated) | 26.89 `a0bc8c692658` | 31.64 `ec14428b725c` | 23.32 `103dc8aaec75` | 6.401e-11 `510e455ce7b9` | 3.615e-11 `3d78e6657e21` | 1.045e-10 `b30af73fab70` |
| SL | -40 C | 25.52 `f8f093f32cc5` | 29.98 `82e5ee9c1fd7` | 22.16 `5cf38194a4f6` | 1.565e-10 `e9b0d90c888b` | 8.851e-11 `02427bdf4f10` | 2.537e-10 `185477d3a60a` |
| SL | 0 C | 22.44 `6c0a988ca791` | 26.29 `1f5fdc6de3d9` | 19.54 `a2db75625afc` | 1.121e-09 `f307397891a7` | 6.465e-10 `86b64af12d35` | 1.764e-09 `6fbdb1244d50` |
| SL | 25 C | 20.85 `8147e99369ae` | 24.41 `f3fb524017d3` | 18.17 `261c60841a90` | 3.017e-09 `f5caac0d5d0e` | 1.771e-09 `07e2f22087fa` | 4.657e-09 `f124f01b6553` |
| SL | 85 C | 17.79 `d41f58615e69` | 18.34 `41343f6279d3` | 15.51 `f61fb99376b5` | 1.938e-08 `f9e85d543e3f` | 1.190e-08 `086f33caa478` | 2.861e-08 `bed2d66fbdac` |
| SL | 125 C | 16.18 `ded1f36720e3` | 18.94 `67e0759750f7` | 14.11 `ab974d6e46d0` | 5.018e-08 `02ffc73ee04e` | 3.171e-08 `f899414e2b66` | 7.215e-08 `10af5ea315a8` |

![delay and leakage vs temperature per process](space/space_process_temp.png)

Figure: `make report`; ngspice-45; shaded band below -40 C (extrapolated).

## Process tt (`7nm_TT.pm`)

### Lowest VDD at which the listed cells switch rail to rail

Criterion (measured on DC transfer curves, input swept 0..VDD, side inputs sensitising): the output reaches <= 10 % and >= 90 % of VDD at the two ends, and |dVout/dVin| > 1 where Vout crosses VDD/2. Cells: INVx1, NAND2xp33, NOR3xp33, AOI22xp5, OAI211xp5, XOR2xp5, BUFx4 in the flavour's own netlists. VDD list: 0.70, 0.60, 0.50, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15 V.

Each curve is a DC sweep where one of the operating-point strategies (`swing.VARIANTS`) gives a physical solution, else a slow transient ramp of the input (`decks/tran_transfer.sp`), made 10x slower until the switching voltage moves by less than 0.5 % of VDD (quasi-static). A row is a failed run only if both fail; the first column then says `none`, the second gives the limit over the cells that were measured.

| flavour | temperature | lowest VDD (V) | same, failed runs left out | first failure below | failed runs | from ramp (no DC solution) |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.15 `6d7ca481fa02` | 0.15 `6d7ca481fa02` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, OAI211xp5 0.60 V, OAI211xp5 0.40 V, OAI211xp5 0.30 V, XOR2xp5 0.50 V, XOR2xp5 0.30 V, XOR2xp5 0.15 V |
| R | -40 C | 0.15 `387da40bb634` | 0.15 `387da40bb634` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V |
| R | 0 C | 0.15 `a9a54dd5b9dc` | 0.15 `a9a54dd5b9dc` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `8ace9bdc26f9` | 0.15 `8ace9bdc26f9` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `8db09ab187ca` | 0.15 `8db09ab187ca` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `d345e723815d` | 0.15 `d345e723815d` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `479ef05758f1` | 0.15 `479ef05758f1` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `1ca3c79081bb` | 0.15 `1ca3c79081bb` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `ae27f3a9c326` | 0.15 `ae27f3a9c326` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `c938e42956b8` | 0.15 `c938e42956b8` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `05c826327687` | 0.15 `05c826327687` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `4cf51727c443` | 0.15 `4cf51727c443` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `b47312f1e16f` | 0.15 `b47312f1e16f` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `362887af6fc1` | 0.15 `362887af6fc1` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `2d180473a77f` | 0.15 `2d180473a77f` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `0b4915e114b8` | 0.15 `0b4915e114b8` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `2d44a3cf8fee` | 0.15 `2d44a3cf8fee` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `5e2a7e21d5c3` | 0.15 `5e2a7e21d5c3` | all switch at every VDD of the list | - | - |

Check of one method against the other (1121 rows with both a DC curve and a ramp): the switching voltages differ by median 0.003 %, worst 0.969 % of VDD (R NAND2xp33, 0.15 V, -55 C (extrapolated), DC `693bf74aac64`). 2 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 11 rows use the ramp because no DC strategy gave an accepted solution, 1 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.70 V `ebbccf7a8845` | 0.30 V `b3bf5406f6ca` | 0.25 V | playback | playback failed (NAND2xp33 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/f5114d3dd24b7dfd/deck.sp) |
| R | -40 C | 0.70 V `1f9aebd65f5c` | 0.30 V `cdd248494a90` | 0.25 V | playback | playback failed (NAND2xp33 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/32d5d60724256480/deck.sp) |
| R | 0 C | 0.70 V `01a59d2f3c13` | 0.25 V `760de01f13ce` | 0.20 V | playback | playback failed (INVx1 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/4ada77d691aabcdd/deck.sp) |
| R | 25 C | 0.70 V `4f0a2e89328f` | 0.20 V `b6a2da7469e4` | 0.15 V | playback | playback failed (INVx1 cell_rise): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/c1812174de6d0003/deck.sp) |
| R | 85 C | 0.70 V `5b43cedb8e93` | 0.20 V `2cb10c9d91ef` | 0.15 V | playback | playback failed (NAND2xp33 cell_rise): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/244026c599fa8634/deck.sp) |
| R | 125 C | 0.70 V `21430fa5295e` | 0.15 V `4d341930a1b2` | none (lowest VDD of the list) | - | - |
| L | -55 C (extrapolated) | 0.70 V `7e8f1722b8fc` | 0.20 V `d901fb6015ff` | 0.15 V | playback | playback failed (INVx1 cell_rise): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 1 more failed runs) (/work/main/out/failed/4abb5e81723da3f8/deck.sp) |
| L | -40 C | 0.70 V `91e3e625f63e` | 0.20 V `b725829688f7` | 0.15 V | playback | playback failed (NAND2xp33 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/03e5bd0190911269/deck.sp) |
| L | 0 C | 0.70 V `1ea8048f6aff` | 0.15 V `daae4750a988` | none (lowest VDD of the list) | - | - |
| L | 25 C | 0.70 V `f217a12866b4` | 0.15 V `fe65b1b5f858` | none (lowest VDD of the list) | - | - |
| L | 85 C | 0.70 V `ad47671f5b05` | 0.15 V `97a5584d8376` | none (lowest VDD of the list) | - | - |
| L | 125 C | 0.70 V `73c620f2e87d` | 0.15 V `a0954256eee3` | none (lowest VDD of the list) | - | - |
| SL | -55 C (extrapolated) | 0.70 V `87456e4433b0` | 0.15 V `f6b946a5440e` | none (lowest VDD of the list) | - | - |
| SL | -40 C | 0.70 V `4f6681bea406` | 0.15 V `b68c36af604a` | none (lowest VDD of the list) | - | - |
| SL | 0 C | 0.70 V `db3fbb2877c5` | 0.15 V `8ea3fc8d32d5` | none (lowest VDD of the list) | - | - |
| SL | 25 C | 0.70 V `edc188c4164f` | 0.15 V `dc9ce9148f9a` | none (lowest VDD of the list) | - | - |
| SL | 85 C | 0.70 V `ce6997ddbe54` | 0.15 V `df452e8fb9e7` | none (lowest VDD of the list) | - | - |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.3 % (INVx1, rise) `304ce2429ea1`: predicted too fast (6.83 ps vs direct 7.79 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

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
| R | -55 C (extrapolated) | 497.90 | `86dc036f3c47` | 1.080e-12 | `a5b35af0810e` |
| R | -40 C | 369.89 | `51389b7d532a` | 1.251e-12 | `abd4308e5ad5` |
| R | 0 C | 193.40 | `d519ceb721e1` | 6.480e-12 | `4c037927d1c8` |
| R | 25 C | 140.37 | `35b681c3749d` | 2.331e-11 | `55ccf86187dd` |
| R | 85 C | 78.40 | `0f1c383e6f98` | 3.166e-10 | `d440f0e6c925` |
| R | 125 C | 58.94 | `1ba4882c24ac` | 1.223e-09 | `b2d4e1dc1a6f` |
| L | -55 C (extrapolated) | 46.92 | `a720b43629c9` | 3.524e-12 | `e27034bcc7fb` |
| L | -40 C | 43.54 | `5bd25e224c59` | 8.811e-12 | `692e4af331a3` |
| L | 0 C | 36.28 | `681681bdf931` | 8.771e-11 | `a967ffa1f05b` |
| L | 25 C | 32.78 | `73430adefe09` | 2.889e-10 | `14e10dbadc99` |
| L | 85 C | 26.60 | `0fd7fb44afa9` | 2.722e-09 | `a378e1fbbb1e` |
| L | 125 C | 23.66 | `5f52b8f1f224` | 8.563e-09 | `5cd0ad51fa6f` |
| SL | -55 C (extrapolated) | 19.08 | `2d25c5e3ba7c` | 6.401e-11 | `510e455ce7b9` |
| SL | -40 C | 18.71 | `45c6d096bbb7` | 1.565e-10 | `e9b0d90c888b` |
| SL | 0 C | 17.64 | `a34d8044924e` | 1.121e-09 | `f307397891a7` |
| SL | 25 C | 16.94 | `764f3c2f8835` | 3.017e-09 | `f5caac0d5d0e` |
| SL | 85 C | 15.38 | `25be724a9773` | 1.938e-08 | `f9e85d543e3f` |
| SL | 125 C | 14.46 | `79f6ac8c113c` | 5.018e-08 | `02ffc73ee04e` |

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
| R | -55 C (extrapolated) | 0.15 `1ff93692ef2d` | 0.15 `1ff93692ef2d` | all switch at every VDD of the list | - | NAND2xp33 0.15 V, AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.40 V, AOI22xp5 0.35 V, AOI22xp5 0.15 V, OAI211xp5 0.70 V, OAI211xp5 0.40 V, OAI211xp5 0.35 V, OAI211xp5 0.30 V, OAI211xp5 0.15 V, XOR2xp5 0.50 V, XOR2xp5 0.40 V, XOR2xp5 0.35 V, XOR2xp5 0.30 V, XOR2xp5 0.15 V |
| R | -40 C | 0.15 `aec861a12381` | 0.15 `aec861a12381` | all switch at every VDD of the list | - | AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.35 V, AOI22xp5 0.15 V |
| R | 0 C | 0.15 `255234f9c3ed` | 0.15 `255234f9c3ed` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `e341e46beab6` | 0.15 `e341e46beab6` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `b6b033d1ee46` | 0.15 `b6b033d1ee46` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `52ec2f946357` | 0.15 `52ec2f946357` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `0bcec4d68389` | 0.15 `0bcec4d68389` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `2340a138ae4d` | 0.15 `2340a138ae4d` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `edcc11f9cba3` | 0.15 `edcc11f9cba3` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `3b3a4dc08be1` | 0.15 `3b3a4dc08be1` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `f7f118c8d392` | 0.15 `f7f118c8d392` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `49e909681231` | 0.15 `49e909681231` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `574ddcb98394` | 0.15 `574ddcb98394` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `1abcb1f85a9c` | 0.15 `1abcb1f85a9c` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `a4133d4fba7f` | 0.15 `a4133d4fba7f` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `b41c7703ff50` | 0.15 `b41c7703ff50` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `0d73c17a493b` | 0.15 `0d73c17a493b` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `b50f74c8a4af` | 0.15 `b50f74c8a4af` | all switch at every VDD of the list | - | - |

Check of one method against the other (1111 rows with both a DC curve and a ramp): the switching voltages differ by median 0.003 %, worst 0.957 % of VDD (R BUFx4, 0.15 V, -55 C (extrapolated), DC `d7582e1c6f4e`). 7 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 21 rows use the ramp because no DC strategy gave an accepted solution, 5 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.70 V `6202001a2a3e` | 0.30 V `8b6aedd4d69e` | 0.25 V | playback | playback failed (INVx1 cell_rise): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/0bfbe7d9b755c56f/deck.sp) |
| R | -40 C | 0.70 V `f0ce41788e06` | 0.30 V `365991b3bad2` | 0.25 V | playback | playback failed (NAND2xp33 cell_rise): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/1d6afb5454cd4d5d/deck.sp) |
| R | 0 C | 0.70 V `33bb973be455` | 0.25 V `d45d675d1faf` | 0.20 V | playback | playback failed (INVx1 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/da1e1d937d23e881/deck.sp) |
| R | 25 C | 0.70 V `db0749104692` | 0.25 V `905c1e400423` | 0.20 V | playback | playback failed (INVx1 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/40911718fd83d2b8/deck.sp) |
| R | 85 C | 0.70 V `99a8191471f9` | 0.20 V `9b9b634e4477` | 0.15 V | playback | playback failed (NAND2xp33 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/91df639e1d78f35e/deck.sp) |
| R | 125 C | 0.70 V `f1959e44ccce` | 0.15 V `59766f149d78` | none (lowest VDD of the list) | - | - |
| L | -55 C (extrapolated) | 0.70 V `e0d9a9a245f1` | 0.25 V `d0567c758c25` | 0.20 V | playback | playback failed (INVx1 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/3d406ed38025e3ab/deck.sp) |
| L | -40 C | 0.70 V `7f79130182ed` | 0.25 V `74b3fc653c85` | 0.20 V | playback | playback failed (NAND2xp33 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/389db765ac9adb0a/deck.sp) |
| L | 0 C | 0.70 V `2d9bdf27264d` | 0.15 V `4d53ad991b28` | none (lowest VDD of the list) | - | - |
| L | 25 C | 0.70 V `1cd7de41f5bb` | 0.15 V `5f8ea17581e7` | none (lowest VDD of the list) | - | - |
| L | 85 C | 0.70 V `5f3a1dec79e5` | 0.15 V `f84941901031` | none (lowest VDD of the list) | - | - |
| L | 125 C | 0.70 V `a71fcd0965cd` | 0.15 V `0a2f9abc9809` | none (lowest VDD of the list) | - | - |
| SL | -55 C (extrapolated) | 0.70 V `7f981374d32d` | 0.15 V `7aacfa0e8ea6` | none (lowest VDD of the list) | - | - |
| SL | -40 C | 0.70 V `baf9d46a0768` | 0.15 V `3dd0d2d94d6c` | none (lowest VDD of the list) | - | - |
| SL | 0 C | 0.70 V `bbbb9fe08cb4` | 0.15 V `117a51b6c43d` | none (lowest VDD of the list) | - | - |
| SL | 25 C | 0.70 V `8dccb51ebef3` | 0.15 V `25cce5654cdc` | none (lowest VDD of the list) | - | - |
| SL | 85 C | 0.70 V `ac8da89d93a3` | 0.35 V `4f1b02922148` | 0.30 V | prediction | prediction +nan % (INVx1, rise) `-`: run failed: non-convergence: timestep too small (remembered failure; the deck is unchanged) |
| SL | 125 C | 0.70 V `9b7b6db75a28` | 0.15 V `7e91d7f0cd6d` | none (lowest VDD of the list) | - | - |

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
| R | pmos_rvt | -55 C (extrapolated) | 0.3357 | 1.011 | 8.037e-08 | `757fef3ea0ae` |
| R | pmos_rvt | -40 C | 0.3307 | 1.013 | 9.236e-08 | `cb31f022fba4` |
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
| L | pmos_lvt | -55 C (extrapolated) | 0.2817 | 1.015 | 1.027e-07 | `765d50fe0136` |
| L | pmos_lvt | -40 C | 0.2753 | 1.016 | 1.096e-07 | `0a21709ebba6` |
| L | pmos_lvt | 0 C | 0.2586 | 1.023 | 1.319e-07 | `496c4e6a4f81` |
| L | pmos_lvt | 25 C | 0.2470 | 1.026 | 1.423e-07 | `9b3cf176a85e` |
| L | pmos_lvt | 85 C | 0.2161 | 1.028 | 1.600e-07 | `cb43e9c0fdd8` |
| L | pmos_lvt | 100 C | 0.2077 | 1.027 | 1.632e-07 | `3203b2aae6f4` |
| L | pmos_lvt | 125 C | 0.1930 | 1.023 | 1.672e-07 | `2da51d838b9e` |
| SL | nmos_slvt | -55 C (extrapolated) | 0.2252 | 1.017 | 1.979e-07 | `eea4627a2b11` |
| SL | nmos_slvt | -40 C | 0.2230 | 1.016 | 2.130e-07 | `fc35dac331ac` |
| SL | nmos_slvt | 0 C | 0.2159 | 1.013 | 2.526e-07 | `929b1cf28e1d` |
| SL | nmos_slvt | 25 C | 0.2108 | 1.011 | 2.772e-07 | `dd5eb1d55a7a` |
| SL | nmos_slvt | 85 C | 0.1970 | 1.008 | 3.351e-07 | `ab98d48d969f` |
| SL | nmos_slvt | 100 C | 0.1932 | 1.007 | 3.490e-07 | `ce8440de4efe` |
| SL | nmos_slvt | 125 C | 0.1867 | 1.005 | 3.716e-07 | `786ca7b567b7` |
| SL | pmos_slvt | -55 C (extrapolated) | 0.2225 | 1.019 | 1.101e-07 | `edea6dab18b7` |
| SL | pmos_slvt | -40 C | 0.2158 | 1.020 | 1.162e-07 | `615f284a16b4` |
| SL | pmos_slvt | 0 C | 0.1976 | 1.025 | 1.318e-07 | `001f290d28c6` |
| SL | pmos_slvt | 25 C | 0.1853 | 1.026 | 1.402e-07 | `9aa299d3822c` |
| SL | pmos_slvt | 85 C | 0.1528 | 1.021 | 1.556e-07 | `828f17cd6561` |
| SL | pmos_slvt | 100 C | 0.1440 | 1.018 | 1.583e-07 | `8ad3a3d2dfda` |
| SL | pmos_slvt | 125 C | 0.1286 | 1.010 | 1.618e-07 | `40b79604bd34` |

| flavour | temperature | INVx1 fall delay at 0.30 V (ps) | key | INVx1 leakage at 0.30 V (A) | key |
|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 853.41 | `c1bf82a80ece` | 6.821e-13 | `939cfdccee92` |
| R | -40 C | 624.80 | `0c60e4e8c506` | 1.080e-12 | `498f0e5914b6` |
| R | 0 C | 311.91 | `ce63a91de71f` | 3.979e-12 | `26895692899d` |
| R | 25 C | 219.46 | `51162b1d4b98` | 1.381e-11 | `2b10499284d0` |
| R | 85 C | 114.33 | `a264e7d24199` | 1.920e-10 | `0c8744f11d4d` |
| R | 125 C | 82.67 | `2552a06b9eba` | 7.614e-10 | `a02230f279aa` |
| L | -55 C (extrapolated) | 65.53 | `7714c80b72fc` | 2.103e-12 | `15fec12ed3f4` |
| L | -40 C | 60.24 | `d7ab9a49a63a` | 5.173e-12 | `7513bf3c53d5` |
| L | 0 C | 48.87 | `e4af463b0600` | 5.070e-11 | `7664c4c79521` |
| L | 25 C | 43.44 | `f98c56ac3ce5` | 1.690e-10 | `ba0a653c0779` |
| L | 85 C | 34.07 | `a29d457c3ae2` | 1.661e-09 | `d0a3e1dbdeab` |
| L | 125 C | 29.76 | `865cefa91d05` | 5.376e-09 | `86d76cecbd01` |
| SL | -55 C (extrapolated) | 22.97 | `f9550d399be3` | 3.615e-11 | `3d78e6657e21` |
| SL | -40 C | 22.55 | `e4c9c14fd402` | 8.851e-11 | `02427bdf4f10` |
| SL | 0 C | 21.23 | `950e9f2dccc3` | 6.465e-10 | `86b64af12d35` |
| SL | 25 C | 20.35 | `2f526392d93d` | 1.771e-09 | `07e2f22087fa` |
| SL | 85 C | 18.34 | `41343f6279d3` | 1.190e-08 | `086f33caa478` |
| SL | 125 C | 17.16 | `2dc383b5ff2e` | 3.171e-08 | `f899414e2b66` |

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
| R | -55 C (extrapolated) | 0.15 `1939c5b03c0a` | 0.15 `1939c5b03c0a` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V, OAI211xp5 0.40 V, OAI211xp5 0.30 V, XOR2xp5 0.40 V, XOR2xp5 0.35 V, XOR2xp5 0.30 V, XOR2xp5 0.15 V |
| R | -40 C | 0.40 `490d4797faa8` | 0.40 `490d4797faa8` | AOI22xp5 at 0.35 V: output 0..64 % of VDD, gain 61.48 `276e4ff5206e` | - | AOI22xp5 0.70 V |
| R | 0 C | 0.15 `1c08f6ea725d` | 0.15 `1c08f6ea725d` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `33b7ac235fe1` | 0.15 `33b7ac235fe1` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `6759f3ba5a68` | 0.15 `6759f3ba5a68` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `24030bc13715` | 0.15 `24030bc13715` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `fdd6943b0b43` | 0.15 `fdd6943b0b43` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `cc044b35edec` | 0.15 `cc044b35edec` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `837a92e26847` | 0.15 `837a92e26847` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `491f8885b7b6` | 0.15 `491f8885b7b6` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `4617403ef017` | 0.15 `4617403ef017` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `0482365a1856` | 0.15 `0482365a1856` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `89d1a600388d` | 0.15 `89d1a600388d` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `a91f44750377` | 0.15 `a91f44750377` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `5cf78c7ffc67` | 0.15 `5cf78c7ffc67` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `2ce241268fe3` | 0.15 `2ce241268fe3` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `1e669e9b8441` | 0.15 `1e669e9b8441` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `9272a982311f` | 0.15 `9272a982311f` | all switch at every VDD of the list | - | - |

Check of one method against the other (1119 rows with both a DC curve and a ramp): the switching voltages differ by median 0.002 %, worst 0.463 % of VDD (R NAND2xp33, 0.15 V, -55 C (extrapolated), DC `306686471ead`). 1 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 9 rows use the ramp because no DC strategy gave an accepted solution, 0 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.70 V `196a3b31b7a1` | 0.25 V `699cafe6c65e` | 0.20 V | playback | playback failed (INVx1 cell_rise): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/558d49cbf98e1962/deck.sp) |
| R | -40 C | 0.70 V `d199ead14599` | 0.25 V `8d85a2d7d29d` | 0.20 V | playback | playback failed (INVx1 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/30adc84c770bc4e3/deck.sp) |
| R | 0 C | 0.70 V `9145d1d42955` | 0.25 V `72c63e481d06` | 0.20 V | playback | playback failed (INVx1 cell_rise): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/565715f853e5076c/deck.sp) |
| R | 25 C | 0.70 V `1c0a0204596f` | 0.20 V `4c4d3f4d786d` | 0.15 V | playback | playback failed (INVx1 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/cddf2c554a82416b/deck.sp) |
| R | 85 C | 0.70 V `46511b60e4b5` | 0.15 V `357df0b344fa` | none (lowest VDD of the list) | - | - |
| R | 125 C | 0.70 V `96f385a3408d` | 0.15 V `9b4d10ca8a25` | none (lowest VDD of the list) | - | - |
| L | -55 C (extrapolated) | 0.70 V `b0ada6fc36d3` | 0.20 V `aacbc78b7941` | 0.15 V | playback | playback failed (INVx1 cell_rise): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 1 more failed runs) (/work/main/out/failed/cbec16515f28a490/deck.sp) |
| L | -40 C | 0.70 V `445868d22050` | 0.20 V `abc1b73650c3` | 0.15 V | playback | playback failed (INVx1 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/11da1999aca88a00/deck.sp) |
| L | 0 C | 0.70 V `52ab35f09198` | 0.20 V `379456eceabc` | 0.15 V | playback | playback failed (NAND2xp33 cell_rise): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/b0ec925271795a6e/deck.sp) |
| L | 25 C | 0.70 V `98814069e506` | 0.15 V `ce3fb829b577` | none (lowest VDD of the list) | - | - |
| L | 85 C | 0.70 V `8ad77f6de9bc` | 0.15 V `5043cb6c6731` | none (lowest VDD of the list) | - | - |
| L | 125 C | 0.70 V `7307022ef32b` | 0.15 V `1f973804dc46` | none (lowest VDD of the list) | - | - |
| SL | -55 C (extrapolated) | 0.70 V `19552f8c5841` | 0.15 V `a4d87467e083` | none (lowest VDD of the list) | - | - |
| SL | -40 C | 0.70 V `080598dd7c9c` | 0.15 V `a273ff843ab8` | none (lowest VDD of the list) | - | - |
| SL | 0 C | 0.70 V `3b7c657511a7` | 0.15 V `625edaeec29b` | none (lowest VDD of the list) | - | - |
| SL | 25 C | 0.70 V `c1c3bd70e554` | 0.15 V `86b48ac182a3` | none (lowest VDD of the list) | - | - |
| SL | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -13.6 % (INVx1, rise) `8cb8be6faa54`: predicted too fast (5.75 ps vs direct 6.65 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +3.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -18.0 % (INVx1, rise) `b69d00e10bed`: predicted too fast (5.48 ps vs direct 6.69 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.6 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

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
| R | pmos_rvt | -55 C (extrapolated) | 0.3362 | 1.010 | 1.252e-07 | `58721b80eafd` |
| R | pmos_rvt | -40 C | 0.3320 | 1.013 | 1.488e-07 | `7620473b3585` |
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
| L | pmos_lvt | -55 C (extrapolated) | 0.2832 | 1.014 | 1.663e-07 | `e73aed76a6f2` |
| L | pmos_lvt | -40 C | 0.2769 | 1.016 | 1.775e-07 | `bcf0697eefde` |
| L | pmos_lvt | 0 C | 0.2602 | 1.022 | 2.122e-07 | `26211829e4a0` |
| L | pmos_lvt | 25 C | 0.2488 | 1.025 | 2.303e-07 | `68774bd8fff4` |
| L | pmos_lvt | 85 C | 0.2189 | 1.027 | 2.643e-07 | `981f4c1e8318` |
| L | pmos_lvt | 125 C | 0.1968 | 1.025 | 2.802e-07 | `60af8269a442` |
| SL | nmos_slvt | -55 C (extrapolated) | 0.2117 | 1.013 | 2.866e-07 | `7345170d2b0a` |
| SL | nmos_slvt | -40 C | 0.2088 | 1.012 | 3.074e-07 | `0f667bd15d7e` |
| SL | nmos_slvt | 0 C | 0.2003 | 1.008 | 3.618e-07 | `1c6fb930644c` |
| SL | nmos_slvt | 25 C | 0.1946 | 1.006 | 3.955e-07 | `a4a6bba556a5` |
| SL | nmos_slvt | 85 C | 0.1799 | 1.001 | 4.742e-07 | `8380b5fc17a8` |
| SL | nmos_slvt | 125 C | 0.1700 | 1.000 | 5.288e-07 | `ebada97592ac` |
| SL | pmos_slvt | -55 C (extrapolated) | 0.2239 | 1.018 | 1.762e-07 | `590f270145e4` |
| SL | pmos_slvt | -40 C | 0.2175 | 1.020 | 1.874e-07 | `dcddba9aa3ae` |
| SL | pmos_slvt | 0 C | 0.1995 | 1.024 | 2.142e-07 | `02088228ce35` |
| SL | pmos_slvt | 25 C | 0.1875 | 1.025 | 2.288e-07 | `8e8171986978` |
| SL | pmos_slvt | 85 C | 0.1559 | 1.022 | 2.574e-07 | `bda85d27dde9` |
| SL | pmos_slvt | 125 C | 0.1328 | 1.015 | 2.714e-07 | `d1fa01814f13` |

| flavour | temperature | INVx1 fall delay at 0.30 V (ps) | key | INVx1 leakage at 0.30 V (A) | key |
|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 314.42 | `ebdc0e743aaf` | 1.535e-12 | `bdc2f94fe0d3` |
| R | -40 C | 238.00 | `e290ff844664` | 1.933e-12 | `74c3452b518f` |
| R | 0 C | 131.07 | `5b30d5a7b951` | 1.006e-11 | `3657242fd33b` |
| R | 25 C | 98.13 | `9d0dfa722a0c` | 3.598e-11 | `959f38787ad2` |
| R | 85 C | 58.41 | `83c5b7a47ee8` | 4.725e-10 | `66f4d389d4e4` |
| R | 125 C | 45.37 | `5f2251a925d8` | 1.780e-09 | `217d741bafb5` |
| L | -55 C (extrapolated) | 35.93 | `984ded1cc5a2` | 5.400e-12 | `5b2bd7f1b11b` |
| L | -40 C | 33.67 | `6216f6b7b5d1` | 1.393e-11 | `ee259392d576` |
| L | 0 C | 28.78 | `45a05b242b03` | 1.383e-10 | `457c4ea55461` |
| L | 25 C | 26.38 | `8311a6c6ddd4` | 4.474e-10 | `004780ec949b` |
| L | 85 C | 22.01 | `b300fc8007ef` | 4.036e-09 | `210c1d6088f1` |
| L | 125 C | 19.85 | `8931f3565dcf` | 1.238e-08 | `5f7d9e38911b` |
| SL | -55 C (extrapolated) | 16.42 | `c0700d609262` | 1.045e-10 | `b30af73fab70` |
| SL | -40 C | 16.11 | `b5b0b8cbfeb2` | 2.537e-10 | `185477d3a60a` |
| SL | 0 C | 15.23 | `ddfa2fb0d364` | 1.764e-09 | `6fbdb1244d50` |
| SL | 25 C | 14.66 | `671e28c1d2fb` | 4.657e-09 | `f124f01b6553` |
| SL | 85 C | 13.40 | `b4121d8aa99e` | 2.861e-08 | `bed2d66fbdac` |
| SL | 125 C | 12.66 | `ce9724f0c112` | 7.215e-08 | `10af5ea315a8` |

![temperature trends R](space/space_temp_R_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends L](space/space_temp_L_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends SL](space/space_temp_SL_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

