# ZAPEX space report: how far below 0.70 V each flavour stays predictable, -55 to 125 C

Regenerate: `make report` (after `make devices predict`). Model files `7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm` (BSIM-CMG OSDI), ngspice-45. Backquoted hex after a number = cache key (first 12 characters) of the ngspice run it comes from (`out/cache/<key>`). Temperatures below -40 C are outside the kit's qualified range: every figure for them is marked (extrapolated).

## Per process: lowest predictable VDD per flavour and temperature

Predictable = from the top VDD of the list down, INVx1 and NAND2xp33 (pin A, both edges, 20 ps, 1 fF) predicted by the ACMX integral within 10 % of the direct BSIM-CMG transient and, where `make playback` ran, the same cells on the ACMX card of that process and temperature within 10 % of BSIM-CMG; `rail` = lowest VDD where every listed cell switches rail to rail (DC transfer). Each process on its own kit card and its own ACMX fit. The per-process sections below give the first failure and its measured cause.

| flavour | temperature | tt: predictable down to (V) | tt: rail to rail (V) | ss: predictable down to (V) | ss: rail to rail (V) | ff: predictable down to (V) | ff: rail to rail (V) |
|---|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.15 `10867d24f4bb` | 0.15 `6403c7e3d966` | 0.20 `ed0cf7b90365` | 0.15 `9e9b000fa484` | 0.15 `30b38aa0ad1e` | 0.15 `e46025773810` |
| R | -40 C | 0.15 `f69a91b97732` | 0.15 `e99e01c107f3` | 0.15 `7faf879328f7` | 0.15 `5c175e97583c` | none (0.70 V fails: prediction and playback) | 0.40 `bc834efa5cce` |
| R | 0 C | 0.15 `43d9f7532169` | 0.15 `af77eee35c55` | 0.15 `2451962123a4` | 0.15 `fa91b665f337` | 0.15 `863e7bc0af32` | 0.15 `74a4c464dcc7` |
| R | 25 C | 0.15 `f1140e58db90` | 0.15 `8a00c0868c12` | 0.15 `d556da73a268` | 0.15 `dd58f261162b` | 0.15 `048fa5e0574a` | 0.15 `d7218d629907` |
| R | 85 C | 0.15 `6e27e6250546` | 0.15 `cfd6c13421f5` | 0.15 `7c1238a9e88e` | 0.15 `d9225a281b6a` | 0.15 `fccf3cb4751a` | 0.15 `ae709c423f13` |
| R | 125 C | 0.15 `875bb406ca88` | 0.15 `6e5cdcf76199` | 0.15 `e75c7245fc39` | 0.15 `f58410cc7aa3` | 0.15 `5f59349b4114` | 0.15 `72ed806fc65a` |
| L | -55 C (extrapolated) | 0.15 `0cd5af2b1e4d` | 0.15 `a83e276c4521` | 0.15 `9dc55ea47c7f` | 0.15 `86cc716ec1c2` | 0.15 `62a5a3123c52` | 0.15 `efc90ec1b861` |
| L | -40 C | 0.15 `a52e25397038` | 0.15 `4404b5a254f1` | 0.15 `c6167a0aa9d8` | 0.15 `79838a7e95e4` | 0.15 `4c8c0bd6f779` | 0.15 `d4a070879e2b` |
| L | 0 C | 0.15 `ff51a2d596a8` | 0.15 `3fea32cdbc69` | 0.15 `5ec7312bf176` | 0.15 `f28590b80c1e` | 0.15 `8e912758b3ab` | 0.15 `26c7d79255bc` |
| L | 25 C | 0.15 `0e194c731f8e` | 0.15 `b3e82abf5ede` | 0.15 `09078d38f00c` | 0.15 `a1aa7afdb3e0` | 0.15 `df3afc900061` | 0.15 `a2ff142166a4` |
| L | 85 C | 0.15 `9f904180f6a2` | 0.15 `f998610c8bf1` | 0.15 `b1b557460a41` | 0.15 `dba6c55e38fd` | 0.15 `39596a9b3b33` | 0.15 `e4894a0b577d` |
| L | 125 C | 0.15 `3264db1df8ed` | 0.15 `857c3eada3ce` | 0.15 `635d4ce6b6e4` | 0.15 `c82dd1111d69` | 0.15 `5a625484c4d6` | 0.15 `ec7328f1a45c` |
| SL | -55 C (extrapolated) | 0.15 `11cfc8ff6576` | 0.15 `334ec99b7fc4` | none (0.70 V fails: prediction and playback) | 0.15 `95ff124f2e6b` | none (0.70 V fails: prediction and playback) | 0.15 `c430b771841c` |
| SL | -40 C | 0.15 `6876f1eb6d22` | 0.15 `2386fd2695ca` | none (0.70 V fails: prediction and playback) | 0.15 `9b1174c66448` | 0.15 `028d9e5625ea` | 0.15 `4b51c615d2c4` |
| SL | 0 C | 0.15 `41da8d449ce3` | 0.15 `a7553e84871b` | none (0.70 V fails: prediction and playback) | 0.15 `c4fe18499701` | 0.15 `bed50eab0361` | 0.15 `caed75d20854` |
| SL | 25 C | 0.15 `021bde570c11` | 0.15 `57162cea654a` | none (0.70 V fails: prediction and playback) | 0.15 `6c4bb288e244` | 0.15 `d76702ba44c2` | 0.15 `604634be0cc2` |
| SL | 85 C | 0.15 `bb07ca3ca727` | 0.15 `07d7c0560e34` | 0.35 `9a9493a39b21` | 0.15 `4e6518191bd0` | none (0.70 V fails: prediction) | 0.15 `b59ffb8f9ac8` |
| SL | 125 C | none (0.70 V fails: prediction) | 0.15 `62b492dda428` | 0.15 `e019932290db` | 0.15 `6a3cf0ade5f2` | none (0.70 V fails: prediction) | 0.15 `62d75fab07e5` |

## The worst case to design for

Over every process and temperature of the list, per flavour and VDD: the corner with the slowest INVx1 (slower edge, direct transient, 20 ps / 1 fF) and the one with the largest INVx1 leakage (supply current, input low, DC). The brief's design corners are ss -55 C (extrapolated) for delay and ff 125 C for leakage; the tables say whether the runs agree and give the factor against tt 25 C.

| flavour | VDD (V) | slowest corner | its delay (ps) | tt 25 C delay (ps) | factor | ss -55 C delay (ps) | leakiest corner | its leakage (A) | tt 25 C leakage (A) | factor | ff 125 C leakage (A) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| R | 0.70 | ss 85 C | 12.81 `e9cd3d22ac09` | 11.25 `c93daf2df65a` | 1.14 | 12.5 `e273a31f8566` | ff 125 C | 2.380e-09 `ad5de0daaf73` | 5.048e-11 `cff15672cc30` | 47.1 | 2.380e-09 `ad5de0daaf73` |
| R | 0.60 | ss 0 C | 15.57 `ef02113a7175` | 13.69 `1f5eb5d9200f` | 1.14 | 15.46 `bfd5bf601e9a` | ff 125 C | 2.219e-09 `c8dcd12d3acd` | 4.150e-11 `93ab3b37de81` | 53.5 | 2.219e-09 `c8dcd12d3acd` |
| R | 0.50 | ss -55 C (extrapolated) | 22.33 `efcb44bbc310` | 18.26 `906837249073` | 1.22 | 22.33 `efcb44bbc310` | ff 125 C | 2.067e-09 `fd2935b7acaa` | 3.376e-11 `351c49c8025a` | 61.2 | 2.067e-09 `fd2935b7acaa` |
| R | 0.40 | ss -55 C (extrapolated) | 54.29 `e3f6d96e2a80` | 32.03 `c636b1a8c989` | 1.69 | 54.29 `e3f6d96e2a80` | ff 125 C | 1.922e-09 `cc6d4775efa7` | 2.780e-11 `670adf3a801c` | 69.1 | 1.922e-09 `cc6d4775efa7` |
| R | 0.35 | ss -55 C (extrapolated) | 149.1 `c2b8b48e9fa6` | 54.26 `846d9f61b048` | 2.75 | 149.1 `c2b8b48e9fa6` | ff 125 C | 1.851e-09 `56194d7f002b` | 2.530e-11 `5d44fa3692f2` | 73.2 | 1.851e-09 `56194d7f002b` |
| R | 0.30 | ss -55 C (extrapolated) | 855.2 `ffa3c728ba9d` | 140.4 `0879a7ea8439` | 6.09 | 855.2 `ffa3c728ba9d` | ff 125 C | 1.780e-09 `649c2d6c7dd1` | 2.331e-11 `437c9740a052` | 76.4 | 1.780e-09 `649c2d6c7dd1` |
| R | 0.25 | ss -55 C (extrapolated) | 9092 `8a5698013a9d` | 618.5 `f5936073b978` | 14.70 | 9092 `8a5698013a9d` | ff 125 C | 1.709e-09 `962900251cda` | 2.166e-11 `88c7acaed4af` | 78.9 | 1.709e-09 `962900251cda` |
| R | 0.20 | ss -55 C (extrapolated) | 1.005e+05 `ed0cf7b90365` | 3239 `92e04f368506` | 31.01 | 1.005e+05 `ed0cf7b90365` | ff 125 C | 1.635e-09 `40f40b1cb26f` | 2.024e-11 `16aa583f6e81` | 80.8 | 1.635e-09 `40f40b1cb26f` |
| R | 0.15 | ss -55 C (extrapolated) | 1.062e+06 `6838cf0c3003` | 1.691e+04 `f1140e58db90` | 62.81 | 1.062e+06 `6838cf0c3003` | ff 125 C | 1.549e-09 `e54632cc4e5e` | 1.904e-11 `9fede4a2daff` | 81.3 | 1.549e-09 `e54632cc4e5e` |
| L | 0.70 | ss 125 C | 10.57 `662dee060a61` | 9.089 `4979ee684775` | 1.16 | 10.15 `32ab71682d53` | ff 125 C | 1.625e-08 `a0ef570f510a` | 4.164e-10 `8eb3cf074f6e` | 39 | 1.625e-08 `a0ef570f510a` |
| L | 0.60 | ss 0 C | 12.44 `316a23a20d35` | 10.94 `454cd79cc18d` | 1.14 | 12.35 `f0e9a3ff9f19` | ff 125 C | 1.523e-08 `188e98deec47` | 3.802e-10 `1767280fbf88` | 40.1 | 1.523e-08 `188e98deec47` |
| L | 0.50 | ss -55 C (extrapolated) | 15.87 `7ec98b2593ee` | 13.67 `007c9602fded` | 1.16 | 15.87 `7ec98b2593ee` | ff 125 C | 1.426e-08 `ab677ca9945d` | 3.471e-10 `314a1af81a5e` | 41.1 | 1.426e-08 `ab677ca9945d` |
| L | 0.40 | ss -55 C (extrapolated) | 25.63 `d25a19360429` | 19.35 `16c2f3a5eff2` | 1.32 | 25.63 `d25a19360429` | ff 125 C | 1.331e-08 `bc8570d4c424` | 3.172e-10 `fc63e98f5d2d` | 42 | 1.331e-08 `bc8570d4c424` |
| L | 0.35 | ss -55 C (extrapolated) | 41.49 `d99914069258` | 25.93 `60cca6115d32` | 1.60 | 41.49 `d99914069258` | ff 125 C | 1.284e-08 `e3551c537b00` | 3.027e-10 `fcc6605b537c` | 42.4 | 1.284e-08 `e3551c537b00` |
| L | 0.30 | ss -55 C (extrapolated) | 100.3 `7d58f1a87ae5` | 41.02 `0a16b916fad5` | 2.45 | 100.3 `7d58f1a87ae5` | ff 125 C | 1.238e-08 `e622231e5b18` | 2.889e-10 `904ace64a029` | 42.8 | 1.238e-08 `e622231e5b18` |
| L | 0.25 | ss -55 C (extrapolated) | 493.5 `9e379ce35ce5` | 86.69 `2d5dcce6f87f` | 5.69 | 493.5 `9e379ce35ce5` | ff 125 C | 1.190e-08 `63c8cf6a24d2` | 2.756e-10 `6d9b6168d248` | 43.2 | 1.190e-08 `63c8cf6a24d2` |
| L | 0.20 | ss -55 C (extrapolated) | 4492 `348431814954` | 276.6 `f38a8af7a8ae` | 16.24 | 4492 `348431814954` | ff 125 C | 1.140e-08 `21468a13e673` | 2.623e-10 `0b4ee8b04508` | 43.4 | 1.140e-08 `21468a13e673` |
| L | 0.15 | ss -55 C (extrapolated) | 4.726e+04 `fa8e30655678` | 1311 `0e194c731f8e` | 36.06 | 4.726e+04 `fa8e30655678` | ff 125 C | 1.081e-08 `7b5be217e29e` | 2.485e-10 `752e107dd372` | 43.5 | 1.081e-08 `7b5be217e29e` |
| SL | 0.70 | ss 125 C | 9.056 `31edf88935ac` | 7.557 `9a706219ba0e` | 1.20 | not run | ff 125 C | 9.329e-08 `f5ba4eae897e` | 4.120e-09 `101649f32c0d` | 22.6 | 9.329e-08 `f5ba4eae897e` |
| SL | 0.60 | ss 85 C | 10.09 `532a0feae3de` | 8.733 `0acb25c0b68b` | 1.16 | not run | ff 125 C | 8.780e-08 `82cae5f6966c` | 3.822e-09 `0ca04c28e680` | 23 | 8.780e-08 `82cae5f6966c` |
| SL | 0.50 | ss 85 C | 11.85 `ada675e9f59f` | 10.62 `753d70693125` | 1.12 | not run | ff 125 C | 8.249e-08 `53c9b02e1a56` | 3.541e-09 `867341a33028` | 23.3 | 8.249e-08 `53c9b02e1a56` |
| SL | 0.40 | tt -55 C (extrapolated) | 14.66 `a33581ff1499` | 13.66 `d8f80e0f6358` | 1.07 | not run | ff 125 C | 7.731e-08 `495fa0c70f7a` | 3.274e-09 `b15532140d25` | 23.6 | 7.731e-08 `495fa0c70f7a` |
| SL | 0.35 | tt -55 C (extrapolated) | 18.45 `d4e0eba31e9e` | 16.26 `8a63772cfbed` | 1.13 | not run | ff 125 C | 7.474e-08 `3ebd4de971b5` | 3.145e-09 `d2e57accc82b` | 23.8 | 7.474e-08 `3ebd4de971b5` |
| SL | 0.30 | tt -55 C (extrapolated) | 26.89 `ab55a3bd0539` | 20.85 `09058987bf7a` | 1.29 | not run | ff 125 C | 7.215e-08 `06627af07778` | 3.017e-09 `7c9031de1cd2` | 23.9 | 7.215e-08 `06627af07778` |
| SL | 0.25 | tt -55 C (extrapolated) | 54.38 `2b8e33428631` | 30.61 `31c9154082c5` | 1.78 | not run | ff 125 C | 6.950e-08 `a24a443dd8b4` | 2.890e-09 `7d03618cc534` | 24.1 | 6.950e-08 `a24a443dd8b4` |
| SL | 0.20 | tt -55 C (extrapolated) | 211.5 `505e8dce4349` | 57.29 `e9fd278e6e3d` | 3.69 | not run | ff 125 C | 6.667e-08 `1ba64100a2e7` | 2.761e-09 `5e234ef25850` | 24.2 | 6.667e-08 `1ba64100a2e7` |
| SL | 0.15 | tt -55 C (extrapolated) | 1651 `53b8b7e26ce2` | 155.7 `f1829ebc000d` | 10.60 | not run | ff 125 C | 6.335e-08 `3f54855a1c83` | 2.623e-09 `65ec4e08b0c4` | 24.2 | 6.335e-08 `3f54855a1c83` |

Measured: the slowest corner is ss -55 C (extrapolated) in 14 of 27 flavour/VDD rows; the leakiest is ff 125 C in 27 of 27. Where another corner is named, that is the one to design for at that flavour and VDD (e.g. a hot corner is slower than a cold one at high VDD when the temperature inversion point of the flavour lies below that VDD).

## Delay and leakage against temperature at 0.30 V, per process

INVx1, slower edge of the direct transient (20 ps, 1 fF) and supply current at input low (DC).

| flavour | temperature | tt delay (ps) | ss delay (ps) | ff delay (ps) | tt leakage (A) | ss leakage (A) | ff leakage (A) |
|---|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 669.7 `66528f789d66` | 855.2 `ffa3c728ba9d` | 537 `457f2750c63e` | 1.080e-12 `791c80c97825` | 6.821e-13 `68566b41e227` | 1.535e-12 `605f25dfac7e` |
| R | -40 C | 439.5 `10cf18ba6022` | 624.8 `fdffece384b6` | n/a | 1.251e-12 `75086a5edad9` | 1.080e-12 `a0bcd9910248` | 1.933e-12 `bdc2feb3a5b9` |
| R | 0 C | 193.4 `3de3ec5ba56a` | 311.9 `542fc7c39369` | 151.9 `dd8f32129eae` | 6.480e-12 `df346a85cb66` | 3.979e-12 `8addf9196aaa` | 1.006e-11 `a14a19f54247` |
| R | 25 C | 140.4 `0879a7ea8439` | 219.5 `257976c11326` | 103.6 `284d593825ea` | 2.331e-11 `437c9740a052` | 1.381e-11 `bdc8677cc44e` | 3.598e-11 `be3bdbeec7ec` |
| R | 85 C | 78.4 `5d9e89cebfa0` | 114.3 `ae25f4b9a2c1` | 58.41 `da6890db81ec` | 3.166e-10 `4280836fa626` | 1.920e-10 `a8a29ac40c43` | 4.725e-10 `b0b3e3fc1e8c` |
| R | 125 C | 58.94 `9064057f9088` | 82.67 `61cd854e6681` | 45.37 `3dea7382a7cf` | 1.223e-09 `7fd7ff930491` | 7.614e-10 `991968d6406b` | 1.780e-09 `649c2d6c7dd1` |
| L | -55 C (extrapolated) | 81.27 `19e32ff1f246` | 100.3 `7d58f1a87ae5` | 67.28 `807a219318ff` | 3.524e-12 `a7365fb0498e` | 2.103e-12 `2332d996bcf3` | 5.400e-12 `72fc6bf904e7` |
| L | -40 C | 68.82 `ce5a35add3f3` | 84.53 `e1547b703a4c` | 57.23 `d7cd25166a2d` | 8.811e-12 `f3b16018132e` | 5.173e-12 `43145182df74` | 1.393e-11 `3f621c585c45` |
| L | 0 C | 48.57 `991415407e7a` | 59.03 `d585fa3694a9` | 40.79 `67bed489504d` | 8.771e-11 `d6d029efaa20` | 5.070e-11 `9dc7656b5c79` | 1.383e-10 `4c6106c7062b` |
| L | 25 C | 41.02 `0a16b916fad5` | 49.61 `69a6cdd0eac9` | 34.62 `7e26382414c5` | 2.889e-10 `904ace64a029` | 1.690e-10 `27a36870c55f` | 4.474e-10 `d599dfa41356` |
| L | 85 C | 30.02 `9c0ecbf9e82d` | 36.01 `684f98939a7e` | 25.52 `be410e206ecb` | 2.722e-09 `e4ac61186c68` | 1.661e-09 `cb9057224fc1` | 4.036e-09 `933685e9d530` |
| L | 125 C | 25.54 `5468e81ea29c` | 30.55 `98c0c1b4f470` | 21.77 `f0c35589b8d2` | 8.563e-09 `30d4311224f6` | 5.376e-09 `f681d02f9ebc` | 1.238e-08 `e622231e5b18` |
| SL | -55 C (extrapolated) | 26.89 `ab55a3bd0539` | n/a | n/a | 6.401e-11 `01e9bc54b0ce` | 3.615e-11 `ad528f29252d` | 1.045e-10 `602c220a4792` |
| SL | -40 C | 25.52 `e28fc47e064f` | n/a | 22.16 `93f9cee68714` | 1.565e-10 `c6d77f0ef48d` | 8.851e-11 `436644fa5c57` | 2.537e-10 `ebb714fd7601` |
| SL | 0 C | 22.44 `c0cb211ab2ce` | n/a | 19.54 `1614525d164a` | 1.121e-09 `4cbb685262b4` | 6.465e-10 `7cf14837421c` | 1.764e-09 `29c43e7829f3` |
| SL | 25 C | 20.85 `09058987bf7a` | n/a | 18.17 `ca703cce3ddc` | 3.017e-09 `7c9031de1cd2` | 1.771e-09 `933bf96ee22e` | 4.657e-09 `696738f1f447` |
| SL | 85 C | 17.79 `47c97f95a594` | 18.34 `26b219d1dfed` | 15.51 `7fa27b9d0d12` | 1.938e-08 `0c2987f9b07e` | 1.190e-08 `664a9e525484` | 2.861e-08 `febe87c5fd92` |
| SL | 125 C | 16.18 `e4225f72153b` | 18.94 `fac99f489151` | 14.11 `a63097059c52` | 5.018e-08 `7650407b8d83` | 3.171e-08 `cfe608f55e6a` | 7.215e-08 `06627af07778` |

![delay and leakage vs temperature per process](space/space_process_temp.png)

Figure: `make report`; ngspice-45; shaded band below -40 C (extrapolated).

## Process tt (`7nm_TT.pm`)

### Lowest VDD at which the listed cells switch rail to rail

Criterion (measured on DC transfer curves, input swept 0..VDD, side inputs sensitising): the output reaches <= 10 % and >= 90 % of VDD at the two ends, and |dVout/dVin| > 1 where Vout crosses VDD/2. Cells: INVx1, NAND2xp33, NOR3xp33, AOI22xp5, OAI211xp5, XOR2xp5, BUFx4 in the flavour's own netlists. VDD list: 0.70, 0.60, 0.50, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15 V.

Each curve is a DC sweep where one of the operating-point strategies (`swing.VARIANTS`) gives a physical solution, else a slow transient ramp of the input (`decks/tran_transfer.sp`), made 10x slower until the switching voltage moves by less than 0.5 % of VDD (quasi-static). A row is a failed run only if both fail; the first column then says `none`, the second gives the limit over the cells that were measured.

| flavour | temperature | lowest VDD (V) | same, failed runs left out | first failure below | failed runs | from ramp (no DC solution) |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.15 `6403c7e3d966` | 0.15 `6403c7e3d966` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, OAI211xp5 0.60 V, OAI211xp5 0.40 V, OAI211xp5 0.30 V, XOR2xp5 0.50 V, XOR2xp5 0.30 V, XOR2xp5 0.15 V |
| R | -40 C | 0.15 `e99e01c107f3` | 0.15 `e99e01c107f3` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V |
| R | 0 C | 0.15 `af77eee35c55` | 0.15 `af77eee35c55` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `8a00c0868c12` | 0.15 `8a00c0868c12` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `cfd6c13421f5` | 0.15 `cfd6c13421f5` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `6e5cdcf76199` | 0.15 `6e5cdcf76199` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `a83e276c4521` | 0.15 `a83e276c4521` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `4404b5a254f1` | 0.15 `4404b5a254f1` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `3fea32cdbc69` | 0.15 `3fea32cdbc69` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `b3e82abf5ede` | 0.15 `b3e82abf5ede` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `f998610c8bf1` | 0.15 `f998610c8bf1` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `857c3eada3ce` | 0.15 `857c3eada3ce` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `334ec99b7fc4` | 0.15 `334ec99b7fc4` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `2386fd2695ca` | 0.15 `2386fd2695ca` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `a7553e84871b` | 0.15 `a7553e84871b` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `57162cea654a` | 0.15 `57162cea654a` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `07d7c0560e34` | 0.15 `07d7c0560e34` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `62b492dda428` | 0.15 `62b492dda428` | all switch at every VDD of the list | - | - |

Check of one method against the other (1121 rows with both a DC curve and a ramp): the switching voltages differ by median 0.003 %, worst 0.969 % of VDD (R NAND2xp33, 0.15 V, -55 C (extrapolated), DC `f9b1f3858b20`). 2 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 11 rows use the ramp because no DC strategy gave an accepted solution, 1 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.70 V `c6147efc742b` | 0.15 V `10867d24f4bb` | none (lowest VDD of the list) | - | - |
| R | -40 C | 0.70 V `ad2eee00f66c` | 0.15 V `f69a91b97732` | none (lowest VDD of the list) | - | - |
| R | 0 C | 0.70 V `83a64824b4de` | 0.15 V `5c0bc224f27c` | none (lowest VDD of the list) | - | - |
| R | 25 C | 0.70 V `a5268a20a2f1` | 0.15 V `d15d6fcb42f4` | none (lowest VDD of the list) | - | - |
| R | 85 C | 0.70 V `a08b81c46e24` | 0.15 V `9b927f98edeb` | none (lowest VDD of the list) | - | - |
| R | 125 C | 0.70 V `894edd67e900` | 0.15 V `3d5a447294d1` | none (lowest VDD of the list) | - | - |
| L | -55 C (extrapolated) | 0.70 V `e04e8c352f11` | 0.15 V `4ff7a3585dba` | none (lowest VDD of the list) | - | - |
| L | -40 C | 0.70 V `7c5b9be541aa` | 0.15 V `823cd1a79a13` | none (lowest VDD of the list) | - | - |
| L | 0 C | 0.70 V `f6c8453662b7` | 0.15 V `ac89b2a754aa` | none (lowest VDD of the list) | - | - |
| L | 25 C | 0.70 V `565013095d91` | 0.15 V `e7c949e456db` | none (lowest VDD of the list) | - | - |
| L | 85 C | 0.70 V `ba2b6a64d474` | 0.15 V `c7100ce12328` | none (lowest VDD of the list) | - | - |
| L | 125 C | 0.70 V `04a9c0b17af8` | 0.15 V `a2b52f18fe01` | none (lowest VDD of the list) | - | - |
| SL | -55 C (extrapolated) | 0.70 V `f217a49f7bd6` | 0.15 V `6eb5b83a417e` | none (lowest VDD of the list) | - | - |
| SL | -40 C | 0.70 V `bac78693c253` | 0.15 V `5ad891e23b1f` | none (lowest VDD of the list) | - | - |
| SL | 0 C | 0.70 V `50e819990614` | 0.15 V `3c767c3b389e` | none (lowest VDD of the list) | - | - |
| SL | 25 C | 0.70 V `9a706219ba0e` | 0.15 V `33ddd7a10eb4` | none (lowest VDD of the list) | - | - |
| SL | 85 C | 0.70 V `e4f502739647` | 0.15 V `b0b574c4eae1` | none (lowest VDD of the list) | - | - |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.3 % (INVx1, rise) `a7ed985d706b`: predicted too fast (6.83 ps vs direct 7.79 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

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
| R | -55 C (extrapolated) | 497.90 | `d1b66eb33780` | 1.080e-12 | `791c80c97825` |
| R | -40 C | 369.89 | `2b39b4bd2d16` | 1.251e-12 | `75086a5edad9` |
| R | 0 C | 193.40 | `3de3ec5ba56a` | 6.480e-12 | `df346a85cb66` |
| R | 25 C | 140.37 | `0879a7ea8439` | 2.331e-11 | `437c9740a052` |
| R | 85 C | 78.40 | `5d9e89cebfa0` | 3.166e-10 | `4280836fa626` |
| R | 125 C | 58.94 | `9064057f9088` | 1.223e-09 | `7fd7ff930491` |
| L | -55 C (extrapolated) | 46.92 | `93d7c16959c1` | 3.524e-12 | `a7365fb0498e` |
| L | -40 C | 43.54 | `6407adc992c0` | 8.811e-12 | `f3b16018132e` |
| L | 0 C | 36.28 | `f3737983bdb6` | 8.771e-11 | `d6d029efaa20` |
| L | 25 C | 32.78 | `fbaa9e8bbfb7` | 2.889e-10 | `904ace64a029` |
| L | 85 C | 26.60 | `bc9bec0bc6cf` | 2.722e-09 | `e4ac61186c68` |
| L | 125 C | 23.66 | `1cd8f468fc97` | 8.563e-09 | `30d4311224f6` |
| SL | -55 C (extrapolated) | 19.08 | `0569e30a11fd` | 6.401e-11 | `01e9bc54b0ce` |
| SL | -40 C | 18.71 | `91b7a9d83892` | 1.565e-10 | `c6d77f0ef48d` |
| SL | 0 C | 17.64 | `b229c4f60aa2` | 1.121e-09 | `4cbb685262b4` |
| SL | 25 C | 16.94 | `579579241055` | 3.017e-09 | `7c9031de1cd2` |
| SL | 85 C | 15.38 | `3426f486bf50` | 1.938e-08 | `0c2987f9b07e` |
| SL | 125 C | 14.46 | `460af3e7e12c` | 5.018e-08 | `7650407b8d83` |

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
| R | -55 C (extrapolated) | 0.15 `9e9b000fa484` | 0.15 `9e9b000fa484` | all switch at every VDD of the list | - | NAND2xp33 0.15 V, AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.40 V, AOI22xp5 0.35 V, AOI22xp5 0.15 V, OAI211xp5 0.70 V, OAI211xp5 0.40 V, OAI211xp5 0.35 V, OAI211xp5 0.30 V, OAI211xp5 0.15 V, XOR2xp5 0.50 V, XOR2xp5 0.40 V, XOR2xp5 0.35 V, XOR2xp5 0.30 V, XOR2xp5 0.15 V |
| R | -40 C | 0.15 `5c175e97583c` | 0.15 `5c175e97583c` | all switch at every VDD of the list | - | AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.35 V, AOI22xp5 0.15 V |
| R | 0 C | 0.15 `fa91b665f337` | 0.15 `fa91b665f337` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `dd58f261162b` | 0.15 `dd58f261162b` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `d9225a281b6a` | 0.15 `d9225a281b6a` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `f58410cc7aa3` | 0.15 `f58410cc7aa3` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `86cc716ec1c2` | 0.15 `86cc716ec1c2` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `79838a7e95e4` | 0.15 `79838a7e95e4` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `f28590b80c1e` | 0.15 `f28590b80c1e` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `a1aa7afdb3e0` | 0.15 `a1aa7afdb3e0` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `dba6c55e38fd` | 0.15 `dba6c55e38fd` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `c82dd1111d69` | 0.15 `c82dd1111d69` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `95ff124f2e6b` | 0.15 `95ff124f2e6b` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `9b1174c66448` | 0.15 `9b1174c66448` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `c4fe18499701` | 0.15 `c4fe18499701` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `6c4bb288e244` | 0.15 `6c4bb288e244` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `4e6518191bd0` | 0.15 `4e6518191bd0` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `6a3cf0ade5f2` | 0.15 `6a3cf0ade5f2` | all switch at every VDD of the list | - | - |

Check of one method against the other (1111 rows with both a DC curve and a ramp): the switching voltages differ by median 0.003 %, worst 0.957 % of VDD (R BUFx4, 0.15 V, -55 C (extrapolated), DC `a0dc393162c6`). 7 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 21 rows use the ramp because no DC strategy gave an accepted solution, 5 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.70 V `a82692991bee` | 0.20 V `a6180fee2407` | 0.15 V | playback | playback +11.9 % (NAND2xp33 cell_fall): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.15 V, VDS = 0.07 V (magnitudes; the device table's point nearest VDD, VDD/2) -4.5 % (ID 2.56e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -1.7 %; median Cgg fit error 2.0 % |
| R | -40 C | 0.70 V `eb7c19dfa53f` | 0.15 V `7faf879328f7` | none (lowest VDD of the list) | - | - |
| R | 0 C | 0.70 V `78e099518837` | 0.15 V `b737bba269d7` | none (lowest VDD of the list) | - | - |
| R | 25 C | 0.70 V `0a2a81c4983f` | 0.15 V `be7219449aef` | none (lowest VDD of the list) | - | - |
| R | 85 C | 0.70 V `37328965f547` | 0.15 V `5df3f68aa7bb` | none (lowest VDD of the list) | - | - |
| R | 125 C | 0.70 V `00d8a16d1a7b` | 0.15 V `430b2103b3b4` | none (lowest VDD of the list) | - | - |
| L | -55 C (extrapolated) | 0.70 V `32ab71682d53` | 0.15 V `c2341e47f93f` | none (lowest VDD of the list) | - | - |
| L | -40 C | 0.70 V `411ba1af6c41` | 0.15 V `39679daac0a5` | none (lowest VDD of the list) | - | - |
| L | 0 C | 0.70 V `704399ddcf35` | 0.15 V `ce1d929c1153` | none (lowest VDD of the list) | - | - |
| L | 25 C | 0.70 V `14258e6e3745` | 0.15 V `fcbcce678450` | none (lowest VDD of the list) | - | - |
| L | 85 C | 0.70 V `e79e0799a7c1` | 0.15 V `aafd148e6839` | none (lowest VDD of the list) | - | - |
| L | 125 C | 0.70 V `620e7934b332` | 0.15 V `35cfe7e529c3` | none (lowest VDD of the list) | - | - |
| SL | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card |
| SL | -40 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card |
| SL | 0 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card |
| SL | 25 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card |
| SL | 85 C | 0.70 V `fd8a2eb80e85` | 0.35 V `9a9493a39b21` | 0.30 V | prediction | prediction +nan % (INVx1, rise) `-`: run failed: non-convergence: timestep too small |
| SL | 125 C | 0.70 V `31edf88935ac` | 0.15 V `9f2da62c8b79` | none (lowest VDD of the list) | - | - |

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
| R | -55 C (extrapolated) | 853.41 | `a119ab02f754` | 6.821e-13 | `68566b41e227` |
| R | -40 C | 624.80 | `fdffece384b6` | 1.080e-12 | `a0bcd9910248` |
| R | 0 C | 311.91 | `542fc7c39369` | 3.979e-12 | `8addf9196aaa` |
| R | 25 C | 219.46 | `257976c11326` | 1.381e-11 | `bdc8677cc44e` |
| R | 85 C | 114.33 | `ae25f4b9a2c1` | 1.920e-10 | `a8a29ac40c43` |
| R | 125 C | 82.67 | `61cd854e6681` | 7.614e-10 | `991968d6406b` |
| L | -55 C (extrapolated) | 65.53 | `75a3743a96b0` | 2.103e-12 | `2332d996bcf3` |
| L | -40 C | 60.24 | `670b59017b67` | 5.173e-12 | `43145182df74` |
| L | 0 C | 48.87 | `f8902d2060f7` | 5.070e-11 | `9dc7656b5c79` |
| L | 25 C | 43.44 | `23dfa2c75cf9` | 1.690e-10 | `27a36870c55f` |
| L | 85 C | 34.07 | `a4d37ae4ac72` | 1.661e-09 | `cb9057224fc1` |
| L | 125 C | 29.76 | `fb3441be84f3` | 5.376e-09 | `f681d02f9ebc` |
| SL | -55 C (extrapolated) | nan | `-` | 3.615e-11 | `ad528f29252d` |
| SL | -40 C | nan | `-` | 8.851e-11 | `436644fa5c57` |
| SL | 0 C | nan | `-` | 6.465e-10 | `7cf14837421c` |
| SL | 25 C | nan | `-` | 1.771e-09 | `933bf96ee22e` |
| SL | 85 C | 18.34 | `26b219d1dfed` | 1.190e-08 | `664a9e525484` |
| SL | 125 C | 17.16 | `e746c67b4e90` | 3.171e-08 | `cfe608f55e6a` |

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
| R | -55 C (extrapolated) | 0.15 `e46025773810` | 0.15 `e46025773810` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V, OAI211xp5 0.40 V, OAI211xp5 0.30 V, XOR2xp5 0.40 V, XOR2xp5 0.35 V, XOR2xp5 0.30 V, XOR2xp5 0.15 V |
| R | -40 C | 0.40 `bc834efa5cce` | 0.40 `bc834efa5cce` | AOI22xp5 at 0.35 V: output 0..64 % of VDD, gain 61.48 `d6286eb05d0b` | - | AOI22xp5 0.70 V |
| R | 0 C | 0.15 `74a4c464dcc7` | 0.15 `74a4c464dcc7` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `d7218d629907` | 0.15 `d7218d629907` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `ae709c423f13` | 0.15 `ae709c423f13` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `72ed806fc65a` | 0.15 `72ed806fc65a` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `efc90ec1b861` | 0.15 `efc90ec1b861` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `d4a070879e2b` | 0.15 `d4a070879e2b` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `26c7d79255bc` | 0.15 `26c7d79255bc` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `a2ff142166a4` | 0.15 `a2ff142166a4` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `e4894a0b577d` | 0.15 `e4894a0b577d` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `ec7328f1a45c` | 0.15 `ec7328f1a45c` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `c430b771841c` | 0.15 `c430b771841c` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `4b51c615d2c4` | 0.15 `4b51c615d2c4` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `caed75d20854` | 0.15 `caed75d20854` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `604634be0cc2` | 0.15 `604634be0cc2` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `b59ffb8f9ac8` | 0.15 `b59ffb8f9ac8` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `62d75fab07e5` | 0.15 `62d75fab07e5` | all switch at every VDD of the list | - | - |

Check of one method against the other (1119 rows with both a DC curve and a ramp): the switching voltages differ by median 0.002 %, worst 0.463 % of VDD (R NAND2xp33, 0.15 V, -55 C (extrapolated), DC `381d9644a815`). 1 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 9 rows use the ramp because no DC strategy gave an accepted solution, 0 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.70 V `e417b3aea163` | 0.15 V `30b38aa0ad1e` | none (lowest VDD of the list) | - | - |
| R | -40 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear); playback failed (INVx1 cell_rise): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card |
| R | 0 C | 0.70 V `92070da0abbc` | 0.15 V `f2f0ede263d1` | none (lowest VDD of the list) | - | - |
| R | 25 C | 0.70 V `606cbb902caf` | 0.15 V `de96f0e71223` | none (lowest VDD of the list) | - | - |
| R | 85 C | 0.70 V `e7cb4b508948` | 0.15 V `b99dfcd93c74` | none (lowest VDD of the list) | - | - |
| R | 125 C | 0.70 V `fd2645468c02` | 0.15 V `58683dbba393` | none (lowest VDD of the list) | - | - |
| L | -55 C (extrapolated) | 0.70 V `fa9b105a22e4` | 0.15 V `01179fc3f31c` | none (lowest VDD of the list) | - | - |
| L | -40 C | 0.70 V `15d6c9335959` | 0.15 V `b2c59c3fb12a` | none (lowest VDD of the list) | - | - |
| L | 0 C | 0.70 V `3fb1154c1ce0` | 0.15 V `326e737c6387` | none (lowest VDD of the list) | - | - |
| L | 25 C | 0.70 V `cbe8ecec50cd` | 0.15 V `c3b0019beafa` | none (lowest VDD of the list) | - | - |
| L | 85 C | 0.70 V `f935fb0b3915` | 0.15 V `4874edf5036e` | none (lowest VDD of the list) | - | - |
| L | 125 C | 0.70 V `c21884a99182` | 0.15 V `4ca8ceb4745c` | none (lowest VDD of the list) | - | - |
| SL | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear); playback failed (INVx1 cell_rise): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card |
| SL | -40 C | 0.70 V `9c44b0290cf7` | 0.15 V `5a2d8c1c3be1` | none (lowest VDD of the list) | - | - |
| SL | 0 C | 0.70 V `f5aade52f66c` | 0.15 V `2490d8396de1` | none (lowest VDD of the list) | - | - |
| SL | 25 C | 0.70 V `70aa615173c0` | 0.15 V `2f130f1f0f42` | none (lowest VDD of the list) | - | - |
| SL | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -13.6 % (INVx1, rise) `f25ff43f2143`: predicted too fast (5.75 ps vs direct 6.65 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +3.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -18.0 % (INVx1, rise) `482c2971f9d3`: predicted too fast (5.48 ps vs direct 6.69 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.6 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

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
| R | -55 C (extrapolated) | 314.42 | `50992ee753ba` | 1.535e-12 | `605f25dfac7e` |
| R | -40 C | nan | `-` | 1.933e-12 | `bdc2feb3a5b9` |
| R | 0 C | 131.07 | `0547737fde18` | 1.006e-11 | `a14a19f54247` |
| R | 25 C | 98.13 | `caf5303c2665` | 3.598e-11 | `be3bdbeec7ec` |
| R | 85 C | 58.41 | `da6890db81ec` | 4.725e-10 | `b0b3e3fc1e8c` |
| R | 125 C | 45.37 | `3dea7382a7cf` | 1.780e-09 | `649c2d6c7dd1` |
| L | -55 C (extrapolated) | 35.93 | `f84003f14c63` | 5.400e-12 | `72fc6bf904e7` |
| L | -40 C | 33.67 | `49c40dab29f8` | 1.393e-11 | `3f621c585c45` |
| L | 0 C | 28.78 | `14ffcafcc35e` | 1.383e-10 | `4c6106c7062b` |
| L | 25 C | 26.38 | `2d3241f933fa` | 4.474e-10 | `d599dfa41356` |
| L | 85 C | 22.01 | `af593c64bdaf` | 4.036e-09 | `933685e9d530` |
| L | 125 C | 19.85 | `b7134c097898` | 1.238e-08 | `e622231e5b18` |
| SL | -55 C (extrapolated) | nan | `-` | 1.045e-10 | `602c220a4792` |
| SL | -40 C | 16.11 | `2d156eb79c76` | 2.537e-10 | `ebb714fd7601` |
| SL | 0 C | 15.23 | `61a504dea02f` | 1.764e-09 | `29c43e7829f3` |
| SL | 25 C | 14.66 | `365436950c81` | 4.657e-09 | `696738f1f447` |
| SL | 85 C | 13.40 | `7ddd722ed974` | 2.861e-08 | `febe87c5fd92` |
| SL | 125 C | 12.66 | `e08336fd08a1` | 7.215e-08 | `06627af07778` |

![temperature trends R](space/space_temp_R_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends L](space/space_temp_L_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends SL](space/space_temp_SL_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

