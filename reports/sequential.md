# Flip-flops: clock-to-output, setup and hold by bisection, pulse widths

Regenerate: `make lib` (the flops of the corner list's `cells`, every Liberty corner). Per-entry comparison: `out/reports/sequential_vs_shipped.csv`; candidate libraries: `out/lib/candidates/<cell>__<corner>.lib`, merged into `out/lib/candidates/zapex_<corner>.lib`; a flop is written to `out/lib/zapex_<corner>.lib` (copies in `reports/lib/`) only where the kit's tables judge it within the bound (`make lib`; at corners without kit tables a flop has no independent replay yet and stays out: `reports/unmet.md`). Tool checks: `make sta` (reports/sequential_sta.md).

## Method

- Function from the netlist: a switch-level simulation with stored charge (src/zapex/cells/seqfunc.py) applies input sequences and finds the clock pin, the capturing edge and the output polarity; it is checked against the shipped `ff` group before any run. Liberty: `ff (IQ, IQN)` with `next_state` and `clocked_on`, output function IQ/IQN.
- Clock-to-output (`decks/tran_clk2q.sp`): one initialising capture, then two captures with the data moved 1.5 half-periods earlier (relaxed), so the output rises once and falls once; 10-90% linear ramps, delay 50-50%, output slew 10-90%, on the shipped delay grid (clock slew x load). The pin capacitances of clock and data are the charge their ideal sources deliver over each edge / VDD (4th slew, smallest load; ranges over the grid).
- Constraints (`decks/tran_constraint.sp`): each trial starts from the state after capturing the opposite value, clock idle, solved once per data level (`decks/tran_flop_state.sp`; an idle-level pulse captures it itself), then the data edge (setup, hold) or the clock pulse (min_pulse_width) is placed at a trial skew around the test edge. Output load: the smallest delay-grid load; data x clock slews on the shipped constraint template. At 0.30 V the hold time depends on how long the data was held before the test edge (DFFHQNx1_R at tt_0p30v_25c: one entry 21.7 ps with the master latch open 1 half-period, 15.9 ps at 1.5, 9.0 ps at 3; at 0.70 V within 0.2 ps): the trials hold it 1.5 half-periods (`zapex.cells.sequential.SETTLE`).
- **Criterion**: setup/hold/min_pulse_width: smallest skew at which D is captured and clock-to-QN stays within +10% of its relaxed-data value; bisection to max(0.1 ps, 0.5% of the value), bracket checked at both ends; the value is the passing end.
- A bracket whose relaxed end does not capture, or whose tight end still passes after being pushed out twice, is a failed run that names its deck; none occurred in this run (it would have stopped `make lib`).
- Setup: skew = clock 50% minus data 50% (data before the clock). Hold: data 50% minus clock 50% (data after). Pulse width: 50%-50% width; the shortest pulse that still reaches both rails is the triangle of two ramps (slew/0.8), and where that already passes the entry is marked slew-limited and equals it.
- Each bisection step of all grid points of a flop runs as one batch through `zapex.sim.run_jobs`.
- ngspice: `chgtol=1e-16` in both decks; with the default 1e-14 C the flop decks stopped with 'timestep too small' at QN edges (0.70 V, 320 ps, 46 fF) whatever trtol, reltol, gmin or step.

## Per corner

| corner | cell | clk->out cell_rise ps | cell_fall ps | setup rise ps | setup fall ps | hold rise ps | hold fall ps | mpw high ps | mpw low ps | C(clock) fF | C(data) fF | bounded by | decks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_R | 48.9 .. 288.8 | 48.2 .. 265.7 | -11.9 .. 42.5 | -46.9 .. 42.5 | -27.8 .. 15.3 | -8.4 .. 55.4 | 36.4 .. 400.0 | 25.9 .. 400.0 | 0.470 | 0.545 | capture 3, pushout 199, slew-limited 8 | 3141 |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_L | 38.1 .. 222.5 | 36.6 .. 203.4 | -0.1 .. 22.9 | -24.4 .. 32.9 | -11.5 .. 2.0 | 4.4 .. 35.5 | 27.7 .. 400.0 | 20.4 .. 400.0 | 0.485 | 0.578 | capture 3, pushout 198, slew-limited 9 | 3126 |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_SL | 31.9 .. 185.0 | 29.7 .. 169.1 | 3.0 .. 19.4 | -8.6 .. 30.9 | -9.4 .. -0.6 | 7.6 .. 35.3 | 22.5 .. 400.0 | 17.3 .. 400.0 | 0.500 | 0.610 | capture 2, pushout 198, slew-limited 10 | 3096 |
| tt_0p70v_25c | DFFLQNx1_ASAP7_75t_R | 48.7 .. 301.7 | 54.5 .. 279.9 | -59.6 .. 32.8 | -18.3 .. 43.4 | -13.4 .. 64.0 | -30.0 .. 21.3 | 20.5 .. 400.0 | 36.1 .. 400.0 | 0.472 | 0.542 | capture 3, pushout 199, slew-limited 8 | 3157 |
| tt_0p30v_25c | DFFHQNx1_ASAP7_75t_R | 1633.2 .. 6392.5 | 1511.7 .. 6769.1 | 340.4 .. 636.8 | -158.9 .. 127.5 | -264.8 .. 15.9 | 250.5 .. 559.4 | 1143.3 .. 1163.5 | 736.2 .. 817.5 | 0.393 | 0.424 | capture 7, pushout 203 | 3515 |
| tt_0p30v_25c | DFFHQNx1_ASAP7_75t_L | 326.5 .. 1715.9 | 329.7 .. 1431.7 | 1.8 .. 217.6 | -117.9 .. 132.3 | -143.2 .. 65.6 | -28.7 .. 214.3 | 241.3 .. 400.0 | 183.0 .. 400.0 | 0.411 | 0.455 | capture 6, pushout 202, slew-limited 2 | 3404 |
| tt_0p30v_25c | DFFHQNx1_ASAP7_75t_SL | 124.0 .. 740.8 | 125.8 .. 605.1 | -15.4 .. 101.9 | -84.4 .. 84.9 | -64.2 .. 31.5 | -9.5 .. 116.0 | 92.7 .. 400.0 | 73.2 .. 400.0 | 0.434 | 0.503 | capture 5, pushout 200, slew-limited 5 | 3281 |
| tt_0p30v_25c | DFFLQNx1_ASAP7_75t_R | 1441.0 .. 6197.0 | 1695.4 .. 6967.9 | -158.1 .. 129.9 | 268.2 .. 515.0 | 191.7 .. 509.4 | -222.9 .. 65.8 | 776.7 .. 865.3 | 1055.9 .. 1082.4 | 0.396 | 0.421 | capture 7, pushout 203 | 3592 |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_R | 73.3 .. 452.3 | 74.7 .. 400.3 | -16.3 .. 63.2 | -61.9 .. 47.6 | -41.5 .. 23.1 | 4.4 .. 77.1 | 55.7 .. 400.0 | 42.0 .. 400.0 | 0.442 | 0.511 | capture 4, pushout 199, slew-limited 7 | 3222 |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_L | 54.1 .. 339.3 | 53.7 .. 296.1 | -4.1 .. 38.1 | -35.8 .. 35.9 | -20.7 .. 7.7 | 10.8 .. 59.0 | 40.5 .. 400.0 | 31.2 .. 400.0 | 0.455 | 0.540 | capture 3, pushout 199, slew-limited 8 | 3183 |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_SL | 43.7 .. 273.5 | 41.8 .. 237.9 | 3.1 .. 32.3 | -16.2 .. 33.9 | -11.7 .. 0.7 | 10.8 .. 54.7 | 31.5 .. 400.0 | 25.2 .. 400.0 | 0.468 | 0.566 | capture 3, pushout 199, slew-limited 8 | 3155 |
| ss_0p63v_100c | DFFLQNx1_ASAP7_75t_R | 74.3 .. 457.4 | 87.1 .. 412.5 | -69.9 .. 44.4 | -14.8 .. 49.7 | -16.0 .. 78.5 | -29.5 .. 20.5 | 30.5 .. 400.0 | 58.9 .. 400.0 | 0.445 | 0.509 | capture 1, pushout 202, slew-limited 7 | 3252 |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_R | 34.7 .. 193.5 | 33.6 .. 184.7 | -5.1 .. 25.9 | -31.1 .. 33.6 | -16.3 .. 6.7 | -8.8 .. 36.5 | 25.6 .. 400.0 | 17.6 .. 400.0 | 0.512 | 0.607 | capture 3, pushout 198, slew-limited 9 | 3104 |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_L | 28.6 .. 155.2 | 26.9 .. 147.4 | 2.1 .. 14.6 | -11.3 .. 28.7 | -6.3 .. -0.4 | 4.7 .. 25.7 | 20.5 .. 400.0 | 14.6 .. 400.0 | 0.531 | 0.645 | capture 7, pushout 193, slew-limited 10 | 3069 |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_SL | 25.0 .. 134.0 | 22.9 .. 127.3 | 2.8 .. 17.6 | -3.6 .. 27.8 | -10.3 .. 0.7 | 6.0 .. 30.2 | 17.4 .. 400.0 | 12.9 .. 400.0 | 0.549 | 0.682 | capture 2, pushout 198, slew-limited 10 | 3053 |
| ff_0p77v_0c | DFFLQNx1_ASAP7_75t_R | 34.4 .. 208.9 | 37.0 .. 198.6 | -45.3 .. 20.0 | -15.8 .. 34.3 | -6.1 .. 48.3 | -25.5 .. 17.5 | 14.8 .. 400.0 | 25.4 .. 400.0 | 0.514 | 0.604 | capture 6, pushout 195, slew-limited 9 | 3107 |

## Setup and hold at reduced VDD

Data slew 40 ps, clock slew 40 ps; clock-to-output at clock slew 40 ps, smallest load. Values in ps; in brackets the ratio to ff_0p77v_0c where both have the same sign and the ff_0p77v_0c value is at least 1 ps.

| cell | corner | VDD V | setup rise | setup fall | hold rise | hold fall | clock-to-output cell_rise |
| --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | ff_0p77v_0c | 0.77 | 6.6 | -0.7 | -3.2 | 12.2 | 42.9 |
| DFFHQNx1_ASAP7_75t_L | ff_0p77v_0c | 0.77 | 4.1 | 0.6 | -1.8 | 11.4 | 34.1 |
| DFFHQNx1_ASAP7_75t_SL | ff_0p77v_0c | 0.77 | 3.4 | 1.9 | -1.2 | 12.0 | 29.0 |
| DFFLQNx1_ASAP7_75t_R | ff_0p77v_0c | 0.77 | -6.3 | 6.4 | 13.3 | -3.1 | 44.1 |
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 0.7 | 10.6 (1.6x) | -0.4 | -5.0 (1.5x) | 15.6 (1.3x) | 59.0 (1.4x) |
| DFFHQNx1_ASAP7_75t_L | tt_0p70v_25c | 0.7 | 6.5 (1.6x) | 0.3 | -2.7 (1.5x) | 14.1 (1.2x) | 45.4 (1.3x) |
| DFFHQNx1_ASAP7_75t_SL | tt_0p70v_25c | 0.7 | 4.6 (1.3x) | 1.7 (0.9x) | -1.4 (1.2x) | 14.2 (1.2x) | 37.2 (1.3x) |
| DFFLQNx1_ASAP7_75t_R | tt_0p70v_25c | 0.7 | -6.6 (1.1x) | 9.9 (1.6x) | 15.9 (1.2x) | -4.7 (1.5x) | 59.6 (1.3x) |
| DFFHQNx1_ASAP7_75t_R | ss_0p63v_100c | 0.63 | 17.1 (2.6x) | 1.2 | -7.4 (2.3x) | 21.7 (1.8x) | 84.5 (2.0x) |
| DFFHQNx1_ASAP7_75t_L | ss_0p63v_100c | 0.63 | 10.8 (2.6x) | 1.0 | -4.2 (2.4x) | 19.3 (1.7x) | 62.8 (1.8x) |
| DFFHQNx1_ASAP7_75t_SL | ss_0p63v_100c | 0.63 | 7.7 (2.2x) | 1.8 (1.0x) | -2.1 (1.8x) | 19.1 (1.6x) | 50.3 (1.7x) |
| DFFLQNx1_ASAP7_75t_R | ss_0p63v_100c | 0.63 | -7.2 (1.1x) | 15.1 (2.4x) | 20.8 (1.6x) | -6.3 (2.0x) | 85.0 (1.9x) |
| DFFHQNx1_ASAP7_75t_R | tt_0p30v_25c | 0.3 | 482.5 (73.4x) | -7.2 | -116.9 (36.1x) | 408.8 (33.5x) | 1648.4 (38.4x) |
| DFFHQNx1_ASAP7_75t_L | tt_0p30v_25c | 0.3 | 92.5 (22.4x) | 13.4 | -29.0 (16.5x) | 76.0 (6.7x) | 341.7 (10.0x) |
| DFFHQNx1_ASAP7_75t_SL | tt_0p30v_25c | 0.3 | 32.9 (9.5x) | 7.1 (3.6x) | -12.4 (10.5x) | 28.0 (2.3x) | 136.8 (4.7x) |
| DFFLQNx1_ASAP7_75t_R | tt_0p30v_25c | 0.3 | -10.9 (1.7x) | 370.0 (58.2x) | 365.5 (27.5x) | -84.7 (27.1x) | 1456.6 (33.0x) |

## Against the shipped SEQ tables (tt_0p70v_25c)

Clock-to-output delay as relative error (median |error| 4.3% over 392 entries, signed median +4.3%); setup/hold as ZAPEX - shipped in ps (median |diff| 1.76 ps over 784 entries, signed median -1.13 ps).

| cell | table | n | median abs | max abs | signed median |
| --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | rising_edge cell_rise | 49 | 3.7% | 10.5% | 3.7% |
| DFFHQNx1_ASAP7_75t_R | rising_edge cell_fall | 49 | 5.4% | 11.0% | 5.4% |
| DFFHQNx1_ASAP7_75t_R | rising_edge rise_transition | 49 | 2.4% | 3.1% | 2.4% |
| DFFHQNx1_ASAP7_75t_R | rising_edge fall_transition | 49 | 4.0% | 4.9% | 4.0% |
| DFFHQNx1_ASAP7_75t_R | setup_rising rise_constraint | 49 | 2.24 ps | 8.53 ps | -0.21 ps |
| DFFHQNx1_ASAP7_75t_R | setup_rising fall_constraint | 49 | 1.55 ps | 9.25 ps | -0.84 ps |
| DFFHQNx1_ASAP7_75t_R | hold_rising rise_constraint | 49 | 1.99 ps | 8.27 ps | -1.09 ps |
| DFFHQNx1_ASAP7_75t_R | hold_rising fall_constraint | 49 | 0.85 ps | 7.48 ps | 0.01 ps |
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
| DFFHQNx1_ASAP7_75t_L | setup_rising rise_constraint | 49 | 1.38 ps | 6.99 ps | -0.91 ps |
| DFFHQNx1_ASAP7_75t_L | setup_rising fall_constraint | 49 | 0.85 ps | 8.82 ps | -0.43 ps |
| DFFHQNx1_ASAP7_75t_L | hold_rising rise_constraint | 49 | 2.54 ps | 7.42 ps | -2.52 ps |
| DFFHQNx1_ASAP7_75t_L | hold_rising fall_constraint | 49 | 1.60 ps | 5.76 ps | -0.62 ps |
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
| DFFHQNx1_ASAP7_75t_SL | setup_rising rise_constraint | 49 | 1.82 ps | 4.56 ps | -1.82 ps |
| DFFHQNx1_ASAP7_75t_SL | setup_rising fall_constraint | 49 | 2.20 ps | 6.95 ps | -2.19 ps |
| DFFHQNx1_ASAP7_75t_SL | hold_rising rise_constraint | 49 | 2.15 ps | 6.19 ps | -2.15 ps |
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
| DFFLQNx1_ASAP7_75t_R | setup_falling rise_constraint | 49 | 1.01 ps | 7.22 ps | 0.10 ps |
| DFFLQNx1_ASAP7_75t_R | setup_falling fall_constraint | 49 | 0.96 ps | 3.16 ps | -0.80 ps |
| DFFLQNx1_ASAP7_75t_R | hold_falling rise_constraint | 49 | 2.60 ps | 8.68 ps | -2.60 ps |
| DFFLQNx1_ASAP7_75t_R | hold_falling fall_constraint | 49 | 2.26 ps | 4.00 ps | -2.26 ps |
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
| setup fall | -0.40 | -4.09 | 0.00 |
| hold rise | -4.95 | -5.59 | -3.98 |
| hold fall | 15.61 | 11.81 | 15.63 |

- Netlist: the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic R and C, resistors below 0.001 ohm raised to it); the clock and data pin capacitances are 0.99x the shipped ones (median).
- Criterion: the shipped library does not state its rule; capture-only against 10% pushout moves the four values at this point by up to 3.80 ps (table above).
- Inputs are linear ramps; Liberate drove a `normalized_driver_waveform` (not measured separately here).
- Pulse widths: 35 of 56 entries are slew-limited: the shortest full-swing linear pulse (two ramps of slew/0.8, i.e. 1.25 x slew) already passes, where the shipped values are 1.00 .. 1.16 x slew; at the largest slew every shipped entry is 1.003 .. 1.003 x slew, the same kind of waveform limit for Liberate's driver. The others (smallest slews) are 17.3 .. 38.3 ps against shipped 18.3 .. 39.2 ps, shorter like every internal delay here.

![clock-to-output and constraints](sequential.png)

## Bisection convergence on one point

DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c: `setup` capturing 1 (data rise), data slew 40 ps, clock slew 40 ps; relaxed clock-to-output 58.391 ps, limit 64.230 ps.

| trial | skew ps | captured | clock-to-output ps | verdict | bracket after (fail .. pass) ps | width ps |
| --- | --- | --- | --- | --- | --- | --- |
| bracket, relaxed end | 235.889 | yes | 58.391 | pass | .. 235.889 |  |
| bracket, tight end | -235.889 | no |  | fail: capture | -235.889 .. 235.889 | 471.777 |
| step 1 | 0.000 | no |  | fail: capture | 0.000 .. 235.889 | 235.889 |
| step 2 | 117.944 | yes | 58.400 | pass | 0.000 .. 117.944 | 117.944 |
| step 3 | 58.972 | yes | 58.388 | pass | 0.000 .. 58.972 | 58.972 |
| step 4 | 29.486 | yes | 58.008 | pass | 0.000 .. 29.486 | 29.486 |
| step 5 | 14.743 | yes | 58.740 | pass | 0.000 .. 14.743 | 14.743 |
| step 6 | 7.372 | no |  | fail: capture | 7.372 .. 14.743 | 7.372 |
| step 7 | 11.057 | yes | 62.865 | pass | 7.372 .. 11.057 | 3.686 |
| step 8 | 9.214 | yes | 73.559 | fail: pushout | 9.214 .. 11.057 | 1.843 |
| step 9 | 10.136 | yes | 65.739 | fail: pushout | 10.136 .. 11.057 | 0.921 |
| step 10 | 10.597 | yes | 64.055 | pass | 10.136 .. 10.597 | 0.461 |
| step 11 | 10.366 | yes | 64.833 | fail: pushout | 10.366 .. 10.597 | 0.230 |
| step 12 | 10.481 | yes | 64.436 | fail: pushout | 10.481 .. 10.597 | 0.115 |
| step 13 | 10.539 | yes | 64.243 | fail: pushout | 10.539 .. 10.597 | 0.058 |

Converged: setup = **10.597 ps** (the passing end), bracket width 0.058 ps <= max(0.1 ps, 0.5% of the value) = 0.100 ps; bounded by `pushout`.

DFFHQNx1_ASAP7_75t_R at ss_0p63v_100c: `setup` capturing 1 (data rise), data slew 40 ps, clock slew 40 ps; relaxed clock-to-output 85.837 ps, limit 94.421 ps.

| trial | skew ps | captured | clock-to-output ps | verdict | bracket after (fail .. pass) ps | width ps |
| --- | --- | --- | --- | --- | --- | --- |
| bracket, relaxed end | 314.677 | yes | 85.837 | pass | .. 314.677 |  |
| bracket, tight end | -314.677 | no |  | fail: capture | -314.677 .. 314.677 | 629.353 |
| step 1 | 0.000 | no |  | fail: capture | 0.000 .. 314.677 | 314.677 |
| step 2 | 157.338 | yes | 85.912 | pass | 0.000 .. 157.338 | 157.338 |
| step 3 | 78.669 | yes | 85.962 | pass | 0.000 .. 78.669 | 78.669 |
| step 4 | 39.335 | yes | 85.727 | pass | 0.000 .. 39.335 | 39.335 |
| step 5 | 19.667 | yes | 90.517 | pass | 0.000 .. 19.667 | 19.667 |
| step 6 | 9.834 | no |  | fail: capture | 9.834 .. 19.667 | 9.834 |
| step 7 | 14.750 | yes | 103.246 | fail: pushout | 14.750 .. 19.667 | 4.917 |
| step 8 | 17.209 | yes | 94.221 | pass | 14.750 .. 17.209 | 2.458 |
| step 9 | 15.980 | yes | 97.411 | fail: pushout | 15.980 .. 17.209 | 1.229 |
| step 10 | 16.594 | yes | 95.658 | fail: pushout | 16.594 .. 17.209 | 0.615 |
| step 11 | 16.902 | yes | 94.901 | fail: pushout | 16.902 .. 17.209 | 0.307 |
| step 12 | 17.055 | yes | 94.550 | fail: pushout | 17.055 .. 17.209 | 0.154 |
| step 13 | 17.132 | yes | 94.390 | pass | 17.055 .. 17.132 | 0.077 |

Converged: setup = **17.132 ps** (the passing end), bracket width 0.077 ps <= max(0.1 ps, 0.5% of the value) = 0.100 ps; bounded by `pushout`.

## Step convergence

Every maximum step divided by 4 (clock-to-output decks: 3 grid points, all four tables; constraints: the four setup/hold entries at the reference point, bisected again):

| cell | corner | clock-to-output max change | constraint max change | bisection tolerance |
| --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 0.091% | 0.057 ps | 0.100 ps |
| DFFHQNx1_ASAP7_75t_R | tt_0p30v_25c | 0.111% | 0.148 ps | 2.413 ps |
| DFFHQNx1_ASAP7_75t_R | ss_0p63v_100c | 0.079% | 0.026 ps | 0.108 ps |
| DFFHQNx1_ASAP7_75t_R | ff_0p77v_0c | 0.098% | 0.092 ps | 0.100 ps |
