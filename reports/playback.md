# Playback: the cells on the ACMX card against BSIM-CMG

Regenerate: `make playback` (after `make devices lib`). Per-point data: `out/reports/playback.csv`. ngspice-45; ACMX card `out/devices/models/acm_<process>_<temp>c.pm`, module `models/acmx.va`.

Every Liberty arc (all four tables) is characterised twice by the same code (`cells.characterise`), once on the kit's BSIM-CMG card and once on the ACMX drop-in card (`ModelSet`), and compared point by point. Part `liberty`: the corner list's cells on their full index grids at the Liberty corners. Part `sweep`: the `sweep_cells` of every flavour at every VDD and temperature of the list, on a 3x3 grid (first and last index slew and load, and the prediction sweep's 20 ps / 1 fF between them; the predictable window of reports/space_report.md reads the delays at that point). ACMX is fitted on single-device DC sweeps and AC capacitances only, so every point here is one the fit never saw. Bound: 5 % worst per arc. Temperatures below -40 C are extrapolated.

Arcs within 5 % (both parts): 1243 of 1614. Failed runs: 108 cell-corners.

## The ACMX card's stated reach

A cell at a Liberty corner is within the reach of its ACMX card (`out/devices/models/acm_<process>_<temp>c.pm`) when the worst |t_ACMX / t_BSIM - 1| over every point of its Liberty arcs (all four tables, the full index grid) is within 5.00 % (gate `playback.arcs`); a failed point leaves it out. Nothing is excluded from the worst: near-zero delays count, and where they set it the cause says so with numbers. The reach is written to `out/devices/models/reach.csv` (process, temp_c, corner, vdd_v, cell, flavour, worst_err, points); the figure `playback.arcs <corner>` is measured on that file and `out/reports/playback.csv` (worst over the cells in reach), and a corner with no cell in reach has no figure. Cells outside stand on reports/unmet.md under 'Left out', with their measured worst error and cause.

**Within the reach: 13 of 28 (cell, corner) pairs.**

| corner | in reach (worst %) | outside (worst %) |
|---|---|---|
| tt_0p70v_25c | INVx1_R 1.41, AOI22xp5_R 2.73, BUFx4_R 3.36 | NAND2xp33_L 176.47, NOR3xp33_SL 155.30, OAI211xp5_SL 757.53, XOR2xp5_L 12.05 |
| tt_0p30v_25c | INVx1_R 2.30, NAND2xp33_L 3.90, AOI22xp5_R 2.79, XOR2xp5_L 2.90, BUFx4_R 2.14 | NOR3xp33_SL 5.51, OAI211xp5_SL 5.77 |
| ss_0p63v_100c | INVx1_R 1.19, AOI22xp5_R 3.70, BUFx4_R 2.55 | NAND2xp33_L 32.38, NOR3xp33_SL 79.50, OAI211xp5_SL 239.75, XOR2xp5_L 8.88 |
| ff_0p77v_0c | INVx1_R 3.80, BUFx4_R 4.69 | NAND2xp33_L 172.80, NOR3xp33_SL 20.04, AOI22xp5_R 5.60, OAI211xp5_SL 1529.91, XOR2xp5_L 37.13 |

Outside the reach, with the measured cause:

- NAND2xp33_ASAP7_75t_L at tt_0p70v_25c: 176.47 %; 10 of 504 points beyond 5 %; 10 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.768 ps); worst point -176.5 % at A->Y cell_fall slew 160 ps load 0.109 fF: t_ACMX 0.1419 ps vs t_BSIM -0.1856 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %)
- NOR3xp33_ASAP7_75t_SL at tt_0p70v_25c: 155.30 %; 15 of 756 points beyond 5 %; 15 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.32 ps); worst point +155.3 % at B->Y cell_fall slew 320 ps load 0.18 fF: t_ACMX 0.8532 ps vs t_BSIM 0.3342 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %)
- OAI211xp5_ASAP7_75t_SL at tt_0p70v_25c: 757.53 %; 90 of 2520 points beyond 5 %; 80 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.25 ps); the other 10 are not near zero, worst +6.61 % at C when (A1 * A2 * B)->Y cell_fall slew 40 ps load 0.109 fF: t_ACMX 3.839 ps vs t_BSIM 3.601 ps; worst point -757.5 % at C when (A1 * !A2 * B)->Y cell_fall slew 160 ps load 0.109 fF: t_ACMX 0.4805 ps vs t_BSIM -0.07308 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %)
- XOR2xp5_ASAP7_75t_L at tt_0p70v_25c: 12.05 %; 9 of 1512 points beyond 5 %; 8 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.901 ps); the other 1 is not near zero, worst +5.42 % at B when !A->Y rise_transition slew 20 ps load 0.109 fF: t_ACMX 5.66 ps vs t_BSIM 5.369 ps; worst point +12.1 % at A when B->Y cell_fall slew 320 ps load 0.109 fF: t_ACMX 7.536 ps vs t_BSIM 6.726 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %)
- NOR3xp33_ASAP7_75t_SL at tt_0p30v_25c: 5.51 %; 1 of 1080 points beyond 5 %; 1 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 3.24 ps); worst point +5.5 % at C->Y cell_rise slew 1790 ps load 0.0714 fF: t_ACMX 62.12 ps vs t_BSIM 58.88 ps (cell_rise drawn by pmos: ACMX on-current error at VGS = 0.30 V, VDS = 0.15 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.06e-06 A/fin); other polarity -0.2 %; median Cgg fit error 3.2 %)
- OAI211xp5_ASAP7_75t_SL at tt_0p30v_25c: 5.77 %; 6 of 3600 points beyond 5 %; 4 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 3.78 ps); the other 2 are not near zero, worst +5.43 % at C when (A1 * A2 * B)->Y cell_rise slew 5 ps load 0.0714 fF: t_ACMX 12.55 ps vs t_BSIM 11.9 ps; worst point +5.8 % at C when (A1 * !A2 * B)->Y cell_fall slew 1770 ps load 0.0714 fF: t_ACMX 69.4 ps vs t_BSIM 65.62 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.30 V, VDS = 0.15 V (magnitudes; the device table's point nearest VDD, VDD/2) -0.2 % (ID 6.14e-06 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %)
- NAND2xp33_ASAP7_75t_L at ss_0p63v_100c: 32.38 %; 7 of 504 points beyond 5 %; 6 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.867 ps); the other 1 is not near zero, worst +5.40 % at A->Y cell_fall slew 80 ps load 0.0949 fF: t_ACMX 5.779 ps vs t_BSIM 5.483 ps; worst point +32.4 % at A->Y cell_fall slew 320 ps load 0.18 fF: t_ACMX 3.109 ps vs t_BSIM 2.348 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %)
- NOR3xp33_ASAP7_75t_SL at ss_0p63v_100c: 79.50 %; 25 of 756 points beyond 5 %; 19 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 2.05 ps); the other 6 are not near zero, worst +7.82 % at C->Y cell_fall slew 160 ps load 0.18 fF: t_ACMX 12.34 ps vs t_BSIM 11.44 ps; worst point +79.5 % at A->Y cell_fall slew 160 ps load 0.0949 fF: t_ACMX 1.037 ps vs t_BSIM 0.578 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %)
- OAI211xp5_ASAP7_75t_SL at ss_0p63v_100c: 239.75 %; 82 of 2520 points beyond 5 %; 62 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.54 ps); the other 20 are not near zero, worst +8.25 % at C when (A1 * A2 * B)->Y cell_fall slew 80 ps load 0.18 fF: t_ACMX 5.995 ps vs t_BSIM 5.538 ps; worst point -239.8 % at C when (A1 * A2 * B)->Y cell_fall slew 320 ps load 0.36 fF: t_ACMX 0.8888 ps vs t_BSIM -0.636 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %)
- XOR2xp5_ASAP7_75t_L at ss_0p63v_100c: 8.88 %; 12 of 1512 points beyond 5 %; 4 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.24 ps); the other 8 are not near zero, worst +5.86 % at A when B->Y cell_fall slew 320 ps load 0.36 fF: t_ACMX 22.15 ps vs t_BSIM 20.92 ps; worst point +8.9 % at A when B->Y cell_fall slew 320 ps load 0.0949 fF: t_ACMX 15.17 ps vs t_BSIM 13.93 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %)
- NAND2xp33_ASAP7_75t_L at ff_0p77v_0c: 172.80 %; 20 of 448 points beyond 5 %; 11 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.659 ps); the other 9 are not near zero, worst -5.20 % at B->Y cell_rise slew 5 ps load 23.04 fF: t_ACMX 153.5 ps vs t_BSIM 161.9 ps; worst point -172.8 % at B->Y cell_fall slew 320 ps load 0.36 fF: t_ACMX -0.05078 ps vs t_BSIM 0.06975 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %)
- NOR3xp33_ASAP7_75t_SL at ff_0p77v_0c: 20.04 %; 11 of 672 points beyond 5 %; 11 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.844 ps); worst point -20.0 % at B->Y cell_fall slew 160 ps load 0.13 fF: t_ACMX 0.3952 ps vs t_BSIM 0.4943 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %)
- AOI22xp5_ASAP7_75t_R at ff_0p77v_0c: 5.60 %; 2 of 3584 points beyond 5 %; 2 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.512 ps); worst point +5.6 % at B1 when (!A1 * A2 * B2)->Y cell_fall slew 320 ps load 0.13 fF: t_ACMX 9.653 ps vs t_BSIM 9.141 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +0.6 % (ID 4.25e-05 A/fin); other polarity +1.5 %; median Cgg fit error 3.5 %)
- OAI211xp5_ASAP7_75t_SL at ff_0p77v_0c: 1529.91 %; 133 of 2240 points beyond 5 %; 35 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 1.57 ps); the other 98 are not near zero, worst +7.19 % at A1->Y cell_rise slew 160 ps load 0.13 fF: t_ACMX 11.62 ps vs t_BSIM 10.84 ps; worst point -1529.9 % at C when (A1 * !A2 * B)->Y cell_fall slew 160 ps load 0.36 fF: t_ACMX 0.1814 ps vs t_BSIM -0.01268 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %)
- XOR2xp5_ASAP7_75t_L at ff_0p77v_0c: 37.13 %; 18 of 1344 points beyond 5 %; 10 of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM differ by at most 0.925 ps); the other 8 are not near zero, worst +6.09 % at B when !A->Y rise_transition slew 320 ps load 0.13 fF: t_ACMX 7.548 ps vs t_BSIM 7.115 ps; worst point +37.1 % at A when B->Y cell_fall slew 320 ps load 0.13 fF: t_ACMX 2.053 ps vs t_BSIM 1.497 ps (cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %)

## Spread per process, flavour and VDD (|t_ACMX / t_BSIM - 1|, %)

| process | flavour | VDD (V) | points | median | p95 | worst | arcs over 5 % |
|---|---|---|---|---|---|---|---|
| tt | R | 0.70 | 5296 | 0.93 | 1.93 | 3.36 | 0 / 36 |
| tt | R | 0.60 | 648 | 0.65 | 1.83 | 2.53 | 0 / 18 |
| tt | R | 0.50 | 648 | 0.55 | 2.86 | 3.19 | 0 / 18 |
| tt | R | 0.40 | 648 | 0.81 | 2.41 | 3.02 | 0 / 18 |
| tt | R | 0.35 | 648 | 1.16 | 2.31 | 3.01 | 0 / 18 |
| tt | R | 0.30 | 8616 | 0.63 | 2.06 | 2.95 | 0 / 36 |
| tt | R | 0.25 | 648 | 1.24 | 1.97 | 2.43 | 0 / 18 |
| tt | R | 0.20 | 648 | 1.24 | 2.75 | 3.31 | 0 / 18 |
| tt | R | 0.15 | 648 | 1.96 | 5.91 | 9.51 | 5 / 18 |
| tt | L | 0.70 | 2664 | 1.10 | 2.94 | 176.47 | 12 / 26 |
| tt | L | 0.60 | 648 | 0.55 | 1.30 | 17.79 | 2 / 18 |
| tt | L | 0.50 | 648 | 0.57 | 2.51 | 3.88 | 0 / 18 |
| tt | L | 0.40 | 648 | 0.66 | 2.91 | 3.82 | 0 / 18 |
| tt | L | 0.35 | 648 | 0.81 | 2.84 | 3.54 | 0 / 18 |
| tt | L | 0.30 | 3600 | 0.66 | 2.47 | 3.90 | 0 / 26 |
| tt | L | 0.25 | 648 | 0.69 | 2.33 | 2.70 | 0 / 18 |
| tt | L | 0.20 | 648 | 1.03 | 1.91 | 2.06 | 0 / 18 |
| tt | L | 0.15 | 648 | 1.35 | 2.54 | 3.16 | 0 / 18 |
| tt | SL | 0.70 | 3924 | 1.13 | 3.34 | 757.53 | 27 / 31 |
| tt | SL | 0.60 | 648 | 0.60 | 3.30 | 541.02 | 18 / 18 |
| tt | SL | 0.50 | 648 | 0.57 | 2.40 | 66.22 | 10 / 18 |
| tt | SL | 0.40 | 648 | 0.76 | 2.68 | 14.62 | 3 / 18 |
| tt | SL | 0.35 | 648 | 0.81 | 2.69 | 4.59 | 0 / 18 |
| tt | SL | 0.30 | 5328 | 1.06 | 2.77 | 5.77 | 5 / 31 |
| tt | SL | 0.25 | 648 | 1.02 | 3.10 | 3.96 | 0 / 18 |
| tt | SL | 0.20 | 648 | 0.96 | 2.62 | 3.30 | 0 / 18 |
| tt | SL | 0.15 | 648 | 0.73 | 2.17 | 2.41 | 0 / 18 |
| ss | R | 0.70 | 648 | 0.71 | 1.70 | 2.34 | 0 / 18 |
| ss | R | 0.63 | 4648 | 0.84 | 1.51 | 3.70 | 0 / 18 |
| ss | R | 0.60 | 648 | 0.62 | 1.80 | 2.55 | 0 / 18 |
| ss | R | 0.50 | 648 | 0.56 | 2.78 | 3.02 | 0 / 18 |
| ss | R | 0.40 | 648 | 0.87 | 2.24 | 2.63 | 0 / 18 |
| ss | R | 0.35 | 648 | 1.10 | 2.16 | 2.56 | 0 / 18 |
| ss | R | 0.30 | 648 | 1.10 | 2.17 | 2.62 | 0 / 18 |
| ss | R | 0.25 | 648 | 1.17 | 2.04 | 2.62 | 0 / 18 |
| ss | R | 0.20 | 648 | 1.27 | 3.98 | 6.31 | 1 / 18 |
| ss | R | 0.15 | 648 | 2.29 | 8.12 | 13.24 | 6 / 18 |
| ss | L | 0.70 | 648 | 0.79 | 2.69 | 126.51 | 6 / 18 |
| ss | L | 0.63 | 2016 | 1.08 | 2.56 | 32.38 | 6 / 8 |
| ss | L | 0.60 | 648 | 0.56 | 1.32 | 7.10 | 1 / 18 |
| ss | L | 0.50 | 648 | 0.57 | 2.59 | 3.27 | 0 / 18 |
| ss | L | 0.40 | 648 | 0.67 | 2.85 | 3.58 | 0 / 18 |
| ss | L | 0.35 | 648 | 0.76 | 2.73 | 3.30 | 0 / 18 |
| ss | L | 0.30 | 648 | 1.21 | 2.64 | 3.26 | 0 / 18 |
| ss | L | 0.25 | 648 | 0.76 | 2.50 | 3.21 | 0 / 18 |
| ss | L | 0.20 | 648 | 1.01 | 2.00 | 2.70 | 0 / 18 |
| ss | L | 0.15 | 648 | 1.29 | 3.00 | 3.68 | 0 / 18 |
| ss | SL | 0.70 | 216 | 0.92 | 4.45 | 105.93 | 18 / 18 |
| ss | SL | 0.63 | 3276 | 0.94 | 3.58 | 239.75 | 13 / 13 |
| ss | SL | 0.60 | 216 | 0.55 | 3.55 | 88.15 | 18 / 18 |
| ss | SL | 0.50 | 216 | 0.54 | 3.01 | 98.08 | 16 / 18 |
| ss | SL | 0.40 | 216 | 0.84 | 2.23 | 5.76 | 13 / 18 |
| ss | SL | 0.35 | 216 | 0.79 | 1.79 | 3.67 | 12 / 18 |
| ss | SL | 0.30 | 216 | 0.69 | 2.18 | 3.34 | 12 / 18 |
| ss | SL | 0.25 | 216 | 0.82 | 2.14 | 2.50 | 12 / 18 |
| ss | SL | 0.20 | 216 | 0.91 | 1.81 | 1.85 | 12 / 18 |
| ss | SL | 0.15 | 216 | 0.64 | 1.06 | 1.29 | 12 / 18 |
| ff | R | 0.77 | 4144 | 0.81 | 2.03 | 5.60 | 2 / 18 |
| ff | R | 0.70 | 540 | 0.45 | 1.46 | 4.92 | 3 / 18 |
| ff | R | 0.60 | 540 | 0.64 | 1.91 | 2.65 | 3 / 18 |
| ff | R | 0.50 | 540 | 0.64 | 2.84 | 3.58 | 3 / 18 |
| ff | R | 0.40 | 540 | 0.75 | 2.57 | 3.55 | 3 / 18 |
| ff | R | 0.35 | 540 | 1.07 | 2.64 | 3.48 | 3 / 18 |
| ff | R | 0.30 | 540 | 0.87 | 2.44 | 3.22 | 3 / 18 |
| ff | R | 0.25 | 540 | 1.04 | 2.19 | 2.39 | 3 / 18 |
| ff | R | 0.20 | 540 | 1.02 | 1.76 | 2.28 | 3 / 18 |
| ff | R | 0.15 | 540 | 1.50 | 4.21 | 6.24 | 4 / 18 |
| ff | L | 0.77 | 1792 | 0.90 | 3.68 | 172.80 | 7 / 8 |
| ff | L | 0.70 | 648 | 0.69 | 1.96 | 454.99 | 8 / 18 |
| ff | L | 0.60 | 648 | 0.61 | 1.41 | 3596.20 | 4 / 18 |
| ff | L | 0.50 | 648 | 0.72 | 2.58 | 6.12 | 1 / 18 |
| ff | L | 0.40 | 648 | 0.73 | 2.87 | 4.26 | 0 / 18 |
| ff | L | 0.35 | 648 | 0.76 | 2.91 | 4.24 | 0 / 18 |
| ff | L | 0.30 | 648 | 1.12 | 2.91 | 4.13 | 0 / 18 |
| ff | L | 0.25 | 648 | 0.80 | 2.43 | 3.36 | 0 / 18 |
| ff | L | 0.20 | 648 | 0.80 | 2.32 | 2.53 | 0 / 18 |
| ff | L | 0.15 | 648 | 1.14 | 2.14 | 2.76 | 0 / 18 |
| ff | SL | 0.77 | 2912 | 1.16 | 4.97 | 1529.91 | 13 / 13 |
| ff | SL | 0.70 | 540 | 0.80 | 3.25 | 111.21 | 14 / 18 |
| ff | SL | 0.60 | 540 | 0.64 | 4.48 | 106.94 | 18 / 18 |
| ff | SL | 0.50 | 540 | 0.66 | 2.72 | 390.25 | 13 / 18 |
| ff | SL | 0.40 | 540 | 0.83 | 2.51 | 150.03 | 7 / 18 |
| ff | SL | 0.35 | 540 | 0.93 | 2.44 | 9.05 | 4 / 18 |
| ff | SL | 0.30 | 540 | 0.83 | 2.64 | 4.49 | 3 / 18 |
| ff | SL | 0.25 | 540 | 0.75 | 3.08 | 4.56 | 3 / 18 |
| ff | SL | 0.20 | 540 | 0.85 | 2.50 | 4.00 | 3 / 18 |
| ff | SL | 0.15 | 540 | 0.75 | 2.72 | 3.85 | 3 / 18 |

![histograms per flavour and VDD](playback/hist.png)

## Per process and temperature (sweep part, worst |error| % over both cells, all tables)

| process | flavour | temperature | 0.70 V | 0.60 V | 0.50 V | 0.40 V | 0.35 V | 0.30 V | 0.25 V | 0.20 V | 0.15 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | R | -55 C (extrapolated) | 2.0 | 2.5 | 3.2 | 2.7 | 1.7 | 2.4 | 2.1 | 3.3 | 9.5 |
| tt | R | -40 C | 1.8 | 2.3 | 3.2 | 2.6 | 2.1 | 1.6 | 2.0 | 3.2 | 6.4 |
| tt | R | 0 C | 1.6 | 2.0 | 3.1 | 2.9 | 2.6 | 1.5 | 1.9 | 1.5 | 2.9 |
| tt | R | 25 C | 1.6 | 1.9 | 3.1 | 3.0 | 2.8 | 2.4 | 2.1 | 1.7 | 1.9 |
| tt | R | 85 C | 2.3 | 1.5 | 2.7 | 3.0 | 3.0 | 3.0 | 2.1 | 1.9 | 2.1 |
| tt | R | 125 C | 3.3 | 1.6 | 2.3 | 2.7 | 2.8 | 2.8 | 2.4 | 1.8 | 2.2 |
| tt | L | -55 C (extrapolated) | 12.7 | 2.8 | 3.4 | 3.8 | 3.5 | 2.9 | 1.1 | 1.6 | 3.2 |
| tt | L | -40 C | 14.2 | 2.8 | 3.3 | 3.8 | 3.5 | 3.2 | 1.1 | 2.0 | 2.8 |
| tt | L | 0 C | 25.2 | 3.5 | 3.0 | 3.6 | 3.5 | 3.4 | 2.6 | 1.6 | 2.2 |
| tt | L | 25 C | 54.1 | 4.3 | 2.7 | 3.5 | 3.5 | 3.4 | 2.7 | 1.6 | 1.8 |
| tt | L | 85 C | 30.0 | 8.7 | 2.5 | 2.6 | 2.6 | 2.6 | 2.7 | 2.1 | 1.1 |
| tt | L | 125 C | 17.0 | 17.8 | 3.9 | 2.1 | 2.1 | 2.1 | 1.9 | 1.6 | 1.1 |
| tt | SL | -55 C (extrapolated) | 108.8 | 27.7 | 6.2 | 3.7 | 4.0 | 4.1 | 3.9 | 1.6 | 2.2 |
| tt | SL | -40 C | 237.4 | 24.0 | 7.2 | 3.6 | 3.9 | 4.0 | 4.0 | 1.8 | 2.4 |
| tt | SL | 0 C | 78.8 | 24.7 | 12.9 | 3.2 | 3.3 | 3.4 | 3.6 | 3.3 | 1.5 |
| tt | SL | 25 C | 40.7 | 81.8 | 22.9 | 2.9 | 3.0 | 3.0 | 3.2 | 3.2 | 1.0 |
| tt | SL | 85 C | 18.7 | 44.4 | 66.2 | 6.6 | 3.1 | 2.8 | 2.0 | 1.9 | 1.3 |
| tt | SL | 125 C | 25.5 | 541.0 | 34.0 | 14.6 | 4.6 | 3.9 | 2.9 | 1.7 | 1.5 |
| ss | R | -55 C (extrapolated) | 2.1 | 2.6 | 3.0 | 2.2 | 1.6 | 2.2 | 2.6 | 6.3 | 13.2 |
| ss | R | -40 C | 1.9 | 2.3 | 3.0 | 2.2 | 1.7 | 2.0 | 1.6 | 3.6 | 9.3 |
| ss | R | 0 C | 1.8 | 1.9 | 3.0 | 2.5 | 2.3 | 1.5 | 1.6 | 1.8 | 3.7 |
| ss | R | 25 C | 1.7 | 1.7 | 2.9 | 2.6 | 2.4 | 2.3 | 1.9 | 1.4 | 2.4 |
| ss | R | 85 C | 1.8 | 1.5 | 2.5 | 2.6 | 2.6 | 2.6 | 2.2 | 1.7 | 1.8 |
| ss | R | 125 C | 2.3 | 1.4 | 2.1 | 2.4 | 2.3 | 2.4 | 2.3 | 1.8 | 1.9 |
| ss | L | -55 C (extrapolated) | 5.5 | 2.0 | 3.3 | 3.6 | 3.2 | 2.8 | 1.9 | 1.3 | 3.7 |
| ss | L | -40 C | 5.9 | 2.0 | 3.2 | 3.6 | 3.3 | 3.0 | 1.7 | 1.8 | 2.5 |
| ss | L | 0 C | 7.5 | 2.3 | 2.9 | 3.5 | 3.3 | 3.3 | 2.8 | 2.7 | 1.3 |
| ss | L | 25 C | 9.4 | 2.8 | 2.7 | 3.3 | 3.2 | 3.2 | 3.2 | 2.7 | 1.6 |
| ss | L | 85 C | 22.5 | 4.8 | 2.1 | 2.6 | 2.6 | 2.6 | 2.7 | 2.4 | 1.7 |
| ss | L | 125 C | 126.5 | 7.1 | 2.5 | 2.1 | 2.1 | 2.0 | 1.9 | 1.7 | 1.9 |
| ss | SL | -55 C (extrapolated) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ss | SL | -40 C | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ss | SL | 0 C | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ss | SL | 25 C | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ss | SL | 85 C | 105.9 | 21.2 | 20.5 | 3.6 | 2.8 | 2.5 | 2.1 | 1.8 | 1.3 |
| ss | SL | 125 C | 71.9 | 88.2 | 98.1 | 5.8 | 3.7 | 3.3 | 2.5 | 1.8 | 1.1 |
| ff | R | -55 C (extrapolated) | 1.9 | 2.7 | 3.6 | 3.1 | 2.1 | 2.2 | 1.9 | 2.3 | 6.2 |
| ff | R | -40 C | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ff | R | 0 C | 1.5 | 2.3 | 3.5 | 3.5 | 3.2 | 1.5 | 2.3 | 1.6 | 2.2 |
| ff | R | 25 C | 2.1 | 2.2 | 3.4 | 3.5 | 3.3 | 2.3 | 1.3 | 1.8 | 1.9 |
| ff | R | 85 C | 3.4 | 1.7 | 3.0 | 3.5 | 3.5 | 3.2 | 1.8 | 1.4 | 2.2 |
| ff | R | 125 C | 4.9 | 2.1 | 2.6 | 3.1 | 3.2 | 3.1 | 2.4 | 1.1 | 2.5 |
| ff | L | -55 C (extrapolated) | 455.0 | 3.5 | 3.4 | 4.3 | 4.2 | 3.3 | 1.9 | 2.3 | 2.8 |
| ff | L | -40 C | 84.2 | 3.8 | 3.3 | 4.3 | 4.2 | 3.7 | 1.4 | 2.5 | 2.4 |
| ff | L | 0 C | 24.9 | 5.5 | 3.1 | 4.1 | 4.2 | 4.1 | 2.5 | 2.1 | 1.9 |
| ff | L | 25 C | 17.2 | 7.5 | 2.9 | 3.9 | 4.1 | 4.1 | 3.3 | 1.6 | 2.3 |
| ff | L | 85 C | 11.8 | 25.1 | 3.9 | 3.2 | 3.4 | 3.5 | 3.4 | 1.9 | 1.6 |
| ff | L | 125 C | 66.6 | 3596.2 | 6.1 | 2.5 | 2.7 | 2.7 | 2.6 | 1.8 | 1.2 |
| ff | SL | -55 C (extrapolated) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) | left out (device) |
| ff | SL | -40 C | 37.2 | 18.8 | 15.0 | 3.0 | 3.0 | 3.3 | 3.9 | 2.0 | 3.9 |
| ff | SL | 0 C | 11.4 | 40.6 | 390.2 | 3.0 | 3.2 | 3.9 | 4.6 | 3.6 | 2.0 |
| ff | SL | 25 C | 10.5 | 106.9 | 44.8 | 4.2 | 3.1 | 3.8 | 4.4 | 4.0 | 1.0 |
| ff | SL | 85 C | 50.3 | 42.2 | 195.9 | 15.8 | 4.8 | 2.9 | 3.1 | 3.1 | 1.8 |
| ff | SL | 125 C | 111.2 | 30.0 | 60.8 | 150.0 | 9.0 | 4.5 | 3.1 | 2.0 | 2.4 |

## Liberty arcs at the Liberty corners (worst |error| % per arc, all four tables)

| cell | corner | pin | related_pin | worst % | worst table |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y | A | 1.41 | fall_transition |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | Y | A | 176.47 | cell_fall |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | Y | B | 13.52 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | A | 12.98 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | B | 155.30 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | C | 17.01 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * !B1 * !B2) | 2.15 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * !B1 * B2) | 2.47 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * B1 * !B2) | 2.32 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 | 2.47 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * !B1 * !B2) | 2.61 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * !B1 * B2) | 2.34 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * B1 * !B2) | 2.49 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 | 2.34 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (!A1 * !A2 * B2) | 2.49 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (!A1 * A2 * B2) | 2.73 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (A1 * !A2 * B2) | 2.43 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 | 2.73 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (!A1 * !A2 * B1) | 2.19 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (!A1 * A2 * B1) | 2.48 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (A1 * !A2 * B1) | 2.15 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 | 2.48 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | A1 | 11.31 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | A2 | 4.98 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (!A1 * A2 * C) | 161.27 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (A1 * !A2 * C) | 20.71 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (A1 * A2 * C) | 33.20 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B | 20.71 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (!A1 * A2 * B) | 74.51 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (A1 * !A2 * B) | 757.53 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (A1 * A2 * B) | 400.63 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C | 757.53 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A when !B | 4.58 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A when B | 12.05 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A | 4.58 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B when !A | 5.42 | rise_transition |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B when A | 5.41 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B | 4.41 | cell_rise |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | Y | A | 3.36 | fall_transition |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | Y | A | 2.30 | rise_transition |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | Y | A | 3.90 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | Y | B | 3.00 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | A | 2.70 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | B | 4.17 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | C | 5.51 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * !B1 * !B2) | 2.45 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * !B1 * B2) | 2.79 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * B1 * !B2) | 2.61 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 | 2.79 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * !B1 * !B2) | 2.27 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * !B1 * B2) | 2.60 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * B1 * !B2) | 2.38 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 | 2.60 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (!A1 * !A2 * B2) | 2.69 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (!A1 * A2 * B2) | 2.79 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (A1 * !A2 * B2) | 2.60 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 | 2.79 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (!A1 * !A2 * B1) | 2.45 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (!A1 * A2 * B1) | 2.60 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (A1 * !A2 * B1) | 2.37 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 | 2.60 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | A1 | 2.77 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | A2 | 2.34 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (!A1 * A2 * C) | 3.89 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (A1 * !A2 * C) | 4.74 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (A1 * A2 * C) | 4.87 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B | 4.87 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (!A1 * A2 * B) | 5.16 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (A1 * !A2 * B) | 5.77 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (A1 * A2 * B) | 5.57 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C | 5.77 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A when !B | 2.66 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A when B | 2.90 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A | 2.66 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B when !A | 2.76 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B when A | 2.29 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B | 2.76 | cell_rise |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | Y | A | 2.14 | cell_rise |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y | A | 1.19 | fall_transition |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | Y | A | 32.38 | cell_fall |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | Y | B | 6.04 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | A | 79.50 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | B | 45.43 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | C | 19.00 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * !B1 * !B2) | 3.13 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * !B1 * B2) | 2.95 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * B1 * !B2) | 3.18 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 | 2.95 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * !B1 * !B2) | 3.68 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * !B1 * B2) | 3.31 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * B1 * !B2) | 3.70 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 | 3.31 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (!A1 * !A2 * B2) | 1.88 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (!A1 * A2 * B2) | 1.97 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (A1 * !A2 * B2) | 1.78 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 | 1.97 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (!A1 * !A2 * B1) | 1.69 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (!A1 * A2 * B1) | 1.82 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (A1 * !A2 * B1) | 1.57 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 | 1.82 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | A1 | 17.23 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | A2 | 123.01 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (!A1 * A2 * C) | 27.74 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (A1 * !A2 * C) | 16.82 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (A1 * A2 * C) | 20.72 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B | 16.82 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (!A1 * A2 * B) | 136.99 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (A1 * !A2 * B) | 139.43 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (A1 * A2 * B) | 239.75 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C | 139.43 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A when !B | 5.33 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A when B | 8.88 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A | 5.33 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B when !A | 3.15 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B when A | 7.49 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B | 3.15 | cell_rise |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | Y | A | 2.55 | fall_transition |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y | A | 3.80 | cell_rise |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | Y | A | 113.79 | cell_fall |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | Y | B | 172.80 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | Y | A | 18.18 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | Y | B | 20.04 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | Y | C | 16.81 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 when (A2 * !B1 * !B2) | 1.82 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 when (A2 * !B1 * B2) | 3.31 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 when (A2 * B1 * !B2) | 2.17 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 | 1.80 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 when (A1 * !B1 * !B2) | 2.89 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 when (A1 * !B1 * B2) | 1.98 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 when (A1 * B1 * !B2) | 2.67 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 | 1.98 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 when (!A1 * !A2 * B2) | 3.21 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 when (!A1 * A2 * B2) | 5.60 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 when (A1 * !A2 * B2) | 3.30 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 | 5.60 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (!A1 * !A2 * B1) | 1.86 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (!A1 * A2 * B1) | 2.45 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (A1 * !A2 * B1) | 2.40 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 | 2.45 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | A1 | 10.17 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | A2 | 29.95 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (!A1 * A2 * C) | 82.17 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (A1 * !A2 * C) | 5.81 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (A1 * A2 * C) | 22.33 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B | 6.14 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (!A1 * A2 * B) | 170.66 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (A1 * !A2 * B) | 1529.91 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (A1 * A2 * B) | 134.25 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C | 1529.91 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A when !B | 5.77 | rise_transition |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A when B | 37.13 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A | 4.59 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B when !A | 6.09 | rise_transition |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B when A | 6.53 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B | 6.53 | cell_rise |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | Y | A | 4.69 | fall_transition |

## Where the bound is missed: measured cause at the worst point of each flavour, temperature and VDD

- tt R -55 C (extrapolated) 0.15 V: +9.5 % (NAND2xp33_ASAP7_75t_R cell_fall slew 320 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.15 V, VDS = 0.07 V (magnitudes; the device table's point nearest VDD, VDD/2) -5.5 % (ID 4.72e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -1.0 %; median Cgg fit error 2.3 %
- tt R -40 C 0.15 V: +6.4 % (NAND2xp33_ASAP7_75t_R cell_fall slew 5 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.15 V, VDS = 0.07 V (magnitudes; the device table's point nearest VDD, VDD/2) -4.2 % (ID 1.08e-10 A/fin (below the 1 nA fit floor: not fitted)); other polarity -3.0 %; median Cgg fit error 2.4 %
- tt L -55 C (extrapolated) 0.70 V: +12.7 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.7 ps, t_ACMX = 5.3 ps, |dt| = 0.596 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 4.09e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.0 %
- tt L -40 C 0.70 V: +14.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.2 ps, t_ACMX = 4.8 ps, |dt| = 0.599 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.3 % (ID 4.02e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.2 %
- tt L 0 C 0.70 V: +25.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.47 ps, t_ACMX = 3.09 ps, |dt| = 0.623 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.8 % (ID 3.86e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.3 %
- tt L 25 C 0.70 V: +54.1 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.16 ps, t_ACMX = 1.79 ps, |dt| = 0.629 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %
- tt L 85 C 0.70 V: -30.0 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -2.44 ps, t_ACMX = -1.71 ps, |dt| = 0.732 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 3.6e-05 A/fin); other polarity +3.6 %; median Cgg fit error 3.1 %
- tt L 85 C 0.60 V: +8.7 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 8.62 ps, t_ACMX = 9.37 ps, |dt| = 0.748 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 2.72e-05 A/fin); other polarity +2.3 %; median Cgg fit error 3.1 %
- tt L 125 C 0.70 V: -17.0 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -5.09 ps, t_ACMX = -4.23 ps, |dt| = 0.865 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 3.5e-05 A/fin); other polarity +3.3 %; median Cgg fit error 3.1 %
- tt L 125 C 0.60 V: +17.8 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 5.08 ps, t_ACMX = 5.98 ps, |dt| = 0.904 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 2.65e-05 A/fin); other polarity +2.3 %; median Cgg fit error 3.1 %
- tt SL -55 C (extrapolated) 0.70 V: +108.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 0.759 ps, t_ACMX = 1.58 ps, |dt| = 0.826 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +0.9 % (ID 4.53e-05 A/fin); other polarity +4.1 %; median Cgg fit error 3.8 %
- tt SL -55 C (extrapolated) 0.60 V: -27.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -3.16 ps, t_ACMX = -2.28 ps, |dt| = 0.876 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.4 % (ID 3.61e-05 A/fin); other polarity +2.4 %; median Cgg fit error 3.8 %
- tt SL -55 C (extrapolated) 0.50 V: +6.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 11.3 ps, t_ACMX = 12 ps, |dt| = 0.702 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 2.59e-05 A/fin); other polarity +1.3 %; median Cgg fit error 3.8 %
- tt SL -40 C 0.70 V: +237.4 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 0.364 ps, t_ACMX = 1.23 ps, |dt| = 0.863 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.3 % (ID 4.46e-05 A/fin); other polarity +4.1 %; median Cgg fit error 3.7 %
- tt SL -40 C 0.60 V: -24.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -3.79 ps, t_ACMX = -2.88 ps, |dt| = 0.907 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.7 % (ID 3.55e-05 A/fin); other polarity +2.4 %; median Cgg fit error 3.7 %
- tt SL -40 C 0.50 V: +7.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.1 ps, t_ACMX = 10.8 ps, |dt| = 0.73 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 2.54e-05 A/fin); other polarity +1.5 %; median Cgg fit error 3.7 %
- tt SL 0 C 0.70 V: -78.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -1.18 ps, t_ACMX = -0.249 ps, |dt| = 0.926 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.8 % (ID 4.29e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.7 %
- tt SL 0 C 0.60 V: +24.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.56 ps, t_ACMX = 1.94 ps, |dt| = 0.385 ps = 0.096 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 3.41e-05 A/fin); other polarity +2.2 %; median Cgg fit error 3.7 %
- tt SL 0 C 0.50 V: +12.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 6.55 ps, t_ACMX = 7.39 ps, |dt| = 0.844 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.45e-05 A/fin); other polarity +1.8 %; median Cgg fit error 3.7 %
- tt SL 25 C 0.70 V: -40.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -2.41 ps, t_ACMX = -1.43 ps, |dt| = 0.982 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- tt SL 25 C 0.60 V: +81.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.573 ps, t_ACMX = 1.04 ps, |dt| = 0.469 ps = 0.12 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.2 % (ID 3.33e-05 A/fin); other polarity +2.2 %; median Cgg fit error 3.8 %
- tt SL 25 C 0.50 V: +22.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.17 ps, t_ACMX = 5.12 ps, |dt| = 0.955 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 2.4e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 85 C 0.70 V: -18.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -5.97 ps, t_ACMX = -4.85 ps, |dt| = 1.11 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.01e-05 A/fin); other polarity +3.1 %; median Cgg fit error 3.8 %
- tt SL 85 C 0.60 V: +44.4 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 3.07 ps, t_ACMX = 4.43 ps, |dt| = 1.36 ps = 0.34 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 3.17e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 85 C 0.50 V: -66.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.87 ps, t_ACMX = -0.632 ps, |dt| = 1.24 ps = 0.31 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.7 % (ID 2.3e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 85 C 0.40 V: +6.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 13.7 ps, t_ACMX = 14.6 ps, |dt| = 0.908 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.40 V, VDS = 0.20 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 1.43e-05 A/fin); other polarity +2.8 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.70 V: +25.5 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 2.49 ps, t_ACMX = 3.13 ps, |dt| = 0.636 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.7 % (ID 3.9e-05 A/fin); other polarity +2.7 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.60 V: -541.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -0.277 ps, t_ACMX = 1.22 ps, |dt| = 1.5 ps = 0.38 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 3.09e-05 A/fin); other polarity +1.8 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.50 V: +34.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.86 ps, t_ACMX = 3.83 ps, |dt| = 0.972 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 2.25e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.40 V: +14.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.65 ps, t_ACMX = 8.77 ps, |dt| = 1.12 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.40 V, VDS = 0.20 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 1.43e-05 A/fin); other polarity +2.8 %; median Cgg fit error 3.8 %
- ss R -55 C (extrapolated) 0.20 V: +6.3 % (NAND2xp33_ASAP7_75t_R cell_fall slew 5 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.20 V, VDS = 0.10 V (magnitudes; the device table's point nearest VDD, VDD/2) -4.5 % (ID 3.71e-10 A/fin (below the 1 nA fit floor: not fitted)); other polarity -2.6 %; median Cgg fit error 2.0 %
- ss R -55 C (extrapolated) 0.15 V: +13.2 % (NAND2xp33_ASAP7_75t_R cell_fall slew 20 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.15 V, VDS = 0.07 V (magnitudes; the device table's point nearest VDD, VDD/2) -4.5 % (ID 2.56e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -1.7 %; median Cgg fit error 2.0 %
- ss R -40 C 0.15 V: +9.3 % (NAND2xp33_ASAP7_75t_R cell_fall slew 320 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.15 V, VDS = 0.07 V (magnitudes; the device table's point nearest VDD, VDD/2) -5.9 % (ID 6.09e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -3.7 %; median Cgg fit error 2.1 %
- ss L -55 C (extrapolated) 0.70 V: +5.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.6 ps, t_ACMX = 11.2 ps, |dt| = 0.584 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.7 % (ID 3.27e-05 A/fin); other polarity +3.9 %; median Cgg fit error 2.7 %
- ss L -40 C 0.70 V: +5.9 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.2 ps, t_ACMX = 10.8 ps, |dt| = 0.604 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 3.21e-05 A/fin); other polarity +3.9 %; median Cgg fit error 2.8 %
- ss L 0 C 0.70 V: +7.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 8.64 ps, t_ACMX = 9.29 ps, |dt| = 0.651 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.2 % (ID 3.08e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.0 %
- ss L 25 C 0.70 V: +9.4 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.34 ps, t_ACMX = 8.03 ps, |dt| = 0.686 ps = 0.17 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 3.01e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.0 %
- ss L 85 C 0.70 V: +22.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 3.56 ps, t_ACMX = 4.36 ps, |dt| = 0.799 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.88e-05 A/fin); other polarity +3.6 %; median Cgg fit error 3.2 %
- ss L 125 C 0.70 V: +126.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.678 ps, t_ACMX = 1.54 ps, |dt| = 0.858 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 2.81e-05 A/fin); other polarity +3.3 %; median Cgg fit error 3.0 %
- ss L 125 C 0.60 V: +7.1 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 12.4 ps, t_ACMX = 13.3 ps, |dt| = 0.882 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.2 % (ID 2.11e-05 A/fin); other polarity +2.2 %; median Cgg fit error 3.0 %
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
- ss SL 85 C 0.70 V: +105.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 1.08 ps, t_ACMX = 2.23 ps, |dt| = 1.14 ps = 0.29 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 3.23e-05 A/fin); other polarity +3.2 %; median Cgg fit error 2.3 %
- ss SL 85 C 0.60 V: -21.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -6.01 ps, t_ACMX = -4.74 ps, |dt| = 1.28 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.5 % (ID 2.55e-05 A/fin); other polarity +1.9 %; median Cgg fit error 2.3 %
- ss SL 85 C 0.50 V: +20.5 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 5.96 ps, t_ACMX = 7.18 ps, |dt| = 1.22 ps = 0.31 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.8 % (ID 1.83e-05 A/fin); other polarity +1.8 %; median Cgg fit error 2.3 %
- ss SL 125 C 0.70 V: -71.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -1.74 ps, t_ACMX = -0.488 ps, |dt| = 1.25 ps = 0.31 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 3.15e-05 A/fin); other polarity +2.7 %; median Cgg fit error 2.2 %
- ss SL 125 C 0.60 V: +88.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.961 ps, t_ACMX = 1.81 ps, |dt| = 0.848 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.5 % (ID 2.49e-05 A/fin); other polarity +1.7 %; median Cgg fit error 2.2 %
- ss SL 125 C 0.50 V: +98.1 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.41 ps, t_ACMX = 2.79 ps, |dt| = 1.38 ps = 0.34 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.7 % (ID 1.79e-05 A/fin); other polarity +1.7 %; median Cgg fit error 2.2 %
- ss SL 125 C 0.40 V: +5.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 17.7 ps, t_ACMX = 18.8 ps, |dt| = 1.02 ps = 0.26 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.40 V, VDS = 0.20 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 1.12e-05 A/fin); other polarity +2.5 %; median Cgg fit error 2.2 %
- ff R -55 C (extrapolated) 0.15 V: +6.2 % (NAND2xp33_ASAP7_75t_R cell_fall slew 320 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.15 V, VDS = 0.07 V (magnitudes; the device table's point nearest VDD, VDD/2) -3.6 % (ID 7.78e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -3.4 %; median Cgg fit error 3.8 %
- ff R -40 C 0.70 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.60 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.50 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.40 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.35 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.30 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.25 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.20 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff R -40 C 0.15 V: left out (device) (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): needs pmos_rvt at ff -40 C (ACMX held-out, worst 5.32 % (<= 5.00 %), worst held-out point VGS = 0.215 V, VDS = 0.010 V, weak inversion (q_S = 0.00497), linear), left out of the card
- ff L -55 C (extrapolated) 0.70 V: -455.0 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.113 ps, t_ACMX = 0.402 ps, |dt| = 0.515 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.2 % (ID 5.15e-05 A/fin); other polarity +3.9 %; median Cgg fit error 4.4 %
- ff L -40 C 0.70 V: -84.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.617 ps, t_ACMX = -0.0972 ps, |dt| = 0.52 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.5 % (ID 5.06e-05 A/fin); other polarity +4.0 %; median Cgg fit error 4.4 %
- ff L 0 C 0.70 V: -24.9 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -2.25 ps, t_ACMX = -1.69 ps, |dt| = 0.561 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.85e-05 A/fin); other polarity +4.0 %; median Cgg fit error 4.3 %
- ff L 0 C 0.60 V: +5.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 9.61 ps, t_ACMX = 10.1 ps, |dt| = 0.527 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.5 % (ID 3.67e-05 A/fin); other polarity +2.1 %; median Cgg fit error 4.3 %
- ff L 25 C 0.70 V: -17.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -3.43 ps, t_ACMX = -2.84 ps, |dt| = 0.589 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 4.74e-05 A/fin); other polarity +3.9 %; median Cgg fit error 4.8 %
- ff L 25 C 0.60 V: +7.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.68 ps, t_ACMX = 8.25 ps, |dt| = 0.572 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.7 % (ID 3.59e-05 A/fin); other polarity +2.3 %; median Cgg fit error 4.8 %
- ff L 85 C 0.70 V: +11.8 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 7.31 ps, t_ACMX = 8.17 ps, |dt| = 0.86 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.5e-05 A/fin); other polarity +3.5 %; median Cgg fit error 5.5 %
- ff L 85 C 0.60 V: +25.1 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 3.08 ps, t_ACMX = 3.85 ps, |dt| = 0.773 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.41e-05 A/fin); other polarity +2.5 %; median Cgg fit error 5.5 %
- ff L 125 C 0.70 V: +66.6 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.345 ps, t_ACMX = 0.575 ps, |dt| = 0.23 ps = 0.057 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.7 % (ID 4.36e-05 A/fin); other polarity +3.1 %; median Cgg fit error 5.3 %
- ff L 125 C 0.60 V: +3596.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.0255 ps, t_ACMX = 0.942 ps, |dt| = 0.917 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 3.32e-05 A/fin); other polarity +2.4 %; median Cgg fit error 5.3 %
- ff L 125 C 0.50 V: +6.1 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 13 ps, t_ACMX = 13.8 ps, |dt| = 0.798 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 2.26e-05 A/fin); other polarity +2.6 %; median Cgg fit error 5.3 %
- ff SL -55 C (extrapolated) 0.70 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.60 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.50 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.40 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.35 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.30 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.25 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.20 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -55 C (extrapolated) 0.15 V: left out (device) (INVx1_ASAP7_75t_SL cell_rise slew nan ps load nan fF): needs pmos_slvt at ff -55 C (ACMX held-out, worst 5.73 % (<= 5.00 %), worst held-out point VGS = 0.110 V, VDS = 0.010 V, weak inversion (q_S = 0.00445), linear), left out of the card
- ff SL -40 C 0.70 V: -37.2 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 0.267 ps, t_ACMX = 0.168 ps, |dt| = 0.0993 ps = 0.025 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.8 % (ID 5.57e-05 A/fin); other polarity +4.1 %; median Cgg fit error 10.7 %
- ff SL -40 C 0.60 V: +18.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 4.53 ps, t_ACMX = 5.38 ps, |dt| = 0.85 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 4.46e-05 A/fin); other polarity +2.6 %; median Cgg fit error 10.7 %
- ff SL -40 C 0.50 V: +15.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 3.52 ps, t_ACMX = 4.04 ps, |dt| = 0.527 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 3.22e-05 A/fin); other polarity +1.8 %; median Cgg fit error 10.7 %
- ff SL 0 C 0.70 V: -11.4 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -6.59 ps, t_ACMX = -5.84 ps, |dt| = 0.754 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.35e-05 A/fin); other polarity +3.8 %; median Cgg fit error 9.5 %
- ff SL 0 C 0.60 V: +40.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 2.5 ps, t_ACMX = 3.51 ps, |dt| = 1.02 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 4.27e-05 A/fin); other polarity +2.5 %; median Cgg fit error 9.5 %
- ff SL 0 C 0.50 V: +390.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.196 ps, t_ACMX = 0.963 ps, |dt| = 0.767 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 3.08e-05 A/fin); other polarity +2.1 %; median Cgg fit error 9.5 %
- ff SL 25 C 0.70 V: -10.5 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -7.72 ps, t_ACMX = -6.91 ps, |dt| = 0.809 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.23e-05 A/fin); other polarity +3.6 %; median Cgg fit error 8.8 %
- ff SL 25 C 0.60 V: +106.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 1 ps, t_ACMX = 2.08 ps, |dt| = 1.07 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 4.17e-05 A/fin); other polarity +2.4 %; median Cgg fit error 8.8 %
- ff SL 25 C 0.50 V: -44.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.96 ps, t_ACMX = -1.08 ps, |dt| = 0.877 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 3.01e-05 A/fin); other polarity +2.2 %; median Cgg fit error 8.8 %
- ff SL 85 C 0.70 V: +50.3 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 0.545 ps, t_ACMX = 0.82 ps, |dt| = 0.274 ps = 0.069 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.7 % (ID 4.98e-05 A/fin); other polarity +3.1 %; median Cgg fit error 8.2 %
- ff SL 85 C 0.60 V: -42.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -3.04 ps, t_ACMX = -1.76 ps, |dt| = 1.28 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.8 % (ID 3.95e-05 A/fin); other polarity +2.1 %; median Cgg fit error 8.2 %
- ff SL 85 C 0.50 V: +195.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.388 ps, t_ACMX = 1.15 ps, |dt| = 0.76 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.87e-05 A/fin); other polarity +2.1 %; median Cgg fit error 8.2 %
- ff SL 85 C 0.40 V: +15.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 6.03 ps, t_ACMX = 6.98 ps, |dt| = 0.951 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.40 V, VDS = 0.20 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.6 % (ID 1.81e-05 A/fin); other polarity +3.0 %; median Cgg fit error 8.2 %
- ff SL 125 C 0.70 V: +111.2 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 0.455 ps, t_ACMX = 0.962 ps, |dt| = 0.506 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.2 % (ID 4.83e-05 A/fin); other polarity +2.6 %; median Cgg fit error 7.9 %
- ff SL 125 C 0.60 V: +30.0 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 3.39 ps, t_ACMX = 4.41 ps, |dt| = 1.02 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.60 V, VDS = 0.30 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.5 % (ID 3.83e-05 A/fin); other polarity +1.9 %; median Cgg fit error 7.9 %
- ff SL 125 C 0.50 V: -60.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.75 ps, t_ACMX = -0.687 ps, |dt| = 1.06 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.50 V, VDS = 0.25 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 2.8e-05 A/fin); other polarity +2.1 %; median Cgg fit error 7.9 %
- ff SL 125 C 0.40 V: +150.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.759 ps, t_ACMX = 1.9 ps, |dt| = 1.14 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.40 V, VDS = 0.20 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 1.79e-05 A/fin); other polarity +3.0 %; median Cgg fit error 7.9 %
- ff SL 125 C 0.35 V: +9.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 8.89 ps, t_ACMX = 9.7 ps, |dt| = 0.805 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.35 V, VDS = 0.17 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.1 % (ID 1.32e-05 A/fin); other polarity +3.5 %; median Cgg fit error 7.9 %
- Liberty NAND2xp33_ASAP7_75t_L tt_0p70v_25c Y<-A: -176.5 % (cell_fall slew 160 ps load 0.109 fF): near-zero delay: t_BSIM = -0.186 ps, t_ACMX = 0.142 ps, |dt| = 0.328 ps = 0.16 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %
- Liberty NAND2xp33_ASAP7_75t_L tt_0p70v_25c Y<-B: +13.5 % (cell_fall slew 320 ps load 0.18 fF): near-zero delay: t_BSIM = 0.209 ps, t_ACMX = 0.237 ps, |dt| = 0.0282 ps = 0.0071 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-A: -13.0 % (cell_fall slew 160 ps load 0.18 fF): near-zero delay: t_BSIM = -0.882 ps, t_ACMX = -0.768 ps, |dt| = 0.114 ps = 0.057 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-B: +155.3 % (cell_fall slew 320 ps load 0.18 fF): near-zero delay: t_BSIM = 0.334 ps, t_ACMX = 0.853 ps, |dt| = 0.519 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-C: +17.0 % (cell_fall slew 320 ps load 0.109 fF): near-zero delay: t_BSIM = 7.75 ps, t_ACMX = 9.07 ps, |dt| = 1.32 ps = 0.33 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-A1: +11.3 % (cell_fall slew 320 ps load 0.109 fF): near-zero delay: t_BSIM = 5.53 ps, t_ACMX = 6.15 ps, |dt| = 0.625 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (!A1 * A2 * C): +161.3 % (cell_fall slew 320 ps load 0.109 fF): near-zero delay: t_BSIM = 0.295 ps, t_ACMX = 0.771 ps, |dt| = 0.476 ps = 0.12 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (A1 * !A2 * C): +20.7 % (cell_fall slew 320 ps load 0.109 fF): near-zero delay: t_BSIM = 2.81 ps, t_ACMX = 3.39 ps, |dt| = 0.582 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (A1 * A2 * C): +33.2 % (cell_fall slew 320 ps load 0.109 fF): near-zero delay: t_BSIM = 1.57 ps, t_ACMX = 2.09 ps, |dt| = 0.521 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B: +20.7 % (cell_fall slew 320 ps load 0.109 fF): near-zero delay: t_BSIM = 2.81 ps, t_ACMX = 3.39 ps, |dt| = 0.582 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (!A1 * A2 * B): -74.5 % (cell_fall slew 160 ps load 0.18 fF): near-zero delay: t_BSIM = -0.746 ps, t_ACMX = -0.19 ps, |dt| = 0.556 ps = 0.28 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (A1 * !A2 * B): -757.5 % (cell_fall slew 160 ps load 0.109 fF): near-zero delay: t_BSIM = -0.0731 ps, t_ACMX = 0.481 ps, |dt| = 0.554 ps = 0.28 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (A1 * A2 * B): -400.6 % (cell_fall slew 160 ps load 0.18 fF): near-zero delay: t_BSIM = -0.157 ps, t_ACMX = 0.473 ps, |dt| = 0.631 ps = 0.32 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C: -757.5 % (cell_fall slew 160 ps load 0.109 fF): near-zero delay: t_BSIM = -0.0731 ps, t_ACMX = 0.481 ps, |dt| = 0.554 ps = 0.28 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty XOR2xp5_ASAP7_75t_L tt_0p70v_25c Y<-A when B: +12.1 % (cell_fall slew 320 ps load 0.109 fF): near-zero delay: t_BSIM = 6.73 ps, t_ACMX = 7.54 ps, |dt| = 0.811 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.0 % (ID 3.77e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.1 %
- Liberty XOR2xp5_ASAP7_75t_L tt_0p70v_25c Y<-B when !A: +5.4 % (rise_transition slew 20 ps load 0.109 fF): rise_transition drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +3.8 % (ID 3.02e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.7 %
- Liberty XOR2xp5_ASAP7_75t_L tt_0p70v_25c Y<-B when A: +5.4 % (cell_rise slew 320 ps load 0.109 fF): near-zero delay: t_BSIM = 15.2 ps, t_ACMX = 16.1 ps, |dt| = 0.824 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.35 V (magnitudes; the device table's point nearest VDD, VDD/2) +3.8 % (ID 3.02e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.7 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p30v_25c Y<-C: +5.5 % (cell_rise slew 1790 ps load 0.0714 fF): near-zero delay: t_BSIM = 58.9 ps, t_ACMX = 62.1 ps, |dt| = 3.24 ps = 0.15 % of the 2237.5 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at VGS = 0.30 V, VDS = 0.15 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 4.06e-06 A/fin); other polarity -0.2 %; median Cgg fit error 3.2 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_25c Y<-C when (!A1 * A2 * B): +5.2 % (cell_fall slew 1770 ps load 0.0714 fF): near-zero delay: t_BSIM = 48 ps, t_ACMX = 50.5 ps, |dt| = 2.48 ps = 0.11 % of the 2212.5 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.30 V, VDS = 0.15 V (magnitudes; the device table's point nearest VDD, VDD/2) -0.2 % (ID 6.14e-06 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_25c Y<-C when (A1 * !A2 * B): +5.8 % (cell_fall slew 1770 ps load 0.0714 fF): near-zero delay: t_BSIM = 65.6 ps, t_ACMX = 69.4 ps, |dt| = 3.78 ps = 0.17 % of the 2212.5 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.30 V, VDS = 0.15 V (magnitudes; the device table's point nearest VDD, VDD/2) -0.2 % (ID 6.14e-06 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_25c Y<-C when (A1 * A2 * B): +5.6 % (cell_fall slew 1770 ps load 0.0714 fF): near-zero delay: t_BSIM = 49.6 ps, t_ACMX = 52.4 ps, |dt| = 2.77 ps = 0.12 % of the 2212.5 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.30 V, VDS = 0.15 V (magnitudes; the device table's point nearest VDD, VDD/2) -0.2 % (ID 6.14e-06 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_25c Y<-C: +5.8 % (cell_fall slew 1770 ps load 0.0714 fF): near-zero delay: t_BSIM = 65.6 ps, t_ACMX = 69.4 ps, |dt| = 3.78 ps = 0.17 % of the 2212.5 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.30 V, VDS = 0.15 V (magnitudes; the device table's point nearest VDD, VDD/2) -0.2 % (ID 6.14e-06 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- Liberty NAND2xp33_ASAP7_75t_L ss_0p63v_100c Y<-A: +32.4 % (cell_fall slew 320 ps load 0.18 fF): near-zero delay: t_BSIM = 2.35 ps, t_ACMX = 3.11 ps, |dt| = 0.76 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty NAND2xp33_ASAP7_75t_L ss_0p63v_100c Y<-B: +6.0 % (cell_fall slew 320 ps load 0.0949 fF): near-zero delay: t_BSIM = 1.89 ps, t_ACMX = 2.01 ps, |dt| = 0.114 ps = 0.029 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-A: +79.5 % (cell_fall slew 160 ps load 0.0949 fF): near-zero delay: t_BSIM = 0.578 ps, t_ACMX = 1.04 ps, |dt| = 0.459 ps = 0.23 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-B: +45.4 % (cell_fall slew 320 ps load 0.0949 fF): near-zero delay: t_BSIM = 3.12 ps, t_ACMX = 4.54 ps, |dt| = 1.42 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-C: +19.0 % (cell_fall slew 320 ps load 0.0949 fF): near-zero delay: t_BSIM = 10.8 ps, t_ACMX = 12.8 ps, |dt| = 2.05 ps = 0.51 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-A1: +17.2 % (cell_fall slew 320 ps load 0.0949 fF): near-zero delay: t_BSIM = 7.58 ps, t_ACMX = 8.88 ps, |dt| = 1.31 ps = 0.33 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-A2: -123.0 % (cell_fall slew 320 ps load 0.18 fF): near-zero delay: t_BSIM = -0.295 ps, t_ACMX = 0.068 ps, |dt| = 0.363 ps = 0.091 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (!A1 * A2 * C): +27.7 % (cell_fall slew 320 ps load 0.0949 fF): near-zero delay: t_BSIM = 3.64 ps, t_ACMX = 4.65 ps, |dt| = 1.01 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (A1 * !A2 * C): +16.8 % (cell_fall slew 320 ps load 0.0949 fF): near-zero delay: t_BSIM = 6.46 ps, t_ACMX = 7.55 ps, |dt| = 1.09 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (A1 * A2 * C): +20.7 % (cell_fall slew 320 ps load 0.0949 fF): near-zero delay: t_BSIM = 4.85 ps, t_ACMX = 5.86 ps, |dt| = 1.01 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B: +16.8 % (cell_fall slew 320 ps load 0.0949 fF): near-zero delay: t_BSIM = 6.46 ps, t_ACMX = 7.55 ps, |dt| = 1.09 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (!A1 * A2 * B): -137.0 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.03 ps, t_ACMX = 0.383 ps, |dt| = 1.42 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (A1 * !A2 * B): +139.4 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.02 ps, t_ACMX = 2.43 ps, |dt| = 1.42 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (A1 * A2 * B): -239.8 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.636 ps, t_ACMX = 0.889 ps, |dt| = 1.52 ps = 0.38 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C: +139.4 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.02 ps, t_ACMX = 2.43 ps, |dt| = 1.42 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty XOR2xp5_ASAP7_75t_L ss_0p63v_100c Y<-A when !B: +5.3 % (cell_fall slew 320 ps load 0.0949 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty XOR2xp5_ASAP7_75t_L ss_0p63v_100c Y<-A when B: +8.9 % (cell_fall slew 320 ps load 0.0949 fF): near-zero delay: t_BSIM = 13.9 ps, t_ACMX = 15.2 ps, |dt| = 1.24 ps = 0.31 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty XOR2xp5_ASAP7_75t_L ss_0p63v_100c Y<-A: +5.3 % (cell_fall slew 320 ps load 0.0949 fF): cell_fall drawn by nmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty XOR2xp5_ASAP7_75t_L ss_0p63v_100c Y<-B when A: +7.5 % (cell_rise slew 320 ps load 0.0949 fF): near-zero delay: t_BSIM = 14.2 ps, t_ACMX = 15.3 ps, |dt| = 1.07 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at VGS = 0.63 V, VDS = 0.32 V (magnitudes; the device table's point nearest VDD, VDD/2) +2.5 % (ID 1.73e-05 A/fin); other polarity +2.3 %; median Cgg fit error 2.0 %
- Liberty NAND2xp33_ASAP7_75t_L ff_0p77v_0c Y<-A: -113.8 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = -0.476 ps, t_ACMX = 0.0656 ps, |dt| = 0.542 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
- Liberty NAND2xp33_ASAP7_75t_L ff_0p77v_0c Y<-B: -172.8 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.0698 ps, t_ACMX = -0.0508 ps, |dt| = 0.121 ps = 0.03 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
- Liberty NOR3xp33_ASAP7_75t_SL ff_0p77v_0c Y<-A: +18.2 % (cell_fall slew 80 ps load 0.13 fF): near-zero delay: t_BSIM = -0.615 ps, t_ACMX = -0.727 ps, |dt| = 0.112 ps = 0.11 % of the 100 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty NOR3xp33_ASAP7_75t_SL ff_0p77v_0c Y<-B: -20.0 % (cell_fall slew 160 ps load 0.13 fF): near-zero delay: t_BSIM = 0.494 ps, t_ACMX = 0.395 ps, |dt| = 0.099 ps = 0.05 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty NOR3xp33_ASAP7_75t_SL ff_0p77v_0c Y<-C: +16.8 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 5.02 ps, t_ACMX = 5.86 ps, |dt| = 0.844 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty AOI22xp5_ASAP7_75t_R ff_0p77v_0c Y<-B1 when (!A1 * A2 * B2): +5.6 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 9.14 ps, t_ACMX = 9.65 ps, |dt| = 0.512 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +0.6 % (ID 4.25e-05 A/fin); other polarity +1.5 %; median Cgg fit error 3.5 %
- Liberty AOI22xp5_ASAP7_75t_R ff_0p77v_0c Y<-B1: +5.6 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 9.14 ps, t_ACMX = 9.65 ps, |dt| = 0.512 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +0.6 % (ID 4.25e-05 A/fin); other polarity +1.5 %; median Cgg fit error 3.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-A1: +10.2 % (cell_rise slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 14.9 ps, t_ACMX = 16.4 ps, |dt| = 1.51 ps = 0.38 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-A2: +29.9 % (cell_fall slew 160 ps load 0.13 fF): near-zero delay: t_BSIM = -1.06 ps, t_ACMX = -1.37 ps, |dt| = 0.317 ps = 0.16 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (!A1 * A2 * C): +82.2 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = -0.25 ps, t_ACMX = -0.455 ps, |dt| = 0.205 ps = 0.051 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (A1 * !A2 * C): -5.8 % (cell_rise slew 5 ps load 23.04 fF): cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (A1 * A2 * C): -22.3 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 1.07 ps, t_ACMX = 0.832 ps, |dt| = 0.239 ps = 0.06 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B: -6.1 % (cell_rise slew 5 ps load 0.72 fF): cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (!A1 * A2 * B): -170.7 % (cell_fall slew 320 ps load 1.44 fF): near-zero delay: t_BSIM = -0.284 ps, t_ACMX = 0.201 ps, |dt| = 0.485 ps = 0.12 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (A1 * !A2 * B): -1529.9 % (cell_fall slew 160 ps load 0.36 fF): near-zero delay: t_BSIM = -0.0127 ps, t_ACMX = 0.181 ps, |dt| = 0.194 ps = 0.097 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (A1 * A2 * B): -134.2 % (cell_fall slew 320 ps load 1.44 fF): near-zero delay: t_BSIM = -0.426 ps, t_ACMX = 0.146 ps, |dt| = 0.572 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C: -1529.9 % (cell_fall slew 160 ps load 0.36 fF): near-zero delay: t_BSIM = -0.0127 ps, t_ACMX = 0.181 ps, |dt| = 0.194 ps = 0.097 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-A when !B: +5.8 % (rise_transition slew 160 ps load 0.13 fF): rise_transition drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +3.5 % (ID 4.2e-05 A/fin); other polarity +1.0 %; median Cgg fit error 4.0 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-A when B: +37.1 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 1.5 ps, t_ACMX = 2.05 ps, |dt| = 0.556 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-B when !A: +6.1 % (rise_transition slew 320 ps load 0.13 fF): rise_transition drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +3.5 % (ID 4.2e-05 A/fin); other polarity +1.0 %; median Cgg fit error 4.0 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-B when A: +6.5 % (cell_rise slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 12.6 ps, t_ACMX = 13.4 ps, |dt| = 0.823 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +3.5 % (ID 4.2e-05 A/fin); other polarity +1.0 %; median Cgg fit error 4.0 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-B: +6.5 % (cell_rise slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 12.6 ps, t_ACMX = 13.4 ps, |dt| = 0.823 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at VGS = 0.70 V, VDS = 0.39 V (magnitudes; the device table's point nearest VDD, VDD/2) +3.5 % (ID 4.2e-05 A/fin); other polarity +1.0 %; median Cgg fit error 4.0 %
