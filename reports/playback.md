# Playback: the cells on the ACMX card against BSIM-CMG

Regenerate: `make playback` (after `make devices lib`). Per-point data: `out/reports/playback.csv`. ngspice-45; ACMX card `out/devices/models/acm_<process>_<temp>c.pm`, module `models/acmx.va`.

Every Liberty arc (all four tables) is characterised twice by the same code (`cells.characterise`), once on the kit's BSIM-CMG card and once on the ACMX drop-in card (`ModelSet`), and compared point by point. Part `liberty`: the corner list's cells on their full index grids at the Liberty corners. Part `sweep`: the `sweep_cells` of every flavour at every VDD and temperature of the list, on a 3x3 grid (first and last index slew and load, and the prediction sweep's 20 ps / 1 fF between them; the predictable window of reports/space_report.md reads the delays at that point). ACMX is fitted on single-device DC sweeps and AC capacitances only, so every point here is one the fit never saw. Bound: 5 % worst per arc. Temperatures below -40 C are extrapolated.

**Arcs within 5 %: 1573 of 1809.** Failed runs: 0 cell-corners.

## Spread per process, flavour and VDD (|t_ACMX / t_BSIM - 1|, %)

| process | flavour | VDD (V) | points | median | p95 | worst | arcs over 5 % |
|---|---|---|---|---|---|---|---|
| tt | R | 0.70 | 4176 | 0.96 | 1.76 | 3.35 | 0 / 36 |
| tt | R | 0.60 | 648 | 0.64 | 1.86 | 2.54 | 0 / 18 |
| tt | R | 0.50 | 648 | 0.55 | 2.87 | 3.21 | 0 / 18 |
| tt | R | 0.40 | 648 | 0.80 | 2.42 | 3.04 | 0 / 18 |
| tt | R | 0.35 | 648 | 1.17 | 2.32 | 3.03 | 0 / 18 |
| tt | R | 0.30 | 14760 | 0.72 | 1.88 | 3.00 | 0 / 90 |
| tt | R | 0.25 | 648 | 1.24 | 1.98 | 2.46 | 0 / 18 |
| tt | R | 0.20 | 648 | 1.24 | 2.75 | 3.34 | 0 / 18 |
| tt | R | 0.15 | 648 | 1.97 | 5.89 | 9.59 | 5 / 18 |
| tt | L | 0.70 | 2216 | 1.04 | 2.48 | 55.44 | 9 / 26 |
| tt | L | 0.60 | 648 | 0.58 | 1.33 | 17.79 | 2 / 18 |
| tt | L | 0.50 | 648 | 0.58 | 2.56 | 3.88 | 0 / 18 |
| tt | L | 0.40 | 648 | 0.67 | 2.86 | 3.83 | 0 / 18 |
| tt | L | 0.35 | 648 | 0.83 | 2.84 | 3.57 | 0 / 18 |
| tt | L | 0.30 | 6920 | 1.10 | 2.53 | 3.40 | 0 / 50 |
| tt | L | 0.25 | 648 | 0.69 | 2.38 | 3.11 | 0 / 18 |
| tt | L | 0.20 | 648 | 1.01 | 1.92 | 2.09 | 0 / 18 |
| tt | L | 0.15 | 648 | 1.34 | 2.59 | 3.16 | 0 / 18 |
| tt | SL | 0.70 | 3196 | 1.10 | 3.12 | 625.70 | 27 / 31 |
| tt | SL | 0.60 | 648 | 0.61 | 3.30 | 544.84 | 18 / 18 |
| tt | SL | 0.50 | 648 | 0.58 | 2.42 | 66.26 | 10 / 18 |
| tt | SL | 0.40 | 648 | 0.77 | 2.70 | 14.62 | 3 / 18 |
| tt | SL | 0.35 | 648 | 0.81 | 2.71 | 4.60 | 0 / 18 |
| tt | SL | 0.30 | 10840 | 0.94 | 3.12 | 5.96 | 10 / 70 |
| tt | SL | 0.25 | 648 | 1.03 | 3.11 | 3.99 | 0 / 18 |
| tt | SL | 0.20 | 648 | 0.97 | 2.63 | 3.30 | 0 / 18 |
| tt | SL | 0.15 | 648 | 0.73 | 2.17 | 2.42 | 0 / 18 |
| ss | R | 0.70 | 648 | 0.70 | 1.71 | 2.34 | 0 / 18 |
| ss | R | 0.63 | 3528 | 0.84 | 1.46 | 2.65 | 0 / 18 |
| ss | R | 0.60 | 648 | 0.62 | 1.81 | 2.55 | 0 / 18 |
| ss | R | 0.50 | 648 | 0.55 | 2.80 | 3.03 | 0 / 18 |
| ss | R | 0.40 | 648 | 0.87 | 2.26 | 2.66 | 0 / 18 |
| ss | R | 0.35 | 648 | 1.11 | 2.18 | 2.59 | 0 / 18 |
| ss | R | 0.30 | 4176 | 1.26 | 2.28 | 2.97 | 0 / 36 |
| ss | R | 0.25 | 648 | 1.18 | 2.07 | 2.65 | 0 / 18 |
| ss | R | 0.20 | 648 | 1.27 | 3.98 | 6.35 | 1 / 18 |
| ss | R | 0.15 | 648 | 2.29 | 8.11 | 13.35 | 6 / 18 |
| ss | L | 0.70 | 648 | 0.80 | 2.67 | 126.18 | 6 / 18 |
| ss | L | 0.63 | 1568 | 1.05 | 1.95 | 8.13 | 2 / 8 |
| ss | L | 0.60 | 648 | 0.56 | 1.34 | 7.10 | 1 / 18 |
| ss | L | 0.50 | 648 | 0.57 | 2.60 | 3.29 | 0 / 18 |
| ss | L | 0.40 | 648 | 0.67 | 2.87 | 3.60 | 0 / 18 |
| ss | L | 0.35 | 648 | 0.79 | 2.74 | 3.34 | 0 / 18 |
| ss | L | 0.30 | 2216 | 1.19 | 2.34 | 3.28 | 0 / 26 |
| ss | L | 0.25 | 648 | 0.77 | 2.52 | 3.23 | 0 / 18 |
| ss | L | 0.20 | 648 | 1.02 | 2.01 | 2.70 | 0 / 18 |
| ss | L | 0.15 | 648 | 1.30 | 3.01 | 3.67 | 0 / 18 |
| ss | SL | 0.70 | 648 | 0.97 | 3.61 | 105.70 | 14 / 18 |
| ss | SL | 0.63 | 2548 | 0.88 | 2.41 | 239.84 | 13 / 13 |
| ss | SL | 0.60 | 648 | 0.58 | 2.92 | 417.78 | 14 / 18 |
| ss | SL | 0.50 | 648 | 0.52 | 2.50 | 97.99 | 6 / 18 |
| ss | SL | 0.40 | 648 | 0.77 | 2.67 | 5.77 | 1 / 18 |
| ss | SL | 0.35 | 648 | 0.83 | 2.68 | 3.85 | 0 / 18 |
| ss | SL | 0.30 | 3196 | 1.00 | 3.30 | 5.00 | 0 / 31 |
| ss | SL | 0.25 | 648 | 1.23 | 3.09 | 3.69 | 0 / 18 |
| ss | SL | 0.20 | 648 | 1.03 | 2.73 | 3.38 | 0 / 18 |
| ss | SL | 0.15 | 648 | 0.81 | 1.60 | 1.97 | 0 / 18 |
| ff | R | 0.77 | 3528 | 0.81 | 1.90 | 4.36 | 0 / 18 |
| ff | R | 0.70 | 648 | 0.46 | 1.49 | 4.92 | 0 / 18 |
| ff | R | 0.60 | 648 | 0.67 | 2.09 | 2.66 | 0 / 18 |
| ff | R | 0.50 | 648 | 0.68 | 2.95 | 3.60 | 0 / 18 |
| ff | R | 0.40 | 648 | 0.84 | 2.58 | 3.57 | 0 / 18 |
| ff | R | 0.35 | 648 | 1.12 | 2.51 | 3.50 | 0 / 18 |
| ff | R | 0.30 | 4176 | 0.67 | 1.91 | 3.25 | 0 / 36 |
| ff | R | 0.25 | 648 | 1.16 | 2.15 | 2.41 | 0 / 18 |
| ff | R | 0.20 | 648 | 1.03 | 1.76 | 2.30 | 0 / 18 |
| ff | R | 0.15 | 648 | 1.62 | 4.13 | 6.25 | 1 / 18 |
| ff | L | 0.77 | 1568 | 0.87 | 3.24 | 172.24 | 6 / 8 |
| ff | L | 0.70 | 648 | 0.69 | 1.96 | 456.45 | 8 / 18 |
| ff | L | 0.60 | 648 | 0.62 | 1.42 | 3495.07 | 4 / 18 |
| ff | L | 0.50 | 648 | 0.73 | 2.61 | 6.12 | 1 / 18 |
| ff | L | 0.40 | 648 | 0.74 | 2.88 | 4.28 | 0 / 18 |
| ff | L | 0.35 | 648 | 0.74 | 2.93 | 4.25 | 0 / 18 |
| ff | L | 0.30 | 2216 | 0.91 | 2.77 | 4.16 | 0 / 26 |
| ff | L | 0.25 | 648 | 0.79 | 2.43 | 3.38 | 0 / 18 |
| ff | L | 0.20 | 648 | 0.81 | 2.32 | 2.53 | 0 / 18 |
| ff | L | 0.15 | 648 | 1.15 | 2.15 | 2.77 | 0 / 18 |
| ff | SL | 0.77 | 2548 | 1.10 | 4.76 | 1536.55 | 13 / 13 |
| ff | SL | 0.70 | 648 | 0.82 | 3.32 | 124.09 | 13 / 18 |
| ff | SL | 0.60 | 648 | 0.65 | 4.16 | 106.79 | 18 / 18 |
| ff | SL | 0.50 | 648 | 0.62 | 2.54 | 388.99 | 11 / 18 |
| ff | SL | 0.40 | 648 | 0.79 | 2.56 | 149.86 | 4 / 18 |
| ff | SL | 0.35 | 648 | 0.88 | 2.48 | 9.05 | 1 / 18 |
| ff | SL | 0.30 | 3196 | 0.84 | 2.62 | 5.97 | 8 / 31 |
| ff | SL | 0.25 | 648 | 0.88 | 3.13 | 4.58 | 0 / 18 |
| ff | SL | 0.20 | 648 | 0.82 | 2.42 | 4.03 | 0 / 18 |
| ff | SL | 0.15 | 648 | 0.86 | 2.84 | 4.19 | 0 / 18 |

![histograms per flavour and VDD](playback/hist.png)

## Per process and temperature (sweep part, worst |error| % over both cells, all tables)

| process | flavour | temperature | 0.70 V | 0.60 V | 0.50 V | 0.40 V | 0.35 V | 0.30 V | 0.25 V | 0.20 V | 0.15 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | R | -55 C (extrapolated) | 2.0 | 2.5 | 3.2 | 2.7 | 1.7 | 2.4 | 2.1 | 3.3 | 9.6 |
| tt | R | -40 C | 1.8 | 2.3 | 3.2 | 2.6 | 2.0 | 1.6 | 1.9 | 3.2 | 6.4 |
| tt | R | 0 C | 1.6 | 2.1 | 3.1 | 2.9 | 2.7 | 1.6 | 1.9 | 1.5 | 2.9 |
| tt | R | 25 C | 1.6 | 1.9 | 3.1 | 3.0 | 2.8 | 2.5 | 2.1 | 1.7 | 1.9 |
| tt | R | 85 C | 2.3 | 1.5 | 2.7 | 3.0 | 3.0 | 3.0 | 2.2 | 1.9 | 2.2 |
| tt | R | 125 C | 3.3 | 1.6 | 2.3 | 2.8 | 2.8 | 2.8 | 2.5 | 1.8 | 2.2 |
| tt | L | -55 C (extrapolated) | 12.7 | 2.8 | 3.4 | 3.8 | 3.6 | 2.9 | 1.1 | 1.7 | 3.2 |
| tt | L | -40 C | 14.2 | 2.8 | 3.3 | 3.8 | 3.6 | 3.2 | 1.1 | 2.0 | 2.8 |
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
| ss | R | -55 C (extrapolated) | 2.1 | 2.6 | 3.0 | 2.3 | 1.6 | 2.2 | 2.6 | 6.3 | 13.4 |
| ss | R | -40 C | 1.9 | 2.3 | 3.0 | 2.2 | 1.7 | 2.0 | 1.5 | 3.6 | 9.4 |
| ss | R | 0 C | 1.7 | 1.9 | 3.0 | 2.5 | 2.3 | 1.6 | 1.6 | 1.8 | 3.7 |
| ss | R | 25 C | 1.7 | 1.7 | 2.9 | 2.6 | 2.5 | 2.3 | 1.9 | 1.5 | 2.4 |
| ss | R | 85 C | 1.8 | 1.5 | 2.5 | 2.7 | 2.6 | 2.7 | 2.3 | 1.7 | 1.8 |
| ss | R | 125 C | 2.3 | 1.4 | 2.1 | 2.4 | 2.4 | 2.4 | 2.3 | 1.8 | 1.9 |
| ss | L | -55 C (extrapolated) | 5.5 | 2.0 | 3.3 | 3.6 | 3.3 | 2.8 | 1.9 | 1.3 | 3.7 |
| ss | L | -40 C | 5.9 | 2.0 | 3.2 | 3.6 | 3.3 | 3.0 | 1.7 | 1.8 | 2.5 |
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
| ff | R | -55 C (extrapolated) | 1.9 | 2.7 | 3.6 | 3.1 | 2.1 | 2.3 | 1.9 | 2.3 | 6.2 |
| ff | R | -40 C | 1.7 | 2.5 | 3.6 | 3.3 | 2.5 | 1.4 | 2.2 | 1.9 | 3.9 |
| ff | R | 0 C | 1.5 | 2.3 | 3.6 | 3.5 | 3.2 | 1.5 | 2.3 | 1.6 | 2.2 |
| ff | R | 25 C | 2.1 | 2.2 | 3.5 | 3.6 | 3.4 | 2.4 | 1.3 | 1.8 | 1.9 |
| ff | R | 85 C | 3.4 | 1.7 | 3.0 | 3.5 | 3.5 | 3.2 | 1.8 | 1.4 | 2.3 |
| ff | R | 125 C | 4.9 | 2.1 | 2.6 | 3.1 | 3.2 | 3.1 | 2.4 | 1.1 | 2.5 |
| ff | L | -55 C (extrapolated) | 456.4 | 3.5 | 3.4 | 4.3 | 4.2 | 3.3 | 1.9 | 2.2 | 2.8 |
| ff | L | -40 C | 84.3 | 3.8 | 3.4 | 4.3 | 4.2 | 3.7 | 1.4 | 2.5 | 2.4 |
| ff | L | 0 C | 24.9 | 5.5 | 3.2 | 4.2 | 4.3 | 4.2 | 2.6 | 2.1 | 1.9 |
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
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y | A | 1.34 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | Y | A | 55.44 | cell_fall |
| NAND2xp33_ASAP7_75t_L | tt_0p70v_25c | Y | B | 2.62 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | A | 8.92 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | B | 12.85 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p70v_25c | Y | C | 9.60 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * !B1 * !B2) | 2.04 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * !B1 * B2) | 2.21 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 when (A2 * B1 * !B2) | 2.09 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A1 | 2.21 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * !B1 * !B2) | 2.04 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * !B1 * B2) | 2.10 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 when (A1 * B1 * !B2) | 2.13 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A2 | 2.10 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (!A1 * !A2 * B2) | 2.14 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (!A1 * A2 * B2) | 2.36 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 when (A1 * !A2 * B2) | 2.17 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B1 | 2.36 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (!A1 * !A2 * B1) | 1.97 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (!A1 * A2 * B1) | 2.21 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 when (A1 * !A2 * B1) | 2.00 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p70v_25c | Y | B2 | 2.21 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | A1 | 5.45 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | A2 | 3.00 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (!A1 * A2 * C) | 12.88 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (A1 * !A2 * C) | 9.77 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B when (A1 * A2 * C) | 11.02 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B | 9.77 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (!A1 * A2 * B) | 73.93 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (A1 * !A2 * B) | 625.70 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C when (A1 * A2 * B) | 92.75 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | C | 625.70 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A when !B | 4.10 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A when B | 7.54 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A | 4.10 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B when !A | 3.89 | fall_transition |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B when A | 4.22 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | B | 4.22 | cell_rise |
| BUFx4_ASAP7_75t_R | tt_0p70v_25c | Y | A | 2.52 | fall_transition |
| INVx1_ASAP7_75t_R | tt_0p30v_25c | Y | A | 2.29 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | Y | A | 3.30 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_25c | Y | B | 2.85 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | A | 2.76 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | B | 3.71 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_25c | Y | C | 4.12 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * !B1 * !B2) | 1.56 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * !B1 * B2) | 2.29 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 when (A2 * B1 * !B2) | 2.05 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A1 | 2.29 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * !B1 * !B2) | 1.46 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * !B1 * B2) | 2.03 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 when (A1 * B1 * !B2) | 1.84 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | A2 | 2.03 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (!A1 * !A2 * B2) | 2.33 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (!A1 * A2 * B2) | 2.16 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 when (A1 * !A2 * B2) | 1.97 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B1 | 2.16 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (!A1 * !A2 * B1) | 2.02 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (!A1 * A2 * B1) | 1.97 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 when (A1 * !A2 * B1) | 1.85 | rise_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_25c | Y | B2 | 1.97 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | A1 | 2.37 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | A2 | 2.33 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (!A1 * A2 * C) | 3.35 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (A1 * !A2 * C) | 3.39 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B when (A1 * A2 * C) | 4.04 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | B | 4.04 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (!A1 * A2 * B) | 3.85 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (A1 * !A2 * B) | 3.89 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C when (A1 * A2 * B) | 4.50 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_25c | Y | C | 4.50 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A when !B | 2.79 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A when B | 1.99 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | A | 2.79 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B when !A | 2.56 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B when A | 1.57 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_25c | Y | B | 2.56 | cell_fall |
| BUFx4_ASAP7_75t_R | tt_0p30v_25c | Y | A | 2.14 | cell_rise |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y | A | 0.82 | rise_transition |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | Y | A | 8.13 | cell_fall |
| NAND2xp33_ASAP7_75t_L | ss_0p63v_100c | Y | B | 1.39 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | A | 38.90 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | B | 12.93 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p63v_100c | Y | C | 11.09 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * !B1 * !B2) | 2.49 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * !B1 * B2) | 2.34 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 when (A2 * B1 * !B2) | 2.47 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A1 | 2.34 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * !B1 * !B2) | 2.62 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * !B1 * B2) | 2.52 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 when (A1 * B1 * !B2) | 2.65 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A2 | 2.52 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (!A1 * !A2 * B2) | 1.54 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (!A1 * A2 * B2) | 1.60 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 when (A1 * !A2 * B2) | 1.50 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B1 | 1.60 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (!A1 * !A2 * B1) | 1.51 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (!A1 * A2 * B1) | 1.50 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 when (A1 * !A2 * B1) | 1.50 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p63v_100c | Y | B2 | 1.50 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | A1 | 7.51 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | A2 | 6.87 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (!A1 * A2 * C) | 10.90 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (A1 * !A2 * C) | 9.14 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B when (A1 * A2 * C) | 9.95 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B | 9.14 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (!A1 * A2 * B) | 137.01 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (A1 * !A2 * B) | 139.43 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C when (A1 * A2 * B) | 239.84 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | C | 139.43 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A when !B | 4.54 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A when B | 5.86 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A | 4.54 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B when !A | 2.85 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B when A | 4.80 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | B | 2.85 | cell_fall |
| BUFx4_ASAP7_75t_R | ss_0p63v_100c | Y | A | 1.36 | cell_fall |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y | A | 3.78 | cell_rise |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | Y | A | 113.97 | cell_fall |
| NAND2xp33_ASAP7_75t_L | ff_0p77v_0c | Y | B | 172.24 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | Y | A | 15.96 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | Y | B | 7.96 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ff_0p77v_0c | Y | C | 9.08 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 when (A2 * !B1 * !B2) | 1.78 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 when (A2 * !B1 * B2) | 2.73 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 when (A2 * B1 * !B2) | 1.91 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A1 | 1.80 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 when (A1 * !B1 * !B2) | 2.41 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 when (A1 * !B1 * B2) | 1.94 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 when (A1 * B1 * !B2) | 2.40 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | A2 | 1.94 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 when (!A1 * !A2 * B2) | 2.43 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 when (!A1 * A2 * B2) | 3.70 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 when (A1 * !A2 * B2) | 2.51 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B1 | 3.70 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (!A1 * !A2 * B1) | 1.73 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (!A1 * A2 * B1) | 2.10 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 when (A1 * !A2 * B1) | 1.85 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B2 | 2.10 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | A1 | 8.14 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | A2 | 18.62 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (!A1 * A2 * C) | 5.85 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (A1 * !A2 * C) | 5.83 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B when (A1 * A2 * C) | 6.14 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | B | 6.14 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (!A1 * A2 * B) | 170.85 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (A1 * !A2 * B) | 1536.55 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C when (A1 * A2 * B) | 134.41 | cell_fall |
| OAI211xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | C | 1536.55 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A when !B | 4.74 | rise_transition |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A when B | 12.88 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A | 4.38 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B when !A | 5.29 | fall_transition |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B when A | 5.43 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | B | 5.43 | cell_rise |
| BUFx4_ASAP7_75t_R | ff_0p77v_0c | Y | A | 4.36 | fall_transition |
| INVx1_ASAP7_75t_R | tt_0p30v_m55c | Y | A | 1.93 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m55c | Y | A | 2.90 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m55c | Y | B | 2.44 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m55c | Y | A | 3.34 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m55c | Y | B | 4.10 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m55c | Y | C | 4.51 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | A1 when (A2 * !B1 * !B2) | 2.50 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | A1 when (A2 * !B1 * B2) | 2.46 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | A1 when (A2 * B1 * !B2) | 2.05 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | A1 | 2.50 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | A2 when (A1 * !B1 * !B2) | 1.58 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | A2 when (A1 * !B1 * B2) | 2.00 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | A2 when (A1 * B1 * !B2) | 1.58 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | A2 | 2.00 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | B1 when (!A1 * !A2 * B2) | 2.44 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | B1 when (!A1 * A2 * B2) | 2.44 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | B1 when (A1 * !A2 * B2) | 2.04 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | B1 | 2.27 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | B2 when (!A1 * !A2 * B1) | 1.52 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | B2 when (!A1 * A2 * B1) | 1.96 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | B2 when (A1 * !A2 * B1) | 1.52 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m55c | Y | B2 | 1.96 | fall_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | Y | A1 | 1.49 | fall_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | Y | A2 | 1.50 | fall_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | Y | B when (!A1 * A2 * C) | 4.33 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | Y | B when (A1 * !A2 * C) | 4.33 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | Y | B when (A1 * A2 * C) | 5.27 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | Y | B | 5.27 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | Y | C when (!A1 * A2 * B) | 5.11 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | Y | C when (A1 * !A2 * B) | 5.11 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | Y | C when (A1 * A2 * B) | 5.96 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m55c | Y | C | 5.96 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m55c | Y | A when !B | 2.93 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m55c | Y | A when B | 2.33 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m55c | Y | A | 2.93 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m55c | Y | B when !A | 2.72 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m55c | Y | B when A | 1.78 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m55c | Y | B | 2.72 | cell_fall |
| BUFx4_ASAP7_75t_R | tt_0p30v_m55c | Y | A | 2.13 | fall_transition |
| INVx1_ASAP7_75t_R | tt_0p30v_m40c | Y | A | 1.60 | fall_transition |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m40c | Y | A | 3.17 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_m40c | Y | B | 2.72 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m40c | Y | A | 3.27 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m40c | Y | B | 4.12 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_m40c | Y | C | 4.55 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | A1 when (A2 * !B1 * !B2) | 2.04 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | A1 when (A2 * !B1 * B2) | 2.03 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | A1 when (A2 * B1 * !B2) | 1.68 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | A1 | 2.04 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | A2 when (A1 * !B1 * !B2) | 1.36 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | A2 when (A1 * !B1 * B2) | 1.72 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | A2 when (A1 * B1 * !B2) | 1.35 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | A2 | 1.72 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | B1 when (!A1 * !A2 * B2) | 1.53 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | B1 when (!A1 * A2 * B2) | 1.98 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | B1 when (A1 * !A2 * B2) | 1.56 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | B1 | 1.98 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | B2 when (!A1 * !A2 * B1) | 1.27 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | B2 when (!A1 * A2 * B1) | 1.66 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | B2 when (A1 * !A2 * B1) | 1.27 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_m40c | Y | B2 | 1.66 | fall_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | Y | A1 | 1.58 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | Y | A2 | 1.54 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | Y | B when (!A1 * A2 * C) | 4.18 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | Y | B when (A1 * !A2 * C) | 4.19 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | Y | B when (A1 * A2 * C) | 5.05 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | Y | B | 5.05 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | Y | C when (!A1 * A2 * B) | 4.92 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | Y | C when (A1 * !A2 * B) | 4.92 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | Y | C when (A1 * A2 * B) | 5.70 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_m40c | Y | C | 5.70 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m40c | Y | A when !B | 2.96 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m40c | Y | A when B | 2.39 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m40c | Y | A | 2.96 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m40c | Y | B when !A | 2.75 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m40c | Y | B when A | 1.86 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_m40c | Y | B | 2.75 | cell_fall |
| BUFx4_ASAP7_75t_R | tt_0p30v_m40c | Y | A | 2.11 | fall_transition |
| INVx1_ASAP7_75t_R | tt_0p30v_125c | Y | A | 2.35 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_125c | Y | A | 1.97 | cell_rise |
| NAND2xp33_ASAP7_75t_L | tt_0p30v_125c | Y | B | 1.49 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_125c | Y | A | 2.44 | rise_transition |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_125c | Y | B | 2.58 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | tt_0p30v_125c | Y | C | 2.65 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | A1 when (A2 * !B1 * !B2) | 1.57 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | A1 when (A2 * !B1 * B2) | 1.82 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | A1 when (A2 * B1 * !B2) | 1.49 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | A1 | 1.82 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | A2 when (A1 * !B1 * !B2) | 1.31 | cell_fall |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | A2 when (A1 * !B1 * B2) | 1.48 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | A2 when (A1 * B1 * !B2) | 1.10 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | A2 | 1.48 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | B1 when (!A1 * !A2 * B2) | 1.86 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | B1 when (!A1 * A2 * B2) | 1.63 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | B1 when (A1 * !A2 * B2) | 1.25 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | B1 | 1.63 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | B2 when (!A1 * !A2 * B1) | 1.39 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | B2 when (!A1 * A2 * B1) | 1.24 | cell_rise |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | B2 when (A1 * !A2 * B1) | 1.00 | fall_transition |
| AOI22xp5_ASAP7_75t_R | tt_0p30v_125c | Y | B2 | 1.24 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | Y | A1 | 2.40 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | Y | A2 | 2.40 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | Y | B when (!A1 * A2 * C) | 4.50 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | Y | B when (A1 * !A2 * C) | 4.59 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | Y | B when (A1 * A2 * C) | 4.50 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | Y | B | 4.50 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | Y | C when (!A1 * A2 * B) | 4.45 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | Y | C when (A1 * !A2 * B) | 4.52 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | Y | C when (A1 * A2 * B) | 4.43 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | tt_0p30v_125c | Y | C | 4.43 | cell_rise |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_125c | Y | A when !B | 3.28 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_125c | Y | A when B | 2.16 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_125c | Y | A | 2.78 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_125c | Y | B when !A | 2.89 | fall_transition |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_125c | Y | B when A | 1.89 | cell_fall |
| XOR2xp5_ASAP7_75t_L | tt_0p30v_125c | Y | B | 2.89 | fall_transition |
| BUFx4_ASAP7_75t_R | tt_0p30v_125c | Y | A | 2.17 | cell_rise |
| INVx1_ASAP7_75t_R | ss_0p30v_m55c | Y | A | 2.08 | fall_transition |
| NAND2xp33_ASAP7_75t_L | ss_0p30v_m55c | Y | A | 2.82 | cell_rise |
| NAND2xp33_ASAP7_75t_L | ss_0p30v_m55c | Y | B | 2.39 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | ss_0p30v_m55c | Y | A | 3.69 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p30v_m55c | Y | B | 4.31 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ss_0p30v_m55c | Y | C | 4.71 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | A1 when (A2 * !B1 * !B2) | 2.85 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | A1 when (A2 * !B1 * B2) | 2.84 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | A1 when (A2 * B1 * !B2) | 2.42 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | A1 | 2.85 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | A2 when (A1 * !B1 * !B2) | 1.83 | fall_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | A2 when (A1 * !B1 * B2) | 2.31 | fall_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | A2 when (A1 * B1 * !B2) | 1.83 | fall_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | A2 | 2.31 | fall_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | B1 when (!A1 * !A2 * B2) | 2.92 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | B1 when (!A1 * A2 * B2) | 2.97 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | B1 when (A1 * !A2 * B2) | 2.38 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | B1 | 2.66 | fall_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | B2 when (!A1 * !A2 * B1) | 1.80 | fall_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | B2 when (!A1 * A2 * B1) | 2.34 | fall_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | B2 when (A1 * !A2 * B1) | 1.79 | fall_transition |
| AOI22xp5_ASAP7_75t_R | ss_0p30v_m55c | Y | B2 | 2.34 | fall_transition |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | Y | A1 | 1.80 | fall_transition |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | Y | A2 | 1.81 | fall_transition |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | Y | B when (!A1 * A2 * C) | 3.93 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | Y | B when (A1 * !A2 * C) | 3.93 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | Y | B when (A1 * A2 * C) | 4.49 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | Y | B | 4.49 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | Y | C when (!A1 * A2 * B) | 4.51 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | Y | C when (A1 * !A2 * B) | 4.51 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | Y | C when (A1 * A2 * B) | 5.00 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ss_0p30v_m55c | Y | C | 5.00 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ss_0p30v_m55c | Y | A when !B | 2.38 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p30v_m55c | Y | A when B | 1.98 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ss_0p30v_m55c | Y | A | 2.38 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p30v_m55c | Y | B when !A | 2.09 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ss_0p30v_m55c | Y | B when A | 1.73 | fall_transition |
| XOR2xp5_ASAP7_75t_L | ss_0p30v_m55c | Y | B | 2.09 | cell_fall |
| BUFx4_ASAP7_75t_R | ss_0p30v_m55c | Y | A | 2.18 | fall_transition |
| INVx1_ASAP7_75t_R | ff_0p30v_125c | Y | A | 2.49 | cell_rise |
| NAND2xp33_ASAP7_75t_L | ff_0p30v_125c | Y | A | 2.74 | cell_rise |
| NAND2xp33_ASAP7_75t_L | ff_0p30v_125c | Y | B | 1.84 | cell_rise |
| NOR3xp33_ASAP7_75t_SL | ff_0p30v_125c | Y | A | 2.22 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ff_0p30v_125c | Y | B | 2.76 | cell_fall |
| NOR3xp33_ASAP7_75t_SL | ff_0p30v_125c | Y | C | 3.10 | fall_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | A1 when (A2 * !B1 * !B2) | 2.43 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | A1 when (A2 * !B1 * B2) | 2.38 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | A1 when (A2 * B1 * !B2) | 1.97 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | A1 | 2.43 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | A2 when (A1 * !B1 * !B2) | 2.17 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | A2 when (A1 * !B1 * B2) | 1.97 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | A2 when (A1 * B1 * !B2) | 1.48 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | A2 | 2.17 | cell_fall |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | B1 when (!A1 * !A2 * B2) | 2.30 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | B1 when (!A1 * A2 * B2) | 2.17 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | B1 when (A1 * !A2 * B2) | 1.69 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | B1 | 2.17 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | B2 when (!A1 * !A2 * B1) | 1.70 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | B2 when (!A1 * A2 * B1) | 1.69 | cell_rise |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | B2 when (A1 * !A2 * B1) | 1.12 | rise_transition |
| AOI22xp5_ASAP7_75t_R | ff_0p30v_125c | Y | B2 | 1.69 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | Y | A1 | 2.70 | fall_transition |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | Y | A2 | 2.05 | rise_transition |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | Y | B when (!A1 * A2 * C) | 5.40 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | Y | B when (A1 * !A2 * C) | 5.56 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | Y | B when (A1 * A2 * C) | 5.97 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | Y | B | 5.97 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | Y | C when (!A1 * A2 * B) | 5.46 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | Y | C when (A1 * !A2 * B) | 5.57 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | Y | C when (A1 * A2 * B) | 5.93 | cell_rise |
| OAI211xp5_ASAP7_75t_SL | ff_0p30v_125c | Y | C | 5.93 | cell_rise |
| XOR2xp5_ASAP7_75t_L | ff_0p30v_125c | Y | A when !B | 3.76 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p30v_125c | Y | A when B | 2.85 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p30v_125c | Y | A | 3.73 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p30v_125c | Y | B when !A | 3.53 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p30v_125c | Y | B when A | 2.47 | cell_fall |
| XOR2xp5_ASAP7_75t_L | ff_0p30v_125c | Y | B | 3.53 | cell_fall |
| BUFx4_ASAP7_75t_R | ff_0p30v_125c | Y | A | 2.50 | cell_fall |

## Where the bound is missed: measured cause at the worst point of each flavour, temperature and VDD

- tt R -55 C (extrapolated) 0.15 V: +9.6 % (NAND2xp33_ASAP7_75t_R cell_fall slew 5 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -5.5 % (ID 4.72e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -1.0 %; median Cgg fit error 2.3 %
- tt R -40 C 0.15 V: +6.4 % (NAND2xp33_ASAP7_75t_R cell_fall slew 320 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -4.2 % (ID 1.08e-10 A/fin (below the 1 nA fit floor: not fitted)); other polarity -3.0 %; median Cgg fit error 2.4 %
- tt L -55 C (extrapolated) 0.70 V: +12.7 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.7 ps, t_ACMX = 5.3 ps, |dt| = 0.596 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.0 % (ID 4.09e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.0 %
- tt L -40 C 0.70 V: +14.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.21 ps, t_ACMX = 4.8 ps, |dt| = 0.599 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.3 % (ID 4.02e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.2 %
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
- ss R -55 C (extrapolated) 0.20 V: +6.3 % (NAND2xp33_ASAP7_75t_R cell_fall slew 5 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -4.5 % (ID 3.71e-10 A/fin (below the 1 nA fit floor: not fitted)); other polarity -2.6 %; median Cgg fit error 2.0 %
- ss R -55 C (extrapolated) 0.15 V: +13.4 % (NAND2xp33_ASAP7_75t_R cell_fall slew 20 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -4.5 % (ID 2.56e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -1.7 %; median Cgg fit error 2.0 %
- ss R -40 C 0.15 V: +9.4 % (NAND2xp33_ASAP7_75t_R cell_fall slew 320 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -5.9 % (ID 6.09e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -3.7 %; median Cgg fit error 2.1 %
- ss L -55 C (extrapolated) 0.70 V: +5.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.6 ps, t_ACMX = 11.2 ps, |dt| = 0.583 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.7 % (ID 3.27e-05 A/fin); other polarity +3.9 %; median Cgg fit error 2.7 %
- ss L -40 C 0.70 V: +5.9 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.2 ps, t_ACMX = 10.8 ps, |dt| = 0.604 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 3.21e-05 A/fin); other polarity +3.9 %; median Cgg fit error 2.8 %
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
- ff R -55 C (extrapolated) 0.15 V: +6.2 % (NAND2xp33_ASAP7_75t_R cell_fall slew 320 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -3.6 % (ID 7.78e-11 A/fin (below the 1 nA fit floor: not fitted)); other polarity -3.4 %; median Cgg fit error 3.8 %
- ff L -55 C (extrapolated) 0.70 V: -456.4 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.113 ps, t_ACMX = 0.402 ps, |dt| = 0.515 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.2 % (ID 5.15e-05 A/fin); other polarity +3.9 %; median Cgg fit error 4.4 %
- ff L -40 C 0.70 V: -84.3 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.617 ps, t_ACMX = -0.097 ps, |dt| = 0.52 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.5 % (ID 5.06e-05 A/fin); other polarity +4.0 %; median Cgg fit error 4.4 %
- ff L 0 C 0.70 V: -24.9 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -2.25 ps, t_ACMX = -1.69 ps, |dt| = 0.561 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.85e-05 A/fin); other polarity +4.0 %; median Cgg fit error 4.3 %
- ff L 0 C 0.60 V: +5.5 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 9.61 ps, t_ACMX = 10.1 ps, |dt| = 0.527 ps = 0.13 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.5 % (ID 3.67e-05 A/fin); other polarity +2.1 %; median Cgg fit error 4.3 %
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
- Liberty NAND2xp33_ASAP7_75t_L tt_0p70v_25c Y<-A: +55.4 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.16 ps, t_ACMX = 1.81 ps, |dt| = 0.645 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 3.77e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.1 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-A: +8.9 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 2.31 ps, t_ACMX = 2.51 ps, |dt| = 0.206 ps = 0.051 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-B: +12.9 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 3.74 ps, t_ACMX = 4.22 ps, |dt| = 0.48 ps = 0.12 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty NOR3xp33_ASAP7_75t_SL tt_0p70v_25c Y<-C: +9.6 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 11.8 ps, t_ACMX = 12.9 ps, |dt| = 1.13 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-A1: +5.4 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 11.1 ps, t_ACMX = 11.7 ps, |dt| = 0.602 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (!A1 * A2 * C): +12.9 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 5.24 ps, t_ACMX = 5.92 ps, |dt| = 0.675 ps = 0.17 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (A1 * !A2 * C): +9.8 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.42 ps, t_ACMX = 8.14 ps, |dt| = 0.724 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B when (A1 * A2 * C): +11.0 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 6.1 ps, t_ACMX = 6.78 ps, |dt| = 0.673 ps = 0.17 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-B: +9.8 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.42 ps, t_ACMX = 8.14 ps, |dt| = 0.724 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (!A1 * A2 * B): -73.9 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = -1.44 ps, t_ACMX = -0.375 ps, |dt| = 1.06 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (A1 * !A2 * B): +625.7 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 0.17 ps, t_ACMX = 1.23 ps, |dt| = 1.06 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C when (A1 * A2 * B): -92.8 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = -1.22 ps, t_ACMX = -0.0884 ps, |dt| = 1.13 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p70v_25c Y<-C: +625.7 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 0.17 ps, t_ACMX = 1.23 ps, |dt| = 1.06 ps = 0.27 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- Liberty XOR2xp5_ASAP7_75t_L tt_0p70v_25c Y<-A when B: +7.5 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 11.6 ps, t_ACMX = 12.4 ps, |dt| = 0.872 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 3.77e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.1 %
- Liberty NAND2xp33_ASAP7_75t_L ss_0p63v_100c Y<-A: +8.1 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.7 ps, t_ACMX = 11.5 ps, |dt| = 0.867 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-A: +38.9 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.2 ps, t_ACMX = 3.05 ps, |dt| = 0.855 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-B: +12.9 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 9.98 ps, t_ACMX = 11.3 ps, |dt| = 1.29 ps = 0.32 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty NOR3xp33_ASAP7_75t_SL ss_0p63v_100c Y<-C: +11.1 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 16.8 ps, t_ACMX = 18.6 ps, |dt| = 1.86 ps = 0.46 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-A1: +7.5 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 15.4 ps, t_ACMX = 16.5 ps, |dt| = 1.15 ps = 0.29 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-A2: +6.9 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 5.87 ps, t_ACMX = 6.27 ps, |dt| = 0.403 ps = 0.1 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (!A1 * A2 * C): +10.9 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.6 ps, t_ACMX = 11.7 ps, |dt| = 1.15 ps = 0.29 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (A1 * !A2 * C): +9.1 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 13 ps, t_ACMX = 14.1 ps, |dt| = 1.19 ps = 0.3 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B when (A1 * A2 * C): +10.0 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 11.3 ps, t_ACMX = 12.4 ps, |dt| = 1.12 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-B: +9.1 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 13 ps, t_ACMX = 14.1 ps, |dt| = 1.19 ps = 0.3 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (!A1 * A2 * B): -137.0 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.03 ps, t_ACMX = 0.383 ps, |dt| = 1.42 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (A1 * !A2 * B): +139.4 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.02 ps, t_ACMX = 2.44 ps, |dt| = 1.42 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C when (A1 * A2 * B): -239.8 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -0.636 ps, t_ACMX = 0.889 ps, |dt| = 1.52 ps = 0.38 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty OAI211xp5_ASAP7_75t_SL ss_0p63v_100c Y<-C: +139.4 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.02 ps, t_ACMX = 2.44 ps, |dt| = 1.42 ps = 0.35 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.73e-05 A/fin); other polarity +2.0 %; median Cgg fit error 2.4 %
- Liberty XOR2xp5_ASAP7_75t_L ss_0p63v_100c Y<-A when B: +5.9 % (cell_fall slew 320 ps load 0.36 fF): cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 2.36e-05 A/fin); other polarity +2.5 %; median Cgg fit error 3.3 %
- Liberty NAND2xp33_ASAP7_75t_L ff_0p77v_0c Y<-A: -114.0 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = -0.475 ps, t_ACMX = 0.0664 ps, |dt| = 0.542 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
- Liberty NAND2xp33_ASAP7_75t_L ff_0p77v_0c Y<-B: -172.2 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.0701 ps, t_ACMX = -0.0507 ps, |dt| = 0.121 ps = 0.03 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
- Liberty NOR3xp33_ASAP7_75t_SL ff_0p77v_0c Y<-A: -16.0 % (cell_fall slew 320 ps load 1.44 fF): near-zero delay: t_BSIM = 2.5 ps, t_ACMX = 2.1 ps, |dt| = 0.399 ps = 0.1 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty NOR3xp33_ASAP7_75t_SL ff_0p77v_0c Y<-B: -8.0 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 2.33 ps, t_ACMX = 2.15 ps, |dt| = 0.186 ps = 0.046 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty NOR3xp33_ASAP7_75t_SL ff_0p77v_0c Y<-C: +9.1 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.65 ps, t_ACMX = 8.35 ps, |dt| = 0.695 ps = 0.17 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-A1: +8.1 % (cell_rise slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 19.2 ps, t_ACMX = 20.8 ps, |dt| = 1.57 ps = 0.39 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-A2: -18.6 % (cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 2.91 ps, t_ACMX = 2.37 ps, |dt| = 0.543 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (!A1 * A2 * C): -5.8 % (cell_rise slew 5 ps load 23.04 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (A1 * !A2 * C): -5.8 % (cell_rise slew 5 ps load 23.04 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B when (A1 * A2 * C): -6.1 % (cell_rise slew 5 ps load 0.72 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-B: -6.1 % (cell_rise slew 5 ps load 0.72 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +4.0 % (ID 4.74e-05 A/fin); other polarity +1.9 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (!A1 * A2 * B): -170.8 % (cell_fall slew 320 ps load 1.44 fF): near-zero delay: t_BSIM = -0.284 ps, t_ACMX = 0.201 ps, |dt| = 0.486 ps = 0.12 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (A1 * !A2 * B): -1536.6 % (cell_fall slew 160 ps load 0.36 fF): near-zero delay: t_BSIM = -0.0126 ps, t_ACMX = 0.181 ps, |dt| = 0.194 ps = 0.097 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C when (A1 * A2 * B): -134.4 % (cell_fall slew 320 ps load 1.44 fF): near-zero delay: t_BSIM = -0.426 ps, t_ACMX = 0.146 ps, |dt| = 0.572 ps = 0.14 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p77v_0c Y<-C: -1536.6 % (cell_fall slew 160 ps load 0.36 fF): near-zero delay: t_BSIM = -0.0126 ps, t_ACMX = 0.181 ps, |dt| = 0.194 ps = 0.097 % of the 200 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 5.55e-05 A/fin); other polarity +4.0 %; median Cgg fit error 9.5 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-A when B: +12.9 % (cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.59 ps, t_ACMX = 5.18 ps, |dt| = 0.591 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-B when !A: +5.3 % (fall_transition slew 320 ps load 0.36 fF): fall_transition drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.0 % (ID 5.01e-05 A/fin); other polarity +3.5 %; median Cgg fit error 4.3 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-B when A: +5.4 % (cell_rise slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 17 ps, t_ACMX = 18 ps, |dt| = 0.925 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.5 % (ID 4.2e-05 A/fin); other polarity +1.0 %; median Cgg fit error 4.0 %
- Liberty XOR2xp5_ASAP7_75t_L ff_0p77v_0c Y<-B: +5.4 % (cell_rise slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 17 ps, t_ACMX = 18 ps, |dt| = 0.925 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.5 % (ID 4.2e-05 A/fin); other polarity +1.0 %; median Cgg fit error 4.0 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_m55c Y<-B when (A1 * A2 * C): +5.3 % (cell_rise slew 5 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -2.3 % (ID 3.11e-06 A/fin); other polarity -2.1 %; median Cgg fit error 2.9 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_m55c Y<-B: +5.3 % (cell_rise slew 5 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -2.3 % (ID 3.11e-06 A/fin); other polarity -2.1 %; median Cgg fit error 2.9 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_m55c Y<-C when (!A1 * A2 * B): +5.1 % (cell_rise slew 5 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -2.3 % (ID 3.11e-06 A/fin); other polarity -2.1 %; median Cgg fit error 2.9 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_m55c Y<-C when (A1 * !A2 * B): +5.1 % (cell_rise slew 5 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -2.3 % (ID 3.11e-06 A/fin); other polarity -2.1 %; median Cgg fit error 2.9 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_m55c Y<-C when (A1 * A2 * B): +6.0 % (cell_rise slew 5 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -2.3 % (ID 3.11e-06 A/fin); other polarity -2.1 %; median Cgg fit error 2.9 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_m55c Y<-C: +6.0 % (cell_rise slew 5 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -2.3 % (ID 3.11e-06 A/fin); other polarity -2.1 %; median Cgg fit error 2.9 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_m40c Y<-B when (A1 * A2 * C): +5.1 % (cell_rise slew 5 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -1.5 % (ID 3.3e-06 A/fin); other polarity -1.9 %; median Cgg fit error 3.2 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_m40c Y<-B: +5.1 % (cell_rise slew 5 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -1.5 % (ID 3.3e-06 A/fin); other polarity -1.9 %; median Cgg fit error 3.2 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_m40c Y<-C when (A1 * A2 * B): +5.7 % (cell_rise slew 5 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -1.5 % (ID 3.3e-06 A/fin); other polarity -1.9 %; median Cgg fit error 3.2 %
- Liberty OAI211xp5_ASAP7_75t_SL tt_0p30v_m40c Y<-C: +5.7 % (cell_rise slew 5 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 -1.5 % (ID 3.3e-06 A/fin); other polarity -1.9 %; median Cgg fit error 3.2 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p30v_125c Y<-B when (!A1 * A2 * C): +5.4 % (cell_rise slew 320 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.6 % (ID 6.3e-06 A/fin); other polarity +1.8 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p30v_125c Y<-B when (A1 * !A2 * C): +5.6 % (cell_rise slew 320 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.6 % (ID 6.3e-06 A/fin); other polarity +1.8 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p30v_125c Y<-B when (A1 * A2 * C): +6.0 % (cell_rise slew 320 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.6 % (ID 6.3e-06 A/fin); other polarity +1.8 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p30v_125c Y<-B: +6.0 % (cell_rise slew 320 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.6 % (ID 6.3e-06 A/fin); other polarity +1.8 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p30v_125c Y<-C when (!A1 * A2 * B): +5.5 % (cell_rise slew 320 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.6 % (ID 6.3e-06 A/fin); other polarity +1.8 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p30v_125c Y<-C when (A1 * !A2 * B): +5.6 % (cell_rise slew 320 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.6 % (ID 6.3e-06 A/fin); other polarity +1.8 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p30v_125c Y<-C when (A1 * A2 * B): +5.9 % (cell_rise slew 320 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.6 % (ID 6.3e-06 A/fin); other polarity +1.8 %; median Cgg fit error 4.6 %
- Liberty OAI211xp5_ASAP7_75t_SL ff_0p30v_125c Y<-C: +5.9 % (cell_rise slew 320 ps load 0.36 fF): cell_rise drawn by pmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +3.6 % (ID 6.3e-06 A/fin); other polarity +1.8 %; median Cgg fit error 4.6 %
