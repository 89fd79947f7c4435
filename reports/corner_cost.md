# What the process and temperature corners cost on this machine

Regenerate: time each stage into a log, `( uptime; time make <stage> J=2 ) > out/bench/cost_<stage>.log 2>&1`, then `.venv/bin/python bench/corner_cost.py out/bench/cost_*.log`. The machine is shared (8 cores, other sessions running): the load average at the start of each run is given; wall times include their contention.

Corner list `/work/wt/i13/corners/default.corners`: processes tt ss ff, flavours R L SL, 6 temperatures, 9 VDDs, 9 Liberty corners (tt_0p70v_25c tt_0p30v_25c ss_0p63v_100c ff_0p77v_0c tt_0p30v_m55c tt_0p30v_m40c tt_0p30v_125c ss_0p30v_m55c ff_0p30v_125c), 7 cells.

## Wall time per stage

| log | stage | -j | load at start | wall (s) | wall (min) | finished |
|---|---|---|---|---|---|---|
| cost_devices_run1.log | devices | 2 | nan | 636 | 10.6 | no (error) |
| cost_devices_run2.log | devices | 2 | nan | 1015 | 16.9 | yes |
| cost_lib_run1.log | lib | 2 | nan | 1890 | 31.5 | no (error) |

## `make lib`: characterisation time per Liberty corner (sum over the cells, from the stage's log)

Step-convergence reruns and the comparison are not included (they follow the per-cell lines). A cell at 0 s was a cache hit (run before by a test), so its corner's figure is a little low.

| corner | process | VDD (V) | T (C) | s | share % | slowest cell (s) |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | tt | 0.70 | 25 | 510 | 28 | AOI22xp5_ASAP7_75t_R 196 |
| tt_0p30v_25c | tt | 0.30 | 25 | 253 | 14 | AOI22xp5_ASAP7_75t_R 96 |
| ss_0p63v_100c | ss | 0.63 | 100 | 599 | 33 | AOI22xp5_ASAP7_75t_R 240 |
| ff_0p77v_0c | ff | 0.77 | 0 | 433 | 24 | AOI22xp5_ASAP7_75t_R 227 |

The two first-round corners (tt_0p30v_25c, tt_0p70v_25c) took 764 s; the 2 added corners 1031 s (1.4x the first-round cost).
