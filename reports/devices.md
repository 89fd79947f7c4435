# Device characterisation: the 4PM on a stated domain and the extended ACM model (ACMX) over 0..0.70 V

Regenerate: `make devices` (or `.venv/bin/python -m zapex devices --corners corners/default.corners -j 2`);
golden values: `.venv/bin/python -m zapex.devices.stage golden -j 2`. Bulk data under `out/devices/`: `lut/`,
`params.csv` (4PM), `params_acmx.csv` (ACMX), `ladder.csv`, `laws_acmx.csv`, `laws_acmx_temps.csv`, `va_check.csv`,
`fit_report.csv`, `models/acmx.osdi` and the drop-in cards `models/acm_<process>_<temp>c.pm`. Processes: tt, ss, ff.
Temperatures below -40 C are outside the kit's qualified range: flagged **extrapolated** everywhere.

## 1. The 4PM (gm/ID method of the thesis, Annex A, then lmfit) on one stated domain per flavour
- LUT: nested DC sweep (`decks/dc_sweep.sp`), VGS, VDS 0..0.70 V, 5 mV, nfin = 1, L = 20 nm. gm/ID sweep at
  VDS = phi_t/2 (`decks/dc_vgs.sp`); 2.12 / 0.531 / 0.88 computed from eq. 35. n from the weak-inversion plateau.
- lmfit on VT0, ln IS, n, sigma with **n >= 1** (n = 1 + C_dep/C_ox cannot be below 1); residual sign(r)|r|^4,
  r = ln ID_4PM - ln ID_sim; 25 % of the domain's grid points (seed 1) held out.
- **Domain per flavour, the same at every temperature**: VGS from vgs_min to 0.30 V, VDS 0.005..0.30 V. vgs_min is
  set by a measured current floor (`decks/dc_floor.sp`, `floor.py`): at VGS = -0.20 V the channel is off and what
  flows is the gate-independent leakage; the 4PM has no such term, so a point is usable only where that leakage is
  at most 5 % of the current (and above 1000 quanta of ngspice's current resolution). vgs_min is the
  smallest VGS above which every device of the flavour is above its floor at every VDS and listed temperature:
- tt R: VGS 0.120..0.30 V, VDS 0.005..0.30 V -- nmos_rvt at -55 C: below VGS = 0.120 V the current falls under its floor max(1000 quanta, 20 x leak) (leak at VDS = 0.3 V: 6.25e-13 A, GIDL; floor sweep `72f51a8e0a16`)
- tt L: VGS 0.050..0.30 V, VDS 0.005..0.30 V -- nmos_lvt at -55 C: below VGS = 0.050 V the current falls under its floor max(1000 quanta, 20 x leak) (leak at VDS = 0.3 V: 4.55e-13 A, GIDL; floor sweep `14b92048326d`)
- tt SL: VGS 0.000..0.30 V, VDS 0.005..0.30 V -- VGS = 0 (grid start): above the floor at every temperature
- ss R: VGS 0.125..0.30 V, VDS 0.005..0.30 V -- nmos_rvt at -55 C: below VGS = 0.125 V the current falls under its floor max(1000 quanta, 20 x leak) (leak at VDS = 0.3 V: 4.55e-13 A, GIDL; floor sweep `8b5d729aabaf`)
- ss L: VGS 0.055..0.30 V, VDS 0.005..0.30 V -- nmos_lvt at -55 C: below VGS = 0.055 V the current falls under its floor max(1000 quanta, 20 x leak) (leak at VDS = 0.3 V: 3.98e-13 A, GIDL; floor sweep `34f861afce68`)
- ss SL: VGS 0.000..0.30 V, VDS 0.005..0.30 V -- VGS = 0 (grid start): above the floor at every temperature
- ff R: VGS 0.120..0.30 V, VDS 0.005..0.30 V -- nmos_rvt at -55 C: below VGS = 0.120 V the current falls under its floor max(1000 quanta, 20 x leak) (leak at VDS = 0.3 V: 9.09e-13 A, GIDL; floor sweep `be9d8683ef57`)
- ff L: VGS 0.050..0.30 V, VDS 0.005..0.30 V -- nmos_lvt at -55 C: below VGS = 0.050 V the current falls under its floor max(1000 quanta, 20 x leak) (leak at VDS = 0.3 V: 7.39e-13 A, GIDL; floor sweep `4c1e9b1df98f`)
- ff SL: VGS 0.000..0.30 V, VDS 0.005..0.30 V -- VGS = 0 (grid start): above the floor at every temperature
- The domain is never shrunk to pass: where the 4PM misses 5 % there, the row says so and the cause is measured.

### What is written, and what is left out
A row is written to `params.csv` only when its own worst held-out error on the stated domain is within
5 % (a fit that did not converge is left out); every candidate row stays in
`out/devices/candidates/params.csv`. **Written: 72 of 114 rows** (ff 22 of 36, ss 28 of 42, tt 22 of 36).
The tables below hold the written rows only. **Left out (42 rows)**,
with the measured held-out worst error and the worst held-out point, its inversion level and region:
- **ff nmos_slvt -55 C (extrapolated)**: 7.74 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 27.0) (4PM row (params.csv))
- **ff nmos_slvt -40 C**: 7.33 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 25.6) (4PM row (params.csv))
- **ff nmos_slvt 0 C**: 6.93 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 23.6) (4PM row (params.csv))
- **ff nmos_slvt 25 C**: 6.99 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 22.5) (4PM row (params.csv))
- **ff nmos_slvt 85 C**: 7.00 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 20.9) (4PM row (params.csv))
- **ff nmos_slvt 125 C**: 6.93 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 20.0) (4PM row (params.csv))
- **ff pmos_lvt -55 C (extrapolated)**: 6.79 % held-out worst -- worst held-out point VGS = 0.120 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **ff pmos_lvt -40 C**: 6.28 % held-out worst -- worst held-out point VGS = 0.120 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **ff pmos_rvt -55 C (extrapolated)**: 7.29 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **ff pmos_rvt -40 C**: 6.55 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **ff pmos_slvt -55 C (extrapolated)**: 6.53 % held-out worst -- worst held-out point VGS = 0.070 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **ff pmos_slvt -40 C**: 6.47 % held-out worst -- worst held-out point VGS = 0.005 V, VDS = 0.080 V, weak inversion (i_f = 0.00019) (4PM row (params.csv))
- **ff pmos_slvt 0 C**: 5.37 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 23.2) (4PM row (params.csv))
- **ff pmos_slvt 25 C**: 5.05 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 24.0) (4PM row (params.csv))
- **ss nmos_slvt -55 C (extrapolated)**: 6.84 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 21.1) (4PM row (params.csv))
- **ss nmos_slvt -40 C**: 6.50 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 20.1) (4PM row (params.csv))
- **ss nmos_slvt 0 C**: 5.84 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 18.5) (4PM row (params.csv))
- **ss nmos_slvt 25 C**: 6.07 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 17.8) (4PM row (params.csv))
- **ss nmos_slvt 85 C**: 6.32 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 16.9) (4PM row (params.csv))
- **ss nmos_slvt 100 C**: 6.38 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 16.7) (4PM row (params.csv))
- **ss nmos_slvt 125 C**: 6.42 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 16.6) (4PM row (params.csv))
- **ss pmos_lvt -55 C (extrapolated)**: 6.20 % held-out worst -- worst held-out point VGS = 0.125 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **ss pmos_lvt -40 C**: 5.73 % held-out worst -- worst held-out point VGS = 0.125 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **ss pmos_rvt -55 C (extrapolated)**: 5.78 % held-out worst -- worst held-out point VGS = 0.195 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **ss pmos_rvt -40 C**: 5.51 % held-out worst -- worst held-out point VGS = 0.175 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **ss pmos_slvt -55 C (extrapolated)**: 6.07 % held-out worst -- worst held-out point VGS = 0.070 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **ss pmos_slvt -40 C**: 5.69 % held-out worst -- worst held-out point VGS = 0.070 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **ss pmos_slvt 0 C**: 5.23 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 23.6) (4PM row (params.csv))
- **tt nmos_slvt -55 C (extrapolated)**: 7.46 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 24.2) (4PM row (params.csv))
- **tt nmos_slvt -40 C**: 7.07 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 23.0) (4PM row (params.csv))
- **tt nmos_slvt 0 C**: 6.63 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 21.3) (4PM row (params.csv))
- **tt nmos_slvt 25 C**: 6.77 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.140 V, moderate inversion (i_f = 20.4) (4PM row (params.csv))
- **tt nmos_slvt 85 C**: 6.89 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 19.1) (4PM row (params.csv))
- **tt nmos_slvt 125 C**: 6.86 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.160 V, moderate inversion (i_f = 18.6) (4PM row (params.csv))
- **tt pmos_lvt -55 C (extrapolated)**: 6.50 % held-out worst -- worst held-out point VGS = 0.120 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **tt pmos_lvt -40 C**: 6.02 % held-out worst -- worst held-out point VGS = 0.120 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **tt pmos_rvt -55 C (extrapolated)**: 6.97 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **tt pmos_rvt -40 C**: 6.36 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **tt pmos_slvt -55 C (extrapolated)**: 6.31 % held-out worst -- worst held-out point VGS = 0.070 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **tt pmos_slvt -40 C**: 5.84 % held-out worst -- worst held-out point VGS = 0.070 V, VDS = 0.005 V, deep linear region (VDS < 3 phi_t) (4PM row (params.csv))
- **tt pmos_slvt 0 C**: 5.38 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 23.5) (4PM row (params.csv))
- **tt pmos_slvt 25 C**: 5.06 % held-out worst -- worst held-out point VGS = 0.300 V, VDS = 0.095 V, moderate inversion (i_f = 24.3) (4PM row (params.csv))

### 4PM parameters (lmfit; `*_gmid` from the gm/ID method), written rows
| process | device | T | vt0_v | i_s_a | n | sigma | vt0_gmid_v | i_s_gmid_a | n_gmid | sigma_gmd_gm | fit_converged | key |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff | nmos_lvt | -55 (extrap.) | 0.2774 | 3.323e-07 | 1.021 | 0.02178 | 0.2746 | 3.113e-07 | 1.024 | 0.01927 | True | d098884a7180 |
| ff | nmos_lvt | -40 | 0.2751 | 3.58e-07 | 1.022 | 0.02233 | 0.2721 | 3.354e-07 | 1.024 | 0.01977 | True | 80dab79cd61e |
| ff | nmos_lvt | 0 | 0.2678 | 4.212e-07 | 1.022 | 0.02291 | 0.2647 | 4.006e-07 | 1.024 | 0.02142 | True | fff9e9f27220 |
| ff | nmos_lvt | 25 | 0.2629 | 4.6e-07 | 1.021 | 0.02332 | 0.2598 | 4.416e-07 | 1.024 | 0.02253 | True | 8075342b508a |
| ff | nmos_lvt | 85 | 0.2494 | 5.443e-07 | 1.017 | 0.0225 | 0.2474 | 5.399e-07 | 1.024 | 0.02564 | True | 33682ec3532f |
| ff | nmos_lvt | 125 | 0.239 | 5.905e-07 | 1.011 | 0.02107 | 0.2388 | 6.05e-07 | 1.025 | 0.02802 | True | 15629084089f |
| ff | nmos_rvt | -55 (extrap.) | 0.3422 | 2.998e-07 | 1.021 | 0.02098 | 0.3402 | 2.919e-07 | 1.023 | 0.01839 | True | 2f9cb296a33c |
| ff | nmos_rvt | -40 | 0.3394 | 3.196e-07 | 1.021 | 0.02067 | 0.3378 | 3.147e-07 | 1.023 | 0.01897 | True | 319defb7f239 |
| ff | nmos_rvt | 0 | 0.3349 | 4.163e-07 | 1.023 | 0.02189 | 0.3305 | 3.762e-07 | 1.023 | 0.02054 | True | 15f1885ac52d |
| ff | nmos_rvt | 25 | 0.3307 | 4.616e-07 | 1.023 | 0.0228 | 0.3257 | 4.147e-07 | 1.023 | 0.02168 | True | 9507feddce3d |
| ff | nmos_rvt | 85 | 0.3198 | 5.671e-07 | 1.023 | 0.02472 | 0.3134 | 5.073e-07 | 1.023 | 0.02488 | True | db981f914a88 |
| ff | nmos_rvt | 125 | 0.3122 | 6.375e-07 | 1.023 | 0.02583 | 0.3049 | 5.688e-07 | 1.024 | 0.02728 | True | c2d9ea02bfb6 |
| ff | pmos_lvt | 0 | 0.2602 | 2.122e-07 | 1.022 | 0.02778 | 0.2586 | 2.109e-07 | 1.017 | 0.03689 | True | 26211829e4a0 |
| ff | pmos_lvt | 25 | 0.2488 | 2.303e-07 | 1.025 | 0.02749 | 0.2465 | 2.25e-07 | 1.017 | 0.03734 | True | 68774bd8fff4 |
| ff | pmos_lvt | 85 | 0.2189 | 2.643e-07 | 1.027 | 0.02723 | 0.216 | 2.574e-07 | 1.017 | 0.03884 | True | 981f4c1e8318 |
| ff | pmos_lvt | 125 | 0.1968 | 2.802e-07 | 1.025 | 0.02679 | 0.1947 | 2.778e-07 | 1.018 | 0.0405 | True | 60af8269a442 |
| ff | pmos_rvt | 0 | 0.3177 | 1.982e-07 | 1.021 | 0.02685 | 0.3164 | 1.99e-07 | 1.014 | 0.03588 | True | ee64bacb2af9 |
| ff | pmos_rvt | 25 | 0.3069 | 2.187e-07 | 1.024 | 0.02645 | 0.3043 | 2.124e-07 | 1.014 | 0.03638 | True | a4172905e84f |
| ff | pmos_rvt | 85 | 0.2785 | 2.59e-07 | 1.03 | 0.02568 | 0.2739 | 2.425e-07 | 1.015 | 0.03791 | True | b2a5ba2b38f8 |
| ff | pmos_rvt | 125 | 0.2573 | 2.772e-07 | 1.03 | 0.02541 | 0.2527 | 2.619e-07 | 1.016 | 0.0395 | True | c4dfd3018e65 |
| ff | pmos_slvt | 85 | 0.1559 | 2.574e-07 | 1.022 | 0.02858 | 0.1559 | 2.661e-07 | 1.021 | 0.03924 | True | bda85d27dde9 |
| ff | pmos_slvt | 125 | 0.1328 | 2.714e-07 | 1.015 | 0.02672 | 0.1347 | 2.879e-07 | 1.022 | 0.04081 | True | d1fa01814f13 |
| ss | nmos_lvt | -55 (extrap.) | 0.2903 | 2.249e-07 | 1.022 | 0.01927 | 0.2871 | 2.054e-07 | 1.024 | 0.01682 | True | 83757b9980e4 |
| ss | nmos_lvt | -40 | 0.2881 | 2.381e-07 | 1.021 | 0.01987 | 0.2852 | 2.221e-07 | 1.024 | 0.01735 | True | bbc016ea0537 |
| ss | nmos_lvt | 0 | 0.2827 | 2.88e-07 | 1.023 | 0.02044 | 0.279 | 2.67e-07 | 1.024 | 0.01901 | True | db0479201298 |
| ss | nmos_lvt | 25 | 0.2784 | 3.164e-07 | 1.023 | 0.02094 | 0.2746 | 2.954e-07 | 1.024 | 0.02013 | True | 130c09384294 |
| ss | nmos_lvt | 85 | 0.2667 | 3.832e-07 | 1.023 | 0.02197 | 0.2627 | 3.643e-07 | 1.025 | 0.0232 | True | 3e0d8791f781 |
| ss | nmos_lvt | 100 | 0.2635 | 3.996e-07 | 1.022 | 0.02208 | 0.2595 | 3.817e-07 | 1.025 | 0.02404 | True | 3a73da735b0c |
| ss | nmos_lvt | 125 | 0.2572 | 4.22e-07 | 1.021 | 0.01947 | 0.2541 | 4.103e-07 | 1.025 | 0.02553 | True | 242b33bedd9e |
| ss | nmos_rvt | -55 (extrap.) | 0.3545 | 1.942e-07 | 1.021 | 0.01898 | 0.3527 | 1.888e-07 | 1.023 | 0.01629 | True | d3da8ed07a33 |
| ss | nmos_rvt | -40 | 0.3527 | 2.091e-07 | 1.021 | 0.01923 | 0.3508 | 2.042e-07 | 1.023 | 0.01675 | True | fb0ae14ea8e4 |
| ss | nmos_rvt | 0 | 0.3487 | 2.688e-07 | 1.023 | 0.01963 | 0.3447 | 2.457e-07 | 1.023 | 0.01844 | True | 279ffadc69e5 |
| ss | nmos_rvt | 25 | 0.345 | 3e-07 | 1.023 | 0.02051 | 0.3404 | 2.72e-07 | 1.023 | 0.01951 | True | 32928fd7b5c7 |
| ss | nmos_rvt | 85 | 0.3346 | 3.731e-07 | 1.023 | 0.02238 | 0.3286 | 3.357e-07 | 1.024 | 0.02267 | True | db6119486fa5 |
| ss | nmos_rvt | 100 | 0.3318 | 3.914e-07 | 1.023 | 0.0228 | 0.3255 | 3.517e-07 | 1.024 | 0.02354 | True | 368c15cb7b1a |
| ss | nmos_rvt | 125 | 0.327 | 4.215e-07 | 1.023 | 0.02344 | 0.3201 | 3.783e-07 | 1.024 | 0.02505 | True | 509d8d6a015d |
| ss | pmos_lvt | 0 | 0.2586 | 1.319e-07 | 1.023 | 0.0213 | 0.2567 | 1.287e-07 | 1.017 | 0.02858 | True | 496c4e6a4f81 |
| ss | pmos_lvt | 25 | 0.247 | 1.423e-07 | 1.026 | 0.02117 | 0.2443 | 1.37e-07 | 1.018 | 0.02907 | True | 9b3cf176a85e |
| ss | pmos_lvt | 85 | 0.2161 | 1.6e-07 | 1.028 | 0.02194 | 0.2133 | 1.559e-07 | 1.019 | 0.03063 | True | cb43e9c0fdd8 |
| ss | pmos_lvt | 100 | 0.2077 | 1.632e-07 | 1.027 | 0.02207 | 0.2052 | 1.601e-07 | 1.018 | 0.03117 | True | 3203b2aae6f4 |
| ss | pmos_lvt | 125 | 0.193 | 1.672e-07 | 1.023 | 0.02142 | 0.1916 | 1.673e-07 | 1.019 | 0.03228 | True | 2da51d838b9e |
| ss | pmos_rvt | 0 | 0.3158 | 1.199e-07 | 1.022 | 0.0205 | 0.3145 | 1.198e-07 | 1.015 | 0.0279 | True | 66ce77107c69 |
| ss | pmos_rvt | 25 | 0.3049 | 1.325e-07 | 1.025 | 0.0201 | 0.3021 | 1.275e-07 | 1.015 | 0.02832 | True | d57800924aa9 |
| ss | pmos_rvt | 85 | 0.2763 | 1.57e-07 | 1.031 | 0.01991 | 0.2711 | 1.446e-07 | 1.016 | 0.02991 | True | cdbe47d4fb48 |
| ss | pmos_rvt | 100 | 0.2683 | 1.606e-07 | 1.031 | 0.02011 | 0.2631 | 1.488e-07 | 1.016 | 0.03046 | True | 571b8922e486 |
| ss | pmos_rvt | 125 | 0.254 | 1.645e-07 | 1.03 | 0.02008 | 0.2495 | 1.556e-07 | 1.017 | 0.03155 | True | 5283da51705d |
| ss | pmos_slvt | 25 | 0.1853 | 1.402e-07 | 1.026 | 0.02438 | 0.1843 | 1.426e-07 | 1.021 | 0.02948 | True | 9aa299d3822c |
| ss | pmos_slvt | 85 | 0.1528 | 1.556e-07 | 1.021 | 0.02349 | 0.1532 | 1.62e-07 | 1.021 | 0.03089 | True | 828f17cd6561 |
| ss | pmos_slvt | 100 | 0.144 | 1.583e-07 | 1.018 | 0.0228 | 0.1452 | 1.668e-07 | 1.022 | 0.03142 | True | 8ad3a3d2dfda |
| ss | pmos_slvt | 125 | 0.1286 | 1.618e-07 | 1.01 | 0.02088 | 0.1316 | 1.746e-07 | 1.023 | 0.03254 | True | 40b79604bd34 |
| tt | nmos_lvt | -55 (extrap.) | 0.283 | 2.728e-07 | 1.022 | 0.02047 | 0.2803 | 2.544e-07 | 1.025 | 0.01806 | True | 728d6d7b8c1b |
| tt | nmos_lvt | -40 | 0.2809 | 2.947e-07 | 1.022 | 0.02085 | 0.278 | 2.747e-07 | 1.025 | 0.01867 | True | d8d6dda9bc84 |
| tt | nmos_lvt | 0 | 0.2744 | 3.503e-07 | 1.023 | 0.02173 | 0.271 | 3.294e-07 | 1.025 | 0.02026 | True | c57749b921fe |
| tt | nmos_lvt | 25 | 0.2696 | 3.831e-07 | 1.023 | 0.0221 | 0.2662 | 3.637e-07 | 1.025 | 0.02139 | True | a8f16fcfb33b |
| tt | nmos_lvt | 85 | 0.2563 | 4.557e-07 | 1.019 | 0.02124 | 0.2538 | 4.467e-07 | 1.025 | 0.02448 | True | bc69a60819c2 |
| tt | nmos_lvt | 125 | 0.2458 | 4.947e-07 | 1.014 | 0.02002 | 0.2451 | 5.021e-07 | 1.025 | 0.02686 | True | 0908c1a92c41 |
| tt | nmos_rvt | -55 (extrap.) | 0.3477 | 2.416e-07 | 1.021 | 0.02011 | 0.3459 | 2.36e-07 | 1.024 | 0.0174 | True | 94482154bd10 |
| tt | nmos_rvt | -40 | 0.3452 | 2.576e-07 | 1.021 | 0.02017 | 0.3436 | 2.55e-07 | 1.024 | 0.018 | True | 1f8a11b97cd1 |
| tt | nmos_rvt | 0 | 0.3409 | 3.36e-07 | 1.023 | 0.02081 | 0.3367 | 3.059e-07 | 1.024 | 0.01958 | True | 39a1c8b93cb6 |
| tt | nmos_rvt | 25 | 0.3369 | 3.744e-07 | 1.023 | 0.02172 | 0.332 | 3.381e-07 | 1.024 | 0.0207 | True | 731bc616685a |
| tt | nmos_rvt | 85 | 0.326 | 4.631e-07 | 1.023 | 0.02358 | 0.3198 | 4.154e-07 | 1.024 | 0.02385 | True | 2e5a963e413b |
| tt | nmos_rvt | 125 | 0.3183 | 5.226e-07 | 1.023 | 0.02471 | 0.3112 | 4.674e-07 | 1.024 | 0.02632 | True | f24a60ddd324 |
| tt | pmos_lvt | 0 | 0.2591 | 1.676e-07 | 1.023 | 0.02446 | 0.2573 | 1.65e-07 | 1.017 | 0.03265 | True | 666132ac64ba |
| tt | pmos_lvt | 25 | 0.2476 | 1.813e-07 | 1.025 | 0.02425 | 0.2451 | 1.759e-07 | 1.017 | 0.03315 | True | 1d319a906443 |
| tt | pmos_lvt | 85 | 0.2171 | 2.057e-07 | 1.028 | 0.02457 | 0.2143 | 2.007e-07 | 1.019 | 0.03465 | True | e475615b68de |
| tt | pmos_lvt | 125 | 0.1942 | 2.158e-07 | 1.023 | 0.02419 | 0.1927 | 2.157e-07 | 1.019 | 0.03629 | True | 9f6f749aef01 |
| tt | pmos_rvt | 0 | 0.3164 | 1.537e-07 | 1.021 | 0.02364 | 0.3151 | 1.545e-07 | 1.015 | 0.03183 | True | 325eecee902b |
| tt | pmos_rvt | 25 | 0.3055 | 1.702e-07 | 1.024 | 0.0232 | 0.3029 | 1.647e-07 | 1.015 | 0.03225 | True | d9cdfde3f9cf |
| tt | pmos_rvt | 85 | 0.2771 | 2.022e-07 | 1.031 | 0.02262 | 0.2721 | 1.873e-07 | 1.015 | 0.03381 | True | ea5cb389820f |
| tt | pmos_rvt | 125 | 0.2551 | 2.134e-07 | 1.03 | 0.02266 | 0.2506 | 2.016e-07 | 1.016 | 0.03545 | True | 06a18f732002 |
| tt | pmos_slvt | 85 | 0.154 | 2.002e-07 | 1.022 | 0.02611 | 0.1542 | 2.08e-07 | 1.022 | 0.03496 | True | 7ab821e5ec86 |
| tt | pmos_slvt | 125 | 0.13 | 2.087e-07 | 1.012 | 0.02375 | 0.1327 | 2.242e-07 | 1.023 | 0.03657 | True | 7ce702e2a2bb |

### 4PM fit quality on the stated domain (errors in %), written rows
| process | device | T | vgs_min_v | vgs_max_v | vds_max_v | heldout_max_err_pct | heldout_median_err_pct | domain_max_err_pct | domain_meets_bound | err_0p70_max_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | nmos_lvt | -55 (extrap.) | 0.05 | 0.3 | 0.3 | 3.245 | 0.8893 | 3.245 | True | 182.2 |
| ff | nmos_lvt | -40 | 0.05 | 0.3 | 0.3 | 3.279 | 0.8709 | 3.279 | True | 172.8 |
| ff | nmos_lvt | 0 | 0.05 | 0.3 | 0.3 | 3.192 | 1.057 | 3.192 | True | 150.3 |
| ff | nmos_lvt | 25 | 0.05 | 0.3 | 0.3 | 3.122 | 1.088 | 3.122 | True | 139.4 |
| ff | nmos_lvt | 85 | 0.05 | 0.3 | 0.3 | 3.324 | 0.8791 | 3.348 | True | 118.3 |
| ff | nmos_lvt | 125 | 0.05 | 0.3 | 0.3 | 3.544 | 0.9463 | 3.544 | True | 106.7 |
| ff | nmos_rvt | -55 (extrap.) | 0.12 | 0.3 | 0.3 | 3.209 | 0.6316 | 3.209 | True | 128.2 |
| ff | nmos_rvt | -40 | 0.12 | 0.3 | 0.3 | 3.304 | 0.7447 | 3.307 | True | 119.4 |
| ff | nmos_rvt | 0 | 0.12 | 0.3 | 0.3 | 1.821 | 0.65 | 2.032 | True | 122.8 |
| ff | nmos_rvt | 25 | 0.12 | 0.3 | 0.3 | 1.965 | 0.7822 | 2.096 | True | 117.1 |
| ff | nmos_rvt | 85 | 0.12 | 0.3 | 0.3 | 2.342 | 1.097 | 2.342 | True | 106 |
| ff | nmos_rvt | 125 | 0.12 | 0.3 | 0.3 | 2.494 | 1.201 | 2.494 | True | 100.9 |
| ff | pmos_lvt | 0 | 0.05 | 0.3 | 0.3 | 4.98 | 2.086 | 4.986 | True | 63.44 |
| ff | pmos_lvt | 25 | 0.05 | 0.3 | 0.3 | 4.541 | 1.979 | 4.541 | True | 58.22 |
| ff | pmos_lvt | 85 | 0.05 | 0.3 | 0.3 | 3.933 | 1.818 | 3.985 | True | 45.64 |
| ff | pmos_lvt | 125 | 0.05 | 0.3 | 0.3 | 3.776 | 1.67 | 3.812 | True | 37.95 |
| ff | pmos_rvt | 0 | 0.12 | 0.3 | 0.3 | 4.813 | 2.151 | 4.83 | True | 45.85 |
| ff | pmos_rvt | 25 | 0.12 | 0.3 | 0.3 | 4.376 | 2.005 | 4.378 | True | 44.35 |
| ff | pmos_rvt | 85 | 0.12 | 0.3 | 0.3 | 3.576 | 1.854 | 3.58 | True | 38.3 |
| ff | pmos_rvt | 125 | 0.12 | 0.3 | 0.3 | 3.326 | 1.695 | 3.335 | True | 32.77 |
| ff | pmos_slvt | 85 | 0 | 0.3 | 0.3 | 4.799 | 1.842 | 4.828 | True | 51.12 |
| ff | pmos_slvt | 125 | 0 | 0.3 | 0.3 | 4.379 | 1.7 | 4.43 | True | 42.94 |
| ss | nmos_lvt | -55 (extrap.) | 0.055 | 0.3 | 0.3 | 2.747 | 0.645 | 2.755 | True | 183.9 |
| ss | nmos_lvt | -40 | 0.055 | 0.3 | 0.3 | 2.615 | 0.7927 | 2.635 | True | 170.8 |
| ss | nmos_lvt | 0 | 0.055 | 0.3 | 0.3 | 2.485 | 0.806 | 2.516 | True | 152.9 |
| ss | nmos_lvt | 25 | 0.055 | 0.3 | 0.3 | 2.628 | 0.8758 | 2.628 | True | 142.9 |
| ss | nmos_lvt | 85 | 0.055 | 0.3 | 0.3 | 2.939 | 1.046 | 2.961 | True | 124.2 |
| ss | nmos_lvt | 100 | 0.055 | 0.3 | 0.3 | 3.086 | 1.073 | 3.086 | True | 120.4 |
| ss | nmos_lvt | 125 | 0.055 | 0.3 | 0.3 | 3.059 | 0.8119 | 3.062 | True | 112.7 |
| ss | nmos_rvt | -55 (extrap.) | 0.125 | 0.3 | 0.3 | 2.71 | 0.6166 | 2.786 | True | inf |
| ss | nmos_rvt | -40 | 0.125 | 0.3 | 0.3 | 2.619 | 0.5981 | 2.721 | True | 110.7 |
| ss | nmos_rvt | 0 | 0.125 | 0.3 | 0.3 | 1.715 | 0.6238 | 1.872 | True | 110.1 |
| ss | nmos_rvt | 25 | 0.125 | 0.3 | 0.3 | 1.832 | 0.7284 | 1.928 | True | 105.6 |
| ss | nmos_rvt | 85 | 0.125 | 0.3 | 0.3 | 2.162 | 1.108 | 2.162 | True | 96.41 |
| ss | nmos_rvt | 100 | 0.125 | 0.3 | 0.3 | 2.224 | 1.178 | 2.231 | True | 94.54 |
| ss | nmos_rvt | 125 | 0.125 | 0.3 | 0.3 | 2.331 | 1.247 | 2.331 | True | 91.74 |
| ss | pmos_lvt | 0 | 0.055 | 0.3 | 0.3 | 4.444 | 1.817 | 4.469 | True | 59.8 |
| ss | pmos_lvt | 25 | 0.055 | 0.3 | 0.3 | 4.082 | 1.784 | 4.083 | True | 56.08 |
| ss | pmos_lvt | 85 | 0.055 | 0.3 | 0.3 | 3.947 | 1.552 | 3.947 | True | 45.44 |
| ss | pmos_lvt | 100 | 0.055 | 0.3 | 0.3 | 3.887 | 1.569 | 3.9 | True | 42.89 |
| ss | pmos_lvt | 125 | 0.055 | 0.3 | 0.3 | 3.689 | 1.538 | 3.759 | True | 38.45 |
| ss | pmos_rvt | 0 | 0.125 | 0.3 | 0.3 | 4.266 | 1.836 | 4.267 | True | 40.87 |
| ss | pmos_rvt | 25 | 0.125 | 0.3 | 0.3 | 3.822 | 1.724 | 3.84 | True | 41.36 |
| ss | pmos_rvt | 85 | 0.125 | 0.3 | 0.3 | 3.219 | 1.581 | 3.222 | True | 38.64 |
| ss | pmos_rvt | 100 | 0.125 | 0.3 | 0.3 | 3.191 | 1.495 | 3.218 | True | 36.72 |
| ss | pmos_rvt | 125 | 0.125 | 0.3 | 0.3 | 3.191 | 1.444 | 3.191 | True | 32.73 |
| ss | pmos_slvt | 25 | 0 | 0.3 | 0.3 | 4.928 | 1.929 | 5.191 | False | 66.02 |
| ss | pmos_slvt | 85 | 0 | 0.3 | 0.3 | 4.753 | 1.68 | 4.836 | True | 52.37 |
| ss | pmos_slvt | 100 | 0 | 0.3 | 0.3 | 4.616 | 1.609 | 4.748 | True | 49.24 |
| ss | pmos_slvt | 125 | 0 | 0.3 | 0.3 | 4.361 | 1.544 | 4.462 | True | 44.18 |
| tt | nmos_lvt | -55 (extrap.) | 0.05 | 0.3 | 0.3 | 3.011 | 0.8267 | 3.011 | True | 184.3 |
| tt | nmos_lvt | -40 | 0.05 | 0.3 | 0.3 | 2.694 | 0.8091 | 2.799 | True | 175.4 |
| tt | nmos_lvt | 0 | 0.05 | 0.3 | 0.3 | 2.681 | 0.9587 | 2.752 | True | 154.2 |
| tt | nmos_lvt | 25 | 0.05 | 0.3 | 0.3 | 2.847 | 1 | 2.864 | True | 143.4 |
| tt | nmos_lvt | 85 | 0.05 | 0.3 | 0.3 | 3.167 | 0.8627 | 3.181 | True | 122.5 |
| tt | nmos_lvt | 125 | 0.05 | 0.3 | 0.3 | 3.353 | 0.8884 | 3.359 | True | 110.5 |
| tt | nmos_rvt | -55 (extrap.) | 0.12 | 0.3 | 0.3 | 3.039 | 0.6264 | 3.039 | True | inf |
| tt | nmos_rvt | -40 | 0.12 | 0.3 | 0.3 | 3.091 | 0.6501 | 3.091 | True | 113.3 |
| tt | nmos_rvt | 0 | 0.12 | 0.3 | 0.3 | 1.916 | 0.6529 | 1.99 | True | 115.7 |
| tt | nmos_rvt | 25 | 0.12 | 0.3 | 0.3 | 1.894 | 0.7776 | 2.043 | True | 110.9 |
| tt | nmos_rvt | 85 | 0.12 | 0.3 | 0.3 | 2.259 | 1.117 | 2.259 | True | 100.8 |
| tt | nmos_rvt | 125 | 0.12 | 0.3 | 0.3 | 2.441 | 1.253 | 2.442 | True | 95.92 |
| tt | pmos_lvt | 0 | 0.05 | 0.3 | 0.3 | 4.731 | 1.95 | 4.739 | True | 59.96 |
| tt | pmos_lvt | 25 | 0.05 | 0.3 | 0.3 | 4.326 | 1.891 | 4.326 | True | 55.94 |
| tt | pmos_lvt | 85 | 0.05 | 0.3 | 0.3 | 3.96 | 1.688 | 4.003 | True | 45.2 |
| tt | pmos_lvt | 125 | 0.05 | 0.3 | 0.3 | 3.721 | 1.602 | 3.896 | True | 38.08 |
| tt | pmos_rvt | 0 | 0.12 | 0.3 | 0.3 | 4.556 | 1.957 | 4.569 | True | 41.39 |
| tt | pmos_rvt | 25 | 0.12 | 0.3 | 0.3 | 4.118 | 1.846 | 4.124 | True | 41.34 |
| tt | pmos_rvt | 85 | 0.12 | 0.3 | 0.3 | 3.366 | 1.755 | 3.38 | True | 38.02 |
| tt | pmos_rvt | 125 | 0.12 | 0.3 | 0.3 | 3.28 | 1.548 | 3.28 | True | 32.34 |
| tt | pmos_slvt | 85 | 0 | 0.3 | 0.3 | 4.882 | 1.696 | 4.882 | True | 52.19 |
| tt | pmos_slvt | 125 | 0 | 0.3 | 0.3 | 4.433 | 1.634 | 4.527 | True | 43.8 |

`err_0p70_max_pct`: the 4PM over the whole 0..0.70 V grid (outside its domain), for comparison with ACMX.

**Written rows over 5 % somewhere on the stated domain (training points included; the bound is on the held-out
points): 1 of 72.** Measured cause (worst grid point, its inversion level and region):
- **ss pmos_slvt 25 C**: 4PM above simulation by 5.19 % at VGS = 0.300 V, VDS = 0.115 V, ID = 2.88e-06 A; moderate inversion (i_f = 24.6): constant n and linear DIBL do not follow the gm/ID shape above threshold

## 2. The extended ACM model (ACMX) over the whole 0..0.70 V square
Equations: `src/zapex/devices/acmx.py` (docstring), the same in `models/acmx.va`. Fitted per device and temperature
on every LUT point with VDS > 0 and ID >= 1e-09 A per fin; 25 % of those points (seed 1)
never enter the fit; the bound (5 %) is on the worst held-out error (and on every point, `all_max`).

### Term ladder: each term added because the residual of the level before asked for it
Built on process tt. Every level is refitted from the previous one, at 25 C (the other temperatures are continued from their
neighbour's full fit); worst held-out error per level over the devices:
| level | why | worst_25C_pct | median_25C_pct |
|---|---|---|---|
| zeta | the ACM's fifth parameter: velocity saturation with the drain charge limited at saturation | 47.04 | 10.87 |
| +theta | 4PM/zeta too strong at high VGS in the linear region: charge-based mobility degradation | 11.32 | 3.045 |
| +clm | model too flat against VDS in saturation: channel-length modulation beyond VDsat | 7.052 | 2.162 |
| +nd | weak-inversion slope changes with VDS: drain-coupled slope factor n + nd VDS | 5.565 | 1.952 |
| +sigma2 | DIBL not linear in VDS: sigma VDS + sigma2 VDS^2 | 5.328 | 1.529 |
| +uc | hump of the error in moderate inversion: Coulomb scattering term peaking at q = qc | 4.693 | 1.423 |

Per device at 25 C (worst held-out %):
| device | zeta | +theta | +clm | +nd | +sigma2 | +uc |
|---|---|---|---|---|---|---|
| nmos_rvt | 33.11 | 6.042 | 4.653 | 4.626 | 3.628 | 3.771 |
| pmos_rvt | 19.12 | 9.875 | 6.343 | 5.339 | 5.058 | 4.066 |
| nmos_lvt | 38.86 | 6.28 | 4.803 | 4.913 | 3.63 | 3.634 |
| pmos_lvt | 23.09 | 10.68 | 6.384 | 5.489 | 5.307 | 4.545 |
| nmos_slvt | 47.04 | 6.482 | 4.824 | 4.805 | 4.103 | 3.833 |
| pmos_slvt | 26.9 | 11.32 | 7.052 | 5.565 | 5.328 | 4.693 |

![ladder](devices/ladder_ff_25c.png)
![ladder](devices/ladder_ss_25c.png)
![ladder](devices/ladder_tt_25c.png)

The residual maps above are the "before and after" of every term: zeta alone leaves the strong-inversion corner
(high VGS, low VDS) far too high; theta removes it; the saturated region's slope against VDS then shows (clm);
then the weak-inversion VDS dependence of the slope (nd), DIBL curvature (sigma2), a hump in moderate inversion
(uc, qc), each visible as a band in the map of the level before it.

### Both models side by side (same LUTs; written ACMX rows, `nan` where the 4PM row was left out)
| process | device | T | 4PM_domain_max_pct | 4PM_0..0.70_max_pct | ACMX_0..0.70_heldout_max_pct | ACMX_heldout_median_pct |
|---|---|---|---|---|---|---|
| tt | nmos_lvt | -55 (extrap.) | 3.011 | 184.3 | 4.227 | 1.28 |
| tt | nmos_lvt | -40 | 2.799 | 175.4 | 4.11 | 1.311 |
| tt | nmos_lvt | 0 | 2.752 | 154.2 | 3.735 | 1.288 |
| tt | nmos_lvt | 25 | 2.864 | 143.4 | 3.634 | 1.222 |
| tt | nmos_lvt | 85 | 3.181 | 122.5 | 3.09 | 1.162 |
| tt | nmos_lvt | 125 | 3.359 | 110.5 | 3.303 | 1.056 |
| tt | nmos_rvt | -55 (extrap.) | 3.039 | inf | 4.32 | 1.392 |
| tt | nmos_rvt | -40 | 3.091 | 113.3 | 3.844 | 1.34 |
| tt | nmos_rvt | 0 | 1.99 | 115.7 | 3.717 | 1.29 |
| tt | nmos_rvt | 25 | 2.043 | 110.9 | 3.771 | 1.215 |
| tt | nmos_rvt | 85 | 2.259 | 100.8 | 3.211 | 1.101 |
| tt | nmos_rvt | 125 | 2.442 | 95.92 | 2.701 | 1.034 |
| tt | nmos_slvt | -55 (extrap.) | nan | 191.6 | 4.265 | 1.247 |
| tt | nmos_slvt | -40 | nan | 181.5 | 3.895 | 1.206 |
| tt | nmos_slvt | 0 | nan | 159.4 | 3.917 | 1.236 |
| tt | nmos_slvt | 25 | nan | 148.5 | 3.833 | 1.188 |
| tt | nmos_slvt | 85 | nan | 127.5 | 3.648 | 1.095 |
| tt | nmos_slvt | 125 | nan | 116.2 | 3.483 | 1.012 |
| tt | pmos_lvt | -55 (extrap.) | nan | 67.26 | 4.573 | 1.82 |
| tt | pmos_lvt | -40 | nan | 63.37 | 4.465 | 1.844 |
| tt | pmos_lvt | 0 | 4.739 | 59.96 | 4.494 | 1.753 |
| tt | pmos_lvt | 25 | 4.326 | 55.94 | 4.545 | 1.755 |
| tt | pmos_lvt | 85 | 4.003 | 45.2 | 3.873 | 1.668 |
| tt | pmos_lvt | 125 | 3.896 | 38.08 | 3.791 | 1.627 |
| tt | pmos_rvt | -55 (extrap.) | nan | inf | 4.501 | 1.779 |
| tt | pmos_rvt | -40 | nan | inf | 4.348 | 1.812 |
| tt | pmos_rvt | 0 | 4.569 | 41.39 | 4.169 | 1.716 |
| tt | pmos_rvt | 25 | 4.124 | 41.34 | 4.066 | 1.625 |
| tt | pmos_rvt | 85 | 3.38 | 38.02 | 3.801 | 1.624 |
| tt | pmos_rvt | 125 | 3.28 | 32.34 | 3.764 | 1.611 |
| tt | pmos_slvt | -55 (extrap.) | nan | 93.17 | 4.906 | 1.88 |
| tt | pmos_slvt | -40 | nan | 87.01 | 4.86 | 1.863 |
| tt | pmos_slvt | 0 | nan | 73.51 | 4.972 | 1.785 |
| tt | pmos_slvt | 25 | nan | 66.39 | 4.693 | 1.786 |
| tt | pmos_slvt | 85 | 4.882 | 52.19 | 4.405 | 1.654 |
| tt | pmos_slvt | 125 | 4.527 | 43.8 | 4.248 | 1.646 |
| ss | nmos_lvt | -55 (extrap.) | 2.755 | 183.9 | 4.104 | 1.295 |
| ss | nmos_lvt | -40 | 2.635 | 170.8 | 4.413 | 1.296 |
| ss | nmos_lvt | 0 | 2.516 | 152.9 | 3.735 | 1.242 |
| ss | nmos_lvt | 25 | 2.628 | 142.9 | 3.407 | 1.252 |
| ss | nmos_lvt | 85 | 2.961 | 124.2 | 3.154 | 1.105 |
| ss | nmos_lvt | 100 | 3.086 | 120.4 | 3.359 | 1.091 |
| ss | nmos_lvt | 125 | 3.062 | 112.7 | 3.683 | 0.9887 |
| ss | nmos_rvt | -55 (extrap.) | 2.786 | inf | 3.86 | 1.41 |
| ss | nmos_rvt | -40 | 2.721 | 110.7 | 3.97 | 1.378 |
| ss | nmos_rvt | 0 | 1.872 | 110.1 | 4.117 | 1.282 |
| ss | nmos_rvt | 25 | 1.928 | 105.6 | 3.962 | 1.263 |
| ss | nmos_rvt | 85 | 2.162 | 96.41 | 3.264 | 1.147 |
| ss | nmos_rvt | 100 | 2.231 | 94.54 | 3.108 | 1.128 |
| ss | nmos_rvt | 125 | 2.331 | 91.74 | 3.11 | 1.078 |
| ss | nmos_slvt | -55 (extrap.) | nan | 193 | 4.338 | 1.287 |
| ss | nmos_slvt | -40 | nan | 182.9 | 4.214 | 1.344 |
| ss | nmos_slvt | 0 | nan | 160.9 | 3.957 | 1.288 |
| ss | nmos_slvt | 25 | nan | 150 | 3.758 | 1.309 |
| ss | nmos_slvt | 85 | nan | 129.2 | 3.701 | 1.161 |
| ss | nmos_slvt | 100 | nan | 124.7 | 3.856 | 1.129 |
| ss | nmos_slvt | 125 | nan | 117.9 | 3.566 | 1.111 |
| ss | pmos_lvt | -55 (extrap.) | nan | 64.42 | 4.517 | 1.81 |
| ss | pmos_lvt | -40 | nan | 61.64 | 4.467 | 1.802 |
| ss | pmos_lvt | 0 | 4.469 | 59.8 | 4.313 | 1.724 |
| ss | pmos_lvt | 25 | 4.083 | 56.08 | 4.355 | 1.724 |
| ss | pmos_lvt | 85 | 3.947 | 45.44 | 4.166 | 1.634 |
| ss | pmos_lvt | 100 | 3.9 | 42.89 | 3.717 | 1.578 |
| ss | pmos_lvt | 125 | 3.759 | 38.45 | 3.88 | 1.553 |
| ss | pmos_rvt | -55 (extrap.) | nan | inf | 4.4 | 1.777 |
| ss | pmos_rvt | -40 | nan | 89.93 | 4.52 | 1.767 |
| ss | pmos_rvt | 0 | 4.267 | 40.87 | 4.132 | 1.643 |
| ss | pmos_rvt | 25 | 3.84 | 41.36 | 4.253 | 1.658 |
| ss | pmos_rvt | 85 | 3.222 | 38.64 | 3.655 | 1.568 |
| ss | pmos_rvt | 100 | 3.218 | 36.72 | 3.644 | 1.535 |
| ss | pmos_rvt | 125 | 3.191 | 32.73 | 3.484 | 1.556 |
| ss | pmos_slvt | 85 | 4.836 | 52.37 | 4.567 | 1.682 |
| ss | pmos_slvt | 100 | 4.748 | 49.24 | 4.405 | 1.674 |
| ss | pmos_slvt | 125 | 4.462 | 44.18 | 4.25 | 1.631 |
| ff | nmos_lvt | -55 (extrap.) | 3.245 | 182.2 | 3.683 | 1.301 |
| ff | nmos_lvt | -40 | 3.279 | 172.8 | 3.763 | 1.273 |
| ff | nmos_lvt | 0 | 3.192 | 150.3 | 3.412 | 1.193 |
| ff | nmos_lvt | 25 | 3.122 | 139.4 | 3.279 | 1.204 |
| ff | nmos_lvt | 85 | 3.348 | 118.3 | 3.3 | 1.114 |
| ff | nmos_lvt | 125 | 3.544 | 106.7 | 3.315 | 1.002 |
| ff | nmos_rvt | -55 (extrap.) | 3.209 | 128.2 | 3.74 | 1.413 |
| ff | nmos_rvt | -40 | 3.307 | 119.4 | 3.46 | 1.363 |
| ff | nmos_rvt | 0 | 2.032 | 122.8 | 3.267 | 1.286 |
| ff | nmos_rvt | 25 | 2.096 | 117.1 | 3.324 | 1.216 |
| ff | nmos_rvt | 85 | 2.342 | 106 | 2.908 | 1.121 |
| ff | nmos_rvt | 125 | 2.494 | 100.9 | 2.649 | 1.061 |
| ff | nmos_slvt | -55 (extrap.) | nan | 185.7 | 4.095 | 1.215 |
| ff | nmos_slvt | -40 | nan | 175.5 | 4.384 | 1.173 |
| ff | nmos_slvt | 0 | nan | 153.5 | 4.123 | 1.114 |
| ff | nmos_slvt | 25 | nan | 142.6 | 4.297 | 1.09 |
| ff | nmos_slvt | 85 | nan | 121.9 | 3.638 | 0.9233 |
| ff | nmos_slvt | 125 | nan | 111.6 | 3.675 | 0.8899 |
| ff | pmos_lvt | -55 (extrap.) | nan | 75.4 | 4.976 | 1.786 |
| ff | pmos_lvt | -40 | nan | 70.38 | 4.845 | 1.812 |
| ff | pmos_lvt | 0 | 4.986 | 63.44 | 4.446 | 1.788 |
| ff | pmos_lvt | 25 | 4.541 | 58.22 | 4.258 | 1.771 |
| ff | pmos_lvt | 85 | 3.985 | 45.64 | 4.018 | 1.736 |
| ff | pmos_lvt | 125 | 3.812 | 37.95 | 4.07 | 1.692 |
| ff | pmos_rvt | -55 (extrap.) | nan | inf | 4.715 | 1.793 |
| ff | pmos_rvt | 0 | 4.83 | 45.85 | 4.363 | 1.771 |
| ff | pmos_rvt | 25 | 4.378 | 44.35 | 4.866 | 1.77 |
| ff | pmos_rvt | 85 | 3.58 | 38.3 | 4.065 | 1.764 |
| ff | pmos_rvt | 125 | 3.335 | 32.77 | 4.037 | 1.721 |
| ff | pmos_slvt | -40 | nan | 92.78 | 4.844 | 1.857 |
| ff | pmos_slvt | 0 | nan | 75.83 | 4.523 | 1.787 |
| ff | pmos_slvt | 25 | nan | 66.96 | 4.93 | 1.778 |
| ff | pmos_slvt | 85 | 4.828 | 51.12 | 4.424 | 1.681 |
| ff | pmos_slvt | 125 | 4.43 | 42.94 | 4.302 | 1.664 |

![both models](devices/models_ff_25c.png)
![both models](devices/models_ss_25c.png)
![both models](devices/models_tt_25c.png)

### What is written, and what is left out
A row is written to `params_acmx.csv` and its card only when its own worst held-out error is within
5 %; a card carries only the written rows of its process and temperature (none written: no card).
Every candidate stays in `out/devices/candidates/params_acmx.csv`. **Written: 108 of 114 rows**
(tt 36 of 36, ss 38 of 42, ff 34 of 36). **Left out (6 rows)**, with the
measured held-out worst error and the worst held-out point and region under the model:
- **ss pmos_slvt -55 C (extrapolated)**: 5.22 % held-out worst -- worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated (ACMX row (params_acmx.csv, card acm_ss_m55c.pm))
- **ss pmos_slvt -40 C**: 5.02 % held-out worst -- worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated (ACMX row (params_acmx.csv, card acm_ss_m40c.pm))
- **ss pmos_slvt 0 C**: 5.27 % held-out worst -- worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated (ACMX row (params_acmx.csv, card acm_ss_0c.pm))
- **ss pmos_slvt 25 C**: 5.18 % held-out worst -- worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated (ACMX row (params_acmx.csv, card acm_ss_25c.pm))
- **ff pmos_rvt -40 C**: 5.32 % held-out worst -- worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear (ACMX row (params_acmx.csv, card acm_ff_m40c.pm))
- **ff pmos_slvt -55 C (extrapolated)**: 5.73 % held-out worst -- worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear (ACMX row (params_acmx.csv, card acm_ff_m55c.pm))

The held-out figures of both models are measured over what is written: `zapex.devices.written` reads the written
files, recomputes each row's held-out worst error from its written parameters on its LUT, and checks every card
model against its row (`out/devices/written_check.csv`).

### ACMX fit quality (errors in %, held-out = 25 % of the points with ID >= 1 nA), written rows
| process | device | T | heldout_max_err_pct | heldout_median_err_pct | all_max_err_pct | worst_vgs_v | worst_vds_v | worst_region | meets_bound | fit_converged |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | nmos_lvt | -55 (extrap.) | 4.227 | 1.28 | 4.227 | 0.315 | 0.005 | moderate inversion (q_S = 1.8), linear | True | True |
| tt | nmos_lvt | -40 | 4.11 | 1.311 | 4.11 | 0.31 | 0.005 | moderate inversion (q_S = 1.62), linear | True | True |
| tt | nmos_lvt | 0 | 3.735 | 1.288 | 3.793 | 0.08 | 0.7 | weak inversion (q_S = 0.000807), saturated | True | True |
| tt | nmos_lvt | 25 | 3.634 | 1.222 | 3.637 | 0.3 | 0.005 | moderate inversion (q_S = 1.38), linear | True | True |
| tt | nmos_lvt | 85 | 3.09 | 1.162 | 3.189 | 0.305 | 0.005 | moderate inversion (q_S = 1.52), linear | True | True |
| tt | nmos_lvt | 125 | 3.303 | 1.056 | 3.303 | 0.7 | 0.005 | strong inversion (q_S = 10.9), linear | True | True |
| tt | nmos_rvt | -55 (extrap.) | 4.32 | 1.392 | 4.32 | 0.2 | 0.7 | weak inversion (q_S = 0.00145), saturated | True | True |
| tt | nmos_rvt | -40 | 3.844 | 1.34 | 4.145 | 0.375 | 0.005 | moderate inversion (q_S = 1.71), linear | True | True |
| tt | nmos_rvt | 0 | 3.717 | 1.29 | 3.907 | 0.15 | 0.695 | weak inversion (q_S = 0.00112), saturated | True | True |
| tt | nmos_rvt | 25 | 3.771 | 1.215 | 3.771 | 0.125 | 0.7 | weak inversion (q_S = 0.000968), saturated | True | True |
| tt | nmos_rvt | 85 | 3.211 | 1.101 | 3.426 | 0.07 | 0.7 | weak inversion (q_S = 0.000883), saturated | True | True |
| tt | nmos_rvt | 125 | 2.701 | 1.034 | 3.089 | 0.165 | 0.005 | weak inversion (q_S = 0.0271), linear | True | True |
| tt | nmos_slvt | -55 (extrap.) | 4.265 | 1.247 | 4.265 | 0.7 | 0.005 | strong inversion (q_S = 22.5), linear | True | True |
| tt | nmos_slvt | -40 | 3.895 | 1.206 | 4.047 | 0.68 | 0.005 | strong inversion (q_S = 20.1), linear | True | True |
| tt | nmos_slvt | 0 | 3.917 | 1.236 | 3.917 | 0.7 | 0.005 | strong inversion (q_S = 17.9), linear | True | True |
| tt | nmos_slvt | 25 | 3.833 | 1.188 | 3.833 | 0.7 | 0.005 | strong inversion (q_S = 16.4), linear | True | True |
| tt | nmos_slvt | 85 | 3.648 | 1.095 | 3.847 | 0.675 | 0.005 | strong inversion (q_S = 13), linear | True | True |
| tt | nmos_slvt | 125 | 3.483 | 1.012 | 3.849 | 0.66 | 0.005 | strong inversion (q_S = 11.5), linear | True | True |
| tt | pmos_lvt | -55 (extrap.) | 4.573 | 1.82 | 4.983 | 0.4 | 0.1 | moderate inversion (q_S = 5.32), linear | True | True |
| tt | pmos_lvt | -40 | 4.465 | 1.844 | 5.052 | 0.4 | 0.105 | moderate inversion (q_S = 5.28), linear | True | True |
| tt | pmos_lvt | 0 | 4.494 | 1.753 | 4.88 | 0.125 | 0.01 | weak inversion (q_S = 0.00786), linear | True | True |
| tt | pmos_lvt | 25 | 4.545 | 1.755 | 4.814 | 0.09 | 0.015 | weak inversion (q_S = 0.00508), linear | True | True |
| tt | pmos_lvt | 85 | 3.873 | 1.668 | 4.085 | 0.35 | 0.115 | moderate inversion (q_S = 3.83), linear | True | True |
| tt | pmos_lvt | 125 | 3.791 | 1.627 | 4.03 | 0.14 | 0.005 | weak inversion (q_S = 0.339), linear | True | True |
| tt | pmos_rvt | -55 (extrap.) | 4.501 | 1.779 | 4.707 | 0.455 | 0.095 | moderate inversion (q_S = 5.21), linear | True | True |
| tt | pmos_rvt | -40 | 4.348 | 1.812 | 4.667 | 0.46 | 0.11 | moderate inversion (q_S = 5.38), linear | True | True |
| tt | pmos_rvt | 0 | 4.169 | 1.716 | 4.657 | 0.435 | 0.105 | moderate inversion (q_S = 4.43), linear | True | True |
| tt | pmos_rvt | 25 | 4.066 | 1.625 | 4.559 | 0.425 | 0.11 | moderate inversion (q_S = 4.17), linear | True | True |
| tt | pmos_rvt | 85 | 3.801 | 1.624 | 3.918 | 0.215 | 0.005 | weak inversion (q_S = 0.265), linear | True | True |
| tt | pmos_rvt | 125 | 3.764 | 1.611 | 3.786 | 0.2 | 0.005 | weak inversion (q_S = 0.349), linear | True | True |
| tt | pmos_slvt | -55 (extrap.) | 4.906 | 1.88 | 5.277 | 0.11 | 0.015 | weak inversion (q_S = 0.00515), linear | True | True |
| tt | pmos_slvt | -40 | 4.86 | 1.863 | 5.202 | 0.7 | 0.695 | strong inversion (q_S = 21), saturated | True | True |
| tt | pmos_slvt | 0 | 4.972 | 1.785 | 5.17 | 0.7 | 0.7 | strong inversion (q_S = 18.6), saturated | True | True |
| tt | pmos_slvt | 25 | 4.693 | 1.786 | 4.912 | 0.695 | 0.7 | strong inversion (q_S = 17.3), saturated | True | True |
| tt | pmos_slvt | 85 | 4.405 | 1.654 | 4.619 | 0.005 | 0.7 | weak inversion (q_S = 0.0232), saturated | True | True |
| tt | pmos_slvt | 125 | 4.248 | 1.646 | 4.611 | 0.005 | 0.7 | weak inversion (q_S = 0.0627), saturated | True | True |
| ss | nmos_lvt | -55 (extrap.) | 4.104 | 1.295 | 4.45 | 0.145 | 0.69 | weak inversion (q_S = 0.00182), saturated | True | True |
| ss | nmos_lvt | -40 | 4.413 | 1.296 | 4.413 | 0.13 | 0.7 | weak inversion (q_S = 0.00151), saturated | True | True |
| ss | nmos_lvt | 0 | 3.735 | 1.242 | 4.086 | 0.095 | 0.69 | weak inversion (q_S = 0.00129), saturated | True | True |
| ss | nmos_lvt | 25 | 3.407 | 1.252 | 3.856 | 0.315 | 0.005 | moderate inversion (q_S = 1.74), linear | True | True |
| ss | nmos_lvt | 85 | 3.154 | 1.105 | 3.5 | 0.67 | 0.005 | strong inversion (q_S = 11.3), linear | True | True |
| ss | nmos_lvt | 100 | 3.359 | 1.091 | 3.431 | 0.695 | 0.005 | strong inversion (q_S = 11.7), linear | True | True |
| ss | nmos_lvt | 125 | 3.683 | 0.9887 | 3.683 | 0.7 | 0.005 | strong inversion (q_S = 11.2), linear | True | True |
| ss | nmos_rvt | -55 (extrap.) | 3.86 | 1.41 | 4.435 | 0.38 | 0.01 | moderate inversion (q_S = 1.69), linear | True | True |
| ss | nmos_rvt | -40 | 3.97 | 1.378 | 4.295 | 0.395 | 0.005 | moderate inversion (q_S = 2.17), linear | True | True |
| ss | nmos_rvt | 0 | 4.117 | 1.282 | 4.117 | 0.165 | 0.7 | weak inversion (q_S = 0.0015), saturated | True | True |
| ss | nmos_rvt | 25 | 3.962 | 1.263 | 3.962 | 0.14 | 0.7 | weak inversion (q_S = 0.00124), saturated | True | True |
| ss | nmos_rvt | 85 | 3.264 | 1.147 | 3.328 | 0.38 | 0.005 | moderate inversion (q_S = 1.74), linear | True | True |
| ss | nmos_rvt | 100 | 3.108 | 1.128 | 3.365 | 0.395 | 0.005 | moderate inversion (q_S = 2.06), linear | True | True |
| ss | nmos_rvt | 125 | 3.11 | 1.078 | 3.261 | 0.04 | 0.695 | weak inversion (q_S = 0.000792), saturated | True | True |
| ss | nmos_slvt | -55 (extrap.) | 4.338 | 1.287 | 4.338 | 0.08 | 0.7 | weak inversion (q_S = 0.0012), saturated | True | True |
| ss | nmos_slvt | -40 | 4.214 | 1.344 | 4.238 | 0.24 | 0.005 | moderate inversion (q_S = 1.13), linear | True | True |
| ss | nmos_slvt | 0 | 3.957 | 1.288 | 3.957 | 0.245 | 0.005 | moderate inversion (q_S = 1.27), linear | True | True |
| ss | nmos_slvt | 25 | 3.758 | 1.309 | 3.761 | 0.245 | 0.005 | moderate inversion (q_S = 1.28), linear | True | True |
| ss | nmos_slvt | 85 | 3.701 | 1.161 | 3.701 | 0.7 | 0.005 | strong inversion (q_S = 13.5), linear | True | True |
| ss | nmos_slvt | 100 | 3.856 | 1.129 | 3.856 | 0.7 | 0.005 | strong inversion (q_S = 13), linear | True | True |
| ss | nmos_slvt | 125 | 3.566 | 1.111 | 3.797 | 0.66 | 0.005 | strong inversion (q_S = 11.2), linear | True | True |
| ss | pmos_lvt | -55 (extrap.) | 4.517 | 1.81 | 4.772 | 0.405 | 0.095 | moderate inversion (q_S = 5.59), linear | True | True |
| ss | pmos_lvt | -40 | 4.467 | 1.802 | 4.772 | 0.395 | 0.095 | moderate inversion (q_S = 5.11), linear | True | True |
| ss | pmos_lvt | 0 | 4.313 | 1.724 | 4.581 | 0.7 | 0.685 | strong inversion (q_S = 16.3), saturated | True | True |
| ss | pmos_lvt | 25 | 4.355 | 1.724 | 4.578 | 0.695 | 0.7 | strong inversion (q_S = 15.2), saturated | True | True |
| ss | pmos_lvt | 85 | 4.166 | 1.634 | 4.166 | 0.7 | 0.7 | strong inversion (q_S = 13.6), saturated | True | True |
| ss | pmos_lvt | 100 | 3.717 | 1.578 | 3.986 | 0.7 | 0.685 | strong inversion (q_S = 13.3), saturated | True | True |
| ss | pmos_lvt | 125 | 3.88 | 1.553 | 4.059 | 0.01 | 0.7 | weak inversion (q_S = 0.0141), saturated | True | True |
| ss | pmos_rvt | -55 (extrap.) | 4.4 | 1.777 | 4.412 | 0.455 | 0.095 | moderate inversion (q_S = 5.26), linear | True | True |
| ss | pmos_rvt | -40 | 4.52 | 1.767 | 4.52 | 0.225 | 0.01 | weak inversion (q_S = 0.01), linear | True | True |
| ss | pmos_rvt | 0 | 4.132 | 1.643 | 4.374 | 0.18 | 0.015 | weak inversion (q_S = 0.00757), linear | True | True |
| ss | pmos_rvt | 25 | 4.253 | 1.658 | 4.253 | 0.155 | 0.015 | weak inversion (q_S = 0.00757), linear | True | True |
| ss | pmos_rvt | 85 | 3.655 | 1.568 | 3.737 | 0.4 | 0.12 | moderate inversion (q_S = 3.72), linear | True | True |
| ss | pmos_rvt | 100 | 3.644 | 1.535 | 3.644 | 0.205 | 0.005 | weak inversion (q_S = 0.286), linear | True | True |
| ss | pmos_rvt | 125 | 3.484 | 1.556 | 3.534 | 0.395 | 0.135 | moderate inversion (q_S = 3.73), linear | True | True |
| ss | pmos_slvt | 85 | 4.567 | 1.682 | 4.756 | 0.7 | 0.69 | strong inversion (q_S = 15.6), saturated | True | True |
| ss | pmos_slvt | 100 | 4.405 | 1.674 | 4.725 | 0.005 | 0.7 | weak inversion (q_S = 0.0348), saturated | True | True |
| ss | pmos_slvt | 125 | 4.25 | 1.631 | 4.627 | 0.005 | 0.7 | weak inversion (q_S = 0.0635), saturated | True | True |
| ff | nmos_lvt | -55 (extrap.) | 3.683 | 1.301 | 3.816 | 0.315 | 0.005 | moderate inversion (q_S = 2.01), linear | True | True |
| ff | nmos_lvt | -40 | 3.763 | 1.273 | 3.763 | 0.11 | 0.7 | weak inversion (q_S = 0.000987), saturated | True | True |
| ff | nmos_lvt | 0 | 3.412 | 1.193 | 3.522 | 0.295 | 0.005 | moderate inversion (q_S = 1.4), linear | True | True |
| ff | nmos_lvt | 25 | 3.279 | 1.204 | 3.442 | 0.05 | 0.7 | weak inversion (q_S = 0.000758), saturated | True | True |
| ff | nmos_lvt | 85 | 3.3 | 1.114 | 3.3 | 0.7 | 0.005 | strong inversion (q_S = 12.3), linear | True | True |
| ff | nmos_lvt | 125 | 3.315 | 1.002 | 3.315 | 0.7 | 0.005 | strong inversion (q_S = 11.1), linear | True | True |
| ff | nmos_rvt | -55 (extrap.) | 3.74 | 1.413 | 4.036 | 0.36 | 0.005 | moderate inversion (q_S = 1.37), linear | True | True |
| ff | nmos_rvt | -40 | 3.46 | 1.363 | 3.92 | 0.36 | 0.05 | moderate inversion (q_S = 1.42), linear | True | True |
| ff | nmos_rvt | 0 | 3.267 | 1.286 | 3.702 | 0.14 | 0.695 | weak inversion (q_S = 0.000951), saturated | True | True |
| ff | nmos_rvt | 25 | 3.324 | 1.216 | 3.444 | 0.37 | 0.005 | moderate inversion (q_S = 1.7), linear | True | True |
| ff | nmos_rvt | 85 | 2.908 | 1.121 | 3.187 | 0.06 | 0.7 | weak inversion (q_S = 0.000708), saturated | True | True |
| ff | nmos_rvt | 125 | 2.649 | 1.061 | 2.943 | 0.015 | 0.695 | weak inversion (q_S = 0.000528), saturated | True | True |
| ff | nmos_slvt | -55 (extrap.) | 4.095 | 1.215 | 4.418 | 0.68 | 0.005 | strong inversion (q_S = 22.2), linear | True | True |
| ff | nmos_slvt | -40 | 4.384 | 1.173 | 4.384 | 0.7 | 0.005 | strong inversion (q_S = 21.7), linear | True | True |
| ff | nmos_slvt | 0 | 4.123 | 1.114 | 4.281 | 0.69 | 0.005 | strong inversion (q_S = 18.2), linear | True | True |
| ff | nmos_slvt | 25 | 4.297 | 1.09 | 4.297 | 0.7 | 0.005 | strong inversion (q_S = 17.2), linear | True | True |
| ff | nmos_slvt | 85 | 3.638 | 0.9233 | 4.194 | 0.7 | 0.01 | strong inversion (q_S = 14.6), linear | True | True |
| ff | nmos_slvt | 125 | 3.675 | 0.8899 | 4.206 | 0.7 | 0.01 | strong inversion (q_S = 13.3), linear | True | True |
| ff | pmos_lvt | -55 (extrap.) | 4.976 | 1.786 | 5.518 | 0.165 | 0.015 | weak inversion (q_S = 0.00344), linear | True | True |
| ff | pmos_lvt | -40 | 4.845 | 1.812 | 5.501 | 0.17 | 0.005 | weak inversion (q_S = 0.00922), linear | True | True |
| ff | pmos_lvt | 0 | 4.446 | 1.788 | 5.138 | 0.115 | 0.015 | weak inversion (q_S = 0.00451), linear | True | True |
| ff | pmos_lvt | 25 | 4.258 | 1.771 | 4.91 | 0.385 | 0.12 | moderate inversion (q_S = 4.57), linear | True | True |
| ff | pmos_lvt | 85 | 4.018 | 1.736 | 4.239 | 0.365 | 0.13 | moderate inversion (q_S = 4.08), linear | True | True |
| ff | pmos_lvt | 125 | 4.07 | 1.692 | 4.118 | 0.01 | 0.005 | weak inversion (q_S = 0.00957), linear | True | True |
| ff | pmos_rvt | -55 (extrap.) | 4.715 | 1.793 | 5.126 | 0.235 | 0.01 | weak inversion (q_S = 0.00662), linear | True | True |
| ff | pmos_rvt | 0 | 4.363 | 1.771 | 4.951 | 0.445 | 0.11 | moderate inversion (q_S = 4.66), linear | True | True |
| ff | pmos_rvt | 25 | 4.866 | 1.77 | 4.866 | 0.15 | 0.01 | weak inversion (q_S = 0.00502), linear | True | True |
| ff | pmos_rvt | 85 | 4.065 | 1.764 | 4.105 | 0.23 | 0.005 | weak inversion (q_S = 0.338), linear | True | True |
| ff | pmos_rvt | 125 | 4.037 | 1.721 | 4.037 | 0.205 | 0.005 | weak inversion (q_S = 0.345), linear | True | True |
| ff | pmos_slvt | -40 | 4.844 | 1.857 | 5.656 | 0.11 | 0.005 | weak inversion (q_S = 0.00924), linear | True | True |
| ff | pmos_slvt | 0 | 4.523 | 1.787 | 5.17 | 0.325 | 0.105 | moderate inversion (q_S = 4.53), linear | True | True |
| ff | pmos_slvt | 25 | 4.93 | 1.778 | 4.93 | 0.03 | 0.01 | weak inversion (q_S = 0.00451), linear | True | True |
| ff | pmos_slvt | 85 | 4.424 | 1.681 | 4.737 | 0.005 | 0.005 | weak inversion (q_S = 0.0152), linear | True | True |
| ff | pmos_slvt | 125 | 4.302 | 1.664 | 4.665 | 0.005 | 0.7 | weak inversion (q_S = 0.0589), saturated | True | True |

Written rows with every grid point (training and held-out) within 5 %: 98 of 108. Over 5 % somewhere on the grid: tt pmos_lvt -40 C 5.05 %; tt pmos_slvt -55 C 5.28 %; tt pmos_slvt -40 C 5.20 %; tt pmos_slvt 0 C 5.17 %; ff pmos_lvt -55 C 5.52 %; ff pmos_lvt -40 C 5.50 %; ff pmos_lvt 0 C 5.14 %; ff pmos_rvt -55 C 5.13 %; ff pmos_slvt -40 C 5.66 %; ff pmos_slvt 0 C 5.17 % -- the worst point of each row is in the table (region from the model's own charges); the margin to the held-out figure is what a random 25 % draw misses.

### ACMX parameters (per fin; caps in F)
| process | device | T | vt0 | i_s | n | sigma | zeta | theta | clm | nd | sigma2 | uc | qc | cinv | cgso | cgdo | cj |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | nmos_lvt | -55 (extrap.) | 0.2886 | 3.715e-07 | 1.018 | 0.01867 | 0.02854 | 0.1248 | 0.4459 | 0.02816 | -0.01531 | 0.153 | 5 | 4.577e-17 | 1.126e-17 | 1.119e-17 | 2.232e-19 |
| tt | nmos_lvt | -40 | 0.2877 | 4.149e-07 | 1.019 | 0.01948 | 0.02956 | 0.133 | 0.4435 | 0.02724 | -0.01632 | 0.2339 | 5 | 4.544e-17 | 1.126e-17 | 1.12e-17 | 2.35e-19 |
| tt | nmos_lvt | 0 | 0.2843 | 5.298e-07 | 1.02 | 0.02142 | 0.03235 | 0.1513 | 0.4435 | 0.02654 | -0.019 | 0.38 | 5 | 4.469e-17 | 1.127e-17 | 1.122e-17 | 2.652e-19 |
| tt | nmos_lvt | 25 | 0.2818 | 6.059e-07 | 1.021 | 0.02236 | 0.03404 | 0.1627 | 0.4439 | 0.02614 | -0.02028 | 0.4635 | 5 | 4.432e-17 | 1.129e-17 | 1.122e-17 | 2.815e-19 |
| tt | nmos_lvt | 85 | 0.2754 | 8.047e-07 | 1.022 | 0.02453 | 0.03764 | 0.1906 | 0.4411 | 0.02484 | -0.02311 | 0.6739 | 5 | 4.365e-17 | 1.135e-17 | 1.122e-17 | 3.156e-19 |
| tt | nmos_lvt | 125 | 0.2687 | 8.969e-07 | 1.021 | 0.0255 | 0.04019 | 0.1962 | 0.4394 | 0.02439 | -0.0247 | 0.6393 | 4.973 | 4.312e-17 | 1.137e-17 | 1.12e-17 | 3.46e-19 |
| tt | nmos_rvt | -55 (extrap.) | 0.3513 | 3.145e-07 | 1.012 | 0.01898 | 0.02501 | 0.1059 | 0.405 | 0.01598 | -0.01391 | 0.1945 | 0.09174 | 4.379e-17 | 1.117e-17 | 1.125e-17 | 1.881e-19 |
| tt | nmos_rvt | -40 | 0.3497 | 3.421e-07 | 1.012 | 0.01956 | 0.02585 | 0.1095 | 0.407 | 0.01768 | -0.01488 | 0.1752 | 0.08411 | 4.347e-17 | 1.117e-17 | 1.125e-17 | 1.986e-19 |
| tt | nmos_rvt | 0 | 0.3445 | 4.165e-07 | 1.013 | 0.02115 | 0.02843 | 0.1181 | 0.4115 | 0.01915 | -0.01728 | 0.1601 | 0.07446 | 4.272e-17 | 1.117e-17 | 1.124e-17 | 2.248e-19 |
| tt | nmos_rvt | 25 | 0.3408 | 4.633e-07 | 1.013 | 0.02195 | 0.02991 | 0.1232 | 0.4157 | 0.02044 | -0.01866 | 0.1531 | 0.06649 | 4.235e-17 | 1.117e-17 | 1.123e-17 | 2.399e-19 |
| tt | nmos_rvt | 85 | 0.3313 | 5.803e-07 | 1.014 | 0.02357 | 0.0334 | 0.136 | 0.4163 | 0.02105 | -0.02086 | 0.141 | 0.05891 | 4.167e-17 | 1.117e-17 | 1.122e-17 | 2.735e-19 |
| tt | nmos_rvt | 125 | 0.3244 | 6.589e-07 | 1.014 | 0.02403 | 0.03566 | 0.144 | 0.4314 | 0.02436 | -0.02281 | 0.1267 | 0.05394 | 4.137e-17 | 1.118e-17 | 1.12e-17 | 2.975e-19 |
| tt | nmos_slvt | -55 (extrap.) | 0.2292 | 4.179e-07 | 1.018 | 0.01849 | 0.03098 | 0.1395 | 0.4532 | 0.03178 | -0.01542 | 0.4176 | 5 | 4.62e-17 | 1.172e-17 | 1.092e-17 | 3.305e-19 |
| tt | nmos_slvt | -40 | 0.2284 | 4.674e-07 | 1.019 | 0.01935 | 0.03206 | 0.1487 | 0.4508 | 0.03084 | -0.0165 | 0.5086 | 5 | 4.591e-17 | 1.165e-17 | 1.099e-17 | 3.252e-19 |
| tt | nmos_slvt | 0 | 0.2253 | 5.997e-07 | 1.02 | 0.02131 | 0.03515 | 0.1696 | 0.4488 | 0.02917 | -0.01909 | 0.6787 | 5 | 4.521e-17 | 1.158e-17 | 1.109e-17 | 3.367e-19 |
| tt | nmos_slvt | 25 | 0.2222 | 6.705e-07 | 1.02 | 0.0221 | 0.03688 | 0.1775 | 0.45 | 0.02993 | -0.02056 | 0.7008 | 4.902 | 4.475e-17 | 1.157e-17 | 1.111e-17 | 3.541e-19 |
| tt | nmos_slvt | 85 | 0.2156 | 8.782e-07 | 1.02 | 0.02467 | 0.04057 | 0.2037 | 0.4441 | 0.02722 | -0.02379 | 0.9104 | 5 | 4.392e-17 | 1.162e-17 | 1.114e-17 | 3.903e-19 |
| tt | nmos_slvt | 125 | 0.2083 | 9.668e-07 | 1.018 | 0.02546 | 0.04247 | 0.2068 | 0.4438 | 0.02967 | -0.02576 | 0.87 | 5 | 4.33e-17 | 1.165e-17 | 1.112e-17 | 4.285e-19 |
| tt | pmos_lvt | -55 (extrap.) | 0.288 | 1.935e-07 | 1 | 0.01469 | 0.009738 | 0.07559 | 0.8408 | 0.07321 | -0.005554 | 0.6528 | 0.8605 | 4.569e-17 | 1.133e-17 | 1.116e-17 | 5.748e-20 |
| tt | pmos_lvt | -40 | 0.2813 | 2.016e-07 | 1 | 0.015 | 0.01009 | 0.07367 | 0.838 | 0.06819 | -0.006772 | 0.646 | 0.8084 | 4.534e-17 | 1.134e-17 | 1.115e-17 | 6.418e-20 |
| tt | pmos_lvt | 0 | 0.2626 | 2.216e-07 | 1 | 0.0151 | 0.01094 | 0.06887 | 0.8394 | 0.05843 | -0.009339 | 0.6187 | 0.7071 | 4.458e-17 | 1.136e-17 | 1.113e-17 | 7.989e-20 |
| tt | pmos_lvt | 25 | 0.2526 | 2.443e-07 | 1.006 | 0.01593 | 0.01154 | 0.07171 | 0.8334 | 0.05109 | -0.0112 | 0.5842 | 0.8673 | 4.441e-17 | 1.14e-17 | 1.113e-17 | 8.153e-20 |
| tt | pmos_lvt | 85 | 0.2216 | 2.638e-07 | 1.009 | 0.01788 | 0.01196 | 0.06255 | 0.8177 | 0.03813 | -0.01564 | 0.4925 | 0.6324 | 4.361e-17 | 1.143e-17 | 1.107e-17 | 1.019e-19 |
| tt | pmos_lvt | 125 | 0.2006 | 2.808e-07 | 1.01 | 0.01972 | 0.01214 | 0.05956 | 0.8009 | 0.02946 | -0.01841 | 0.4699 | 0.6263 | 4.324e-17 | 1.146e-17 | 1.105e-17 | 1.132e-19 |
| tt | pmos_rvt | -55 (extrap.) | 0.3456 | 1.786e-07 | 1 | 0.01547 | 0.007739 | 0.07067 | 0.8001 | 0.06677 | -0.00612 | 0.6157 | 0.8676 | 4.511e-17 | 1.127e-17 | 1.122e-17 | 5.827e-20 |
| tt | pmos_rvt | -40 | 0.3389 | 1.856e-07 | 1.001 | 0.01555 | 0.00788 | 0.06857 | 0.7999 | 0.06258 | -0.007077 | 0.5974 | 0.8258 | 4.486e-17 | 1.127e-17 | 1.121e-17 | 6.377e-20 |
| tt | pmos_rvt | 0 | 0.3202 | 2.032e-07 | 1 | 0.01569 | 0.008564 | 0.06355 | 0.8094 | 0.05444 | -0.009827 | 0.5736 | 0.7141 | 4.426e-17 | 1.128e-17 | 1.118e-17 | 7.747e-20 |
| tt | pmos_rvt | 25 | 0.3078 | 2.129e-07 | 1 | 0.01584 | 0.008861 | 0.0605 | 0.8107 | 0.04978 | -0.01136 | 0.5536 | 0.6515 | 4.392e-17 | 1.128e-17 | 1.116e-17 | 8.44e-20 |
| tt | pmos_rvt | 85 | 0.2793 | 2.435e-07 | 1.009 | 0.01884 | 0.009827 | 0.05832 | 0.7763 | 0.03305 | -0.01584 | 0.4685 | 0.6534 | 4.345e-17 | 1.131e-17 | 1.113e-17 | 9.13e-20 |
| tt | pmos_rvt | 125 | 0.2593 | 2.62e-07 | 1.014 | 0.02084 | 0.01017 | 0.05664 | 0.7598 | 0.02465 | -0.0186 | 0.4198 | 0.6641 | 4.319e-17 | 1.134e-17 | 1.111e-17 | 9.539e-20 |
| tt | pmos_slvt | -55 (extrap.) | 0.2281 | 2.042e-07 | 1 | 0.0146 | 0.01201 | 0.07903 | 0.856 | 0.07585 | -0.005583 | 0.7162 | 0.863 | 4.572e-17 | 1.151e-17 | 1.109e-17 | 4.671e-20 |
| tt | pmos_slvt | -40 | 0.2214 | 2.125e-07 | 1 | 0.01491 | 0.01253 | 0.07689 | 0.847 | 0.06961 | -0.006626 | 0.707 | 0.7982 | 4.535e-17 | 1.151e-17 | 1.109e-17 | 5.633e-20 |
| tt | pmos_slvt | 0 | 0.2029 | 2.348e-07 | 1 | 0.01559 | 0.01382 | 0.07258 | 0.8302 | 0.05694 | -0.009083 | 0.6894 | 0.7052 | 4.458e-17 | 1.152e-17 | 1.107e-17 | 7.812e-20 |
| tt | pmos_slvt | 25 | 0.1915 | 2.498e-07 | 1.004 | 0.01649 | 0.01434 | 0.0711 | 0.8184 | 0.04892 | -0.01091 | 0.6402 | 0.683 | 4.427e-17 | 1.153e-17 | 1.107e-17 | 8.746e-20 |
| tt | pmos_slvt | 85 | 0.1603 | 2.763e-07 | 1 | 0.01765 | 0.01537 | 0.06504 | 0.812 | 0.03759 | -0.01471 | 0.6366 | 0.6613 | 4.346e-17 | 1.157e-17 | 1.102e-17 | 1.192e-19 |
| tt | pmos_slvt | 125 | 0.1393 | 2.956e-07 | 1 | 0.02035 | 0.01597 | 0.06249 | 0.7905 | 0.02359 | -0.01884 | 0.623 | 0.7313 | 4.312e-17 | 1.162e-17 | 1.098e-17 | 1.408e-19 |
| ss | nmos_lvt | -55 (extrap.) | 0.2906 | 2.613e-07 | 1.004 | 0.0184 | 0.03143 | 0.09618 | 0.3864 | 0.01626 | -0.01356 | 0.3062 | 0.09451 | 3.647e-17 | 1.052e-17 | 1.053e-17 | 2.256e-19 |
| ss | nmos_lvt | -40 | 0.2896 | 2.866e-07 | 1.006 | 0.01917 | 0.03261 | 0.1004 | 0.3883 | 0.01716 | -0.01469 | 0.27 | 0.08498 | 3.625e-17 | 1.052e-17 | 1.053e-17 | 2.346e-19 |
| ss | nmos_lvt | 0 | 0.285 | 3.508e-07 | 1.008 | 0.02092 | 0.03573 | 0.109 | 0.3925 | 0.0191 | -0.01725 | 0.2423 | 0.07439 | 3.572e-17 | 1.053e-17 | 1.052e-17 | 2.603e-19 |
| ss | nmos_lvt | 25 | 0.2817 | 3.922e-07 | 1.009 | 0.02174 | 0.03759 | 0.1144 | 0.396 | 0.02042 | -0.01848 | 0.2273 | 0.06926 | 3.546e-17 | 1.053e-17 | 1.051e-17 | 2.752e-19 |
| ss | nmos_lvt | 85 | 0.272 | 4.917e-07 | 1.01 | 0.0234 | 0.0417 | 0.1259 | 0.3955 | 0.02062 | -0.02064 | 0.2126 | 0.06338 | 3.493e-17 | 1.054e-17 | 1.049e-17 | 3.104e-19 |
| ss | nmos_lvt | 100 | 0.2689 | 5.132e-07 | 1.008 | 0.02328 | 0.04262 | 0.1273 | 0.3945 | 0.02114 | -0.02043 | 0.2245 | 0.06934 | 3.478e-17 | 1.054e-17 | 1.048e-17 | 3.203e-19 |
| ss | nmos_lvt | 125 | 0.2637 | 5.512e-07 | 1.007 | 0.02486 | 0.04492 | 0.1301 | 0.386 | 0.01833 | -0.02203 | 0.2584 | 0.08319 | 3.452e-17 | 1.054e-17 | 1.047e-17 | 3.391e-19 |
| ss | nmos_rvt | -55 (extrap.) | 0.3572 | 2.45e-07 | 1.008 | 0.01861 | 0.02686 | 0.09501 | 0.3802 | 0.01383 | -0.01409 | 0.2359 | 0.1008 | 3.554e-17 | 1.053e-17 | 1.054e-17 | 1.757e-19 |
| ss | nmos_rvt | -40 | 0.3557 | 2.66e-07 | 1.008 | 0.01929 | 0.02795 | 0.09787 | 0.3806 | 0.01386 | -0.01496 | 0.2378 | 0.1001 | 3.531e-17 | 1.053e-17 | 1.054e-17 | 1.831e-19 |
| ss | nmos_rvt | 0 | 0.3515 | 3.265e-07 | 1.01 | 0.02112 | 0.03056 | 0.107 | 0.386 | 0.01562 | -0.0176 | 0.204 | 0.08612 | 3.489e-17 | 1.053e-17 | 1.054e-17 | 1.996e-19 |
| ss | nmos_rvt | 25 | 0.3483 | 3.657e-07 | 1.011 | 0.02201 | 0.03208 | 0.1128 | 0.3899 | 0.01688 | -0.01897 | 0.1834 | 0.07797 | 3.469e-17 | 1.054e-17 | 1.053e-17 | 2.091e-19 |
| ss | nmos_rvt | 85 | 0.3396 | 4.636e-07 | 1.013 | 0.02323 | 0.03573 | 0.127 | 0.4037 | 0.01927 | -0.02119 | 0.145 | 0.06402 | 3.437e-17 | 1.055e-17 | 1.052e-17 | 2.319e-19 |
| ss | nmos_rvt | 100 | 0.3369 | 4.858e-07 | 1.013 | 0.02345 | 0.0367 | 0.1291 | 0.4085 | 0.01984 | -0.02177 | 0.1482 | 0.06362 | 3.428e-17 | 1.055e-17 | 1.052e-17 | 2.39e-19 |
| ss | nmos_rvt | 125 | 0.3326 | 5.261e-07 | 1.013 | 0.02402 | 0.03821 | 0.134 | 0.411 | 0.02014 | -0.02267 | 0.1429 | 0.06031 | 3.418e-17 | 1.056e-17 | 1.051e-17 | 2.497e-19 |
| ss | nmos_slvt | -55 (extrap.) | 0.2355 | 3.328e-07 | 1.017 | 0.01825 | 0.03399 | 0.127 | 0.4349 | 0.03009 | -0.01623 | 0.4119 | 5 | 3.778e-17 | 1.073e-17 | 1.046e-17 | 2.719e-19 |
| ss | nmos_slvt | -40 | 0.235 | 3.712e-07 | 1.018 | 0.01899 | 0.0352 | 0.135 | 0.4331 | 0.02959 | -0.0172 | 0.4868 | 5 | 3.753e-17 | 1.073e-17 | 1.048e-17 | 2.786e-19 |
| ss | nmos_slvt | 0 | 0.2331 | 4.834e-07 | 1.02 | 0.02133 | 0.03854 | 0.1573 | 0.4294 | 0.02652 | -0.01994 | 0.6831 | 5 | 3.701e-17 | 1.077e-17 | 1.051e-17 | 2.962e-19 |
| ss | nmos_slvt | 25 | 0.2312 | 5.56e-07 | 1.021 | 0.02257 | 0.04046 | 0.17 | 0.4287 | 0.02601 | -0.02155 | 0.7852 | 5 | 3.675e-17 | 1.08e-17 | 1.052e-17 | 3.078e-19 |
| ss | nmos_slvt | 85 | 0.2235 | 6.987e-07 | 1.021 | 0.0247 | 0.04469 | 0.1863 | 0.4251 | 0.02393 | -0.02418 | 0.8311 | 4.98 | 3.61e-17 | 1.086e-17 | 1.051e-17 | 3.424e-19 |
| ss | nmos_slvt | 100 | 0.2214 | 7.368e-07 | 1.02 | 0.02501 | 0.04579 | 0.1904 | 0.4264 | 0.02421 | -0.02492 | 0.8587 | 4.981 | 3.597e-17 | 1.088e-17 | 1.051e-17 | 3.519e-19 |
| ss | nmos_slvt | 125 | 0.2199 | 8.413e-07 | 1.021 | 0.02636 | 0.04691 | 0.2093 | 0.4228 | 0.02235 | -0.0264 | 1.071 | 4.998 | 3.586e-17 | 1.096e-17 | 1.052e-17 | 3.571e-19 |
| ss | pmos_lvt | -55 (extrap.) | 0.2867 | 1.448e-07 | 1 | 0.01254 | 0.01123 | 0.0646 | 0.8271 | 0.07119 | -0.007322 | 0.5639 | 0.7543 | 3.731e-17 | 1.062e-17 | 1.049e-17 | 4.646e-20 |
| ss | pmos_lvt | -40 | 0.28 | 1.512e-07 | 1 | 0.01272 | 0.01173 | 0.06326 | 0.8219 | 0.0661 | -0.008295 | 0.5627 | 0.705 | 3.708e-17 | 1.063e-17 | 1.049e-17 | 5.074e-20 |
| ss | pmos_lvt | 0 | 0.2611 | 1.667e-07 | 1 | 0.01313 | 0.01277 | 0.05989 | 0.8083 | 0.05425 | -0.01058 | 0.5581 | 0.6073 | 3.655e-17 | 1.065e-17 | 1.047e-17 | 5.995e-20 |
| ss | pmos_lvt | 25 | 0.2487 | 1.753e-07 | 1 | 0.01331 | 0.0133 | 0.05769 | 0.8099 | 0.04972 | -0.01215 | 0.5464 | 0.5633 | 3.628e-17 | 1.067e-17 | 1.045e-17 | 6.544e-20 |
| ss | pmos_lvt | 85 | 0.2186 | 1.965e-07 | 1.005 | 0.01466 | 0.01387 | 0.05422 | 0.8037 | 0.03825 | -0.01608 | 0.478 | 0.5097 | 3.583e-17 | 1.072e-17 | 1.042e-17 | 7.464e-20 |
| ss | pmos_lvt | 100 | 0.2106 | 2.01e-07 | 1.006 | 0.01499 | 0.01386 | 0.05321 | 0.8035 | 0.03549 | -0.01708 | 0.4647 | 0.495 | 3.573e-17 | 1.074e-17 | 1.041e-17 | 7.758e-20 |
| ss | pmos_lvt | 125 | 0.1969 | 2.083e-07 | 1.005 | 0.01576 | 0.01388 | 0.05155 | 0.7974 | 0.03057 | -0.01853 | 0.4633 | 0.5038 | 3.555e-17 | 1.076e-17 | 1.039e-17 | 8.269e-20 |
| ss | pmos_rvt | -55 (extrap.) | 0.3442 | 1.324e-07 | 1 | 0.01255 | 0.008761 | 0.06028 | 0.8034 | 0.06816 | -0.00736 | 0.5173 | 0.7682 | 3.691e-17 | 1.058e-17 | 1.052e-17 | 4.541e-20 |
| ss | pmos_rvt | -40 | 0.3375 | 1.384e-07 | 1 | 0.01262 | 0.009136 | 0.05917 | 0.8061 | 0.06443 | -0.008448 | 0.5148 | 0.7419 | 3.677e-17 | 1.058e-17 | 1.052e-17 | 4.949e-20 |
| ss | pmos_rvt | 0 | 0.3186 | 1.519e-07 | 1 | 0.01303 | 0.009872 | 0.0555 | 0.7972 | 0.05388 | -0.01089 | 0.5003 | 0.6269 | 3.638e-17 | 1.058e-17 | 1.05e-17 | 5.841e-20 |
| ss | pmos_rvt | 25 | 0.3063 | 1.597e-07 | 1 | 0.01336 | 0.01031 | 0.05333 | 0.7989 | 0.04941 | -0.01263 | 0.4893 | 0.5788 | 3.617e-17 | 1.059e-17 | 1.048e-17 | 6.322e-20 |
| ss | pmos_rvt | 85 | 0.276 | 1.791e-07 | 1.004 | 0.0147 | 0.01103 | 0.05011 | 0.788 | 0.03706 | -0.01633 | 0.4372 | 0.523 | 3.578e-17 | 1.062e-17 | 1.045e-17 | 6.97e-20 |
| ss | pmos_rvt | 100 | 0.2688 | 1.851e-07 | 1.007 | 0.01587 | 0.01122 | 0.05011 | 0.7727 | 0.03215 | -0.0175 | 0.4123 | 0.5273 | 3.573e-17 | 1.063e-17 | 1.045e-17 | 6.938e-20 |
| ss | pmos_rvt | 125 | 0.256 | 1.931e-07 | 1.011 | 0.01701 | 0.01124 | 0.04914 | 0.7655 | 0.02748 | -0.01927 | 0.3732 | 0.5264 | 3.564e-17 | 1.066e-17 | 1.044e-17 | 7.05e-20 |
| ss | pmos_slvt | 85 | 0.1581 | 2.08e-07 | 1 | 0.01654 | 0.01797 | 0.05691 | 0.7586 | 0.02908 | -0.01569 | 0.5977 | 0.5576 | 3.567e-17 | 1.084e-17 | 1.04e-17 | 8.17e-20 |
| ss | pmos_slvt | 100 | 0.1501 | 2.132e-07 | 1 | 0.01722 | 0.01821 | 0.05598 | 0.7566 | 0.02498 | -0.01709 | 0.59 | 0.5744 | 3.557e-17 | 1.086e-17 | 1.039e-17 | 8.725e-20 |
| ss | pmos_slvt | 125 | 0.1366 | 2.214e-07 | 1 | 0.01872 | 0.01854 | 0.05439 | 0.7487 | 0.01637 | -0.01973 | 0.5795 | 0.6112 | 3.542e-17 | 1.089e-17 | 1.037e-17 | 9.746e-20 |
| ff | nmos_lvt | -55 (extrap.) | 0.2824 | 4.42e-07 | 1.018 | 0.0189 | 0.02431 | 0.1285 | 0.4596 | 0.02839 | -0.01439 | 0.02248 | 5 | 5.85e-17 | 1.216e-17 | 1.156e-17 | 2.692e-19 |
| ff | nmos_lvt | -40 | 0.2814 | 4.959e-07 | 1.019 | 0.01974 | 0.02531 | 0.1374 | 0.4568 | 0.02679 | -0.01542 | 0.1188 | 5 | 5.805e-17 | 1.206e-17 | 1.167e-17 | 2.718e-19 |
| ff | nmos_lvt | 0 | 0.2774 | 6.283e-07 | 1.02 | 0.02143 | 0.02784 | 0.1544 | 0.4551 | 0.02646 | -0.01782 | 0.2605 | 5 | 5.686e-17 | 1.194e-17 | 1.178e-17 | 3.041e-19 |
| ff | nmos_lvt | 25 | 0.2747 | 7.158e-07 | 1.02 | 0.02245 | 0.02924 | 0.165 | 0.4557 | 0.02666 | -0.01939 | 0.3463 | 4.997 | 5.624e-17 | 1.192e-17 | 1.181e-17 | 3.263e-19 |
| ff | nmos_lvt | 85 | 0.2665 | 9.035e-07 | 1.021 | 0.02418 | 0.03284 | 0.1822 | 0.4423 | 0.0233 | -0.02084 | 0.4058 | 5 | 5.48e-17 | 1.189e-17 | 1.183e-17 | 3.772e-19 |
| ff | nmos_lvt | 125 | 0.2618 | 1.063e-06 | 1.02 | 0.02558 | 0.03455 | 0.2001 | 0.4489 | 0.02518 | -0.02392 | 0.5599 | 4.956 | 5.423e-17 | 1.193e-17 | 1.181e-17 | 4.104e-19 |
| ff | nmos_rvt | -55 (extrap.) | 0.347 | 4.027e-07 | 1.016 | 0.0193 | 0.02141 | 0.1184 | 0.4301 | 0.01774 | -0.01377 | 0.1203 | 0.08433 | 5.653e-17 | 1.178e-17 | 1.193e-17 | 1.943e-19 |
| ff | nmos_rvt | -40 | 0.3451 | 4.358e-07 | 1.016 | 0.01981 | 0.02225 | 0.1213 | 0.4305 | 0.01897 | -0.01462 | 0.1128 | 0.07884 | 5.593e-17 | 1.177e-17 | 1.193e-17 | 2.123e-19 |
| ff | nmos_rvt | 0 | 0.3396 | 5.259e-07 | 1.016 | 0.02123 | 0.02452 | 0.129 | 0.4362 | 0.02114 | -0.01704 | 0.1014 | 0.05822 | 5.464e-17 | 1.175e-17 | 1.192e-17 | 2.528e-19 |
| ff | nmos_rvt | 25 | 0.3379 | 6.107e-07 | 1.02 | 0.02202 | 0.02566 | 0.1434 | 0.449 | 0.0249 | -0.01931 | 0.04803 | 5 | 5.439e-17 | 1.178e-17 | 1.192e-17 | 2.685e-19 |
| ff | nmos_rvt | 85 | 0.33 | 7.893e-07 | 1.02 | 0.02378 | 0.02879 | 0.1635 | 0.4516 | 0.02549 | -0.02217 | 0.1717 | 4.866 | 5.334e-17 | 1.179e-17 | 1.19e-17 | 3.102e-19 |
| ff | nmos_rvt | 125 | 0.3251 | 9.25e-07 | 1.02 | 0.02486 | 0.03068 | 0.1793 | 0.4498 | 0.02528 | -0.0237 | 0.282 | 4.916 | 5.288e-17 | 1.181e-17 | 1.189e-17 | 3.333e-19 |
| ff | nmos_slvt | -55 (extrap.) | 0.2189 | 4.273e-07 | 1.01 | 0.01922 | 0.02551 | 0.1206 | 0.4222 | 0.0238 | -0.01279 | 0.2143 | 0.06359 | 4.344e-17 | 1.659e-17 | 9.917e-18 | 1.152e-18 |
| ff | nmos_slvt | -40 | 0.2169 | 4.626e-07 | 1.01 | 0.01984 | 0.02665 | 0.1233 | 0.4257 | 0.02507 | -0.01391 | 0.2045 | 0.05995 | 4.848e-17 | 1.486e-17 | 1.063e-17 | 7.419e-19 |
| ff | nmos_slvt | 0 | 0.211 | 5.601e-07 | 1.011 | 0.02118 | 0.02955 | 0.131 | 0.4258 | 0.02639 | -0.01599 | 0.1874 | 0.05135 | 5.244e-17 | 1.316e-17 | 1.131e-17 | 4.849e-19 |
| ff | nmos_slvt | 25 | 0.2065 | 6.151e-07 | 1.01 | 0.02255 | 0.03123 | 0.1337 | 0.4163 | 0.02392 | -0.01745 | 0.2066 | 0.05734 | 5.274e-17 | 1.275e-17 | 1.145e-17 | 4.703e-19 |
| ff | nmos_slvt | 85 | 0.1945 | 7.404e-07 | 1.004 | 0.02463 | 0.03441 | 0.1389 | 0.4057 | 0.02563 | -0.02062 | 0.2303 | 0.08194 | 5.223e-17 | 1.229e-17 | 1.154e-17 | 5.209e-19 |
| ff | nmos_slvt | 125 | 0.1873 | 8.335e-07 | 1.004 | 0.02558 | 0.0364 | 0.1449 | 0.4201 | 0.03141 | -0.0234 | 0.1859 | 0.06448 | 5.199e-17 | 1.213e-17 | 1.153e-17 | 5.735e-19 |
| ff | pmos_lvt | -55 (extrap.) | 0.2908 | 2.707e-07 | 1 | 0.01763 | 0.007973 | 0.0946 | 0.8386 | 0.07316 | -0.004037 | 0.8617 | 1.062 | 5.87e-17 | 1.205e-17 | 1.18e-17 | 7.451e-20 |
| ff | pmos_lvt | -40 | 0.2842 | 2.804e-07 | 1 | 0.01772 | 0.008231 | 0.09123 | 0.8423 | 0.06909 | -0.00522 | 0.8314 | 1.001 | 5.814e-17 | 1.205e-17 | 1.179e-17 | 8.562e-20 |
| ff | pmos_lvt | 0 | 0.2663 | 3.082e-07 | 1.002 | 0.01849 | 0.008849 | 0.08485 | 0.8331 | 0.05752 | -0.008155 | 0.7585 | 0.9069 | 5.698e-17 | 1.206e-17 | 1.176e-17 | 1.081e-19 |
| ff | pmos_lvt | 25 | 0.255 | 3.271e-07 | 1.005 | 0.01954 | 0.009279 | 0.08233 | 0.8235 | 0.0497 | -0.01022 | 0.7157 | 0.8923 | 5.645e-17 | 1.207e-17 | 1.175e-17 | 1.19e-19 |
| ff | pmos_lvt | 85 | 0.227 | 3.718e-07 | 1.012 | 0.02223 | 0.009994 | 0.07782 | 0.8061 | 0.03548 | -0.01516 | 0.6214 | 0.8955 | 5.555e-17 | 1.211e-17 | 1.17e-17 | 1.43e-19 |
| ff | pmos_lvt | 125 | 0.2061 | 3.926e-07 | 1.013 | 0.02383 | 0.01019 | 0.07295 | 0.7939 | 0.02791 | -0.01784 | 0.5948 | 0.8612 | 5.492e-17 | 1.212e-17 | 1.166e-17 | 1.63e-19 |
| ff | pmos_rvt | -55 (extrap.) | 0.3482 | 2.501e-07 | 1 | 0.0184 | 0.006434 | 0.08761 | 0.7968 | 0.06602 | -0.004676 | 0.8186 | 1.034 | 5.78e-17 | 1.195e-17 | 1.189e-17 | 7.848e-20 |
| ff | pmos_rvt | 0 | 0.3238 | 2.852e-07 | 1.002 | 0.01922 | 0.007234 | 0.0784 | 0.7962 | 0.05184 | -0.00866 | 0.7314 | 0.9025 | 5.642e-17 | 1.195e-17 | 1.185e-17 | 1.047e-19 |
| ff | pmos_rvt | 25 | 0.3125 | 3.029e-07 | 1.004 | 0.02021 | 0.00758 | 0.07618 | 0.7888 | 0.04521 | -0.01066 | 0.6908 | 0.8995 | 5.598e-17 | 1.195e-17 | 1.183e-17 | 1.123e-19 |
| ff | pmos_rvt | 85 | 0.2846 | 3.463e-07 | 1.011 | 0.02283 | 0.008492 | 0.07281 | 0.7616 | 0.03018 | -0.01487 | 0.6191 | 0.9095 | 5.516e-17 | 1.198e-17 | 1.179e-17 | 1.25e-19 |
| ff | pmos_rvt | 125 | 0.2651 | 3.722e-07 | 1.016 | 0.02486 | 0.0089 | 0.07028 | 0.7495 | 0.02211 | -0.01781 | 0.5724 | 0.9177 | 5.474e-17 | 1.201e-17 | 1.176e-17 | 1.338e-19 |
| ff | pmos_slvt | -40 | 0.2242 | 2.925e-07 | 1 | 0.01714 | 0.009993 | 0.09447 | 0.8648 | 0.07358 | -0.004946 | 0.8707 | 0.9787 | 5.82e-17 | 1.229e-17 | 1.167e-17 | 7.675e-20 |
| ff | pmos_slvt | 0 | 0.207 | 3.286e-07 | 1.004 | 0.01828 | 0.01107 | 0.09085 | 0.8486 | 0.05911 | -0.008017 | 0.8156 | 0.9427 | 5.722e-17 | 1.227e-17 | 1.167e-17 | 1.084e-19 |
| ff | pmos_slvt | 25 | 0.1959 | 3.495e-07 | 1.008 | 0.01927 | 0.01153 | 0.08861 | 0.8432 | 0.05224 | -0.01026 | 0.7633 | 0.9361 | 5.676e-17 | 1.227e-17 | 1.166e-17 | 1.261e-19 |
| ff | pmos_slvt | 85 | 0.1651 | 3.826e-07 | 1.003 | 0.02033 | 0.01229 | 0.07932 | 0.8448 | 0.04253 | -0.01443 | 0.7402 | 0.8631 | 5.551e-17 | 1.228e-17 | 1.159e-17 | 1.781e-19 |
| ff | pmos_slvt | 125 | 0.1444 | 4.109e-07 | 1 | 0.02305 | 0.01314 | 0.0764 | 0.8035 | 0.02705 | -0.01764 | 0.77 | 0.9394 | 5.491e-17 | 1.229e-17 | 1.155e-17 | 2.062e-19 |

### Below the floor (ID < 1 nA per fin): what dominates, counted over the grid points
`quantum`: below 1000 current quanta of ngspice; `junction` / `gidl`: the gate-independent current at VGS = -0.20 V
(flat / rising as VGS goes more negative) is at least half of the current; `channel`: neither, i.e. the
subthreshold channel current itself (the model is simply not fitted there). The last two columns: the ACMX error
over those points anyway (extrapolated below its fit floor; leakage and the current quantum are not in the model).
| process | device | T | n_subfloor | subfloor_quantum | subfloor_junction | subfloor_gidl | subfloor_channel | acmx_median_err_pct | acmx_p90_err_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | nmos_lvt | -55 (extrap.) | 3899 | 0 | 199 | 223 | 3477 | 2.354 | 30.72 |
| tt | nmos_lvt | -40 | 3519 | 0 | 87 | 43 | 3389 | 1.901 | 15.12 |
| tt | nmos_lvt | 0 | 2482 | 0 | 0 | 0 | 2482 | 1.473 | 3.784 |
| tt | nmos_lvt | 25 | 1816 | 0 | 0 | 0 | 1816 | 1.366 | 2.919 |
| tt | nmos_lvt | 85 | 190 | 0 | 0 | 0 | 190 | 1.523 | 2.836 |
| tt | nmos_lvt | 125 | 15 | 0 | 0 | 0 | 15 | 2.784 | 3.007 |
| tt | nmos_rvt | -55 (extrap.) | 5776 | 0 | 995 | 1047 | 3734 | 8.284 | 91.29 |
| tt | nmos_rvt | -40 | 5405 | 0 | 609 | 837 | 3959 | 5.966 | 77.47 |
| tt | nmos_rvt | 0 | 4380 | 0 | 256 | 55 | 4069 | 4.004 | 27.01 |
| tt | nmos_rvt | 25 | 3721 | 0 | 7 | 0 | 3714 | 3.163 | 11.95 |
| tt | nmos_rvt | 85 | 2097 | 0 | 0 | 0 | 2097 | 1.871 | 3.746 |
| tt | nmos_rvt | 125 | 991 | 0 | 0 | 0 | 991 | 1.115 | 2.727 |
| tt | nmos_slvt | -55 (extrap.) | 2160 | 0 | 0 | 0 | 2160 | 1.721 | 4.697 |
| tt | nmos_slvt | -40 | 1786 | 0 | 0 | 0 | 1786 | 1.601 | 3.956 |
| tt | nmos_slvt | 0 | 745 | 0 | 0 | 0 | 745 | 1.652 | 3.038 |
| tt | nmos_slvt | 25 | 108 | 0 | 0 | 0 | 108 | 2.109 | 2.984 |
| tt | nmos_slvt | 85 | 2 | 0 | 0 | 0 | 2 | 3.2 | 3.228 |
| tt | nmos_slvt | 125 | 0 | 0 | 0 | 0 | 0 | nan | nan |
| tt | pmos_lvt | -55 (extrap.) | 4195 | 0 | 0 | 0 | 4195 | 5.885 | 17.24 |
| tt | pmos_lvt | -40 | 3734 | 0 | 0 | 0 | 3734 | 4.84 | 13.42 |
| tt | pmos_lvt | 0 | 2477 | 0 | 0 | 0 | 2477 | 2.959 | 5.597 |
| tt | pmos_lvt | 25 | 1675 | 0 | 0 | 0 | 1675 | 2.409 | 4.405 |
| tt | pmos_lvt | 85 | 37 | 0 | 0 | 0 | 37 | 4.382 | 5.255 |
| tt | pmos_lvt | 125 | 4 | 0 | 0 | 0 | 4 | 3.935 | 4.15 |
| tt | pmos_rvt | -55 (extrap.) | 5695 | 2 | 0 | 23 | 5670 | 7.407 | 28.97 |
| tt | pmos_rvt | -40 | 5387 | 0 | 0 | 8 | 5379 | 5.935 | 17.74 |
| tt | pmos_rvt | 0 | 4156 | 0 | 0 | 0 | 4156 | 3.614 | 9.5 |
| tt | pmos_rvt | 25 | 3360 | 0 | 0 | 0 | 3360 | 2.765 | 6.497 |
| tt | pmos_rvt | 85 | 1389 | 0 | 0 | 0 | 1389 | 1.342 | 3.025 |
| tt | pmos_rvt | 125 | 133 | 0 | 0 | 0 | 133 | 1.345 | 4.185 |
| tt | pmos_slvt | -55 (extrap.) | 2483 | 0 | 0 | 0 | 2483 | 4.338 | 9.63 |
| tt | pmos_slvt | -40 | 2019 | 0 | 0 | 0 | 2019 | 3.343 | 6.142 |
| tt | pmos_slvt | 0 | 755 | 0 | 0 | 0 | 755 | 1.674 | 4.373 |
| tt | pmos_slvt | 25 | 75 | 0 | 0 | 0 | 75 | 2.353 | 6.137 |
| tt | pmos_slvt | 85 | 0 | 0 | 0 | 0 | 0 | nan | nan |
| tt | pmos_slvt | 125 | 0 | 0 | 0 | 0 | 0 | nan | nan |
| ss | nmos_lvt | -55 (extrap.) | 4213 | 0 | 190 | 346 | 3677 | 8.111 | 42.38 |
| ss | nmos_lvt | -40 | 3854 | 0 | 99 | 107 | 3648 | 6.127 | 24.82 |
| ss | nmos_lvt | 0 | 2861 | 0 | 0 | 0 | 2861 | 4.033 | 8.371 |
| ss | nmos_lvt | 25 | 2217 | 0 | 0 | 0 | 2217 | 3.165 | 5.806 |
| ss | nmos_lvt | 85 | 625 | 0 | 0 | 0 | 625 | 1.45 | 3.002 |
| ss | nmos_lvt | 100 | 216 | 0 | 0 | 0 | 216 | 1.856 | 2.868 |
| ss | nmos_lvt | 125 | 31 | 0 | 0 | 0 | 31 | 2.306 | 2.901 |
| ss | nmos_rvt | -55 (extrap.) | 6100 | 0 | 1121 | 1104 | 3875 | 10.38 | 92.94 |
| ss | nmos_rvt | -40 | 5746 | 0 | 710 | 922 | 4114 | 8.516 | 81.79 |
| ss | nmos_rvt | 0 | 4768 | 0 | 256 | 174 | 4338 | 5.222 | 32.03 |
| ss | nmos_rvt | 25 | 4125 | 0 | 41 | 4 | 4080 | 3.897 | 14.85 |
| ss | nmos_rvt | 85 | 2548 | 0 | 0 | 0 | 2548 | 2.044 | 4.085 |
| ss | nmos_rvt | 100 | 2146 | 0 | 0 | 0 | 2146 | 1.893 | 3.71 |
| ss | nmos_rvt | 125 | 1468 | 0 | 0 | 0 | 1468 | 1.352 | 2.936 |
| ss | nmos_slvt | -55 (extrap.) | 2484 | 0 | 0 | 0 | 2484 | 1.862 | 5.336 |
| ss | nmos_slvt | -40 | 2120 | 0 | 0 | 0 | 2120 | 1.738 | 4.492 |
| ss | nmos_slvt | 0 | 1127 | 0 | 0 | 0 | 1127 | 1.548 | 3.243 |
| ss | nmos_slvt | 25 | 472 | 0 | 0 | 0 | 472 | 1.702 | 2.904 |
| ss | nmos_slvt | 85 | 6 | 0 | 0 | 0 | 6 | 3.259 | 3.383 |
| ss | nmos_slvt | 100 | 3 | 0 | 0 | 0 | 3 | 3.223 | 3.276 |
| ss | nmos_slvt | 125 | 0 | 0 | 0 | 0 | 0 | nan | nan |
| ss | pmos_lvt | -55 (extrap.) | 4346 | 0 | 0 | 0 | 4346 | 5.562 | 16.27 |
| ss | pmos_lvt | -40 | 3893 | 0 | 0 | 0 | 3893 | 4.717 | 12.78 |
| ss | pmos_lvt | 0 | 2658 | 0 | 0 | 0 | 2658 | 2.609 | 5.63 |
| ss | pmos_lvt | 25 | 1869 | 0 | 0 | 0 | 1869 | 1.881 | 4.428 |
| ss | pmos_lvt | 85 | 70 | 0 | 0 | 0 | 70 | 3.865 | 5.47 |
| ss | pmos_lvt | 100 | 22 | 0 | 0 | 0 | 22 | 4.214 | 4.914 |
| ss | pmos_lvt | 125 | 6 | 0 | 0 | 0 | 6 | 3.888 | 4.112 |
| ss | pmos_rvt | -55 (extrap.) | 5704 | 2 | 2 | 13 | 5687 | 7.352 | 27.83 |
| ss | pmos_rvt | -40 | 5565 | 0 | 0 | 13 | 5552 | 6.1 | 20.38 |
| ss | pmos_rvt | 0 | 4339 | 0 | 0 | 0 | 4339 | 3.636 | 9.534 |
| ss | pmos_rvt | 25 | 3558 | 0 | 0 | 0 | 3558 | 2.852 | 6.556 |
| ss | pmos_rvt | 85 | 1623 | 0 | 0 | 0 | 1623 | 1.627 | 2.553 |
| ss | pmos_rvt | 100 | 1131 | 0 | 0 | 0 | 1131 | 1.331 | 2.489 |
| ss | pmos_rvt | 125 | 300 | 0 | 0 | 0 | 300 | 1.027 | 3.929 |
| ss | pmos_slvt | 85 | 0 | 0 | 0 | 0 | 0 | nan | nan |
| ss | pmos_slvt | 100 | 0 | 0 | 0 | 0 | 0 | nan | nan |
| ss | pmos_slvt | 125 | 0 | 0 | 0 | 0 | 0 | nan | nan |
| ff | nmos_lvt | -55 (extrap.) | 3623 | 0 | 215 | 155 | 3253 | 2.044 | 29.08 |
| ff | nmos_lvt | -40 | 3234 | 0 | 88 | 11 | 3135 | 1.621 | 14.35 |
| ff | nmos_lvt | 0 | 2167 | 0 | 0 | 0 | 2167 | 1.343 | 3.608 |
| ff | nmos_lvt | 25 | 1487 | 0 | 0 | 0 | 1487 | 1.3 | 2.692 |
| ff | nmos_lvt | 85 | 49 | 0 | 0 | 0 | 49 | 1.757 | 2.299 |
| ff | nmos_lvt | 125 | 8 | 0 | 0 | 0 | 8 | 2.567 | 2.689 |
| ff | nmos_rvt | -55 (extrap.) | 5499 | 0 | 1028 | 898 | 3573 | 5.95 | 90.28 |
| ff | nmos_rvt | -40 | 5112 | 0 | 735 | 606 | 3771 | 4.097 | 75.65 |
| ff | nmos_rvt | 0 | 4063 | 0 | 241 | 28 | 3794 | 2.567 | 24.21 |
| ff | nmos_rvt | 25 | 3393 | 0 | 0 | 0 | 3393 | 1.351 | 8.65 |
| ff | nmos_rvt | 85 | 1741 | 0 | 0 | 0 | 1741 | 1.099 | 2.421 |
| ff | nmos_rvt | 125 | 616 | 0 | 0 | 0 | 616 | 1.097 | 2.172 |
| ff | nmos_slvt | -55 (extrap.) | 1889 | 0 | 0 | 0 | 1889 | 3.311 | 6.933 |
| ff | nmos_slvt | -40 | 1500 | 0 | 0 | 0 | 1500 | 2.547 | 5.31 |
| ff | nmos_slvt | 0 | 433 | 0 | 0 | 0 | 433 | 1.115 | 3.021 |
| ff | nmos_slvt | 25 | 26 | 0 | 0 | 0 | 26 | 1.603 | 2.244 |
| ff | nmos_slvt | 85 | 0 | 0 | 0 | 0 | 0 | nan | nan |
| ff | nmos_slvt | 125 | 0 | 0 | 0 | 0 | 0 | nan | nan |
| ff | pmos_lvt | -55 (extrap.) | 4060 | 0 | 0 | 0 | 4060 | 6.106 | 17.97 |
| ff | pmos_lvt | -40 | 3589 | 0 | 0 | 0 | 3589 | 4.995 | 14.07 |
| ff | pmos_lvt | 0 | 2314 | 0 | 0 | 0 | 2314 | 3.146 | 6.195 |
| ff | pmos_lvt | 25 | 1498 | 0 | 0 | 0 | 1498 | 2.228 | 4.25 |
| ff | pmos_lvt | 85 | 26 | 0 | 0 | 0 | 26 | 4.469 | 5.098 |
| ff | pmos_lvt | 125 | 2 | 0 | 0 | 0 | 2 | 4.307 | 4.369 |
| ff | pmos_rvt | -55 (extrap.) | 5647 | 5 | 0 | 24 | 5618 | 7.643 | 28.41 |
| ff | pmos_rvt | 0 | 3989 | 0 | 0 | 0 | 3989 | 3.607 | 9.733 |
| ff | pmos_rvt | 25 | 3179 | 0 | 0 | 0 | 3179 | 2.896 | 7.212 |
| ff | pmos_rvt | 85 | 1184 | 0 | 0 | 0 | 1184 | 1.58 | 3.394 |
| ff | pmos_rvt | 125 | 67 | 0 | 0 | 0 | 67 | 3.115 | 4.211 |
| ff | pmos_slvt | -40 | 1878 | 0 | 0 | 0 | 1878 | 3.841 | 7.226 |
| ff | pmos_slvt | 0 | 597 | 0 | 0 | 0 | 597 | 2.138 | 3.687 |
| ff | pmos_slvt | 25 | 38 | 0 | 0 | 0 | 38 | 4.914 | 6.238 |
| ff | pmos_slvt | 85 | 0 | 0 | 0 | 0 | 0 | nan | nan |
| ff | pmos_slvt | 125 | 0 | 0 | 0 | 0 | 0 | nan | nan |

### Capacitances (AC on gate and drain, `extended.cv_jobs`; VGS 0..0.70 V x VDS 0, 0.35, 0.70 V)
cinv (ACM inversion charge, Ward-Dutton partition), cgso/cgdo (overlap + fringe) and cj (junction) by non-negative
least squares on the relative errors of cgg, cgd, cdd, cdg. Errors in %:
| process | device | T | cgg_median_err_pct | cgg_max_err_pct | cgd_median_err_pct | cgd_max_err_pct | cdd_median_err_pct | cdd_max_err_pct | cdg_median_err_pct | cdg_max_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | nmos_lvt | -55 (extrap.) | 3.039 | 20.22 | 0.9456 | 21.02 | 1.164 | 8.352 | 3.657 | 26.62 |
| tt | nmos_lvt | -40 | 3.159 | 19.26 | 1.015 | 17.39 | 1.409 | 8.66 | 3.781 | 24.73 |
| tt | nmos_lvt | 0 | 3.349 | 17.11 | 1.117 | 12.73 | 1.81 | 10.28 | 3.537 | 20.56 |
| tt | nmos_lvt | 25 | 3.065 | 16 | 1.113 | 12.3 | 1.991 | 11.3 | 3.505 | 18.45 |
| tt | nmos_lvt | 85 | 3.057 | 13.85 | 1.285 | 14.09 | 2.3 | 12.94 | 3.659 | 15.79 |
| tt | nmos_lvt | 125 | 3.067 | 12.96 | 1.326 | 17.24 | 2.389 | 13.3 | 3.505 | 14.92 |
| tt | nmos_rvt | -55 (extrap.) | 2.335 | 16.71 | 0.3502 | 11.23 | 1.416 | 8.93 | 2.861 | 19.8 |
| tt | nmos_rvt | -40 | 2.38 | 15.97 | 0.4942 | 11.94 | 1.488 | 9.658 | 3.022 | 19.15 |
| tt | nmos_rvt | 0 | 2.395 | 14.34 | 0.6232 | 13.35 | 1.648 | 11.19 | 3.101 | 17.73 |
| tt | nmos_rvt | 25 | 2.405 | 13.54 | 0.7308 | 13.9 | 1.722 | 11.9 | 2.966 | 16.97 |
| tt | nmos_rvt | 85 | 2.858 | 12.05 | 0.8834 | 14.31 | 1.886 | 12.92 | 3.313 | 15.52 |
| tt | nmos_rvt | 125 | 3.135 | 11.29 | 1.057 | 13.94 | 1.919 | 12.93 | 3.905 | 14.63 |
| tt | nmos_slvt | -55 (extrap.) | 3.781 | 23.3 | 3.29 | 87.53 | 1.66 | 38.61 | 4.494 | 33.47 |
| tt | nmos_slvt | -40 | 3.685 | 22.24 | 2.649 | 76.92 | 1.734 | 33.03 | 4.333 | 31.29 |
| tt | nmos_slvt | 0 | 3.726 | 19.83 | 2.164 | 59.93 | 1.503 | 23.72 | 4.442 | 26.49 |
| tt | nmos_slvt | 25 | 3.813 | 18.69 | 2.032 | 54.69 | 1.862 | 20.76 | 4.475 | 24.19 |
| tt | nmos_slvt | 85 | 3.83 | 16.35 | 1.958 | 46.66 | 2.262 | 15.98 | 4.391 | 19.78 |
| tt | nmos_slvt | 125 | 3.821 | 15.4 | 1.779 | 44.12 | 2.44 | 14.29 | 4.582 | 17.85 |
| tt | pmos_lvt | -55 (extrap.) | 2.295 | 10.08 | 1.242 | 16.43 | 0.5491 | 12.11 | 2.552 | 10.87 |
| tt | pmos_lvt | -40 | 1.965 | 9.803 | 1.207 | 18.48 | 0.6238 | 13.61 | 2.488 | 10.31 |
| tt | pmos_lvt | 0 | 2.875 | 9.371 | 1.961 | 22.28 | 0.6577 | 16.18 | 2.289 | 9.421 |
| tt | pmos_lvt | 25 | 2.681 | 8.955 | 1.947 | 22.52 | 0.6446 | 16.15 | 2.215 | 8.888 |
| tt | pmos_lvt | 85 | 2.824 | 9.125 | 2.094 | 23.42 | 0.929 | 16.12 | 2.556 | 9.082 |
| tt | pmos_lvt | 125 | 2.719 | 9.303 | 2.265 | 22.75 | 1.142 | 15.14 | 2.022 | 9.424 |
| tt | pmos_rvt | -55 (extrap.) | 1.235 | 9.028 | 0.6175 | 9.334 | 0.3524 | 7.242 | 1.144 | 9.147 |
| tt | pmos_rvt | -40 | 1.162 | 8.763 | 0.6368 | 9.449 | 0.5813 | 7.05 | 1.224 | 9.031 |
| tt | pmos_rvt | 0 | 1.936 | 8.213 | 0.8932 | 8.917 | 0.5083 | 6.589 | 1.702 | 8.142 |
| tt | pmos_rvt | 25 | 2.493 | 8.325 | 1.199 | 10.62 | 0.4437 | 8.077 | 1.964 | 8.011 |
| tt | pmos_rvt | 85 | 2.094 | 7.742 | 1.588 | 16.76 | 0.6411 | 12.29 | 1.994 | 7.127 |
| tt | pmos_rvt | 125 | 2.178 | 7.83 | 1.539 | 18.63 | 0.6997 | 13.28 | 1.839 | 7.358 |
| tt | pmos_slvt | -55 (extrap.) | 2.93 | 11.19 | 1.953 | 33.64 | 1.283 | 23.47 | 3.028 | 12.53 |
| tt | pmos_slvt | -40 | 3.214 | 10.92 | 2.142 | 32.58 | 1.216 | 22.63 | 2.854 | 11.94 |
| tt | pmos_slvt | 0 | 3.332 | 10.45 | 2.076 | 29.94 | 1.139 | 20.4 | 3.029 | 10.93 |
| tt | pmos_slvt | 25 | 3.174 | 10.23 | 1.966 | 28.24 | 1.106 | 18.94 | 2.958 | 10.58 |
| tt | pmos_slvt | 85 | 3.156 | 10.31 | 2.58 | 25.12 | 1.608 | 16.83 | 2.856 | 10.7 |
| tt | pmos_slvt | 125 | 3.116 | 10.35 | 2.804 | 23.62 | 2.137 | 15.5 | 2.551 | 10.93 |
| ss | nmos_lvt | -55 (extrap.) | 2.701 | 15.39 | 0.7762 | 10.33 | 1.812 | 9.069 | 3.322 | 18.28 |
| ss | nmos_lvt | -40 | 2.785 | 14.7 | 0.849 | 10.95 | 1.906 | 9.755 | 3.436 | 17.74 |
| ss | nmos_lvt | 0 | 3.011 | 13.25 | 1.026 | 12.26 | 2.078 | 11.51 | 3.542 | 16.54 |
| ss | nmos_lvt | 25 | 2.999 | 12.51 | 1.194 | 12.85 | 2.155 | 12.06 | 3.296 | 15.89 |
| ss | nmos_lvt | 85 | 3.204 | 11.22 | 1.306 | 13.54 | 2.286 | 12.72 | 3.297 | 14.57 |
| ss | nmos_lvt | 100 | 3.271 | 11.03 | 1.447 | 13.43 | 2.303 | 12.8 | 3.468 | 14.31 |
| ss | nmos_lvt | 125 | 3.014 | 10.7 | 1.52 | 13.18 | 2.331 | 12.87 | 3.589 | 14.11 |
| ss | nmos_rvt | -55 (extrap.) | 1.979 | 12.64 | 0.3196 | 11.66 | 1.498 | 10.59 | 1.956 | 16.79 |
| ss | nmos_rvt | -40 | 2.064 | 12.41 | 0.366 | 12.13 | 1.546 | 11.31 | 2.042 | 16.33 |
| ss | nmos_rvt | 0 | 2.117 | 11.77 | 0.5231 | 13.11 | 1.654 | 12.59 | 2.117 | 15.17 |
| ss | nmos_rvt | 25 | 1.757 | 11.36 | 0.6409 | 13.55 | 1.717 | 12.99 | 2.124 | 14.58 |
| ss | nmos_rvt | 85 | 2.094 | 10.25 | 0.7768 | 14.08 | 1.856 | 12.76 | 2.709 | 13.44 |
| ss | nmos_rvt | 100 | 2.221 | 9.949 | 0.801 | 14.03 | 1.878 | 12.85 | 2.609 | 13.21 |
| ss | nmos_rvt | 125 | 2.038 | 9.393 | 0.8057 | 13.83 | 1.923 | 12.98 | 2.377 | 12.86 |
| ss | nmos_slvt | -55 (extrap.) | 3.422 | 16.99 | 1.609 | 33.12 | 1.63 | 8.974 | 3.462 | 21.93 |
| ss | nmos_slvt | -40 | 3.048 | 16.21 | 1.338 | 30.41 | 1.844 | 8.995 | 3.116 | 20.31 |
| ss | nmos_slvt | 0 | 2.389 | 14.37 | 1.222 | 26.27 | 2.294 | 11.03 | 2.838 | 16.7 |
| ss | nmos_slvt | 25 | 2.4 | 13.42 | 1.187 | 25.5 | 2.488 | 12.04 | 2.848 | 15.34 |
| ss | nmos_slvt | 85 | 2.344 | 11.83 | 1.228 | 26.81 | 2.749 | 12.84 | 2.397 | 14 |
| ss | nmos_slvt | 100 | 2.376 | 11.49 | 1.309 | 27.06 | 2.782 | 13.1 | 2.417 | 13.67 |
| ss | nmos_slvt | 125 | 2.157 | 10.81 | 1.502 | 27.09 | 2.865 | 13.44 | 2.336 | 13.11 |
| ss | pmos_lvt | -55 (extrap.) | 1.965 | 7.863 | 1.137 | 11.14 | 0.5717 | 8.177 | 1.591 | 7.898 |
| ss | pmos_lvt | -40 | 1.647 | 7.658 | 1.298 | 13.39 | 0.585 | 9.841 | 1.787 | 7.889 |
| ss | pmos_lvt | 0 | 1.934 | 7.389 | 1.496 | 17.96 | 0.4938 | 13.05 | 1.496 | 7.324 |
| ss | pmos_lvt | 25 | 2.128 | 7.348 | 1.511 | 19.54 | 0.5892 | 13.99 | 1.771 | 6.884 |
| ss | pmos_lvt | 85 | 2.043 | 7.428 | 1.838 | 20.44 | 0.7316 | 13.99 | 1.796 | 7.154 |
| ss | pmos_lvt | 100 | 1.99 | 7.505 | 1.903 | 20.38 | 0.7595 | 13.75 | 1.657 | 7.335 |
| ss | pmos_lvt | 125 | 1.905 | 7.685 | 1.796 | 20.11 | 0.8031 | 13.24 | 1.576 | 7.688 |
| ss | pmos_rvt | -55 (extrap.) | 1.14 | 7.944 | 0.4454 | 9.418 | 0.2818 | 6.844 | 1.216 | 8.01 |
| ss | pmos_rvt | -40 | 1.192 | 7.639 | 0.5176 | 9.593 | 0.3399 | 7.019 | 1.075 | 7.952 |
| ss | pmos_rvt | 0 | 1.401 | 7.182 | 0.6403 | 8.708 | 0.4974 | 6.385 | 1.036 | 7.283 |
| ss | pmos_rvt | 25 | 1.528 | 6.562 | 1.015 | 8.972 | 0.4811 | 6.649 | 1.396 | 6.64 |
| ss | pmos_rvt | 85 | 1.597 | 6.206 | 1.255 | 14.52 | 0.7003 | 10.56 | 1.255 | 5.888 |
| ss | pmos_rvt | 100 | 1.628 | 6.206 | 1.318 | 15.21 | 0.7389 | 10.96 | 1.413 | 5.746 |
| ss | pmos_rvt | 125 | 1.601 | 6.305 | 1.443 | 16.2 | 0.767 | 11.44 | 1.44 | 5.834 |
| ss | pmos_slvt | 85 | 2.438 | 8.386 | 2.282 | 21.8 | 1.28 | 14.3 | 2.04 | 8.37 |
| ss | pmos_slvt | 100 | 2.574 | 8.429 | 2.385 | 21.15 | 1.296 | 13.98 | 2.182 | 8.519 |
| ss | pmos_slvt | 125 | 2.367 | 8.514 | 2.181 | 20.39 | 1.543 | 13.27 | 1.911 | 8.801 |
| ff | nmos_lvt | -55 (extrap.) | 4.356 | 28.49 | 3.749 | 91.88 | 2.375 | 52.42 | 5.837 | 40.33 |
| ff | nmos_lvt | -40 | 4.409 | 27.2 | 3.11 | 74.61 | 1.591 | 41.22 | 5.769 | 37.84 |
| ff | nmos_lvt | 0 | 4.295 | 24.41 | 2.44 | 51.97 | 1.401 | 25.76 | 5.021 | 32.48 |
| ff | nmos_lvt | 25 | 4.811 | 22.97 | 2.295 | 45.69 | 1.447 | 21.18 | 5.169 | 29.76 |
| ff | nmos_lvt | 85 | 5.523 | 20.36 | 2.396 | 39.18 | 1.835 | 16.05 | 6.46 | 24.63 |
| ff | nmos_lvt | 125 | 5.333 | 18.86 | 2.06 | 37.67 | 2.054 | 14.45 | 6.29 | 22 |
| ff | nmos_rvt | -55 (extrap.) | 3.763 | 23.36 | 0.5848 | 13.16 | 1.055 | 11.55 | 4.785 | 30.16 |
| ff | nmos_rvt | -40 | 3.543 | 22.38 | 0.6132 | 12.94 | 1.218 | 11.1 | 3.801 | 28.22 |
| ff | nmos_rvt | 0 | 3.54 | 20.19 | 0.8613 | 13.9 | 1.499 | 10.38 | 3.509 | 23.89 |
| ff | nmos_rvt | 25 | 3.294 | 18.76 | 1.087 | 14.27 | 1.623 | 11.05 | 3.756 | 21.49 |
| ff | nmos_rvt | 85 | 4.183 | 16.46 | 1.259 | 15.2 | 1.798 | 12.43 | 5.129 | 18.45 |
| ff | nmos_rvt | 125 | 4.094 | 15.23 | 1.277 | 15.5 | 1.92 | 12.72 | 4.739 | 17.49 |
| ff | nmos_slvt | -55 (extrap.) | 13.63 | 40.51 | 17.92 | 294.3 | 9.614 | 123.7 | 17.69 | 57.93 |
| ff | nmos_slvt | -40 | 10.68 | 36.38 | 11.56 | 232.6 | 6.433 | 103 | 11.38 | 51.67 |
| ff | nmos_slvt | 0 | 9.525 | 30.86 | 6.447 | 146.6 | 4.473 | 67.74 | 10.2 | 42.5 |
| ff | nmos_slvt | 25 | 8.8 | 28.93 | 6.103 | 119.9 | 3.786 | 55.11 | 9.316 | 38.91 |
| ff | nmos_slvt | 85 | 8.241 | 25.84 | 5.118 | 84.89 | 3.467 | 37.07 | 9.201 | 32.87 |
| ff | nmos_slvt | 125 | 7.857 | 24.16 | 5.264 | 71.54 | 3.58 | 29.62 | 8.763 | 29.78 |
| ff | pmos_lvt | -55 (extrap.) | 2.934 | 13.9 | 1.654 | 24.64 | 1.033 | 18.22 | 3.609 | 15.64 |
| ff | pmos_lvt | -40 | 3.418 | 13.23 | 1.743 | 26.04 | 1.025 | 19.21 | 3.292 | 14.78 |
| ff | pmos_lvt | 0 | 3.993 | 12.33 | 2.518 | 28.1 | 1.061 | 20.5 | 3.905 | 13.2 |
| ff | pmos_lvt | 25 | 3.816 | 12.02 | 2.25 | 28.33 | 1.1 | 20.46 | 3.861 | 12.57 |
| ff | pmos_lvt | 85 | 4.232 | 11.64 | 2.758 | 27.45 | 1.265 | 19.13 | 3.609 | 11.91 |
| ff | pmos_lvt | 125 | 4.127 | 11.81 | 2.814 | 26.49 | 1.469 | 17.88 | 2.86 | 12.1 |
| ff | pmos_rvt | -55 (extrap.) | 2.027 | 12.97 | 0.9204 | 12.84 | 0.3028 | 10.45 | 1.862 | 12.91 |
| ff | pmos_rvt | 0 | 2.528 | 11.05 | 1.265 | 10.8 | 0.6376 | 8.958 | 2.816 | 10.79 |
| ff | pmos_rvt | 25 | 3.086 | 11.07 | 1.486 | 13.25 | 0.6763 | 10.16 | 2.598 | 10.79 |
| ff | pmos_rvt | 85 | 3.015 | 10.05 | 1.922 | 20 | 0.8433 | 14.81 | 3.152 | 9.573 |
| ff | pmos_rvt | 125 | 3.171 | 10.08 | 1.969 | 21.99 | 0.8548 | 15.87 | 2.683 | 9.642 |
| ff | pmos_slvt | -40 | 4.629 | 14.52 | 2.781 | 41.68 | 2.138 | 28.92 | 3.721 | 17.02 |
| ff | pmos_slvt | 0 | 4.561 | 13.58 | 2.928 | 36.34 | 1.852 | 24.84 | 4.156 | 15.13 |
| ff | pmos_slvt | 25 | 4.732 | 13.2 | 3.016 | 33.82 | 1.766 | 22.79 | 4.181 | 14.43 |
| ff | pmos_slvt | 85 | 4.423 | 13.13 | 3.154 | 29.67 | 1.967 | 20.29 | 3.775 | 14.09 |
| ff | pmos_slvt | 125 | 4.612 | 13.13 | 3.419 | 27.89 | 2.418 | 18.77 | 3.717 | 14.02 |

## 3. Temperature laws, fitted jointly on all qualified temperatures
Every current parameter is linear in T (ln IS linear in ln T_K), fitted at once on the LUTs of -40..125 C
(`laws.py`); law residual = law value minus the per-temperature fit (IS in %). ID errors on the held-out points:
`pert` = the per-temperature fit, `law` = the joint laws, `loto` = the laws fitted without that temperature,
predicting it. Rows below -40 C are extrapolations of the laws. The laws are fitted on the temperatures whose
per-temperature row is written (those left out are listed in section 2). Every device has at least 3 written qualified temperatures.
| process | device | param | law | value_lo | value_hi | max_abs_resid | resid_kind | extrapolated |
|---|---|---|---|---|---|---|---|---|
| tt | nmos_lvt | vt0 | vt0 linear in T | 0.2856 | 0.2768 | 0.008126 | abs | -55C: 0.2864 |
| tt | nmos_lvt | i_s | ln i_s linear in ln T_K | 3.8e-07 | 1.089e-06 | 21.42 | % | -55C: 3.334e-07 |
| tt | nmos_lvt | n | n linear in T | 1.017 | 1.027 | 0.005698 | abs | -55C: 1.016 |
| tt | nmos_lvt | sigma | sigma linear in T | 0.01894 | 0.02652 | 0.001027 | abs | -55C: 0.01825 |
| tt | nmos_lvt | zeta | zeta linear in T | 0.02977 | 0.03964 | 0.0005525 | abs | -55C: 0.02887 |
| tt | nmos_lvt | theta | theta linear in T | 0.1187 | 0.2426 | 0.04642 | abs | -55C: 0.1075 |
| tt | nmos_lvt | clm | clm linear in T | 0.4356 | 0.4551 | 0.01573 | abs | -55C: 0.4338 |
| tt | nmos_lvt | nd | nd linear in T | 0.02761 | 0.0227 | 0.001689 | abs | -55C: 0.02806 |
| tt | nmos_lvt | sigma2 | sigma2 linear in T | -0.01541 | -0.02633 | 0.001624 | abs | -55C: -0.01442 |
| tt | nmos_lvt | uc | uc linear in T | 0.0001982 | 1.293 | 0.6535 | abs | -55C: 0 |
| tt | nmos_lvt | qc | qc linear in T | 4.68 | 5 | 0.3198 | abs | -55C: 4.651 |
| tt | nmos_rvt | vt0 | vt0 linear in T | 0.3464 | 0.3293 | 0.004898 | abs | -55C: 0.3479 |
| tt | nmos_rvt | i_s | ln i_s linear in ln T_K | 3.19e-07 | 7.068e-07 | 7.274 | % | -55C: 2.89e-07 |
| tt | nmos_rvt | n | n linear in T | 1 | 1.023 | 0.01223 | abs | -55C: 1 |
| tt | nmos_rvt | sigma | sigma linear in T | 0.01771 | 0.02555 | 0.001844 | abs | -55C: 0.017 |
| tt | nmos_rvt | zeta | zeta linear in T | 0.02557 | 0.0364 | 0.0007437 | abs | -55C: 0.02459 |
| tt | nmos_rvt | theta | theta linear in T | 0.09818 | 0.1607 | 0.01667 | abs | -55C: 0.0925 |
| tt | nmos_rvt | clm | clm linear in T | 0.3838 | 0.4416 | 0.02317 | abs | -55C: 0.3786 |
| tt | nmos_rvt | nd | nd linear in T | 0.0155 | 0.02392 | 0.00218 | abs | -55C: 0.01474 |
| tt | nmos_rvt | sigma2 | sigma2 linear in T | -0.01147 | -0.02504 | 0.003408 | abs | -55C: -0.01024 |
| tt | nmos_rvt | uc | uc linear in T | 0.3929 | 2.883e-11 | 0.2177 | abs | -55C: 0.4286 |
| tt | nmos_rvt | qc | qc linear in T | 0.1059 | 0.1221 | 0.06819 | abs | -55C: 0.1045 |
| tt | nmos_slvt | vt0 | vt0 linear in T | 0.2265 | 0.2183 | 0.009946 | abs | -55C: 0.2273 |
| tt | nmos_slvt | i_s | ln i_s linear in ln T_K | 4.318e-07 | 1.217e-06 | 25.87 | % | -55C: 3.797e-07 |
| tt | nmos_slvt | n | n linear in T | 1.017 | 1.027 | 0.009104 | abs | -55C: 1.017 |
| tt | nmos_slvt | sigma | sigma linear in T | 0.01895 | 0.02687 | 0.001406 | abs | -55C: 0.01823 |
| tt | nmos_slvt | zeta | zeta linear in T | 0.03215 | 0.04243 | 0.0006767 | abs | -55C: 0.03122 |
| tt | nmos_slvt | theta | theta linear in T | 0.1349 | 0.2663 | 0.05954 | abs | -55C: 0.1229 |
| tt | nmos_slvt | clm | clm linear in T | 0.4353 | 0.4664 | 0.02261 | abs | -55C: 0.4325 |
| tt | nmos_slvt | nd | nd linear in T | 0.02954 | 0.02682 | 0.002847 | abs | -55C: 0.02979 |
| tt | nmos_slvt | sigma2 | sigma2 linear in T | -0.01536 | -0.02783 | 0.002071 | abs | -55C: -0.01422 |
| tt | nmos_slvt | uc | uc linear in T | 0.278 | 1.648 | 0.7781 | abs | -55C: 0.1535 |
| tt | nmos_slvt | qc | qc linear in T | 4.994 | 5 | 0.09399 | abs | -55C: 4.993 |
| tt | pmos_lvt | vt0 | vt0 linear in T | 0.2801 | 0.2185 | 0.01789 | abs | -55C: 0.2857 |
| tt | pmos_lvt | i_s | ln i_s linear in ln T_K | 1.906e-07 | 4.036e-07 | 43.74 | % | -55C: 1.737e-07 |
| tt | pmos_lvt | n | n linear in T | 1 | 1.034 | 0.02368 | abs | -55C: 1 |
| tt | pmos_lvt | sigma | sigma linear in T | 0.01647 | 0.01607 | 0.003647 | abs | -55C: 0.0165 |
| tt | pmos_lvt | zeta | zeta linear in T | 0.00981 | 0.01398 | 0.001835 | abs | -55C: 0.009431 |
| tt | pmos_lvt | theta | theta linear in T | 0.06744 | 0.1099 | 0.05031 | abs | -55C: 0.06358 |
| tt | pmos_lvt | clm | clm linear in T | 0.7214 | 0.8954 | 0.1167 | abs | -55C: 0.7055 |
| tt | pmos_lvt | nd | nd linear in T | 0.04844 | 0.03735 | 0.01976 | abs | -55C: 0.04944 |
| tt | pmos_lvt | sigma2 | sigma2 linear in T | -0.004249 | -0.01749 | 0.002523 | abs | -55C: -0.003045 |
| tt | pmos_lvt | uc | uc linear in T | 0.5994 | 0.9086 | 0.4387 | abs | -55C: 0.5713 |
| tt | pmos_lvt | qc | qc linear in T | 0.5516 | 2.231 | 1.605 | abs | -55C: 0.3989 |
| tt | pmos_rvt | vt0 | vt0 linear in T | 0.3372 | 0.2768 | 0.01752 | abs | -55C: 0.3426 |
| tt | pmos_rvt | i_s | ln i_s linear in ln T_K | 1.721e-07 | 3.846e-07 | 46.83 | % | -55C: 1.557e-07 |
| tt | pmos_rvt | n | n linear in T | 1 | 1.032 | 0.01794 | abs | -55C: 1 |
| tt | pmos_rvt | sigma | sigma linear in T | 0.01747 | 0.01666 | 0.004181 | abs | -55C: 0.01754 |
| tt | pmos_rvt | zeta | zeta linear in T | 0.007404 | 0.01272 | 0.002552 | abs | -55C: 0.006921 |
| tt | pmos_rvt | theta | theta linear in T | 0.0599 | 0.112 | 0.05535 | abs | -55C: 0.05517 |
| tt | pmos_rvt | clm | clm linear in T | 0.6878 | 0.8202 | 0.1121 | abs | -55C: 0.6757 |
| tt | pmos_rvt | nd | nd linear in T | 0.04293 | 0.0288 | 0.01965 | abs | -55C: 0.04421 |
| tt | pmos_rvt | sigma2 | sigma2 linear in T | -0.005396 | -0.01554 | 0.003068 | abs | -55C: -0.004475 |
| tt | pmos_rvt | uc | uc linear in T | 0.5487 | 0.9832 | 0.5634 | abs | -55C: 0.5092 |
| tt | pmos_rvt | qc | qc linear in T | 0.5153 | 2.171 | 1.507 | abs | -55C: 0.3649 |
| tt | pmos_slvt | vt0 | vt0 linear in T | 0.2204 | 0.1581 | 0.0188 | abs | -55C: 0.226 |
| tt | pmos_slvt | i_s | ln i_s linear in ln T_K | 2.028e-07 | 4.056e-07 | 37.22 | % | -55C: 1.861e-07 |
| tt | pmos_slvt | n | n linear in T | 1 | 1.04 | 0.04029 | abs | -55C: 1 |
| tt | pmos_slvt | sigma | sigma linear in T | 0.0145 | 0.02055 | 0.001428 | abs | -55C: 0.01394 |
| tt | pmos_slvt | zeta | zeta linear in T | 0.01218 | 0.01681 | 0.00084 | abs | -55C: 0.01175 |
| tt | pmos_slvt | theta | theta linear in T | 0.07194 | 0.1044 | 0.04189 | abs | -55C: 0.06899 |
| tt | pmos_slvt | clm | clm linear in T | 0.7421 | 0.894 | 0.1049 | abs | -55C: 0.7283 |
| tt | pmos_slvt | nd | nd linear in T | 0.05362 | 0.03253 | 0.01599 | abs | -55C: 0.05554 |
| tt | pmos_slvt | sigma2 | sigma2 linear in T | -0.002055 | -0.02244 | 0.004571 | abs | -55C: -0.0002014 |
| tt | pmos_slvt | uc | uc linear in T | 0.6447 | 0.7821 | 0.1591 | abs | -55C: 0.6322 |
| tt | pmos_slvt | qc | qc linear in T | 0.5685 | 2.128 | 1.397 | abs | -55C: 0.4267 |
| ss | nmos_lvt | vt0 | vt0 linear in T | 0.2873 | 0.2724 | 0.008748 | abs | -55C: 0.2887 |
| ss | nmos_lvt | i_s | ln i_s linear in ln T_K | 2.717e-07 | 6.193e-07 | 12.34 | % | -55C: 2.453e-07 |
| ss | nmos_lvt | n | n linear in T | 1 | 1.023 | 0.01656 | abs | -55C: 1 |
| ss | nmos_lvt | sigma | sigma linear in T | 0.0181 | 0.02635 | 0.001821 | abs | -55C: 0.01735 |
| ss | nmos_lvt | zeta | zeta linear in T | 0.03173 | 0.04557 | 0.0008866 | abs | -55C: 0.03047 |
| ss | nmos_lvt | theta | theta linear in T | 0.0928 | 0.1557 | 0.02559 | abs | -55C: 0.08709 |
| ss | nmos_lvt | clm | clm linear in T | 0.337 | 0.4441 | 0.05809 | abs | -55C: 0.3273 |
| ss | nmos_lvt | nd | nd linear in T | 0.006392 | 0.02643 | 0.01077 | abs | -55C: 0.00457 |
| ss | nmos_lvt | sigma2 | sigma2 linear in T | -0.01054 | -0.02768 | 0.005655 | abs | -55C: -0.008986 |
| ss | nmos_lvt | uc | uc linear in T | 0.4301 | 1.964e-10 | 0.2584 | abs | -55C: 0.4692 |
| ss | nmos_lvt | qc | qc linear in T | 0.09008 | 0.102 | 0.03569 | abs | -55C: 0.089 |
| ss | nmos_rvt | vt0 | vt0 linear in T | 0.3531 | 0.3392 | 0.00656 | abs | -55C: 0.3543 |
| ss | nmos_rvt | i_s | ln i_s linear in ln T_K | 2.501e-07 | 5.779e-07 | 9.843 | % | -55C: 2.254e-07 |
| ss | nmos_rvt | n | n linear in T | 1 | 1.025 | 0.0122 | abs | -55C: 1 |
| ss | nmos_rvt | sigma | sigma linear in T | 0.01796 | 0.02585 | 0.001828 | abs | -55C: 0.01724 |
| ss | nmos_rvt | zeta | zeta linear in T | 0.02717 | 0.03857 | 0.0007798 | abs | -55C: 0.02613 |
| ss | nmos_rvt | theta | theta linear in T | 0.0887 | 0.1564 | 0.02244 | abs | -55C: 0.08254 |
| ss | nmos_rvt | clm | clm linear in T | 0.332 | 0.4385 | 0.04858 | abs | -55C: 0.3223 |
| ss | nmos_rvt | nd | nd linear in T | 0.004645 | 0.02219 | 0.009218 | abs | -55C: 0.00305 |
| ss | nmos_rvt | sigma2 | sigma2 linear in T | -0.01084 | -0.02693 | 0.004254 | abs | -55C: -0.009373 |
| ss | nmos_rvt | uc | uc linear in T | 0.4119 | 1.194e-08 | 0.1741 | abs | -55C: 0.4494 |
| ss | nmos_rvt | qc | qc linear in T | 0.1019 | 0.139 | 0.07871 | abs | -55C: 0.09848 |
| ss | nmos_slvt | vt0 | vt0 linear in T | 0.2316 | 0.2268 | 0.006904 | abs | -55C: 0.2321 |
| ss | nmos_slvt | i_s | ln i_s linear in ln T_K | 3.205e-07 | 9.827e-07 | 16.81 | % | -55C: 2.789e-07 |
| ss | nmos_slvt | n | n linear in T | 1.016 | 1.027 | 0.006086 | abs | -55C: 1.015 |
| ss | nmos_slvt | sigma | sigma linear in T | 0.01802 | 0.02576 | 0.001507 | abs | -55C: 0.01731 |
| ss | nmos_slvt | zeta | zeta linear in T | 0.03553 | 0.04709 | 0.0004587 | abs | -55C: 0.03448 |
| ss | nmos_slvt | theta | theta linear in T | 0.1122 | 0.2477 | 0.03845 | abs | -55C: 0.09987 |
| ss | nmos_slvt | clm | clm linear in T | 0.3983 | 0.4645 | 0.04173 | abs | -55C: 0.3922 |
| ss | nmos_slvt | nd | nd linear in T | 0.02259 | 0.02894 | 0.006995 | abs | -55C: 0.02202 |
| ss | nmos_slvt | sigma2 | sigma2 linear in T | -0.01389 | -0.02851 | 0.003312 | abs | -55C: -0.01256 |
| ss | nmos_slvt | uc | uc linear in T | 0.05455 | 1.559 | 0.4889 | abs | -55C: 0 |
| ss | nmos_slvt | qc | qc linear in T | 4.307 | 5 | 0.6927 | abs | -55C: 4.244 |
| ss | pmos_lvt | vt0 | vt0 linear in T | 0.2789 | 0.2135 | 0.01658 | abs | -55C: 0.2849 |
| ss | pmos_lvt | i_s | ln i_s linear in ln T_K | 1.444e-07 | 2.813e-07 | 35.07 | % | -55C: 1.329e-07 |
| ss | pmos_lvt | n | n linear in T | 1 | 1.034 | 0.02819 | abs | -55C: 1 |
| ss | pmos_lvt | sigma | sigma linear in T | 0.01233 | 0.01415 | 0.001608 | abs | -55C: 0.01216 |
| ss | pmos_lvt | zeta | zeta linear in T | 0.01127 | 0.0152 | 0.00132 | abs | -55C: 0.01091 |
| ss | pmos_lvt | theta | theta linear in T | 0.05878 | 0.08896 | 0.03741 | abs | -55C: 0.05603 |
| ss | pmos_lvt | clm | clm linear in T | 0.7074 | 0.8679 | 0.1145 | abs | -55C: 0.6928 |
| ss | pmos_lvt | nd | nd linear in T | 0.04912 | 0.03428 | 0.01698 | abs | -55C: 0.05047 |
| ss | pmos_lvt | sigma2 | sigma2 linear in T | -0.003485 | -0.01875 | 0.00481 | abs | -55C: -0.002098 |
| ss | pmos_lvt | uc | uc linear in T | 0.5186 | 0.6497 | 0.1864 | abs | -55C: 0.5067 |
| ss | pmos_lvt | qc | qc linear in T | 0.4528 | 2.138 | 1.634 | abs | -55C: 0.2996 |
| ss | pmos_rvt | vt0 | vt0 linear in T | 0.3361 | 0.2725 | 0.01644 | abs | -55C: 0.3419 |
| ss | pmos_rvt | i_s | ln i_s linear in ln T_K | 1.304e-07 | 2.718e-07 | 40.79 | % | -55C: 1.19e-07 |
| ss | pmos_rvt | n | n linear in T | 1 | 1.031 | 0.01997 | abs | -55C: 1 |
| ss | pmos_rvt | sigma | sigma linear in T | 0.01331 | 0.01381 | 0.003203 | abs | -55C: 0.01327 |
| ss | pmos_rvt | zeta | zeta linear in T | 0.008543 | 0.01339 | 0.002153 | abs | -55C: 0.008102 |
| ss | pmos_rvt | theta | theta linear in T | 0.05309 | 0.09385 | 0.0447 | abs | -55C: 0.04939 |
| ss | pmos_rvt | clm | clm linear in T | 0.6832 | 0.8269 | 0.123 | abs | -55C: 0.6701 |
| ss | pmos_rvt | nd | nd linear in T | 0.04495 | 0.03028 | 0.01948 | abs | -55C: 0.04629 |
| ss | pmos_rvt | sigma2 | sigma2 linear in T | -0.004799 | -0.01736 | 0.003648 | abs | -55C: -0.003658 |
| ss | pmos_rvt | uc | uc linear in T | 0.4776 | 0.7812 | 0.4079 | abs | -55C: 0.45 |
| ss | pmos_rvt | qc | qc linear in T | 0.442 | 2.213 | 1.687 | abs | -55C: 0.2809 |
| ss | pmos_slvt | vt0 | vt0 linear in T | 0.158 | 0.1368 | 0.0002499 | abs |  |
| ss | pmos_slvt | i_s | ln i_s linear in ln T_K | 2.08e-07 | 2.223e-07 | 0.3902 | % |  |
| ss | pmos_slvt | n | n linear in T | 1 | 1 | 0.0002969 | abs |  |
| ss | pmos_slvt | sigma | sigma linear in T | 0.01671 | 0.0188 | 0.0002741 | abs |  |
| ss | pmos_slvt | zeta | zeta linear in T | 0.01804 | 0.01865 | 0.00011 | abs |  |
| ss | pmos_slvt | theta | theta linear in T | 0.05687 | 0.05476 | 0.0003665 | abs |  |
| ss | pmos_slvt | clm | clm linear in T | 0.7523 | 0.7466 | 0.006445 | abs |  |
| ss | pmos_slvt | nd | nd linear in T | 0.02796 | 0.01586 | 0.001551 | abs |  |
| ss | pmos_slvt | sigma2 | sigma2 linear in T | -0.01567 | -0.01967 | 7.862e-05 | abs |  |
| ss | pmos_slvt | uc | uc linear in T | 0.6079 | 0.5803 | 0.01022 | abs |  |
| ss | pmos_slvt | qc | qc linear in T | 0.5548 | 0.625 | 0.01372 | abs |  |
| ff | nmos_lvt | vt0 | vt0 linear in T | 0.2803 | 0.268 | 0.006281 | abs | -55C: 0.2814 |
| ff | nmos_lvt | i_s | ln i_s linear in ln T_K | 4.731e-07 | 1.235e-06 | 16.19 | % | -55C: 4.199e-07 |
| ff | nmos_lvt | n | n linear in T | 1.018 | 1.025 | 0.004727 | abs | -55C: 1.017 |
| ff | nmos_lvt | sigma | sigma linear in T | 0.01935 | 0.02725 | 0.001665 | abs | -55C: 0.01863 |
| ff | nmos_lvt | zeta | zeta linear in T | 0.02553 | 0.03443 | 0.0005582 | abs | -55C: 0.02472 |
| ff | nmos_lvt | theta | theta linear in T | 0.1292 | 0.2358 | 0.03564 | abs | -55C: 0.1195 |
| ff | nmos_lvt | clm | clm linear in T | 0.458 | 0.4485 | 0.00853 | abs | -55C: 0.4589 |
| ff | nmos_lvt | nd | nd linear in T | 0.02856 | 0.02115 | 0.00403 | abs | -55C: 0.02924 |
| ff | nmos_lvt | sigma2 | sigma2 linear in T | -0.01521 | -0.02516 | 0.001909 | abs | -55C: -0.01431 |
| ff | nmos_lvt | uc | uc linear in T | 0.001314 | 1.052 | 0.4917 | abs | -55C: 0 |
| ff | nmos_lvt | qc | qc linear in T | 4.809 | 5 | 0.1906 | abs | -55C: 4.792 |
| ff | nmos_rvt | vt0 | vt0 linear in T | 0.3459 | 0.3274 | 0.002302 | abs | -55C: 0.3475 |
| ff | nmos_rvt | i_s | ln i_s linear in ln T_K | 4.436e-07 | 9.671e-07 | 6.239 | % | -55C: 4.027e-07 |
| ff | nmos_rvt | n | n linear in T | 1.018 | 1.023 | 0.002925 | abs | -55C: 1.017 |
| ff | nmos_rvt | sigma | sigma linear in T | 0.01896 | 0.02451 | 0.000922 | abs | -55C: 0.01846 |
| ff | nmos_rvt | zeta | zeta linear in T | 0.02207 | 0.0317 | 0.001022 | abs | -55C: 0.0212 |
| ff | nmos_rvt | theta | theta linear in T | 0.1251 | 0.1927 | 0.01342 | abs | -55C: 0.119 |
| ff | nmos_rvt | clm | clm linear in T | 0.4273 | 0.478 | 0.02817 | abs | -55C: 0.4227 |
| ff | nmos_rvt | nd | nd linear in T | 0.01983 | 0.02768 | 0.002395 | abs | -55C: 0.01911 |
| ff | nmos_rvt | sigma2 | sigma2 linear in T | -0.01352 | -0.02509 | 0.001397 | abs | -55C: -0.01247 |
| ff | nmos_rvt | uc | uc linear in T | 0.02925 | 0.2905 | 0.08412 | abs | -55C: 0.005502 |
| ff | nmos_rvt | qc | qc linear in T | 0.1504 | 4.995 | 2.941 | abs | -55C: 0.03 |
| ff | nmos_slvt | vt0 | vt0 linear in T | 0.2151 | 0.1931 | 0.005828 | abs | -55C: 0.2171 |
| ff | nmos_slvt | i_s | ln i_s linear in ln T_K | 4.46e-07 | 9.029e-07 | 8.319 | % | -55C: 4.086e-07 |
| ff | nmos_slvt | n | n linear in T | 1.004 | 1.016 | 0.01196 | abs | -55C: 1.003 |
| ff | nmos_slvt | sigma | sigma linear in T | 0.01861 | 0.02756 | 0.00198 | abs | -55C: 0.0178 |
| ff | nmos_slvt | zeta | zeta linear in T | 0.02627 | 0.03821 | 0.001815 | abs | -55C: 0.02518 |
| ff | nmos_slvt | theta | theta linear in T | 0.1174 | 0.1614 | 0.01653 | abs | -55C: 0.1134 |
| ff | nmos_slvt | clm | clm linear in T | 0.4109 | 0.4314 | 0.02072 | abs | -55C: 0.409 |
| ff | nmos_slvt | nd | nd linear in T | 0.02384 | 0.02818 | 0.003228 | abs | -55C: 0.02345 |
| ff | nmos_slvt | sigma2 | sigma2 linear in T | -0.01159 | -0.02584 | 0.00244 | abs | -55C: -0.01029 |
| ff | nmos_slvt | uc | uc linear in T | 0.3254 | 0.01887 | 0.167 | abs | -55C: 0.3532 |
| ff | nmos_slvt | qc | qc linear in T | 0.07804 | 0.05442 | 0.02179 | abs | -55C: 0.08018 |
| ff | pmos_lvt | vt0 | vt0 linear in T | 0.2824 | 0.2263 | 0.02027 | abs | -55C: 0.2874 |
| ff | pmos_lvt | i_s | ln i_s linear in ln T_K | 2.58e-07 | 6.086e-07 | 55.02 | % | -55C: 2.319e-07 |
| ff | pmos_lvt | n | n linear in T | 1 | 1.035 | 0.02267 | abs | -55C: 1 |
| ff | pmos_lvt | sigma | sigma linear in T | 0.02024 | 0.02076 | 0.003073 | abs | -55C: 0.0202 |
| ff | pmos_lvt | zeta | zeta linear in T | 0.007935 | 0.01236 | 0.002175 | abs | -55C: 0.007533 |
| ff | pmos_lvt | theta | theta linear in T | 0.08028 | 0.1436 | 0.07061 | abs | -55C: 0.07453 |
| ff | pmos_lvt | clm | clm linear in T | 0.7289 | 0.8746 | 0.1134 | abs | -55C: 0.7157 |
| ff | pmos_lvt | nd | nd linear in T | 0.04766 | 0.0345 | 0.02143 | abs | -55C: 0.04886 |
| ff | pmos_lvt | sigma2 | sigma2 linear in T | -0.004078 | -0.01744 | 0.001142 | abs | -55C: -0.002863 |
| ff | pmos_lvt | uc | uc linear in T | 0.7287 | 1.333 | 0.7378 | abs | -55C: 0.6738 |
| ff | pmos_lvt | qc | qc linear in T | 0.7293 | 2.231 | 1.37 | abs | -55C: 0.5928 |
| ff | pmos_rvt | vt0 | vt0 linear in T | 0.322 | 0.2752 | 0.01012 | abs | -55C: 0.3425 |
| ff | pmos_rvt | i_s | ln i_s linear in ln T_K | 2.67e-07 | 4.698e-07 | 26.21 | % | -55C: 1.905e-07 |
| ff | pmos_rvt | n | n linear in T | 1 | 1.024 | 0.008423 | abs | -55C: 1 |
| ff | pmos_rvt | sigma | sigma linear in T | 0.02024 | 0.02275 | 0.002108 | abs | -55C: 0.01913 |
| ff | pmos_rvt | zeta | zeta linear in T | 0.006803 | 0.01036 | 0.001463 | abs | -55C: 0.005237 |
| ff | pmos_rvt | theta | theta linear in T | 0.0698 | 0.1057 | 0.03539 | abs | -55C: 0.05401 |
| ff | pmos_rvt | clm | clm linear in T | 0.7425 | 0.7891 | 0.05366 | abs | -55C: 0.722 |
| ff | pmos_rvt | nd | nd linear in T | 0.04446 | 0.02512 | 0.007377 | abs | -55C: 0.05297 |
| ff | pmos_rvt | sigma2 | sigma2 linear in T | -0.007853 | -0.01694 | 0.0009896 | abs | -55C: -0.003855 |
| ff | pmos_rvt | uc | uc linear in T | 0.6545 | 0.9442 | 0.3718 | abs | -55C: 0.5271 |
| ff | pmos_rvt | qc | qc linear in T | 0.6997 | 1.632 | 0.7143 | abs | -55C: 0.2895 |
| ff | pmos_slvt | vt0 | vt0 linear in T | 0.2227 | 0.1663 | 0.02187 | abs |  |
| ff | pmos_slvt | i_s | ln i_s linear in ln T_K | 2.747e-07 | 6.153e-07 | 49.76 | % |  |
| ff | pmos_slvt | n | n linear in T | 1 | 1.041 | 0.04141 | abs |  |
| ff | pmos_slvt | sigma | sigma linear in T | 0.01837 | 0.02359 | 0.001994 | abs |  |
| ff | pmos_slvt | zeta | zeta linear in T | 0.009846 | 0.0142 | 0.001055 | abs |  |
| ff | pmos_slvt | theta | theta linear in T | 0.08651 | 0.1392 | 0.06281 | abs |  |
| ff | pmos_slvt | clm | clm linear in T | 0.7572 | 0.9153 | 0.1118 | abs |  |
| ff | pmos_slvt | nd | nd linear in T | 0.05363 | 0.03707 | 0.01995 | abs |  |
| ff | pmos_slvt | sigma2 | sigma2 linear in T | -0.002295 | -0.02258 | 0.004947 | abs |  |
| ff | pmos_slvt | uc | uc linear in T | 0.7901 | 1.222 | 0.452 | abs |  |
| ff | pmos_slvt | qc | qc linear in T | 0.7528 | 2.239 | 1.3 | abs |  |

| process | device | T | pert_max_err_pct | law_max_err_pct | law_median_err_pct | loto_max_err_pct | loto_median_err_pct |
|---|---|---|---|---|---|---|---|
| tt | nmos_lvt | -55 (extrap.) | 4.227 | 5.84 | 1.631 | nan | nan |
| tt | nmos_lvt | -40 | 4.11 | 3.985 | 1.287 | 5.897 | 1.441 |
| tt | nmos_lvt | 0 | 3.735 | 3.861 | 1.282 | 3.932 | 1.274 |
| tt | nmos_lvt | 25 | 3.634 | 3.672 | 1.223 | 3.624 | 1.223 |
| tt | nmos_lvt | 85 | 3.09 | 3.139 | 1.157 | 3.239 | 1.136 |
| tt | nmos_lvt | 125 | 3.303 | 3.809 | 1.11 | 4.694 | 1.151 |
| tt | nmos_rvt | -55 (extrap.) | 4.32 | 4.305 | 1.369 | nan | nan |
| tt | nmos_rvt | -40 | 3.844 | 3.963 | 1.3 | 6.28 | 1.501 |
| tt | nmos_rvt | 0 | 3.717 | 3.836 | 1.292 | 4.002 | 1.33 |
| tt | nmos_rvt | 25 | 3.771 | 4.259 | 1.186 | 4.352 | 1.182 |
| tt | nmos_rvt | 85 | 3.211 | 3.646 | 1.026 | 3.819 | 1.014 |
| tt | nmos_rvt | 125 | 2.701 | 3.384 | 1.061 | 4.265 | 1.236 |
| tt | nmos_slvt | -55 (extrap.) | 4.265 | 5.174 | 1.241 | nan | nan |
| tt | nmos_slvt | -40 | 3.895 | 4.208 | 1.172 | 5.446 | 1.279 |
| tt | nmos_slvt | 0 | 3.917 | 3.805 | 1.213 | 3.836 | 1.205 |
| tt | nmos_slvt | 25 | 3.833 | 3.536 | 1.218 | 3.639 | 1.221 |
| tt | nmos_slvt | 85 | 3.648 | 3.466 | 1.132 | 3.455 | 1.123 |
| tt | nmos_slvt | 125 | 3.483 | 4.033 | 1.098 | 4.917 | 1.116 |
| tt | pmos_lvt | -55 (extrap.) | 4.573 | 6.097 | 1.891 | nan | nan |
| tt | pmos_lvt | -40 | 4.465 | 5.657 | 1.672 | 7.918 | 2.185 |
| tt | pmos_lvt | 0 | 4.494 | 4.608 | 1.986 | 4.755 | 2.031 |
| tt | pmos_lvt | 25 | 4.545 | 4.362 | 2.019 | 4.625 | 2.108 |
| tt | pmos_lvt | 85 | 3.873 | 4.362 | 1.683 | 5.652 | 1.773 |
| tt | pmos_lvt | 125 | 3.791 | 4.763 | 1.618 | 6.284 | 1.976 |
| tt | pmos_rvt | -55 (extrap.) | 4.501 | 6.048 | 1.835 | nan | nan |
| tt | pmos_rvt | -40 | 4.348 | 5.537 | 1.647 | 7.759 | 2.097 |
| tt | pmos_rvt | 0 | 4.169 | 4.421 | 1.953 | 4.629 | 1.977 |
| tt | pmos_rvt | 25 | 4.066 | 4.384 | 1.946 | 4.498 | 1.998 |
| tt | pmos_rvt | 85 | 3.801 | 4.119 | 1.591 | 4.306 | 1.583 |
| tt | pmos_rvt | 125 | 3.764 | 4.793 | 1.669 | 6.235 | 1.992 |
| tt | pmos_slvt | -55 (extrap.) | 4.906 | 6.058 | 2.158 | nan | nan |
| tt | pmos_slvt | -40 | 4.86 | 5.246 | 1.861 | 7.945 | 2.241 |
| tt | pmos_slvt | 0 | 4.972 | 5.14 | 2.037 | 5.233 | 2.08 |
| tt | pmos_slvt | 25 | 4.693 | 5.185 | 2.138 | 5.382 | 2.254 |
| tt | pmos_slvt | 85 | 4.405 | 4.797 | 1.819 | 4.917 | 1.802 |
| tt | pmos_slvt | 125 | 4.248 | 5.602 | 1.614 | 7.087 | 1.829 |
| ss | nmos_lvt | -55 (extrap.) | 4.104 | 5.625 | 1.401 | nan | nan |
| ss | nmos_lvt | -40 | 4.413 | 5.087 | 1.348 | 6.54 | 1.632 |
| ss | nmos_lvt | 0 | 3.735 | 4.285 | 1.347 | 4.571 | 1.394 |
| ss | nmos_lvt | 25 | 3.407 | 3.997 | 1.275 | 4.098 | 1.291 |
| ss | nmos_lvt | 85 | 3.154 | 3.825 | 1.079 | 3.913 | 1.072 |
| ss | nmos_lvt | 100 | 3.359 | 3.843 | 1.082 | 3.962 | 1.088 |
| ss | nmos_lvt | 125 | 3.683 | 3.918 | 1.138 | 4.721 | 1.364 |
| ss | nmos_rvt | -55 (extrap.) | 3.86 | 5.471 | 1.472 | nan | nan |
| ss | nmos_rvt | -40 | 3.97 | 4.228 | 1.407 | 6.662 | 1.789 |
| ss | nmos_rvt | 0 | 4.117 | 4.199 | 1.371 | 4.443 | 1.431 |
| ss | nmos_rvt | 25 | 3.962 | 4.432 | 1.297 | 4.345 | 1.321 |
| ss | nmos_rvt | 85 | 3.264 | 3.83 | 1.076 | 3.873 | 1.086 |
| ss | nmos_rvt | 100 | 3.108 | 3.809 | 1.108 | 3.903 | 1.113 |
| ss | nmos_rvt | 125 | 3.11 | 3.705 | 1.129 | 4.634 | 1.356 |
| ss | nmos_slvt | -55 (extrap.) | 4.338 | 6.21 | 1.38 | nan | nan |
| ss | nmos_slvt | -40 | 4.214 | 4.468 | 1.286 | 7.259 | 1.69 |
| ss | nmos_slvt | 0 | 3.957 | 4.139 | 1.259 | 4.237 | 1.295 |
| ss | nmos_slvt | 25 | 3.758 | 3.942 | 1.265 | 4.065 | 1.265 |
| ss | nmos_slvt | 85 | 3.701 | 3.554 | 1.182 | 3.555 | 1.186 |
| ss | nmos_slvt | 100 | 3.856 | 3.907 | 1.156 | 3.949 | 1.165 |
| ss | nmos_slvt | 125 | 3.566 | 4.376 | 1.105 | 5.03 | 1.128 |
| ss | pmos_lvt | -55 (extrap.) | 4.517 | 6.341 | 2.272 | nan | nan |
| ss | pmos_lvt | -40 | 4.467 | 5.283 | 1.84 | 8.411 | 2.455 |
| ss | pmos_lvt | 0 | 4.313 | 4.739 | 2.001 | 4.894 | 2.034 |
| ss | pmos_lvt | 25 | 4.355 | 4.71 | 2.164 | 4.766 | 2.307 |
| ss | pmos_lvt | 85 | 4.166 | 4.609 | 1.78 | 5.206 | 1.83 |
| ss | pmos_lvt | 100 | 3.717 | 4.627 | 1.617 | 4.742 | 1.618 |
| ss | pmos_lvt | 125 | 3.88 | 4.92 | 1.638 | 6.118 | 1.809 |
| ss | pmos_rvt | -55 (extrap.) | 4.4 | 6.312 | 2.082 | nan | nan |
| ss | pmos_rvt | -40 | 4.52 | 4.755 | 1.642 | 8.256 | 2.437 |
| ss | pmos_rvt | 0 | 4.132 | 4.487 | 1.912 | 4.637 | 1.942 |
| ss | pmos_rvt | 25 | 4.253 | 4.222 | 2.011 | 4.457 | 2.104 |
| ss | pmos_rvt | 85 | 3.655 | 4.068 | 1.619 | 4.19 | 1.609 |
| ss | pmos_rvt | 100 | 3.644 | 4.076 | 1.538 | 4.169 | 1.558 |
| ss | pmos_rvt | 125 | 3.484 | 4.936 | 1.654 | 5.79 | 1.79 |
| ss | pmos_slvt | 85 | 4.567 | 4.63 | 1.672 | 4.768 | 1.599 |
| ss | pmos_slvt | 100 | 4.405 | 4.433 | 1.709 | 4.436 | 1.715 |
| ss | pmos_slvt | 125 | 4.25 | 4.39 | 1.625 | 4.743 | 1.509 |
| ff | nmos_lvt | -55 (extrap.) | 3.683 | 5.123 | 1.664 | nan | nan |
| ff | nmos_lvt | -40 | 3.763 | 3.755 | 1.272 | 5.307 | 1.73 |
| ff | nmos_lvt | 0 | 3.412 | 3.493 | 1.205 | 3.517 | 1.21 |
| ff | nmos_lvt | 25 | 3.279 | 3.276 | 1.217 | 3.27 | 1.211 |
| ff | nmos_lvt | 85 | 3.3 | 3.2 | 1.144 | 3.305 | 1.143 |
| ff | nmos_lvt | 125 | 3.315 | 3.677 | 1.115 | 4.111 | 1.121 |
| ff | nmos_rvt | -55 (extrap.) | 3.74 | 4.585 | 1.349 | nan | nan |
| ff | nmos_rvt | -40 | 3.46 | 3.573 | 1.312 | 6.396 | 2.432 |
| ff | nmos_rvt | 0 | 3.267 | 3.62 | 1.241 | 3.502 | 1.262 |
| ff | nmos_rvt | 25 | 3.324 | 3.398 | 1.224 | 3.328 | 1.223 |
| ff | nmos_rvt | 85 | 2.908 | 3.222 | 1.118 | 3.237 | 1.128 |
| ff | nmos_rvt | 125 | 2.649 | 3.342 | 1.093 | 3.474 | 1.158 |
| ff | nmos_slvt | -55 (extrap.) | 4.095 | 4.429 | 1.171 | nan | nan |
| ff | nmos_slvt | -40 | 4.384 | 4.567 | 1.125 | 5.813 | 1.305 |
| ff | nmos_slvt | 0 | 4.123 | 4.014 | 1.103 | 4.015 | 1.135 |
| ff | nmos_slvt | 25 | 4.297 | 4.034 | 1.084 | 3.999 | 1.091 |
| ff | nmos_slvt | 85 | 3.638 | 3.442 | 0.9198 | 3.393 | 0.9332 |
| ff | nmos_slvt | 125 | 3.675 | 3.669 | 0.9372 | 3.857 | 1.015 |
| ff | pmos_lvt | -55 (extrap.) | 4.976 | 5.855 | 1.938 | nan | nan |
| ff | pmos_lvt | -40 | 4.845 | 5.164 | 1.815 | 6.401 | 2.321 |
| ff | pmos_lvt | 0 | 4.446 | 4.637 | 1.965 | 4.77 | 2.001 |
| ff | pmos_lvt | 25 | 4.258 | 4.614 | 1.989 | 4.758 | 2.018 |
| ff | pmos_lvt | 85 | 4.018 | 4.411 | 1.685 | 5.595 | 1.746 |
| ff | pmos_lvt | 125 | 4.07 | 4.869 | 1.648 | 5.882 | 1.911 |
| ff | pmos_rvt | -55 (extrap.) | 4.715 | 8.304 | 2.793 | nan | nan |
| ff | pmos_rvt | 0 | 4.363 | 5.122 | 1.661 | 5.238 | 1.967 |
| ff | pmos_rvt | 25 | 4.866 | 4.358 | 1.834 | 4.688 | 1.939 |
| ff | pmos_rvt | 85 | 4.065 | 4.211 | 1.855 | 4.45 | 1.915 |
| ff | pmos_rvt | 125 | 4.037 | 4.356 | 1.584 | 6.34 | 1.583 |
| ff | pmos_slvt | -40 | 4.844 | 5.301 | 1.791 | 6.464 | 2.226 |
| ff | pmos_slvt | 0 | 4.523 | 4.677 | 1.975 | 4.747 | 2.002 |
| ff | pmos_slvt | 25 | 4.93 | 4.584 | 2.05 | 5.382 | 2.131 |
| ff | pmos_slvt | 85 | 4.424 | 4.4 | 1.798 | 4.482 | 1.781 |
| ff | pmos_slvt | 125 | 4.302 | 5.399 | 1.625 | 6.081 | 1.766 |

![laws](devices/laws_ff.png)
![laws](devices/laws_ss.png)
![laws](devices/laws_tt.png)

VT0, IS and the mobility terms trade against each other, so a parameter's law residual can be large while
the ID error of the law stays small; the ID columns are the figure of merit. The drop-in cards use the
per-temperature fits.

## 4. The model in Verilog-A and the drop-in cards
`models/acmx.va` (module `acmx`), compiled at run time by openvaf into `out/devices/models/acmx.osdi`. One card per
process and temperature, `out/devices/models/acm_<process>_<temp>c.pm`, defines the written devices among
`.model nmos_rvt` .. `.model pmos_slvt` with the kit's names (a device left out is not on the card, and a stage that
needs it reports that combination as left out); its header gives the ngspice line that loads the module (`osdi <path>` in .spiceinit, or
`pre_osdi <path>` in a .control block). ngspice DC of the compiled model against the Python equations at random bias
points (both VDS signs, nfin 1..4, every device of the card):
| process | temp_c | card | n_points | max_err_pct | median_err_pct | worst |
|---|---|---|---|---|---|---|
| tt | -55 | acm_tt_m55c.pm | 120 | 0.0001709 | 1.47e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 1.21337e-13 A, Python 1.21338e-13 A |
| tt | -40 | acm_tt_m40c.pm | 120 | 0.000157 | 1.433e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 4.42119e-13 A, Python 4.42119e-13 A |
| tt | 0 | acm_tt_0c.pm | 120 | 0.0001334 | 1.512e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 7.12805e-12 A, Python 7.12806e-12 A |
| tt | 25 | acm_tt_25c.pm | 120 | 0.0001171 | 1.436e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 2.84371e-11 A, Python 2.84372e-11 A |
| tt | 85 | acm_tt_85c.pm | 120 | 9.939e-05 | 1.497e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 3.72486e-10 A, Python 3.72486e-10 A |
| tt | 125 | acm_tt_125c.pm | 120 | 8.762e-05 | 1.452e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 1.37826e-09 A, Python 1.37826e-09 A |
| ss | -55 | acm_ss_m55c.pm | 100 | 0.0001877 | 1.493e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 6.3606e-14 A, Python 6.36062e-14 A |
| ss | -40 | acm_ss_m40c.pm | 100 | 0.0001714 | 1.446e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 2.31326e-13 A, Python 2.31327e-13 A |
| ss | 0 | acm_ss_0c.pm | 100 | 0.0001425 | 1.438e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 3.92444e-12 A, Python 3.92445e-12 A |
| ss | 25 | acm_ss_25c.pm | 100 | 0.0001269 | 1.436e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 1.6105e-11 A, Python 1.6105e-11 A |
| ss | 85 | acm_ss_85c.pm | 120 | 0.0001029 | 1.501e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 2.23767e-10 A, Python 2.23768e-10 A |
| ss | 100 | acm_ss_100c.pm | 120 | 9.758e-05 | 1.491e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 3.80689e-10 A, Python 3.8069e-10 A |
| ss | 125 | acm_ss_125c.pm | 120 | 8.825e-05 | 1.483e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 8.51763e-10 A, Python 8.51764e-10 A |
| ff | -55 | acm_ff_m55c.pm | 100 | 0.0001682 | 1.393e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 2.13809e-13 A, Python 2.13809e-13 A |
| ff | -40 | acm_ff_m40c.pm | 100 | 0.0001632 | 1.429e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 7.59534e-13 A, Python 7.59535e-13 A |
| ff | 0 | acm_ff_0c.pm | 120 | 0.000129 | 1.46e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 1.17331e-11 A, Python 1.17331e-11 A |
| ff | 25 | acm_ff_25c.pm | 120 | 0.0001212 | 1.447e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 4.63751e-11 A, Python 4.63752e-11 A |
| ff | 85 | acm_ff_85c.pm | 120 | 9.645e-05 | 1.481e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 5.68267e-10 A, Python 5.68268e-10 A |
| ff | 125 | acm_ff_125c.pm | 120 | 8.895e-05 | 1.447e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 2.02867e-09 A, Python 2.02867e-09 A |

## 5. 4PM temperature laws (per-temperature parameters, fitted on -40..125 C)
Fitted on the written rows. No law where fewer than 3 qualified temperatures are written: ff nmos_slvt (0 written of 5), ff pmos_slvt (2 written of 5), ss nmos_slvt (0 written of 6), tt nmos_slvt (0 written of 5), tt pmos_slvt (2 written of 5).

| process | device | param | law | a | b | max_abs_resid | resid_kind | extrapolated_dev |
|---|---|---|---|---|---|---|---|---|
| tt | nmos_lvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.2684 | -0.0002141 | 0.001375 | abs | -0.00251 |
| tt | nmos_lvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 3.787e-07 | 0.9697 | 1.312 | % | -2.49 |
| tt | nmos_lvt | n | n(T) = a + b (T - 25 C) | 1.021 | -5.265e-05 | 0.002227 | abs | -0.0034 |
| tt | nmos_lvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02127 | -6.048e-06 | 0.0008288 | abs | -0.00128 |
| tt | nmos_rvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.3358 | -0.0001667 | 0.001394 | abs | -0.00141 |
| tt | nmos_rvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 3.658e-07 | 1.295 | 3.178 | % | -1.03 |
| tt | nmos_rvt | n | n(T) = a + b (T - 25 C) | 1.023 | 8.803e-06 | 0.0007306 | abs | -0.000569 |
| tt | nmos_rvt | sigma | sigma(T) = a + b (T - 25 C) | 0.0218 | 2.864e-05 | 0.0002683 | abs | 0.000607 |
| tt | pmos_lvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.247 | -0.0005185 | 0.001182 | abs |  |
| tt | pmos_lvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 1.797e-07 | 0.672 | 1.248 | % |  |
| tt | pmos_lvt | n | n(T) = a + b (T - 25 C) | 1.025 | 7.05e-06 | 0.002604 | abs |  |
| tt | pmos_lvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02439 | -8.073e-07 | 0.0002222 | abs |  |
| tt | pmos_rvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.305 | -0.0004882 | 0.001375 | abs |  |
| tt | pmos_rvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 1.684e-07 | 0.8813 | 2.175 | % |  |
| tt | pmos_rvt | n | n(T) = a + b (T - 25 C) | 1.024 | 7.475e-05 | 0.002074 | abs |  |
| tt | pmos_rvt | sigma | sigma(T) = a + b (T - 25 C) | 0.0233 | -7.963e-06 | 0.0002028 | abs |  |
| ss | nmos_lvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.2773 | -0.0001874 | 0.001441 | abs | -0.00196 |
| ss | nmos_lvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 3.136e-07 | 1.07 | 1.226 | % | 0.187 |
| ss | nmos_lvt | n | n(T) = a + b (T - 25 C) | 1.022 | -4.251e-06 | 0.001377 | abs | -0.000505 |
| ss | nmos_lvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02067 | 5.014e-06 | 0.00171 | abs | -0.00101 |
| ss | nmos_rvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.3438 | -0.0001593 | 0.001465 | abs | -0.002 |
| ss | nmos_rvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 2.944e-07 | 1.286 | 2.524 | % | -1.39 |
| ss | nmos_rvt | n | n(T) = a + b (T - 25 C) | 1.022 | 8.95e-06 | 0.0006888 | abs | -0.000719 |
| ss | nmos_rvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02067 | 2.738e-05 | 0.0003582 | abs | 0.000505 |
| ss | pmos_lvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.2465 | -0.0005227 | 0.001198 | abs |  |
| ss | pmos_lvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 1.409e-07 | 0.636 | 1.303 | % |  |
| ss | pmos_lvt | n | n(T) = a + b (T - 25 C) | 1.025 | 3.107e-06 | 0.002714 | abs |  |
| ss | pmos_lvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02139 | 4.469e-06 | 0.0004171 | abs |  |
| ss | pmos_rvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.3044 | -0.0004903 | 0.001442 | abs |  |
| ss | pmos_rvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 1.312e-07 | 0.8641 | 2.364 | % |  |
| ss | pmos_rvt | n | n(T) = a + b (T - 25 C) | 1.025 | 7.517e-05 | 0.002242 | abs |  |
| ss | pmos_rvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02026 | -2.788e-06 | 0.0001782 | abs |  |
| ss | pmos_slvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.1857 | -0.000563 | 0.0008571 | abs |  |
| ss | pmos_slvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 1.407e-07 | 0.5088 | 0.7546 | % |  |
| ss | pmos_slvt | n | n(T) = a + b (T - 25 C) | 1.027 | -0.0001402 | 0.002442 | abs |  |
| ss | pmos_slvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02474 | -3.154e-05 | 0.0007068 | abs |  |
| ff | nmos_lvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.2619 | -0.0002192 | 0.001054 | abs | -0.00206 |
| ff | nmos_lvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 4.553e-07 | 0.9376 | 1.121 | % | -2.18 |
| ff | nmos_lvt | n | n(T) = a + b (T - 25 C) | 1.019 | -6.311e-05 | 0.00187 | abs | -0.00333 |
| ff | nmos_lvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02253 | -7.853e-06 | 0.0007833 | abs | -0.00138 |
| ff | nmos_rvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.3298 | -0.0001689 | 0.00132 | abs | -0.00108 |
| ff | nmos_rvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 4.508e-07 | 1.261 | 3.338 | % | -1.38 |
| ff | nmos_rvt | n | n(T) = a + b (T - 25 C) | 1.022 | 8.014e-06 | 0.0008195 | abs | -0.000522 |
| ff | nmos_rvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02274 | 3.16e-05 | 8.245e-05 | abs | 0.000766 |
| ff | pmos_lvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.2483 | -0.000507 | 0.001026 | abs |  |
| ff | pmos_lvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 2.284e-07 | 0.7387 | 1.04 | % |  |
| ff | pmos_lvt | n | n(T) = a + b (T - 25 C) | 1.024 | 2.546e-05 | 0.001985 | abs |  |
| ff | pmos_lvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02757 | -7.235e-06 | 9.751e-05 | abs |  |
| ff | pmos_rvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.3064 | -0.0004826 | 0.001066 | abs |  |
| ff | pmos_rvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 2.167e-07 | 0.894 | 1.438 | % |  |
| ff | pmos_rvt | n | n(T) = a + b (T - 25 C) | 1.023 | 8.084e-05 | 0.001599 | abs |  |
| ff | pmos_rvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02649 | -1.164e-05 | 0.0001147 | abs |  |

## Fin scaling (ID of nfin = 3 against 3 x ID of nfin = 1, ID > 1 pA)
| process | device | temp_c | max_abs_dev_pct | median_dev_pct | max_abs_dev_0p30_pct |
|---|---|---|---|---|---|
| tt | nmos_rvt | 25 | 2.482 | -1.953e-05 | 2.046 |
| tt | pmos_rvt | 25 | 2.815 | -1.56e-05 | 2.112 |
| tt | nmos_lvt | 25 | 1.622 | -2.25e-05 | 1.622 |
| tt | pmos_lvt | 25 | 1.648 | -1.935e-05 | 1.648 |
| tt | nmos_slvt | 25 | 0.01262 | -2.307e-05 | 0.01161 |
| tt | pmos_slvt | 25 | 0.01207 | -2.185e-05 | 0.006751 |
| ss | nmos_rvt | 25 | 2.87 | -1.565e-05 | 2.316 |
| ss | pmos_rvt | 25 | 2.745 | -1.252e-05 | 2.03 |
| ss | nmos_lvt | 25 | 1.709 | -1.805e-05 | 1.709 |
| ss | pmos_lvt | 25 | 1.645 | -1.531e-05 | 1.645 |
| ss | nmos_slvt | 25 | 0.03127 | -1.849e-05 | 0.0196 |
| ss | pmos_slvt | 25 | 0.01312 | -1.731e-05 | 0.008827 |
| ff | nmos_rvt | 25 | 2.203 | -2.404e-05 | 2.203 |
| ff | pmos_rvt | 25 | 2.401 | -1.936e-05 | 2.367 |
| ff | nmos_lvt | 25 | 1.624 | -2.825e-05 | 1.624 |
| ff | pmos_lvt | 25 | 1.647 | -2.45e-05 | 1.647 |
| ff | nmos_slvt | 25 | 0.009717 | -2.92e-05 | 0.006105 |
| ff | pmos_slvt | 25 | 0.009015 | -2.801e-05 | 0.005596 |

## gm/ID plots (process tt; trends of every process: reports/trends.md)
![gm/ID R](devices/gmid_R.png) ![gm/ID L](devices/gmid_L.png) ![gm/ID SL](devices/gmid_SL.png)

![params vs T](devices/params_vs_temp.png)

## Golden values (`tests/cases/golden/devices_vt0.csv`)
VT0 per device and temperature; tolerance = 3 x the spread over gm/ID sweep steps 0.5/1/2 mV (gm/ID VT0) and over
held-out seeds 1/2/3 (lmfit VT0), floored at the 1 mV gm/ID step.
