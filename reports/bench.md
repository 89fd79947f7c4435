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
