# Flip-flops: clock-to-output, setup and hold by bisection, pulse widths

Regenerate: `make lib` (the flops of the corner list's `cells`, every Liberty corner). Per-entry comparison: `out/reports/sequential_vs_shipped.csv`; candidate libraries: `out/lib/candidates/<cell>__<corner>.lib`, merged into `out/lib/candidates/zapex_<corner>.lib`; a flop is written to `out/lib/zapex_<corner>.lib` (copies in `reports/lib/`) only where the kit's tables judge it within the bound (`make lib`; at corners without kit tables a flop has no independent replay yet and stays out: `reports/unmet.md`). Tool checks: `make sta` (reports/sequential_sta.md).

## Method

- Function from the netlist: a switch-level simulation with stored charge (src/zapex/cells/seqfunc.py) applies input sequences and finds the clock pin, the capturing edge and the output polarity; it is checked against the shipped `ff` group before any run. Liberty: `ff (IQ, IQN)` with `next_state` and `clocked_on`, output function IQ/IQN.
- Clock-to-output (`decks/tran_clk2q.sp`): one initialising capture, then two captures with the data moved 1.5 half-periods earlier (relaxed), so the output rises once and falls once; 10-90% linear ramps, delay 50-50%, output slew 10-90%, on the shipped delay grid (clock slew x load). The pin capacitances of clock and data are the charge their ideal sources deliver over each edge / VDD (4th slew, smallest load; ranges over the grid).
- Constraints (`decks/tran_constraint.sp`): each trial starts from the state after capturing the opposite value, clock idle, solved once per data level (`decks/tran_flop_state.sp`; an idle-level pulse captures it itself), then the data edge (setup, hold) or the clock pulse (min_pulse_width) is placed at a trial skew around the test edge. Output load: the smallest delay-grid load; data x clock slews on the shipped constraint template. At 0.30 V the hold time depends on how long the data was held before the test edge (DFFHQNx1_R at tt_0p30v_25c: one entry 21.7 ps with the master latch open 1 half-period, 15.9 ps at 1.5, 9.0 ps at 3; at 0.70 V within 0.2 ps): the trials hold it 1.5 half-periods (`zapex.cells.sequential.SETTLE`).
- **Criterion**: setup/hold/min_pulse_width: smallest skew at which D is captured and clock-to-Q stays within +10% of its relaxed-data value; bisection to max(0.1 ps, 0.5% of the value), bracket checked at both ends; the value is the passing end.
- A bracket whose relaxed end does not capture, or whose tight end still passes after being pushed out twice, is a failed run that names its deck; none occurred in this run (it would have stopped `make lib`).
- Setup: skew = clock 50% minus data 50% (data before the clock). Hold: data 50% minus clock 50% (data after). Pulse width: 50%-50% width; the shortest pulse that still reaches both rails is the triangle of two ramps (slew/0.8), and where that already passes the entry is marked slew-limited and equals it.
- Each bisection step of all grid points of a flop runs as one batch through `zapex.sim.run_jobs`.
- ngspice: `chgtol=1e-16` in both decks; with the default 1e-14 C the flop decks stopped with 'timestep too small' at QN edges (0.70 V, 320 ps, 46 fF) whatever trtol, reltol, gmin or step.

## Per corner

| corner | cell | clk->out cell_rise ps | cell_fall ps | setup rise ps | setup fall ps | hold rise ps | hold fall ps | mpw high ps | mpw low ps | C(clock) fF | C(data) fF | bounded by | decks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | DFFHQx4_ASAP7_75t_R | 72.1 .. 216.9 | 66.6 .. 195.8 | -11.6 .. 40.7 | -46.8 .. 42.2 | -27.7 .. 15.4 | -11.0 .. 55.4 | 50.7 .. 400.0 | 25.8 .. 400.0 | 0.470 | 0.560 | pushout 203, slew-limited 7 | 3188 |

## Setup and hold at reduced VDD

Data slew 40 ps, clock slew 40 ps; clock-to-output at clock slew 40 ps, smallest load. Values in ps; in brackets the ratio to tt_0p70v_25c where both have the same sign and the tt_0p70v_25c value is at least 1 ps.

| cell | corner | VDD V | setup rise | setup fall | hold rise | hold fall | clock-to-output cell_rise |
| --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQx4_ASAP7_75t_R | tt_0p70v_25c | 0.7 | 10.2 | -0.8 | -4.8 | 15.3 | 82.4 |

## Against the shipped SEQ tables (tt_0p70v_25c)

Clock-to-output delay as relative error (median |error| 5.0% over 98 entries, signed median +5.0%); setup/hold as ZAPEX - shipped in ps (median |diff| 1.47 ps over 196 entries, signed median -0.36 ps).

| cell | table | n | median abs | max abs | signed median |
| --- | --- | --- | --- | --- | --- |
| DFFHQx4_ASAP7_75t_R | rising_edge cell_rise | 49 | 5.3% | 9.9% | 5.3% |
| DFFHQx4_ASAP7_75t_R | rising_edge cell_fall | 49 | 4.9% | 9.8% | 4.9% |
| DFFHQx4_ASAP7_75t_R | rising_edge rise_transition | 49 | 2.2% | 3.4% | 2.2% |
| DFFHQx4_ASAP7_75t_R | rising_edge fall_transition | 49 | 3.8% | 3.9% | 3.8% |
| DFFHQx4_ASAP7_75t_R | setup_rising rise_constraint | 49 | 1.71 ps | 8.17 ps | -0.90 ps |
| DFFHQx4_ASAP7_75t_R | setup_rising fall_constraint | 49 | 1.44 ps | 8.63 ps | -0.03 ps |
| DFFHQx4_ASAP7_75t_R | hold_rising rise_constraint | 49 | 2.29 ps | 7.74 ps | -0.61 ps |
| DFFHQx4_ASAP7_75t_R | hold_rising fall_constraint | 49 | 1.21 ps | 7.60 ps | 0.31 ps |
| DFFHQx4_ASAP7_75t_R | min_pulse_width rise_constraint | 7 | 3.24 ps | 78.95 ps | 3.24 ps |
| DFFHQx4_ASAP7_75t_R | min_pulse_width fall_constraint | 7 | 9.72 ps | 78.95 ps | 9.72 ps |
| DFFHQx4_ASAP7_75t_R | CLK rise_capacitance | 1 | 1.2% | 1.2% | -1.2% |
| DFFHQx4_ASAP7_75t_R | CLK fall_capacitance | 1 | 1.2% | 1.2% | -1.2% |
| DFFHQx4_ASAP7_75t_R | D rise_capacitance | 1 | 0.3% | 0.3% | 0.3% |
| DFFHQx4_ASAP7_75t_R | D fall_capacitance | 1 | 1.8% | 1.8% | -1.8% |

### Measured causes

On DFFHQx4_ASAP7_75t_R:

The node-capacitance sweep belongs to the plain netlists (`netlists = plain`): this library is from the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic R and C, resistors below 0.001 ohm raised to it), which carry that wiring.

Criterion at the same point (ps): 10% pushout (the library) against capture only (any delay), and shipped:

| test | 10% pushout | capture only | shipped |
| --- | --- | --- | --- |
| setup rise | 10.20 | 9.29 | 10.86 |
| setup fall | -0.84 | -3.64 | -2.30 |
| hold rise | -4.81 | -5.33 | -3.75 |
| hold fall | 15.27 | 13.06 | 17.59 |

- Netlist: the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic R and C, resistors below 0.001 ohm raised to it); the clock and data pin capacitances are 0.99x the shipped ones (median).
- Criterion: the shipped library does not state its rule; capture-only against 10% pushout moves the four values at this point by up to 2.79 ps (table above).
- Inputs are linear ramps; Liberate drove a `normalized_driver_waveform` (not measured separately here).
- Pulse widths: 7 of 14 entries are slew-limited: the shortest full-swing linear pulse (two ramps of slew/0.8, i.e. 1.25 x slew) already passes, where the shipped values are 1.00 .. 1.01 x slew; at the largest slew every shipped entry is 1.003 .. 1.003 x slew, the same kind of waveform limit for Liberate's driver. The others (smallest slews) are 25.8 .. 53.6 ps against shipped 25.9 .. 50.4 ps, shorter like every internal delay here.

![clock-to-output and constraints](sequential.png)

## Bisection convergence on one point

DFFHQx4_ASAP7_75t_R at tt_0p70v_25c: `setup` capturing 1 (data rise), data slew 40 ps, clock slew 40 ps; relaxed clock-to-output 82.366 ps, limit 90.602 ps.

| trial | skew ps | captured | clock-to-output ps | verdict | bracket after (fail .. pass) ps | width ps |
| --- | --- | --- | --- | --- | --- | --- |
| bracket, relaxed end | 266.218 | yes | 82.366 | pass | .. 266.218 |  |
| bracket, tight end | -266.218 | no |  | fail: capture | -266.218 .. 266.218 | 532.436 |
| step 1 | 0.000 | no |  | fail: capture | 0.000 .. 266.218 | 266.218 |
| step 2 | 133.109 | yes | 82.383 | pass | 0.000 .. 133.109 | 133.109 |
| step 3 | 66.555 | yes | 82.386 | pass | 0.000 .. 66.555 | 66.555 |
| step 4 | 33.277 | yes | 82.143 | pass | 0.000 .. 33.277 | 33.277 |
| step 5 | 16.639 | yes | 81.873 | pass | 0.000 .. 16.639 | 16.639 |
| step 6 | 8.319 | no |  | fail: capture | 8.319 .. 16.639 | 8.319 |
| step 7 | 12.479 | yes | 84.369 | pass | 8.319 .. 12.479 | 4.160 |
| step 8 | 10.399 | yes | 89.190 | pass | 8.319 .. 10.399 | 2.080 |
| step 9 | 9.359 | yes | 108.809 | fail: pushout | 9.359 .. 10.399 | 1.040 |
| step 10 | 9.879 | yes | 92.999 | fail: pushout | 9.879 .. 10.399 | 0.520 |
| step 11 | 10.139 | yes | 90.694 | fail: pushout | 10.139 .. 10.399 | 0.260 |
| step 12 | 10.269 | yes | 89.873 | pass | 10.139 .. 10.269 | 0.130 |
| step 13 | 10.204 | yes | 90.279 | pass | 10.139 .. 10.204 | 0.065 |

Converged: setup = **10.204 ps** (the passing end), bracket width 0.065 ps <= max(0.1 ps, 0.5% of the value) = 0.100 ps; bounded by `pushout`.

## Step convergence

Every maximum step divided by 4 (clock-to-output decks: 3 grid points, all four tables; constraints: the four setup/hold entries at the reference point, bisected again):

| cell | corner | clock-to-output max change | constraint max change | bisection tolerance |
| --- | --- | --- | --- | --- |
| DFFHQx4_ASAP7_75t_R | tt_0p70v_25c | 0.421% | 0.066 ps | 0.100 ps |
