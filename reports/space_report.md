# ZAPEX space report: how far below 0.70 V each flavour stays predictable, -55 to 125 C

Regenerate: `make report` (after `make devices predict`). Model files `7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm` (BSIM-CMG OSDI), ngspice-45. Backquoted hex after a number = cache key (first 12 characters) of the ngspice run it comes from (`out/cache/<key>`). Temperatures below -40 C are outside the kit's qualified range: every figure for them is marked (extrapolated).

## Per process: lowest predictable VDD per flavour and temperature

Predictable = from the top VDD of the list down, INVx1 and NAND2xp33 (pin A, both edges, 20 ps, 1 fF) predicted by the ACMX integral within 10 % of the direct BSIM-CMG transient and, where `make playback` ran, the same cells on the ACMX card of that process and temperature within 10 % of BSIM-CMG; `rail` = lowest VDD where every listed cell switches rail to rail (DC transfer). Each process on its own kit card and its own ACMX fit. The per-process sections below give the first failure and its measured cause.

| flavour | temperature | tt: predictable down to (V) | tt: rail to rail (V) | ss: predictable down to (V) | ss: rail to rail (V) | ff: predictable down to (V) | ff: rail to rail (V) |
|---|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | none (0.70 V fails: prediction) | 0.15 `fef3ecc35440` | none (0.70 V fails: prediction) | 0.15 `4103f49cbf82` | 0.60 `11ada90f85af` | 0.15 `1bbb2da338e6` |
| R | -40 C | none (0.70 V fails: prediction) | 0.15 `78c33937b437` | none (0.70 V fails: prediction) | 0.15 `47a6ce1922f9` | none (0.70 V fails: prediction and playback) | 0.15 `a3386a9b5ba5` |
| R | 0 C | none (0.70 V fails: prediction) | 0.15 `54a70f06669a` | none (0.70 V fails: prediction) | 0.15 `faf8c1d915ea` | 0.60 `98f9511de836` | 0.15 `67129d15ab3d` |
| R | 25 C | none (0.70 V fails: prediction) | 0.15 `fd4318254721` | none (0.70 V fails: prediction) | 0.15 `4892b1c70aac` | 0.70 `36be468d419d` | 0.15 `510807f7ac7d` |
| R | 85 C | none (0.70 V fails: prediction) | 0.15 `90088e4bdf87` | none (0.70 V fails: prediction) | 0.15 `4a05df930e20` | none (0.70 V fails: prediction) | 0.15 `dcc7262cc55a` |
| R | 125 C | none (0.70 V fails: prediction) | 0.15 `535098e63771` | none (0.70 V fails: prediction) | 0.15 `9e1147e5f9bd` | none (0.70 V fails: prediction) | 0.15 `7a1d94096306` |
| L | -55 C (extrapolated) | none (0.70 V fails: prediction) | 0.15 `9bca2d523a16` | none (0.70 V fails: prediction) | 0.15 `cbbb9e3f46cf` | 0.50 `13602e274aad` | 0.15 `b829949dc544` |
| L | -40 C | none (0.70 V fails: prediction) | 0.15 `c41c81c27069` | none (0.70 V fails: prediction) | 0.15 `1eeef6bf4b98` | 0.50 `d56000879524` | 0.15 `4bbee11cfdf6` |
| L | 0 C | none (0.70 V fails: prediction) | 0.15 `f8209b95d4fd` | none (0.70 V fails: prediction) | 0.15 `c5d97f86b696` | none (0.70 V fails: prediction) | 0.15 `88e4d3cb931d` |
| L | 25 C | none (0.70 V fails: prediction) | 0.15 `d6edba4f4cc7` | none (0.70 V fails: prediction) | 0.15 `3ee96d78792b` | none (0.70 V fails: prediction) | 0.15 `32317eae4575` |
| L | 85 C | none (0.70 V fails: prediction) | 0.15 `5f074b2626fe` | none (0.70 V fails: prediction) | 0.15 `261a2495875e` | none (0.70 V fails: prediction) | 0.15 `4c8348899c98` |
| L | 125 C | none (0.70 V fails: prediction) | 0.15 `92d3ea35bb7d` | none (0.70 V fails: prediction) | 0.15 `e56882f9eb5b` | none (0.70 V fails: prediction) | 0.15 `9b9b053802ee` |
| SL | -55 C (extrapolated) | none (0.70 V fails: prediction) | 0.15 `3e96afcafe68` | none (0.70 V fails: prediction and playback) | 0.15 `a653f7f8ca6e` | none (0.70 V fails: prediction and playback) | 0.15 `ef4f84969c48` |
| SL | -40 C | none (0.70 V fails: prediction) | 0.15 `8decf0d2a863` | none (0.70 V fails: prediction and playback) | 0.15 `03ddf1a2a50f` | none (0.70 V fails: prediction) | 0.15 `205426b4b4d6` |
| SL | 0 C | none (0.70 V fails: prediction) | 0.15 `47789ff98c1d` | none (0.70 V fails: prediction and playback) | 0.15 `b07a35853562` | none (0.70 V fails: prediction) | 0.15 `50ef7393313b` |
| SL | 25 C | none (0.70 V fails: prediction) | 0.15 `51377c18aa4d` | none (0.70 V fails: prediction and playback) | 0.15 `5f4df9350935` | none (0.70 V fails: prediction) | 0.15 `666aaa379a04` |
| SL | 85 C | none (0.70 V fails: prediction) | 0.15 `ea7934d91bad` | none (0.70 V fails: prediction) | 0.15 `5d875cf7ae00` | none (0.70 V fails: prediction) | 0.15 `51a9a407df96` |
| SL | 125 C | none (0.70 V fails: prediction) | 0.15 `34719bbc40d7` | none (0.70 V fails: prediction) | 0.15 `2b09c60f284a` | none (0.70 V fails: prediction) | 0.15 `4fe6195a5b63` |

## The worst case to design for

Over every process and temperature of the list, per flavour and VDD: the corner with the slowest INVx1 (slower edge, direct transient, 20 ps / 1 fF) and the one with the largest INVx1 leakage (supply current, input low, DC). The brief's design corners are ss -55 C (extrapolated) for delay and ff 125 C for leakage; the tables say whether the runs agree and give the factor against tt 25 C.

| flavour | VDD (V) | slowest corner | its delay (ps) | tt 25 C delay (ps) | factor | ss -55 C delay (ps) | leakiest corner | its leakage (A) | tt 25 C leakage (A) | factor | ff 125 C leakage (A) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| R | 0.70 | ss 85 C | 14.53 `60e5da137073` | 12.6 `eba2d3e374ab` | 1.15 | 13.91 `bfe31c2ff557` | ff 125 C | 2.379e-09 `c628b5b251bf` | 5.059e-11 `39ebd2e756d0` | 47 | 2.379e-09 `c628b5b251bf` |
| R | 0.60 | ss 25 C | 17.69 `37a1bc60788c` | 15.33 `f3219438e9b3` | 1.15 | 17.42 `283596e7305a` | ff 125 C | 2.219e-09 `339d8b24e2f4` | 4.127e-11 `c1894607fb46` | 53.8 | 2.219e-09 `339d8b24e2f4` |
| R | 0.50 | ss -55 C (extrapolated) | 25.96 `b9490384f52f` | 20.94 `61b2648c06a5` | 1.24 | 25.96 `b9490384f52f` | ff 125 C | 2.067e-09 `81b220b31bc0` | 3.376e-11 `50aef9f95c2e` | 61.2 | 2.067e-09 `81b220b31bc0` |
| R | 0.40 | ss -55 C (extrapolated) | 66.8 `4ce3098fa772` | 38.38 `a9a5e4c72296` | 1.74 | 66.8 `4ce3098fa772` | ff 125 C | 1.922e-09 `9cc7c2712211` | 2.768e-11 `3e650f62b1ed` | 69.4 | 1.922e-09 `9cc7c2712211` |
| R | 0.35 | ss -55 C (extrapolated) | 188.6 `77dc37dac1c2` | 66.82 `5957b171484f` | 2.82 | 188.6 `77dc37dac1c2` | ff 125 C | 1.851e-09 `39c7d65cbe2c` | 2.530e-11 `7773eee77749` | 73.2 | 1.851e-09 `39c7d65cbe2c` |
| R | 0.30 | ss -55 C (extrapolated) | 1096 `113958e77430` | 177.4 `8020f0b920b8` | 6.18 | 1096 `113958e77430` | ff 125 C | 1.780e-09 `1dd342ebd040` | 2.331e-11 `4b9d229e84f4` | 76.4 | 1.780e-09 `1dd342ebd040` |
| R | 0.25 | ss -55 C (extrapolated) | 1.171e+04 `8dcf946abbaa` | 792.3 `228c8a68608d` | 14.78 | 1.171e+04 `8dcf946abbaa` | ff 125 C | 1.709e-09 `eb9f79cb3150` | 2.169e-11 `47facca548a3` | 78.8 | 1.709e-09 `eb9f79cb3150` |
| R | 0.20 | ss -55 C (extrapolated) | 1.295e+05 `0f5ab9dc686d` | 4163 `4e79f40a472a` | 31.10 | 1.295e+05 `0f5ab9dc686d` | ff 125 C | 1.635e-09 `b715bfd51f53` | 2.026e-11 `c350ea454e9e` | 80.7 | 1.635e-09 `b715bfd51f53` |
| R | 0.15 | ss -55 C (extrapolated) | 1.368e+06 `926a3cb710e9` | 2.174e+04 `82e844ee7b2f` | 62.93 | 1.368e+06 `926a3cb710e9` | ff 125 C | 1.549e-09 `fb75d0494106` | 1.910e-11 `590ae9897031` | 81.1 | 1.549e-09 `fb75d0494106` |
| L | 0.70 | ss 125 C | 12.14 `8ef73721cff1` | 10.29 `2e6a3fd4707b` | 1.18 | 11.44 `a6fc2adf6e14` | ff 125 C | 1.625e-08 `d9597cd57881` | 4.161e-10 `e2f4eac3b4e6` | 39 | 1.625e-08 `d9597cd57881` |
| L | 0.60 | ss 25 C | 14 `eee0b73781d4` | 12.29 `c909f4e0d0f7` | 1.14 | 13.75 `77803392d5e8` | ff 125 C | 1.523e-08 `325abfede6a4` | 3.801e-10 `75c452783665` | 40.1 | 1.523e-08 `325abfede6a4` |
| L | 0.50 | ss -40 C | 17.95 `4b618bdfd462` | 15.35 `71d70cd24dce` | 1.17 | 17.94 `95fe5f412f88` | ff 125 C | 1.426e-08 `33ac5536223a` | 3.471e-10 `c533814a2300` | 41.1 | 1.426e-08 `33ac5536223a` |
| L | 0.40 | ss -55 C (extrapolated) | 30.18 `8c5167f217e3` | 22.37 `17d7e1559fa2` | 1.35 | 30.18 `8c5167f217e3` | ff 125 C | 1.331e-08 `a42421de6316` | 3.171e-10 `9c550d4971e8` | 42 | 1.331e-08 `a42421de6316` |
| L | 0.35 | ss -55 C (extrapolated) | 50.43 `13ca01fa139f` | 30.69 `a530d2f5daf3` | 1.64 | 50.43 `13ca01fa139f` | ff 125 C | 1.284e-08 `fe38ac9a04d2` | 3.027e-10 `4c8a8bbce557` | 42.4 | 1.284e-08 `fe38ac9a04d2` |
| L | 0.30 | ss -55 C (extrapolated) | 126 `7025ad77220f` | 49.95 `55cd58808814` | 2.52 | 126 `7025ad77220f` | ff 125 C | 1.238e-08 `7da0a300b449` | 2.888e-10 `dc83558690f6` | 42.9 | 1.238e-08 `7da0a300b449` |
| L | 0.25 | ss -55 C (extrapolated) | 631.6 `57fac80f64c3` | 108.6 `6ad725221f5d` | 5.82 | 631.6 `57fac80f64c3` | ff 125 C | 1.190e-08 `42fda789ba13` | 2.755e-10 `42d5a454df8b` | 43.2 | 1.190e-08 `42fda789ba13` |
| L | 0.20 | ss -55 C (extrapolated) | 5775 `1bb1d69a8273` | 352.6 `ceda5793395c` | 16.38 | 5775 `1bb1d69a8273` | ff 125 C | 1.140e-08 `684978dcce34` | 2.623e-10 `93d1abdee7c6` | 43.4 | 1.140e-08 `684978dcce34` |
| L | 0.15 | ss -55 C (extrapolated) | 6.085e+04 `2bd579a9c459` | 1683 `e008ff1d465e` | 36.16 | 6.085e+04 `2bd579a9c459` | ff 125 C | 1.081e-08 `910d387dbf26` | 2.485e-10 `e5deb51055ba` | 43.5 | 1.081e-08 `910d387dbf26` |
| SL | 0.70 | ss 125 C | 10.4 `276c1ab889e5` | 8.575 `fdcbb4233b1d` | 1.21 | not run | ff 125 C | 9.329e-08 `198ab1fdd853` | 4.120e-09 `b82b08435c40` | 22.6 | 9.329e-08 `198ab1fdd853` |
| SL | 0.60 | ss 125 C | 11.6 `a7746231f3ac` | 9.902 `636685e70fe6` | 1.17 | not run | ff 125 C | 8.780e-08 `c8e2b8fb717e` | 3.822e-09 `7d214e9dd85c` | 23 | 8.780e-08 `c8e2b8fb717e` |
| SL | 0.50 | ss 85 C | 13.51 `2f3298eb6d53` | 11.99 `fb916c81f11e` | 1.13 | not run | ff 125 C | 8.249e-08 `369b1214c5a1` | 3.541e-09 `233fa106ec7f` | 23.3 | 8.249e-08 `369b1214c5a1` |
| SL | 0.40 | ss 85 C | 16.9 `11130f407590` | 15.43 `d806814643f0` | 1.10 | not run | ff 125 C | 7.731e-08 `0964be8014d6` | 3.274e-09 `be0185f81e06` | 23.6 | 7.731e-08 `0964be8014d6` |
| SL | 0.35 | tt -55 C (extrapolated) | 21.1 `75e9a7c46c95` | 18.62 `b85d4b31d0de` | 1.13 | not run | ff 125 C | 7.474e-08 `7b6fbd7bbaa8` | 3.145e-09 `1335edbab1aa` | 23.8 | 7.474e-08 `7b6fbd7bbaa8` |
| SL | 0.30 | tt -55 C (extrapolated) | 31.75 `e80f7fc53932` | 24.39 `e14b5cc51c3d` | 1.30 | not run | ff 125 C | 7.215e-08 `a8280ba20945` | 3.017e-09 `ec52f6b4c46a` | 23.9 | 7.215e-08 `a8280ba20945` |
| SL | 0.25 | tt -55 C (extrapolated) | 66.85 `d6a995d0d624` | 36.81 `8c119b268b2a` | 1.82 | not run | ff 125 C | 6.950e-08 `aec9b75edcf6` | 2.890e-09 `5b1734aa9172` | 24.1 | 6.950e-08 `aec9b75edcf6` |
| SL | 0.20 | tt -55 C (extrapolated) | 268.4 `1ea804ff5430` | 71.03 `39133d9ba07c` | 3.78 | not run | ff 125 C | 6.667e-08 `616da71242fa` | 2.761e-09 `07c239647273` | 24.1 | 6.667e-08 `616da71242fa` |
| SL | 0.15 | tt -55 C (extrapolated) | 2117 `5657c4e49678` | 197.6 `15109fec7f5a` | 10.71 | not run | ff 125 C | 6.335e-08 `bfa4e7a99ce3` | 2.623e-09 `e5401f6a978e` | 24.2 | 6.335e-08 `bfa4e7a99ce3` |

Measured: the slowest corner is ss -55 C (extrapolated) in 13 of 27 flavour/VDD rows; the leakiest is ff 125 C in 27 of 27. Where another corner is named, that is the one to design for at that flavour and VDD (e.g. a hot corner is slower than a cold one at high VDD when the temperature inversion point of the flavour lies below that VDD).

## Delay and leakage against temperature at 0.30 V, per process

INVx1, slower edge of the direct transient (20 ps, 1 fF) and supply current at input low (DC).

| flavour | temperature | tt delay (ps) | ss delay (ps) | ff delay (ps) | tt leakage (A) | ss leakage (A) | ff leakage (A) |
|---|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 854 `6b6ccc81c0cb` | 1096 `113958e77430` | 681.6 `bda5f135f336` | 1.194e-12 `a93eb450a4c5` | 6.821e-13 `c0d81df95da0` | 1.421e-12 `f274c569e887` |
| R | -40 C | 559.9 `8739cca4e947` | 801.9 `d6e954bcef75` | n/a | 1.307e-12 `cf0018e56f8d` | 1.023e-12 `817e427492a7` | 1.819e-12 `a93beb407b09` |
| R | 0 C | 245.5 `e8d917188d7e` | 398.8 `4319c4d7f06f` | 191.4 `7ce8888ad17d` | 6.594e-12 `541a928979c7` | 4.036e-12 `2ab963f875f6` | 1.006e-11 `fc83101c7aec` |
| R | 25 C | 177.4 `8020f0b920b8` | 279.7 `7b27f96685c8` | 129.7 `b5ab23405bb2` | 2.331e-11 `4b9d229e84f4` | 1.381e-11 `6363ad43b064` | 3.593e-11 `5be0a647420f` |
| R | 85 C | 97.83 `d0ef4ab116fe` | 144.2 `a37619be92fa` | 72.06 `d59cbfefb0fe` | 3.166e-10 `e1214da44ee8` | 1.920e-10 `d18027a2ce0c` | 4.725e-10 `950526a9be8c` |
| R | 125 C | 72.9 `8257d09d6a24` | 103.5 `f6d6aefe1ee5` | 55.43 `d7c768f38d0e` | 1.223e-09 `62523b3ca79b` | 7.614e-10 `7862a9a05211` | 1.780e-09 `1dd342ebd040` |
| L | -55 C (extrapolated) | 101.2 `c0c4617aa1c4` | 126 `7025ad77220f` | 82.97 `2069290d318f` | 3.467e-12 `c102a471c546` | 2.160e-12 `4dcb203b1a9c` | 5.457e-12 `52a5e614b30a` |
| L | -40 C | 85.29 `21b420674300` | 105.8 `f258d8957868` | 70.22 `2b1c80edb5ba` | 8.868e-12 `110c6a78aaa8` | 5.116e-12 `9c3ccee2b315` | 1.398e-11 `7bbbfd4aab1b` |
| L | 0 C | 59.52 `cd5610462458` | 73.15 `99271817cdc9` | 49.42 `c6305872ea65` | 8.777e-11 `5350c595ad21` | 5.070e-11 `0a21f2424248` | 1.384e-10 `cbe27b57fe58` |
| L | 25 C | 49.95 `55cd58808814` | 61.13 `b01aaf62ec09` | 41.64 `fb2b0a3e6f39` | 2.888e-10 `dc83558690f6` | 1.691e-10 `cf0fdfd9b696` | 4.473e-10 `a2ff2b368c60` |
| L | 85 C | 36.12 `b93f0a0caeee` | 43.9 `20945c5372f8` | 30.29 `6bea24ac2ee9` | 2.722e-09 `4186460cc605` | 1.661e-09 `d38d9be9547b` | 4.036e-09 `14e3dca88725` |
| L | 125 C | 30.56 `7dfa955a2e49` | 37.06 `aeb6f6ce7a4d` | 25.68 `5431aa51659d` | 8.563e-09 `2dcdff1aa26f` | 5.376e-09 `c170aed507f2` | 1.238e-08 `7da0a300b449` |
| SL | -55 C (extrapolated) | 31.75 `e80f7fc53932` | n/a | n/a | 6.401e-11 `0c7885d862cc` | 3.621e-11 `ea5110bf607a` | 1.046e-10 `54d3243a2cc8` |
| SL | -40 C | 30.06 `e895756e5f34` | n/a | 25.72 `d8c01df04bec` | 1.566e-10 `a483f8a90255` | 8.851e-11 `585576a40055` | 2.536e-10 `36da265d31f1` |
| SL | 0 C | 26.31 `2739848d0dfe` | n/a | 22.55 `2ac89a979315` | 1.121e-09 `cdd99e3c0d11` | 6.465e-10 `edd2a0e44f22` | 1.764e-09 `294e78508c19` |
| SL | 25 C | 24.39 `e14b5cc51c3d` | n/a | 20.93 `37e09ec8d2a0` | 3.017e-09 `ec52f6b4c46a` | 1.771e-09 `950838dfe3cc` | 4.658e-09 `3fbf19194adf` |
| SL | 85 C | 20.75 `5b18295cc1c0` | 24.66 `2c100e3c70f7` | 17.81 `4c44d4d83795` | 1.938e-08 `25512f944278` | 1.190e-08 `73ffcc53ac47` | 2.861e-08 `b34e6428f273` |
| SL | 125 C | 18.87 `fa7dd97a49a4` | 22.44 `9ca15206c5d9` | 16.19 `a24c38d15a19` | 5.018e-08 `2686676c588b` | 3.171e-08 `d18c25e2437f` | 7.215e-08 `a8280ba20945` |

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
| R | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.2 % (NAND2xp33, fall) `e21c794181e4`: predicted too fast (15.2 ps vs direct 16.9 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.3 % (NAND2xp33, fall) `9563be319ee1`: predicted too fast (15.4 ps vs direct 17.1 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.2 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.5 % (NAND2xp33, fall) `d3058bb16896`: predicted too fast (15.7 ps vs direct 17.5 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.4 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.6 % (NAND2xp33, fall) `bd0be33f0b22`: predicted too fast (15.8 ps vs direct 17.7 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.5 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.1 % (NAND2xp33, fall) `ed8f95292092`: predicted too fast (15.9 ps vs direct 17.9 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.4 % (NAND2xp33, fall) `7c37f9f54eb5`: predicted too fast (15.9 ps vs direct 18 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.8 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.7 % (NAND2xp33, fall) `01aa510c97bb`: predicted too fast (11.7 ps vs direct 13.1 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.0 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.8 % (NAND2xp33, fall) `2b4b79b41ec4`: predicted too fast (11.8 ps vs direct 13.2 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.2 % (NAND2xp33, fall) `282043e44465`: predicted too fast (12 ps vs direct 13.5 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.8 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.4 % (NAND2xp33, fall) `ba8b5112daa7`: predicted too fast (12.1 ps vs direct 13.6 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +2.0 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.2 % (NAND2xp33, fall) `8e79eaca7859`: predicted too fast (12.1 ps vs direct 13.8 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +2.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -13.0 % (INVx1, fall) `a00fe6fbd430`: predicted too fast (7.88 ps vs direct 9.05 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction | prediction -13.8 % (INVx1, fall) `a663a847a84d`: predicted too fast (5.94 ps vs direct 6.89 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +0.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -14.4 % (INVx1, fall) `7c3cf08712fa`: predicted too fast (5.96 ps vs direct 6.96 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -16.1 % (INVx1, fall) `809add35b4dd`: predicted too fast (5.98 ps vs direct 7.12 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.8 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -17.3 % (INVx1, fall) `c095a54752a3`: predicted too fast (5.96 ps vs direct 7.2 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -20.6 % (INVx1, fall) `eacd246ab979`: predicted too fast (5.83 ps vs direct 7.35 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -23.0 % (INVx1, rise) `681ae923a8fe`: predicted too fast (6.83 ps vs direct 8.87 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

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
| R | -55 C (extrapolated) | 636.66 | `b92807e4233d` | 1.194e-12 | `a93eb450a4c5` |
| R | -40 C | 472.27 | `276980a44cab` | 1.307e-12 | `cf0018e56f8d` |
| R | 0 C | 245.53 | `e8d917188d7e` | 6.594e-12 | `541a928979c7` |
| R | 25 C | 177.39 | `8020f0b920b8` | 2.331e-11 | `4b9d229e84f4` |
| R | 85 C | 97.83 | `d0ef4ab116fe` | 3.166e-10 | `e1214da44ee8` |
| R | 125 C | 72.90 | `8257d09d6a24` | 1.223e-09 | `62523b3ca79b` |
| L | -55 C (extrapolated) | 57.39 | `a5ca61fbf000` | 3.467e-12 | `c102a471c546` |
| L | -40 C | 53.08 | `2941e0140679` | 8.868e-12 | `110c6a78aaa8` |
| L | 0 C | 43.84 | `3854c4d79909` | 8.777e-11 | `5350c595ad21` |
| L | 25 C | 39.41 | `703c669789f6` | 2.888e-10 | `dc83558690f6` |
| L | 85 C | 31.63 | `477ef092f6b8` | 2.722e-09 | `4186460cc605` |
| L | 125 C | 27.96 | `be82d39ad55a` | 8.563e-09 | `2dcdff1aa26f` |
| SL | -55 C (extrapolated) | 21.98 | `badb2fe17326` | 6.401e-11 | `0c7885d862cc` |
| SL | -40 C | 21.55 | `2ae9b19f1228` | 1.566e-10 | `a483f8a90255` |
| SL | 0 C | 20.27 | `393f06cf7215` | 1.121e-09 | `cdd99e3c0d11` |
| SL | 25 C | 19.46 | `d8d985630b40` | 3.017e-09 | `ec52f6b4c46a` |
| SL | 85 C | 17.61 | `09109a259c7f` | 1.938e-08 | `25512f944278` |
| SL | 125 C | 16.54 | `547431327071` | 5.018e-08 | `2686676c588b` |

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
| R | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.9 % (NAND2xp33, fall) `ae4f1219097e`: predicted too fast (17.9 ps vs direct 20 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.0 % (NAND2xp33, rise) `82e85f8c22b4`: predicted too fast (24 ps vs direct 27 ps); ACMX on-current error of pmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +2.4 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.5 % (NAND2xp33, rise) `2e1653b93d29`: predicted too fast (25 ps vs direct 28.3 ps); ACMX on-current error of pmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +2.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.7 % (NAND2xp33, rise) `873915ba879d`: predicted too fast (25.5 ps vs direct 28.9 ps); ACMX on-current error of pmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +3.2 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.1 % (NAND2xp33, rise) `dec3388153d9`: predicted too fast (26.4 ps vs direct 30 ps); ACMX on-current error of pmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +3.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.3 % (NAND2xp33, rise) `7cdef48f326f`: predicted too fast (26.8 ps vs direct 30.5 ps); ACMX on-current error of pmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +3.2 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.4 % (NAND2xp33, fall) `1440f6f0dfb9`: predicted too fast (13.7 ps vs direct 15.5 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.5 % (NAND2xp33, fall) `a09021b0f88a`: predicted too fast (13.9 ps vs direct 15.7 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.7 % (NAND2xp33, fall) `37a0842ef88b`: predicted too fast (14.2 ps vs direct 16.1 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +2.2 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.0 % (NAND2xp33, rise) `d9cd8864888c`: predicted too fast (21 ps vs direct 23.9 ps); ACMX on-current error of pmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +3.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -12.6 % (NAND2xp33, rise) `0ac8edbd0f16`: predicted too fast (21.7 ps vs direct 24.9 ps); ACMX on-current error of pmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +3.6 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -13.0 % (NAND2xp33, rise) `f926cd27eace`: predicted too fast (22 ps vs direct 25.3 ps); ACMX on-current error of pmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +3.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card |
| SL | -40 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card |
| SL | 0 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card |
| SL | 25 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated); playback failed (INVx1 cell_rise): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card |
| SL | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -17.8 % (INVx1, fall) `1c0218dcd44d`: predicted too fast (7.17 ps vs direct 8.72 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.3 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -19.6 % (INVx1, fall) `6c8acc9d528c`: predicted too fast (7.08 ps vs direct 8.8 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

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
| R | -55 C (extrapolated) | 1096.33 | `113958e77430` | 6.821e-13 | `c0d81df95da0` |
| R | -40 C | 801.92 | `d6e954bcef75` | 1.023e-12 | `817e427492a7` |
| R | 0 C | 398.79 | `4319c4d7f06f` | 4.036e-12 | `2ab963f875f6` |
| R | 25 C | 279.67 | `7b27f96685c8` | 1.381e-11 | `6363ad43b064` |
| R | 85 C | 144.24 | `a37619be92fa` | 1.920e-10 | `d18027a2ce0c` |
| R | 125 C | 103.51 | `f6d6aefe1ee5` | 7.614e-10 | `7862a9a05211` |
| L | -55 C (extrapolated) | nan | `-` | 2.160e-12 | `4dcb203b1a9c` |
| L | -40 C | 74.65 | `6668851c6319` | 5.116e-12 | `9c3ccee2b315` |
| L | 0 C | 60.08 | `cf8bf2b440e3` | 5.070e-11 | `0a21f2424248` |
| L | 25 C | 53.14 | `4e583e0c1fea` | 1.691e-10 | `cf0fdfd9b696` |
| L | 85 C | 41.21 | `a8c008abcff5` | 1.661e-09 | `d38d9be9547b` |
| L | 125 C | 35.76 | `ccb8071be7b9` | 5.376e-09 | `c170aed507f2` |
| SL | -55 C (extrapolated) | nan | `-` | 3.621e-11 | `ea5110bf607a` |
| SL | -40 C | nan | `-` | 8.851e-11 | `585576a40055` |
| SL | 0 C | nan | `-` | 6.465e-10 | `edd2a0e44f22` |
| SL | 25 C | nan | `-` | 1.771e-09 | `950838dfe3cc` |
| SL | 85 C | 21.36 | `2b29184e72ad` | 1.190e-08 | `73ffcc53ac47` |
| SL | 125 C | 19.94 | `bbbeec122228` | 3.171e-08 | `d18c25e2437f` |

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
| R | -55 C (extrapolated) | 0.70 V `6909f5969d92` | 0.60 V `4790263b83c4` | 0.50 V | prediction | prediction -10.5 % (NAND2xp33, fall) `82aeebab6b5c`: predicted too fast (25.1 ps vs direct 28.1 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: -2.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | -40 C | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear); playback failed (INVx1 cell_rise): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card |
| R | 0 C | 0.70 V `d28587451b87` | 0.60 V `25b3416c48d6` | 0.50 V | prediction | prediction -10.6 % (NAND2xp33, fall) `684c78b9c47d`: predicted too fast (25.1 ps vs direct 28.1 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: -1.6 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 25 C | 0.70 V `5ec89b89ac2c` | 0.70 V `5ec89b89ac2c` | 0.60 V | prediction | prediction -10.0 % (NAND2xp33, fall) `7e8f1943fbe3`: predicted too fast (17.3 ps vs direct 19.2 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +0.2 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.3 % (NAND2xp33, fall) `ff0d060910a5`: predicted too fast (13.6 ps vs direct 15.2 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| R | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.7 % (NAND2xp33, fall) `58425e33f3ec`: predicted too fast (13.6 ps vs direct 15.2 ps); ACMX on-current error of nmos_rvt at |VGS| = VDD, |VDS| = VDD/2: +1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -55 C (extrapolated) | 0.70 V `15936a8f27b5` | 0.50 V `8b624535e7ad` | 0.40 V | prediction | prediction -10.8 % (NAND2xp33, fall) `6926e29249df`: predicted too fast (26.7 ps vs direct 29.9 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: -1.8 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | -40 C | 0.70 V `f3b3dcf6d0f5` | 0.50 V `55629100e323` | 0.40 V | prediction | prediction -10.8 % (NAND2xp33, fall) `4426722e9512`: predicted too fast (26.5 ps vs direct 29.7 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: -1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.3 % (NAND2xp33, fall) `8bd55cba2283`: predicted too fast (10.2 ps vs direct 11.4 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -10.7 % (NAND2xp33, fall) `3a9fe13548c5`: predicted too fast (10.3 ps vs direct 11.5 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +2.0 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -11.8 % (NAND2xp33, fall) `807f85916d7f`: predicted too fast (10.3 ps vs direct 11.7 ps); ACMX on-current error of nmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| L | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -13.6 % (INVx1, rise) `8bcefd912be8`: predicted too fast (7.64 ps vs direct 8.84 ps); ACMX on-current error of pmos_lvt at |VGS| = VDD, |VDS| = VDD/2: +3.1 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | -55 C (extrapolated) | none | none (the top VDD fails) | 0.70 V | prediction and playback | prediction +nan % (INVx1, fall) `-`: run failed: needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear); playback failed (INVx1 cell_rise): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card |
| SL | -40 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -16.2 % (INVx1, fall) `9b53e3fa583c`: predicted too fast (4.88 ps vs direct 5.82 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.8 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 0 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -18.5 % (INVx1, fall) `6dd5d76ba452`: predicted too fast (4.87 ps vs direct 5.97 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 25 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -20.1 % (INVx1, fall) `09c00cbed2cb`: predicted too fast (4.83 ps vs direct 6.05 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.9 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 85 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -24.2 % (INVx1, fall) `1e1861e60bb5`: predicted too fast (4.7 ps vs direct 6.2 ps); ACMX on-current error of nmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +1.7 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |
| SL | 125 C | none | none (the top VDD fails) | 0.70 V | prediction | prediction -27.6 % (INVx1, rise) `8c9fe550f0aa`: predicted too fast (5.48 ps vs direct 7.57 ps); ACMX on-current error of pmos_slvt at |VGS| = VDD, |VDS| = VDD/2: +2.6 % -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller charge, input-slew term), not in the device current |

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
| R | -55 C (extrapolated) | 399.92 | `e2f2b0baf1da` | 1.421e-12 | `f274c569e887` |
| R | -40 C | nan | `-` | 1.819e-12 | `a93beb407b09` |
| R | 0 C | 165.07 | `a464863faa3d` | 1.006e-11 | `fc83101c7aec` |
| R | 25 C | 122.89 | `6543ab4d1224` | 3.593e-11 | `5be0a647420f` |
| R | 85 C | 72.06 | `d59cbfefb0fe` | 4.725e-10 | `950526a9be8c` |
| R | 125 C | 55.43 | `d7c768f38d0e` | 1.780e-09 | `1dd342ebd040` |
| L | -55 C (extrapolated) | 43.22 | `22c40f8b6e12` | 5.457e-12 | `52a5e614b30a` |
| L | -40 C | 40.36 | `65edde42cb32` | 1.398e-11 | `7bbbfd4aab1b` |
| L | 0 C | 34.19 | `d01a3779b7d5` | 1.384e-10 | `cbe27b57fe58` |
| L | 25 C | 31.18 | `a634ebae59ff` | 4.473e-10 | `a2ff2b368c60` |
| L | 85 C | 25.75 | `a09f2148eaad` | 4.036e-09 | `14e3dca88725` |
| L | 125 C | 23.09 | `392a24925b44` | 1.238e-08 | `7da0a300b449` |
| SL | -55 C (extrapolated) | nan | `-` | 1.046e-10 | `54d3243a2cc8` |
| SL | -40 C | 18.23 | `061a9738cb86` | 2.536e-10 | `36da265d31f1` |
| SL | 0 C | 17.21 | `11d23669e561` | 1.764e-09 | `294e78508c19` |
| SL | 25 C | 16.57 | `e556c121d83e` | 4.658e-09 | `3fbf19194adf` |
| SL | 85 C | 15.12 | `dbf5b147177e` | 2.861e-08 | `b34e6428f273` |
| SL | 125 C | 14.28 | `e6f23c8de3b5` | 7.215e-08 | `a8280ba20945` |

![temperature trends R](space/space_temp_R_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends L](space/space_temp_L_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

![temperature trends SL](space/space_temp_SL_ff.png)

Figure: `make report`; model 7nm_FF.pm; ngspice-45; shaded band below -40 C (extrapolated).

