# Speed bench (issue 5, step 8)

Regenerate: `make bench` (`.venv/bin/python bench/run_bench.py`; `--no-full` skips the full run).

Code: 0ac8c7e. Machine: 8 cores, Intel(R) Xeon(R) Processor; ngspice-45; Python 3.11.7; 1-minute load average at start 2.0 (other work on the machine inflates both columns alike; reps are interleaved floor/ZAPEX).

## INVx1 7x7 table, both edges, tt_0p70v_25c, 8 parallel processes, one thread each

| what | runs (s) | median (s) |
| --- | --- | --- |
| floor: the same 49 decks as bare `ngspice -b -o log deck` via `xargs -P 8` | 0.963, 0.983, 0.910, 0.874, 0.858 | 0.910 |
| for reference: the same decks with the step forced to 1 ps (`.tran 1p`), bare ngspice | 0.451, 0.443, 0.453, 0.441, 0.440 | 0.443 |
| ZAPEX `characterise_cell` (empty cache: netlist, probe, 49 decks, tables) | 1.115, 1.014, 0.996, 0.915, 0.945 | 0.996 |
| of which: probe deck alone | 0.052, 0.034, 0.036, 0.037, 0.034 | 0.036 |
| of which: the 49 decks through `run_jobs` alone | 1.088, 0.924, 0.944, 0.900, 0.895 | 0.924 |

Ratio ZAPEX / floor = **1.09** (bound 1.5): **PASS**. Runner-only / floor = 1.02.

Floor and ZAPEX tables agree: largest relative difference of the 49 x 4 delays/slews 0.00e+00.

## Full `make lib` (two Liberty corners, seven cells), empty cache

| -j | wall (s) | decks run | merged libraries | status |
| --- | --- | --- | --- | --- |
| 1 | 1073.6 | 3394 | zapex_tt_0p30v_25c.lib, zapex_tt_0p70v_25c.lib | ok |
| 8 | 177.4 | 3394 | zapex_tt_0p30v_25c.lib, zapex_tt_0p70v_25c.lib | ok |

Speed-up -j8 over -j1: 6.05x.

Per cell and corner with -j8 (the stage's own log):

```
lib: INVx1_ASAP7_75t_R tt_0p70v_25c 1.1 s, 8/98 output transitions above index
lib: NAND2xp33_ASAP7_75t_L tt_0p70v_25c 3.1 s, 28/196 output transitions above index
lib: NOR3xp33_ASAP7_75t_SL tt_0p70v_25c 6.7 s, 21/294 output transitions above index
lib: AOI22xp5_ASAP7_75t_R tt_0p70v_25c 35.5 s, 60/1176 output transitions above index
lib: OAI211xp5_ASAP7_75t_SL tt_0p70v_25c 25.7 s, 23/784 output transitions above index
lib: XOR2xp5_ASAP7_75t_L tt_0p70v_25c 16.2 s, 28/392 output transitions above index
lib: BUFx4_ASAP7_75t_R tt_0p70v_25c 2.2 s, 7/98 output transitions above index
lib: INVx1_ASAP7_75t_R tt_0p30v_25c 0.6 s, 70/98 output transitions above index
lib: NAND2xp33_ASAP7_75t_L tt_0p30v_25c 2.2 s, 112/196 output transitions above index
lib: NOR3xp33_ASAP7_75t_SL tt_0p30v_25c 4.8 s, 84/294 output transitions above index
lib: AOI22xp5_ASAP7_75t_R tt_0p30v_25c 19.6 s, 966/1176 output transitions above index
lib: OAI211xp5_ASAP7_75t_SL tt_0p30v_25c 20.0 s, 238/784 output transitions above index
lib: XOR2xp5_ASAP7_75t_L tt_0p30v_25c 9.1 s, 155/392 output transitions above index
lib: BUFx4_ASAP7_75t_R tt_0p30v_25c 0.8 s, 84/98 output transitions above index
lib: median |error| vs shipped 6.0%
```

<!-- throughput: written by bench/throughput.py -->
## Throughput: cells and table points per hour (issue 12)

Regenerate: `.venv/bin/python bench/throughput.py --jobs 4`. Machine: 8 cores shared with other work (1-minute load average 16.1 at the end); 3.11.7. Each row: one cell on its full shipped 7x7 grid at tt_0p70v_25c, steps 320 (as `make lib`), every state arc, probes, then leakage of every input vector, from an empty cache.

| cell | -j | arcs | table points | table s | leakage s | cells/h | table points/h | s per point (x j = CPU) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | 1 | 1 | 49 | 18.9 | 0.1 | 189 | 9333 | 0.386 |
| INVx1_ASAP7_75t_R | 4 | 1 | 49 | 7.1 | 0.0 | 506 | 24930 | 0.144 |
| NAND2xp33_ASAP7_75t_R | 1 | 2 | 98 | 44.3 | 0.1 | 81 | 7958 | 0.452 |
| NAND2xp33_ASAP7_75t_R | 4 | 2 | 98 | 19.6 | 0.2 | 181 | 17961 | 0.200 |
| XOR2xp5_ASAP7_75t_R | 1 | 4 | 196 | 143.1 | 0.1 | 25 | 4932 | 0.730 |
| XOR2xp5_ASAP7_75t_R | 4 | 4 | 196 | 105.4 | 0.1 | 34 | 6696 | 0.538 |

Speed-up -jN over -j1 per cell: INVx1 2.67x, NAND2xp33 2.26x, XOR2xp5 1.36x.

A full-grid library of every combinational kit cell runs 901404 table points (R: 300468, L: 300468, SL: 300468). At the measured -j1 mean of 0.52 CPU-s per point (these cells; the 9-input AO/OA cells have 2-3x the transistors, so this is a lower bound) that is 131 CPU-hours: 16 h on this 8-core machine, 2.0 h on 64 cores of dask workers (`--executor dask://host:port`). This is why `make coverage` compares 3 index points per arc by default (reports/coverage.md).

<!-- table cost: written by bench/table_cost.py -->
## Table points at a fraction of the CPU (issue "Table points at a fraction of today's CPU")

Regenerate: `.venv/bin/python bench/table_cost.py --old <checkout of a2876ac> --jobs 8 --corners tt_0p70v_25c --run-log LOG` (LOG: the output of `( time make run J=8 )` on an empty out/). Each figure is ngspice's CPU (user + system of the finished processes, probes included), from an empty cache, 8 cores shared with other work (1-minute load average 7.7 at the end). Before: a2876ac (320 steps per edge, ramp/10 floor, default chgtol, first edge at 2 steps; flop trials at 40 steps per edge, initial state by the operating-point ladder). After: this checkout (4f657fa+; 80 steps per edge, ramp x 0.1 floor, chgtol 1e-18 C, a guard point after each ramp corner, first edge 0.1 of a ramp in; flop trials at 10 steps per edge, each from the state after capturing, solved once per data level, not through its own initialising capture). Accuracy of the new step: reports/steps.md.

| corner | cell | points | CPU s/point before | after | ratio |
| --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 70 | 0.2891 | 0.0569 | 5.09x |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 126 | 0.3039 | 0.0741 | 4.10x |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 189 | 0.4725 | 0.1158 | 4.08x |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 756 | 0.5886 | 0.1515 | 3.89x |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 504 | 0.6076 | 0.1521 | 3.99x |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 252 | 0.6938 | 0.1940 | 3.58x |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 84 | 0.3910 | 0.1155 | 3.39x |
| tt_0p70v_25c | **all seven** | 1981 | 0.5587 | 0.1438 | **3.88x** |

| corner | flop (2 points per axis) | constraint points | trials per point before | after | CPU s in all before | after | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_R | 24 | 12.46 | 12.46 | 165.4 | 53.9 | 3.07x |

The kit's extracted netlists against the plain ones (this checkout, tt_0p70v_25c, full grids; nodes: the distinct nets of the cell's netlist, parasitic subcircuits included):

| cell | nodes plain | extracted | CPU s/point plain | extracted | ratio |
| --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | 4 | 53 | 0.0569 | 0.0659 | 1.16x |
| NAND2xp33_ASAP7_75t_L | 6 | 91 | 0.0741 | 0.0800 | 1.08x |
| NOR3xp33_ASAP7_75t_SL | 8 | 108 | 0.1158 | 0.1186 | 1.02x |
| AOI22xp5_ASAP7_75t_R | 10 | 129 | 0.1515 | 0.1568 | 1.04x |
| OAI211xp5_ASAP7_75t_SL | 10 | 141 | 0.1521 | 0.1819 | 1.20x |
| XOR2xp5_ASAP7_75t_L | 9 | 195 | 0.1940 | 0.2638 | 1.36x |
| BUFx4_ASAP7_75t_R | 5 | 179 | 0.1155 | 0.3331 | 2.88x |
| **all seven** | | | 0.1438 | 0.1725 | **1.20x** |

DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c (2 points per axis): 12.46 trials per constraint point plain, 12.58 extracted; CPU 53.9 s plain, 102.7 s extracted (1.91x).

Loading alone (model card, OSDI, the INVx1_R extracted netlist, a one-resistor operating point; 40 runs): 7.5 ms of ngspice CPU, 5.2 % of a table point at tt_0p70v_25c (0.1438 s, plain): several points per ngspice session would save at most that share, so each point keeps its own session (and its own cache key).

A full-grid library of every combinational kit cell (its state arcs x 49 points) runs 901404 table points (R: 300468, L: 300468, SL: 300468). At 0.1438 CPU-s per point (the seven cells at tt_0p70v_25c, plain; the 9-input AO/OA cells have 2-3x the transistors, so this is a lower bound) that is 36.0 CPU-hours per corner: 4.5 h on this 8-core machine for the three flavours, 1.5 h for R alone.

A full-grid library of every combinational kit cell (its state arcs x 49 points) runs 901404 table points (R: 300468, L: 300468, SL: 300468). At 0.1725 CPU-s per point (the seven cells at tt_0p70v_25c, extracted netlists; the 9-input AO/OA cells have 2-3x the transistors, so this is a lower bound) that is 43.2 CPU-hours per corner: 5.4 h on this 8-core machine for the three flavours, 1.8 h for R alone.

`make run` from an empty out/ at -j8: 62.3 min wall (target 30 min: not met); by stage (min): devices 4.5, lib 32.9, playback 4.5, predict 2.5, verify 0.0, sta 0.1, report 7.7, gates 0.0. Run on the extracted netlists (the default list) at -j8 from an empty out/ (the venv set up by make, nothing cached). It stopped once, at the verify gate (sdf.arrival tt_0p30v_25c: one 32-bit float step of a 1.9 ns arrival, 0.000244 ps against 1e-4 ps; now on reports/unmet.md), and was resumed: the wall time is the sum of both parts; verify took 9.6 min (its four corners 132, 170, 137 and 136 s). The same run before this round's changes (e33707f): about 117 min.
