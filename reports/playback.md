# Playback: the cells on the ACMX card against BSIM-CMG

Regenerate: `make playback` (after `make devices lib`). Per-point data: `out/reports/playback.csv`. ngspice-45; ACMX card `out/devices/models/acm_<process>_<temp>c.pm`, module `models/acmx.va`.

Every Liberty arc (all four tables) is characterised twice by the same code (`cells.characterise`), once on the kit's BSIM-CMG card and once on the ACMX drop-in card (`ModelSet`), and compared point by point. Part `liberty`: the corner list's cells on their full index grids at the Liberty corners. Part `sweep`: the `sweep_cells` of every flavour at every VDD and temperature of the list, on a 3x3 grid (first and last index slew and load, and the prediction sweep's 20 ps / 1 fF between them; the predictable window of reports/space_report.md reads the delays at that point). ACMX is fitted on single-device DC sweeps and AC capacitances only, so every point here is one the fit never saw. Bound: 5 % worst per arc. Temperatures below -40 C are extrapolated.

**Arcs within 5 %: 1295 of 1614.** Failed runs: 63 cell-corners.

## Spread per process, flavour and VDD (|t_ACMX / t_BSIM - 1|, %)

| process | flavour | VDD (V) | points | median | p95 | worst | arcs over 5 % |
|---|---|---|---|---|---|---|---|
| tt | R | 0.70 | 5296 | 0.93 | 1.93 | 3.36 | 0 / 36 |
| tt | R | 0.60 | 648 | 0.64 | 1.86 | 2.54 | 0 / 18 |
| tt | R | 0.50 | 648 | 0.55 | 2.87 | 3.21 | 0 / 18 |
| tt | R | 0.40 | 648 | 0.80 | 2.42 | 3.04 | 0 / 18 |
| tt | R | 0.35 | 648 | 1.17 | 2.32 | 3.03 | 0 / 18 |
| tt | R | 0.30 | 8616 | 0.63 | 2.06 | 3.00 | 0 / 36 |
| tt | R | 0.25 | 504 | 1.25 | 2.00 | 2.46 | 4 / 18 |
| tt | R | 0.20 | 324 | 1.24 | 1.73 | 1.87 | 9 / 18 |
| tt | R | 0.15 | 144 | 0.96 | 2.14 | 2.20 | 14 / 18 |
| tt | L | 0.70 | 2664 | 1.09 | 2.86 | 153.30 | 12 / 26 |
| tt | L | 0.60 | 648 | 0.58 | 1.33 | 17.79 | 2 / 18 |
| tt | L | 0.50 | 648 | 0.58 | 2.56 | 3.88 | 0 / 18 |
| tt | L | 0.40 | 648 | 0.67 | 2.86 | 3.83 | 0 / 18 |
| tt | L | 0.35 | 648 | 0.83 | 2.84 | 3.57 | 0 / 18 |
| tt | L | 0.30 | 3600 | 0.71 | 2.52 | 3.81 | 0 / 26 |
| tt | L | 0.25 | 648 | 0.69 | 2.38 | 3.11 | 0 / 18 |
| tt | L | 0.20 | 648 | 1.01 | 1.92 | 2.09 | 0 / 18 |
| tt | L | 0.15 | 468 | 1.07 | 1.96 | 2.80 | 5 / 18 |
| tt | SL | 0.70 | 3924 | 1.13 | 3.35 | 642.94 | 28 / 31 |
| tt | SL | 0.60 | 648 | 0.61 | 3.30 | 544.84 | 18 / 18 |
| tt | SL | 0.50 | 648 | 0.58 | 2.42 | 66.26 | 10 / 18 |
| tt | SL | 0.40 | 648 | 0.77 | 2.70 | 14.62 | 3 / 18 |
| tt | SL | 0.35 | 648 | 0.81 | 2.71 | 4.60 | 0 / 18 |
| tt | SL | 0.30 | 5328 | 1.06 | 2.78 | 5.86 | 5 / 31 |
| tt | SL | 0.25 | 648 | 1.03 | 3.11 | 3.99 | 0 / 18 |
| tt | SL | 0.20 | 648 | 0.97 | 2.63 | 3.30 | 0 / 18 |
| tt | SL | 0.15 | 648 | 0.73 | 2.17 | 2.42 | 0 / 18 |
| ss | R | 0.70 | 648 | 0.70 | 1.71 | 2.34 | 0 / 18 |
| ss | R | 0.63 | 4648 | 0.84 | 1.52 | 3.72 | 0 / 18 |
| ss | R | 0.60 | 648 | 0.62 | 1.81 | 2.55 | 0 / 18 |
| ss | R | 0.50 | 648 | 0.56 | 2.80 | 3.03 | 0 / 18 |
| ss | R | 0.40 | 648 | 0.87 | 2.26 | 2.66 | 0 / 18 |
| ss | R | 0.35 | 648 | 1.11 | 2.18 | 2.59 | 0 / 18 |
| ss | R | 0.30 | 648 | 1.10 | 2.19 | 2.66 | 0 / 18 |
| ss | R | 0.25 | 468 | 1.25 | 2.08 | 2.32 | 5 / 18 |
| ss | R | 0.20 | 288 | 0.90 | 1.76 | 1.83 | 10 / 18 |
| ss | R | 0.15 | 144 | 0.75 | 1.83 | 1.89 | 14 / 18 |
| ss | L | 0.70 | 648 | 0.80 | 2.67 | 126.18 | 6 / 18 |
| ss | L | 0.63 | 2016 | 1.08 | 2.56 | 32.37 | 6 / 8 |
| ss | L | 0.60 | 648 | 0.56 | 1.34 | 7.10 | 1 / 18 |
| ss | L | 0.50 | 648 | 0.57 | 2.60 | 3.29 | 0 / 18 |
| ss | L | 0.40 | 648 | 0.67 | 2.87 | 3.60 | 0 / 18 |
| ss | L | 0.35 | 648 | 0.79 | 2.74 | 3.34 | 0 / 18 |
| ss | L | 0.30 | 648 | 1.21 | 2.65 | 3.28 | 0 / 18 |
| ss | L | 0.25 | 648 | 0.77 | 2.52 | 3.23 | 0 / 18 |
| ss | L | 0.20 | 540 | 0.97 | 2.06 | 2.70 | 3 / 18 |
| ss | L | 0.15 | 468 | 0.97 | 1.75 | 2.48 | 5 / 18 |
| ss | SL | 0.70 | 648 | 0.98 | 3.61 | 105.70 | 14 / 18 |
| ss | SL | 0.63 | 3276 | 0.94 | 3.59 | 239.84 | 13 / 13 |
| ss | SL | 0.60 | 648 | 0.58 | 2.92 | 417.78 | 14 / 18 |
| ss | SL | 0.50 | 648 | 0.52 | 2.50 | 97.99 | 6 / 18 |
| ss | SL | 0.40 | 648 | 0.77 | 2.67 | 5.77 | 1 / 18 |
| ss | SL | 0.35 | 648 | 0.83 | 2.68 | 3.85 | 0 / 18 |
| ss | SL | 0.30 | 648 | 0.88 | 3.00 | 3.75 | 0 / 18 |
| ss | SL | 0.25 | 648 | 1.23 | 3.09 | 3.69 | 0 / 18 |
| ss | SL | 0.20 | 648 | 1.03 | 2.73 | 3.38 | 0 / 18 |
| ss | SL | 0.15 | 648 | 0.81 | 1.60 | 1.97 | 0 / 18 |
| ff | R | 0.77 | 4144 | 0.81 | 2.02 | 5.60 | 2 / 18 |
| ff | R | 0.70 | 648 | 0.46 | 1.49 | 4.92 | 0 / 18 |
| ff | R | 0.60 | 648 | 0.67 | 2.09 | 2.66 | 0 / 18 |
| ff | R | 0.50 | 648 | 0.68 | 2.95 | 3.60 | 0 / 18 |
| ff | R | 0.40 | 648 | 0.84 | 2.58 | 3.57 | 0 / 18 |
| ff | R | 0.35 | 648 | 1.12 | 2.51 | 3.50 | 0 / 18 |
| ff | R | 0.30 | 648 | 0.91 | 2.36 | 3.25 | 0 / 18 |
| ff | R | 0.25 | 648 | 1.16 | 2.15 | 2.41 | 0 / 18 |
| ff | R | 0.20 | 324 | 1.01 | 1.72 | 1.82 | 9 / 18 |
| ff | R | 0.15 | 216 | 1.20 | 2.42 | 2.50 | 12 / 18 |
| ff | L | 0.77 | 1792 | 0.89 | 3.67 | 172.24 | 7 / 8 |
| ff | L | 0.70 | 648 | 0.69 | 1.96 | 456.45 | 8 / 18 |
| ff | L | 0.60 | 648 | 0.62 | 1.42 | 3495.07 | 4 / 18 |
| ff | L | 0.50 | 648 | 0.73 | 2.61 | 6.12 | 1 / 18 |
| ff | L | 0.40 | 648 | 0.74 | 2.88 | 4.28 | 0 / 18 |
| ff | L | 0.35 | 648 | 0.74 | 2.92 | 4.25 | 0 / 18 |
| ff | L | 0.30 | 648 | 1.12 | 2.94 | 4.16 | 0 / 18 |
| ff | L | 0.25 | 648 | 0.79 | 2.43 | 3.38 | 0 / 18 |
| ff | L | 0.20 | 648 | 0.81 | 2.32 | 2.53 | 0 / 18 |
| ff | L | 0.15 | 360 | 0.80 | 2.16 | 2.29 | 8 / 18 |
| ff | SL | 0.77 | 2912 | 1.15 | 4.98 | 1536.55 | 13 / 13 |
| ff | SL | 0.70 | 648 | 0.82 | 3.32 | 124.09 | 13 / 18 |
| ff | SL | 0.60 | 648 | 0.65 | 4.16 | 106.79 | 18 / 18 |
| ff | SL | 0.50 | 648 | 0.62 | 2.54 | 388.99 | 11 / 18 |
| ff | SL | 0.40 | 648 | 0.79 | 2.56 | 149.86 | 4 / 18 |
| ff | SL | 0.35 | 648 | 0.88 | 2.48 | 9.05 | 1 / 18 |
| ff | SL | 0.30 | 648 | 0.80 | 2.70 | 4.49 | 0 / 18 |
| ff | SL | 0.25 | 648 | 0.88 | 3.13 | 4.58 | 0 / 18 |
| ff | SL | 0.20 | 648 | 0.82 | 2.42 | 4.03 | 0 / 18 |
| ff | SL | 0.15 | 648 | 0.86 | 2.84 | 4.19 | 0 / 18 |

![histograms per flavour and VDD](playback/hist.png)

## Per process and temperature (sweep part, worst |error| % over both cells, all tables)

| process | flavour | temperature | 0.70 V | 0.60 V | 0.50 V | 0.40 V | 0.35 V | 0.30 V | 0.25 V | 0.20 V | 0.15 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | R | -55 C (extrapolated) | 2.0 | 2.5 | 3.2 | 2.7 | 1.7 | 2.4 | failed | failed | failed |
| tt | R | -40 C | 1.8 | 2.3 | 3.2 | 2.6 | 2.0 | 1.6 | failed | failed | failed |
| tt | R | 0 C | 1.6 | 2.1 | 3.1 | 2.9 | 2.7 | 1.6 | 1.9 | failed | failed |
| tt | R | 25 C | 1.6 | 1.9 | 3.1 | 3.0 | 2.8 | 2.5 | 2.1 | 1.7 | failed |
| tt | R | 85 C | 2.3 | 1.5 | 2.7 | 3.0 | 3.0 | 3.0 | 2.2 | 1.9 | failed |
| tt | R | 125 C | 3.3 | 1.6 | 2.3 | 2.8 | 2.8 | 2.8 | 2.5 | 1.8 | 2.2 |
| tt | L | -55 C (extrapolated) | 12.7 | 2.8 | 3.4 | 3.8 | 3.6 | 2.9 | 1.1 | 1.7 | failed |
| tt | L | -40 C | 14.2 | 2.8 | 3.3 | 3.8 | 3.6 | 3.2 | 1.1 | 2.0 | failed |
| tt | L | 0 C | 25.2 | 3.5 | 3.0 | 3.6 | 3.5 | 3.4 | 2.6 | 1.6 | 2.2 |
| tt | L | 25 C | 55.4 | 4.4 | 2.8 | 3.4 | 3.3 | 3.3 | 3.1 | 1.6 | 2.0 |
| tt | L | 85 C | 30.0 | 8.7 | 2.5 | 2.7 | 2.7 | 2.6 | 2.7 | 2.1 | 1.1 |
| tt | L | 125 C | 17.0 | 17.8 | 3.9 | 2.1 | 2.1 | 2.2 | 1.9 | 1.6 | 1.1 |
| tt | SL | -55 C (extrapolated) | 108.6 | 27.8 | 6.2 | 3.8 | 4.1 | 4.1 | 3.9 | 1.6 | 2.2 |
| tt | SL | -40 C | 236.8 | 24.0 | 7.2 | 3.7 | 3.9 | 4.0 | 4.0 | 1.8 | 2.4 |
| tt | SL | 0 C | 78.9 | 24.7 | 12.9 | 3.2 | 3.4 | 3.5 | 3.6 | 3.3 | 1.5 |
| tt | SL | 25 C | 40.7 | 81.7 | 22.9 | 2.9 | 3.0 | 3.1 | 3.2 | 3.2 | 1.0 |
| tt | SL | 85 C | 18.7 | 44.3 | 66.3 | 6.6 | 3.1 | 2.8 | 2.0 | 1.9 | 1.3 |
| tt | SL | 125 C | 25.5 | 544.8 | 34.0 | 14.6 | 4.6 | 3.9 | 2.9 | 1.7 | 1.5 |
| ss | R | -55 C (extrapolated) | 2.1 | 2.6 | 3.0 | 2.3 | 1.6 | 2.2 | failed | failed | failed |
| ss | R | -40 C | 1.9 | 2.3 | 3.0 | 2.2 | 1.7 | 2.0 | failed | failed | failed |
| ss | R | 0 C | 1.7 | 1.9 | 3.0 | 2.5 | 2.3 | 1.6 | 1.6 | failed | failed |
| ss | R | 25 C | 1.7 | 1.7 | 2.9 | 2.6 | 2.5 | 2.3 | 1.9 | failed | failed |
| ss | R | 85 C | 1.8 | 1.5 | 2.5 | 2.7 | 2.6 | 2.7 | 2.3 | 1.7 | failed |
| ss | R | 125 C | 2.3 | 1.4 | 2.1 | 2.4 | 2.4 | 2.4 | 2.3 | 1.8 | 1.9 |
| ss | L | -55 C (extrapolated) | 5.5 | 2.0 | 3.3 | 3.6 | 3.3 | 2.8 | 1.9 | failed | failed |
| ss | L | -40 C | 5.9 | 2.0 | 3.2 | 3.6 | 3.3 | 3.0 | 1.7 | failed | failed |
| ss | L | 0 C | 7.5 | 2.3 | 2.9 | 3.5 | 3.3 | 3.3 | 2.8 | 2.7 | 1.3 |
| ss | L | 25 C | 9.3 | 2.8 | 2.7 | 3.3 | 3.2 | 3.2 | 3.2 | 2.7 | 1.6 |
| ss | L | 85 C | 22.4 | 4.8 | 2.1 | 2.7 | 2.7 | 2.7 | 2.7 | 2.4 | 1.7 |
| ss | L | 125 C | 126.2 | 7.1 | 2.5 | 2.1 | 2.1 | 2.0 | 1.9 | 1.8 | 1.8 |
| ss | SL | -55 C (extrapolated) | 20.3 | 34.7 | 3.9 | 3.8 | 3.9 | 3.8 | 3.7 | 1.3 | 2.0 |
| ss | SL | -40 C | 24.9 | 43.6 | 4.2 | 3.6 | 3.7 | 3.6 | 3.7 | 2.3 | 1.8 |
| ss | SL | 0 C | 83.3 | 417.8 | 5.9 | 3.1 | 3.1 | 3.1 | 3.2 | 3.4 | 1.7 |
| ss | SL | 25 C | 95.8 | 80.1 | 7.8 | 2.8 | 2.7 | 2.9 | 2.7 | 3.0 | 1.6 |
| ss | SL | 85 C | 105.7 | 21.3 | 20.5 | 3.6 | 2.8 | 2.5 | 2.1 | 1.8 | 1.3 |
| ss | SL | 125 C | 72.0 | 88.0 | 98.0 | 5.8 | 3.7 | 3.3 | 2.5 | 1.8 | 1.2 |
| ff | R | -55 C (extrapolated) | 1.9 | 2.7 | 3.6 | 3.1 | 2.1 | 2.3 | 1.9 | failed | failed |
| ff | R | -40 C | 1.7 | 2.5 | 3.6 | 3.3 | 2.5 | 1.4 | 2.2 | failed | failed |
| ff | R | 0 C | 1.5 | 2.3 | 3.6 | 3.5 | 3.2 | 1.5 | 2.3 | failed | failed |
| ff | R | 25 C | 2.1 | 2.2 | 3.5 | 3.6 | 3.4 | 2.4 | 1.3 | 1.8 | failed |
| ff | R | 85 C | 3.4 | 1.7 | 3.0 | 3.5 | 3.5 | 3.2 | 1.8 | 1.4 | 2.2 |
| ff | R | 125 C | 4.9 | 2.1 | 2.6 | 3.1 | 3.2 | 3.1 | 2.4 | 1.1 | 2.5 |
| ff | L | -55 C (extrapolated) | 456.4 | 3.5 | 3.4 | 4.3 | 4.2 | 3.3 | 1.9 | 2.2 | failed |
| ff | L | -40 C | 84.3 | 3.8 | 3.4 | 4.3 | 4.2 | 3.7 | 1.4 | 2.5 | failed |
| ff | L | 0 C | 24.9 | 5.5 | 3.2 | 4.2 | 4.3 | 4.2 | 2.6 | 2.1 | failed |
| ff | L | 25 C | 17.2 | 7.4 | 3.0 | 4.0 | 4.1 | 4.2 | 3.3 | 1.6 | 2.3 |
| ff | L | 85 C | 11.8 | 25.1 | 3.9 | 3.2 | 3.5 | 3.6 | 3.4 | 1.9 | 1.6 |
| ff | L | 125 C | 66.5 | 3495.1 | 6.1 | 2.6 | 2.7 | 2.7 | 2.6 | 1.8 | 1.2 |
| ff | SL | -55 C (extrapolated) | 124.1 | 14.9 | 8.9 | 3.1 | 3.2 | 3.3 | 3.8 | 2.3 | 4.2 |
| ff | SL | -40 C | 37.2 | 18.8 | 15.0 | 3.0 | 3.1 | 3.3 | 3.9 | 2.2 | 3.9 |
| ff | SL | 0 C | 11.4 | 40.6 | 389.0 | 3.0 | 3.3 | 4.0 | 4.6 | 3.6 | 2.0 |
| ff | SL | 25 C | 10.5 | 106.8 | 44.8 | 4.2 | 3.2 | 3.8 | 4.4 | 4.0 | 1.0 |
| ff | SL | 85 C | 50.3 | 42.2 | 195.5 | 15.8 | 4.8 | 3.0 | 3.1 | 3.1 | 1.8 |
| ff | SL | 125 C | 111.2 | 30.0 | 60.8 | 149.9 | 9.0 | 4.5 | 3.1 | 2.1 | 2.4 |

## Liberty arcs at the Liberty corners (worst |error| % per arc, all four tables)

| cell | corner | pin | related_pin | worst % | worst table |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y | A | 1.41 | fall_transition |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | Y | A | 153.30 | cell_fall |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | Y | B | 26.78 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | A | 13.00 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | B | 155.31 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | C | 17.06 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * !B1 * !B2) | 2.16 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * !B1 * B2) | 2.47 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * B1 * !B2) | 2.32 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 | 2.47 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * !B1 * !B2) | 2.62 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * !B1 * B2) | 2.34 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * B1 * !B2) | 2.50 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 | 2.34 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (!A1 * !A2 * B2) | 2.49 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (!A1 * A2 * B2) | 2.73 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (A1 * !A2 * B2) | 2.44 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 | 2.73 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (!A1 * !A2 * B1) | 2.18 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (!A1 * A2 * B1) | 2.48 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (A1 * !A2 * B1) | 2.16 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 | 2.48 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | A1 | 11.36 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | A2 | 5.21 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (!A1 * A2 * C) | 173.59 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (A1 * !A2 * C) | 20.83 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (A1 * A2 * C) | 33.57 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B | 20.83 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (!A1 * A2 * B) | 74.51 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (A1 * !A2 * B) | 642.94 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (A1 * A2 * B) | 400.77 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C | 642.94 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A when !B | 4.36 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A when B | 12.40 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A | 4.36 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B when !A | 5.24 | rise_transition |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B when A | 5.16 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B | 4.22 | cell_rise |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | Y | A | 3.36 | fall_transition |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | Y | A | 2.27 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | Y | A | 3.81 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | Y | B | 2.83 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | A | 2.76 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | B | 4.27 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | C | 5.61 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * !B1 * !B2) | 2.44 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * !B1 * B2) | 2.79 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * B1 * !B2) | 2.61 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 | 2.79 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * !B1 * !B2) | 2.30 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * !B1 * B2) | 2.61 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * B1 * !B2) | 2.39 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 | 2.61 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (!A1 * !A2 * B2) | 2.70 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (!A1 * A2 * B2) | 2.79 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (A1 * !A2 * B2) | 2.61 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 | 2.79 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (!A1 * !A2 * B1) | 2.44 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (!A1 * A2 * B1) | 2.61 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (A1 * !A2 * B1) | 2.37 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 | 2.61 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | A1 | 2.79 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | A2 | 2.33 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (!A1 * A2 * C) | 3.91 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (A1 * !A2 * C) | 4.81 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (A1 * A2 * C) | 4.89 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B | 4.89 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (!A1 * A2 * B) | 5.28 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (A1 * !A2 * B) | 5.86 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (A1 * A2 * B) | 5.69 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C | 5.86 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A when !B | 2.83 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A when B | 3.06 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A | 2.83 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B when !A | 2.90 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B when A | 2.50 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B | 2.90 | cell_rise |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | Y | A | 2.13 | cell_rise |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y | A | 1.25 | fall_transition |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | Y | A | 32.37 | cell_fall |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | Y | B | 6.48 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | A | 89.62 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | B | 46.42 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | C | 19.12 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * !B1 * !B2) | 3.14 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * !B1 * B2) | 2.95 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * B1 * !B2) | 3.19 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 | 2.95 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * !B1 * !B2) | 3.70 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * !B1 * B2) | 3.31 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * B1 * !B2) | 3.72 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 | 3.31 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (!A1 * !A2 * B2) | 1.88 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (!A1 * A2 * B2) | 1.97 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (A1 * !A2 * B2) | 1.79 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 | 1.97 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (!A1 * !A2 * B1) | 1.69 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (!A1 * A2 * B1) | 1.83 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (A1 * !A2 * B1) | 1.57 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 | 1.83 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | A1 | 17.42 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | A2 | 123.10 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (!A1 * A2 * C) | 28.18 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (A1 * !A2 * C) | 16.96 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (A1 * A2 * C) | 20.94 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B | 16.96 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (!A1 * A2 * B) | 137.01 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (A1 * !A2 * B) | 139.43 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (A1 * A2 * B) | 239.84 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C | 139.43 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A when !B | 5.34 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A when B | 8.93 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A | 5.34 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B when !A | 3.16 | rise_transition |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B when A | 7.53 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B | 3.16 | cell_rise |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | Y | A | 2.58 | fall_transition |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y | A | 3.78 | cell_rise |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | Y | A | 113.97 | cell_fall |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | Y | B | 172.24 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | Y | A | 18.19 | cell_fall |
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
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 when (A1 * !A2 * B2) | 3.29 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 | 5.60 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (!A1 * !A2 * B1) | 1.86 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (!A1 * A2 * B1) | 2.45 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (A1 * !A2 * B1) | 2.40 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 | 2.45 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | A1 | 10.17 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | A2 | 29.95 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (!A1 * A2 * C) | 82.17 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (A1 * !A2 * C) | 5.83 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (A1 * A2 * C) | 22.33 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B | 6.14 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (!A1 * A2 * B) | 170.85 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (A1 * !A2 * B) | 1536.55 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (A1 * A2 * B) | 134.41 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C | 1536.55 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A when !B | 5.77 | rise_transition |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A when B | 37.13 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A | 4.59 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B when !A | 6.10 | rise_transition |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B when A | 6.53 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B | 6.53 | cell_rise |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | Y | A | 4.69 | fall_transition |

## Where the bound is missed: measured cause at the worst point of each flavour, temperature and VDD

- tt R -55 C (extrapolated) 0.25 V: failed (NAND2xp33_ASAP7_75t_R cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/f5114d3dd24b7dfd/deck.sp)
- tt R -55 C (extrapolated) 0.20 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 1 more failed runs) (/work/main/out/failed/67188bd318404063/deck.sp)
- tt R -55 C (extrapolated) 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 2 more failed runs) (/work/main/out/failed/9f2b5694fa2f224d/deck.sp)
- tt R -40 C 0.25 V: failed (NAND2xp33_ASAP7_75t_R cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/32d5d60724256480/deck.sp)
- tt R -40 C 0.20 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/228e9e0f501f35de/deck.sp)
- tt R -40 C 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 2 more failed runs) (/work/main/out/failed/f96a4c647d37d6ad/deck.sp)
- tt R 0 C 0.20 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/4ada77d691aabcdd/deck.sp)
- tt R 0 C 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 1 more failed runs) (/work/main/out/failed/f6199d6066ea9ad5/deck.sp)
- tt R 25 C 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/c1812174de6d0003/deck.sp)
- tt R 85 C 0.15 V: failed (NAND2xp33_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/244026c599fa8634/deck.sp)
- tt L -55 C (extrapolated) 0.70 V: +12.7 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.7 ps, t_ACMX = 5.3 ps, |dt| = 0.596 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.0 % (ID 4.09e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.0 %
- tt L -55 C (extrapolated) 0.15 V: failed (INVx1_ASAP7_75t_L cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 1 more failed runs) (/work/main/out/failed/4abb5e81723da3f8/deck.sp)
- tt L -40 C 0.70 V: +14.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.21 ps, t_ACMX = 4.8 ps, |dt| = 0.599 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.3 % (ID 4.02e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.2 %
- tt L -40 C 0.15 V: failed (NAND2xp33_ASAP7_75t_L cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/03e5bd0190911269/deck.sp)
- tt L 0 C 0.70 V: +25.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.47 ps, t_ACMX = 3.09 ps, |dt| = 0.623 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.8 % (ID 3.86e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.3 %
- tt L 25 C 0.70 V: +55.4 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.16 ps, t_ACMX = 1.81 ps, |dt| = 0.645 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 3.77e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.1 %
- tt L 85 C 0.70 V: -30.0 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -2.44 ps, t_ACMX = -1.71 ps, |dt| = 0.732 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 3.6e-05 A/fin); other polarity +3.6 %; median Cgg fit error 3.1 %
- tt L 85 C 0.60 V: +8.7 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 8.62 ps, t_ACMX = 9.37 ps, |dt| = 0.748 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 2.72e-05 A/fin); other polarity +2.3 %; median Cgg fit error 3.1 %
- tt L 125 C 0.70 V: -17.0 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -5.09 ps, t_ACMX = -4.23 ps, |dt| = 0.865 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 3.5e-05 A/fin); other polarity +3.3 %; median Cgg fit error 3.1 %
- tt L 125 C 0.60 V: +17.8 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 5.08 ps, t_ACMX = 5.98 ps, |dt| = 0.904 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 2.65e-05 A/fin); other polarity +2.3 %; median Cgg fit error 3.1 %
- tt SL -55 C (extrapolated) 0.70 V: +108.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 0.76 ps, t_ACMX = 1.59 ps, |dt| = 0.826 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +0.9 % (ID 4.53e-05 A/fin); other polarity +4.1 %; median Cgg fit error 3.8 %
- tt SL -55 C (extrapolated) 0.60 V: -27.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -3.16 ps, t_ACMX = -2.28 ps, |dt| = 0.876 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.4 % (ID 3.61e-05 A/fin); other polarity +2.4 %; median Cgg fit error 3.8 %
- tt SL -55 C (extrapolated) 0.50 V: +6.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 11.3 ps, t_ACMX = 12 ps, |dt| = 0.703 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 2.59e-05 A/fin); other polarity +1.3 %; median Cgg fit error 3.8 %
- tt SL -40 C 0.70 V: +236.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 0.365 ps, t_ACMX = 1.23 ps, |dt| = 0.864 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.3 % (ID 4.46e-05 A/fin); other polarity +4.1 %; median Cgg fit error 3.7 %
- tt SL -40 C 0.60 V: -24.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -3.78 ps, t_ACMX = -2.88 ps, |dt| = 0.907 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.7 % (ID 3.55e-05 A/fin); other polarity +2.4 %; median Cgg fit error 3.7 %
- tt SL -40 C 0.50 V: +7.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.1 ps, t_ACMX = 10.8 ps, |dt| = 0.731 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 2.54e-05 A/fin); other polarity +1.5 %; median Cgg fit error 3.7 %
- tt SL 0 C 0.70 V: -78.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -1.17 ps, t_ACMX = -0.248 ps, |dt| = 0.925 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.8 % (ID 4.29e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.7 %
- tt SL 0 C 0.60 V: +24.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.56 ps, t_ACMX = 1.94 ps, |dt| = 0.385 ps = 0.096 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 3.41e-05 A/fin); other polarity +2.2 %; median Cgg fit error 3.7 %
- tt SL 0 C 0.50 V: +12.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 6.55 ps, t_ACMX = 7.39 ps, |dt| = 0.844 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.45e-05 A/fin); other polarity +1.8 %; median Cgg fit error 3.7 %
- tt SL 25 C 0.70 V: -40.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -2.41 ps, t_ACMX = -1.43 ps, |dt| = 0.982 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- tt SL 25 C 0.60 V: +81.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.574 ps, t_ACMX = 1.04 ps, |dt| = 0.469 ps = 0.12 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.2 % (ID 3.33e-05 A/fin); other polarity +2.2 %; median Cgg fit error 3.8 %
- tt SL 25 C 0.50 V: +22.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.17 ps, t_ACMX = 5.12 ps, |dt| = 0.955 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.6 % (ID 2.4e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 85 C 0.70 V: -18.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -5.96 ps, t_ACMX = -4.85 ps, |dt| = 1.11 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.01e-05 A/fin); other polarity +3.1 %; median Cgg fit error 3.8 %
- tt SL 85 C 0.60 V: +44.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 3.07 ps, t_ACMX = 4.43 ps, |dt| = 1.36 ps = 0.34 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 3.17e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 85 C 0.50 V: -66.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.87 ps, t_ACMX = -0.631 ps, |dt| = 1.24 ps = 0.31 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.7 % (ID 2.3e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 85 C 0.40 V: +6.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 13.7 ps, t_ACMX = 14.6 ps, |dt| = 0.908 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 1.43e-05 A/fin); other polarity +2.8 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.70 V: +25.5 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 2.49 ps, t_ACMX = 3.13 ps, |dt| = 0.636 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.7 % (ID 3.9e-05 A/fin); other polarity +2.7 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.60 V: -544.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -0.276 ps, t_ACMX = 1.23 ps, |dt| = 1.5 ps = 0.38 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 3.09e-05 A/fin); other polarity +1.8 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.50 V: +34.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.86 ps, t_ACMX = 3.83 ps, |dt| = 0.972 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.6 % (ID 2.25e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- tt SL 125 C 0.40 V: +14.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.65 ps, t_ACMX = 8.77 ps, |dt| = 1.12 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.6 % (ID 1.43e-05 A/fin); other polarity +2.8 %; median Cgg fit error 3.8 %
- ss R -55 C (extrapolated) 0.25 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/0bfbe7d9b755c56f/deck.sp)
- ss R -55 C (extrapolated) 0.20 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 1 more failed runs) (/work/main/out/failed/e411f7506ed8c585/deck.sp)
- ss R -55 C (extrapolated) 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 5 more failed runs) (/work/main/out/failed/624c1ef5d472e9cd/deck.sp)
- ss R -40 C 0.25 V: failed (NAND2xp33_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/1d6afb5454cd4d5d/deck.sp)
- ss R -40 C 0.20 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/6b1e2c6fb7e4d5fa/deck.sp)
- ss R -40 C 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 3 more failed runs) (/work/main/out/failed/d11812a15d52a69b/deck.sp)
- ss R 0 C 0.20 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/da1e1d937d23e881/deck.sp)
- ss R 0 C 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/c4da6334deec1195/deck.sp)
- ss R 25 C 0.20 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/40911718fd83d2b8/deck.sp)
- ss R 25 C 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/ad8122c2883ce18f/deck.sp)
- ss R 85 C 0.15 V: failed (NAND2xp33_ASAP7_75t_R cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/91df639e1d78f35e/deck.sp)
- ss L -55 C (extrapolated) 0.70 V: +5.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.6 ps, t_ACMX = 11.2 ps, |dt| = 0.583 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.7 % (ID 3.27e-05 A/fin); other polarity +3.9 %; median Cgg fit error 2.7 %
- ss L -55 C (extrapolated) 0.20 V: failed (INVx1_ASAP7_75t_L cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/3d406ed38025e3ab/deck.sp)
- ss L -55 C (extrapolated) 0.15 V: failed (INVx1_ASAP7_75t_L cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/2d3a9359e776dd2c/deck.sp)
- ss L -40 C 0.70 V: +5.9 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.2 ps, t_ACMX = 10.8 ps, |dt| = 0.604 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 3.21e-05 A/fin); other polarity +3.9 %; median Cgg fit error 2.8 %
- ss L -40 C 0.20 V: failed (NAND2xp33_ASAP7_75t_L cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/389db765ac9adb0a/deck.sp)
- ss L -40 C 0.15 V: failed (NAND2xp33_ASAP7_75t_L cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 1 more failed runs) (/work/main/out/failed/47dde8f90ec9bfba/deck.sp)
- ss L 0 C 0.70 V: +7.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 8.64 ps, t_ACMX = 9.29 ps, |dt| = 0.651 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.2 % (ID 3.08e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.0 %
- ss L 25 C 0.70 V: +9.3 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.34 ps, t_ACMX = 8.03 ps, |dt| = 0.686 ps = 0.17 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 3.01e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.0 %
- ss L 85 C 0.70 V: +22.4 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 3.56 ps, t_ACMX = 4.36 ps, |dt| = 0.798 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.88e-05 A/fin); other polarity +3.6 %; median Cgg fit error 3.2 %
- ss L 125 C 0.70 V: +126.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.68 ps, t_ACMX = 1.54 ps, |dt| = 0.857 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 2.81e-05 A/fin); other polarity +3.3 %; median Cgg fit error 3.0 %
- ss L 125 C 0.60 V: +7.1 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 12.4 ps, t_ACMX = 13.3 ps, |dt| = 0.883 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.2 % (ID 2.11e-05 A/fin); other polarity +2.2 %; median Cgg fit error 3.0 %
- ss SL -55 C (extrapolated) 0.70 V: +20.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.53 ps, t_ACMX = 1.84 ps, |dt| = 0.311 ps = 0.078 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.3 % (ID 3.65e-05 A/fin); other polarity +4.3 %; median Cgg fit error 3.4 %
- ss SL -55 C (extrapolated) 0.60 V: +34.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.75 ps, t_ACMX = 3.71 ps, |dt| = 0.957 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.6 % (ID 2.89e-05 A/fin); other polarity +2.3 %; median Cgg fit error 3.4 %
- ss SL -40 C 0.70 V: +24.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.35 ps, t_ACMX = 1.69 ps, |dt| = 0.336 ps = 0.084 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.7 % (ID 3.59e-05 A/fin); other polarity +4.3 %; median Cgg fit error 3.0 %
- ss SL -40 C 0.60 V: +43.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.24 ps, t_ACMX = 3.22 ps, |dt| = 0.977 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 2.84e-05 A/fin); other polarity +2.3 %; median Cgg fit error 3.0 %
- ss SL 0 C 0.70 V: +83.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.432 ps, t_ACMX = 0.791 ps, |dt| = 0.359 ps = 0.09 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.2 % (ID 3.45e-05 A/fin); other polarity +4.0 %; median Cgg fit error 2.4 %
- ss SL 0 C 0.60 V: +417.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.248 ps, t_ACMX = 1.28 ps, |dt| = 1.04 ps = 0.26 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 2.73e-05 A/fin); other polarity +2.1 %; median Cgg fit error 2.4 %
- ss SL 0 C 0.50 V: +5.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 14.8 ps, t_ACMX = 15.7 ps, |dt| = 0.871 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 1.94e-05 A/fin); other polarity +1.6 %; median Cgg fit error 2.4 %
- ss SL 25 C 0.70 V: -95.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.405 ps, t_ACMX = -0.0171 ps, |dt| = 0.388 ps = 0.097 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 3.38e-05 A/fin); other polarity +3.8 %; median Cgg fit error 2.4 %
- ss SL 25 C 0.60 V: -80.1 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.36 ps, t_ACMX = -0.271 ps, |dt| = 1.09 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.67e-05 A/fin); other polarity +2.1 %; median Cgg fit error 2.4 %
- ss SL 25 C 0.50 V: +7.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 12.4 ps, t_ACMX = 13.3 ps, |dt| = 0.965 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 1.9e-05 A/fin); other polarity +1.7 %; median Cgg fit error 2.4 %
- ss SL 85 C 0.70 V: +105.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 1.08 ps, t_ACMX = 2.23 ps, |dt| = 1.14 ps = 0.29 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 3.23e-05 A/fin); other polarity +3.2 %; median Cgg fit error 2.3 %
- ss SL 85 C 0.60 V: -21.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -6.01 ps, t_ACMX = -4.74 ps, |dt| = 1.28 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.5 % (ID 2.55e-05 A/fin); other polarity +1.9 %; median Cgg fit error 2.3 %
- ss SL 85 C 0.50 V: +20.5 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 5.96 ps, t_ACMX = 7.18 ps, |dt| = 1.22 ps = 0.31 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.8 % (ID 1.83e-05 A/fin); other polarity +1.8 %; median Cgg fit error 2.3 %
- ss SL 125 C 0.70 V: -72.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -1.73 ps, t_ACMX = -0.486 ps, |dt| = 1.25 ps = 0.31 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 3.15e-05 A/fin); other polarity +2.7 %; median Cgg fit error 2.2 %
- ss SL 125 C 0.60 V: +88.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.963 ps, t_ACMX = 1.81 ps, |dt| = 0.848 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.5 % (ID 2.49e-05 A/fin); other polarity +1.7 %; median Cgg fit error 2.2 %
- ss SL 125 C 0.50 V: +98.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.41 ps, t_ACMX = 2.79 ps, |dt| = 1.38 ps = 0.34 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.7 % (ID 1.79e-05 A/fin); other polarity +1.7 %; median Cgg fit error 2.2 %
- ss SL 125 C 0.40 V: +5.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 17.7 ps, t_ACMX = 18.8 ps, |dt| = 1.02 ps = 0.26 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 1.12e-05 A/fin); other polarity +2.5 %; median Cgg fit error 2.2 %
- ff R -55 C (extrapolated) 0.20 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/558d49cbf98e1962/deck.sp)
- ff R -55 C (extrapolated) 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 2 more failed runs) (/work/main/out/failed/29964d6276c2bb04/deck.sp)
- ff R -40 C 0.20 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/30adc84c770bc4e3/deck.sp)
- ff R -40 C 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 1 more failed runs) (/work/main/out/failed/86c728956d4ab854/deck.sp)
- ff R 0 C 0.20 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/565715f853e5076c/deck.sp)
- ff R 0 C 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/2ab6b2156e46b282/deck.sp)
- ff R 25 C 0.15 V: failed (INVx1_ASAP7_75t_R cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/cddf2c554a82416b/deck.sp)
- ff L -55 C (extrapolated) 0.70 V: -456.4 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.113 ps, t_ACMX = 0.402 ps, |dt| = 0.515 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.2 % (ID 5.15e-05 A/fin); other polarity +3.9 %; median Cgg fit error 4.4 %
- ff L -55 C (extrapolated) 0.15 V: failed (INVx1_ASAP7_75t_L cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (and 1 more failed runs) (/work/main/out/failed/cbec16515f28a490/deck.sp)
- ff L -40 C 0.70 V: -84.3 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.617 ps, t_ACMX = -0.097 ps, |dt| = 0.52 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.5 % (ID 5.06e-05 A/fin); other polarity +4.0 %; median Cgg fit error 4.4 %
- ff L -40 C 0.15 V: failed (INVx1_ASAP7_75t_L cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/11da1999aca88a00/deck.sp)
- ff L 0 C 0.70 V: -24.9 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -2.25 ps, t_ACMX = -1.69 ps, |dt| = 0.561 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.85e-05 A/fin); other polarity +4.0 %; median Cgg fit error 4.3 %
- ff L 0 C 0.60 V: +5.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 9.61 ps, t_ACMX = 10.1 ps, |dt| = 0.527 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.5 % (ID 3.67e-05 A/fin); other polarity +2.1 %; median Cgg fit error 4.3 %
- ff L 0 C 0.15 V: failed (NAND2xp33_ASAP7_75t_L cell_rise slew nan ps load nan fF): ACMX run failed: .measure failed: delay2 (remembered failure; the deck is unchanged) (/work/main/out/failed/b0ec925271795a6e/deck.sp)
- ff L 25 C 0.70 V: -17.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -3.43 ps, t_ACMX = -2.84 ps, |dt| = 0.589 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 4.74e-05 A/fin); other polarity +3.9 %; median Cgg fit error 4.8 %
- ff L 25 C 0.60 V: +7.4 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.68 ps, t_ACMX = 8.25 ps, |dt| = 0.571 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.7 % (ID 3.59e-05 A/fin); other polarity +2.2 %; median Cgg fit error 4.8 %
- ff L 85 C 0.70 V: +11.8 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 7.31 ps, t_ACMX = 8.17 ps, |dt| = 0.86 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.5e-05 A/fin); other polarity +3.5 %; median Cgg fit error 5.5 %
- ff L 85 C 0.60 V: +25.1 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 3.08 ps, t_ACMX = 3.86 ps, |dt| = 0.773 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 3.41e-05 A/fin); other polarity +2.5 %; median Cgg fit error 5.5 %
- ff L 125 C 0.70 V: +66.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.346 ps, t_ACMX = 0.575 ps, |dt| = 0.23 ps = 0.057 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.7 % (ID 4.36e-05 A/fin); other polarity +3.1 %; median Cgg fit error 5.3 %
- ff L 125 C 0.60 V: +3495.1 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.0262 ps, t_ACMX = 0.943 ps, |dt| = 0.917 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 3.32e-05 A/fin); other polarity +2.4 %; median Cgg fit error 5.3 %
- ff L 125 C 0.50 V: +6.1 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 13 ps, t_ACMX = 13.8 ps, |dt| = 0.797 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 2.26e-05 A/fin); other polarity +2.6 %; median Cgg fit error 5.3 %
- ff SL -55 C (extrapolated) 0.70 V: -124.1 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 0.113 ps, t_ACMX = -0.0271 ps, |dt| = 0.14 ps = 0.035 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.7 % (ID 5.67e-05 A/fin); other polarity +4.1 %; median Cgg fit error 13.6 %
- ff SL -55 C (extrapolated) 0.60 V: +14.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 5.13 ps, t_ACMX = 5.89 ps, |dt| = 0.762 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.54e-05 A/fin); other polarity +2.7 %; median Cgg fit error 13.6 %
- ff SL -55 C (extrapolated) 0.50 V: +8.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.7 ps, t_ACMX = 5.12 ps, |dt| = 0.418 ps = 0.1 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 3.27e-05 A/fin); other polarity +1.7 %; median Cgg fit error 13.6 %
- ff SL -40 C 0.70 V: -37.2 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 0.267 ps, t_ACMX = 0.168 ps, |dt| = 0.0994 ps = 0.025 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.8 % (ID 5.57e-05 A/fin); other polarity +4.1 %; median Cgg fit error 10.7 %
- ff SL -40 C 0.60 V: +18.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 4.53 ps, t_ACMX = 5.38 ps, |dt| = 0.85 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 4.46e-05 A/fin); other polarity +2.6 %; median Cgg fit error 10.7 %
- ff SL -40 C 0.50 V: +15.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 3.52 ps, t_ACMX = 4.04 ps, |dt| = 0.527 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 3.22e-05 A/fin); other polarity +1.8 %; median Cgg fit error 10.7 %
- ff SL 0 C 0.70 V: -11.4 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -6.59 ps, t_ACMX = -5.84 ps, |dt| = 0.754 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.35e-05 A/fin); other polarity +3.8 %; median Cgg fit error 9.5 %
- ff SL 0 C 0.60 V: +40.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 2.5 ps, t_ACMX = 3.52 ps, |dt| = 1.02 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 4.27e-05 A/fin); other polarity +2.5 %; median Cgg fit error 9.5 %
- ff SL 0 C 0.50 V: +389.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.197 ps, t_ACMX = 0.964 ps, |dt| = 0.767 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.6 % (ID 3.08e-05 A/fin); other polarity +2.1 %; median Cgg fit error 9.5 %
- ff SL 25 C 0.70 V: -10.5 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -7.72 ps, t_ACMX = -6.91 ps, |dt| = 0.809 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.23e-05 A/fin); other polarity +3.6 %; median Cgg fit error 8.8 %
- ff SL 25 C 0.60 V: +106.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 1.01 ps, t_ACMX = 2.08 ps, |dt| = 1.07 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 4.17e-05 A/fin); other polarity +2.4 %; median Cgg fit error 8.8 %
- ff SL 25 C 0.50 V: -44.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.96 ps, t_ACMX = -1.08 ps, |dt| = 0.877 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.6 % (ID 3.01e-05 A/fin); other polarity +2.2 %; median Cgg fit error 8.8 %
- ff SL 85 C 0.70 V: +50.3 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 0.545 ps, t_ACMX = 0.82 ps, |dt| = 0.274 ps = 0.069 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.7 % (ID 4.98e-05 A/fin); other polarity +3.1 %; median Cgg fit error 8.2 %
- ff SL 85 C 0.60 V: -42.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -3.04 ps, t_ACMX = -1.76 ps, |dt| = 1.28 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.8 % (ID 3.95e-05 A/fin); other polarity +2.1 %; median Cgg fit error 8.2 %
- ff SL 85 C 0.50 V: +195.5 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.389 ps, t_ACMX = 1.15 ps, |dt| = 0.76 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.87e-05 A/fin); other polarity +2.1 %; median Cgg fit error 8.2 %
- ff SL 85 C 0.40 V: +15.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 6.03 ps, t_ACMX = 6.98 ps, |dt| = 0.952 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.6 % (ID 1.81e-05 A/fin); other polarity +3.0 %; median Cgg fit error 8.2 %
- ff SL 125 C 0.70 V: +111.2 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 0.455 ps, t_ACMX = 0.962 ps, |dt| = 0.506 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.2 % (ID 4.83e-05 A/fin); other polarity +2.6 %; median Cgg fit error 7.9 %
- ff SL 125 C 0.60 V: +30.0 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 3.39 ps, t_ACMX = 4.41 ps, |dt| = 1.02 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.5 % (ID 3.83e-05 A/fin); other polarity +1.9 %; median Cgg fit error 7.9 %
- ff SL 125 C 0.50 V: -60.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.75 ps, t_ACMX = -0.687 ps, |dt| = 1.06 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 2.8e-05 A/fin); other polarity +2.1 %; median Cgg fit error 7.9 %
- ff SL 125 C 0.40 V: +149.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.76 ps, t_ACMX = 1.9 ps, |dt| = 1.14 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 1.79e-05 A/fin); other polarity +3.0 %; median Cgg fit error 7.9 %
- ff SL 125 C 0.35 V: +9.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 8.89 ps, t_ACMX = 9.7 ps, |dt| = 0.805 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 1.32e-05 A/fin); other polarity +3.5 %; median Cgg fit error 7.9 %
- Liberty NAND2xp33_ASAP7_75t_L tt_0p70v_25c Y<-A: -153.3 % (cell_fall slew 160 ps load 0.108 fF): near-zero delay: t_BSIM = -0.219 ps, t_ACMX = 0.117 ps, |dt| = 0.336 ps = 0.17 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 3.77e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.1 %
- Liberty NAND2xp33_ASAP7_75t_L tt_0p70v_25c Y<-B: +26.8 % (cell_fall slew 320 ps load 0.18 fF): near-zero delay: t_BSIM = 0.209 ps, t_ACMX = 0.265 ps, |dt| = 0.0559 ps = 0.014 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 3.77e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.1 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-A: -13.0 % (cell_fall slew 160 ps load 0.18 fF): near-zero delay: t_BSIM = -0.882 ps, t_ACMX = -0.767 ps, |dt| = 0.115 ps = 0.057 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-B: +155.3 % (cell_fall slew 320 ps load 0.18 fF): near-zero delay: t_BSIM = 0.334 ps, t_ACMX = 0.853 ps, |dt| = 0.519 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-C: +17.1 % (cell_fall slew 320 ps load 0.108 fF): near-zero delay: t_BSIM = 7.73 ps, t_ACMX = 9.05 ps, |dt| = 1.32 ps = 0.33 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-A1: +11.4 % (cell_fall slew 320 ps load 0.108 fF): near-zero delay: t_BSIM = 5.5 ps, t_ACMX = 6.13 ps, |dt| = 0.625 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-A2: +5.2 % (cell_fall slew 160 ps load 0.108 fF): near-zero delay: t_BSIM = 0.446 ps, t_ACMX = 0.47 ps, |dt| = 0.0233 ps = 0.012 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (!A1 * A2 * C): +173.6 % (cell_fall slew 320 ps load 0.108 fF): near-zero delay: t_BSIM = 0.274 ps, t_ACMX = 0.749 ps, |dt| = 0.475 ps = 0.12 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (A1 * !A2 * C): +20.8 % (cell_fall slew 320 ps load 0.108 fF): near-zero delay: t_BSIM = 2.79 ps, t_ACMX = 3.37 ps, |dt| = 0.581 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (A1 * A2 * C): +33.6 % (cell_fall slew 320 ps load 0.108 fF): near-zero delay: t_BSIM = 1.55 ps, t_ACMX = 2.07 ps, |dt| = 0.52 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B: +20.8 % (cell_fall slew 320 ps load 0.108 fF): near-zero delay: t_BSIM = 2.79 ps, t_ACMX = 3.37 ps, |dt| = 0.581 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (!A1 * A2 * B): -74.5 % (cell_fall slew 160 ps load 0.18 fF): near-zero delay: t_BSIM = -0.746 ps, t_ACMX = -0.19 ps, |dt| = 0.556 ps = 0.28 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (A1 * !A2 * B): -642.9 % (cell_fall slew 160 ps load 0.108 fF): near-zero delay: t_BSIM = -0.0861 ps, t_ACMX = 0.467 ps, |dt| = 0.553 ps = 0.28 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (A1 * A2 * B): -400.8 % (cell_fall slew 160 ps load 0.18 fF): near-zero delay: t_BSIM = -0.157 ps, t_ACMX = 0.473 ps, |dt| = 0.631 ps = 0.32 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C: -642.9 % (cell_fall slew 160 ps load 0.108 fF): near-zero delay: t_BSIM = -0.0861 ps, t_ACMX = 0.467 ps, |dt| = 0.553 ps = 0.28 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty XOR2xp5_ASAP7_75t_L tt_0p70v_25c Y<-A when B: +12.4 % (cell_fall slew 320 ps load 0.108 fF): near-zero delay: t_BSIM = 6.7 ps, t_ACMX = 7.54 ps, |dt| = 0.832 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 3.77e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.1 %
- Liberty XOR2xp5_ASAP7_75t_L tt_0p70v_25c Y<-B when !A: +5.2 % (rise_transition slew 20 ps load 0.108 fF): rise_transition drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.9 % (ID 3.02e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.7 %
- Liberty XOR2xp5_ASAP7_75t_L tt_0p70v_25c Y<-B when A: +5.2 % (cell_rise slew 320 ps load 0.108 fF): near-zero delay: t_BSIM = 15.2 ps, t_ACMX = 16 ps, |dt| = 0.785 ps = 0.2 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.9 % (ID 3.02e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.7 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p30v_25c Y<-C: +5.6 % (cell_rise slew 1810 ps load 0.069 fF): near-zero delay: t_BSIM = 58.3 ps, t_ACMX = 61.6 ps, |dt| = 3.27 ps = 0.14 % of the 2262.5 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.06e-06 A/fin); other polarity -0.2 %; median Cgg fit error 3.2 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_25c Y<-C when (!A1 * A2 * B): +5.3 % (cell_fall slew 1790 ps load 0.069 fF): near-zero delay: t_BSIM = 47.3 ps, t_ACMX = 49.8 ps, |dt| = 2.5 ps = 0.11 % of the 2237.5 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -0.2 % (ID 6.14e-06 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_25c Y<-C when (A1 * !A2 * B): +5.9 % (cell_fall slew 1790 ps load 0.069 fF): near-zero delay: t_BSIM = 65.1 ps, t_ACMX = 68.9 ps, |dt| = 3.82 ps = 0.17 % of the 2237.5 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -0.2 % (ID 6.14e-06 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_25c Y<-C when (A1 * A2 * B): +5.7 % (cell_fall slew 1790 ps load 0.069 fF): near-zero delay: t_BSIM = 49 ps, t_ACMX = 51.8 ps, |dt| = 2.79 ps = 0.12 % of the 2237.5 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -0.2 % (ID 6.14e-06 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_25c Y<-C: +5.9 % (cell_fall slew 1790 ps load 0.069 fF): near-zero delay: t_BSIM = 65.1 ps, t_ACMX = 68.9 ps, |dt| = 3.82 ps = 0.17 % of the 2237.5 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -0.2 % (ID 6.14e-06 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- Liberty NAND2xp33_ASAP7_75t_L ss_0p63v_100c Y<-A: +32.4 % (cell_fall slew 320 ps load 0.18 fF): near-zero delay: t_BSIM = 2.35 ps, t_ACMX = 3.11 ps, |dt| = 0.76 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty NAND2xp33_ASAP7_75t_L ss_0p63v_100c Y<-B: +6.5 % (cell_fall slew 320 ps load 0.0927 fF): near-zero delay: t_BSIM = 1.73 ps, t_ACMX = 1.84 ps, |dt| = 0.112 ps = 0.028 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-A: +89.6 % (cell_fall slew 160 ps load 0.0927 fF): near-zero delay: t_BSIM = 0.513 ps, t_ACMX = 0.972 ps, |dt| = 0.459 ps = 0.23 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-B: +46.4 % (cell_fall slew 320 ps load 0.0927 fF): near-zero delay: t_BSIM = 3.06 ps, t_ACMX = 4.48 ps, |dt| = 1.42 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-C: +19.1 % (cell_fall slew 320 ps load 0.0927 fF): near-zero delay: t_BSIM = 10.7 ps, t_ACMX = 12.8 ps, |dt| = 2.05 ps = 0.51 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-A1: +17.4 % (cell_fall slew 320 ps load 0.0927 fF): near-zero delay: t_BSIM = 7.5 ps, t_ACMX = 8.81 ps, |dt| = 1.31 ps = 0.33 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-A2: -123.1 % (cell_fall slew 320 ps load 0.18 fF): near-zero delay: t_BSIM = -0.295 ps, t_ACMX = 0.0682 ps, |dt| = 0.364 ps = 0.091 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (!A1 * A2 * C): +28.2 % (cell_fall slew 320 ps load 0.0927 fF): near-zero delay: t_BSIM = 3.57 ps, t_ACMX = 4.58 ps, |dt| = 1.01 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (A1 * !A2 * C): +17.0 % (cell_fall slew 320 ps load 0.0927 fF): near-zero delay: t_BSIM = 6.4 ps, t_ACMX = 7.49 ps, |dt| = 1.09 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (A1 * A2 * C): +20.9 % (cell_fall slew 320 ps load 0.0927 fF): near-zero delay: t_BSIM = 4.79 ps, t_ACMX = 5.8 ps, |dt| = 1 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B: +17.0 % (cell_fall slew 320 ps load 0.0927 fF): near-zero delay: t_BSIM = 6.4 ps, t_ACMX = 7.49 ps, |dt| = 1.09 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (!A1 * A2 * B): -137.0 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.03 ps, t_ACMX = 0.383 ps, |dt| = 1.42 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (A1 * !A2 * B): +139.4 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.02 ps, t_ACMX = 2.44 ps, |dt| = 1.42 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (A1 * A2 * B): -239.8 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.636 ps, t_ACMX = 0.889 ps, |dt| = 1.52 ps = 0.38 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C: +139.4 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.02 ps, t_ACMX = 2.44 ps, |dt| = 1.42 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty XOR2xp5_ASAP7_75t_L ss_0p63v_100c Y<-A when !B: +5.3 % (cell_fall slew 320 ps load 0.0927 fF): cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty XOR2xp5_ASAP7_75t_L ss_0p63v_100c Y<-A when B: +8.9 % (cell_fall slew 320 ps load 0.0927 fF): near-zero delay: t_BSIM = 13.9 ps, t_ACMX = 15.1 ps, |dt| = 1.24 ps = 0.31 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty XOR2xp5_ASAP7_75t_L ss_0p63v_100c Y<-A: +5.3 % (cell_fall slew 320 ps load 0.0927 fF): cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty XOR2xp5_ASAP7_75t_L ss_0p63v_100c Y<-B when A: +7.5 % (cell_rise slew 320 ps load 0.0927 fF): near-zero delay: t_BSIM = 14.1 ps, t_ACMX = 15.2 ps, |dt| = 1.06 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.5 % (ID 1.73e-05 A/fin); other polarity +2.3 %; median Cgg fit error 2.0 %
- Liberty NAND2xp33_ASAP7_75t_L ff_0p77v_0c Y<-A: -114.0 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = -0.475 ps, t_ACMX = 0.0664 ps, |dt| = 0.542 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
- Liberty NAND2xp33_ASAP7_75t_L ff_0p77v_0c Y<-B: -172.2 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.0701 ps, t_ACMX = -0.0507 ps, |dt| = 0.121 ps = 0.03 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
- Liberty NOR3xp33_ASAP7_75t_SL ff_0p77v_0c Y<-A: +18.2 % (cell_fall slew 80 ps load 0.13 fF): near-zero delay: t_BSIM = -0.615 ps, t_ACMX = -0.727 ps, |dt| = 0.112 ps = 0.11 % of the 100 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty NOR3xp33_ASAP7_75t_SL ff_0p77v_0c Y<-B: -20.0 % (cell_fall slew 160 ps load 0.13 fF): near-zero delay: t_BSIM = 0.494 ps, t_ACMX = 0.395 ps, |dt| = 0.0991 ps = 0.05 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty NOR3xp33_ASAP7_75t_SL ff_0p77v_0c Y<-C: +16.8 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 5.02 ps, t_ACMX = 5.86 ps, |dt| = 0.844 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty AOI22xp5_ASAP7_75t_R ff_0p77v_0c Y<-B1 when (!A1 * A2 * B2): +5.6 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 9.14 ps, t_ACMX = 9.65 ps, |dt| = 0.512 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +0.6 % (ID 4.25e-05 A/fin); other polarity +1.5 %; median Cgg fit error 3.5 %
- Liberty AOI22xp5_ASAP7_75t_R ff_0p77v_0c Y<-B1: +5.6 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 9.14 ps, t_ACMX = 9.65 ps, |dt| = 0.512 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +0.6 % (ID 4.25e-05 A/fin); other polarity +1.5 %; median Cgg fit error 3.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-A1: +10.2 % (cell_rise slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 14.9 ps, t_ACMX = 16.4 ps, |dt| = 1.51 ps = 0.38 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-A2: +29.9 % (cell_fall slew 160 ps load 0.13 fF): near-zero delay: t_BSIM = -1.06 ps, t_ACMX = -1.37 ps, |dt| = 0.317 ps = 0.16 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (!A1 * A2 * C): +82.2 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = -0.25 ps, t_ACMX = -0.455 ps, |dt| = 0.205 ps = 0.051 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (A1 * !A2 * C): -5.8 % (cell_rise slew 5 ps load 23.04 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (A1 * A2 * C): -22.3 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 1.07 ps, t_ACMX = 0.832 ps, |dt| = 0.239 ps = 0.06 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B: -6.1 % (cell_rise slew 5 ps load 0.72 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (!A1 * A2 * B): -170.8 % (cell_fall slew 320 ps load 1.44 fF): near-zero delay: t_BSIM = -0.284 ps, t_ACMX = 0.201 ps, |dt| = 0.486 ps = 0.12 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (A1 * !A2 * B): -1536.6 % (cell_fall slew 160 ps load 0.36 fF): near-zero delay: t_BSIM = -0.0126 ps, t_ACMX = 0.181 ps, |dt| = 0.194 ps = 0.097 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (A1 * A2 * B): -134.4 % (cell_fall slew 320 ps load 1.44 fF): near-zero delay: t_BSIM = -0.426 ps, t_ACMX = 0.146 ps, |dt| = 0.572 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C: -1536.6 % (cell_fall slew 160 ps load 0.36 fF): near-zero delay: t_BSIM = -0.0126 ps, t_ACMX = 0.181 ps, |dt| = 0.194 ps = 0.097 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-A when !B: +5.8 % (rise_transition slew 160 ps load 0.13 fF): rise_transition drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.5 % (ID 4.2e-05 A/fin); other polarity +1.0 %; median Cgg fit error 4.0 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-A when B: +37.1 % (cell_fall slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 1.5 ps, t_ACMX = 2.05 ps, |dt| = 0.556 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-B when !A: +6.1 % (rise_transition slew 320 ps load 0.13 fF): rise_transition drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.5 % (ID 4.2e-05 A/fin); other polarity +1.0 %; median Cgg fit error 4.0 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-B when A: +6.5 % (cell_rise slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 12.6 ps, t_ACMX = 13.4 ps, |dt| = 0.823 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.5 % (ID 4.2e-05 A/fin); other polarity +1.0 %; median Cgg fit error 4.0 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-B: +6.5 % (cell_rise slew 320 ps load 0.13 fF): near-zero delay: t_BSIM = 12.6 ps, t_ACMX = 13.4 ps, |dt| = 0.823 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.5 % (ID 4.2e-05 A/fin); other polarity +1.0 %; median Cgg fit error 4.0 %
