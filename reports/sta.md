# OpenSTA and Yosys read ZAPEX's Liberty (issue 5, step 5)

Regenerate: `make sta` (per-corner results in `out/reports/sta_<corner>.txt`); the bisection:
`.venv/bin/python sta/abc_bisect.py` (works on copies under `/tmp`, about 1 minute); tests:
`.venv/bin/python -m pytest -q tests/test_tools.py`.

Tools on this machine: OpenSTA 3.1.0, Yosys 0.69+post (yosys-abc, ABC 1.01).

## What `make sta` does (src/zapex/liberty/tools.py, sta/)

For each Liberty corner's `out/lib/zapex_<corner>.lib`:

1. `abc_hazards(lib_text)`: the constructs below that make this ABC crash or refuse a library.
2. OpenSTA, `sta/sta.tcl` on `sta/zapex_netlist.v` (ten instances of the seven cells:
   INVx1_ASAP7_75t_R, NAND2xp33_ASAP7_75t_L, NOR3xp33_ASAP7_75t_SL, AOI22xp5_ASAP7_75t_R,
   OAI211xp5_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_L, BUFx4_ASAP7_75t_R). All inputs and outputs sit on a
   1000 ps virtual clock (`set_input_delay` / `set_output_delay` 0, input slew 20 ps, output load
   1.44 fF); `check_setup -verbose`, `report_checks -unconstrained`, max/min paths, and per cell
   output `slack_max_rise/fall` (INF = not on a constrained path).
3. Yosys, `sta/yosys_map.tcl`: `read_liberty -lib`, `synth` of `sta/small_rtl.v`, `abc -liberty`,
   `stat -liberty`, `check -assert`; run with `TERM` set and `TMPDIR` a fresh `mkdtemp` under `/tmp`.
4. OpenSTA again on the Yosys-mapped netlist (same Tcl).

The corner FAILS on: any OpenSTA line with `Warning` or `Error`; an unconstrained group or an INF
slack on any cell output; one of the seven cells not timed; any Yosys `Warning:`/`ERROR:` line or
ABC line about undetectable gates / cell classes; a non-zero exit; any abc hazard.
`tests/test_tools.py` plants four faults in copies under `tmp_path` (library without BUFx4, a timing
group without `related_pin`, a table naming a missing template, Tcl without `set_output_delay`)
and checks each one is caught for the stated reason.

## Why `abc -liberty` crashes on the shipped SIMPLE library

Symptom: `ERROR: ABC failed with status B` on
`asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz`. `strace -f` shows `yosys-abc` killed by SIGSEGV
(address 0x280, a null-pointer field) inside the `&nf` mapper, right after `read_scl` printed
"genlib library reader cannot detect the buffer gate" and "... cannot detect the invertor gate".

Bisection (delta debugging over library groups, then cell statements, then pin statements; each
candidate mapped by Yosys with the same RTL): the crash survives down to three cells and one
template, none of them an inverter or buffer (one run kept TIELOx1 + XNOR2x2 + XOR2xp5, another
AND2x2 + AND3x4 + XOR2xp5 with only their pins); no timing table, header attribute, driver waveform
or comment is needed. Confirmation on the whole shipped library:

| library given to `abc -liberty` | result |
| --- | --- |
| SIMPLE as shipped (no inverter, no buffer cell) | ABC failed with status B |
| SIMPLE + INVx1_ASAP7_75t_R (from INVBUF) | ABC failed with status B |
| SIMPLE + BUFx2_ASAP7_75t_R (from INVBUF) | ABC failed with status B |
| SIMPLE + INVx1 + BUFx2 | maps |

**The construct is the absence of a cell**: a library with no single-input inverter (`!A`) or no
single-input buffer (`A`) makes ABC's `&nf` dereference a missing gate and segfault. Removing the
TIE cells or the XOR/XNOR cells does not cure it. The opposite extreme is refused cleanly: the
INVBUF library (inverters and buffers only) gives "Library with only 2 cell classes cannot be used".

`abc_hazards` flags all three: no inverter, no buffer, fewer than 3 cell classes (distinct Boolean
functions, computed from each cell's `function` string). ZAPEX's merged libraries carry INVx1 and
BUFx4 and seven classes; `test_merged_libraries_free_of_abc_hazard` asserts that, and
`test_planted_faults_are_caught` removes BUFx4 from a copy and sees both the hazard and the real
status-B crash.

## Other facts seen while building the check

- OpenSTA did not complain when `input/output_threshold_pct_*` or `slew_*_threshold_pct_*` were
  removed from a copy of a library that otherwise parses (it falls back to defaults on this build);
  a missing `related_pin` gives `Warning 1243: ... timing group missing related_pin/related_bus_pin`, a missing template
  a `Warning 1253`. Our check fails on every warning, so both are caught.
- Querying the pin property `arrival_max_rise` in OpenSTA 3.1.0 segfaults `sta` (status 139, no
  message, earlier `puts` output lost); the Tcl uses `slack_max_rise/fall` and `slew_max_rise/fall`
  instead, ends with a `ZAPEX-END paths` marker, and a log without it (or a non-zero status) fails.
- `abc` with a `TMPDIR` that does not exist fails in `mkdtemp`; long `TMPDIR` paths are avoided by
  a fresh `mkdtemp(dir="/tmp")` per run.
