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

`make run` ends with `make gates`: every bound is a gate, and it prints the one list of what is not yet met
(`reports/unmet.md`). It exits 0 when every miss has its row there, and 3 on a miss without its row, on a
row whose figure is met, or on any accuracy miss in what ZAPEX writes (see "Gates" below). What ZAPEX writes
holds only what passes its accuracy gates; the rest is left out, by name, with its measured error.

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
| `src/zapex/cells/` | cell netlists from the kit (CDL or extracted), functions, arcs, characterisation, playback on the ACMX card; cell kinds (`kind.py`); flops (`seqfunc.py`: function by switch-level sequences, `sequential.py`: clock-to-output, setup/hold by bisection) |
| `src/zapex/liberty/` | Liberty parser and writer, index grids, comparison with the shipped tables and the judge of each cell by them (`compare.py`, `against_shipped.py`), what leaves a written library (`release.py`), path replay, arc replay and table sanity (`verify.py`, `paths.py`, `replay.py`, `sanity.py`), OpenSTA/Yosys checks |
| `src/zapex/predict/` | delay from integral C dV / I |
| `src/zapex/gates/` | every bound as a gate (`catalogue.py`), figures from stage rows (`figures.py`), the judge of one item and the record of what is left out (`judge.py`), the unmet list and `make gates` |
| `src/zapex/reports/` | reports and plots |
| `sta/` | Tcl for OpenSTA, Yosys scripts |
| `bench/` | benchmarks (`make bench`) |
| `tests/`, `tests/cases/`, `tests/fixtures/` | tests; in `tests/cases/` what ZAPEX writes itself (planted faults, gate cases `gate_cases.py`, fixtures cut from its own runs, golden samples); `tests/fixtures/` is for files taken from elsewhere (none today) |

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
| `make devices` | LUTs, gm/ID extraction, 4PM fit, the extended model (ACMX) with its laws, the compiled Verilog-A and drop-in cards `out/devices/models/acm_<process>_<temp>c.pm`, effective currents, stack coefficients (`out/devices/`); a device row whose held-out error misses its bound is left out of `params.csv`, `params_acmx.csv` and the cards (all rows: `out/devices/candidates/`) |
| `make lib` | candidate Liberty per cell and corner and their merge (`out/lib/candidates/`), comparison with the shipped tables, and each cell judged there by the kit's table of the same cell (what misses is left out); each cell goes to its kind's procedure (flops: `reports/sequential.md`) |
| `make playback` | every Liberty arc and the sweep cells on the ACMX card against BSIM-CMG (`out/reports/playback.csv`) |
| `make predict` | model-predicted delay per arc against the direct-run Liberty, VDD sweep |
| `make report` | `out/reports/space_report.md` and the committed summaries |
| `make sta` | OpenSTA and Yosys read and time/map with every written library (a corner with none, or one lacking a cell of the timed netlist, is left out by name); with flops also register-to-register setup/hold slack and `dfflibmap` + `abc` mapping (`reports/sequential_sta.md`) |
| `make verify` | judges each candidate library by SPICE and writes what passes, `out/lib/zapex_<corner>.lib` (copies in `reports/lib/`): arc replay per cell (a cell that misses is left out; a flop at a corner without kit tables has no replay yet and stays out), path replay of the corner (OpenSTA on `sta/paths.v` against flat ngspice: a corner that misses is not written), SDF round trip, table sanity, index coverage (`reports/paths.md`, `out/reports/paths.csv`) |
| `make space` | Liberty at the reduced-VDD corners across temperature (`corners/space.corners`: TT 0.30 V at -55/-40/125 C, SS 0.30 V -55 C, FF 0.30 V 125 C), judged by arc and path replay, read by OpenSTA/Yosys; summaries in `reports/space_corners/` |
| `make gates` | every figure the stages measured (`out/gates/<corner list>/<stage>.csv`) against `reports/unmet.md`; writes `reports/figures.csv` and `reports/left_out.csv` (every item left out), the list's section of items left out, prints the list; exit 3 on an unlisted miss, a met row or an accuracy miss in what is written |
| `make test` | the test suite |
| `make gcd` | the flow's gcd (`tests/fixtures/gcd`, 291 cells of 27 kinds) timed by OpenSTA on ZAPEX's library and on the kit's at tt_0p70v_25c, endpoint by endpoint (its cells from extracted netlists, `corners/gcd.corners`; `reports/gcd/design.md`, gate `design.arrival`) |
| `make steps` | the table decks' time step against a 4x finer one: every combinational cell of the default list, full grid, at 0.70 V and 0.30 V (`reports/steps.md`, gates `step.*`) |
| `make coverage` | every kit cell of `corners/coverage.corners` (3 flavours) against the shipped tables: timing, internal and leakage power (`reports/coverage.md`) |
| `make bench` | `bench/run_bench.py` (Liberty table against the bare-ngspice floor); `bench/bench_core.py` for the simulation core |

Use another corner list with `make run CORNERS=path/to/list.corners`; the format is documented in
`corners/default.corners`.

## Which netlists
`netlists = extracted` (the default) simulates every cell from the kit's extracted netlists
(`$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp`: the cells as laid out, every parasitic resistor and
capacitor); `netlists = plain` from the kit's CDL (devices only). The function, arcs and kinds of a cell come
from its CDL either way (`zapex.cells.netlist`). Every library header and report names the netlists it came
from, and the kit-table gates take the specification's bound for each: 10 % median for extracted, 25 % for
plain (`shipped.*` and `shipped_plain.*`).

## Which cells, and what a library holds
`cells = ...` in the corner list (or `make lib CELLS='NAND2*_ASAP7_75t_L AO'`) takes kit cell names,
glob patterns and families. What a cell is comes from its transistors (`zapex.cells.kind`): output
pins are the signal ports on a transistor channel; tie, decap, tap/filler cells and cells with a
feedback loop (flip-flops, latches, clock gates: their own procedure) are not characterised as
combinational logic, and `make coverage` lists them with the reason. Multi-output cells (FAx1,
HAxp5) get every output, arc and power group. Every candidate library carries `cell_leakage_power` and a
`leakage_power` per input state (DC supply current, `decks/dc_leakage.sp`) and an `internal_power`
per timing arc from the same table transients (`zapex.cells.power` says how the load's charge,
short-circuit current and the input pin's charge are booked). `make coverage` compares the whole kit
with the shipped tables; `COVERAGE_POINTS=full` runs all 49 index points (tens of CPU-hours: see
`reports/bench.md`), the default compares 3.

## Cached re-runs
Simulations are cached by deck (`out/cache/`); a deck that fails reproducibly (non-convergence, a
failed `.measure`) is remembered too and reported again without running. The pure-Python stages
(`devices`, `lib`, `predict`, `report`, `sta`) are cached by their inputs (`zapex.sim.memo`): the
corner list, the package source, decks and Tcl, the kit files, the ngspice binary and the outputs of
the stages they read. A second `make run` with nothing changed starts no ngspice and recomputes
nothing; `--no-stage-cache` forces a stage to run.

## When a deck does not converge
A failed run is reported with its deck (`out/failed/<key>/deck.sp`) and reason, never given a default. Before that,
the simulation layer retries by count: a transient that stops ("timestep too small") with a smaller maximum step
(up to 25x); an initial operating point that fails with more iterations and gmin/source steps, then a `.nodeset` of
the output; and, for path and arc-replay decks whose operating point fails all of those (the cold 0.30 V corners),
a power-up start: every source from 0 V, the supply and inputs ramped up and settled for at least the slowest-point
window before the measured edges (`zapex.sim.refine`, `reports/space_corners/README.md`). In `make verify` a failed
path or arc replay fails its own gate only; the corner's other checks are still measured.

## Running decks on several machines
`--executor dask://host:port` (Make: `EXECUTOR=dask://host:port`) sends every deck to a dask
distributed cluster through the standard `concurrent.futures.Executor` interface; results are the
same, bit for bit, as a local `-j1` run. Install the extra with `pip install -e '.[dask]'` on every
machine. The machines must share, at the same paths: the repository (for the deck templates), the
kit (`$PDK_ROOT`, `$FLOW_HOME`) and the output folder (`$ZAPEX_OUT`, e.g. on NFS), and run the same
ngspice. Then:

```sh
# on the head node
.venv/bin/dask scheduler --port 8786
# on every worker machine (one single-threaded process per core you want to give)
export ZAPEX_OUT=/shared/zapex/out PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow
.venv/bin/dask worker head-node:8786 --nworkers 16 --nthreads 1   # the repository's venv: workers import zapex
# on the head node, from the shared repository
make coverage EXECUTOR=dask://head-node:8786 COVERAGE_POINTS=full
```

Workers write into the shared cache as they go; an interrupted run resumes from it, and a later
local run finds every result there.

## Gates and the unmet list
Every bound is a `Gate` in `src/zapex/gates/catalogue.py` (limit, side, unit, the command that measures it);
the stages take their limits from there. Each stage records its measured figures (one per gate and corner,
process or kind; NaN, an empty set or a missing corner measures NaN and fails) and, run or found unchanged,
holds them against `reports/unmet.md`, the one list of what is not yet met: a table
`figure | bound | measured | cause | issue | command` of figures that miss, and a table of every item left out.
A miss is allowed only while its row is there; a row whose figure is met must be removed.

**Accuracy gates never stand on the list** (`accuracy=True` in the catalogue: the medians against the kit's
tables, the worst held-out device errors, the ACMX playback, the arc replay and the whole-path replay). Each item
ZAPEX would write is judged by the gate's own metric on that item (`zapex.gates.judge`): a cell at a corner
(`make lib` against the kit's tables, `make verify` by its arc replay), a corner's library (`make verify`, by its
whole paths), a device row (`make devices`), a cell in the ACMX card's reach (`make playback`). What misses is
left out of the written libraries, parameter files and cards, and of every count: a cell whose timing or pin
capacitance misses leaves the library, one whose leakage or internal power alone misses keeps its timing and loses
those groups, a flop's constraint arc that misses leaves alone. Its candidate stays under `out/` (the comparison
reports show it) and `make gates` lists it by name, with its measured error and cause, in `reports/unmet.md`
("Left out of what ZAPEX writes", from `reports/**/left_out.csv`). The accuracy figures are then measured over
what is written, read back from the written files; a miss there cannot be listed, so it fails `make run` and CI.
A written library's header comment names what was left out of it.

`make gates` keeps each listed row's measured value current and the record of every measured figure in
`reports/figures.csv` (`reports/space_corners/figures.csv` for `make space`), which `tests/test_gates.py` holds
against the list. `reports/gates.md` lists every gate with a case just inside and one just past its limit, per
side and kind, built from real outputs (`tests/cases/gates/`) by `tests/cases/gate_cases.py`;
`tests/test_judge.py` holds the judges: one item of several just past its bound is left out while the others stay.

**Release rule: no release while `reports/unmet.md` holds a row.** The version in `pyproject.toml` stays a
development version (`X.Y.Z.devN`) until the list is empty; a test fails on a release version with rows left.

## Reports (committed, short)
`reports/devices.md` (4PM on its domain and ACMX over 0..0.70 V, ladder, laws), `reports/trends.md` (VT0, n, IS and ACMX parameters against temperature per process, VT0 slope in mV/K), `reports/playback.md`, `reports/ieff.md` (effective currents,
stack coefficients), `reports/liberty_vs_shipped.md` and `reports/liberty_build.md` (Liberty),
`reports/sta.md` (OpenSTA/Yosys, the abc crash), `reports/sequential.md` (flops: clock-to-output, setup/hold
by bisection, against the shipped SEQ tables) and `reports/sequential_sta.md` (registers in OpenSTA/Yosys), `reports/paths.md` (Liberty verification: whole paths
against SPICE, SDF, table sanity, arc replay), `reports/predict.md` (delay prediction),
`reports/space_report.md` (the answer to the space team), `reports/bench.md` and
`reports/bench_core.md` (speed), `reports/corner_cost.md` (what the process and temperature corners cost),
`reports/unmet.md` (the figures not yet met), `reports/gates.md` (every gate with its cases) and `reports/figures.csv`
(every measured figure of the last run). Each states the command that regenerates it.
