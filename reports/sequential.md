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
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_R | 22.6 .. 236.0 | 24.4 .. 214.2 | -5.0 .. 24.0 | -10.7 .. 28.3 | -17.6 .. 5.1 | -15.8 .. 27.2 | 16.1 .. 400.0 | 8.5 .. 400.0 | 0.217 | 0.309 | capture 11, pushout 188, slew-limited 11 | 3032 |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_L | 18.3 .. 183.4 | 18.9 .. 165.5 | 2.1 .. 9.6 | -2.8 .. 24.4 | -7.3 .. -1.5 | -13.5 .. 12.3 | 12.1 .. 400.0 | 7.1 .. 400.0 | 0.233 | 0.337 | capture 22, pushout 177, slew-limited 11 | 3005 |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_SL | 15.7 .. 155.0 | 15.6 .. 139.5 | 2.2 .. 11.8 | 0.2 .. 26.1 | -11.2 .. 4.1 | -5.7 .. 6.9 | 10.0 .. 400.0 | 6.3 .. 400.0 | 0.248 | 0.365 | capture 14, pushout 184, slew-limited 12 | 2976 |
| tt_0p70v_25c | DFFLQNx1_ASAP7_75t_R | 23.3 .. 245.8 | 24.8 .. 214.3 | -13.3 .. 23.3 | -6.4 .. 28.0 | -10.8 .. 32.7 | -21.1 .. 6.2 | 7.5 .. 400.0 | 15.2 .. 400.0 | 0.217 | 0.309 | capture 23, pushout 176, slew-limited 11 | 3045 |
| tt_0p30v_25c | DFFHQNx1_ASAP7_75t_R | 597.4 .. 5206.7 | 577.6 .. 5676.4 | 109.4 .. 290.1 | -115.6 .. 168.9 | -192.8 .. 61.8 | -75.1 .. 230.1 | 412.3 .. 482.3 | 204.3 .. 406.2 | 0.141 | 0.191 | pushout 210 | 3511 |
| tt_0p30v_25c | DFFHQNx1_ASAP7_75t_L | 126.0 .. 1469.7 | 140.8 .. 1168.1 | -19.9 .. 134.6 | -92.4 .. 124.9 | -103.7 .. 43.6 | -73.1 .. 126.3 | 99.6 .. 400.0 | 50.4 .. 400.0 | 0.158 | 0.219 | pushout 205, slew-limited 5 | 3294 |
| tt_0p30v_25c | DFFHQNx1_ASAP7_75t_SL | 52.0 .. 621.1 | 58.4 .. 478.3 | -8.9 .. 56.4 | -48.0 .. 59.4 | -37.8 .. 10.7 | -26.7 .. 53.9 | 39.6 .. 400.0 | 21.4 .. 400.0 | 0.181 | 0.262 | pushout 202, slew-limited 8 | 3187 |
| tt_0p30v_25c | DFFLQNx1_ASAP7_75t_R | 573.4 .. 5175.3 | 607.6 .. 5704.4 | -102.3 .. 181.5 | 99.4 .. 274.6 | -90.7 .. 220.7 | -183.4 .. 61.4 | 206.9 .. 421.1 | 400.7 .. 467.4 | 0.142 | 0.189 | pushout 210 | 3541 |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_R | 31.9 .. 376.9 | 35.8 .. 322.7 | -10.0 .. 37.2 | -29.8 .. 28.7 | -27.6 .. 10.6 | -10.3 .. 37.8 | 23.7 .. 400.0 | 12.2 .. 400.0 | 0.190 | 0.273 | capture 7, pushout 194, slew-limited 9 | 3115 |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_L | 24.4 .. 284.5 | 26.3 .. 240.1 | 0.7 .. 19.1 | -7.3 .. 24.1 | -10.7 .. -0.3 | -7.9 .. 20.3 | 16.9 .. 400.0 | 9.6 .. 400.0 | 0.203 | 0.297 | capture 10, pushout 189, slew-limited 11 | 3053 |
| ss_0p63v_100c | DFFHQNx1_ASAP7_75t_SL | 20.3 .. 230.9 | 20.8 .. 195.1 | 2.8 .. 14.6 | -1.3 .. 25.7 | -12.6 .. 1.1 | 1.6 .. 14.1 | 13.2 .. 400.0 | 8.2 .. 400.0 | 0.216 | 0.320 | capture 6, pushout 193, slew-limited 11 | 3025 |
| ss_0p63v_100c | DFFLQNx1_ASAP7_75t_R | 33.2 .. 376.8 | 37.0 .. 312.7 | -14.2 .. 34.5 | -0.8 .. 28.3 | -17.4 .. 34.0 | -18.4 .. 0.6 | 10.0 .. 400.0 | 22.1 .. 400.0 | 0.190 | 0.273 | capture 6, pushout 193, slew-limited 11 | 3096 |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_R | 17.4 .. 156.7 | 18.2 .. 149.7 | 0.0 .. 13.9 | -4.3 .. 24.3 | -9.3 .. 0.0 | -15.3 .. 17.6 | 11.9 .. 400.0 | 6.7 .. 400.0 | 0.259 | 0.370 | capture 26, pushout 173, slew-limited 11 | 3005 |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_L | 14.7 .. 127.2 | 14.8 .. 120.7 | 1.9 .. 8.1 | -0.2 .. 25.9 | -8.1 .. 0.8 | -13.2 .. 7.7 | 9.6 .. 400.0 | 6.2 .. 400.0 | 0.278 | 0.404 | capture 31, pushout 166, slew-limited 13 | 2960 |
| ff_0p77v_0c | DFFHQNx1_ASAP7_75t_SL | 13.2 .. 112.8 | 12.9 .. 106.4 | 1.6 .. 12.7 | 0.8 .. 28.3 | -12.1 .. 6.3 | -2.6 .. 5.3 | 8.4 .. 400.0 | 6.2 .. 400.0 | 0.297 | 0.437 | capture 13, pushout 184, slew-limited 13 | 2952 |
| ff_0p77v_0c | DFFLQNx1_ASAP7_75t_R | 17.8 .. 170.9 | 18.3 .. 155.4 | -11.0 .. 13.3 | -7.6 .. 24.4 | -3.8 .. 28.2 | -19.7 .. 7.2 | 6.2 .. 400.0 | 11.6 .. 400.0 | 0.259 | 0.370 | capture 39, pushout 159, slew-limited 12 | 2984 |

## Setup and hold at reduced VDD

Data slew 40 ps, clock slew 40 ps; clock-to-output at clock slew 40 ps, smallest load. Values in ps; in brackets the ratio to ff_0p77v_0c where both have the same sign and the ff_0p77v_0c value is at least 1 ps.

| cell | corner | VDD V | setup rise | setup fall | hold rise | hold fall | clock-to-output cell_rise |
| --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | ff_0p77v_0c | 0.77 | 3.4 | 0.7 | -2.6 | 4.3 | 22.9 |
| DFFHQNx1_ASAP7_75t_L | ff_0p77v_0c | 0.77 | 2.3 | 1.9 | -1.7 | 3.9 | 18.0 |
| DFFHQNx1_ASAP7_75t_SL | ff_0p77v_0c | 0.77 | 2.5 | 2.7 | -1.6 | 4.4 | 15.5 |
| DFFLQNx1_ASAP7_75t_R | ff_0p77v_0c | 0.77 | -2.6 | 4.2 | 7.7 | -3.4 | 25.4 |
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 0.7 | 5.3 (1.5x) | 0.6 | -3.8 (1.4x) | 5.0 (1.2x) | 30.2 (1.3x) |
| DFFHQNx1_ASAP7_75t_L | tt_0p70v_25c | 0.7 | 3.1 (1.4x) | 1.3 (0.7x) | -2.1 (1.3x) | 4.8 (1.2x) | 22.9 (1.3x) |
| DFFHQNx1_ASAP7_75t_SL | tt_0p70v_25c | 0.7 | 2.8 (1.1x) | 2.4 (0.9x) | -1.7 (1.1x) | 4.9 (1.1x) | 18.8 (1.2x) |
| DFFLQNx1_ASAP7_75t_R | tt_0p70v_25c | 0.7 | -2.7 (1.0x) | 6.2 (1.5x) | 8.1 (1.1x) | -4.7 (1.4x) | 32.6 (1.3x) |
| DFFHQNx1_ASAP7_75t_R | ss_0p63v_100c | 0.63 | 7.8 (2.3x) | 0.5 | -5.3 (2.0x) | 6.9 (1.6x) | 41.4 (1.8x) |
| DFFHQNx1_ASAP7_75t_L | ss_0p63v_100c | 0.63 | 4.7 (2.0x) | 0.8 (0.4x) | -3.0 (1.8x) | 6.7 (1.7x) | 30.6 (1.7x) |
| DFFHQNx1_ASAP7_75t_SL | ss_0p63v_100c | 0.63 | 4.0 (1.6x) | 2.2 (0.8x) | -2.2 (1.4x) | 6.9 (1.6x) | 24.5 (1.6x) |
| DFFLQNx1_ASAP7_75t_R | ss_0p63v_100c | 0.63 | -1.6 (0.6x) | 8.5 (2.0x) | 8.8 (1.1x) | -6.2 (1.8x) | 43.2 (1.7x) |
| DFFHQNx1_ASAP7_75t_R | tt_0p30v_25c | 0.3 | 143.4 (41.9x) | 23.2 | -57.1 (21.9x) | 73.9 (17.1x) | 613.2 (26.8x) |
| DFFHQNx1_ASAP7_75t_L | tt_0p30v_25c | 0.3 | 35.0 (15.1x) | 12.4 (6.5x) | -17.8 (10.5x) | 7.2 (1.8x) | 141.5 (7.9x) |
| DFFHQNx1_ASAP7_75t_SL | tt_0p30v_25c | 0.3 | 14.1 (5.7x) | 4.7 (1.7x) | -9.0 (5.7x) | 5.0 (1.1x) | 64.6 (4.2x) |
| DFFLQNx1_ASAP7_75t_R | tt_0p30v_25c | 0.3 | 30.4 | 133.7 (31.5x) | 67.1 (8.7x) | -53.7 (16.0x) | 589.5 (23.2x) |

## Against the shipped SEQ tables (tt_0p70v_25c)

Clock-to-output delay as relative error (median |error| 36.1% over 392 entries, signed median -36.1%); setup/hold as ZAPEX - shipped in ps (median |diff| 4.86 ps over 784 entries, signed median -3.61 ps).

| cell | table | n | median abs | max abs | signed median |
| --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | rising_edge cell_rise | 49 | 36.8% | 51.7% | -36.8% |
| DFFHQNx1_ASAP7_75t_R | rising_edge cell_fall | 49 | 35.1% | 46.3% | -35.1% |
| DFFHQNx1_ASAP7_75t_R | rising_edge rise_transition | 49 | 10.9% | 36.5% | -10.9% |
| DFFHQNx1_ASAP7_75t_R | rising_edge fall_transition | 49 | 17.0% | 40.8% | -17.0% |
| DFFHQNx1_ASAP7_75t_R | setup_rising rise_constraint | 49 | 5.65 ps | 15.22 ps | -5.65 ps |
| DFFHQNx1_ASAP7_75t_R | setup_rising fall_constraint | 49 | 4.20 ps | 36.14 ps | -0.47 ps |
| DFFHQNx1_ASAP7_75t_R | hold_rising rise_constraint | 49 | 1.95 ps | 6.01 ps | -0.51 ps |
| DFFHQNx1_ASAP7_75t_R | hold_rising fall_constraint | 49 | 12.12 ps | 22.76 ps | -12.12 ps |
| DFFHQNx1_ASAP7_75t_R | min_pulse_width rise_constraint | 7 | 19.27 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_R | min_pulse_width fall_constraint | 7 | 17.43 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_R | CLK rise_capacitance | 1 | 54.2% | 54.2% | -54.2% |
| DFFHQNx1_ASAP7_75t_R | CLK fall_capacitance | 1 | 54.3% | 54.3% | -54.3% |
| DFFHQNx1_ASAP7_75t_R | D rise_capacitance | 1 | 44.8% | 44.8% | -44.8% |
| DFFHQNx1_ASAP7_75t_R | D fall_capacitance | 1 | 43.3% | 43.3% | -43.3% |
| DFFHQNx1_ASAP7_75t_L | rising_edge cell_rise | 49 | 36.4% | 50.6% | -36.4% |
| DFFHQNx1_ASAP7_75t_L | rising_edge cell_fall | 49 | 34.5% | 45.6% | -34.5% |
| DFFHQNx1_ASAP7_75t_L | rising_edge rise_transition | 49 | 11.2% | 35.7% | -11.2% |
| DFFHQNx1_ASAP7_75t_L | rising_edge fall_transition | 49 | 16.7% | 38.4% | -16.7% |
| DFFHQNx1_ASAP7_75t_L | setup_rising rise_constraint | 49 | 4.04 ps | 12.03 ps | -4.04 ps |
| DFFHQNx1_ASAP7_75t_L | setup_rising fall_constraint | 49 | 2.87 ps | 26.42 ps | -0.35 ps |
| DFFHQNx1_ASAP7_75t_L | hold_rising rise_constraint | 49 | 2.26 ps | 5.15 ps | -2.23 ps |
| DFFHQNx1_ASAP7_75t_L | hold_rising fall_constraint | 49 | 13.26 ps | 24.61 ps | -13.26 ps |
| DFFHQNx1_ASAP7_75t_L | min_pulse_width rise_constraint | 7 | 15.97 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_L | min_pulse_width fall_constraint | 7 | 13.94 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_L | CLK rise_capacitance | 1 | 52.6% | 52.6% | -52.6% |
| DFFHQNx1_ASAP7_75t_L | CLK fall_capacitance | 1 | 52.6% | 52.6% | -52.6% |
| DFFHQNx1_ASAP7_75t_L | D rise_capacitance | 1 | 43.0% | 43.0% | -43.0% |
| DFFHQNx1_ASAP7_75t_L | D fall_capacitance | 1 | 42.1% | 42.1% | -42.1% |
| DFFHQNx1_ASAP7_75t_SL | rising_edge cell_rise | 49 | 35.3% | 53.3% | -35.3% |
| DFFHQNx1_ASAP7_75t_SL | rising_edge cell_fall | 49 | 33.2% | 46.0% | -33.2% |
| DFFHQNx1_ASAP7_75t_SL | rising_edge rise_transition | 49 | 11.5% | 38.2% | -11.5% |
| DFFHQNx1_ASAP7_75t_SL | rising_edge fall_transition | 49 | 15.8% | 38.3% | -15.8% |
| DFFHQNx1_ASAP7_75t_SL | setup_rising rise_constraint | 49 | 4.21 ps | 15.20 ps | -4.21 ps |
| DFFHQNx1_ASAP7_75t_SL | setup_rising fall_constraint | 49 | 3.96 ps | 18.53 ps | -0.99 ps |
| DFFHQNx1_ASAP7_75t_SL | hold_rising rise_constraint | 49 | 2.08 ps | 4.98 ps | -2.03 ps |
| DFFHQNx1_ASAP7_75t_SL | hold_rising fall_constraint | 49 | 11.69 ps | 34.46 ps | -11.69 ps |
| DFFHQNx1_ASAP7_75t_SL | min_pulse_width rise_constraint | 7 | 13.22 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_SL | min_pulse_width fall_constraint | 7 | 12.01 ps | 78.95 ps | 9.72 ps |
| DFFHQNx1_ASAP7_75t_SL | CLK rise_capacitance | 1 | 51.0% | 51.0% | -51.0% |
| DFFHQNx1_ASAP7_75t_SL | CLK fall_capacitance | 1 | 51.3% | 51.3% | -51.3% |
| DFFHQNx1_ASAP7_75t_SL | D rise_capacitance | 1 | 41.1% | 41.1% | -41.1% |
| DFFHQNx1_ASAP7_75t_SL | D fall_capacitance | 1 | 40.7% | 40.7% | -40.7% |
| DFFLQNx1_ASAP7_75t_R | falling_edge cell_rise | 49 | 36.6% | 50.1% | -36.6% |
| DFFLQNx1_ASAP7_75t_R | falling_edge cell_fall | 49 | 40.7% | 51.8% | -40.7% |
| DFFLQNx1_ASAP7_75t_R | falling_edge rise_transition | 49 | 11.2% | 38.4% | -11.2% |
| DFFLQNx1_ASAP7_75t_R | falling_edge fall_transition | 49 | 16.8% | 40.3% | -16.8% |
| DFFLQNx1_ASAP7_75t_R | setup_falling rise_constraint | 49 | 3.86 ps | 50.89 ps | 3.83 ps |
| DFFLQNx1_ASAP7_75t_R | setup_falling fall_constraint | 49 | 5.18 ps | 16.02 ps | -4.62 ps |
| DFFLQNx1_ASAP7_75t_R | hold_falling rise_constraint | 49 | 10.96 ps | 30.59 ps | -10.96 ps |
| DFFLQNx1_ASAP7_75t_R | hold_falling fall_constraint | 49 | 3.68 ps | 16.98 ps | -2.39 ps |
| DFFLQNx1_ASAP7_75t_R | min_pulse_width rise_constraint | 7 | 14.43 ps | 78.95 ps | 9.72 ps |
| DFFLQNx1_ASAP7_75t_R | min_pulse_width fall_constraint | 7 | 19.62 ps | 78.95 ps | 4.68 ps |
| DFFLQNx1_ASAP7_75t_R | CLK rise_capacitance | 1 | 54.8% | 54.8% | -54.8% |
| DFFLQNx1_ASAP7_75t_R | CLK fall_capacitance | 1 | 54.8% | 54.8% | -54.8% |
| DFFLQNx1_ASAP7_75t_R | D rise_capacitance | 1 | 44.7% | 44.7% | -44.7% |
| DFFLQNx1_ASAP7_75t_R | D fall_capacitance | 1 | 43.3% | 43.3% | -43.3% |

### Measured causes

On DFFHQNx1_ASAP7_75t_R; the same decks with a capacitance added from every internal node (not a port) to VSS, as the missing extracted wiring would add:

| added C per internal node fF | cell_rise s0l0 | cell_rise s3l3 | cell_rise s6l6 | setup rise | setup fall | hold rise | hold fall |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 22.6 | 52.7 | 236.0 | 5.3 | 0.6 | -3.8 | 5.0 |
| 0.1 | 26.7 | 58.6 | 245.5 | 9.0 | 5.1 | -5.6 | 5.4 |
| 0.2 | 30.5 | 64.0 | 253.9 | 12.5 | 9.6 | -6.9 | 5.5 |
| 0.5 on clkn, clkb only | 31.3 | 63.8 | 260.1 | 0.3 | -9.7 | 1.7 | 15.6 |
| shipped | 46.9 | 83.4 | 274.4 | 10.9 | 0.0 | -4.0 | 15.6 |

Criterion at the same point (ps): 10% pushout (the library) against capture only (any delay), and shipped:

| test | 10% pushout | capture only | shipped |
| --- | --- | --- | --- |
| setup rise | 5.26 | 5.09 | 10.86 |
| setup fall | 0.58 | -0.92 | 0.00 |
| hold rise | -3.76 | -3.92 | -3.98 |
| hold fall | 5.01 | 4.09 | 15.63 |

- Parasitics: the kit's CDL has none; the shipped tables come from extracted netlists. Clock-to-output cell_rise is 0.48x the shipped value at the smallest slew and load and 0.86x at the largest; with 0.2 fF added on every internal node these become 0.65x and 0.93x. The small-load delay is the internal stages' (clock inverters, transmission gates, slave latch), whose wiring is missing; at large load the output stage driving the load dominates. The clock and data pin capacitances are 0.50x the shipped ones (median), the same missing wiring at the pins.
- Setup/hold move by up to 8.97 ps with that added capacitance (table above). With 0.5 fF on the clock nets alone (clkn, clkb), they move by setup rise -5.0 ps, setup fall -10.3 ps, hold rise +5.5 ps, hold fall +10.6 ps: a later internal clock (clkb two inverters behind the pin) closes the master later, so hold grows and setup shrinks; the extracted clock wiring is a candidate for the gaps the uniform sweep leaves.
- Criterion: the shipped library does not state its rule; capture-only against 10% pushout moves the four values at this point by up to 1.50 ps (table above).
- Inputs are linear ramps; Liberate drove a `normalized_driver_waveform` (not measured separately here).
- Pulse widths: 45 of 56 entries are slew-limited: the shortest full-swing linear pulse (two ramps of slew/0.8, i.e. 1.25 x slew) already passes, where the shipped values are 1.00 .. 2.59 x slew; at the largest slew every shipped entry is 1.003 .. 1.003 x slew, the same kind of waveform limit for Liberate's driver. The others (smallest slews) are 6.3 .. 16.7 ps against shipped 18.3 .. 35.7 ps, shorter like every internal delay here.

![clock-to-output and constraints](sequential.png)

## Bisection convergence on one point

DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c: `setup` capturing 1 (data rise), data slew 40 ps, clock slew 40 ps; relaxed clock-to-output 32.568 ps, limit 35.825 ps.

| trial | skew ps | captured | clock-to-output ps | verdict | bracket after (fail .. pass) ps | width ps |
| --- | --- | --- | --- | --- | --- | --- |
| bracket, relaxed end | 171.020 | yes | 32.568 | pass | .. 171.020 |  |
| bracket, tight end | -171.020 | no |  | fail: capture | -171.020 .. 171.020 | 342.039 |
| step 1 | 0.000 | no |  | fail: capture | 0.000 .. 171.020 | 171.020 |
| step 2 | 85.510 | yes | 32.572 | pass | 0.000 .. 85.510 | 85.510 |
| step 3 | 42.755 | yes | 32.571 | pass | 0.000 .. 42.755 | 42.755 |
| step 4 | 21.377 | yes | 32.324 | pass | 0.000 .. 21.377 | 21.377 |
| step 5 | 10.689 | yes | 31.072 | pass | 0.000 .. 10.689 | 10.689 |
| step 6 | 5.344 | yes | 34.407 | pass | 0.000 .. 5.344 | 5.344 |
| step 7 | 2.672 | no |  | fail: capture | 2.672 .. 5.344 | 2.672 |
| step 8 | 4.008 | no |  | fail: capture | 4.008 .. 5.344 | 1.336 |
| step 9 | 4.676 | no |  | fail: capture | 4.676 .. 5.344 | 0.668 |
| step 10 | 5.010 | no |  | fail: capture | 5.010 .. 5.344 | 0.334 |
| step 11 | 5.177 | yes | 36.966 | fail: pushout | 5.177 .. 5.344 | 0.167 |
| step 12 | 5.261 | yes | 35.278 | pass | 5.177 .. 5.261 | 0.084 |

Converged: setup = **5.261 ps** (the passing end), bracket width 0.084 ps <= max(0.1 ps, 0.5% of the value) = 0.100 ps; bounded by `pushout`.

DFFHQNx1_ASAP7_75t_R at ss_0p63v_100c: `setup` capturing 1 (data rise), data slew 40 ps, clock slew 40 ps; relaxed clock-to-output 45.643 ps, limit 50.208 ps.

| trial | skew ps | captured | clock-to-output ps | verdict | bracket after (fail .. pass) ps | width ps |
| --- | --- | --- | --- | --- | --- | --- |
| bracket, relaxed end | 206.434 | yes | 45.643 | pass | .. 206.434 |  |
| bracket, tight end | -206.434 | no |  | fail: capture | -206.434 .. 206.434 | 412.869 |
| step 1 | 0.000 | no |  | fail: capture | 0.000 .. 206.434 | 206.434 |
| step 2 | 103.217 | yes | 45.660 | pass | 0.000 .. 103.217 | 103.217 |
| step 3 | 51.609 | yes | 45.677 | pass | 0.000 .. 51.609 | 51.609 |
| step 4 | 25.804 | yes | 45.394 | pass | 0.000 .. 25.804 | 25.804 |
| step 5 | 12.902 | yes | 44.368 | pass | 0.000 .. 12.902 | 12.902 |
| step 6 | 6.451 | no |  | fail: capture | 6.451 .. 12.902 | 6.451 |
| step 7 | 9.677 | yes | 45.132 | pass | 6.451 .. 9.677 | 3.226 |
| step 8 | 8.064 | yes | 47.968 | pass | 6.451 .. 8.064 | 1.613 |
| step 9 | 7.257 | no |  | fail: capture | 7.257 .. 8.064 | 0.806 |
| step 10 | 7.661 | yes | 51.645 | fail: pushout | 7.661 .. 8.064 | 0.403 |
| step 11 | 7.862 | yes | 49.206 | pass | 7.661 .. 7.862 | 0.202 |
| step 12 | 7.761 | yes | 50.159 | pass | 7.661 .. 7.761 | 0.101 |
| step 13 | 7.711 | yes | 50.868 | fail: pushout | 7.711 .. 7.761 | 0.050 |

Converged: setup = **7.761 ps** (the passing end), bracket width 0.050 ps <= max(0.1 ps, 0.5% of the value) = 0.100 ps; bounded by `pushout`.

## Step convergence

Every maximum step divided by 4 (clock-to-output decks: 3 grid points, all four tables; constraints: the four setup/hold entries at the reference point, bisected again):

| cell | corner | clock-to-output max change | constraint max change | bisection tolerance |
| --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 0.061% | 0.083 ps | 0.100 ps |
| DFFHQNx1_ASAP7_75t_R | tt_0p30v_25c | 0.086% | 0.660 ps | 0.715 ps |
| DFFHQNx1_ASAP7_75t_R | ss_0p63v_100c | 0.086% | 0.051 ps | 0.100 ps |
| DFFHQNx1_ASAP7_75t_R | ff_0p77v_0c | 0.057% | 0.001 ps | 0.100 ps |
