# Speed bench (issue 5, step 8)

Regenerate: `make bench` (`.venv/bin/python bench/run_bench.py`; about 45 min with the -j1 full run; `--no-full` skips the full run, `--full-j 8` runs only -j8). This file: `--reps 5 --full-j 8`, plus the -j1 run below.

Code: 94f90b6 (+ this bench script). Machine: 8 cores, Intel(R) Xeon(R) Processor; ngspice-45; Python 3.11.7; 1-minute load average at start 1.0 (other work on the machine inflates both columns alike; reps are interleaved floor/ZAPEX).

## INVx1 7x7 table, both edges, tt_0p70v_25c, 8 parallel processes, one thread each

| what | runs (s) | median (s) |
| --- | --- | --- |
| floor: the same 49 decks as bare `ngspice -b -o log deck` via `xargs -P 8` | 0.747, 0.735, 0.701, 0.699, 0.716 | 0.716 |
| for reference: the same decks with the step forced to 1 ps (`.tran 1p`), bare ngspice | 0.602, 0.584, 0.533, 0.544, 0.538 | 0.544 |
| ZAPEX `characterise_cell` (empty cache: netlist, probe, 49 decks, tables) | 0.843, 0.843, 0.801, 0.798, 0.800 | 0.801 |
| of which: probe deck alone | 0.043, 0.046, 0.043, 0.042, 0.042 | 0.043 |
| of which: the 49 decks through `run_jobs` alone | 0.784, 0.752, 0.731, 0.793, 0.778 | 0.778 |

Ratio ZAPEX / floor = **1.12** (bound 1.5): **PASS**. Runner-only / floor = 1.09.

Floor and ZAPEX tables agree: largest relative difference of the 49 x 4 delays/slews 0.00e+00.

## Full `make lib` (two Liberty corners, seven cells), empty cache

| -j | wall (s) | decks run | merged libraries | status |
| --- | --- | --- | --- | --- |
| 8 | 346.7 | 3394 | zapex_tt_0p30v_25c.lib, zapex_tt_0p70v_25c.lib | ok |
| 1 | 2285 | 3394 | zapex_tt_0p30v_25c.lib, zapex_tt_0p70v_25c.lib | ok (see note) |

Note on -j1: same code (a scratch copy of 94f90b6), empty ZAPEX_OUT. The run was stopped after
1502 s (2363 decks cached) to fit the session, then resumed on the same ZAPEX_OUT, which reused those
2363 cached decks and took 783 s more; 1502 + 783 = 2285 s, which over-counts by at most the one
deck lost at the stop (the slowest deck takes 23 s). Speed-up -j8 over -j1: 6.6x.

Per cell and corner with -j8 (the stage's own log):

```
lib: INVx1_ASAP7_75t_R tt_0p70v_25c 0.8 s, 8/98 output transitions above index
lib: NAND2xp33_ASAP7_75t_L tt_0p70v_25c 2.7 s, 28/196 output transitions above index
lib: NOR3xp33_ASAP7_75t_SL tt_0p70v_25c 5.4 s, 21/294 output transitions above index
lib: AOI22xp5_ASAP7_75t_R tt_0p70v_25c 24.9 s, 60/1176 output transitions above index
lib: OAI211xp5_ASAP7_75t_SL tt_0p70v_25c 16.1 s, 23/784 output transitions above index
lib: XOR2xp5_ASAP7_75t_L tt_0p70v_25c 9.8 s, 28/392 output transitions above index
lib: BUFx4_ASAP7_75t_R tt_0p70v_25c 1.3 s, 7/98 output transitions above index
lib: INVx1_ASAP7_75t_R tt_0p30v_25c 5.4 s, 70/98 output transitions above index
lib: NAND2xp33_ASAP7_75t_L tt_0p30v_25c 6.3 s, 112/196 output transitions above index
lib: NOR3xp33_ASAP7_75t_SL tt_0p30v_25c 7.0 s, 84/294 output transitions above index
lib: AOI22xp5_ASAP7_75t_R tt_0p30v_25c 153.6 s, 966/1176 output transitions above index
lib: OAI211xp5_ASAP7_75t_SL tt_0p30v_25c 20.4 s, 238/784 output transitions above index
lib: XOR2xp5_ASAP7_75t_L tt_0p30v_25c 21.8 s, 155/392 output transitions above index
lib: BUFx4_ASAP7_75t_R tt_0p30v_25c 10.9 s, 84/98 output transitions above index
lib: median |error| vs shipped 6.0%
```

## Where the full run's time goes

Per-deck `Total elapsed time` from the ngspice logs of the -j1 run (same decks as -j8):

| cell, VDD | decks | sum of ngspice time (s) | median (s) | slowest deck (s) |
| --- | --- | --- | --- | --- |
| AOI22xp5, 0.30 V (514 of ~600 seen) | 514 | 991 | 0.45 | 23.0 |
| AOI22xp5, 0.70 V | 600 | 149 | 0.16 | 1.05 |
| INVx1, 0.30 V | 50 | 26 | 0.14 | 5.95 |
| INVx1, 0.70 V | 50 | 4 | 0.06 | 0.27 |
| NAND2xp33, 0.30 V | 100 | 41 | 0.13 | 4.52 |
| NOR3xp33, 0.30 V | 150 | 49 | 0.15 | 3.23 |

The slowest decks are all the same kind: smallest slew (5 ps) and largest load at 0.30 V, e.g.
AOI22xp5 `A1_A21B10B20` with `.tran 0.39p 91.4n`: the maximum step, set from the 6.25 ps input ramp
(`point_plan`: min(ramp, expected edge) / STEPS_PER_EDGE), is imposed over the whole 91 ns window
that the slow 0.30 V output edge needs, so ngspice must take at least 234 000 steps. AOI22xp5 at
0.30 V alone is 154 s of the 347 s -j8 run, and its few 10-23 s decks are also the tail that
keeps the pool from finishing evenly. Commit 92774f9 (`zapex.cells.characterise`) has since
untied the step from the input ramp (its message: 0.30 V AOI22 table 150 s -> 22 s); see the
re-run below.

## Re-run on later code (92774f9: step no longer tied to the input ramp)

INVx1 table, 5 reps, load average 10-15 from other sessions' work: floor 1.487 s
(runs 1.246, 1.254, 1.487, 1.522, 1.554), ZAPEX 1.601 s (runs 1.401, 1.292, 1.601, 1.700, 1.676),
1 ps reference 0.713 s; ratio ZAPEX / floor
**1.08** (PASS), tables identical to the floor's.

Full `python -m zapex lib -j8` from an empty ZAPEX_OUT on this code **failed** after 248 s
and 1549 cached decks: ngspice `Timestep too small; time = 3.05586e-09, timestep = 1.3e-24:
trouble with node "vin#branch"` (the runner reported it as a failed run, as it must). The -j8/-j1
numbers above are therefore from 94f90b6, the last code on which the full run completed here.

## Floor versus the issue's 0.53 s

The issue's 0.53 s floor was measured with a 1 ps step. ZAPEX's decks bound the step by the ramp and
expected edge (for the step-convergence bound of 0.5%), so the same 49 decks take 0.72 s bare; forced
to 1 ps they take 0.54 s here, matching the issue's figure. ZAPEX's overhead over its own decks run
bare is 0.09 s (1.12x): the probe deck (0.04 s, it must finish before the 49 points are planned),
writing the netlist and the thread pool with one `subprocess.run` per deck.
