# Flip-flops: clock-to-output, setup and hold by bisection, pulse widths

Regenerate: `make lib` (the flops of the corner list's `cells`, every Liberty corner). Per-entry comparison: `out/reports/sequential_vs_shipped.csv`; candidate libraries: `out/lib/candidates/<cell>__<corner>.lib`, merged into `out/lib/candidates/zapex_<corner>.lib`; a flop is written to `out/lib/zapex_<corner>.lib` (copies in `reports/lib/`) only where the kit's tables judge it within the bound (`make lib`; at corners without kit tables a flop has no independent replay yet and stays out: `reports/unmet.md`). Tool checks: `make sta` (reports/sequential_sta.md).

## Method

- Function from the netlist: a switch-level simulation with stored charge (src/zapex/cells/seqfunc.py) applies input sequences and finds the clock pin, the capturing edge and the output polarity; it is checked against the shipped `ff` group before any run. Liberty: `ff (IQ, IQN)` with `next_state` and `clocked_on`, output function IQ/IQN.
- Clock-to-output (`decks/tran_clk2q.sp`): one initialising capture, then two captures with the data moved 1.5 half-periods earlier (relaxed), so the output rises once and falls once; 10-90% linear ramps, delay 50-50%, output slew 10-90%, on the shipped delay grid (clock slew x load). The pin capacitances of clock and data are the charge their ideal sources deliver over each edge / VDD (4th slew, smallest load; ranges over the grid).
- Constraints (`decks/tran_constraint.sp`): one capture sets the state, then the data edge (setup, hold) or the clock pulse (min_pulse_width) is placed at a trial skew around the test edge. Output load: the smallest delay-grid load; data x clock slews on the shipped constraint template.
- **Criterion**: setup/hold/min_pulse_width: smallest skew at which D is captured and clock-to-QN stays within +10% of its relaxed-data value; bisection to max(0.1 ps, 0.5% of the value), bracket checked at both ends; the value is the passing end.
- A bracket whose relaxed end does not capture, or whose tight end still passes after being pushed out twice, is a failed run that names its deck; none occurred in this run (it would have stopped `make lib`).
- Setup: skew = clock 50% minus data 50% (data before the clock). Hold: data 50% minus clock 50% (data after). Pulse width: 50%-50% width; the shortest pulse that still reaches both rails is the triangle of two ramps (slew/0.8), and where that already passes the entry is marked slew-limited and equals it.
- Each bisection step of all grid points of a flop runs as one batch through `zapex.sim.run_jobs`.
- ngspice: `chgtol=1e-16` in both decks; with the default 1e-14 C the flop decks stopped with 'timestep too small' at QN edges (0.70 V, 320 ps, 46 fF) whatever trtol, reltol, gmin or step.

## Per corner

| corner | cell | clk->out cell_rise ps | cell_fall ps | setup rise ps | setup fall ps | hold rise ps | hold fall ps | mpw high ps | mpw low ps | C(clock) fF | C(data) fF | bounded by | decks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_R | 48.9 .. 288.8 | 48.2 .. 265.7 | -11.9 .. 42.5 | -46.7 .. 42.7 | -27.8 .. 15.5 | -8.4 .. 55.4 | 36.2 .. 400.0 | 25.9 .. 400.0 | 0.470 | 0.545 | capture 3, pushout 199, slew-limited 8 | 3141 |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_L | 38.1 .. 222.5 | 36.6 .. 203.4 | -0.1 .. 22.9 | -24.4 .. 32.9 | -11.5 .. 2.1 | 4.6 .. 35.5 | 27.7 .. 400.0 | 20.4 .. 400.0 | 0.485 | 0.578 | capture 3, pushout 198, slew-limited 9 | 3126 |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_SL | 31.9 .. 185.0 | 29.7 .. 169.1 | 3.0 .. 19.5 | -8.5 .. 31.1 | -9.4 .. -0.5 | 7.6 .. 35.3 | 22.5 .. 400.0 | 17.3 .. 400.0 | 0.500 | 0.610 | capture 2, pushout 198, slew-limited 10 | 3096 |
| tt_0p70v_25c | DFFLQNx1_ASAP7_75t_R | 48.7 .. 301.7 | 54.5 .. 279.9 | -59.6 .. 32.8 | -18.2 .. 43.4 | -13.3 .. 64.0 | -30.0 .. 21.4 | 20.5 .. 400.0 | 36.1 .. 400.0 | 0.472 | 0.542 | capture 3, pushout 199, slew-limited 8 | 3157 |
| tt_0p30v_25c | DFFHQNx1_ASAP7_75t_R | 1633.2 .. 6392.5 | 1511.7 .. 6769.1 | 340.4 .. 634.6 | -157.7 .. 128.6 | -262.6 .. 21.6 | 251.6 .. 559.4 | 1134.6 .. 1155.2 | 736.2 .. 817.5 | 0.393 | 0.424 | capture 7, pushout 203 | 3518 |
| tt_0p30v_25c | DFFHQNx1_ASAP7_75t_L | 326.5 .. 1715.9 | 329.7 .. 1431.7 | 1.8 .. 217.6 | -117.1 .. 132.9 | -142.2 .. 67.4 | -27.9 .. 214.3 | 241.3 .. 400.0 | 183.0 .. 400.0 | 0.411 | 0.455 | capture 6, pushout 202, slew-limited 2 | 3403 |
| tt_0p30v_25c | DFFHQNx1_ASAP7_75t_SL | 124.0 .. 740.8 | 125.8 .. 605.1 | -15.6 .. 101.9 | -83.9 .. 86.0 | -63.7 .. 32.1 | -9.1 .. 116.5 | 92.7 .. 400.0 | 73.2 .. 400.0 | 0.434 | 0.503 | capture 5, pushout 200, slew-limited 5 | 3280 |
| tt_0p30v_25c | DFFLQNx1_ASAP7_75t_R | 1441.0 .. 6197.0 | 1695.4 .. 6967.9 | -158.1 .. 129.9 | 267.0 .. 515.0 | 194.5 .. 511.9 | -220.1 .. 69.2 | 776.7 .. 865.3 | 1055.9 .. 1078.0 | 0.396 | 0.421 | capture 7, pushout 203 | 3592 |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_R | 73.3 .. 452.3 | 74.7 .. 400.3 | -16.3 .. 63.2 | -61.7 .. 48.0 | -41.3 .. 23.4 | 4.7 .. 77.3 | 55.7 .. 400.0 | 42.0 .. 400.0 | 0.442 | 0.511 | capture 4, pushout 199, slew-limited 7 | 3221 |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_L | 54.1 .. 339.3 | 53.7 .. 296.1 | -4.1 .. 38.1 | -35.7 .. 36.1 | -20.7 .. 7.9 | 10.9 .. 59.0 | 40.5 .. 400.0 | 31.2 .. 400.0 | 0.455 | 0.540 | capture 3, pushout 199, slew-limited 8 | 3182 |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_SL | 43.7 .. 273.5 | 41.8 .. 237.9 | 3.1 .. 32.4 | -14.4 .. 34.4 | -11.7 .. 0.7 | 10.8 .. 54.7 | 31.5 .. 400.0 | 25.2 .. 400.0 | 0.468 | 0.566 | capture 3, pushout 199, slew-limited 8 | 3155 |
| ss_0p63v_100c | DFFLQNx1_ASAP7_75t_R | 74.3 .. 457.4 | 87.1 .. 412.5 | -69.7 .. 44.4 | -14.8 .. 49.7 | -15.9 .. 78.5 | -29.4 .. 20.7 | 30.5 .. 400.0 | 59.0 .. 400.0 | 0.445 | 0.509 | capture 1, pushout 202, slew-limited 7 | 3251 |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_R | 34.7 .. 193.5 | 33.6 .. 184.7 | -5.1 .. 25.9 | -31.0 .. 33.6 | -16.3 .. 6.8 | -8.8 .. 36.5 | 25.6 .. 400.0 | 17.6 .. 400.0 | 0.512 | 0.607 | capture 5, pushout 196, slew-limited 9 | 3104 |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_L | 28.6 .. 155.2 | 26.9 .. 147.4 | 2.1 .. 14.6 | -11.3 .. 28.8 | -6.3 .. -0.3 | 4.9 .. 25.7 | 20.5 .. 400.0 | 14.6 .. 400.0 | 0.531 | 0.645 | capture 9, pushout 191, slew-limited 10 | 3069 |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_SL | 25.0 .. 134.0 | 22.9 .. 127.3 | 2.8 .. 17.6 | -3.5 .. 27.8 | -10.3 .. 0.7 | 6.0 .. 30.2 | 17.4 .. 400.0 | 12.9 .. 400.0 | 0.549 | 0.682 | capture 2, pushout 198, slew-limited 10 | 3053 |
| ff_0p77v_0c | DFFLQNx1_ASAP7_75t_R | 34.4 .. 208.9 | 37.0 .. 198.6 | -45.3 .. 20.1 | -15.8 .. 34.3 | -6.1 .. 48.3 | -25.5 .. 17.5 | 14.8 .. 400.0 | 25.4 .. 400.0 | 0.514 | 0.604 | capture 8, pushout 193, slew-limited 9 | 3107 |

## Setup and hold at reduced VDD

Data slew 40 ps, clock slew 40 ps; clock-to-output at clock slew 40 ps, smallest load. Values in ps; in brackets the ratio to ff_0p77v_0c where both have the same sign and the ff_0p77v_0c value is at least 1 ps.

| cell | corner | VDD V | setup rise | setup fall | hold rise | hold fall | clock-to-output cell_rise |
| --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | ff_0p77v_0c | 0.77 | 6.6 | -0.7 | -3.1 | 12.3 | 42.9 |
| DFFHQNx1_ASAP7_75t_L | ff_0p77v_0c | 0.77 | 4.1 | 0.6 | -1.7 | 11.4 | 34.1 |
| DFFHQNx1_ASAP7_75t_SL | ff_0p77v_0c | 0.77 | 3.4 | 1.9 | -1.2 | 12.0 | 29.0 |
| DFFLQNx1_ASAP7_75t_R | ff_0p77v_0c | 0.77 | -6.3 | 6.4 | 13.3 | -3.0 | 44.1 |
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 0.7 | 10.6 (1.6x) | -0.4 | -4.8 (1.5x) | 15.7 (1.3x) | 59.0 (1.4x) |
| DFFHQNx1_ASAP7_75t_L | tt_0p70v_25c | 0.7 | 6.5 (1.6x) | 0.3 | -2.6 (1.6x) | 14.1 (1.2x) | 45.4 (1.3x) |
| DFFHQNx1_ASAP7_75t_SL | tt_0p70v_25c | 0.7 | 4.6 (1.3x) | 1.7 (0.9x) | -1.4 (1.2x) | 14.2 (1.2x) | 37.2 (1.3x) |
| DFFLQNx1_ASAP7_75t_R | tt_0p70v_25c | 0.7 | -6.6 (1.1x) | 9.9 (1.6x) | 16.0 (1.2x) | -4.6 (1.5x) | 59.6 (1.3x) |
| DFFHQNx1_ASAP7_75t_R | ss_0p63v_100c | 0.63 | 17.2 (2.6x) | 1.2 | -7.1 (2.3x) | 21.8 (1.8x) | 84.5 (2.0x) |
| DFFHQNx1_ASAP7_75t_L | ss_0p63v_100c | 0.63 | 10.8 (2.6x) | 1.1 | -4.0 (2.4x) | 19.4 (1.7x) | 62.8 (1.8x) |
| DFFHQNx1_ASAP7_75t_SL | ss_0p63v_100c | 0.63 | 7.7 (2.2x) | 2.1 (1.1x) | -2.1 (1.8x) | 19.1 (1.6x) | 50.3 (1.7x) |
| DFFLQNx1_ASAP7_75t_R | ss_0p63v_100c | 0.63 | -7.2 (1.1x) | 15.1 (2.4x) | 20.9 (1.6x) | -6.2 (2.0x) | 85.0 (1.9x) |
| DFFHQNx1_ASAP7_75t_R | tt_0p30v_25c | 0.3 | 482.5 (73.4x) | -7.3 | -114.7 (36.5x) | 408.8 (33.3x) | 1648.4 (38.4x) |
| DFFHQNx1_ASAP7_75t_L | tt_0p30v_25c | 0.3 | 92.3 (22.4x) | 13.6 | -28.1 (16.9x) | 76.2 (6.7x) | 341.7 (10.0x) |
| DFFHQNx1_ASAP7_75t_SL | tt_0p30v_25c | 0.3 | 32.9 (9.5x) | 7.5 (3.9x) | -12.1 (10.3x) | 28.2 (2.3x) | 136.8 (4.7x) |
| DFFLQNx1_ASAP7_75t_R | tt_0p30v_25c | 0.3 | -10.8 (1.7x) | 370.0 (58.2x) | 366.6 (27.5x) | -82.5 (27.2x) | 1456.6 (33.0x) |

## Against the shipped SEQ tables (tt_0p70v_25c)

Clock-to-output delay as relative error (median |error| 4.3% over 392 entries, signed median +4.3%); setup/hold as ZAPEX - shipped in ps (median |diff| 1.74 ps over 784 entries, signed median -1.09 ps).

| cell | table | n | median abs | max abs | signed median |
| --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | rising_edge cell_rise | 49 | 3.7% | 10.5% | 3.7% |
| DFFHQNx1_ASAP7_75t_R | rising_edge cell_fall | 49 | 5.4% | 11.0% | 5.4% |
| DFFHQNx1_ASAP7_75t_R | rising_edge rise_transition | 49 | 2.4% | 3.1% | 2.4% |
| DFFHQNx1_ASAP7_75t_R | rising_edge fall_transition | 49 | 4.0% | 4.9% | 4.0% |
| DFFHQNx1_ASAP7_75t_R | setup_rising rise_constraint | 49 | 2.24 ps | 8.53 ps | -0.21 ps |
| DFFHQNx1_ASAP7_75t_R | setup_rising fall_constraint | 49 | 1.55 ps | 9.25 ps | -0.79 ps |
| DFFHQNx1_ASAP7_75t_R | hold_rising rise_constraint | 49 | 1.92 ps | 8.27 ps | -1.02 ps |
| DFFHQNx1_ASAP7_75t_R | hold_rising fall_constraint | 49 | 0.85 ps | 7.67 ps | 0.06 ps |
| DFFHQNx1_ASAP7_75t_R | min_pulse_width rise_constraint | 7 | 9.72 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_R | min_pulse_width fall_constraint | 7 | 9.72 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_R | CLK rise_capacitance | 1 | 1.0% | 1.0% | -1.0% |
| DFFHQNx1_ASAP7_75t_R | CLK fall_capacitance | 1 | 1.0% | 1.0% | -1.0% |
| DFFHQNx1_ASAP7_75t_R | D rise_capacitance | 1 | 2.5% | 2.5% | -2.5% |
| DFFHQNx1_ASAP7_75t_R | D fall_capacitance | 1 | 0.4% | 0.4% | -0.4% |
| DFFHQNx1_ASAP7_75t_L | rising_edge cell_rise | 49 | 3.2% | 11.4% | 3.2% |
| DFFHQNx1_ASAP7_75t_L | rising_edge cell_fall | 49 | 5.1% | 12.5% | 5.1% |
| DFFHQNx1_ASAP7_75t_L | rising_edge rise_transition | 49 | 1.7% | 2.2% | 1.7% |
| DFFHQNx1_ASAP7_75t_L | rising_edge fall_transition | 49 | 2.9% | 4.1% | 2.9% |
| DFFHQNx1_ASAP7_75t_L | setup_rising rise_constraint | 49 | 1.38 ps | 6.99 ps | -0.86 ps |
| DFFHQNx1_ASAP7_75t_L | setup_rising fall_constraint | 49 | 0.85 ps | 8.82 ps | -0.49 ps |
| DFFHQNx1_ASAP7_75t_L | hold_rising rise_constraint | 49 | 2.48 ps | 7.42 ps | -2.43 ps |
| DFFHQNx1_ASAP7_75t_L | hold_rising fall_constraint | 49 | 1.60 ps | 5.76 ps | -0.58 ps |
| DFFHQNx1_ASAP7_75t_L | min_pulse_width rise_constraint | 7 | 9.72 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_L | min_pulse_width fall_constraint | 7 | 9.72 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_L | CLK rise_capacitance | 1 | 1.1% | 1.1% | -1.1% |
| DFFHQNx1_ASAP7_75t_L | CLK fall_capacitance | 1 | 1.0% | 1.0% | -1.0% |
| DFFHQNx1_ASAP7_75t_L | D rise_capacitance | 1 | 2.3% | 2.3% | -2.3% |
| DFFHQNx1_ASAP7_75t_L | D fall_capacitance | 1 | 0.9% | 0.9% | -0.9% |
| DFFHQNx1_ASAP7_75t_SL | rising_edge cell_rise | 49 | 2.8% | 10.8% | 2.8% |
| DFFHQNx1_ASAP7_75t_SL | rising_edge cell_fall | 49 | 4.4% | 12.8% | 4.4% |
| DFFHQNx1_ASAP7_75t_SL | rising_edge rise_transition | 49 | 1.1% | 1.2% | 1.1% |
| DFFHQNx1_ASAP7_75t_SL | rising_edge fall_transition | 49 | 2.2% | 2.8% | 2.2% |
| DFFHQNx1_ASAP7_75t_SL | setup_rising rise_constraint | 49 | 1.82 ps | 4.64 ps | -1.82 ps |
| DFFHQNx1_ASAP7_75t_SL | setup_rising fall_constraint | 49 | 2.10 ps | 6.85 ps | -1.92 ps |
| DFFHQNx1_ASAP7_75t_SL | hold_rising rise_constraint | 49 | 2.11 ps | 6.19 ps | -2.11 ps |
| DFFHQNx1_ASAP7_75t_SL | hold_rising fall_constraint | 49 | 2.30 ps | 4.83 ps | -1.10 ps |
| DFFHQNx1_ASAP7_75t_SL | min_pulse_width rise_constraint | 7 | 9.72 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_SL | min_pulse_width fall_constraint | 7 | 9.72 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_SL | CLK rise_capacitance | 1 | 1.1% | 1.1% | -1.1% |
| DFFHQNx1_ASAP7_75t_SL | CLK fall_capacitance | 1 | 1.6% | 1.6% | -1.6% |
| DFFHQNx1_ASAP7_75t_SL | D rise_capacitance | 1 | 1.6% | 1.6% | -1.6% |
| DFFHQNx1_ASAP7_75t_SL | D fall_capacitance | 1 | 1.1% | 1.1% | -1.1% |
| DFFLQNx1_ASAP7_75t_R | falling_edge cell_rise | 49 | 2.7% | 4.3% | 2.7% |
| DFFLQNx1_ASAP7_75t_R | falling_edge cell_fall | 49 | 4.4% | 5.8% | 4.4% |
| DFFLQNx1_ASAP7_75t_R | falling_edge rise_transition | 49 | 2.2% | 3.1% | 2.2% |
| DFFLQNx1_ASAP7_75t_R | falling_edge fall_transition | 49 | 4.0% | 4.4% | 4.0% |
| DFFLQNx1_ASAP7_75t_R | setup_falling rise_constraint | 49 | 1.01 ps | 7.32 ps | 0.10 ps |
| DFFLQNx1_ASAP7_75t_R | setup_falling fall_constraint | 49 | 0.96 ps | 3.16 ps | -0.80 ps |
| DFFLQNx1_ASAP7_75t_R | hold_falling rise_constraint | 49 | 2.55 ps | 8.58 ps | -2.55 ps |
| DFFLQNx1_ASAP7_75t_R | hold_falling fall_constraint | 49 | 2.17 ps | 3.95 ps | -2.17 ps |
| DFFLQNx1_ASAP7_75t_R | min_pulse_width rise_constraint | 7 | 9.72 ps | 78.95 ps | 9.72 ps |
| DFFLQNx1_ASAP7_75t_R | min_pulse_width fall_constraint | 7 | 4.68 ps | 78.95 ps | 4.68 ps |
| DFFLQNx1_ASAP7_75t_R | CLK rise_capacitance | 1 | 1.6% | 1.6% | -1.6% |
| DFFLQNx1_ASAP7_75t_R | CLK fall_capacitance | 1 | 1.7% | 1.7% | -1.7% |
| DFFLQNx1_ASAP7_75t_R | D rise_capacitance | 1 | 2.9% | 2.9% | -2.9% |
| DFFLQNx1_ASAP7_75t_R | D fall_capacitance | 1 | 0.7% | 0.7% | -0.7% |

### Measured causes

On DFFHQNx1_ASAP7_75t_R:

The node-capacitance sweep belongs to the plain netlists (`netlists = plain`): this library is from the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic R and C, resistors below 0.001 ohm raised to it), which carry that wiring.

Criterion at the same point (ps): 10% pushout (the library) against capture only (any delay), and shipped:

| test | 10% pushout | capture only | shipped |
| --- | --- | --- | --- |
| setup rise | 10.60 | 8.81 | 10.86 |
| setup fall | -0.40 | -4.03 | 0.00 |
| hold rise | -4.84 | -5.47 | -3.98 |
| hold fall | 15.66 | 11.81 | 15.63 |

- Netlist: the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic R and C, resistors below 0.001 ohm raised to it); the clock and data pin capacitances are 0.99x the shipped ones (median).
- Criterion: the shipped library does not state its rule; capture-only against 10% pushout moves the four values at this point by up to 3.86 ps (table above).
- Inputs are linear ramps; Liberate drove a `normalized_driver_waveform` (not measured separately here).
- Pulse widths: 35 of 56 entries are slew-limited: the shortest full-swing linear pulse (two ramps of slew/0.8, i.e. 1.25 x slew) already passes, where the shipped values are 1.00 .. 1.16 x slew; at the largest slew every shipped entry is 1.003 .. 1.003 x slew, the same kind of waveform limit for Liberate's driver. The others (smallest slews) are 17.3 .. 38.3 ps against shipped 18.3 .. 39.2 ps, shorter like every internal delay here.

![clock-to-output and constraints](sequential.png)

## Bisection convergence on one point

DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c: `setup` capturing 1 (data rise), data slew 40 ps, clock slew 40 ps; relaxed clock-to-output 58.396 ps, limit 64.236 ps.

| trial | skew ps | captured | clock-to-output ps | verdict | bracket after (fail .. pass) ps | width ps |
| --- | --- | --- | --- | --- | --- | --- |
| bracket, relaxed end | 235.889 | yes | 58.396 | pass | .. 235.889 |  |
| bracket, tight end | -235.889 | no |  | fail: capture | -235.889 .. 235.889 | 471.777 |
| step 1 | 0.000 | no |  | fail: capture | 0.000 .. 235.889 | 235.889 |
| step 2 | 117.944 | yes | 58.397 | pass | 0.000 .. 117.944 | 117.944 |
| step 3 | 58.972 | yes | 58.397 | pass | 0.000 .. 58.972 | 58.972 |
| step 4 | 29.486 | yes | 58.015 | pass | 0.000 .. 29.486 | 29.486 |
| step 5 | 14.743 | yes | 58.740 | pass | 0.000 .. 14.743 | 14.743 |
| step 6 | 7.372 | no |  | fail: capture | 7.372 .. 14.743 | 7.372 |
| step 7 | 11.057 | yes | 62.868 | pass | 7.372 .. 11.057 | 3.686 |
| step 8 | 9.214 | yes | 73.607 | fail: pushout | 9.214 .. 11.057 | 1.843 |
| step 9 | 10.136 | yes | 65.733 | fail: pushout | 10.136 .. 11.057 | 0.921 |
| step 10 | 10.597 | yes | 64.062 | pass | 10.136 .. 10.597 | 0.461 |
| step 11 | 10.366 | yes | 64.823 | fail: pushout | 10.366 .. 10.597 | 0.230 |
| step 12 | 10.481 | yes | 64.437 | fail: pushout | 10.481 .. 10.597 | 0.115 |
| step 13 | 10.539 | yes | 64.253 | fail: pushout | 10.539 .. 10.597 | 0.058 |

Converged: setup = **10.597 ps** (the passing end), bracket width 0.058 ps <= max(0.1 ps, 0.5% of the value) = 0.100 ps; bounded by `pushout`.

DFFHQNx1_ASAP7_75t_R at ss_0p63v_100c: `setup` capturing 1 (data rise), data slew 40 ps, clock slew 40 ps; relaxed clock-to-output 85.813 ps, limit 94.395 ps.

| trial | skew ps | captured | clock-to-output ps | verdict | bracket after (fail .. pass) ps | width ps |
| --- | --- | --- | --- | --- | --- | --- |
| bracket, relaxed end | 314.677 | yes | 85.813 | pass | .. 314.677 |  |
| bracket, tight end | -314.677 | no |  | fail: capture | -314.677 .. 314.677 | 629.353 |
| step 1 | 0.000 | no |  | fail: capture | 0.000 .. 314.677 | 314.677 |
| step 2 | 157.338 | yes | 85.912 | pass | 0.000 .. 157.338 | 157.338 |
| step 3 | 78.669 | yes | 85.961 | pass | 0.000 .. 78.669 | 78.669 |
| step 4 | 39.335 | yes | 85.725 | pass | 0.000 .. 39.335 | 39.335 |
| step 5 | 19.667 | yes | 90.503 | pass | 0.000 .. 19.667 | 19.667 |
| step 6 | 9.834 | no |  | fail: capture | 9.834 .. 19.667 | 9.834 |
| step 7 | 14.750 | yes | 103.220 | fail: pushout | 14.750 .. 19.667 | 4.917 |
| step 8 | 17.209 | yes | 94.231 | pass | 14.750 .. 17.209 | 2.458 |
| step 9 | 15.980 | yes | 97.440 | fail: pushout | 15.980 .. 17.209 | 1.229 |
| step 10 | 16.594 | yes | 95.616 | fail: pushout | 16.594 .. 17.209 | 0.615 |
| step 11 | 16.902 | yes | 94.898 | fail: pushout | 16.902 .. 17.209 | 0.307 |
| step 12 | 17.055 | yes | 94.555 | fail: pushout | 17.055 .. 17.209 | 0.154 |
| step 13 | 17.132 | yes | 94.398 | fail: pushout | 17.132 .. 17.209 | 0.077 |

Converged: setup = **17.209 ps** (the passing end), bracket width 0.077 ps <= max(0.1 ps, 0.5% of the value) = 0.100 ps; bounded by `pushout`.

## Step convergence

Every maximum step divided by 4 (clock-to-output decks: 3 grid points, all four tables; constraints: the four setup/hold entries at the reference point, bisected again):

| cell | corner | clock-to-output max change | constraint max change | bisection tolerance |
| --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 0.091% | 0.014 ps | 0.100 ps |
| DFFHQNx1_ASAP7_75t_R | tt_0p30v_25c | 0.111% | 0.499 ps | 2.413 ps |
| DFFHQNx1_ASAP7_75t_R | ss_0p63v_100c | 0.079% | 0.026 ps | 0.109 ps |
| DFFHQNx1_ASAP7_75t_R | ff_0p77v_0c | 0.098% | 0.003 ps | 0.100 ps |
