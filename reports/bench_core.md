# Simulation-core bench

Regenerate: `.venv/bin/python bench/bench_core.py -j 8` (8 cores, ngspice-45, nmos_rvt at 25 C, empty cache each run).

| run | wall time (s) |
| --- | --- |
| one nested-sweep deck, 1,024 points | 0.04 |
| 1,024 single-point decks, -j1 | 8.63 |
| 1,024 single-point decks, -j8 | 1.90 |

- single-point decks / nested sweep (-j1): **211x**
- single-point decks -j1 / -j8: **4.5x** speed-up

Other work shared the machine during this run: the -jN speed-up is a lower bound.

One deck per device and temperature with `.dc` nested sweeps is what the LUTs use.
