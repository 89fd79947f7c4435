# ZAPEX

How far below nominal VDD (0.70 V) do the ASAP7 R, L and SL cells (RVT, LVT, SLVT FinFETs) stay
predictable, from -55 C to 125 C? ZAPEX answers from its own ngspice runs: device look-up tables
and four-parameter (ACM/4PM) models, effective currents and stack coefficients, NLDM Liberty read
by OpenSTA and Yosys, model-predicted delay against direct transients, and a report.

The kit's models are qualified from -40 C; anything colder is an extrapolation and is flagged
`extrapolated` wherever it appears.

## First commands (fresh machine with ngspice 45, the ASAP7 kit, OpenSTA and Yosys)

```sh
make run     # sets up .venv, then runs everything on corners/default.corners
make test    # the test suite (what .ci/run calls)
```

Outputs go under `out/` (git-ignored); short summaries under `reports/`. A re-run with nothing
changed reuses the simulation cache (`out/cache/`, keyed by the deck's hash and the content of
every model, OSDI and netlist file it loads) and starts no ngspice process.

## Layout
| folder | what lives there |
| --- | --- |
| `decks/` | SPICE deck templates (`{{name}}` placeholders) |
| `models/` | the extended ACM device model in Verilog-A (`acmx.va`), compiled by openvaf into `out/` at run time |
| `corners/` | corner lists (`default.corners`) |
| `src/zapex/kit.py` | kit discovery (`$PDK_ROOT`, `$FLOW_HOME`) |
| `src/zapex/corners.py` | corner list parsing, names, extrapolation flag |
| `src/zapex/sim/` | ngspice runner, raw-file reader, deck-hash cache, process pool |
| `src/zapex/devices/` | LUTs, gm/ID extraction, 4PM fit, the extended ACM model (fit, laws, drop-in cards), effective currents |
| `src/zapex/cells/` | cell netlists from the kit CDL, functions, arcs, characterisation, playback on the ACMX card |
| `src/zapex/liberty/` | Liberty parser and writer, OpenSTA/Yosys checks |
| `src/zapex/predict/` | delay from integral C dV / I |
| `src/zapex/reports/` | reports and plots |
| `sta/` | Tcl for OpenSTA, Yosys scripts |
| `bench/` | benchmarks (`make bench`) |
| `tests/`, `tests/cases/` | tests and planted faults |

## Conventions
SI units inside (V, A, F, s; temperatures in C as `temp_c`); Liberty units only in the writer.
`openvaf` must be on PATH (the devices stage compiles `models/acmx.va`).
Corners are named `<process>_<vdd>v_<temp>c`, e.g. `tt_0p30v_m55c`. `process = tt ss ff` runs every stage per process on the kit's `7nm_<PROCESS>.pm`; a Liberty corner equal to a shipped one (tt_0p70v_25c, ss_0p63v_100c, ff_0p77v_0c, read from the shipped headers) is compared with the shipped library of its process. Set `-j`/`J=` for parallel
ngspice processes (each runs one OpenMP thread); `ZAPEX_OUT` moves `out/`, `ZAPEX_NGSPICE`
selects the ngspice binary.

## Make targets
| target | does |
| --- | --- |
| `make run` | everything below on the default corner list |
| `make devices` | LUTs, gm/ID extraction, 4PM fit, the extended model (ACMX) with its laws, the compiled Verilog-A and drop-in cards `out/devices/models/acm_<process>_<temp>c.pm`, effective currents, stack coefficients (`out/devices/`) |
| `make lib` | per-cell Liberty per corner, merged `out/lib/zapex_<corner>.lib`, comparison with the shipped tables |
| `make playback` | every Liberty arc and the sweep cells on the ACMX card against BSIM-CMG (`out/reports/playback.csv`) |
| `make predict` | model-predicted delay per arc against the direct-run Liberty, VDD sweep |
| `make report` | `out/reports/space_report.md` and the committed summaries |
| `make sta` | OpenSTA and Yosys read and time/map with every merged library |
| `make test` | the test suite |
| `make bench` | `bench/run_bench.py` (Liberty table against the bare-ngspice floor); `bench/bench_core.py` for the simulation core |

Use another corner list with `make run CORNERS=path/to/list.corners`; the format is documented in
`corners/default.corners`.

## Reports (committed, short)
`reports/devices.md` (4PM on its domain and ACMX over 0..0.70 V, ladder, laws), `reports/trends.md` (VT0, n, IS and ACMX parameters against temperature per process, VT0 slope in mV/K), `reports/playback.md`, `reports/ieff.md` (effective currents,
stack coefficients), `reports/liberty_vs_shipped.md` and `reports/liberty_build.md` (Liberty),
`reports/sta.md` (OpenSTA/Yosys, the abc crash), `reports/predict.md` (delay prediction),
`reports/space_report.md` (the answer to the space team), `reports/bench.md` and
`reports/bench_core.md` (speed). Each states the command that regenerates it.
