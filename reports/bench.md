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

farm-bench, INVx1_ASAP7_75t_R, -j4 (A) against -j1 (B), fresh cache each run (`bench/throughput.py --farm-only --jobs 4 --cells INVx1_ASAP7_75t_R`):

```
farm-bench 3 | 2026-12-16, 8c/24GiB | Intel(R) Xeon(R) Processor | not pinned (no --pin CPUS) | peak floor about 11.8 MiB | quote the median
A = /work/wt/i12/.venv/bin/python /work/wt/i12/bench/throughput.py --one INVx1_ASAP7_75t_R --jobs 4
B = /work/wt/i12/.venv/bin/python /work/wt/i12/bench/throughput.py --one INVx1_ASAP7_75t_R --jobs 1
runs counted: A 3, B 3, in turn (A B A B ...); warm-up runs asked for, not counted: 0 each; the whole call stops at 900 s (change it with --timeout)
A exit 0 (3 of 3); its output was read and thrown away (164 bytes in the last run)
B exit 0 (3 of 3); its output was read and thrown away (164 bytes in the last run)
                     min      median         max   n: A 3, B 3; whole process
A user s           7.794       8.015       8.936
A sys s            0.485       0.504       0.538
A cpu s            8.279       8.519       9.474
A wall s           5.725       5.844       6.085
A peak MiB          40.0        40.1        40.2
B user s           7.970       8.398       8.444
B sys s            0.438       0.444       0.579
B cpu s            8.408       8.842       9.023
B wall s          12.359      12.370      13.453
B peak MiB          39.7        39.7        39.8
A/B user          0.9543      0.9779      1.0584
A/B cpu           0.9635      0.9847      1.0500
A/B wall          0.4256      0.4728      0.4919
```
