# Playback: the cells on the ACMX card against BSIM-CMG

Regenerate: `make playback` (after `make devices lib`). Per-point data: `out/reports/playback.csv`. ngspice-45; ACMX card `out/devices/models/acm_<process>_<temp>c.pm`, module `models/acmx.va`.

Every Liberty arc (all four tables) is characterised twice by the same code (`cells.characterise`), once on the kit's BSIM-CMG card and once on the ACMX drop-in card (`ModelSet`), and compared point by point. Part `liberty`: the corner list's cells on their full index grids at the Liberty corners. Part `sweep`: the `sweep_cells` of every flavour at every VDD and temperature of the list, on a 3x3 grid (first and last index slew and load, and the prediction sweep's 20 ps / 1 fF between them; the predictable window of reports/space_report.md reads the delays at that point). ACMX is fitted on single-device DC sweeps and AC capacitances only, so every point here is one the fit never saw. Bound: 5 % worst per arc. Temperatures below -40 C are extrapolated.

**Arcs within 5 %: 489 of 564.** Failed runs: 2 cell-corners.

## Spread per flavour and VDD (|t_ACMX / t_BSIM - 1|, %)

| flavour | VDD (V) | points | median | p95 | worst | arcs over 5 % |
|---|---|---|---|---|---|---|
| R | 0.70 | 4176 | 0.96 | 1.76 | 3.35 | 0 / 36 |
| R | 0.60 | 648 | 0.64 | 1.86 | 2.54 | 0 / 18 |
| R | 0.50 | 648 | 0.55 | 2.87 | 3.21 | 0 / 18 |
| R | 0.40 | 648 | 0.80 | 2.42 | 3.04 | 0 / 18 |
| R | 0.35 | 648 | 1.17 | 2.32 | 3.03 | 0 / 18 |
| R | 0.30 | 4176 | 0.89 | 2.00 | 3.00 | 0 / 36 |
| R | 0.25 | 648 | 1.24 | 1.98 | 2.46 | 0 / 18 |
| R | 0.20 | 648 | 1.24 | 2.75 | 3.34 | 0 / 18 |
| R | 0.15 | 504 | 1.67 | 5.00 | 6.35 | 6 / 18 |
| L | 0.70 | 2216 | 1.04 | 2.48 | 55.44 | 9 / 26 |
| L | 0.60 | 648 | 0.58 | 1.33 | 17.79 | 2 / 18 |
| L | 0.50 | 648 | 0.58 | 2.56 | 3.88 | 0 / 18 |
| L | 0.40 | 648 | 0.67 | 2.86 | 3.83 | 0 / 18 |
| L | 0.35 | 648 | 0.83 | 2.84 | 3.57 | 0 / 18 |
| L | 0.30 | 2216 | 0.70 | 2.63 | 3.40 | 0 / 26 |
| L | 0.25 | 648 | 0.69 | 2.38 | 3.11 | 0 / 18 |
| L | 0.20 | 648 | 1.01 | 1.92 | 2.09 | 0 / 18 |
| L | 0.15 | 648 | 1.34 | 2.59 | 3.16 | 0 / 18 |
| SL | 0.70 | 3196 | 1.10 | 3.12 | 625.70 | 27 / 31 |
| SL | 0.60 | 648 | 0.61 | 3.30 | 544.84 | 18 / 18 |
| SL | 0.50 | 648 | 0.58 | 2.42 | 66.26 | 10 / 18 |
| SL | 0.40 | 648 | 0.77 | 2.70 | 14.62 | 3 / 18 |
| SL | 0.35 | 648 | 0.81 | 2.71 | 4.60 | 0 / 18 |
| SL | 0.30 | 3196 | 1.11 | 2.60 | 4.50 | 0 / 31 |
| SL | 0.25 | 648 | 1.03 | 3.11 | 3.99 | 0 / 18 |
| SL | 0.20 | 648 | 0.97 | 2.63 | 3.30 | 0 / 18 |
| SL | 0.15 | 648 | 0.73 | 2.17 | 2.42 | 0 / 18 |

![histograms per flavour and VDD](playback/hist.png)

## Per temperature (sweep part, worst |error| % over both cells, all tables)

| flavour | temperature | 0.70 V | 0.60 V | 0.50 V | 0.40 V | 0.35 V | 0.30 V | 0.25 V | 0.20 V | 0.15 V |
|---|---|---|---|---|---|---|---|---|---|---|
| R | -55 C (extrapolated) | 2.0 | 2.5 | 3.2 | 2.7 | 1.7 | 2.4 | 2.1 | 3.3 | failed |
| R | -40 C | 1.8 | 2.3 | 3.2 | 2.6 | 2.0 | 1.6 | 1.9 | 3.2 | failed |
| R | 0 C | 1.6 | 2.1 | 3.1 | 2.9 | 2.7 | 1.6 | 1.9 | 1.5 | 2.9 |
| R | 25 C | 1.6 | 1.9 | 3.1 | 3.0 | 2.8 | 2.5 | 2.1 | 1.7 | 1.9 |
| R | 85 C | 2.3 | 1.5 | 2.7 | 3.0 | 3.0 | 3.0 | 2.2 | 1.9 | 2.2 |
| R | 125 C | 3.3 | 1.6 | 2.3 | 2.7 | 2.8 | 2.8 | 2.5 | 1.8 | 2.2 |
| L | -55 C (extrapolated) | 12.7 | 2.8 | 3.4 | 3.8 | 3.6 | 2.9 | 1.1 | 1.7 | 3.2 |
| L | -40 C | 14.2 | 2.8 | 3.3 | 3.8 | 3.6 | 3.2 | 1.1 | 2.0 | 2.8 |
| L | 0 C | 25.2 | 3.5 | 3.0 | 3.6 | 3.5 | 3.4 | 2.6 | 1.6 | 2.2 |
| L | 25 C | 55.4 | 4.4 | 2.8 | 3.4 | 3.3 | 3.3 | 3.1 | 1.6 | 2.0 |
| L | 85 C | 30.0 | 8.7 | 2.5 | 2.7 | 2.7 | 2.6 | 2.7 | 2.1 | 1.1 |
| L | 125 C | 17.0 | 17.8 | 3.9 | 2.1 | 2.1 | 2.2 | 1.9 | 1.6 | 1.1 |
| SL | -55 C (extrapolated) | 108.6 | 27.8 | 6.2 | 3.8 | 4.1 | 4.1 | 3.9 | 1.6 | 2.2 |
| SL | -40 C | 236.8 | 24.0 | 7.2 | 3.7 | 3.9 | 4.0 | 4.0 | 1.8 | 2.4 |
| SL | 0 C | 78.9 | 24.7 | 12.9 | 3.2 | 3.4 | 3.5 | 3.6 | 3.3 | 1.5 |
| SL | 25 C | 40.7 | 81.7 | 22.9 | 2.9 | 3.0 | 3.1 | 3.2 | 3.2 | 1.0 |
| SL | 85 C | 18.7 | 44.3 | 66.3 | 6.6 | 3.1 | 2.8 | 2.0 | 1.9 | 1.3 |
| SL | 125 C | 25.5 | 544.8 | 34.0 | 14.6 | 4.6 | 3.9 | 2.9 | 1.7 | 1.5 |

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

## Where the bound is missed: measured cause at the worst point of each flavour, temperature and VDD

- R -55 C (extrapolated) 0.15 V: failed (NAND2xp33_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay1, slew1: no output edge within the probe window even at 1000x its first guess; the deck's operating point at t = 0 was not found (gmin and source stepping failed), so the output started from an unsettled state (/work/wt/i10/out/failed/64687443ca317d82/deck.sp)
- R -40 C 0.15 V: failed (NAND2xp33_ASAP7_75t_R cell_rise slew nan ps load nan fF): BSIM-CMG run failed: .measure failed: delay1, slew1: no output edge within the probe window even at 1000x its first guess; the deck's operating point at t = 0 was not found (gmin and source stepping failed), so the output started from an unsettled state (/work/wt/i10/out/failed/1eb6aeea13d2a386/deck.sp)
- L -55 C (extrapolated) 0.70 V: +12.7 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.7 ps, t_ACMX = 5.3 ps, |dt| = 0.596 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.0 % (ID 4.09e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.0 %
- L -40 C 0.70 V: +14.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.21 ps, t_ACMX = 4.8 ps, |dt| = 0.599 ps = 0.15 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.3 % (ID 4.02e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.2 %
- L 0 C 0.70 V: +25.2 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.47 ps, t_ACMX = 3.09 ps, |dt| = 0.623 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.8 % (ID 3.86e-05 A/fin); other polarity +4.0 %; median Cgg fit error 3.3 %
- L 25 C 0.70 V: +55.4 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.16 ps, t_ACMX = 1.81 ps, |dt| = 0.645 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 3.77e-05 A/fin); other polarity +3.9 %; median Cgg fit error 3.1 %
- L 85 C 0.70 V: -30.0 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -2.44 ps, t_ACMX = -1.71 ps, |dt| = 0.732 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 3.6e-05 A/fin); other polarity +3.6 %; median Cgg fit error 3.1 %
- L 85 C 0.60 V: +8.7 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 8.62 ps, t_ACMX = 9.37 ps, |dt| = 0.748 ps = 0.19 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.0 % (ID 2.72e-05 A/fin); other polarity +2.3 %; median Cgg fit error 3.1 %
- L 125 C 0.70 V: -17.0 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -5.09 ps, t_ACMX = -4.23 ps, |dt| = 0.865 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 3.5e-05 A/fin); other polarity +3.3 %; median Cgg fit error 3.1 %
- L 125 C 0.60 V: +17.8 % (NAND2xp33_ASAP7_75t_L cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 5.08 ps, t_ACMX = 5.98 ps, |dt| = 0.904 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 2.65e-05 A/fin); other polarity +2.3 %; median Cgg fit error 3.1 %
- SL -55 C (extrapolated) 0.70 V: +108.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 0.76 ps, t_ACMX = 1.59 ps, |dt| = 0.826 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +0.9 % (ID 4.53e-05 A/fin); other polarity +4.1 %; median Cgg fit error 3.8 %
- SL -55 C (extrapolated) 0.60 V: -27.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -3.16 ps, t_ACMX = -2.28 ps, |dt| = 0.876 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.4 % (ID 3.61e-05 A/fin); other polarity +2.4 %; median Cgg fit error 3.8 %
- SL -55 C (extrapolated) 0.50 V: +6.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 11.3 ps, t_ACMX = 12 ps, |dt| = 0.703 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 2.59e-05 A/fin); other polarity +1.3 %; median Cgg fit error 3.8 %
- SL -40 C 0.70 V: +236.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 0.365 ps, t_ACMX = 1.23 ps, |dt| = 0.864 ps = 0.22 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.3 % (ID 4.46e-05 A/fin); other polarity +4.1 %; median Cgg fit error 3.7 %
- SL -40 C 0.60 V: -24.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -3.78 ps, t_ACMX = -2.88 ps, |dt| = 0.907 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.7 % (ID 3.55e-05 A/fin); other polarity +2.4 %; median Cgg fit error 3.7 %
- SL -40 C 0.50 V: +7.2 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 10.1 ps, t_ACMX = 10.8 ps, |dt| = 0.731 ps = 0.18 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 2.54e-05 A/fin); other polarity +1.5 %; median Cgg fit error 3.7 %
- SL 0 C 0.70 V: -78.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -1.17 ps, t_ACMX = -0.248 ps, |dt| = 0.925 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.8 % (ID 4.29e-05 A/fin); other polarity +3.8 %; median Cgg fit error 3.7 %
- SL 0 C 0.60 V: +24.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 1.56 ps, t_ACMX = 1.94 ps, |dt| = 0.385 ps = 0.096 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 3.41e-05 A/fin); other polarity +2.2 %; median Cgg fit error 3.7 %
- SL 0 C 0.50 V: +12.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 6.55 ps, t_ACMX = 7.39 ps, |dt| = 0.844 ps = 0.21 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 2.45e-05 A/fin); other polarity +1.8 %; median Cgg fit error 3.7 %
- SL 25 C 0.70 V: -40.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -2.41 ps, t_ACMX = -1.43 ps, |dt| = 0.982 ps = 0.25 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.2e-05 A/fin); other polarity +3.7 %; median Cgg fit error 3.8 %
- SL 25 C 0.60 V: +81.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 0.574 ps, t_ACMX = 1.04 ps, |dt| = 0.469 ps = 0.12 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.2 % (ID 3.33e-05 A/fin); other polarity +2.2 %; median Cgg fit error 3.8 %
- SL 25 C 0.50 V: +22.9 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 4.17 ps, t_ACMX = 5.12 ps, |dt| = 0.955 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.6 % (ID 2.4e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- SL 85 C 0.70 V: -18.7 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -5.96 ps, t_ACMX = -4.85 ps, |dt| = 1.11 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.9 % (ID 4.01e-05 A/fin); other polarity +3.1 %; median Cgg fit error 3.8 %
- SL 85 C 0.60 V: +44.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = 3.07 ps, t_ACMX = 4.43 ps, |dt| = 1.36 ps = 0.34 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.3 % (ID 3.17e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- SL 85 C 0.50 V: -66.3 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = -1.87 ps, t_ACMX = -0.631 ps, |dt| = 1.24 ps = 0.31 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.7 % (ID 2.3e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- SL 85 C 0.40 V: +6.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 13.7 ps, t_ACMX = 14.6 ps, |dt| = 0.908 ps = 0.23 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.4 % (ID 1.43e-05 A/fin); other polarity +2.8 %; median Cgg fit error 3.8 %
- SL 125 C 0.70 V: +25.5 % (INVx1_ASAP7_75t_SL cell_fall slew 320 ps load 0.72 fF): near-zero delay: t_BSIM = 2.49 ps, t_ACMX = 3.13 ps, |dt| = 0.636 ps = 0.16 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +1.7 % (ID 3.9e-05 A/fin); other polarity +2.7 %; median Cgg fit error 3.8 %
- SL 125 C 0.60 V: -544.8 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 1 fF): near-zero delay: t_BSIM = -0.276 ps, t_ACMX = 1.23 ps, |dt| = 1.5 ps = 0.38 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.1 % (ID 3.09e-05 A/fin); other polarity +1.8 %; median Cgg fit error 3.8 %
- SL 125 C 0.50 V: +34.0 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 2.86 ps, t_ACMX = 3.83 ps, |dt| = 0.972 ps = 0.24 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.6 % (ID 2.25e-05 A/fin); other polarity +1.9 %; median Cgg fit error 3.8 %
- SL 125 C 0.40 V: +14.6 % (NAND2xp33_ASAP7_75t_SL cell_fall slew 320 ps load 0.36 fF): near-zero delay: t_BSIM = 7.65 ps, t_ACMX = 8.77 ps, |dt| = 1.12 ps = 0.28 % of the 400 ps input ramp (the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large fraction of the delay); cell_fall drawn by nmos: ACMX on-current error at |VGS| = VDD, |VDS| = VDD/2 +2.6 % (ID 1.43e-05 A/fin); other polarity +2.8 %; median Cgg fit error 3.8 %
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
