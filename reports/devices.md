# Device characterisation: the 4PM on a stated domain and the extended ACM model (ACMX) over 0..0.70 V

Regenerate: `make devices` (or `.venv/bin/python -m zapex devices --corners corners/default.corners -j 2`);
golden values: `.venv/bin/python -m zapex.devices.stage golden -j 2`. Bulk data under `out/devices/`: `lut/`,
`params.csv` (4PM), `params_acmx.csv` (ACMX), `ladder.csv`, `laws_acmx.csv`, `laws_acmx_temps.csv`, `va_check.csv`,
`fit_report.csv`, `models/acmx.osdi` and the drop-in cards `models/acm_<process>_<temp>c.pm`. Processes: tt.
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
- The domain is never shrunk to pass: where the 4PM misses 5 % there, the row says so and the cause is measured.

### 4PM parameters (lmfit; `*_gmid` from the gm/ID method)
| process | device | T | vt0_v | i_s_a | n | sigma | vt0_gmid_v | i_s_gmid_a | n_gmid | sigma_gmd_gm | fit_converged | key |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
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
| tt | nmos_slvt | -55 (extrap.) | 0.2177 | 2.383e-07 | 1.015 | 0.02077 | 0.2195 | 2.655e-07 | 1.026 | 0.01847 | True | 07885a672458 |
| tt | nmos_slvt | -40 | 0.2151 | 2.563e-07 | 1.014 | 0.021 | 0.2172 | 2.867e-07 | 1.026 | 0.019 | True | 45821ac68da5 |
| tt | nmos_slvt | 0 | 0.207 | 3.028e-07 | 1.011 | 0.02103 | 0.2101 | 3.435e-07 | 1.026 | 0.02064 | True | ab995edc4cfd |
| tt | nmos_slvt | 25 | 0.2015 | 3.316e-07 | 1.009 | 0.02041 | 0.2053 | 3.792e-07 | 1.026 | 0.0217 | True | 20c1434b4453 |
| tt | nmos_slvt | 85 | 0.1869 | 3.993e-07 | 1.005 | 0.01713 | 0.1928 | 4.657e-07 | 1.026 | 0.0248 | True | eaef4f3bdbb9 |
| tt | nmos_slvt | 125 | 0.1763 | 4.417e-07 | 1.001 | 0.01398 | 0.184 | 5.233e-07 | 1.026 | 0.02717 | True | c8878afca9f4 |
| tt | pmos_lvt | -55 (extrap.) | 0.2822 | 1.31e-07 | 1.015 | 0.02537 | 0.2828 | 1.396e-07 | 1.017 | 0.03167 | True | f829c474200b |
| tt | pmos_lvt | -40 | 0.2758 | 1.397e-07 | 1.016 | 0.02512 | 0.2761 | 1.468e-07 | 1.017 | 0.03191 | True | d5b1f8188f02 |
| tt | pmos_lvt | 0 | 0.2591 | 1.676e-07 | 1.023 | 0.02446 | 0.2573 | 1.65e-07 | 1.017 | 0.03265 | True | 666132ac64ba |
| tt | pmos_lvt | 25 | 0.2476 | 1.813e-07 | 1.025 | 0.02425 | 0.2451 | 1.759e-07 | 1.017 | 0.03315 | True | 1d319a906443 |
| tt | pmos_lvt | 85 | 0.2171 | 2.057e-07 | 1.028 | 0.02457 | 0.2143 | 2.007e-07 | 1.019 | 0.03465 | True | e475615b68de |
| tt | pmos_lvt | 125 | 0.1942 | 2.158e-07 | 1.023 | 0.02419 | 0.1927 | 2.157e-07 | 1.019 | 0.03629 | True | 9f6f749aef01 |
| tt | pmos_rvt | -55 (extrap.) | 0.3353 | 9.835e-08 | 1.011 | 0.02455 | 0.3406 | 1.31e-07 | 1.015 | 0.03082 | True | 52929ecc4a71 |
| tt | pmos_rvt | -40 | 0.3307 | 1.154e-07 | 1.013 | 0.0243 | 0.3339 | 1.377e-07 | 1.015 | 0.03111 | True | eb59f02c9f8b |
| tt | pmos_rvt | 0 | 0.3164 | 1.537e-07 | 1.021 | 0.02364 | 0.3151 | 1.545e-07 | 1.015 | 0.03183 | True | 325eecee902b |
| tt | pmos_rvt | 25 | 0.3055 | 1.702e-07 | 1.024 | 0.0232 | 0.3029 | 1.647e-07 | 1.015 | 0.03225 | True | d9cdfde3f9cf |
| tt | pmos_rvt | 85 | 0.2771 | 2.022e-07 | 1.031 | 0.02262 | 0.2721 | 1.873e-07 | 1.015 | 0.03381 | True | ea5cb389820f |
| tt | pmos_rvt | 125 | 0.2551 | 2.134e-07 | 1.03 | 0.02266 | 0.2506 | 2.016e-07 | 1.016 | 0.03545 | True | 06a18f732002 |
| tt | pmos_slvt | -55 (extrap.) | 0.2229 | 1.397e-07 | 1.019 | 0.02592 | 0.2228 | 1.445e-07 | 1.02 | 0.03207 | True | c61ef4d8bc3e |
| tt | pmos_slvt | -40 | 0.2164 | 1.479e-07 | 1.02 | 0.02578 | 0.2161 | 1.52e-07 | 1.02 | 0.0323 | True | fa56af3707b4 |
| tt | pmos_slvt | 0 | 0.1982 | 1.683e-07 | 1.024 | 0.02656 | 0.1973 | 1.71e-07 | 1.02 | 0.03305 | True | 848ac3b93ccb |
| tt | pmos_slvt | 25 | 0.186 | 1.792e-07 | 1.025 | 0.02697 | 0.185 | 1.823e-07 | 1.021 | 0.03358 | True | 4529bd823b8f |
| tt | pmos_slvt | 85 | 0.154 | 2.002e-07 | 1.022 | 0.02611 | 0.1542 | 2.08e-07 | 1.022 | 0.03496 | True | 7ab821e5ec86 |
| tt | pmos_slvt | 125 | 0.13 | 2.087e-07 | 1.012 | 0.02375 | 0.1327 | 2.242e-07 | 1.023 | 0.03657 | True | 7ce702e2a2bb |

### 4PM fit quality on the stated domain (errors in %)
| process | device | T | vgs_min_v | vgs_max_v | vds_max_v | heldout_max_err_pct | heldout_median_err_pct | domain_max_err_pct | domain_meets_bound | err_0p70_max_pct |
|---|---|---|---|---|---|---|---|---|---|---|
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
| tt | nmos_slvt | -55 (extrap.) | 0 | 0.3 | 0.3 | 7.455 | 2.492 | 7.477 | False | 191.6 |
| tt | nmos_slvt | -40 | 0 | 0.3 | 0.3 | 7.069 | 2.553 | 7.184 | False | 181.5 |
| tt | nmos_slvt | 0 | 0 | 0.3 | 0.3 | 6.633 | 2.381 | 6.807 | False | 159.4 |
| tt | nmos_slvt | 25 | 0 | 0.3 | 0.3 | 6.766 | 2.197 | 6.78 | False | 148.5 |
| tt | nmos_slvt | 85 | 0 | 0.3 | 0.3 | 6.89 | 1.987 | 6.89 | False | 127.5 |
| tt | nmos_slvt | 125 | 0 | 0.3 | 0.3 | 6.856 | 2.094 | 7.01 | False | 116.2 |
| tt | pmos_lvt | -55 (extrap.) | 0.05 | 0.3 | 0.3 | 6.502 | 2.186 | 6.502 | False | 67.26 |
| tt | pmos_lvt | -40 | 0.05 | 0.3 | 0.3 | 6.023 | 2.094 | 6.033 | False | 63.37 |
| tt | pmos_lvt | 0 | 0.05 | 0.3 | 0.3 | 4.731 | 1.95 | 4.739 | True | 59.96 |
| tt | pmos_lvt | 25 | 0.05 | 0.3 | 0.3 | 4.326 | 1.891 | 4.326 | True | 55.94 |
| tt | pmos_lvt | 85 | 0.05 | 0.3 | 0.3 | 3.96 | 1.688 | 4.003 | True | 45.2 |
| tt | pmos_lvt | 125 | 0.05 | 0.3 | 0.3 | 3.721 | 1.602 | 3.896 | True | 38.08 |
| tt | pmos_rvt | -55 (extrap.) | 0.12 | 0.3 | 0.3 | 6.974 | 2.17 | 6.974 | False | inf |
| tt | pmos_rvt | -40 | 0.12 | 0.3 | 0.3 | 6.356 | 2.178 | 6.356 | False | inf |
| tt | pmos_rvt | 0 | 0.12 | 0.3 | 0.3 | 4.556 | 1.957 | 4.569 | True | 41.39 |
| tt | pmos_rvt | 25 | 0.12 | 0.3 | 0.3 | 4.118 | 1.846 | 4.124 | True | 41.34 |
| tt | pmos_rvt | 85 | 0.12 | 0.3 | 0.3 | 3.366 | 1.755 | 3.38 | True | 38.02 |
| tt | pmos_rvt | 125 | 0.12 | 0.3 | 0.3 | 3.28 | 1.548 | 3.28 | True | 32.34 |
| tt | pmos_slvt | -55 (extrap.) | 0 | 0.3 | 0.3 | 6.309 | 2.192 | 6.315 | False | 93.17 |
| tt | pmos_slvt | -40 | 0 | 0.3 | 0.3 | 5.839 | 2.184 | 5.844 | False | 87.01 |
| tt | pmos_slvt | 0 | 0 | 0.3 | 0.3 | 5.379 | 2.025 | 5.446 | False | 73.51 |
| tt | pmos_slvt | 25 | 0 | 0.3 | 0.3 | 5.064 | 1.917 | 5.308 | False | 66.39 |
| tt | pmos_slvt | 85 | 0 | 0.3 | 0.3 | 4.882 | 1.696 | 4.882 | True | 52.19 |
| tt | pmos_slvt | 125 | 0 | 0.3 | 0.3 | 4.433 | 1.634 | 4.527 | True | 43.8 |

`err_0p70_max_pct`: the 4PM over the whole 0..0.70 V grid (outside its domain), for comparison with ACMX.

**Rows that miss the 5 % bound on the stated domain: 14 of 36.** Measured cause (worst grid point,
its inversion level and region):
- **nmos_slvt -55 C** (extrapolated): 4PM above simulation by 7.48 % at VGS = 0.300 V, VDS = 0.100 V, ID = 5.04e-06 A; moderate inversion (i_f = 24.3): constant n and linear DIBL do not follow the gm/ID shape above threshold
- **nmos_slvt -40 C**: 4PM above simulation by 7.18 % at VGS = 0.300 V, VDS = 0.105 V, ID = 5.17e-06 A; moderate inversion (i_f = 23.1): constant n and linear DIBL do not follow the gm/ID shape above threshold
- **nmos_slvt 0 C**: 4PM above simulation by 6.81 % at VGS = 0.300 V, VDS = 0.125 V, ID = 5.67e-06 A; moderate inversion (i_f = 21.2): constant n and linear DIBL do not follow the gm/ID shape above threshold
- **nmos_slvt 25 C**: 4PM above simulation by 6.78 % at VGS = 0.300 V, VDS = 0.135 V, ID = 5.98e-06 A; moderate inversion (i_f = 20.3): constant n and linear DIBL do not follow the gm/ID shape above threshold
- **nmos_slvt 85 C**: 4PM above simulation by 6.89 % at VGS = 0.300 V, VDS = 0.160 V, ID = 6.77e-06 A; moderate inversion (i_f = 19.1): constant n and linear DIBL do not follow the gm/ID shape above threshold
- **nmos_slvt 125 C**: 4PM above simulation by 7.01 % at VGS = 0.300 V, VDS = 0.180 V, ID = 7.34e-06 A; moderate inversion (i_f = 18.7): constant n and linear DIBL do not follow the gm/ID shape above threshold
- **pmos_lvt -55 C** (extrapolated): 4PM below simulation by 6.50 % at VGS = 0.120 V, VDS = 0.005 V, ID = 3.63e-11 A; deep linear region (VDS < 3 phi_t): the 4PM's VDS dependence with linear DIBL sigma
- **pmos_lvt -40 C**: 4PM below simulation by 6.03 % at VGS = 0.110 V, VDS = 0.005 V, ID = 5.32e-11 A; deep linear region (VDS < 3 phi_t): the 4PM's VDS dependence with linear DIBL sigma
- **pmos_rvt -55 C** (extrapolated): 4PM below simulation by 6.97 % at VGS = 0.300 V, VDS = 0.005 V, ID = 1.59e-08 A; deep linear region (VDS < 3 phi_t): the 4PM's VDS dependence with linear DIBL sigma
- **pmos_rvt -40 C**: 4PM below simulation by 6.36 % at VGS = 0.300 V, VDS = 0.005 V, ID = 2.27e-08 A; deep linear region (VDS < 3 phi_t): the 4PM's VDS dependence with linear DIBL sigma
- **pmos_slvt -55 C** (extrapolated): 4PM below simulation by 6.32 % at VGS = 0.065 V, VDS = 0.005 V, ID = 4.99e-11 A; deep linear region (VDS < 3 phi_t): the 4PM's VDS dependence with linear DIBL sigma
- **pmos_slvt -40 C**: 4PM below simulation by 5.84 % at VGS = 0.065 V, VDS = 0.005 V, ID = 1.17e-10 A; deep linear region (VDS < 3 phi_t): the 4PM's VDS dependence with linear DIBL sigma
- **pmos_slvt 0 C**: 4PM above simulation by 5.45 % at VGS = 0.300 V, VDS = 0.105 V, ID = 3.33e-06 A; moderate inversion (i_f = 23.6): constant n and linear DIBL do not follow the gm/ID shape above threshold
- **pmos_slvt 25 C**: 4PM above simulation by 5.31 % at VGS = 0.300 V, VDS = 0.115 V, ID = 3.66e-06 A; moderate inversion (i_f = 24.5): constant n and linear DIBL do not follow the gm/ID shape above threshold

## 2. The extended ACM model (ACMX) over the whole 0..0.70 V square
Equations: `src/zapex/devices/acmx.py` (docstring), the same in `models/acmx.va`. Fitted per device and temperature
on every LUT point with VDS > 0 and ID >= 1e-09 A per fin; 25 % of those points (seed 1)
never enter the fit; the bound (5 %) is on the worst held-out error (and on every point, `all_max`).

### Term ladder: each term added because the residual of the level before asked for it
Every level is refitted from the previous one, at 25 C (the other temperatures are continued from their
neighbour's full fit); worst held-out error per level over the devices:
| level | why | worst_25C_pct | median_25C_pct |
|---|---|---|---|
| zeta | the ACM's fifth parameter: velocity saturation with the drain charge limited at saturation | 47.04 | 10.87 |
| +theta | 4PM/zeta too strong at high VGS in the linear region: charge-based mobility degradation | 11.32 | 3.045 |
| +clm | model too flat against VDS in saturation: channel-length modulation beyond VDsat | 7.052 | 2.162 |
| +nd | weak-inversion slope changes with VDS: drain-coupled slope factor n + nd VDS | 5.565 | 1.952 |
| +sigma2 | DIBL not linear in VDS: sigma VDS + sigma2 VDS^2 | 5.328 | 1.529 |
| +uc | hump of the error in moderate inversion: Coulomb scattering term peaking at q = qc | 4.694 | 1.423 |

Per device at 25 C (worst held-out %):
| device | zeta | +theta | +clm | +nd | +sigma2 | +uc |
|---|---|---|---|---|---|---|
| nmos_rvt | 33.11 | 6.042 | 4.653 | 4.626 | 3.628 | 3.771 |
| pmos_rvt | 19.12 | 9.875 | 6.343 | 5.339 | 5.058 | 4.067 |
| nmos_lvt | 38.86 | 6.28 | 4.803 | 4.913 | 3.63 | 3.634 |
| pmos_lvt | 23.09 | 10.68 | 6.384 | 5.489 | 5.307 | 4.645 |
| nmos_slvt | 47.04 | 6.482 | 4.824 | 4.805 | 4.103 | 3.833 |
| pmos_slvt | 26.9 | 11.32 | 7.052 | 5.565 | 5.328 | 4.694 |

![ladder](devices/ladder_tt_25c.png)

The residual maps above are the "before and after" of every term: zeta alone leaves the strong-inversion corner
(high VGS, low VDS) far too high; theta removes it; the saturated region's slope against VDS then shows (clm);
then the weak-inversion VDS dependence of the slope (nd), DIBL curvature (sigma2), a hump in moderate inversion
(uc, qc), each visible as a band in the map of the level before it.

### Both models side by side (same LUTs)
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
| tt | nmos_slvt | -55 (extrap.) | 7.477 | 191.6 | 4.265 | 1.247 |
| tt | nmos_slvt | -40 | 7.184 | 181.5 | 3.895 | 1.206 |
| tt | nmos_slvt | 0 | 6.807 | 159.4 | 3.917 | 1.236 |
| tt | nmos_slvt | 25 | 6.78 | 148.5 | 3.833 | 1.188 |
| tt | nmos_slvt | 85 | 6.89 | 127.5 | 3.648 | 1.095 |
| tt | nmos_slvt | 125 | 7.01 | 116.2 | 3.483 | 1.012 |
| tt | pmos_lvt | -55 (extrap.) | 6.502 | 67.26 | 4.573 | 1.82 |
| tt | pmos_lvt | -40 | 6.033 | 63.37 | 4.465 | 1.844 |
| tt | pmos_lvt | 0 | 4.739 | 59.96 | 4.494 | 1.753 |
| tt | pmos_lvt | 25 | 4.326 | 55.94 | 4.645 | 1.682 |
| tt | pmos_lvt | 85 | 4.003 | 45.2 | 3.873 | 1.668 |
| tt | pmos_lvt | 125 | 3.896 | 38.08 | 3.791 | 1.627 |
| tt | pmos_rvt | -55 (extrap.) | 6.974 | inf | 4.501 | 1.779 |
| tt | pmos_rvt | -40 | 6.356 | inf | 4.348 | 1.812 |
| tt | pmos_rvt | 0 | 4.569 | 41.39 | 4.169 | 1.716 |
| tt | pmos_rvt | 25 | 4.124 | 41.34 | 4.067 | 1.625 |
| tt | pmos_rvt | 85 | 3.38 | 38.02 | 3.801 | 1.624 |
| tt | pmos_rvt | 125 | 3.28 | 32.34 | 3.764 | 1.611 |
| tt | pmos_slvt | -55 (extrap.) | 6.315 | 93.17 | 4.906 | 1.88 |
| tt | pmos_slvt | -40 | 5.844 | 87.01 | 4.86 | 1.863 |
| tt | pmos_slvt | 0 | 5.446 | 73.51 | 4.972 | 1.785 |
| tt | pmos_slvt | 25 | 5.308 | 66.39 | 4.694 | 1.785 |
| tt | pmos_slvt | 85 | 4.882 | 52.19 | 4.405 | 1.654 |
| tt | pmos_slvt | 125 | 4.527 | 43.8 | 4.248 | 1.646 |

![both models](devices/models_tt_25c.png)

### ACMX fit quality (errors in %, held-out = 25 % of the points with ID >= 1 nA)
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
| tt | pmos_lvt | 25 | 4.645 | 1.682 | 4.852 | 0.09 | 0.015 | weak inversion (q_S = 0.00533), linear | True | True |
| tt | pmos_lvt | 85 | 3.873 | 1.668 | 4.085 | 0.35 | 0.115 | moderate inversion (q_S = 3.83), linear | True | True |
| tt | pmos_lvt | 125 | 3.791 | 1.627 | 4.03 | 0.14 | 0.005 | weak inversion (q_S = 0.339), linear | True | True |
| tt | pmos_rvt | -55 (extrap.) | 4.501 | 1.779 | 4.707 | 0.455 | 0.095 | moderate inversion (q_S = 5.21), linear | True | True |
| tt | pmos_rvt | -40 | 4.348 | 1.812 | 4.667 | 0.46 | 0.11 | moderate inversion (q_S = 5.38), linear | True | True |
| tt | pmos_rvt | 0 | 4.169 | 1.716 | 4.657 | 0.435 | 0.105 | moderate inversion (q_S = 4.43), linear | True | True |
| tt | pmos_rvt | 25 | 4.067 | 1.625 | 4.559 | 0.425 | 0.11 | moderate inversion (q_S = 4.17), linear | True | True |
| tt | pmos_rvt | 85 | 3.801 | 1.624 | 3.918 | 0.215 | 0.005 | weak inversion (q_S = 0.265), linear | True | True |
| tt | pmos_rvt | 125 | 3.764 | 1.611 | 3.786 | 0.2 | 0.005 | weak inversion (q_S = 0.349), linear | True | True |
| tt | pmos_slvt | -55 (extrap.) | 4.906 | 1.88 | 5.277 | 0.11 | 0.015 | weak inversion (q_S = 0.00515), linear | True | True |
| tt | pmos_slvt | -40 | 4.86 | 1.863 | 5.202 | 0.7 | 0.695 | strong inversion (q_S = 21), saturated | True | True |
| tt | pmos_slvt | 0 | 4.972 | 1.785 | 5.17 | 0.7 | 0.7 | strong inversion (q_S = 18.6), saturated | True | True |
| tt | pmos_slvt | 25 | 4.694 | 1.785 | 4.913 | 0.695 | 0.7 | strong inversion (q_S = 17.3), saturated | True | True |
| tt | pmos_slvt | 85 | 4.405 | 1.654 | 4.619 | 0.005 | 0.7 | weak inversion (q_S = 0.0232), saturated | True | True |
| tt | pmos_slvt | 125 | 4.248 | 1.646 | 4.611 | 0.005 | 0.7 | weak inversion (q_S = 0.0627), saturated | True | True |

**Held-out bound (worst held-out error <= 5 %): met by 36 of 36 device/temperature rows.**

Every grid point (training and held-out) within 5 %: 32 of 36. Over 5 % somewhere on the grid: pmos_lvt -40 C 5.05 %; pmos_slvt -55 C 5.28 %; pmos_slvt -40 C 5.20 %; pmos_slvt 0 C 5.17 % -- the worst point of each row is in the table (region from the model's own charges); the margin to the held-out figure is what a random 25 % draw misses.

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
| tt | pmos_lvt | 25 | 0.2505 | 2.33e-07 | 1.001 | 0.01552 | 0.01132 | 0.06611 | 0.8358 | 0.05306 | -0.01103 | 0.5942 | 0.656 | 4.418e-17 | 1.138e-17 | 1.111e-17 | 8.806e-20 |
| tt | pmos_lvt | 85 | 0.2216 | 2.638e-07 | 1.009 | 0.01788 | 0.01196 | 0.06255 | 0.8177 | 0.03813 | -0.01564 | 0.4925 | 0.6324 | 4.361e-17 | 1.143e-17 | 1.107e-17 | 1.019e-19 |
| tt | pmos_lvt | 125 | 0.2006 | 2.808e-07 | 1.01 | 0.01972 | 0.01214 | 0.05956 | 0.8009 | 0.02946 | -0.01841 | 0.4699 | 0.6263 | 4.324e-17 | 1.146e-17 | 1.105e-17 | 1.132e-19 |
| tt | pmos_rvt | -55 (extrap.) | 0.3456 | 1.786e-07 | 1 | 0.01547 | 0.007739 | 0.07067 | 0.8001 | 0.06677 | -0.00612 | 0.6157 | 0.8676 | 4.511e-17 | 1.127e-17 | 1.122e-17 | 5.827e-20 |
| tt | pmos_rvt | -40 | 0.3389 | 1.856e-07 | 1.001 | 0.01555 | 0.00788 | 0.06857 | 0.7999 | 0.06258 | -0.007077 | 0.5974 | 0.8258 | 4.486e-17 | 1.127e-17 | 1.121e-17 | 6.377e-20 |
| tt | pmos_rvt | 0 | 0.3202 | 2.032e-07 | 1 | 0.01569 | 0.008564 | 0.06355 | 0.8094 | 0.05444 | -0.009827 | 0.5736 | 0.7141 | 4.426e-17 | 1.128e-17 | 1.118e-17 | 7.747e-20 |
| tt | pmos_rvt | 25 | 0.3078 | 2.129e-07 | 1 | 0.01584 | 0.008864 | 0.06051 | 0.8106 | 0.04977 | -0.01136 | 0.5537 | 0.6516 | 4.392e-17 | 1.128e-17 | 1.116e-17 | 8.438e-20 |
| tt | pmos_rvt | 85 | 0.2793 | 2.435e-07 | 1.009 | 0.01884 | 0.009827 | 0.05832 | 0.7763 | 0.03305 | -0.01584 | 0.4685 | 0.6534 | 4.345e-17 | 1.131e-17 | 1.113e-17 | 9.13e-20 |
| tt | pmos_rvt | 125 | 0.2593 | 2.62e-07 | 1.014 | 0.02084 | 0.01017 | 0.05664 | 0.7598 | 0.02465 | -0.0186 | 0.4198 | 0.6641 | 4.319e-17 | 1.134e-17 | 1.111e-17 | 9.539e-20 |
| tt | pmos_slvt | -55 (extrap.) | 0.2281 | 2.042e-07 | 1 | 0.0146 | 0.01201 | 0.07903 | 0.856 | 0.07585 | -0.005583 | 0.7162 | 0.863 | 4.572e-17 | 1.151e-17 | 1.109e-17 | 4.671e-20 |
| tt | pmos_slvt | -40 | 0.2214 | 2.125e-07 | 1 | 0.01491 | 0.01253 | 0.07689 | 0.847 | 0.06961 | -0.006626 | 0.707 | 0.7982 | 4.535e-17 | 1.151e-17 | 1.109e-17 | 5.633e-20 |
| tt | pmos_slvt | 0 | 0.2029 | 2.348e-07 | 1 | 0.01559 | 0.01382 | 0.07258 | 0.8302 | 0.05694 | -0.009083 | 0.6894 | 0.7052 | 4.458e-17 | 1.152e-17 | 1.107e-17 | 7.812e-20 |
| tt | pmos_slvt | 25 | 0.1915 | 2.498e-07 | 1.004 | 0.01649 | 0.01434 | 0.07108 | 0.8184 | 0.04894 | -0.0109 | 0.6403 | 0.6822 | 4.427e-17 | 1.153e-17 | 1.107e-17 | 8.749e-20 |
| tt | pmos_slvt | 85 | 0.1603 | 2.763e-07 | 1 | 0.01765 | 0.01537 | 0.06504 | 0.812 | 0.03759 | -0.01471 | 0.6366 | 0.6613 | 4.346e-17 | 1.157e-17 | 1.102e-17 | 1.192e-19 |
| tt | pmos_slvt | 125 | 0.1393 | 2.956e-07 | 1 | 0.02035 | 0.01597 | 0.06249 | 0.7905 | 0.02359 | -0.01884 | 0.623 | 0.7313 | 4.312e-17 | 1.162e-17 | 1.098e-17 | 1.408e-19 |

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
| tt | pmos_lvt | 25 | 1675 | 0 | 0 | 0 | 1675 | 2.225 | 4.062 |
| tt | pmos_lvt | 85 | 37 | 0 | 0 | 0 | 37 | 4.382 | 5.255 |
| tt | pmos_lvt | 125 | 4 | 0 | 0 | 0 | 4 | 3.935 | 4.15 |
| tt | pmos_rvt | -55 (extrap.) | 5695 | 2 | 0 | 23 | 5670 | 7.407 | 28.97 |
| tt | pmos_rvt | -40 | 5387 | 0 | 0 | 8 | 5379 | 5.935 | 17.74 |
| tt | pmos_rvt | 0 | 4156 | 0 | 0 | 0 | 4156 | 3.614 | 9.5 |
| tt | pmos_rvt | 25 | 3360 | 0 | 0 | 0 | 3360 | 2.762 | 6.494 |
| tt | pmos_rvt | 85 | 1389 | 0 | 0 | 0 | 1389 | 1.342 | 3.025 |
| tt | pmos_rvt | 125 | 133 | 0 | 0 | 0 | 133 | 1.345 | 4.185 |
| tt | pmos_slvt | -55 (extrap.) | 2483 | 0 | 0 | 0 | 2483 | 4.338 | 9.63 |
| tt | pmos_slvt | -40 | 2019 | 0 | 0 | 0 | 2019 | 3.343 | 6.142 |
| tt | pmos_slvt | 0 | 755 | 0 | 0 | 0 | 755 | 1.674 | 4.373 |
| tt | pmos_slvt | 25 | 75 | 0 | 0 | 0 | 75 | 2.354 | 6.137 |
| tt | pmos_slvt | 85 | 0 | 0 | 0 | 0 | 0 | nan | nan |
| tt | pmos_slvt | 125 | 0 | 0 | 0 | 0 | 0 | nan | nan |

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
| tt | pmos_lvt | 25 | 2.745 | 9.269 | 1.836 | 23.44 | 0.7522 | 16.81 | 2.598 | 9.199 |
| tt | pmos_lvt | 85 | 2.824 | 9.125 | 2.094 | 23.42 | 0.929 | 16.12 | 2.556 | 9.082 |
| tt | pmos_lvt | 125 | 2.719 | 9.303 | 2.265 | 22.75 | 1.142 | 15.14 | 2.022 | 9.424 |
| tt | pmos_rvt | -55 (extrap.) | 1.235 | 9.028 | 0.6175 | 9.334 | 0.3524 | 7.242 | 1.144 | 9.147 |
| tt | pmos_rvt | -40 | 1.162 | 8.763 | 0.6368 | 9.449 | 0.5813 | 7.05 | 1.224 | 9.031 |
| tt | pmos_rvt | 0 | 1.936 | 8.213 | 0.8932 | 8.917 | 0.5083 | 6.589 | 1.702 | 8.142 |
| tt | pmos_rvt | 25 | 2.493 | 8.324 | 1.199 | 10.62 | 0.4437 | 8.076 | 1.965 | 8.011 |
| tt | pmos_rvt | 85 | 2.094 | 7.742 | 1.588 | 16.76 | 0.6411 | 12.29 | 1.994 | 7.127 |
| tt | pmos_rvt | 125 | 2.178 | 7.83 | 1.539 | 18.63 | 0.6997 | 13.28 | 1.839 | 7.358 |
| tt | pmos_slvt | -55 (extrap.) | 2.93 | 11.19 | 1.953 | 33.64 | 1.283 | 23.47 | 3.028 | 12.53 |
| tt | pmos_slvt | -40 | 3.214 | 10.92 | 2.142 | 32.58 | 1.216 | 22.63 | 2.854 | 11.94 |
| tt | pmos_slvt | 0 | 3.332 | 10.45 | 2.076 | 29.94 | 1.139 | 20.4 | 3.029 | 10.93 |
| tt | pmos_slvt | 25 | 3.174 | 10.24 | 1.965 | 28.24 | 1.106 | 18.94 | 2.959 | 10.59 |
| tt | pmos_slvt | 85 | 3.156 | 10.31 | 2.58 | 25.12 | 1.608 | 16.83 | 2.856 | 10.7 |
| tt | pmos_slvt | 125 | 3.116 | 10.35 | 2.804 | 23.62 | 2.137 | 15.5 | 2.551 | 10.93 |

## 3. Temperature laws, fitted jointly on all qualified temperatures
Every current parameter is linear in T (ln IS linear in ln T_K), fitted at once on the LUTs of -40..125 C
(`laws.py`); law residual = law value minus the per-temperature fit (IS in %). ID errors on the held-out points:
`pert` = the per-temperature fit, `law` = the joint laws, `loto` = the laws fitted without that temperature,
predicting it. Rows below -40 C are extrapolations of the laws.
| device | param | law | value_lo | value_hi | max_abs_resid | resid_kind | extrapolated |
|---|---|---|---|---|---|---|---|
| nmos_lvt | vt0 | vt0 linear in T | 0.2856 | 0.2768 | 0.008126 | abs | -55C: 0.2864 |
| nmos_lvt | i_s | ln i_s linear in ln T_K | 3.8e-07 | 1.089e-06 | 21.42 | % | -55C: 3.334e-07 |
| nmos_lvt | n | n linear in T | 1.017 | 1.027 | 0.005698 | abs | -55C: 1.016 |
| nmos_lvt | sigma | sigma linear in T | 0.01894 | 0.02652 | 0.001027 | abs | -55C: 0.01825 |
| nmos_lvt | zeta | zeta linear in T | 0.02977 | 0.03964 | 0.0005525 | abs | -55C: 0.02887 |
| nmos_lvt | theta | theta linear in T | 0.1187 | 0.2426 | 0.04642 | abs | -55C: 0.1075 |
| nmos_lvt | clm | clm linear in T | 0.4356 | 0.4551 | 0.01573 | abs | -55C: 0.4338 |
| nmos_lvt | nd | nd linear in T | 0.02761 | 0.0227 | 0.001689 | abs | -55C: 0.02806 |
| nmos_lvt | sigma2 | sigma2 linear in T | -0.01541 | -0.02633 | 0.001624 | abs | -55C: -0.01442 |
| nmos_lvt | uc | uc linear in T | 0.0001982 | 1.293 | 0.6535 | abs | -55C: 0 |
| nmos_lvt | qc | qc linear in T | 4.68 | 5 | 0.3198 | abs | -55C: 4.651 |
| nmos_rvt | vt0 | vt0 linear in T | 0.3464 | 0.3293 | 0.004898 | abs | -55C: 0.3479 |
| nmos_rvt | i_s | ln i_s linear in ln T_K | 3.19e-07 | 7.068e-07 | 7.274 | % | -55C: 2.89e-07 |
| nmos_rvt | n | n linear in T | 1 | 1.023 | 0.01223 | abs | -55C: 1 |
| nmos_rvt | sigma | sigma linear in T | 0.01771 | 0.02555 | 0.001844 | abs | -55C: 0.017 |
| nmos_rvt | zeta | zeta linear in T | 0.02557 | 0.0364 | 0.0007437 | abs | -55C: 0.02459 |
| nmos_rvt | theta | theta linear in T | 0.09818 | 0.1607 | 0.01667 | abs | -55C: 0.0925 |
| nmos_rvt | clm | clm linear in T | 0.3838 | 0.4416 | 0.02317 | abs | -55C: 0.3786 |
| nmos_rvt | nd | nd linear in T | 0.0155 | 0.02392 | 0.00218 | abs | -55C: 0.01474 |
| nmos_rvt | sigma2 | sigma2 linear in T | -0.01147 | -0.02504 | 0.003408 | abs | -55C: -0.01024 |
| nmos_rvt | uc | uc linear in T | 0.3929 | 2.885e-11 | 0.2177 | abs | -55C: 0.4286 |
| nmos_rvt | qc | qc linear in T | 0.1059 | 0.1221 | 0.06819 | abs | -55C: 0.1045 |
| nmos_slvt | vt0 | vt0 linear in T | 0.2265 | 0.2183 | 0.009946 | abs | -55C: 0.2273 |
| nmos_slvt | i_s | ln i_s linear in ln T_K | 4.318e-07 | 1.217e-06 | 25.87 | % | -55C: 3.797e-07 |
| nmos_slvt | n | n linear in T | 1.017 | 1.027 | 0.009104 | abs | -55C: 1.017 |
| nmos_slvt | sigma | sigma linear in T | 0.01895 | 0.02687 | 0.001406 | abs | -55C: 0.01823 |
| nmos_slvt | zeta | zeta linear in T | 0.03215 | 0.04243 | 0.0006767 | abs | -55C: 0.03122 |
| nmos_slvt | theta | theta linear in T | 0.1349 | 0.2663 | 0.05954 | abs | -55C: 0.1229 |
| nmos_slvt | clm | clm linear in T | 0.4353 | 0.4664 | 0.02261 | abs | -55C: 0.4325 |
| nmos_slvt | nd | nd linear in T | 0.02954 | 0.02682 | 0.002847 | abs | -55C: 0.02979 |
| nmos_slvt | sigma2 | sigma2 linear in T | -0.01536 | -0.02783 | 0.002071 | abs | -55C: -0.01422 |
| nmos_slvt | uc | uc linear in T | 0.278 | 1.648 | 0.7781 | abs | -55C: 0.1535 |
| nmos_slvt | qc | qc linear in T | 4.994 | 5 | 0.09399 | abs | -55C: 4.993 |
| pmos_lvt | vt0 | vt0 linear in T | 0.2801 | 0.2185 | 0.01789 | abs | -55C: 0.2857 |
| pmos_lvt | i_s | ln i_s linear in ln T_K | 1.906e-07 | 4.036e-07 | 43.74 | % | -55C: 1.737e-07 |
| pmos_lvt | n | n linear in T | 1 | 1.034 | 0.02368 | abs | -55C: 1 |
| pmos_lvt | sigma | sigma linear in T | 0.01647 | 0.01607 | 0.003647 | abs | -55C: 0.0165 |
| pmos_lvt | zeta | zeta linear in T | 0.00981 | 0.01398 | 0.001835 | abs | -55C: 0.009431 |
| pmos_lvt | theta | theta linear in T | 0.06744 | 0.1099 | 0.05031 | abs | -55C: 0.06358 |
| pmos_lvt | clm | clm linear in T | 0.7214 | 0.8954 | 0.1167 | abs | -55C: 0.7055 |
| pmos_lvt | nd | nd linear in T | 0.04844 | 0.03735 | 0.01976 | abs | -55C: 0.04944 |
| pmos_lvt | sigma2 | sigma2 linear in T | -0.004249 | -0.01749 | 0.002523 | abs | -55C: -0.003045 |
| pmos_lvt | uc | uc linear in T | 0.5994 | 0.9086 | 0.4387 | abs | -55C: 0.5713 |
| pmos_lvt | qc | qc linear in T | 0.5516 | 2.231 | 1.605 | abs | -55C: 0.3989 |
| pmos_rvt | vt0 | vt0 linear in T | 0.3372 | 0.2768 | 0.01752 | abs | -55C: 0.3426 |
| pmos_rvt | i_s | ln i_s linear in ln T_K | 1.721e-07 | 3.846e-07 | 46.83 | % | -55C: 1.557e-07 |
| pmos_rvt | n | n linear in T | 1 | 1.032 | 0.01794 | abs | -55C: 1 |
| pmos_rvt | sigma | sigma linear in T | 0.01747 | 0.01666 | 0.004181 | abs | -55C: 0.01754 |
| pmos_rvt | zeta | zeta linear in T | 0.007404 | 0.01272 | 0.002552 | abs | -55C: 0.006921 |
| pmos_rvt | theta | theta linear in T | 0.0599 | 0.112 | 0.05535 | abs | -55C: 0.05517 |
| pmos_rvt | clm | clm linear in T | 0.6878 | 0.8202 | 0.1121 | abs | -55C: 0.6757 |
| pmos_rvt | nd | nd linear in T | 0.04293 | 0.0288 | 0.01965 | abs | -55C: 0.04421 |
| pmos_rvt | sigma2 | sigma2 linear in T | -0.005396 | -0.01554 | 0.003068 | abs | -55C: -0.004475 |
| pmos_rvt | uc | uc linear in T | 0.5487 | 0.9832 | 0.5634 | abs | -55C: 0.5092 |
| pmos_rvt | qc | qc linear in T | 0.5153 | 2.171 | 1.507 | abs | -55C: 0.3649 |
| pmos_slvt | vt0 | vt0 linear in T | 0.2204 | 0.1581 | 0.0188 | abs | -55C: 0.226 |
| pmos_slvt | i_s | ln i_s linear in ln T_K | 2.028e-07 | 4.056e-07 | 37.22 | % | -55C: 1.861e-07 |
| pmos_slvt | n | n linear in T | 1 | 1.04 | 0.04029 | abs | -55C: 1 |
| pmos_slvt | sigma | sigma linear in T | 0.0145 | 0.02055 | 0.001428 | abs | -55C: 0.01394 |
| pmos_slvt | zeta | zeta linear in T | 0.01218 | 0.01681 | 0.00084 | abs | -55C: 0.01175 |
| pmos_slvt | theta | theta linear in T | 0.07194 | 0.1044 | 0.04189 | abs | -55C: 0.06899 |
| pmos_slvt | clm | clm linear in T | 0.7421 | 0.894 | 0.1049 | abs | -55C: 0.7283 |
| pmos_slvt | nd | nd linear in T | 0.05362 | 0.03253 | 0.01599 | abs | -55C: 0.05554 |
| pmos_slvt | sigma2 | sigma2 linear in T | -0.002055 | -0.02244 | 0.004571 | abs | -55C: -0.0002014 |
| pmos_slvt | uc | uc linear in T | 0.6447 | 0.7821 | 0.1591 | abs | -55C: 0.6322 |
| pmos_slvt | qc | qc linear in T | 0.5685 | 2.128 | 1.397 | abs | -55C: 0.4267 |

| device | T | pert_max_err_pct | law_max_err_pct | law_median_err_pct | loto_max_err_pct | loto_median_err_pct |
|---|---|---|---|---|---|---|
| nmos_lvt | -55 (extrap.) | 4.227 | 5.84 | 1.631 | nan | nan |
| nmos_lvt | -40 | 4.11 | 3.985 | 1.287 | 5.897 | 1.441 |
| nmos_lvt | 0 | 3.735 | 3.861 | 1.282 | 3.932 | 1.274 |
| nmos_lvt | 25 | 3.634 | 3.672 | 1.223 | 3.624 | 1.223 |
| nmos_lvt | 85 | 3.09 | 3.139 | 1.157 | 3.239 | 1.136 |
| nmos_lvt | 125 | 3.303 | 3.809 | 1.11 | 4.694 | 1.151 |
| nmos_rvt | -55 (extrap.) | 4.32 | 4.305 | 1.369 | nan | nan |
| nmos_rvt | -40 | 3.844 | 3.963 | 1.3 | 6.28 | 1.501 |
| nmos_rvt | 0 | 3.717 | 3.836 | 1.292 | 4.002 | 1.33 |
| nmos_rvt | 25 | 3.771 | 4.259 | 1.186 | 4.352 | 1.182 |
| nmos_rvt | 85 | 3.211 | 3.646 | 1.026 | 3.819 | 1.014 |
| nmos_rvt | 125 | 2.701 | 3.384 | 1.061 | 4.265 | 1.236 |
| nmos_slvt | -55 (extrap.) | 4.265 | 5.174 | 1.241 | nan | nan |
| nmos_slvt | -40 | 3.895 | 4.208 | 1.172 | 5.446 | 1.279 |
| nmos_slvt | 0 | 3.917 | 3.805 | 1.213 | 3.836 | 1.205 |
| nmos_slvt | 25 | 3.833 | 3.536 | 1.218 | 3.639 | 1.221 |
| nmos_slvt | 85 | 3.648 | 3.466 | 1.132 | 3.455 | 1.123 |
| nmos_slvt | 125 | 3.483 | 4.033 | 1.098 | 4.917 | 1.116 |
| pmos_lvt | -55 (extrap.) | 4.573 | 6.097 | 1.891 | nan | nan |
| pmos_lvt | -40 | 4.465 | 5.657 | 1.672 | 7.918 | 2.185 |
| pmos_lvt | 0 | 4.494 | 4.608 | 1.986 | 4.755 | 2.031 |
| pmos_lvt | 25 | 4.645 | 4.362 | 2.019 | 4.625 | 2.108 |
| pmos_lvt | 85 | 3.873 | 4.362 | 1.683 | 5.652 | 1.773 |
| pmos_lvt | 125 | 3.791 | 4.763 | 1.618 | 6.284 | 1.976 |
| pmos_rvt | -55 (extrap.) | 4.501 | 6.048 | 1.835 | nan | nan |
| pmos_rvt | -40 | 4.348 | 5.537 | 1.647 | 7.759 | 2.097 |
| pmos_rvt | 0 | 4.169 | 4.421 | 1.953 | 4.629 | 1.977 |
| pmos_rvt | 25 | 4.067 | 4.384 | 1.946 | 4.498 | 1.998 |
| pmos_rvt | 85 | 3.801 | 4.119 | 1.591 | 4.306 | 1.583 |
| pmos_rvt | 125 | 3.764 | 4.793 | 1.669 | 6.235 | 1.992 |
| pmos_slvt | -55 (extrap.) | 4.906 | 6.058 | 2.158 | nan | nan |
| pmos_slvt | -40 | 4.86 | 5.246 | 1.861 | 7.945 | 2.241 |
| pmos_slvt | 0 | 4.972 | 5.14 | 2.037 | 5.233 | 2.08 |
| pmos_slvt | 25 | 4.694 | 5.185 | 2.138 | 5.382 | 2.254 |
| pmos_slvt | 85 | 4.405 | 4.797 | 1.819 | 4.917 | 1.802 |
| pmos_slvt | 125 | 4.248 | 5.602 | 1.614 | 7.087 | 1.829 |

![laws](devices/laws_tt.png)

VT0, IS and the mobility terms trade against each other, so a parameter's law residual can be large while
the ID error of the law stays small; the ID columns are the figure of merit. The drop-in cards use the
per-temperature fits.

## 4. The model in Verilog-A and the drop-in cards
`models/acmx.va` (module `acmx`), compiled at run time by openvaf into `out/devices/models/acmx.osdi`. One card per
process and temperature, `out/devices/models/acm_<process>_<temp>c.pm`, defines `.model nmos_rvt` .. `.model pmos_slvt`
with the kit's names; its header gives the ngspice line that loads the module (`osdi <path>` in .spiceinit, or
`pre_osdi <path>` in a .control block). ngspice DC of the compiled model against the Python equations at random bias
points (both VDS signs, nfin 1..4, every device of the card):
| process | temp_c | card | n_points | max_err_pct | median_err_pct | worst |
|---|---|---|---|---|---|---|
| tt | -55 | acm_tt_m55c.pm | 120 | 0.0001705 | 1.446e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 1.21337e-13 A, Python 1.21338e-13 A |
| tt | -40 | acm_tt_m40c.pm | 120 | 0.0001567 | 1.454e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 4.42119e-13 A, Python 4.42119e-13 A |
| tt | 0 | acm_tt_0c.pm | 120 | 0.0001436 | 1.54e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 7.12805e-12 A, Python 7.12806e-12 A |
| tt | 25 | acm_tt_25c.pm | 120 | 0.0001209 | 1.482e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 2.84371e-11 A, Python 2.84372e-11 A |
| tt | 85 | acm_tt_85c.pm | 120 | 9.943e-05 | 1.504e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 3.72486e-10 A, Python 3.72486e-10 A |
| tt | 125 | acm_tt_125c.pm | 120 | 8.733e-05 | 1.491e-05 | nmos_rvt VGS=0.0171 VDS=0.3571 nfin=2: ngspice 1.37826e-09 A, Python 1.37826e-09 A |

## 5. 4PM temperature laws (per-temperature parameters, fitted on -40..125 C)
| device | param | law | a | b | max_abs_resid | resid_kind | extrapolated_dev |
|---|---|---|---|---|---|---|---|
| nmos_lvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.2684 | -0.0002141 | 0.001375 | abs | -0.00251 |
| nmos_lvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 3.787e-07 | 0.9697 | 1.312 | % | -2.49 |
| nmos_lvt | n | n(T) = a + b (T - 25 C) | 1.021 | -5.265e-05 | 0.002227 | abs | -0.0034 |
| nmos_lvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02127 | -6.048e-06 | 0.0008288 | abs | -0.00128 |
| nmos_rvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.3358 | -0.0001667 | 0.001394 | abs | -0.00141 |
| nmos_rvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 3.658e-07 | 1.295 | 3.178 | % | -1.03 |
| nmos_rvt | n | n(T) = a + b (T - 25 C) | 1.023 | 8.803e-06 | 0.0007306 | abs | -0.000569 |
| nmos_rvt | sigma | sigma(T) = a + b (T - 25 C) | 0.0218 | 2.864e-05 | 0.0002683 | abs | 0.000607 |
| nmos_slvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.2007 | -0.0002362 | 0.0009449 | abs | -0.00188 |
| nmos_slvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 3.304e-07 | 1.018 | 0.4208 | % | -0.849 |
| nmos_slvt | n | n(T) = a + b (T - 25 C) | 1.009 | -7.885e-05 | 0.0001409 | abs | -0.000157 |
| nmos_slvt | sigma | sigma(T) = a + b (T - 25 C) | 0.01933 | -4.436e-05 | 0.001213 | abs | -0.00211 |
| pmos_lvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.2457 | -0.0004963 | 0.002171 | abs | -0.00318 |
| pmos_lvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 1.759e-07 | 0.8025 | 3.296 | % | -4.32 |
| pmos_lvt | n | n(T) = a + b (T - 25 C) | 1.023 | 4.296e-05 | 0.003516 | abs | -0.00422 |
| pmos_lvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02457 | -3.87e-06 | 0.0003202 | abs | 0.000495 |
| pmos_rvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.3034 | -0.0004609 | 0.002678 | abs | -0.00498 |
| pmos_rvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 1.62e-07 | 1.124 | 6.046 | % | -13.7 |
| pmos_rvt | n | n(T) = a + b (T - 25 C) | 1.022 | 0.0001031 | 0.002771 | abs | -0.00352 |
| pmos_rvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02343 | -1.016e-05 | 0.0002487 | abs | 0.000308 |
| pmos_slvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.1843 | -0.0005248 | 0.00199 | abs | -0.00331 |
| pmos_slvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 1.763e-07 | 0.6445 | 1.737 | % | -3.1 |
| pmos_slvt | n | n(T) = a + b (T - 25 C) | 1.021 | -5.143e-05 | 0.004631 | abs | -0.00686 |
| pmos_slvt | sigma | sigma(T) = a + b (T - 25 C) | 0.026 | -1.184e-05 | 0.001068 | abs | -0.00103 |

## Fin scaling (ID of nfin = 3 against 3 x ID of nfin = 1, ID > 1 pA)
| device | temp_c | max_abs_dev_pct | median_dev_pct | max_abs_dev_0p30_pct |
|---|---|---|---|---|
| nmos_rvt | 25 | 2.482 | -1.953e-05 | 2.046 |
| pmos_rvt | 25 | 2.815 | -1.56e-05 | 2.112 |
| nmos_lvt | 25 | 1.622 | -2.25e-05 | 1.622 |
| pmos_lvt | 25 | 1.648 | -1.935e-05 | 1.648 |
| nmos_slvt | 25 | 0.01262 | -2.307e-05 | 0.01161 |
| pmos_slvt | 25 | 0.01207 | -2.185e-05 | 0.006751 |

## gm/ID plots
![gm/ID R](devices/gmid_R.png) ![gm/ID L](devices/gmid_L.png) ![gm/ID SL](devices/gmid_SL.png)

![params vs T](devices/params_vs_temp.png)

## Golden values (`reports/golden/devices_vt0.csv`)
VT0 per device and temperature; tolerance = 3 x the spread over gm/ID sweep steps 0.5/1/2 mV (gm/ID VT0) and over
held-out seeds 1/2/3 (lmfit VT0), floored at the 1 mV gm/ID step.
