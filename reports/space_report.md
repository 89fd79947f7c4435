# ZAPEX space report: how far below 0.70 V each flavour stays predictable, -55 to 125 C

Regenerate: `make report` (after `make devices predict`). Model files `7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm` (BSIM-CMG OSDI), ngspice-45. Backquoted hex after a number = cache key (first 12 characters) of the ngspice run it comes from (`out/cache/<key>`). Temperatures below -40 C are outside the kit's qualified range: every figure for them is marked (extrapolated).

## Per process: lowest predictable VDD per flavour and temperature

Predictable = from the top VDD of the list down, INVx1 and NAND2xp33 (pin A, both edges, 20 ps, 1 fF) predicted by the ACMX integral within 10 % of the direct BSIM-CMG transient and, where `make playback` ran, the same cells on the ACMX card of that process and temperature within 10 % of BSIM-CMG; `rail` = lowest VDD where every listed cell switches rail to rail (DC transfer). Each process on its own kit card and its own ACMX fit. The per-process sections below give the first failure and its measured cause.

Cells from the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic R and C, resistors below 0.001 ohm raised to it). Every delay here is BSIM-CMG 111's, the kit's only model on this machine; the kit's cards and its shipped tables were made for 107. The version moves delay most in weak inversion (INVx1, extracted, 25 C, 20 ps, 1 fF; 107 over 111, falling / rising output: 0.95 / 0.97 at 0.70 V, 0.92 / 0.95 at 0.50 V, 0.84 / 0.92 at 0.40 V, 0.68 / 0.88 at 0.30 V; the kit notes, the model version): an uncertainty of every figure at 0.40 V and below that no run here can remove. How the delay at 0.30 V and the predictable window moved from the plain to the extracted netlists: reports/space_corners/README.md.

| flavour | temperature | tt: predictable down to (V) | tt: rail to rail (V) | ss: predictable down to (V) | ss: rail to rail (V) | ff: predictable down to (V) | ff: rail to rail (V) |
|---|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.15 `18ce6aa9b15e` | 0.15 `fef3ecc35440` | 0.15 `2f0cbdb11d86` | 0.15 `4103f49cbf82` | 0.15 `218b24e92010` | 0.15 `1bbb2da338e6` |
| R | -40 C | 0.15 `96b42fe7f50a` | 0.15 `78c33937b437` | 0.15 `9becf75fa334` | 0.15 `47a6ce1922f9` | none (0.70 V fails: prediction and playback) | 0.15 `a3386a9b5ba5` |
| R | 0 C | 0.15 `6b423320b7c8` | 0.15 `54a70f06669a` | 0.15 `1818eb8cf003` | 0.15 `faf8c1d915ea` | 0.15 `5f424850023e` | 0.15 `67129d15ab3d` |
| R | 25 C | 0.15 `26df1ed64dc2` | 0.15 `fd4318254721` | 0.15 `ba741e7097fa` | 0.15 `4892b1c70aac` | 0.15 `e9bc5782515d` | 0.15 `510807f7ac7d` |
| R | 85 C | 0.15 `b29ca7fda6ff` | 0.15 `90088e4bdf87` | 0.15 `d30f2ebc02d2` | 0.15 `4a05df930e20` | 0.15 `bd28393df314` | 0.15 `dcc7262cc55a` |
| R | 125 C | 0.15 `a23d1b2b3710` | 0.15 `535098e63771` | 0.15 `f5ea106fabef` | 0.15 `9e1147e5f9bd` | 0.15 `137bdbab6bbd` | 0.15 `7a1d94096306` |
| L | -55 C (extrapolated) | 0.15 `9dc24963d6e4` | 0.15 `9bca2d523a16` | 0.35 `3d790e4dc8eb` | 0.15 `cbbb9e3f46cf` | 0.15 `ac0ee071aca3` | 0.15 `b829949dc544` |
| L | -40 C | 0.15 `abf0369040ed` | 0.15 `c41c81c27069` | 0.15 `289910e758b4` | 0.15 `1eeef6bf4b98` | 0.15 `4b51825d42d1` | 0.15 `4bbee11cfdf6` |
| L | 0 C | 0.15 `030f6b4e80e9` | 0.15 `f8209b95d4fd` | 0.15 `14af7ae163ae` | 0.15 `c5d97f86b696` | 0.15 `75c9af230603` | 0.15 `88e4d3cb931d` |
| L | 25 C | 0.15 `dd549c58f72e` | 0.15 `d6edba4f4cc7` | 0.15 `b1024bc0aa29` | 0.15 `3ee96d78792b` | 0.15 `347c6781e364` | 0.15 `32317eae4575` |
| L | 85 C | 0.15 `ef4a657981bc` | 0.15 `5f074b2626fe` | 0.15 `c8239fce5972` | 0.15 `261a2495875e` | 0.15 `4dd97882c47e` | 0.15 `4c8348899c98` |
| L | 125 C | 0.15 `10173bfff6aa` | 0.15 `92d3ea35bb7d` | 0.15 `685b805dcbb6` | 0.15 `e56882f9eb5b` | 0.15 `891f45783dc5` | 0.15 `9b9b053802ee` |
| SL | -55 C (extrapolated) | 0.15 `7ddb5fd65298` | 0.15 `3e96afcafe68` | none (0.70 V fails: prediction and playback) | 0.15 `a653f7f8ca6e` | none (0.70 V fails: prediction and playback) | 0.15 `ef4f84969c48` |
| SL | -40 C | 0.15 `056de638dc8e` | 0.15 `8decf0d2a863` | none (0.70 V fails: prediction and playback) | 0.15 `03ddf1a2a50f` | 0.15 `d334f329fd5e` | 0.15 `205426b4b4d6` |
| SL | 0 C | 0.15 `0e1c3beffb1e` | 0.15 `47789ff98c1d` | none (0.70 V fails: prediction and playback) | 0.15 `b07a35853562` | 0.15 `648621339f27` | 0.15 `50ef7393313b` |
| SL | 25 C | 0.15 `40e7d6fbfd5a` | 0.15 `51377c18aa4d` | none (0.70 V fails: prediction and playback) | 0.15 `5f4df9350935` | 0.15 `538e07c68fac` | 0.15 `666aaa379a04` |
| SL | 85 C | 0.15 `9ecb34cd4fc9` | 0.15 `ea7934d91bad` | 0.15 `279a99e8ed0d` | 0.15 `5d875cf7ae00` | 0.15 `a545f22fe91a` | 0.15 `51a9a407df96` |
| SL | 125 C | 0.15 `f098a553eee5` | 0.15 `34719bbc40d7` | 0.15 `dd64237c77d9` | 0.15 `2b09c60f284a` | none (0.70 V fails: prediction) | 0.15 `4fe6195a5b63` |

## The worst case to design for

Over every process and temperature of the list, per flavour and VDD: the corner with the slowest INVx1 (slower edge, direct transient, 20 ps / 1 fF) and the one with the largest INVx1 leakage (supply current, input low, DC). The brief's design corners are ss -55 C (extrapolated) for delay and ff 125 C for leakage; the tables say whether the runs agree and give the factor against tt 25 C.

| flavour | VDD (V) | slowest corner | its delay (ps) | tt 25 C delay (ps) | factor | ss -55 C delay (ps) | leakiest corner | its leakage (A) | tt 25 C leakage (A) | factor | ff 125 C leakage (A) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| R | 0.70 | ss 85 C | 14.53 `761de775a613` | 12.6 `8981c73ef357` | 1.15 | 13.91 `2f6d12b28709` | ff 125 C | 2.379e-09 `c628b5b251bf` | 5.059e-11 `39ebd2e756d0` | 47 | 2.379e-09 `c628b5b251bf` |
| R | 0.60 | ss 25 C | 17.69 `bbcf03bedd60` | 15.33 `4d22f5eadb90` | 1.15 | 17.42 `9719003dd9f5` | ff 125 C | 2.219e-09 `339d8b24e2f4` | 4.127e-11 `c1894607fb46` | 53.8 | 2.219e-09 `339d8b24e2f4` |
| R | 0.50 | ss -55 C (extrapolated) | 25.96 `eedcab484d17` | 20.94 `4f04e48eccb9` | 1.24 | 25.96 `eedcab484d17` | ff 125 C | 2.067e-09 `81b220b31bc0` | 3.376e-11 `50aef9f95c2e` | 61.2 | 2.067e-09 `81b220b31bc0` |
| R | 0.40 | ss -55 C (extrapolated) | 66.8 `e75b6ecb4035` | 38.37 `d1543e53b8cc` | 1.74 | 66.8 `e75b6ecb4035` | ff 125 C | 1.922e-09 `9cc7c2712211` | 2.768e-11 `3e650f62b1ed` | 69.4 | 1.922e-09 `9cc7c2712211` |
| R | 0.35 | ss -55 C (extrapolated) | 188.5 `9d1d3cd3a08d` | 66.82 `77912f29db9d` | 2.82 | 188.5 `9d1d3cd3a08d` | ff 125 C | 1.851e-09 `39c7d65cbe2c` | 2.530e-11 `7773eee77749` | 73.2 | 1.851e-09 `39c7d65cbe2c` |
| R | 0.30 | ss -55 C (extrapolated) | 1095 `df79af132716` | 177.4 `041f65f06e5f` | 6.17 | 1095 `df79af132716` | ff 125 C | 1.780e-09 `1dd342ebd040` | 2.331e-11 `4b9d229e84f4` | 76.4 | 1.780e-09 `1dd342ebd040` |
| R | 0.25 | ss -55 C (extrapolated) | 1.171e+04 `34c0873f801e` | 792 `572a14deedb6` | 14.79 | 1.171e+04 `34c0873f801e` | ff 125 C | 1.709e-09 `eb9f79cb3150` | 2.169e-11 `47facca548a3` | 78.8 | 1.709e-09 `eb9f79cb3150` |
| R | 0.20 | ss -55 C (extrapolated) | 1.295e+05 `64f82621096f` | 4164 `d900d9d010b1` | 31.09 | 1.295e+05 `64f82621096f` | ff 125 C | 1.635e-09 `b715bfd51f53` | 2.026e-11 `c350ea454e9e` | 80.7 | 1.635e-09 `b715bfd51f53` |
| R | 0.15 | ss -55 C (extrapolated) | 1.368e+06 `341e95caee79` | 2.174e+04 `26df1ed64dc2` | 62.93 | 1.368e+06 `341e95caee79` | ff 125 C | 1.549e-09 `fb75d0494106` | 1.910e-11 `590ae9897031` | 81.1 | 1.549e-09 `fb75d0494106` |
| L | 0.70 | ss 125 C | 12.14 `9578713d5051` | 10.29 `3a698e7a6a8e` | 1.18 | 11.44 `db0728c156d9` | ff 125 C | 1.625e-08 `d9597cd57881` | 4.161e-10 `e2f4eac3b4e6` | 39 | 1.625e-08 `d9597cd57881` |
| L | 0.60 | ss 25 C | 14 `6d2e3f603905` | 12.29 `9fa1ee8d3784` | 1.14 | 13.75 `dd9bedcb1b25` | ff 125 C | 1.523e-08 `325abfede6a4` | 3.801e-10 `75c452783665` | 40.1 | 1.523e-08 `325abfede6a4` |
| L | 0.50 | ss -40 C | 17.95 `5b70ab0cf3dc` | 15.35 `ecc23503a13a` | 1.17 | 17.94 `735f8e3bbb9f` | ff 125 C | 1.426e-08 `33ac5536223a` | 3.471e-10 `c533814a2300` | 41.1 | 1.426e-08 `33ac5536223a` |
| L | 0.40 | ss -55 C (extrapolated) | 30.18 `1094952a26c9` | 22.37 `07754b5f8102` | 1.35 | 30.18 `1094952a26c9` | ff 125 C | 1.331e-08 `a42421de6316` | 3.171e-10 `9c550d4971e8` | 42 | 1.331e-08 `a42421de6316` |
| L | 0.35 | ss -55 C (extrapolated) | 50.43 `e6e30aadfc81` | 30.69 `cb8372265739` | 1.64 | 50.43 `e6e30aadfc81` | ff 125 C | 1.284e-08 `fe38ac9a04d2` | 3.027e-10 `4c8a8bbce557` | 42.4 | 1.284e-08 `fe38ac9a04d2` |
| L | 0.30 | ss -55 C (extrapolated) | 126 `15521e86a356` | 49.95 `e331b4143d96` | 2.52 | 126 `15521e86a356` | ff 125 C | 1.238e-08 `7da0a300b449` | 2.888e-10 `dc83558690f6` | 42.9 | 1.238e-08 `7da0a300b449` |
| L | 0.25 | ss -55 C (extrapolated) | 631.4 `10c6eba7ab03` | 108.6 `5329dc6008b8` | 5.82 | 631.4 `10c6eba7ab03` | ff 125 C | 1.190e-08 `42fda789ba13` | 2.755e-10 `42d5a454df8b` | 43.2 | 1.190e-08 `42fda789ba13` |
| L | 0.20 | ss -55 C (extrapolated) | 5776 `60927a3fb2ba` | 352.5 `4b0ebffbeca1` | 16.39 | 5776 `60927a3fb2ba` | ff 125 C | 1.140e-08 `684978dcce34` | 2.623e-10 `93d1abdee7c6` | 43.4 | 1.140e-08 `684978dcce34` |
| L | 0.15 | ss -55 C (extrapolated) | 6.085e+04 `d10a72613808` | 1682 `dd549c58f72e` | 36.17 | 6.085e+04 `d10a72613808` | ff 125 C | 1.081e-08 `910d387dbf26` | 2.485e-10 `e5deb51055ba` | 43.5 | 1.081e-08 `910d387dbf26` |
| SL | 0.70 | ss 125 C | 10.4 `5dd59d96b12d` | 8.575 `8201813830c6` | 1.21 | not run | ff 125 C | 9.329e-08 `198ab1fdd853` | 4.120e-09 `b82b08435c40` | 22.6 | 9.329e-08 `198ab1fdd853` |
| SL | 0.60 | ss 125 C | 11.6 `1034dad91cbe` | 9.902 `b0ae0b7fec4e` | 1.17 | not run | ff 125 C | 8.780e-08 `c8e2b8fb717e` | 3.822e-09 `7d214e9dd85c` | 23 | 8.780e-08 `c8e2b8fb717e` |
| SL | 0.50 | ss 85 C | 13.51 `313fb2e2ea99` | 11.99 `a8408ad3b532` | 1.13 | not run | ff 125 C | 8.249e-08 `369b1214c5a1` | 3.541e-09 `233fa106ec7f` | 23.3 | 8.249e-08 `369b1214c5a1` |
| SL | 0.40 | ss 85 C | 16.9 `a6c7c79fa8a4` | 15.43 `5c7943f2fb22` | 1.10 | not run | ff 125 C | 7.731e-08 `0964be8014d6` | 3.274e-09 `be0185f81e06` | 23.6 | 7.731e-08 `0964be8014d6` |
| SL | 0.35 | tt -55 C (extrapolated) | 21.1 `4b2c131219bc` | 18.62 `2ba0522fb2eb` | 1.13 | not run | ff 125 C | 7.474e-08 `7b6fbd7bbaa8` | 3.145e-09 `1335edbab1aa` | 23.8 | 7.474e-08 `7b6fbd7bbaa8` |
| SL | 0.30 | tt -55 C (extrapolated) | 31.75 `a61dbfe89194` | 24.39 `065befe8887b` | 1.30 | not run | ff 125 C | 7.215e-08 `a8280ba20945` | 3.017e-09 `ec52f6b4c46a` | 23.9 | 7.215e-08 `a8280ba20945` |
| SL | 0.25 | tt -55 C (extrapolated) | 66.85 `dd0d5e06820a` | 36.81 `8836b9f29cc6` | 1.82 | not run | ff 125 C | 6.950e-08 `aec9b75edcf6` | 2.890e-09 `5b1734aa9172` | 24.1 | 6.950e-08 `aec9b75edcf6` |
| SL | 0.20 | tt -55 C (extrapolated) | 268.4 `7337939d940a` | 71.03 `315c9855f449` | 3.78 | not run | ff 125 C | 6.667e-08 `616da71242fa` | 2.761e-09 `07c239647273` | 24.1 | 6.667e-08 `616da71242fa` |
| SL | 0.15 | tt -55 C (extrapolated) | 2116 `d3f9e7ce95e3` | 197.6 `b835e50ce962` | 10.71 | not run | ff 125 C | 6.335e-08 `bfa4e7a99ce3` | 2.623e-09 `e5401f6a978e` | 24.2 | 6.335e-08 `bfa4e7a99ce3` |

Measured: the slowest corner is ss -55 C (extrapolated) in 13 of 27 flavour/VDD rows; the leakiest is ff 125 C in 27 of 27. Where another corner is named, that is the one to design for at that flavour and VDD (e.g. a hot corner is slower than a cold one at high VDD when the temperature inversion point of the flavour lies below that VDD).

## Delay and leakage against temperature at 0.30 V, per process

INVx1, slower edge of the direct transient (20 ps, 1 fF) and supply current at input low (DC).

| flavour | temperature | tt delay (ps) | ss delay (ps) | ff delay (ps) | tt leakage (A) | ss leakage (A) | ff leakage (A) |
|---|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 853.9 `2c9072b037b4` | 1095 `df79af132716` | 681.3 `668e5163d531` | 1.194e-12 `a93eb450a4c5` | 6.821e-13 `c0d81df95da0` | 1.421e-12 `f274c569e887` |
| R | -40 C | 559.8 `88156801fc55` | 801.7 `91ccb832f89b` | n/a | 1.307e-12 `cf0018e56f8d` | 1.023e-12 `817e427492a7` | 1.819e-12 `a93beb407b09` |
| R | 0 C | 245.5 `023ed1a227c3` | 398.7 `a6a7a7be7f40` | 191.3 `8947ad79f8ba` | 6.594e-12 `541a928979c7` | 4.036e-12 `2ab963f875f6` | 1.006e-11 `fc83101c7aec` |
| R | 25 C | 177.4 `041f65f06e5f` | 279.6 `1374f7d0a29e` | 129.7 `55bb3135a732` | 2.331e-11 `4b9d229e84f4` | 1.381e-11 `6363ad43b064` | 3.593e-11 `5be0a647420f` |
| R | 85 C | 97.83 `518af9491395` | 144.2 `924487f55089` | 72.05 `25018949f58f` | 3.166e-10 `e1214da44ee8` | 1.920e-10 `d18027a2ce0c` | 4.725e-10 `950526a9be8c` |
| R | 125 C | 72.9 `fa95f75aae11` | 103.5 `ed4874e57118` | 55.42 `4eebf1b8a305` | 1.223e-09 `62523b3ca79b` | 7.614e-10 `7862a9a05211` | 1.780e-09 `1dd342ebd040` |
| L | -55 C (extrapolated) | 101.2 `701122b3afe3` | 126 `15521e86a356` | 82.96 `bd38a436e53d` | 3.467e-12 `c102a471c546` | 2.160e-12 `4dcb203b1a9c` | 5.457e-12 `52a5e614b30a` |
| L | -40 C | 85.28 `8cd8a6fee297` | 105.8 `f9793a01d381` | 70.22 `39923ba138a7` | 8.868e-12 `110c6a78aaa8` | 5.116e-12 `9c3ccee2b315` | 1.398e-11 `7bbbfd4aab1b` |
| L | 0 C | 59.52 `921b0f9b5c0d` | 73.14 `0b252b07d058` | 49.41 `cb79b5e980e3` | 8.777e-11 `5350c595ad21` | 5.070e-11 `0a21f2424248` | 1.384e-10 `cbe27b57fe58` |
| L | 25 C | 49.95 `e331b4143d96` | 61.13 `ccc63e529b4f` | 41.64 `f6dc83799c68` | 2.888e-10 `dc83558690f6` | 1.691e-10 `cf0fdfd9b696` | 4.473e-10 `a2ff2b368c60` |
| L | 85 C | 36.12 `ae33e7ac3534` | 43.9 `1f35bea87af7` | 30.29 `5fd85a37d513` | 2.722e-09 `4186460cc605` | 1.661e-09 `d38d9be9547b` | 4.036e-09 `14e3dca88725` |
| L | 125 C | 30.56 `77d10f936faa` | 37.06 `1edc341946e1` | 25.68 `62fe3c4ec88c` | 8.563e-09 `2dcdff1aa26f` | 5.376e-09 `c170aed507f2` | 1.238e-08 `7da0a300b449` |
| SL | -55 C (extrapolated) | 31.75 `a61dbfe89194` | n/a | n/a | 6.401e-11 `0c7885d862cc` | 3.621e-11 `ea5110bf607a` | 1.046e-10 `54d3243a2cc8` |
| SL | -40 C | 30.06 `8ccd3c9447f1` | n/a | 25.72 `a8ee5a428707` | 1.566e-10 `a483f8a90255` | 8.851e-11 `585576a40055` | 2.536e-10 `36da265d31f1` |
| SL | 0 C | 26.31 `26e9f0ae0437` | n/a | 22.55 `b5c5dbd995c1` | 1.121e-09 `cdd99e3c0d11` | 6.465e-10 `edd2a0e44f22` | 1.764e-09 `294e78508c19` |
| SL | 25 C | 24.39 `065befe8887b` | n/a | 20.93 `d54da5a6fc1f` | 3.017e-09 `ec52f6b4c46a` | 1.771e-09 `950838dfe3cc` | 4.658e-09 `3fbf19194adf` |
| SL | 85 C | 20.75 `a7a7d281f9d0` | 24.66 `01379fb92936` | 17.81 `712ad8193a12` | 1.938e-08 `25512f944278` | 1.190e-08 `73ffcc53ac47` | 2.861e-08 `b34e6428f273` |
| SL | 125 C | 18.87 `3c965641dada` | 22.44 `edbf7145dcaa` | 16.19 `4081e35f0e2e` | 5.018e-08 `2686676c588b` | 3.171e-08 `d18c25e2437f` | 7.215e-08 `a8280ba20945` |

![delay and leakage vs temperature per process](space/space_process_temp.png)

Figure: `make report`; ngspice-45; shaded band below -40 C (extrapolated).

## Process tt (`7nm_TT.pm`)

### Lowest VDD at which the listed cells switch rail to rail

Criterion (measured on DC transfer curves, input swept 0..VDD, side inputs sensitising): the output reaches <= 10 % and >= 90 % of VDD at the two ends, and |dVout/dVin| > 1 where Vout crosses VDD/2. Cells: INVx1, NAND2xp33, NOR3xp33, AOI22xp5, OAI211xp5, XOR2xp5, BUFx4 in the flavour's own netlists. VDD list: 0.70, 0.60, 0.50, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15 V.

Each curve is a DC sweep where one of the operating-point strategies (`swing.VARIANTS`) gives a physical solution, else a slow transient ramp of the input (`decks/tran_transfer.sp`), made 10x slower until the switching voltage moves by less than 0.5 % of VDD (quasi-static). A row is a failed run only if both fail; the first column then says `none`, the second gives the limit over the cells that were measured.

| flavour | temperature | lowest VDD (V) | same, failed runs left out | first failure below | failed runs | from ramp (no DC solution) |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.15 `fef3ecc35440` | 0.15 `fef3ecc35440` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.20 V, AOI22xp5 0.15 V, OAI211xp5 0.50 V, OAI211xp5 0.40 V, OAI211xp5 0.35 V, OAI211xp5 0.30 V, BUFx4 0.15 V |
| R | -40 C | 0.15 `78c33937b437` | 0.15 `78c33937b437` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.15 V |
| R | 0 C | 0.15 `54a70f06669a` | 0.15 `54a70f06669a` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `fd4318254721` | 0.15 `fd4318254721` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `90088e4bdf87` | 0.15 `90088e4bdf87` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `535098e63771` | 0.15 `535098e63771` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `9bca2d523a16` | 0.15 `9bca2d523a16` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `c41c81c27069` | 0.15 `c41c81c27069` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `f8209b95d4fd` | 0.15 `f8209b95d4fd` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `d6edba4f4cc7` | 0.15 `d6edba4f4cc7` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `5f074b2626fe` | 0.15 `5f074b2626fe` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `92d3ea35bb7d` | 0.15 `92d3ea35bb7d` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `3e96afcafe68` | 0.15 `3e96afcafe68` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `8decf0d2a863` | 0.15 `8decf0d2a863` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `47789ff98c1d` | 0.15 `47789ff98c1d` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `51377c18aa4d` | 0.15 `51377c18aa4d` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `ea7934d91bad` | 0.15 `ea7934d91bad` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `34719bbc40d7` | 0.15 `34719bbc40d7` | all switch at every VDD of the list | - | - |

Check of one method against the other (1120 rows with both a DC curve and a ramp): the switching voltages differ by median 0.004 %, worst 0.859 % of VDD (R XOR2xp5, 0.15 V, -55 C (extrapolated), DC `70d7ce6971d3`). 6 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 14 rows use the ramp because no DC strategy gave an accepted solution, 1 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.70 V `afc26adee1ec` | 0.15 V `18ce6aa9b15e` | none (lowest VDD of the list) | - | - |
| R | -40 C | 0.70 V `1bf7c5cd1e70` | 0.15 V `96b42fe7f50a` | none (lowest VDD of the list) | - | - |
| R | 0 C | 0.70 V `550de7c97a36` | 0.15 V `72ae3b0efee3` | none (lowest VDD of the list) | - | - |
| R | 25 C | 0.70 V `05d1693a5244` | 0.15 V `4e246e744af6` | none (lowest VDD of the list) | - | - |
| R | 85 C | 0.70 V `cdf1fed83b39` | 0.15 V `e0121ae960f7` | none (lowest VDD of the list) | - | - |
| R | 125 C | 0.70 V `562d769c32ec` | 0.15 V `aaeab7f5faa6` | none (lowest VDD of the list) | - | - |
| L | -55 C (extrapolated) | 0.70 V `69cb442ded4e` | 0.15 V `51f0348d2c16` | none (lowest VDD of the list) | - | - |
| L | -40 C | 0.70 V `3302a855cb21` | 0.15 V `e2c3d11e6097` | none (lowest VDD of the list) | - | - |
| L | 0 C | 0.70 V `dda577ad0890` | 0.15 V `90bf592f9f76` | none (lowest VDD of the list) | - | - |
| L | 25 C | 0.70 V `4a800209f3b9` | 0.15 V `2960bb31724c` | none (lowest VDD of the list) | - | - |
| L | 85 C | 0.70 V `5721deb6871f` | 0.15 V `d2f1d1d5608e` | none (lowest VDD of the list) | - | - |
| L | 125 C | 0.70 V `9c3fe5626870` | 0.15 V `9edca1f00113` | none (lowest VDD of the list) | - | - |
| SL | -55 C (extrapolated) | 0.70 V `ddf10d2dc51e` | 0.15 V `af51dd3148be` | none (lowest VDD of the list) | - | - |
| SL | -40 C | 0.70 V `26c15ed0c90e` | 0.15 V `72b8372e7d25` | none (lowest VDD of the list) | - | - |
| SL | 0 C | 0.70 V `1daf3407b888` | 0.15 V `5002ad87dcec` | none (lowest VDD of the list) | - | - |
| SL | 25 C | 0.70 V `418358081b11` | 0.15 V `81d93734e468` | none (lowest VDD of the list) | - | - |
| SL | 85 C | 0.70 V `47a2e795733e` | 0.15 V `0a9013305240` | none (lowest VDD of the list) | - | - |
| SL | 125 C | 0.70 V `45ef3acdfb1b` | 0.15 V `09d696b47460` | none (lowest VDD of the list) | - | - |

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
| R | -55 C (extrapolated) | 636.43 | `bd24fd54f1a6` | 1.194e-12 | `a93eb450a4c5` |
| R | -40 C | 472.07 | `ca9790f380e8` | 1.307e-12 | `cf0018e56f8d` |
| R | 0 C | 245.49 | `023ed1a227c3` | 6.594e-12 | `541a928979c7` |
| R | 25 C | 177.37 | `041f65f06e5f` | 2.331e-11 | `4b9d229e84f4` |
| R | 85 C | 97.83 | `518af9491395` | 3.166e-10 | `e1214da44ee8` |
| R | 125 C | 72.90 | `fa95f75aae11` | 1.223e-09 | `62523b3ca79b` |
| L | -55 C (extrapolated) | 57.39 | `75f1f10e4c73` | 3.467e-12 | `c102a471c546` |
| L | -40 C | 53.08 | `91adae63939e` | 8.868e-12 | `110c6a78aaa8` |
| L | 0 C | 43.84 | `1e36f621c8c9` | 8.777e-11 | `5350c595ad21` |
| L | 25 C | 39.41 | `dae38d9a46af` | 2.888e-10 | `dc83558690f6` |
| L | 85 C | 31.63 | `42b943140bc4` | 2.722e-09 | `4186460cc605` |
| L | 125 C | 27.96 | `0aaf0aa85eeb` | 8.563e-09 | `2dcdff1aa26f` |
| SL | -55 C (extrapolated) | 21.98 | `1b22c6b26295` | 6.401e-11 | `0c7885d862cc` |
| SL | -40 C | 21.55 | `71dd132609c1` | 1.566e-10 | `a483f8a90255` |
| SL | 0 C | 20.27 | `6b6ec37690bf` | 1.121e-09 | `cdd99e3c0d11` |
| SL | 25 C | 19.46 | `ab6ecc144ad2` | 3.017e-09 | `ec52f6b4c46a` |
| SL | 85 C | 17.61 | `ed68429dac55` | 1.938e-08 | `25512f944278` |
| SL | 125 C | 16.54 | `d88e032688a0` | 5.018e-08 | `2686676c588b` |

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
| R | -55 C (extrapolated) | 0.15 `4103f49cbf82` | 0.15 `4103f49cbf82` | all switch at every VDD of the list | - | NAND2xp33 0.15 V, AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.40 V, AOI22xp5 0.35 V, AOI22xp5 0.15 V, OAI211xp5 0.60 V, OAI211xp5 0.50 V, OAI211xp5 0.40 V, OAI211xp5 0.35 V, OAI211xp5 0.30 V, XOR2xp5 0.70 V, XOR2xp5 0.60 V, XOR2xp5 0.50 V, XOR2xp5 0.40 V, XOR2xp5 0.35 V, XOR2xp5 0.15 V, BUFx4 0.15 V |
| R | -40 C | 0.15 `47a6ce1922f9` | 0.15 `47a6ce1922f9` | all switch at every VDD of the list | - | AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.35 V |
| R | 0 C | 0.15 `faf8c1d915ea` | 0.15 `faf8c1d915ea` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `4892b1c70aac` | 0.15 `4892b1c70aac` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `4a05df930e20` | 0.15 `4a05df930e20` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `9e1147e5f9bd` | 0.15 `9e1147e5f9bd` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `cbbb9e3f46cf` | 0.15 `cbbb9e3f46cf` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `1eeef6bf4b98` | 0.15 `1eeef6bf4b98` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `c5d97f86b696` | 0.15 `c5d97f86b696` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `3ee96d78792b` | 0.15 `3ee96d78792b` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `261a2495875e` | 0.15 `261a2495875e` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `e56882f9eb5b` | 0.15 `e56882f9eb5b` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `a653f7f8ca6e` | 0.15 `a653f7f8ca6e` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `03ddf1a2a50f` | 0.15 `03ddf1a2a50f` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `b07a35853562` | 0.15 `b07a35853562` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `5f4df9350935` | 0.15 `5f4df9350935` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `5d875cf7ae00` | 0.15 `5d875cf7ae00` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `2b09c60f284a` | 0.15 `2b09c60f284a` | all switch at every VDD of the list | - | - |

Check of one method against the other (1112 rows with both a DC curve and a ramp): the switching voltages differ by median 0.004 %, worst 0.879 % of VDD (R XOR2xp5, 0.20 V, -55 C (extrapolated), DC `89c72808e436`). 4 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 22 rows use the ramp because no DC strategy gave an accepted solution, 4 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.70 V `2f6d12b28709` | 0.15 V `2f0cbdb11d86` | none (lowest VDD of the list) | - | - |
| R | -40 C | 0.70 V `9387d35dd4ea` | 0.15 V `9becf75fa334` | none (lowest VDD of the list) | - | - |
| R | 0 C | 0.70 V `3636c6b2f4c4` | 0.15 V `ae22de03f176` | none (lowest VDD of the list) | - | - |
| R | 25 C | 0.70 V `a8bd88310473` | 0.15 V `8dbf8e94b6aa` | none (lowest VDD of the list) | - | - |
| R | 85 C | 0.70 V `761de775a613` | 0.15 V `fbf9bf0f1ec8` | none (lowest VDD of the list) | - | - |
| R | 125 C | 0.70 V `11267ec1a8b2` | 0.15 V `376cca845d17` | none (lowest VDD of the list) | - | - |
| L | -55 C (extrapolated) | 0.70 V `e3be5dc6dcaf` | 0.35 V `37428950e163` | 0.30 V | prediction | prediction +31.7 % (INVx1, fall) `db4db8a7421d`: predicted too slow (82.7 ps vs direct 62.8 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: -2.0 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -40 C | 0.70 V `ec097ef8bf67` | 0.15 V `cfb029168cee` | none (lowest VDD of the list) | - | - |
| L | 0 C | 0.70 V `26b7d86349e6` | 0.15 V `5e21f7efe6c8` | none (lowest VDD of the list) | - | - |
| L | 25 C | 0.70 V `8cf1d2bc1373` | 0.15 V `68fd9df1b0c3` | none (lowest VDD of the list) | - | - |
| L | 85 C | 0.70 V `526e34483add` | 0.15 V `bd22fdb6af70` | none (lowest VDD of the list) | - | - |
| L | 125 C | 0.70 V `a726530f52bf` | 0.15 V `2dae4d3211ca` | none (lowest VDD of the list) | - | - |
| SL | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card |
| SL | -40 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card |
| SL | 0 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card |
| SL | 25 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card |
| SL | 85 C | 0.70 V `1a8ead6e1d5d` | 0.15 V `a84b2e45d1a4` | none (lowest VDD of the list) | - | - |
| SL | 125 C | 0.70 V `5dd59d96b12d` | 0.15 V `be8c892fb694` | none (lowest VDD of the list) | - | - |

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
| R | -55 C (extrapolated) | 1095.08 | `df79af132716` | 6.821e-13 | `c0d81df95da0` |
| R | -40 C | 801.66 | `91ccb832f89b` | 1.023e-12 | `817e427492a7` |
| R | 0 C | 398.67 | `a6a7a7be7f40` | 4.036e-12 | `2ab963f875f6` |
| R | 25 C | 279.62 | `1374f7d0a29e` | 1.381e-11 | `6363ad43b064` |
| R | 85 C | 144.23 | `924487f55089` | 1.920e-10 | `d18027a2ce0c` |
| R | 125 C | 103.50 | `ed4874e57118` | 7.614e-10 | `7862a9a05211` |
| L | -55 C (extrapolated) | 62.79 | `db4db8a7421d` | 2.160e-12 | `4dcb203b1a9c` |
| L | -40 C | 74.65 | `dfa28d5a33c6` | 5.116e-12 | `9c3ccee2b315` |
| L | 0 C | 60.08 | `b1dafb7571e6` | 5.070e-11 | `0a21f2424248` |
| L | 25 C | 53.14 | `05a2797d7068` | 1.691e-10 | `cf0fdfd9b696` |
| L | 85 C | 41.21 | `5eb3a45b0b0d` | 1.661e-09 | `d38d9be9547b` |
| L | 125 C | 35.76 | `e2998e5b2915` | 5.376e-09 | `c170aed507f2` |
| SL | -55 C (extrapolated) | nan | `-` | 3.621e-11 | `ea5110bf607a` |
| SL | -40 C | nan | `-` | 8.851e-11 | `585576a40055` |
| SL | 0 C | nan | `-` | 6.465e-10 | `edd2a0e44f22` |
| SL | 25 C | nan | `-` | 1.771e-09 | `950838dfe3cc` |
| SL | 85 C | 21.36 | `64e71cb13677` | 1.190e-08 | `73ffcc53ac47` |
| SL | 125 C | 19.94 | `5f489c23e8d2` | 3.171e-08 | `d18c25e2437f` |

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
| R | -55 C (extrapolated) | 0.15 `1bbb2da338e6` | 0.15 `1bbb2da338e6` | all switch at every VDD of the list | - | AOI22xp5 0.70 V, AOI22xp5 0.60 V, AOI22xp5 0.50 V, AOI22xp5 0.20 V, AOI22xp5 0.15 V, OAI211xp5 0.35 V, OAI211xp5 0.30 V |
| R | -40 C | 0.15 `a3386a9b5ba5` | 0.15 `a3386a9b5ba5` | all switch at every VDD of the list | - | - |
| R | 0 C | 0.15 `67129d15ab3d` | 0.15 `67129d15ab3d` | all switch at every VDD of the list | - | - |
| R | 25 C | 0.15 `510807f7ac7d` | 0.15 `510807f7ac7d` | all switch at every VDD of the list | - | - |
| R | 85 C | 0.15 `dcc7262cc55a` | 0.15 `dcc7262cc55a` | all switch at every VDD of the list | - | - |
| R | 125 C | 0.15 `7a1d94096306` | 0.15 `7a1d94096306` | all switch at every VDD of the list | - | - |
| L | -55 C (extrapolated) | 0.15 `b829949dc544` | 0.15 `b829949dc544` | all switch at every VDD of the list | - | - |
| L | -40 C | 0.15 `4bbee11cfdf6` | 0.15 `4bbee11cfdf6` | all switch at every VDD of the list | - | - |
| L | 0 C | 0.15 `88e4d3cb931d` | 0.15 `88e4d3cb931d` | all switch at every VDD of the list | - | - |
| L | 25 C | 0.15 `32317eae4575` | 0.15 `32317eae4575` | all switch at every VDD of the list | - | - |
| L | 85 C | 0.15 `4c8348899c98` | 0.15 `4c8348899c98` | all switch at every VDD of the list | - | - |
| L | 125 C | 0.15 `9b9b053802ee` | 0.15 `9b9b053802ee` | all switch at every VDD of the list | - | - |
| SL | -55 C (extrapolated) | 0.15 `ef4f84969c48` | 0.15 `ef4f84969c48` | all switch at every VDD of the list | - | - |
| SL | -40 C | 0.15 `205426b4b4d6` | 0.15 `205426b4b4d6` | all switch at every VDD of the list | - | - |
| SL | 0 C | 0.15 `50ef7393313b` | 0.15 `50ef7393313b` | all switch at every VDD of the list | - | - |
| SL | 25 C | 0.15 `666aaa379a04` | 0.15 `666aaa379a04` | all switch at every VDD of the list | - | - |
| SL | 85 C | 0.15 `51a9a407df96` | 0.15 `51a9a407df96` | all switch at every VDD of the list | - | - |
| SL | 125 C | 0.15 `4fe6195a5b63` | 0.15 `4fe6195a5b63` | all switch at every VDD of the list | - | - |

Check of one method against the other (1127 rows with both a DC curve and a ramp): the switching voltages differ by median 0.003 %, worst 0.826 % of VDD (R XOR2xp5, 0.15 V, -55 C (extrapolated), DC `fea780b09d6d`). 3 DC solutions were rejected because they disagreed with the ramp by more than 1 % of VDD (a wrong branch: e.g. output held at a mid-rail value); 7 rows use the ramp because no DC strategy gave an accepted solution, 2 of them powered up from 0 V because ngspice found no initial operating point either.

### Predictable window: from the top VDD down to where prediction or playback leaves 10 %

INVx1 and NAND2xp33 (pin A, both edges), input slew 20 ps, load 1 fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md). The window starts at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound; the cause there is measured.

| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |
|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 0.70 V `0a822dd259fd` | 0.15 V `218b24e92010` | none (lowest VDD of the list) | - | - |
| R | -40 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear); playback failed (INVx1 cell_rise): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card |
| R | 0 C | 0.70 V `2c2c921f0ae4` | 0.15 V `e1d713a28d23` | none (lowest VDD of the list) | - | - |
| R | 25 C | 0.70 V `d0050ca7d9d2` | 0.15 V `4a5eb0fee9ce` | none (lowest VDD of the list) | - | - |
| R | 85 C | 0.70 V `0f7c90894b2c` | 0.15 V `c8f80fb3707b` | none (lowest VDD of the list) | - | - |
| R | 125 C | 0.70 V `d8616eb3f360` | 0.15 V `fa19801f1b2e` | none (lowest VDD of the list) | - | - |
| L | -55 C (extrapolated) | 0.70 V `7de6444eed06` | 0.15 V `a02e72a7efa7` | none (lowest VDD of the list) | - | - |
| L | -40 C | 0.70 V `2b3c3777807e` | 0.15 V `3bef51800de6` | none (lowest VDD of the list) | - | - |
| L | 0 C | 0.70 V `53ffca3eb555` | 0.15 V `4163279501a3` | none (lowest VDD of the list) | - | - |
| L | 25 C | 0.70 V `c28a9b8038f4` | 0.15 V `f454fd9e9620` | none (lowest VDD of the list) | - | - |
| L | 85 C | 0.70 V `e4c1b465bb68` | 0.15 V `761adb31568b` | none (lowest VDD of the list) | - | - |
| L | 125 C | 0.70 V `e6fe34a34fce` | 0.15 V `3fbc13cdf4ac` | none (lowest VDD of the list) | - | - |
| SL | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear); playback failed (INVx1 cell_rise): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card |
| SL | -40 C | 0.70 V `3cc8ee3dfb88` | 0.15 V `ae4a3da1d237` | none (lowest VDD of the list) | - | - |
| SL | 0 C | 0.70 V `f913a0af5acd` | 0.15 V `10138d134081` | none (lowest VDD of the list) | - | - |
| SL | 25 C | 0.70 V `dc7538686262` | 0.15 V `be6d5dccef8f` | none (lowest VDD of the list) | - | - |
| SL | 85 C | 0.70 V `4136d81c0ca8` | 0.15 V `8d034fc21047` | none (lowest VDD of the list) | - | - |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.4 % (INVx1, rise) `016197cdb6c0`: predicted too fast (6.78 ps vs direct 7.57 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.6 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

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
| R | -55 C (extrapolated) | 399.77 | `747369cbdedb` | 1.421e-12 | `f274c569e887` |
| R | -40 C | nan | `-` | 1.819e-12 | `a93beb407b09` |
| R | 0 C | 165.05 | `950677630f3a` | 1.006e-11 | `fc83101c7aec` |
| R | 25 C | 122.87 | `c88dda05e90b` | 3.593e-11 | `5be0a647420f` |
| R | 85 C | 72.05 | `25018949f58f` | 4.725e-10 | `950526a9be8c` |
| R | 125 C | 55.42 | `4eebf1b8a305` | 1.780e-09 | `1dd342ebd040` |
| L | -55 C (extrapolated) | 43.22 | `b9517f7182f8` | 5.457e-12 | `52a5e614b30a` |
| L | -40 C | 40.36 | `df2bd76fe37c` | 1.398e-11 | `7bbbfd4aab1b` |
| L | 0 C | 34.19 | `0a4baee70d3b` | 1.384e-10 | `cbe27b57fe58` |
| L | 25 C | 31.18 | `30bc24d0ad27` | 4.473e-10 | `a2ff2b368c60` |
| L | 85 C | 25.75 | `2dc9ed01daf4` | 4.036e-09 | `14e3dca88725` |
| L | 125 C | 23.09 | `d4be41235db7` | 1.238e-08 | `7da0a300b449` |
| SL | -55 C (extrapolated) | nan | `-` | 1.046e-10 | `54d3243a2cc8` |
| SL | -40 C | 18.23 | `d203b5e6b994` | 2.536e-10 | `36da265d31f1` |
| SL | 0 C | 17.21 | `76f3a4ec8f6a` | 1.764e-09 | `294e78508c19` |
| SL | 25 C | 16.57 | `6e11aee3f0d2` | 4.658e-09 | `3fbf19194adf` |
| SL | 85 C | 15.12 | `66dbe54b7c38` | 2.861e-08 | `b34e6428f273` |
| SL | 125 C | 14.28 | `f0b6b5828226` | 7.215e-08 | `a8280ba20945` |

![temperature trends R](space/space_temp_R_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends L](space/space_temp_L_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends SL](space/space_temp_SL_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

