# Playback: the cells on the ACMX card against BSIM-CMG

Regenerate: `make playback` (after `make devices lib`). Per-point data: `out/reports/playback.csv`. ngspice-45; ACMX card `out/devices/models/acm_<process>_<temp>c.pm`, module `models/acmx.va`.

Every Liberty arc (all four tables) is characterised twice by the same code (`cells.characterise`), once on the kit's BSIM-CMG card and once on the ACMX drop-in card (`ModelSet`), and compared point by point. Part `liberty`: the corner list's cells on their full index grids at the Liberty corners. Part `sweep`: the `sweep_cells` of every flavour at every VDD and temperature of the list, on a 3x3 grid (first and last index slew and load, and the prediction sweep's 20 ps / 1 fF between them; the predictable window of reports/space_report.md reads the delays at that point). ACMX is fitted on single-device DC sweeps and AC capacitances only, so every point here is one the fit never saw. Bound: 5 % worst per arc. Temperatures below -40 C are extrapolated.

Arcs within 5 % (both parts): 1288 of 1614. Failed runs: 108 cell-corners.

## The ACMX card's stated reach

A cell at a Liberty corner is within the reach of its ACMX card (`out/devices/models/acm_<process>_<temp>c.pm`) when the worst |t_ACMX / t_BSIM - 1| over every point of its Liberty arcs (all four tables, the full index grid) is within 5.00 % (gate `playback.arcs`); a failed point leaves it out. Nothing is excluded from the worst: near-zero delays count, and where they set it the cause says so with numbers. The reach is written to `out/devices/models/reach.csv` (process, temp_c, corner, vdd_v, cell, flavour, worst_err, points); the figure `playback.arcs <corner>` is measured on that file and `out/reports/playback.csv` (worst over the cells in reach), and a corner with no cell in reach has no figure. Cells outside stand on reports/unmet.md under 'Left out', with their measured worst error and cause.

**Within the reach: 17 of 28 (cell, corner) pairs.**

| corner | in reach (worst %) | outside (worst %) |
|---|---|---|
| tt_0p70v_25c | INVx1_R 1.36, AOI22xp5_R 2.25, BUFx4_R 2.91 | NAND2xp33_L 19.43, NOR3xp33_SL 41.52, OAI211xp5_SL 156.05, XOR2xp5_L 5.66 |
| tt_0p30v_25c | INVx1_R 2.26, NAND2xp33_L 3.32, NOR3xp33_SL 4.46, AOI22xp5_R 2.26, OAI211xp5_SL 4.65, XOR2xp5_L 2.08, BUFx4_R 1.98 | none |
| ss_0p63v_100c | INVx1_R 0.95, AOI22xp5_R 2.49, XOR2xp5_L 4.67, BUFx4_R 2.04 | NAND2xp33_L 6.81, NOR3xp33_SL 14.20, OAI211xp5_SL 55.48 |
| ff_0p77v_0c | INVx1_R 3.77, AOI22xp5_R 3.12, BUFx4_R 3.97 | NAND2xp33_L 23.85, NOR3xp33_SL 17.29, OAI211xp5_SL 55.11, XOR2xp5_L 8.02 |

Outside the reach, with the measured cause:

- NAND2xp33_ASAP7_75t_L at tt_0p70v_25c: 19.43 %; 4 of 448 points beyond 5 %; 4 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.813 ps); worst point +19.4 % at A->Y cell_fall slew 320 ps load 0.273 fF: t_ACMX 4.067 ps vs t_BSIM 3.405 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %)
- NOR3xp33_ASAP7_75t_SL at tt_0p70v_25c: 41.52 %; 6 of 672 points beyond 5 %; 6 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.11 ps); worst point +41.5 % at A->Y cell_fall slew 320 ps load 0.36 fF: t_ACMX 0.9301 ps vs t_BSIM 0.6573 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %)
- OAI211xp5_ASAP7_75t_SL at tt_0p70v_25c: 156.05 %; 44 of 2240 points beyond 5 %; 40 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.23 ps); the other 4 are not near zero, worst +6.02 % at C when (A1 * A2 * B)->Y cell_fall slew 80 ps load 0.273 fF: t_ACMX 6.992 ps vs t_BSIM 6.595 ps; worst point -156.1 % at C when (A1 * !A2 * B)->Y cell_fall slew 320 ps load 0.36 fF: t_ACMX 0.398 ps vs t_BSIM -0.71 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %)
- XOR2xp5_ASAP7_75t_L at tt_0p70v_25c: 5.66 %; 2 of 1344 points beyond 5 %; 2 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.875 ps); worst point +5.7 % at A when B->Y cell_fall slew 320 ps load 0.273 fF: t_ACMX 16.11 ps vs t_BSIM 15.25 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %)
- NAND2xp33_ASAP7_75t_L at ss_0p63v_100c: 6.81 %; 2 of 448 points beyond 5 %; 2 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.936 ps); worst point +6.8 % at A->Y cell_fall slew 320 ps load 0.259 fF: t_ACMX 14.05 ps vs t_BSIM 13.16 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %)
- NOR3xp33_ASAP7_75t_SL at ss_0p63v_100c: 14.20 %; 9 of 672 points beyond 5 %; 5 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.32 ps); the other 4 are not near zero, worst +8.92 % at C->Y cell_fall slew 320 ps load 0.259 fF: t_ACMX 22.47 ps vs t_BSIM 20.63 ps; worst point +14.2 % at A->Y cell_fall slew 320 ps load 0.259 fF: t_ACMX 7.576 ps vs t_BSIM 6.635 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %)
- OAI211xp5_ASAP7_75t_SL at ss_0p63v_100c: 55.48 %; 37 of 2240 points beyond 5 %; 22 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.6 ps); the other 15 are not near zero, worst +8.37 % at C when (A1 * A2 * B)->Y cell_fall slew 160 ps load 0.36 fF: t_ACMX 10.89 ps vs t_BSIM 10.05 ps; worst point +55.5 % at C when (A1 * A2 * B)->Y cell_fall slew 320 ps load 0.259 fF: t_ACMX 4.489 ps vs t_BSIM 2.887 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %)
- NAND2xp33_ASAP7_75t_L at ff_0p77v_0c: 23.85 %; 14 of 448 points beyond 5 %; 6 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.682 ps); the other 8 are not near zero, worst -5.18 % at A->Y cell_rise slew 5 ps load 23.04 fF: t_ACMX 155.9 ps vs t_BSIM 164.4 ps; worst point +23.8 % at A->Y cell_fall slew 320 ps load 0.72 fF: t_ACMX 2.988 ps vs t_BSIM 2.412 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %)
- NOR3xp33_ASAP7_75t_SL at ff_0p77v_0c: 17.29 %; 6 of 672 points beyond 5 %; 6 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.719 ps); worst point -17.3 % at A->Y cell_fall slew 160 ps load 0.294 fF: t_ACMX 0.3857 ps vs t_BSIM 0.4663 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %)
- OAI211xp5_ASAP7_75t_SL at ff_0p77v_0c: 55.11 %; 112 of 2240 points beyond 5 %; 30 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.661 ps); the other 82 are not near zero, worst +7.45 % at A1->Y cell_rise slew 320 ps load 0.294 fF: t_ACMX 24.61 ps vs t_BSIM 22.9 ps; worst point -55.1 % at A2->Y cell_fall slew 320 ps load 0.294 fF: t_ACMX 0.3417 ps vs t_BSIM 0.7613 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %)
- XOR2xp5_ASAP7_75t_L at ff_0p77v_0c: 8.02 %; 3 of 1344 points beyond 5 %; 3 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.638 ps); worst point +8.0 % at A when B->Y cell_fall slew 320 ps load 0.294 fF: t_ACMX 8.102 ps vs t_BSIM 7.501 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %)

## Spread per process, flavour and VDD (|t_ACMX / t_BSIM - 1|, %)

| process | flavour | VDD (V) | points | median | p95 | worst | arcs over 5 % |
|---|---|---|---|---|---|---|---|
| tt | R | 0.70 | 4736 | 0.95 | 1.81 | 2.91 | 0 / 36 |
| tt | R | 0.60 | 648 | 0.66 | 1.82 | 2.48 | 0 / 18 |
| tt | R | 0.50 | 648 | 0.55 | 2.73 | 3.09 | 0 / 18 |
| tt | R | 0.40 | 648 | 0.81 | 2.32 | 2.82 | 0 / 18 |
| tt | R | 0.35 | 648 | 1.16 | 2.30 | 2.79 | 0 / 18 |
| tt | R | 0.30 | 7752 | 0.57 | 1.87 | 2.81 | 0 / 36 |
| tt | R | 0.25 | 648 | 1.20 | 1.98 | 2.46 | 0 / 18 |
| tt | R | 0.20 | 648 | 1.25 | 2.66 | 3.31 | 0 / 18 |
| tt | R | 0.15 | 648 | 1.88 | 5.42 | 6.52 | 4 / 18 |
| tt | L | 0.70 | 2440 | 0.99 | 2.37 | 242.56 | 8 / 26 |
| tt | L | 0.60 | 648 | 0.55 | 1.31 | 8.91 | 2 / 18 |
| tt | L | 0.50 | 648 | 0.54 | 2.49 | 3.29 | 0 / 18 |
| tt | L | 0.40 | 648 | 0.66 | 2.89 | 3.54 | 0 / 18 |
| tt | L | 0.35 | 648 | 0.81 | 2.83 | 3.33 | 0 / 18 |
| tt | L | 0.30 | 3272 | 0.49 | 2.36 | 3.32 | 0 / 26 |
| tt | L | 0.25 | 648 | 0.69 | 2.34 | 2.63 | 0 / 18 |
| tt | L | 0.20 | 648 | 1.03 | 1.94 | 2.09 | 0 / 18 |
| tt | L | 0.15 | 648 | 1.36 | 2.57 | 3.16 | 0 / 18 |
| tt | SL | 0.70 | 3560 | 1.18 | 3.07 | 236.19 | 25 / 31 |
| tt | SL | 0.60 | 648 | 0.58 | 2.99 | 154.93 | 15 / 18 |
| tt | SL | 0.50 | 648 | 0.57 | 2.39 | 199.86 | 9 / 18 |
| tt | SL | 0.40 | 648 | 0.76 | 2.66 | 7.64 | 1 / 18 |
| tt | SL | 0.35 | 648 | 0.81 | 2.60 | 3.86 | 0 / 18 |
| tt | SL | 0.30 | 4808 | 1.01 | 2.58 | 4.65 | 0 / 31 |
| tt | SL | 0.25 | 648 | 1.05 | 3.11 | 3.80 | 0 / 18 |
| tt | SL | 0.20 | 648 | 0.98 | 2.74 | 3.26 | 0 / 18 |
| tt | SL | 0.15 | 648 | 0.75 | 2.12 | 2.34 | 0 / 18 |
| ss | R | 0.70 | 648 | 0.71 | 1.75 | 2.24 | 0 / 18 |
| ss | R | 0.63 | 4088 | 0.85 | 1.47 | 2.49 | 0 / 18 |
| ss | R | 0.60 | 648 | 0.66 | 1.81 | 2.52 | 0 / 18 |
| ss | R | 0.50 | 648 | 0.57 | 2.73 | 3.02 | 0 / 18 |
| ss | R | 0.40 | 648 | 0.89 | 2.21 | 2.52 | 0 / 18 |
| ss | R | 0.35 | 648 | 1.11 | 2.14 | 2.43 | 0 / 18 |
| ss | R | 0.30 | 648 | 1.07 | 2.20 | 3.04 | 0 / 18 |
| ss | R | 0.25 | 648 | 1.19 | 2.06 | 3.05 | 0 / 18 |
| ss | R | 0.20 | 648 | 1.26 | 3.91 | 7.78 | 1 / 18 |
| ss | R | 0.15 | 648 | 2.30 | 7.58 | 9.06 | 6 / 18 |
| ss | L | 0.70 | 648 | 0.82 | 2.69 | 14.64 | 4 / 18 |
| ss | L | 0.63 | 1792 | 0.92 | 1.48 | 6.81 | 1 / 8 |
| ss | L | 0.60 | 648 | 0.54 | 1.31 | 4.92 | 0 / 18 |
| ss | L | 0.50 | 648 | 0.58 | 2.58 | 3.26 | 0 / 18 |
| ss | L | 0.40 | 648 | 0.68 | 2.80 | 3.34 | 0 / 18 |
| ss | L | 0.35 | 648 | 0.79 | 2.70 | 3.07 | 0 / 18 |
| ss | L | 0.30 | 648 | 1.23 | 2.58 | 3.04 | 0 / 18 |
| ss | L | 0.25 | 648 | 0.80 | 2.49 | 3.06 | 0 / 18 |
| ss | L | 0.20 | 648 | 1.03 | 2.04 | 2.70 | 0 / 18 |
| ss | L | 0.15 | 648 | 1.30 | 2.98 | 3.68 | 0 / 18 |
| ss | SL | 0.70 | 216 | 0.91 | 3.75 | 301.97 | 18 / 18 |
| ss | SL | 0.63 | 2912 | 0.97 | 2.59 | 55.48 | 12 / 13 |
| ss | SL | 0.60 | 216 | 0.55 | 3.12 | 170.08 | 18 / 18 |
| ss | SL | 0.50 | 216 | 0.52 | 2.81 | 18.30 | 16 / 18 |
| ss | SL | 0.40 | 216 | 0.83 | 1.93 | 3.90 | 12 / 18 |
| ss | SL | 0.35 | 216 | 0.85 | 1.78 | 3.13 | 12 / 18 |
| ss | SL | 0.30 | 216 | 0.68 | 2.16 | 2.78 | 12 / 18 |
| ss | SL | 0.25 | 216 | 0.84 | 2.11 | 2.23 | 12 / 18 |
| ss | SL | 0.20 | 216 | 0.93 | 1.78 | 1.85 | 12 / 18 |
| ss | SL | 0.15 | 216 | 0.61 | 1.12 | 1.31 | 12 / 18 |
| ff | R | 0.77 | 4088 | 0.77 | 1.91 | 3.97 | 0 / 18 |
| ff | R | 0.70 | 540 | 0.48 | 1.46 | 3.64 | 3 / 18 |
| ff | R | 0.60 | 540 | 0.64 | 1.88 | 2.59 | 3 / 18 |
| ff | R | 0.50 | 540 | 0.64 | 2.77 | 3.34 | 3 / 18 |
| ff | R | 0.40 | 540 | 0.73 | 2.54 | 3.19 | 3 / 18 |
| ff | R | 0.35 | 540 | 1.06 | 2.53 | 3.21 | 3 / 18 |
| ff | R | 0.30 | 540 | 0.85 | 2.44 | 3.04 | 3 / 18 |
| ff | R | 0.25 | 540 | 1.07 | 2.23 | 2.33 | 3 / 18 |
| ff | R | 0.20 | 540 | 1.00 | 1.85 | 3.99 | 3 / 18 |
| ff | R | 0.15 | 540 | 1.50 | 4.23 | 4.33 | 3 / 18 |
| ff | L | 0.77 | 1792 | 0.77 | 2.76 | 23.85 | 3 / 8 |
| ff | L | 0.70 | 648 | 0.73 | 1.97 | 101.25 | 7 / 18 |
| ff | L | 0.60 | 648 | 0.59 | 1.40 | 19.49 | 2 / 18 |
| ff | L | 0.50 | 648 | 0.69 | 2.55 | 4.32 | 0 / 18 |
| ff | L | 0.40 | 648 | 0.69 | 2.87 | 3.91 | 0 / 18 |
| ff | L | 0.35 | 648 | 0.73 | 2.91 | 3.85 | 0 / 18 |
| ff | L | 0.30 | 648 | 1.12 | 2.85 | 3.80 | 0 / 18 |
| ff | L | 0.25 | 648 | 0.78 | 2.43 | 3.19 | 0 / 18 |
| ff | L | 0.20 | 648 | 0.82 | 2.31 | 2.47 | 0 / 18 |
| ff | L | 0.15 | 648 | 1.18 | 2.11 | 2.75 | 0 / 18 |
| ff | SL | 0.77 | 2912 | 1.19 | 4.58 | 55.11 | 12 / 13 |
| ff | SL | 0.70 | 540 | 0.76 | 3.24 | 22.71 | 12 / 18 |
| ff | SL | 0.60 | 540 | 0.64 | 3.75 | 679.55 | 18 / 18 |
| ff | SL | 0.50 | 540 | 0.65 | 2.58 | 49.07 | 12 / 18 |
| ff | SL | 0.40 | 540 | 0.83 | 2.46 | 16.76 | 6 / 18 |
| ff | SL | 0.35 | 540 | 0.95 | 2.44 | 4.77 | 3 / 18 |
| ff | SL | 0.30 | 540 | 0.83 | 2.63 | 3.85 | 3 / 18 |
| ff | SL | 0.25 | 540 | 0.74 | 3.09 | 4.25 | 3 / 18 |
| ff | SL | 0.20 | 540 | 0.83 | 2.58 | 3.73 | 3 / 18 |
| ff | SL | 0.15 | 540 | 0.81 | 2.69 | 3.33 | 3 / 18 |

![histograms per flavour and VDD](playback/hist.png)

## Per process and temperature (sweep part, worst |error| % over both cells, all tables)

| process | flavour | temperature | 0.70 V | 0.60 V | 0.50 V | 0.40 V | 0.35 V | 0.30 V | 0.25 V | 0.20 V | 0.15 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | R | -55 C (extrapolated) | 2.2 | 2.5 | 3.1 | 2.3 | 1.7 | 2.0 | 2.5 | 3.3 | 6.5 |
| tt | R | -40 C | 2.0 | 2.2 | 3.1 | 2.3 | 1.8 | 1.6 | 2.0 | 2.4 | 5.1 |
| tt | R | 0 C | 1.6 | 2.0 | 3.0 | 2.6 | 2.4 | 1.4 | 1.9 | 1.5 | 2.9 |
| tt | R | 25 C | 1.6 | 1.9 | 3.0 | 2.7 | 2.6 | 2.3 | 2.1 | 1.7 | 1.9 |
| tt | R | 85 C | 2.0 | 1.5 | 2.6 | 2.8 | 2.8 | 2.8 | 2.1 | 1.9 | 2.0 |
| tt | R | 125 C | 2.7 | 1.4 | 2.2 | 2.6 | 2.6 | 2.6 | 2.4 | 1.7 | 2.2 |
| tt | L | -55 C (extrapolated) | 7.0 | 2.6 | 3.3 | 3.5 | 3.2 | 2.7 | 1.2 | 1.7 | 3.2 |
| tt | L | -40 C | 7.4 | 2.5 | 3.2 | 3.5 | 3.3 | 3.0 | 1.1 | 2.0 | 2.8 |
| tt | L | 0 C | 9.6 | 2.9 | 2.9 | 3.4 | 3.2 | 3.2 | 2.5 | 1.6 | 2.2 |
| tt | L | 25 C | 11.8 | 3.4 | 2.7 | 3.3 | 3.3 | 3.3 | 2.6 | 1.6 | 1.8 |
| tt | L | 85 C | 34.7 | 5.7 | 2.2 | 2.6 | 2.5 | 2.5 | 2.6 | 2.1 | 1.2 |
| tt | L | 125 C | 242.6 | 8.9 | 3.0 | 2.0 | 2.1 | 2.1 | 1.9 | 1.7 | 1.1 |
| tt | SL | -55 C (extrapolated) | 24.8 | 76.2 | 4.6 | 3.7 | 3.9 | 3.9 | 3.7 | 1.5 | 2.1 |
| tt | SL | -40 C | 29.0 | 154.9 | 5.1 | 3.5 | 3.7 | 3.7 | 3.8 | 1.7 | 2.3 |
| tt | SL | 0 C | 74.2 | 70.0 | 7.5 | 3.1 | 3.2 | 3.3 | 3.5 | 3.3 | 1.5 |
| tt | SL | 25 C | 236.2 | 36.3 | 10.5 | 2.8 | 2.9 | 2.9 | 3.1 | 3.2 | 1.0 |
| tt | SL | 85 C | 37.3 | 26.2 | 35.9 | 4.5 | 2.8 | 2.5 | 2.0 | 1.9 | 1.3 |
| tt | SL | 125 C | 22.5 | 134.3 | 199.9 | 7.6 | 3.7 | 3.3 | 2.4 | 1.7 | 1.5 |
| ss | R | -55 C (extrapolated) | 2.2 | 2.5 | 3.0 | 2.2 | 1.6 | 3.0 | 3.0 | 7.8 | 9.1 |
| ss | R | -40 C | 2.0 | 2.3 | 3.0 | 2.1 | 1.6 | 2.6 | 1.7 | 3.7 | 7.1 |
| ss | R | 0 C | 1.9 | 1.9 | 3.0 | 2.3 | 2.2 | 1.5 | 1.5 | 1.8 | 3.7 |
| ss | R | 25 C | 1.9 | 1.7 | 2.9 | 2.5 | 2.3 | 2.2 | 1.9 | 1.4 | 2.4 |
| ss | R | 85 C | 1.8 | 1.5 | 2.5 | 2.5 | 2.4 | 2.5 | 2.2 | 1.7 | 1.8 |
| ss | R | 125 C | 2.1 | 1.4 | 2.1 | 2.3 | 2.3 | 2.3 | 2.3 | 1.8 | 1.9 |
| ss | L | -55 C (extrapolated) | 4.2 | 2.1 | 3.3 | 3.3 | 3.0 | 2.5 | 1.9 | 1.3 | 3.7 |
| ss | L | -40 C | 4.3 | 2.0 | 3.2 | 3.3 | 3.0 | 2.8 | 1.6 | 1.8 | 2.5 |
| ss | L | 0 C | 5.1 | 2.1 | 2.9 | 3.3 | 3.1 | 3.0 | 2.7 | 2.7 | 1.3 |
| ss | L | 25 C | 5.9 | 2.4 | 2.7 | 3.1 | 3.0 | 3.0 | 3.1 | 2.7 | 1.6 |
| ss | L | 85 C | 9.5 | 3.7 | 2.1 | 2.5 | 2.5 | 2.5 | 2.6 | 2.4 | 1.7 |
| ss | L | 125 C | 14.6 | 4.9 | 2.0 | 2.0 | 2.0 | 1.9 | 1.8 | 1.7 | 1.9 |
| ss | SL | -55 C (extrapolated) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ss | SL | -40 C | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ss | SL | 0 C | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ss | SL | 25 C | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ss | SL | 85 C | 26.9 | 170.1 | 10.3 | 2.8 | 2.4 | 2.2 | 2.1 | 1.8 | 1.3 |
| ss | SL | 125 C | 302.0 | 34.1 | 18.3 | 3.9 | 3.1 | 2.8 | 2.2 | 1.8 | 1.2 |
| ff | R | -55 C (extrapolated) | 2.2 | 2.6 | 3.3 | 2.7 | 1.8 | 2.3 | 2.2 | 4.0 | 4.3 |
| ff | R | -40 C | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ff | R | 0 C | 1.6 | 2.3 | 3.3 | 3.1 | 2.9 | 1.3 | 2.3 | 1.6 | 2.2 |
| ff | R | 25 C | 1.9 | 2.1 | 3.3 | 3.2 | 3.0 | 2.1 | 1.3 | 1.8 | 1.9 |
| ff | R | 85 C | 2.7 | 1.7 | 2.8 | 3.2 | 3.2 | 3.0 | 1.7 | 1.4 | 2.2 |
| ff | R | 125 C | 3.6 | 1.8 | 2.5 | 2.9 | 2.9 | 2.9 | 2.3 | 1.1 | 2.5 |
| ff | L | -55 C (extrapolated) | 14.4 | 3.0 | 3.3 | 3.9 | 3.7 | 3.0 | 1.8 | 2.1 | 2.8 |
| ff | L | -40 C | 16.6 | 3.1 | 3.3 | 3.9 | 3.8 | 3.4 | 1.4 | 2.5 | 2.4 |
| ff | L | 0 C | 33.8 | 4.0 | 3.0 | 3.8 | 3.9 | 3.8 | 2.4 | 2.1 | 1.9 |
| ff | L | 25 C | 101.3 | 4.9 | 2.8 | 3.7 | 3.8 | 3.8 | 3.1 | 1.6 | 2.2 |
| ff | L | 85 C | 30.6 | 10.2 | 3.1 | 3.0 | 3.1 | 3.3 | 3.2 | 1.9 | 1.6 |
| ff | L | 125 C | 18.7 | 19.5 | 4.3 | 2.3 | 2.4 | 2.5 | 2.4 | 1.8 | 0.9 |
| ff | SL | -55 C (extrapolated) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ff | SL | -40 C | 22.7 | 15.6 | 7.2 | 3.0 | 3.0 | 3.3 | 3.8 | 1.6 | 3.3 |
| ff | SL | 0 C | 18.5 | 24.8 | 16.2 | 2.6 | 3.1 | 3.7 | 4.2 | 3.4 | 1.8 |
| ff | SL | 25 C | 15.7 | 59.1 | 32.1 | 3.2 | 3.0 | 3.5 | 4.0 | 3.7 | 1.0 |
| ff | SL | 85 C | 13.1 | 679.5 | 49.1 | 7.8 | 3.2 | 2.6 | 2.7 | 2.7 | 1.7 |
| ff | SL | 125 C | 22.7 | 46.8 | 33.0 | 16.8 | 4.8 | 3.9 | 2.6 | 1.6 | 1.9 |

## Liberty arcs at the Liberty corners (worst |error| % per arc, all four tables)

| cell | corner | pin | related_pin | worst % | worst table |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y | A | 1.36 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | Y | A | 19.43 | cell_fall |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | Y | B | 2.59 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | A | 41.52 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | B | 7.38 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | C | 7.46 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * !B1 * !B2) | 2.00 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * !B1 * B2) | 2.14 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * B1 * !B2) | 2.04 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 | 2.14 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * !B1 * !B2) | 2.00 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * !B1 * B2) | 2.04 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * B1 * !B2) | 2.07 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 | 2.04 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (!A1 * !A2 * B2) | 2.08 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (!A1 * A2 * B2) | 2.25 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (A1 * !A2 * B2) | 2.10 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 | 2.25 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (!A1 * !A2 * B1) | 1.92 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (!A1 * A2 * B1) | 2.12 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (A1 * !A2 * B1) | 1.94 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 | 2.12 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | A1 | 4.54 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | A2 | 3.03 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (!A1 * A2 * C) | 9.51 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (A1 * !A2 * C) | 7.99 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (A1 * A2 * C) | 8.62 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B | 7.99 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (!A1 * A2 * B) | 49.91 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (A1 * !A2 * B) | 156.05 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (A1 * A2 * B) | 56.69 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C | 156.05 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A when !B | 3.00 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A when B | 5.66 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A | 3.00 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B when !A | 2.62 | rise_transition |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B when A | 3.82 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B | 2.71 | cell_rise |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | Y | A | 2.91 | fall_transition |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | Y | A | 2.26 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | Y | A | 3.32 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | Y | B | 2.99 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | A | 3.26 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | B | 3.89 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | C | 4.46 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * !B1 * !B2) | 1.50 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * !B1 * B2) | 2.26 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * B1 * !B2) | 2.05 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 | 2.26 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * !B1 * !B2) | 1.46 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * !B1 * B2) | 1.94 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * B1 * !B2) | 1.86 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 | 1.94 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (!A1 * !A2 * B2) | 2.21 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (!A1 * A2 * B2) | 2.03 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (A1 * !A2 * B2) | 1.94 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 | 2.03 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (!A1 * !A2 * B1) | 2.01 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (!A1 * A2 * B1) | 1.92 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (A1 * !A2 * B1) | 1.85 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 | 1.92 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | A1 | 2.39 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | A2 | 2.33 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (!A1 * A2 * C) | 3.57 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (A1 * !A2 * C) | 3.60 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (A1 * A2 * C) | 4.13 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B | 4.13 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (!A1 * A2 * B) | 4.15 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (A1 * !A2 * B) | 4.17 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (A1 * A2 * B) | 4.65 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C | 4.65 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A when !B | 2.08 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A when B | 1.72 | fall_transition |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A | 1.72 | fall_transition |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B when !A | 2.03 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B when A | 1.45 | fall_transition |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B | 1.45 | fall_transition |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | Y | A | 1.98 | cell_rise |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y | A | 0.95 | rise_transition |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | Y | A | 6.81 | cell_fall |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | Y | B | 1.38 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | A | 14.20 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | B | 9.34 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | C | 8.92 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * !B1 * !B2) | 2.41 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * !B1 * B2) | 2.21 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * B1 * !B2) | 2.33 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 | 2.21 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * !B1 * !B2) | 2.49 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * !B1 * B2) | 2.34 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * B1 * !B2) | 2.47 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 | 2.34 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (!A1 * !A2 * B2) | 1.50 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (!A1 * A2 * B2) | 1.57 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (A1 * !A2 * B2) | 1.49 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 | 1.57 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (!A1 * !A2 * B1) | 1.49 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (!A1 * A2 * B1) | 1.49 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (A1 * !A2 * B1) | 1.48 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 | 1.49 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | A1 | 5.76 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | A2 | 4.47 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (!A1 * A2 * C) | 8.58 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (A1 * !A2 * C) | 7.57 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (A1 * A2 * C) | 8.07 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B | 7.57 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (!A1 * A2 * B) | 54.44 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (A1 * !A2 * B) | 31.66 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (A1 * A2 * B) | 55.48 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C | 31.66 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A when !B | 2.40 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A when B | 4.67 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A | 2.40 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B when !A | 1.79 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B when A | 3.68 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B | 1.79 | cell_fall |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | Y | A | 2.04 | fall_transition |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y | A | 3.77 | cell_rise |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | Y | A | 23.85 | cell_fall |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | Y | B | 5.17 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | Y | A | 17.29 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | Y | B | 4.31 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | Y | C | 7.18 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 when (A2 * !B1 * !B2) | 1.76 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 when (A2 * !B1 * B2) | 2.50 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 when (A2 * B1 * !B2) | 1.83 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 | 1.79 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 when (A1 * !B1 * !B2) | 2.27 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 when (A1 * !B1 * B2) | 1.92 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 when (A1 * B1 * !B2) | 2.29 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 | 1.92 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 when (!A1 * !A2 * B2) | 2.17 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 when (!A1 * A2 * B2) | 3.12 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 when (A1 * !A2 * B2) | 2.23 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 | 3.12 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (!A1 * !A2 * B1) | 1.77 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (!A1 * A2 * B1) | 2.13 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (A1 * !A2 * B1) | 1.87 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 | 2.13 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | A1 | 7.45 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | A2 | 55.11 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (!A1 * A2 * C) | 5.70 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (A1 * !A2 * C) | 5.69 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (A1 * A2 * C) | 5.82 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B | 5.82 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (!A1 * A2 * B) | 50.26 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (A1 * !A2 * B) | 19.71 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (A1 * A2 * B) | 39.64 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C | 19.71 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A when !B | 3.20 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A when B | 8.02 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A | 3.20 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B when !A | 3.64 | fall_transition |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B when A | 4.63 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B | 4.04 | cell_rise |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | Y | A | 3.97 | fall_transition |

## Where the bound is missed: measured cause at the worst point of each flavour, temperature and VDD

- tt R -55 C (extrapolated) 0.15 V: +6.5 % (NAND2xp33_ASAP7_75t_R cell_fall slew 5 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.15 V, VDS = 0.07 V (magnitudes; the device table's point nearest VDD, VDD/2) -5.5 % (ID 4.72e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -1.0 %; median Cgg fit error 2.3 %
- tt R -40 C 0.15 V: +5.1 % (INVx1_ASAP7_75t_R cell_fall slew 20 ps load 46.08 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.15 V, VDS = 0.07 V (magnitudes; the device table's point nearest VDD, VDD/2) -4.2 % (ID 1.08e-10 A/fin (below the 1 nA fit floor: not fitted)); other polarity -3.0 %; median Cgg fit error 2.4 %
- tt L -55 C (extrapolated) 0.70 V: +7.0 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 9.41 ps, t_ACMX = 10.1 ps, |dt| = 0.661 ps = 0.17 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 4.09e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.0 %
- tt L -40 C 0.70 V: +7.4 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 8.93 ps, t_ACMX = 9.59 ps, |dt| = 0.663 ps = 0.17 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.3 % (ID 4.02e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.2 %
- tt L 0 C 0.70 V: +9.6 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.21 ps, t_ACMX = 7.9 ps, |dt| = 0.689 ps = 0.17 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.8 % (ID 3.86e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.3 %
- tt L 25 C 0.70 V: +11.8 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 5.9 ps, t_ACMX = 6.6 ps, |dt| = 0.698 ps = 0.17 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %
- tt L 85 C 0.70 V: +34.7 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.29 ps, t_ACMX = 3.09 ps, |dt| = 0.796 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 3.6e-05 A/fin); other polarity +3.6 %; median Cgg fit error 3.1 %
- tt L 85 C 0.60 V: +5.7 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 14.4 ps, t_ACMX = 15.2 ps, |dt| = 0.817 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 2.72e-05 A/fin); other polarity +2.3 %; median Cgg fit error 3.1 %
- tt L 125 C 0.70 V: -242.6 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.377 ps, t_ACMX = 0.538 ps, |dt| = 0.915 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 3.5e-05 A/fin); other polarity +3.3 %; median Cgg fit error 3.1 %
- tt L 125 C 0.60 V: +8.9 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.8 ps, t_ACMX = 11.7 ps, |dt| = 0.958 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 2.65e-05 A/fin); other polarity +2.3 %; median Cgg fit error 3.1 %
- tt SL -55 C (extrapolated) 0.70 V: +24.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 3.43 ps, t_ACMX = 4.28 ps, |dt| = 0.85 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +0.9 % (ID 4.53e-05 A/fin); other polarity +4.1 %; median Cgg fit error 3.8 %
- tt SL -55 C (extrapolated) 0.60 V: +76.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.24 ps, t_ACMX = 2.18 ps, |dt| = 0.945 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.4 % (ID 3.61e-05 A/fin); other polarity +2.4 %; median Cgg fit error 3.8 %
- tt SL -40 C 0.70 V: +29.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 3.07 ps, t_ACMX = 3.96 ps, |dt| = 0.889 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.3 % (ID 4.46e-05 A/fin); other polarity +4.1 %; median Cgg fit error 3.7 %
- tt SL -40 C 0.60 V: +154.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.63 ps, t_ACMX = 1.61 ps, |dt| = 0.977 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.7 % (ID 3.55e-05 A/fin); other polarity +2.4 %; median Cgg fit error 3.7 %
- tt SL -40 C 0.50 V: +5.1 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 16.1 ps, t_ACMX = 16.9 ps, |dt| = 0.828 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 2.54e-05 A/fin); other polarity +1.5 %; median Cgg fit error 3.7 %
- tt SL 0 C 0.70 V: +74.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.404 ps, t_ACMX = 0.704 ps, |dt| = 0.3 ps = 0.075 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.8 % (ID 4.29e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.7 %
- tt SL 0 C 0.60 V: -70.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.5 ps, t_ACMX = -0.451 ps, |dt| = 1.05 ps = 0.26 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 3.41e-05 A/fin); other polarity +2.2 %; median Cgg fit error 3.7 %
- tt SL 0 C 0.50 V: +7.5 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 12.3 ps, t_ACMX = 13.2 ps, |dt| = 0.925 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.45e-05 A/fin); other polarity +1.8 %; median Cgg fit error 3.7 %
- tt SL 25 C 0.70 V: +236.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 0.426 ps, t_ACMX = 1.43 ps, |dt| = 1.01 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- tt SL 25 C 0.60 V: -36.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -3.12 ps, t_ACMX = -1.99 ps, |dt| = 1.13 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.2 % (ID 3.33e-05 A/fin); other polarity +2.2 %; median Cgg fit error 3.8 %
- tt SL 25 C 0.50 V: +10.5 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 9.82 ps, t_ACMX = 10.8 ps, |dt| = 1.03 ps = 0.26 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 2.4e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 85 C 0.70 V: -37.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -3.03 ps, t_ACMX = -1.9 ps, |dt| = 1.13 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.01e-05 A/fin); other polarity +3.1 %; median Cgg fit error 3.8 %
- tt SL 85 C 0.60 V: +26.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.83 ps, t_ACMX = 3.57 ps, |dt| = 0.741 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 3.17e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 85 C 0.50 V: +35.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 3.56 ps, t_ACMX = 4.84 ps, |dt| = 1.28 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.7 % (ID 2.3e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.70 V: -22.5 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -5.63 ps, t_ACMX = -4.36 ps, |dt| = 1.27 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.7 % (ID 3.9e-05 A/fin); other polarity +2.7 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.60 V: +134.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.75 ps, t_ACMX = 1.76 ps, |dt| = 1.01 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 3.09e-05 A/fin); other polarity +1.8 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.50 V: -199.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.752 ps, t_ACMX = 0.751 ps, |dt| = 1.5 ps = 0.38 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 2.25e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.40 V: +7.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 14.5 ps, t_ACMX = 15.6 ps, |dt| = 1.11 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.40 V, VDS = 0.20 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 1.43e-05 A/fin); other polarity +2.8 %; median Cgg fit error 3.8 %
- ss R -55 C (extrapolated) 0.20 V: +7.8 % (NAND2xp33_ASAP7_75t_R cell_fall slew 20 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.20 V, VDS = 0.10 V (magnitudes; the device table's point nearest VDD, VDD/2) -4.5 % (ID 3.71e-10 A/fin (below the 1 nA fit floor: not fitted)); other polarity -2.6 %; median Cgg fit error 2.0 %
- ss R -55 C (extrapolated) 0.15 V: +9.1 % (NAND2xp33_ASAP7_75t_R cell_fall slew 5 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.15 V, VDS = 0.07 V (magnitudes; the device table's point nearest VDD, VDD/2) -4.5 % (ID 2.56e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -1.7 %; median Cgg fit error 2.0 %
- ss R -40 C 0.15 V: +7.1 % (NAND2xp33_ASAP7_75t_R cell_fall slew 5 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.15 V, VDS = 0.07 V (magnitudes; the device table's point nearest VDD, VDD/2) -5.9 % (ID 6.09e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -3.7 %; median Cgg fit error 2.1 %
- ss L 0 C 0.70 V: +5.1 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 14.2 ps, t_ACMX = 14.9 ps, |dt| = 0.726 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.2 % (ID 3.08e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.0 %
- ss L 25 C 0.70 V: +5.9 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 12.9 ps, t_ACMX = 13.6 ps, |dt| = 0.762 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 3.01e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.0 %
- ss L 85 C 0.70 V: +9.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 9.1 ps, t_ACMX = 9.97 ps, |dt| = 0.867 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.88e-05 A/fin); other polarity +3.6 %; median Cgg fit error 3.2 %
- ss L 125 C 0.70 V: +14.6 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 6.22 ps, t_ACMX = 7.13 ps, |dt| = 0.911 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 2.81e-05 A/fin); other polarity +3.3 %; median Cgg fit error 3.0 %
- ss SL -55 C (extrapolated) 0.70 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card
- ss SL -55 C (extrapolated) 0.60 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card
- ss SL -55 C (extrapolated) 0.50 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card
- ss SL -55 C (extrapolated) 0.40 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card
- ss SL -55 C (extrapolated) 0.35 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card
- ss SL -55 C (extrapolated) 0.30 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card
- ss SL -55 C (extrapolated) 0.25 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card
- ss SL -55 C (extrapolated) 0.20 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card
- ss SL -55 C (extrapolated) 0.15 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 22.2), saturated), left out of the card
- ss SL -40 C 0.70 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card
- ss SL -40 C 0.60 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card
- ss SL -40 C 0.50 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card
- ss SL -40 C 0.40 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card
- ss SL -40 C 0.35 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card
- ss SL -40 C 0.30 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card
- ss SL -40 C 0.25 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card
- ss SL -40 C 0.20 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card
- ss SL -40 C 0.15 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss -40 C (ACMX held-out, worst 5.02 % (<= 5.00 %), worst held-out point VGS = 0.695 V, VDS = 0.700 V, strong inversion (q_S = 20.9), saturated), left out of the card
- ss SL 0 C 0.70 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card
- ss SL 0 C 0.60 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card
- ss SL 0 C 0.50 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card
- ss SL 0 C 0.40 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card
- ss SL 0 C 0.35 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card
- ss SL 0 C 0.30 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card
- ss SL 0 C 0.25 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card
- ss SL 0 C 0.20 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card
- ss SL 0 C 0.15 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 0 C (ACMX held-out, worst 5.27 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 18.7), saturated), left out of the card
- ss SL 25 C 0.70 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card
- ss SL 25 C 0.60 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card
- ss SL 25 C 0.50 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card
- ss SL 25 C 0.40 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card
- ss SL 25 C 0.35 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card
- ss SL 25 C 0.30 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card
- ss SL 25 C 0.25 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card
- ss SL 25 C 0.20 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card
- ss SL 25 C 0.15 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ss 25 C (ACMX held-out, worst 5.18 % (<= 5.00 %), worst held-out point VGS = 0.700 V, VDS = 0.695 V, strong inversion (q_S = 17.6), saturated), left out of the card
- ss SL 85 C 0.70 V: +26.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.18 ps, t_ACMX = 2.77 ps, |dt| = 0.588 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 3.23e-05 A/fin); other polarity +3.2 %; median Cgg fit error 2.3 %
- ss SL 85 C 0.60 V: -170.1 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.781 ps, t_ACMX = 0.547 ps, |dt| = 1.33 ps = 0.33 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.5 % (ID 2.55e-05 A/fin); other polarity +1.9 %; median Cgg fit error 2.3 %
- ss SL 85 C 0.50 V: +10.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 12.3 ps, t_ACMX = 13.6 ps, |dt| = 1.27 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.8 % (ID 1.83e-05 A/fin); other polarity +1.8 %; median Cgg fit error 2.3 %
- ss SL 125 C 0.70 V: +302.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.242 ps, t_ACMX = 0.973 ps, |dt| = 0.731 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 3.15e-05 A/fin); other polarity +2.7 %; median Cgg fit error 2.2 %
- ss SL 125 C 0.60 V: -34.1 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -4.29 ps, t_ACMX = -2.83 ps, |dt| = 1.46 ps = 0.37 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.5 % (ID 2.49e-05 A/fin); other polarity +1.7 %; median Cgg fit error 2.2 %
- ss SL 125 C 0.50 V: +18.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.66 ps, t_ACMX = 9.06 ps, |dt| = 1.4 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.7 % (ID 1.79e-05 A/fin); other polarity +1.7 %; median Cgg fit error 2.2 %
- ff R -40 C 0.70 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.60 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.50 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.40 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.35 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.30 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.25 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.20 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.15 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff L -55 C (extrapolated) 0.70 V: +14.4 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 3.94 ps, t_ACMX = 4.5 ps, |dt| = 0.566 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.2 % (ID 5.15e-05 A/fin); other polarity +3.9 %; median Cgg fit error 4.4 %
- ff L -40 C 0.70 V: +16.6 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 3.44 ps, t_ACMX = 4.01 ps, |dt| = 0.571 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.5 % (ID 5.06e-05 A/fin); other polarity +4.0 %; median Cgg fit error 4.4 %
- ff L 0 C 0.70 V: +33.8 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.82 ps, t_ACMX = 2.43 ps, |dt| = 0.614 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.85e-05 A/fin); other polarity +4.0 %; median Cgg fit error 4.3 %
- ff L 25 C 0.70 V: +101.3 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.636 ps, t_ACMX = 1.28 ps, |dt| = 0.644 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 4.74e-05 A/fin); other polarity +3.9 %; median Cgg fit error 4.8 %
- ff L 85 C 0.70 V: -30.6 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -2.53 ps, t_ACMX = -1.75 ps, |dt| = 0.775 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.5e-05 A/fin); other polarity +3.5 %; median Cgg fit error 5.5 %
- ff L 85 C 0.60 V: +10.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 8.09 ps, t_ACMX = 8.91 ps, |dt| = 0.825 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.41e-05 A/fin); other polarity +2.5 %; median Cgg fit error 5.5 %
- ff L 125 C 0.70 V: -18.7 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -4.82 ps, t_ACMX = -3.92 ps, |dt| = 0.902 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.7 % (ID 4.36e-05 A/fin); other polarity +3.1 %; median Cgg fit error 5.3 %
- ff L 125 C 0.60 V: +19.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.9 ps, t_ACMX = 5.86 ps, |dt| = 0.955 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 3.32e-05 A/fin); other polarity +2.4 %; median Cgg fit error 5.3 %
- ff SL -55 C (extrapolated) 0.70 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.60 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.50 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.40 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.35 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.30 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.25 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.20 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.15 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -40 C 0.70 V: -22.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -2.8 ps, t_ACMX = -2.17 ps, |dt| = 0.637 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.8 % (ID 5.57e-05 A/fin); other polarity +4.1 %; median Cgg fit error 10.7 %
- ff SL -40 C 0.60 V: -15.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -4.74 ps, t_ACMX = -4 ps, |dt| = 0.738 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 4.46e-05 A/fin); other polarity +2.6 %; median Cgg fit error 10.7 %
- ff SL -40 C 0.50 V: +7.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 8.65 ps, t_ACMX = 9.27 ps, |dt| = 0.621 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 3.22e-05 A/fin); other polarity +1.8 %; median Cgg fit error 10.7 %
- ff SL 0 C 0.70 V: -18.5 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -4.21 ps, t_ACMX = -3.43 ps, |dt| = 0.779 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.35e-05 A/fin); other polarity +3.8 %; median Cgg fit error 9.5 %
- ff SL 0 C 0.60 V: +24.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.58 ps, t_ACMX = 1.97 ps, |dt| = 0.391 ps = 0.098 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 4.27e-05 A/fin); other polarity +2.5 %; median Cgg fit error 9.5 %
- ff SL 0 C 0.50 V: +16.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 5.16 ps, t_ACMX = 6 ps, |dt| = 0.836 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 3.08e-05 A/fin); other polarity +2.1 %; median Cgg fit error 9.5 %
- ff SL 25 C 0.70 V: -15.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -5.3 ps, t_ACMX = -4.47 ps, |dt| = 0.83 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.23e-05 A/fin); other polarity +3.6 %; median Cgg fit error 8.8 %
- ff SL 25 C 0.60 V: +59.1 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.77 ps, t_ACMX = 1.23 ps, |dt| = 0.455 ps = 0.11 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 4.17e-05 A/fin); other polarity +2.4 %; median Cgg fit error 8.8 %
- ff SL 25 C 0.50 V: +32.1 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.91 ps, t_ACMX = 3.84 ps, |dt| = 0.935 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 3.01e-05 A/fin); other polarity +2.2 %; median Cgg fit error 8.8 %
- ff SL 85 C 0.70 V: +13.1 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 2.62 ps, t_ACMX = 2.97 ps, |dt| = 0.343 ps = 0.086 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.7 % (ID 4.98e-05 A/fin); other polarity +3.1 %; median Cgg fit error 8.2 %
- ff SL 85 C 0.60 V: -679.5 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -0.19 ps, t_ACMX = 1.1 ps, |dt| = 1.29 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.8 % (ID 3.95e-05 A/fin); other polarity +2.1 %; median Cgg fit error 8.2 %
- ff SL 85 C 0.50 V: -49.1 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -2.63 ps, t_ACMX = -1.34 ps, |dt| = 1.29 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.87e-05 A/fin); other polarity +2.1 %; median Cgg fit error 8.2 %
- ff SL 85 C 0.40 V: +7.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 12.3 ps, t_ACMX = 13.3 ps, |dt| = 0.959 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.40 V, VDS = 0.20 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 1.81e-05 A/fin); other polarity +3.0 %; median Cgg fit error 8.2 %
- ff SL 125 C 0.70 V: +22.7 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 2.51 ps, t_ACMX = 3.07 ps, |dt| = 0.568 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.2 % (ID 4.83e-05 A/fin); other polarity +2.6 %; median Cgg fit error 7.9 %
- ff SL 125 C 0.60 V: -46.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -3.09 ps, t_ACMX = -1.64 ps, |dt| = 1.45 ps = 0.36 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.5 % (ID 3.83e-05 A/fin); other polarity +1.9 %; median Cgg fit error 7.9 %
- ff SL 125 C 0.50 V: +33.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 3.36 ps, t_ACMX = 4.46 ps, |dt| = 1.11 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 2.8e-05 A/fin); other polarity +2.1 %; median Cgg fit error 7.9 %
- ff SL 125 C 0.40 V: +16.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 6.63 ps, t_ACMX = 7.74 ps, |dt| = 1.11 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.40 V, VDS = 0.20 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 1.79e-05 A/fin); other polarity +3.0 %; median Cgg fit error 7.9 %
- Liberty NAND2xp33_ASAP7_75t_L tt_0p70v_25c Y<-A: +19.4 % (cell_fall slew 320 ps load 0.273 fF): near-zero delay: t_BSIM = 3.41 ps, t_ACMX = 4.07 ps, |dt| = 0.662 ps = 0.17 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-A: +41.5 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.657 ps, t_ACMX = 0.93 ps, |dt| = 0.273 ps = 0.068 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-B: +7.4 % (cell_fall slew 320 ps load 0.273 fF): near-zero delay: t_BSIM = 7.1 ps, t_ACMX = 7.62 ps, |dt| = 0.524 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-C: +7.5 % (cell_fall slew 320 ps load 0.273 fF): near-zero delay: t_BSIM = 14.8 ps, t_ACMX = 15.9 ps, |dt| = 1.11 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (!A1 * A2 * C): +9.5 % (cell_fall slew 320 ps load 0.273 fF): near-zero delay: t_BSIM = 8.75 ps, t_ACMX = 9.58 ps, |dt| = 0.832 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (A1 * !A2 * C): +8.0 % (cell_fall slew 320 ps load 0.273 fF): near-zero delay: t_BSIM = 10.7 ps, t_ACMX = 11.6 ps, |dt| = 0.858 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (A1 * A2 * C): +8.6 % (cell_fall slew 320 ps load 0.273 fF): near-zero delay: t_BSIM = 9.41 ps, t_ACMX = 10.2 ps, |dt| = 0.811 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B: +8.0 % (cell_fall slew 320 ps load 0.273 fF): near-zero delay: t_BSIM = 10.7 ps, t_ACMX = 11.6 ps, |dt| = 0.858 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (!A1 * A2 * B): +49.9 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 2.27 ps, t_ACMX = 3.4 ps, |dt| = 1.13 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (A1 * !A2 * B): -156.1 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.71 ps, t_ACMX = 0.398 ps, |dt| = 1.11 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (A1 * A2 * B): -56.7 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -2.07 ps, t_ACMX = -0.897 ps, |dt| = 1.17 ps = 0.29 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C: -156.1 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.71 ps, t_ACMX = 0.398 ps, |dt| = 1.11 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty XOR2xp5_ASAP7_75t_L tt_0p70v_25c Y<-A when B: +5.7 % (cell_fall slew 320 ps load 0.273 fF): near-zero delay: t_BSIM = 15.2 ps, t_ACMX = 16.1 ps, |dt| = 0.863 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %
- Liberty NAND2xp33_ASAP7_75t_L ss_0p63v_100c Y<-A: +6.8 % (cell_fall slew 320 ps load 0.259 fF): near-zero delay: t_BSIM = 13.2 ps, t_ACMX = 14.1 ps, |dt| = 0.896 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-A: +14.2 % (cell_fall slew 320 ps load 0.259 fF): near-zero delay: t_BSIM = 6.63 ps, t_ACMX = 7.58 ps, |dt| = 0.942 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-B: +9.3 % (cell_fall slew 320 ps load 0.259 fF): near-zero delay: t_BSIM = 14.1 ps, t_ACMX = 15.5 ps, |dt| = 1.32 ps = 0.33 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-C: +8.9 % (cell_fall slew 320 ps load 0.259 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-A1: +5.8 % (cell_fall slew 320 ps load 0.259 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (!A1 * A2 * C): +8.6 % (cell_fall slew 320 ps load 0.259 fF): near-zero delay: t_BSIM = 14.9 ps, t_ACMX = 16.2 ps, |dt| = 1.28 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (A1 * !A2 * C): +7.6 % (cell_fall slew 320 ps load 0.259 fF): near-zero delay: t_BSIM = 17.1 ps, t_ACMX = 18.4 ps, |dt| = 1.29 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (A1 * A2 * C): +8.1 % (cell_fall slew 320 ps load 0.259 fF): near-zero delay: t_BSIM = 15.4 ps, t_ACMX = 16.6 ps, |dt| = 1.24 ps = 0.31 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B: +7.6 % (cell_fall slew 320 ps load 0.259 fF): near-zero delay: t_BSIM = 17.1 ps, t_ACMX = 18.4 ps, |dt| = 1.29 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (!A1 * A2 * B): +54.4 % (cell_fall slew 320 ps load 0.259 fF): near-zero delay: t_BSIM = 2.72 ps, t_ACMX = 4.19 ps, |dt| = 1.48 ps = 0.37 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (A1 * !A2 * B): +31.7 % (cell_fall slew 320 ps load 0.259 fF): near-zero delay: t_BSIM = 4.62 ps, t_ACMX = 6.08 ps, |dt| = 1.46 ps = 0.37 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (A1 * A2 * B): +55.5 % (cell_fall slew 320 ps load 0.259 fF): near-zero delay: t_BSIM = 2.89 ps, t_ACMX = 4.49 ps, |dt| = 1.6 ps = 0.4 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C: +31.7 % (cell_fall slew 320 ps load 0.259 fF): near-zero delay: t_BSIM = 4.62 ps, t_ACMX = 6.08 ps, |dt| = 1.46 ps = 0.37 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty NAND2xp33_ASAP7_75t_L ff_0p77v_0c Y<-A: +23.8 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 2.41 ps, t_ACMX = 2.99 ps, |dt| = 0.575 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
- Liberty NAND2xp33_ASAP7_75t_L ff_0p77v_0c Y<-B: -5.2 % (cell_rise slew 5 ps load 23.04 fF): cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +3.5 % (ID 4.2e-05 A/fin); other polarity +1.0 %; median Cgg fit error 4.0 %
- Liberty NOR3xp33_ASAP7_75t_SL ff_0p77v_0c Y<-A: -17.3 % (cell_fall slew 160 ps load 0.294 fF): near-zero delay: t_BSIM = 0.466 ps, t_ACMX = 0.386 ps, |dt| = 0.0806 ps = 0.04 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty NOR3xp33_ASAP7_75t_SL ff_0p77v_0c Y<-C: +7.2 % (cell_fall slew 320 ps load 0.294 fF): near-zero delay: t_BSIM = 10 ps, t_ACMX = 10.7 ps, |dt| = 0.719 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-A1: +7.5 % (cell_rise slew 320 ps load 0.294 fF): cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-A2: -55.1 % (cell_fall slew 320 ps load 0.294 fF): near-zero delay: t_BSIM = 0.761 ps, t_ACMX = 0.342 ps, |dt| = 0.42 ps = 0.1 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (!A1 * A2 * C): -5.7 % (cell_rise slew 5 ps load 23.04 fF): cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (A1 * !A2 * C): -5.7 % (cell_rise slew 5 ps load 23.04 fF): cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (A1 * A2 * C): -5.8 % (cell_rise slew 5 ps load 23.04 fF): cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B: -5.8 % (cell_rise slew 5 ps load 23.04 fF): cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (!A1 * A2 * B): +50.3 % (cell_fall slew 160 ps load 0.294 fF): near-zero delay: t_BSIM = 0.617 ps, t_ACMX = 0.928 ps, |dt| = 0.31 ps = 0.16 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (A1 * !A2 * B): -19.7 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = -2.64 ps, t_ACMX = -2.12 ps, |dt| = 0.521 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (A1 * A2 * B): +39.6 % (cell_fall slew 160 ps load 0.294 fF): near-zero delay: t_BSIM = 0.91 ps, t_ACMX = 1.27 ps, |dt| = 0.361 ps = 0.18 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C: -19.7 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = -2.64 ps, t_ACMX = -2.12 ps, |dt| = 0.521 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-A when B: +8.0 % (cell_fall slew 320 ps load 0.294 fF): near-zero delay: t_BSIM = 7.5 ps, t_ACMX = 8.1 ps, |dt| = 0.601 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
