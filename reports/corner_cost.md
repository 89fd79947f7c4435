# What the process and temperature corners cost on this machine

Regenerate: time each stage into a log, `( uptime; time make <stage> J=2 ) > out/bench/cost_<stage>.log 2>&1`, then `.venv/bin/python bench/corner_cost.py out/bench/cost_*.log`. The machine is shared (8 cores, other sessions running): the load average at the start of each run is given; wall times include their contention.

Corner list `/work/wt/i13/corners/default.corners`: processes tt ss ff, flavours R L SL, 6 temperatures, 9 VDDs, 9 Liberty corners (tt_0p70v_25c tt_0p30v_25c ss_0p63v_100c ff_0p77v_0c tt_0p30v_m55c tt_0p30v_m40c tt_0p30v_125c ss_0p30v_m55c ff_0p30v_125c), 7 cells. tt_0p30v_m55c, ss_0p30v_m55c lie below the kit's qualified -40 C: their figures are extrapolations (their cost is measured all the same).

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

## Measured in the merged run (2026-12-16, 8 cores, two runs sharing them)

Read from the stage logs of `make run` (default list: tt ss ff, Liberty tt_0p70v_25c tt_0p30v_25c ss_0p63v_100c
ff_0p77v_0c, 7 combinational cells + 4 flops) and `make space` (5 reduced-VDD corners, 7 combinational cells).
Wall times; the machine was shared between the two runs (-j5 and -j3) for most of it.

| what | cost |
|---|---|
| devices, 3 processes (114 rows, 19 cards) | ~12 min at -j6 (the TT part cached) |
| combinational cells, one shipped-VDD corner (ss_0p63v_100c, ff_0p77v_0c) | ~4 min at -j6..8 |
| combinational cells, one 0.30 V corner across temperature | 10-13 min at -j3 (AOI22xp5_R alone 370 s at tt_0p30v_m40c) |
| one flop at one corner | 5-7 min at -j8; 20-23 min when every deck needs the operating-point retry (DFFHQNx1_R, DFFLQNx1_R at ff_0p77v_0c) |
| playback, 1000 cell-corners (3 processes x 3 flavours x 6 T x 9 VDD x 2 cells + Liberty arcs) | ~27 min at -j5 (TT part cached) |
| verify, per corner | 340 s (ss_0p63v_100c) to 1036 s (tt_0p30v_25c) at -j5 |

Flops at the five reduced-VDD corners (4 flops x 5 corners, ~8 min each) would add ~2.7 h at -j8; they also fail
at -40/-55 C today (reports/space_corners/README.md). That is why those corners are a list of their own.
