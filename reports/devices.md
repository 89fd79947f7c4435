# Device characterisation (issue 3)

Regenerate: `make devices` (or `.venv/bin/python -m zapex devices --corners corners/default.corners -j 8`);
golden values: `.venv/bin/python -m zapex.devices.stage golden -j 8`. Bulk data: `out/devices/`
(`lut/*.npz|csv`, `params.csv`, `fit_report.csv`, `temp_laws.csv`, `fin_scaling.csv`). Every row names
the ngspice cache key of its LUT (`key`, first 12 hex digits; full keys in `params.csv`). Temperatures below
-40 C are outside the kit's qualified range and flagged **extrapolated**.

## Method
- **LUT**: one nested DC deck (`decks/dc_sweep.sp`) per device and temperature, VGS, VDS = 0..0.70 V, step 5 mV,
  nfin = 1, L = 20 nm, TT card. gm/ID = d ln ID / dVGS by central finite differences of ln ID (smooth over the
  decades; reltol 1e-6 keeps the relative noise ~1e-4 /V).
- **gm/ID method** (thesis Annex A): separate sweep (`decks/dc_vgs.sp`) at VDS = phi_t/2, VGS = -0.20..0.70 V, 1 mV.
  The constants 2.12 / 0.531 / 0.88 are computed from eq. 35 (`acm.threshold_invariants`, recomputed by a test).
  n from the weak-inversion plateau = the longest VGS window where gm/ID stays within 2 % (max-min over median),
  using only points with ID >= 1000 x the measured current resolution and gm/ID <= 1/phi_t. VT0 = VGS(gm/ID =
  0.531 max) + sigma phi_t/2 (VP = 0 at i_f = 3), IS = ID(VT) / 0.88.
- **Resolution floor (measured)**: ngspice's drain current is quantised in steps of 1.78e-15 A (2^-49 A), seen
  as the smallest step between sorted currents below 1 pA. At -55 C on RVT the current near VGS = 0 is only a few
  quanta, which is what puts the spike in gm/ID near VGS = 0.02-0.04 V: a naive max gives n < 0.9, the plateau
  gives n = 1.024 (nmos_rvt). Currents below 1000 quanta (1.8e-12 A) are not fitted.
- **sigma** (eq. 37): median of gmd/gm on the LUT, VDS 0.15..0.30 V, VGS from VT-0.15 to VT-0.05 V (weak inversion).
- **lmfit**: VT0, ln IS, n, sigma by `least_squares` on residuals sign(r)|r|^4 with r = ln ID_4PM - ln ID_sim
  (i.e. minimising sum r^8, close to the worst relative error the 5 % bound is about); 25 % of the domain's grid
  points (seed 1) are held out. A fit is valid only with lmfit success; a non-converged fit writes NaN.
- **Validity domain**: start at VGS, VDS in [vgs_min, 0.30] x [0.005, 0.30]; vgs_min rises in 5 mV steps
  (up to 0.10 V above the resolution floor) until held-out AND all-domain error <= 5 %; then VGS max and
  VDS max grow in 25 mV steps while the bound holds. If no vgs_min works, the best domain is kept and reported
  as **not meeting** the bound (no widening).

## Parameters (lmfit refined; `*_gmid` from the gm/ID method)
| device | T | vt0_v | i_s_a | n | sigma | vt0_gmid_v | i_s_gmid_a | n_gmid | sigma_gmd_gm | plateau_flatness_pct | fit_converged | key |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nmos_lvt | -55 (extrap.) | 0.2824 | 2.618e-07 | 1.023 | 0.02175 | 0.2803 | 2.544e-07 | 1.025 | 0.01806 | 1.977 | True | 728d6d7b8c1b |
| nmos_lvt | -40 | 0.2824 | 3.072e-07 | 1.025 | 0.02243 | 0.278 | 2.747e-07 | 1.025 | 0.01867 | 1.985 | True | d8d6dda9bc84 |
| nmos_lvt | 0 | 0.2735 | 3.377e-07 | 1.023 | 0.02187 | 0.271 | 3.294e-07 | 1.025 | 0.02026 | 1.995 | True | c57749b921fe |
| nmos_lvt | 25 | 0.2685 | 3.696e-07 | 1.023 | 0.02147 | 0.2662 | 3.637e-07 | 1.025 | 0.02139 | 1.975 | True | a8f16fcfb33b |
| nmos_lvt | 85 | 0.2556 | 4.457e-07 | 1.021 | 0.0213 | 0.2538 | 4.467e-07 | 1.025 | 0.02448 | 1.988 | True | bc69a60819c2 |
| nmos_lvt | 125 | 0.2454 | 4.85e-07 | 1.017 | 0.02184 | 0.2451 | 5.021e-07 | 1.025 | 0.02686 | 1.96 | True | 0908c1a92c41 |
| nmos_rvt | -55 (extrap.) | 0.3491 | 2.546e-07 | 1.023 | 0.02137 | 0.3459 | 2.36e-07 | 1.024 | 0.0174 | 1.987 | True | 94482154bd10 |
| nmos_rvt | -40 | 0.3472 | 2.759e-07 | 1.024 | 0.02168 | 0.3436 | 2.55e-07 | 1.024 | 0.018 | 1.957 | True | 1f8a11b97cd1 |
| nmos_rvt | 0 | 0.3408 | 3.286e-07 | 1.024 | 0.02367 | 0.3367 | 3.059e-07 | 1.024 | 0.01958 | 1.972 | True | 39a1c8b93cb6 |
| nmos_rvt | 25 | 0.3408 | 4.214e-07 | 1.025 | 0.02496 | 0.332 | 3.381e-07 | 1.024 | 0.0207 | 1.984 | True | 731bc616685a |
| nmos_rvt | 85 | 0.3214 | 4.108e-07 | 1.021 | 0.02259 | 0.3198 | 4.154e-07 | 1.024 | 0.02385 | 1.968 | True | 2e5a963e413b |
| nmos_rvt | 125 | 0.3123 | 4.571e-07 | 1.019 | 0.02249 | 0.3112 | 4.674e-07 | 1.024 | 0.02632 | 1.96 | True | f24a60ddd324 |
| nmos_slvt | -55 (extrap.) | 0.215 | 2.223e-07 | 0.996 | 0.01946 | 0.2195 | 2.655e-07 | 1.026 | 0.01847 | 1.975 | True | 07885a672458 |
| nmos_slvt | -40 | 0.2122 | 2.385e-07 | 0.9937 | 0.01936 | 0.2172 | 2.867e-07 | 1.026 | 0.019 | 1.987 | True | 45821ac68da5 |
| nmos_slvt | 0 | 0.2059 | 2.958e-07 | 1.005 | 0.02027 | 0.2101 | 3.435e-07 | 1.026 | 0.02064 | 1.978 | True | ab995edc4cfd |
| nmos_slvt | 25 | 0.2002 | 3.238e-07 | 1.002 | 0.01919 | 0.2053 | 3.792e-07 | 1.026 | 0.0217 | 1.986 | True | 20c1434b4453 |
| nmos_slvt | 85 | 0.1859 | 3.929e-07 | 0.9998 | 0.01594 | 0.1928 | 4.657e-07 | 1.026 | 0.0248 | 1.953 | True | eaef4f3bdbb9 |
| nmos_slvt | 125 | 0.1775 | 4.511e-07 | 1.011 | 0.01478 | 0.184 | 5.233e-07 | 1.026 | 0.02717 | 1.986 | True | c8878afca9f4 |
| pmos_lvt | -55 (extrap.) | 0.2838 | 1.387e-07 | 1.021 | 0.02482 | 0.2828 | 1.396e-07 | 1.017 | 0.03167 | 1.96 | True | f829c474200b |
| pmos_lvt | -40 | 0.2776 | 1.484e-07 | 1.022 | 0.02467 | 0.2761 | 1.468e-07 | 1.017 | 0.03191 | 1.986 | True | d5b1f8188f02 |
| pmos_lvt | 0 | 0.2588 | 1.66e-07 | 1.022 | 0.0247 | 0.2573 | 1.65e-07 | 1.017 | 0.03265 | 1.977 | True | 666132ac64ba |
| pmos_lvt | 25 | 0.2467 | 1.772e-07 | 1.022 | 0.02544 | 0.2451 | 1.759e-07 | 1.017 | 0.03315 | 1.964 | True | 1d319a906443 |
| pmos_lvt | 85 | 0.2168 | 2.034e-07 | 1.026 | 0.02794 | 0.2143 | 2.007e-07 | 1.019 | 0.03465 | 1.963 | True | e475615b68de |
| pmos_lvt | 125 | 0.1937 | 2.12e-07 | 1.023 | 0.02784 | 0.1927 | 2.157e-07 | 1.019 | 0.03629 | 1.978 | True | 9f6f749aef01 |
| pmos_rvt | -55 (extrap.) | 0.3361 | 1.025e-07 | 1.011 | 0.02471 | 0.3406 | 1.31e-07 | 1.015 | 0.03082 | 1.991 | True | 52929ecc4a71 |
| pmos_rvt | -40 | 0.3308 | 1.164e-07 | 1.012 | 0.02439 | 0.3339 | 1.377e-07 | 1.015 | 0.03111 | 1.954 | True | eb59f02c9f8b |
| pmos_rvt | 0 | 0.3161 | 1.53e-07 | 1.02 | 0.02444 | 0.3151 | 1.545e-07 | 1.015 | 0.03183 | 1.971 | True | 325eecee902b |
| pmos_rvt | 25 | 0.3046 | 1.666e-07 | 1.02 | 0.02453 | 0.3029 | 1.647e-07 | 1.015 | 0.03225 | 1.981 | True | d9cdfde3f9cf |
| pmos_rvt | 85 | 0.2742 | 1.899e-07 | 1.022 | 0.02579 | 0.2721 | 1.873e-07 | 1.015 | 0.03381 | 1.985 | True | ea5cb389820f |
| pmos_rvt | 125 | 0.2526 | 2.018e-07 | 1.024 | 0.02749 | 0.2506 | 2.016e-07 | 1.016 | 0.03545 | 1.991 | True | 06a18f732002 |
| pmos_slvt | -55 (extrap.) | 0.2236 | 1.422e-07 | 1.022 | 0.02577 | 0.2228 | 1.445e-07 | 1.02 | 0.03207 | 1.983 | True | c61ef4d8bc3e |
| pmos_slvt | -40 | 0.2172 | 1.504e-07 | 1.025 | 0.02671 | 0.2161 | 1.52e-07 | 1.02 | 0.0323 | 1.862 | True | fa56af3707b4 |
| pmos_slvt | 0 | 0.1974 | 1.648e-07 | 1.018 | 0.02687 | 0.1973 | 1.71e-07 | 1.02 | 0.03305 | 1.954 | True | 848ac3b93ccb |
| pmos_slvt | 25 | 0.1838 | 1.712e-07 | 1.01 | 0.02615 | 0.185 | 1.823e-07 | 1.021 | 0.03358 | 1.973 | True | 4529bd823b8f |
| pmos_slvt | 85 | 0.1539 | 1.999e-07 | 1.021 | 0.0261 | 0.1542 | 2.08e-07 | 1.022 | 0.03496 | 1.978 | True | 7ab821e5ec86 |
| pmos_slvt | 125 | 0.1285 | 2.036e-07 | 1.006 | 0.02308 | 0.1327 | 2.242e-07 | 1.023 | 0.03657 | 1.957 | True | 7ce702e2a2bb |

## Validity domain and fit quality (errors in %, held-out = 25 % of the domain grid)
| device | T | vgs_min_v | vgs_max_v | vds_min_v | vds_max_v | heldout_max_err_pct | heldout_median_err_pct | domain_max_err_pct | domain_meets_bound | err_0p30_max_pct | err_0p70_max_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nmos_lvt | -55 (extrap.) | 0.03 | 0.325 | 0.005 | 0.3 | 4.465 | 0.9719 | 4.959 | True | 27.15 | 173.7 |
| nmos_lvt | -40 | 0.01 | 0.3 | 0.005 | 0.325 | 3.88 | 0.6528 | 4.77 | True | 10.88 | 184.7 |
| nmos_lvt | 0 | 0 | 0.325 | 0.005 | 0.4 | 4.553 | 1.185 | 4.96 | True | 3.719 | 146.1 |
| nmos_lvt | 25 | 0 | 0.325 | 0.005 | 0.475 | 3.896 | 1.339 | 4.843 | True | 3.53 | 135.7 |
| nmos_lvt | 85 | 0 | 0.325 | 0.005 | 0.7 | 4.961 | 1.424 | 4.961 | True | 3.693 | 117.6 |
| nmos_lvt | 125 | 0 | 0.325 | 0.005 | 0.7 | 4.892 | 1.392 | 4.938 | True | 4.275 | 106.3 |
| nmos_rvt | -55 (extrap.) | 0.095 | 0.375 | 0.005 | 0.3 | 3.461 | 0.8618 | 4.912 | True | inf | inf |
| nmos_rvt | -40 | 0.08 | 0.375 | 0.005 | 0.325 | 4.028 | 0.804 | 4.788 | True | 76.15 | 126 |
| nmos_rvt | 0 | 0.025 | 0.375 | 0.005 | 0.3 | 3.502 | 0.9932 | 4.871 | True | 18.23 | 111.8 |
| nmos_rvt | 25 | 0 | 0.3 | 0.005 | 0.3 | 4.398 | 0.9789 | 4.928 | True | 4.928 | 133.5 |
| nmos_rvt | 85 | 0 | 0.4 | 0.005 | 0.45 | 4.199 | 1.579 | 4.923 | True | 4.199 | 82.22 |
| nmos_rvt | 125 | 0 | 0.4 | 0.005 | 0.55 | 4.871 | 1.606 | 4.902 | True | 4.35 | 76.33 |
| nmos_slvt | -55 (extrap.) | 0.1 | 0.3 | 0.005 | 0.3 | 6.661 | 2.302 | 7.015 | False | 19.57 | 183.8 |
| nmos_slvt | -40 | 0.1 | 0.3 | 0.005 | 0.3 | 6.486 | 2.148 | 6.871 | False | 18.94 | 174.2 |
| nmos_slvt | 0 | 0.04 | 0.3 | 0.005 | 0.3 | 6.695 | 2.125 | 6.695 | False | 8.013 | 157.1 |
| nmos_slvt | 25 | 0.04 | 0.3 | 0.005 | 0.3 | 6.596 | 1.93 | 6.698 | False | 8.198 | 146.3 |
| nmos_slvt | 85 | 0.025 | 0.3 | 0.005 | 0.3 | 6.254 | 1.933 | 6.792 | False | 6.869 | 126.1 |
| nmos_slvt | 125 | 0.1 | 0.3 | 0.005 | 0.3 | 6.746 | 2.098 | 6.793 | False | 7.057 | 116.4 |
| pmos_lvt | -55 (extrap.) | 0.1 | 0.3 | 0.005 | 0.3 | 5.199 | 2.095 | 5.211 | False | 31.8 | 75.4 |
| pmos_lvt | -40 | 0.1 | 0.3 | 0.005 | 0.3 | 4.952 | 2.056 | 4.968 | True | 11.99 | 71.4 |
| pmos_lvt | 0 | 0.03 | 0.325 | 0.005 | 0.3 | 4.957 | 2.003 | 4.959 | True | 7.162 | 58.98 |
| pmos_lvt | 25 | 0 | 0.325 | 0.005 | 0.325 | 5 | 1.924 | 5 | True | 5 | 53.81 |
| pmos_lvt | 85 | 0 | 0.325 | 0.005 | 0.375 | 4.96 | 1.921 | 4.976 | True | 4.71 | 44.57 |
| pmos_lvt | 125 | 0 | 0.35 | 0.005 | 0.35 | 4.925 | 1.804 | 4.985 | True | 4.985 | 36.45 |
| pmos_rvt | -55 (extrap.) | 0.1 | 0.3 | 0.005 | 0.3 | 5.706 | 2.237 | 6.336 | False | inf | inf |
| pmos_rvt | -40 | 0.1 | 0.3 | 0.005 | 0.3 | 6.009 | 2.142 | 6.042 | False | 57.39 | inf |
| pmos_rvt | 0 | 0.09 | 0.325 | 0.005 | 0.325 | 4.982 | 1.928 | 4.995 | True | 9.713 | 41.13 |
| pmos_rvt | 25 | 0.06 | 0.375 | 0.005 | 0.325 | 4.976 | 1.902 | 4.978 | True | 7.91 | 39.84 |
| pmos_rvt | 85 | 0 | 0.375 | 0.005 | 0.375 | 4.77 | 1.86 | 4.854 | True | 4.854 | 33.09 |
| pmos_rvt | 125 | 0 | 0.4 | 0.005 | 0.375 | 4.707 | 1.931 | 4.932 | True | 4.695 | 28.07 |
| pmos_slvt | -55 (extrap.) | 0.035 | 0.3 | 0.005 | 0.3 | 5.57 | 2.194 | 5.577 | False | 8.322 | 95.1 |
| pmos_slvt | -40 | 0.1 | 0.3 | 0.005 | 0.3 | 5.551 | 2.002 | 5.551 | False | 8.635 | 88.58 |
| pmos_slvt | 0 | 0.1 | 0.3 | 0.005 | 0.3 | 4.965 | 2.035 | 5.241 | False | 7.673 | 72.17 |
| pmos_slvt | 25 | 0.1 | 0.3 | 0.005 | 0.3 | 4.819 | 1.983 | 5.012 | False | 10.68 | 63.81 |
| pmos_slvt | 85 | 0 | 0.3 | 0.005 | 0.3 | 4.852 | 1.697 | 4.912 | True | 4.912 | 52.09 |
| pmos_slvt | 125 | 0 | 0.325 | 0.005 | 0.3 | 4.766 | 1.644 | 4.783 | True | 4.741 | 41.93 |

`err_0p30`: worst error of the fitted 4PM over the whole 0..0.30 V square (incl. below vgs_min);
`err_0p70`: over the whole 0..0.70 V grid -- how the model degrades beyond its domain.

**Where the 5 % bound is not met on VGS, VDS up to 0.30 V** (13 of 36 rows):
nmos_slvt -55 C (7.02 %), nmos_slvt -40 C (6.87 %), nmos_slvt 0 C (6.70 %), nmos_slvt 25 C (6.70 %), nmos_slvt 85 C (6.79 %), nmos_slvt 125 C (6.79 %), pmos_lvt -55 C (5.21 %), pmos_rvt -55 C (6.34 %), pmos_rvt -40 C (6.04 %), pmos_slvt -55 C (5.58 %), pmos_slvt -40 C (5.55 %), pmos_slvt 0 C (5.24 %), pmos_slvt 25 C (5.01 %).
Measured cause (worst point of each failing fit in `fit_report.csv`, columns worst_vgs_v/worst_vds_v):
nmos_slvt (6.7-7.0 % at every temperature) and pmos_slvt at -55/-40 C miss at VGS = 0.30 V, VDS 0.09-0.18 V --
moderate inversion, which a constant-n, linear-DIBL 4PM fitted also to
the weak-inversion points does not follow; pmos_rvt at -55/-40 C, pmos_lvt at -55 C and pmos_slvt at 0/25 C miss at VDS = 0.005 V,
VGS 0.10-0.18 V -- the deep-linear region, where the 4PM's VDS dependence and the fitted sigma disagree. The causes per edge follow.

### Measured cause at each edge
- **nmos_rvt -55 C** (extrapolated): vgs_min: below VGS=0.095 V the 4PM is off by +inf% (at VGS=0.000, VDS=0.140); vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.400 V gives +10.1% at VGS=0.400, VDS=0.005 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -5.3% at VGS=0.095, VDS=0.305 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **nmos_rvt -40 C**: vgs_min: below VGS=0.080 V the 4PM is off by -81.1% (at VGS=0.000, VDS=0.310); 4PM below simulation = a gate-independent floor (leakage) adds current; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.400 V gives +10.0% at VGS=0.400, VDS=0.005 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.350 V gives -6.0% at VGS=0.085, VDS=0.350 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **nmos_rvt 0 C**: vgs_min: below VGS=0.025 V the 4PM is off by -18.2% (at VGS=0.000, VDS=0.295); 4PM below simulation = a gate-independent floor (leakage) adds current; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.400 V gives +9.3% at VGS=0.400, VDS=0.005 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -7.4% at VGS=0.025, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **nmos_rvt 25 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +3.4% at VGS=0.325, VDS=0.075 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -5.3% at VGS=0.000, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **nmos_rvt 85 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.425 V gives +9.4% at VGS=0.425, VDS=0.005 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.475 V gives -4.3% at VGS=0.000, VDS=0.475 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **nmos_rvt 125 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.425 V gives +9.1% at VGS=0.425, VDS=0.005 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.575 V gives +3.9% at VGS=0.190, VDS=0.575 before refit; 4PM above simulation at high VDS (drain current saturates more than the linear-DIBL 4PM)
- **pmos_rvt -55 C** (extrapolated): vgs_min: below VGS=0.100 V the 4PM is off by +inf% (at VGS=0.000, VDS=0.250); vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives -10.3% at VGS=0.325, VDS=0.005 before refit; 4PM below simulation: more current than the 4PM (DIBL not linear in VDS / moderate-inversion shape); vds_max: extending to 0.325 V gives -5.9% at VGS=0.145, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.110 V meets 5% on VGS, VDS <= 0.30 V: best 6.34% at VGS=0.180, VDS=0.005
- **pmos_rvt -40 C**: vgs_min: below VGS=0.100 V the 4PM is off by +57.4% (at VGS=0.020, VDS=0.170); vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives -8.6% at VGS=0.325, VDS=0.005 before refit; 4PM below simulation: more current than the 4PM (DIBL not linear in VDS / moderate-inversion shape); vds_max: extending to 0.325 V gives -5.8% at VGS=0.125, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 6.04% at VGS=0.165, VDS=0.005
- **pmos_rvt 0 C**: vgs_min: below VGS=0.090 V the 4PM is off by +9.7% (at VGS=0.005, VDS=0.080); vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.350 V gives -4.6% at VGS=0.350, VDS=0.325 before refit; 4PM below simulation: more current than the 4PM (DIBL not linear in VDS / moderate-inversion shape); vds_max: extending to 0.350 V gives -4.7% at VGS=0.160, VDS=0.350 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **pmos_rvt 25 C**: vgs_min: below VGS=0.060 V the 4PM is off by +7.9% (at VGS=0.005, VDS=0.085); vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.400 V gives +5.5% at VGS=0.400, VDS=0.105 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.350 V gives -4.8% at VGS=0.375, VDS=0.350 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **pmos_rvt 85 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.400 V gives +5.8% at VGS=0.400, VDS=0.130 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.400 V gives -5.0% at VGS=0.365, VDS=0.400 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **pmos_rvt 125 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.425 V gives +6.1% at VGS=0.425, VDS=0.160 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.400 V gives -5.1% at VGS=0.355, VDS=0.400 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **nmos_lvt -55 C** (extrapolated): vgs_min: below VGS=0.030 V the 4PM is off by -27.1% (at VGS=0.000, VDS=0.295); 4PM below simulation = a gate-independent floor (leakage) adds current; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.350 V gives +11.8% at VGS=0.350, VDS=0.005 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -6.8% at VGS=0.030, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **nmos_lvt -40 C**: vgs_min: below VGS=0.010 V the 4PM is off by -12.7% (at VGS=0.000, VDS=0.325); 4PM below simulation = a gate-independent floor (leakage) adds current; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +10.1% at VGS=0.325, VDS=0.005 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.350 V gives -6.2% at VGS=0.010, VDS=0.345 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **nmos_lvt 0 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.350 V gives +10.7% at VGS=0.350, VDS=0.005 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.425 V gives -5.1% at VGS=0.000, VDS=0.425 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **nmos_lvt 25 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.350 V gives +10.2% at VGS=0.350, VDS=0.005 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.500 V gives +4.3% at VGS=0.170, VDS=0.500 before refit; 4PM above simulation at high VDS (drain current saturates more than the linear-DIBL 4PM)
- **nmos_lvt 85 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.350 V gives +9.3% at VGS=0.350, VDS=0.005 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: 0.70 V (grid end)
- **nmos_lvt 125 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.350 V gives +8.7% at VGS=0.350, VDS=0.160 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: 0.70 V (grid end)
- **pmos_lvt -55 C** (extrapolated): vgs_min: below VGS=0.100 V the 4PM is off by +31.8% (at VGS=0.005, VDS=0.275); vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives -4.5% at VGS=0.325, VDS=0.300 before refit; 4PM below simulation: more current than the 4PM (DIBL not linear in VDS / moderate-inversion shape); vds_max: extending to 0.325 V gives -5.1% at VGS=0.155, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 5.21% at VGS=0.165, VDS=0.005
- **pmos_lvt -40 C**: vgs_min: below VGS=0.100 V the 4PM is off by +12.0% (at VGS=0.005, VDS=0.085); vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives -4.2% at VGS=0.325, VDS=0.300 before refit; 4PM below simulation: more current than the 4PM (DIBL not linear in VDS / moderate-inversion shape); vds_max: extending to 0.325 V gives -4.9% at VGS=0.145, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **pmos_lvt 0 C**: vgs_min: below VGS=0.030 V the 4PM is off by +7.2% (at VGS=0.005, VDS=0.090); vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.350 V gives +5.9% at VGS=0.350, VDS=0.100 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -4.7% at VGS=0.325, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **pmos_lvt 25 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.350 V gives +6.1% at VGS=0.350, VDS=0.110 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.350 V gives -4.8% at VGS=0.320, VDS=0.350 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **pmos_lvt 85 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.350 V gives +6.3% at VGS=0.350, VDS=0.135 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.400 V gives -4.9% at VGS=0.305, VDS=0.400 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **pmos_lvt 125 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.375 V gives +6.2% at VGS=0.375, VDS=0.165 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.375 V gives -5.1% at VGS=0.290, VDS=0.375 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **nmos_slvt -55 C** (extrapolated): vgs_min: below VGS=0.100 V the 4PM is off by -19.6% (at VGS=0.000, VDS=0.300); 4PM below simulation = a gate-independent floor (leakage) adds current; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +13.6% at VGS=0.325, VDS=0.125 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives +5.1% at VGS=0.165, VDS=0.325 before refit; 4PM above simulation at high VDS (drain current saturates more than the linear-DIBL 4PM); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 7.02% at VGS=0.300, VDS=0.105
- **nmos_slvt -40 C**: vgs_min: below VGS=0.100 V the 4PM is off by -18.9% (at VGS=0.000, VDS=0.295); 4PM below simulation = a gate-independent floor (leakage) adds current; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +13.1% at VGS=0.325, VDS=0.130 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -4.7% at VGS=0.245, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 6.87% at VGS=0.300, VDS=0.115
- **nmos_slvt 0 C**: vgs_min: below VGS=0.040 V the 4PM is off by -8.0% (at VGS=0.000, VDS=0.300); 4PM below simulation = a gate-independent floor (leakage) adds current; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +12.3% at VGS=0.325, VDS=0.145 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -4.7% at VGS=0.235, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 6.70% at VGS=0.300, VDS=0.125
- **nmos_slvt 25 C**: vgs_min: below VGS=0.040 V the 4PM is off by -8.2% (at VGS=0.000, VDS=0.300); 4PM below simulation = a gate-independent floor (leakage) adds current; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +11.9% at VGS=0.325, VDS=0.155 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -4.9% at VGS=0.230, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 6.70% at VGS=0.300, VDS=0.140
- **nmos_slvt 85 C**: vgs_min: below VGS=0.025 V the 4PM is off by -6.9% (at VGS=0.000, VDS=0.300); 4PM below simulation = a gate-independent floor (leakage) adds current; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +11.4% at VGS=0.325, VDS=0.180 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -5.6% at VGS=0.210, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 6.79% at VGS=0.300, VDS=0.165
- **nmos_slvt 125 C**: vgs_min: below VGS=0.100 V the 4PM is off by +7.1% (at VGS=0.055, VDS=0.075); vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +11.1% at VGS=0.325, VDS=0.190 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -5.8% at VGS=0.200, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 6.79% at VGS=0.300, VDS=0.175
- **pmos_slvt -55 C** (extrapolated): vgs_min: below VGS=0.035 V the 4PM is off by +8.3% (at VGS=0.005, VDS=0.070); vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +8.5% at VGS=0.325, VDS=0.090 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -5.1% at VGS=0.285, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 5.58% at VGS=0.300, VDS=0.085
- **pmos_slvt -40 C**: vgs_min: below VGS=0.100 V the 4PM is off by +8.6% (at VGS=0.005, VDS=0.085); vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +8.3% at VGS=0.325, VDS=0.095 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -5.0% at VGS=0.280, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 5.55% at VGS=0.300, VDS=0.090
- **pmos_slvt 0 C**: vgs_min: below VGS=0.100 V the 4PM is off by -7.7% (at VGS=0.000, VDS=0.005); 4PM below simulation = a gate-independent floor (leakage) adds current; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +7.3% at VGS=0.325, VDS=0.115 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -5.0% at VGS=0.270, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 5.24% at VGS=0.100, VDS=0.005
- **pmos_slvt 25 C**: vgs_min: below VGS=0.100 V the 4PM is off by -10.7% (at VGS=0.000, VDS=0.005); 4PM below simulation = a gate-independent floor (leakage) adds current; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +6.7% at VGS=0.325, VDS=0.130 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -5.0% at VGS=0.265, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS); bound: no low VGS edge up to 0.100 V meets 5% on VGS, VDS <= 0.30 V: best 5.01% at VGS=0.100, VDS=0.005
- **pmos_slvt 85 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.325 V gives +6.4% at VGS=0.325, VDS=0.150 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -5.2% at VGS=0.235, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)
- **pmos_slvt 125 C**: vgs_min: VGS = 0 (grid start): no low edge needed; vds_min: VDS = 0.005 V (first non-zero grid point; ID = 0 at VDS = 0); vgs_max: extending to 0.350 V gives +6.1% at VGS=0.350, VDS=0.190 before refit; 4PM above simulation: the device delivers less current than the 4PM (mobility degradation / series resistance); vds_max: extending to 0.325 V gives -5.3% at VGS=0.220, VDS=0.325 before refit; 4PM below simulation at high VDS (DIBL stronger than linear in VDS)

## gm/ID method against lmfit
| device | T | dVT0_mV | IS_ratio | dn | sigma_fit/gmd_gm |
|---|---|---|---|---|---|
| nmos_lvt | -55 (extrap.) | 2.13 | 1.029 | -0.00203 | 1.204 |
| nmos_lvt | -40 | 4.468 | 1.118 | 0.0002767 | 1.201 |
| nmos_lvt | 0 | 2.492 | 1.025 | -0.001603 | 1.079 |
| nmos_lvt | 25 | 2.247 | 1.016 | -0.002076 | 1.004 |
| nmos_lvt | 85 | 1.767 | 0.9978 | -0.004056 | 0.8698 |
| nmos_lvt | 125 | 0.2639 | 0.9659 | -0.008444 | 0.8129 |
| nmos_rvt | -55 (extrap.) | 3.187 | 1.079 | -0.0008722 | 1.229 |
| nmos_rvt | -40 | 3.568 | 1.082 | -0.0002287 | 1.205 |
| nmos_rvt | 0 | 4.048 | 1.074 | -0.0001122 | 1.209 |
| nmos_rvt | 25 | 8.785 | 1.246 | 0.001171 | 1.205 |
| nmos_rvt | 85 | 1.599 | 0.9889 | -0.003145 | 0.9469 |
| nmos_rvt | 125 | 1.145 | 0.9781 | -0.004891 | 0.8545 |
| nmos_slvt | -55 (extrap.) | -4.444 | 0.8371 | -0.02955 | 1.053 |
| nmos_slvt | -40 | -4.989 | 0.8319 | -0.03193 | 1.019 |
| nmos_slvt | 0 | -4.199 | 0.8612 | -0.02114 | 0.9819 |
| nmos_slvt | 25 | -5.07 | 0.8539 | -0.02366 | 0.8843 |
| nmos_slvt | 85 | -6.954 | 0.8436 | -0.02625 | 0.6428 |
| nmos_slvt | 125 | -6.545 | 0.862 | -0.01503 | 0.5441 |
| pmos_lvt | -55 (extrap.) | 1.03 | 0.994 | 0.003994 | 0.7839 |
| pmos_lvt | -40 | 1.533 | 1.011 | 0.005403 | 0.7733 |
| pmos_lvt | 0 | 1.459 | 1.006 | 0.004662 | 0.7565 |
| pmos_lvt | 25 | 1.624 | 1.008 | 0.004976 | 0.7674 |
| pmos_lvt | 85 | 2.45 | 1.013 | 0.00737 | 0.8064 |
| pmos_lvt | 125 | 1.022 | 0.9827 | 0.004656 | 0.7672 |
| pmos_rvt | -55 (extrap.) | -4.449 | 0.7822 | -0.00385 | 0.8016 |
| pmos_rvt | -40 | -3.049 | 0.8456 | -0.002476 | 0.7838 |
| pmos_rvt | 0 | 1.005 | 0.9902 | 0.004838 | 0.7678 |
| pmos_rvt | 25 | 1.69 | 1.012 | 0.005401 | 0.7606 |
| pmos_rvt | 85 | 2.107 | 1.014 | 0.006777 | 0.7628 |
| pmos_rvt | 125 | 1.965 | 1.001 | 0.007584 | 0.7755 |
| pmos_slvt | -55 (extrap.) | 0.8141 | 0.9844 | 0.002894 | 0.8036 |
| pmos_slvt | -40 | 1.139 | 0.9895 | 0.004727 | 0.8267 |
| pmos_slvt | 0 | 0.09153 | 0.9639 | -0.002141 | 0.8129 |
| pmos_slvt | 25 | -1.255 | 0.9388 | -0.01055 | 0.7787 |
| pmos_slvt | 85 | -0.3036 | 0.9608 | -0.0006431 | 0.7468 |
| pmos_slvt | 125 | -4.175 | 0.9081 | -0.01635 | 0.6312 |

## Fit convergence (lmfit least_squares; stderr; correlations of the fitted parameters)
| device | temp_c | nfev | stderr_vt0_v | stderr_i_s_a | stderr_n | stderr_sigma | correl |
|---|---|---|---|---|---|---|---|
| nmos_rvt | -55 | 25 | 2.756e-05 | 2.752e-10 | 4.699e-05 | 2.66e-05 | {"ln_is:vt0": 0.959, "ln_is:n": 0.539, "ln_is:sigma": 0.131, "n:vt0": 0.7, "n:sigma": 0.035, "sigma:vt0": 0.256} |
| nmos_rvt | -40 | 20 | 3.087e-05 | 3.188e-10 | 4.493e-05 | 2.48e-05 | {"ln_is:vt0": 0.969, "ln_is:n": 0.577, "ln_is:sigma": 0.151, "n:vt0": 0.708, "n:sigma": 0.059, "sigma:vt0": 0.266} |
| nmos_rvt | 0 | 30 | 3.314e-05 | 3.369e-10 | 4.336e-05 | 3.252e-05 | {"ln_is:vt0": 0.967, "ln_is:n": 0.542, "ln_is:sigma": 0.254, "n:vt0": 0.674, "n:sigma": -0.004, "sigma:vt0": 0.352} |
| nmos_rvt | 25 | 45 | 0.0001565 | 2.338e-09 | 5.618e-05 | 3.505e-05 | {"ln_is:vt0": 0.998, "ln_is:n": 0.691, "ln_is:sigma": -0.222, "n:vt0": 0.73, "n:sigma": -0.166, "sigma:vt0": -0.192} |
| nmos_rvt | 85 | 65 | 3.172e-05 | 2.307e-10 | 7.049e-05 | 3.255e-05 | {"ln_is:vt0": 0.951, "ln_is:n": 0.755, "ln_is:sigma": 0.197, "n:vt0": 0.766, "n:sigma": -0.036, "sigma:vt0": 0.41} |
| nmos_rvt | 125 | 55 | 3.552e-05 | 2.599e-10 | 7.951e-05 | 2.738e-05 | {"ln_is:vt0": 0.963, "ln_is:n": 0.8, "ln_is:sigma": 0.189, "n:vt0": 0.812, "n:sigma": -0.016, "sigma:vt0": 0.369} |
| pmos_rvt | -55 | 126 | 0.0001653 | 8.071e-10 | 0.0001224 | 6.12e-05 | {"ln_is:vt0": 0.996, "ln_is:n": 0.662, "ln_is:sigma": 0.043, "n:vt0": 0.714, "n:sigma": -0.121, "sigma:vt0": 0.061} |
| pmos_rvt | -40 | 116 | 0.000139 | 7.005e-10 | 0.0001258 | 6.166e-05 | {"ln_is:vt0": 0.994, "ln_is:n": 0.666, "ln_is:sigma": 0.107, "n:vt0": 0.728, "n:sigma": -0.034, "sigma:vt0": 0.135} |
| pmos_rvt | 0 | 55 | 8.001e-05 | 4.132e-10 | 0.0001159 | 4.966e-05 | {"ln_is:vt0": 0.986, "ln_is:n": 0.678, "ln_is:sigma": 0.08, "n:vt0": 0.773, "n:sigma": 0.017, "sigma:vt0": 0.135} |
| pmos_rvt | 25 | 50 | 3.979e-05 | 1.672e-10 | 9.694e-05 | 5.425e-05 | {"ln_is:vt0": 0.951, "ln_is:n": 0.738, "ln_is:sigma": -0.208, "n:vt0": 0.869, "n:sigma": -0.038, "sigma:vt0": -0.028} |
| pmos_rvt | 85 | 65 | 4.039e-05 | 1.446e-10 | 0.0001014 | 6.665e-05 | {"ln_is:vt0": 0.933, "ln_is:n": 0.772, "ln_is:sigma": -0.248, "n:vt0": 0.906, "n:sigma": 0.083, "sigma:vt0": 0.027} |
| pmos_rvt | 125 | 60 | 5.028e-05 | 1.438e-10 | 0.0001494 | 9.058e-05 | {"ln_is:vt0": 0.919, "ln_is:n": 0.811, "ln_is:sigma": 0.048, "n:vt0": 0.941, "n:sigma": 0.419, "sigma:vt0": 0.381} |
| nmos_lvt | -55 | 30 | 2.708e-05 | 2.057e-10 | 6.105e-05 | 3.913e-05 | {"ln_is:vt0": 0.945, "ln_is:n": 0.71, "ln_is:sigma": 0.379, "n:vt0": 0.773, "n:sigma": 0.248, "sigma:vt0": 0.588} |
| nmos_lvt | -40 | 50 | 4.322e-05 | 5.497e-10 | 4.455e-05 | 2.494e-05 | {"ln_is:vt0": 0.982, "ln_is:n": 0.499, "ln_is:sigma": 0.153, "n:vt0": 0.618, "n:sigma": 0.013, "sigma:vt0": 0.226} |
| nmos_lvt | 0 | 50 | 3.313e-05 | 2.468e-10 | 6.109e-05 | 3.66e-05 | {"ln_is:vt0": 0.954, "ln_is:n": 0.737, "ln_is:sigma": 0.489, "n:vt0": 0.756, "n:sigma": 0.26, "sigma:vt0": 0.68} |
| nmos_lvt | 25 | 65 | 3.373e-05 | 2.491e-10 | 7.137e-05 | 3.432e-05 | {"ln_is:vt0": 0.949, "ln_is:n": 0.734, "ln_is:sigma": 0.419, "n:vt0": 0.702, "n:sigma": 0.092, "sigma:vt0": 0.641} |
| nmos_lvt | 85 | 60 | 3.67e-05 | 2.869e-10 | 7.971e-05 | 2.157e-05 | {"ln_is:vt0": 0.965, "ln_is:n": 0.806, "ln_is:sigma": 0.385, "n:vt0": 0.799, "n:sigma": 0.145, "sigma:vt0": 0.567} |
| nmos_lvt | 125 | 50 | 4.406e-05 | 3.455e-10 | 0.0001123 | 2.169e-05 | {"ln_is:vt0": 0.979, "ln_is:n": 0.87, "ln_is:sigma": 0.273, "n:vt0": 0.875, "n:sigma": 0.107, "sigma:vt0": 0.406} |
| pmos_lvt | -55 | 85 | 7.325e-05 | 4.322e-10 | 0.000132 | 5.118e-05 | {"ln_is:vt0": 0.985, "ln_is:n": 0.66, "ln_is:sigma": 0.042, "n:vt0": 0.76, "n:sigma": -0.021, "sigma:vt0": 0.095} |
| pmos_lvt | -40 | 90 | 7.37e-05 | 4.216e-10 | 0.0001472 | 5.268e-05 | {"ln_is:vt0": 0.983, "ln_is:n": 0.698, "ln_is:sigma": -0.009, "n:vt0": 0.799, "n:sigma": -0.021, "sigma:vt0": 0.054} |
| pmos_lvt | 0 | 25 | 3.839e-05 | 1.759e-10 | 0.0001021 | 5.782e-05 | {"ln_is:vt0": 0.948, "ln_is:n": 0.719, "ln_is:sigma": -0.201, "n:vt0": 0.86, "n:sigma": -0.035, "sigma:vt0": -0.018} |
| pmos_lvt | 25 | 45 | 3.74e-05 | 1.603e-10 | 9.728e-05 | 5.763e-05 | {"ln_is:vt0": 0.943, "ln_is:n": 0.742, "ln_is:sigma": -0.217, "n:vt0": 0.878, "n:sigma": -0.012, "sigma:vt0": -0.008} |
| pmos_lvt | 85 | 80 | 5.339e-05 | 1.821e-10 | 0.000174 | 8.907e-05 | {"ln_is:vt0": 0.937, "ln_is:n": 0.829, "ln_is:sigma": -0.023, "n:vt0": 0.942, "n:sigma": 0.329, "sigma:vt0": 0.27} |
| pmos_lvt | 125 | 65 | 7.682e-05 | 2.183e-10 | 0.0002825 | 0.0001185 | {"ln_is:vt0": 0.959, "ln_is:n": 0.905, "ln_is:sigma": 0.382, "n:vt0": 0.966, "n:sigma": 0.604, "sigma:vt0": 0.596} |
| nmos_slvt | -55 | 90 | 7.455e-05 | 4.188e-10 | 0.0004591 | 0.0001055 | {"ln_is:vt0": 0.971, "ln_is:n": 0.926, "ln_is:sigma": 0.453, "n:vt0": 0.926, "n:sigma": 0.454, "sigma:vt0": 0.616} |
| nmos_slvt | -40 | 105 | 9.713e-05 | 5.612e-10 | 0.0006584 | 0.0001314 | {"ln_is:vt0": 0.981, "ln_is:n": 0.95, "ln_is:sigma": 0.497, "n:vt0": 0.945, "n:sigma": 0.505, "sigma:vt0": 0.621} |
| nmos_slvt | 0 | 96 | 7.073e-05 | 4.434e-10 | 0.0003459 | 0.000113 | {"ln_is:vt0": 0.966, "ln_is:n": 0.904, "ln_is:sigma": 0.177, "n:vt0": 0.901, "n:sigma": 0.155, "sigma:vt0": 0.372} |
| nmos_slvt | 25 | 98 | 9.01e-05 | 5.738e-10 | 0.0004478 | 0.0001326 | {"ln_is:vt0": 0.974, "ln_is:n": 0.927, "ln_is:sigma": 0.182, "n:vt0": 0.924, "n:sigma": 0.184, "sigma:vt0": 0.351} |
| nmos_slvt | 85 | 90 | 0.0001303 | 8.293e-10 | 0.0005635 | 0.0001601 | {"ln_is:vt0": 0.982, "ln_is:n": 0.947, "ln_is:sigma": 0.368, "n:vt0": 0.948, "n:sigma": 0.394, "sigma:vt0": 0.503} |
| nmos_slvt | 125 | 115 | 0.0005107 | 3.28e-09 | 0.002513 | 0.0005431 | {"ln_is:vt0": 0.998, "ln_is:n": 0.992, "ln_is:sigma": 0.92, "n:vt0": 0.992, "n:sigma": 0.93, "sigma:vt0": 0.941} |
| pmos_slvt | -55 | 100 | 3.068e-05 | 1.315e-10 | 0.000124 | 7.047e-05 | {"ln_is:vt0": 0.918, "ln_is:n": 0.733, "ln_is:sigma": -0.21, "n:vt0": 0.887, "n:sigma": 0.072, "sigma:vt0": 0.069} |
| pmos_slvt | -40 | 80 | 6.34e-05 | 2.293e-10 | 0.0003805 | 0.0001202 | {"ln_is:vt0": 0.959, "ln_is:n": 0.893, "ln_is:sigma": 0.228, "n:vt0": 0.961, "n:sigma": 0.472, "sigma:vt0": 0.45} |
| pmos_slvt | 0 | 80 | 0.000106 | 3.588e-10 | 0.0006697 | 0.0001569 | {"ln_is:vt0": 0.982, "ln_is:n": 0.952, "ln_is:sigma": 0.511, "n:vt0": 0.979, "n:sigma": 0.651, "sigma:vt0": 0.641} |
| pmos_slvt | 25 | 90 | 0.00014 | 4.595e-10 | 0.0009167 | 0.0001937 | {"ln_is:vt0": 0.989, "ln_is:n": 0.97, "ln_is:sigma": 0.655, "n:vt0": 0.984, "n:sigma": 0.749, "sigma:vt0": 0.742} |
| pmos_slvt | 85 | 80 | 9.2e-05 | 2.689e-10 | 0.0004104 | 0.0001578 | {"ln_is:vt0": 0.969, "ln_is:n": 0.928, "ln_is:sigma": 0.526, "n:vt0": 0.972, "n:sigma": 0.697, "sigma:vt0": 0.695} |
| pmos_slvt | 125 | 60 | 9.768e-05 | 2.722e-10 | 0.0004735 | 0.0001535 | {"ln_is:vt0": 0.977, "ln_is:n": 0.949, "ln_is:sigma": 0.534, "n:vt0": 0.964, "n:sigma": 0.632, "sigma:vt0": 0.676} |

## Temperature laws (fitted on -40..125 C; deviation of the law at -55 C, extrapolated, in the last column)
| device | param | law | a | b | max_abs_resid | resid_kind | extrapolated_dev |
|---|---|---|---|---|---|---|---|
| nmos_lvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.2682 | -0.000222 | 0.0007358 | abs | -0.00353 |
| nmos_lvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 3.741e-07 | 0.8878 | 2.419 | % | -7.66 |
| nmos_lvt | n | n(T) = a + b (T - 25 C) | 1.022 | -4.584e-05 | 0.001314 | abs | -0.00341 |
| nmos_lvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02184 | -3.895e-06 | 0.0003906 | abs | -0.000402 |
| nmos_rvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.3356 | -0.00022 | 0.005235 | abs | -0.00412 |
| nmos_rvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 3.634e-07 | 0.8923 | 15.97 | % | -7.42 |
| nmos_rvt | n | n(T) = a + b (T - 25 C) | 1.023 | -2.907e-05 | 0.002222 | abs | -0.00236 |
| nmos_rvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02309 | -6.952e-07 | 0.00187 | abs | -0.00177 |
| nmos_slvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.1994 | -0.0002164 | 0.001261 | abs | -0.00163 |
| nmos_slvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 3.217e-07 | 1.162 | 1.794 | % | -0.669 |
| nmos_slvt | n | n(T) = a + b (T - 25 C) | 1.001 | 7.172e-05 | 0.005709 | abs | 0.000474 |
| nmos_slvt | sigma | sigma(T) = a + b (T - 25 C) | 0.01838 | -3.345e-05 | 0.001186 | abs | -0.00159 |
| pmos_lvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.2458 | -0.0005065 | 0.001456 | abs | -0.00248 |
| pmos_lvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 1.765e-07 | 0.6854 | 1.67 | % | -2.6 |
| pmos_lvt | n | n(T) = a + b (T - 25 C) | 1.023 | 1.691e-05 | 0.00233 | abs | -0.00103 |
| pmos_lvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02579 | 2.354e-05 | 0.0007379 | abs | 0.00092 |
| pmos_rvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.3024 | -0.0004804 | 0.002802 | abs | -0.00469 |
| pmos_rvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 1.582e-07 | 0.9822 | 6.317 | % | -12 |
| pmos_rvt | n | n(T) = a + b (T - 25 C) | 1.019 | 5.914e-05 | 0.002639 | abs | -0.00328 |
| pmos_rvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02507 | 1.875e-05 | 0.000552 | abs | 0.00114 |
| pmos_slvt | vt0 | vt0(T) = a + b (T - 25 C) | 0.1836 | -0.0005324 | 0.002217 | abs | -0.00257 |
| pmos_slvt | i_s | i_s(T) = a (T_K / 298.15 K)^b | 1.738e-07 | 0.6021 | 2.955 | % | -1.24 |
| pmos_slvt | n | n(T) = a + b (T - 25 C) | 1.017 | -7.25e-05 | 0.008355 | abs | -0.000477 |
| pmos_slvt | sigma | sigma(T) = a + b (T - 25 C) | 0.02605 | -1.934e-05 | 0.001211 | abs | -0.00183 |

Residual of `i_s` in %, others absolute (V or unitless). VT0, IS and n are strongly correlated in the fit
(see correlations), which is why the lmfit IS scatters more with temperature than the gm/ID IS.

## Fin scaling (ID of nfin = 3 against 3 x ID of nfin = 1, over the LUT grid, ID > 1 pA)
| device | temp_c | max_abs_dev_pct | median_dev_pct | max_abs_dev_0p30_pct |
|---|---|---|---|---|
| nmos_rvt | 25 | 2.482 | -1.953e-05 | 2.046 |
| pmos_rvt | 25 | 2.815 | -1.56e-05 | 2.112 |
| nmos_lvt | 25 | 1.622 | -2.25e-05 | 1.622 |
| pmos_lvt | 25 | 1.648 | -1.935e-05 | 1.648 |
| nmos_slvt | 25 | 0.01262 | -2.307e-05 | 0.01161 |
| pmos_slvt | 25 | 0.01207 | -2.185e-05 | 0.006751 |

## Plots
![gm/ID R](devices/gmid_R.png) ![gm/ID L](devices/gmid_L.png) ![gm/ID SL](devices/gmid_SL.png)

![params vs T](devices/params_vs_temp.png)

## Golden values and tolerance (`reports/golden/devices_vt0.csv`)
VT0 per device and temperature. Spread of the gm/ID VT0 = max-min over gm/ID sweep steps 0.5, 1, 2 mV (measured
0.03-0.26 mV); spread of the lmfit VT0 = max-min over held-out seeds 1, 2, 3 (measured up to 2.2 mV). Tolerance =
3 x spread, floored at the 1 mV step of the gm/ID sweep. The planted swapped card (nmos_rvt with the nmos_slvt
card) moves VT0 by ~127 mV.
