# Reduced-VDD Liberty across temperature (`make space`)

Regenerate: `make space` (corner list `corners/space.corners`: tt_0p30v_m55c, tt_0p30v_m40c, tt_0p30v_125c,
ss_0p30v_m55c, ff_0p30v_125c; the seven combinational cells from the kit's extracted netlists, `netlists = extracted`,
as the default list). Libraries: `out/lib/zapex_<corner>.lib`, samples in `lib/` here; `liberty_build.md` and `paths.md`
here are written by the same stages as in the default run. This round's `liberty_build.md` is from the extracted
netlists; `lib/`, `paths.md` and `figures.csv` are still the plain run's (commit 67d5f69): the verify stage, whose path
replay starts every cold-corner deck by powering up (below), took over 18 minutes on tt_0p30v_m55c alone and was
stopped (the unmet list). tt_0p30v_m55c and ss_0p30v_m55c lie below the kit's
qualified -40 C: **extrapolated**, and every file and cell header says so. No shipped library exists at these corners,
so there is no shipped comparison; the check is the path replay against flat ngspice (`paths.md`) and the table sanity.

## Extracted against plain netlists at 0.30 V

The delay tables from the extracted netlists against the earlier run's from the plain CDL (this folder's `lib/` at
commit de1871b), per cell: the median ratio extracted / plain of every cell_rise and cell_fall entry, and its least
and greatest (`python -m zapex.verify.libdiff <plain lib> <extracted lib>`, the extracted tables read at the plain
ones' index points):

| cell | tt_0p30v_m55c | tt_0p30v_m40c | tt_0p30v_125c | ss_0p30v_m55c | ff_0p30v_125c |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 1.05 (1.00-1.55) | 1.05 (1.00-1.55) | 1.06 (1.00-1.53) | 1.05 (1.00-1.57) | 1.06 (1.01-1.51) |
| BUFx4_ASAP7_75t_R | 1.36 (1.05-2.34) | 1.37 (1.05-2.33) | 1.38 (1.06-2.17) | 1.41 (1.06-2.42) | 1.36 (1.07-2.09) |
| INVx1_ASAP7_75t_R | 1.04 (1.00-1.61) | 1.05 (1.00-1.61) | 1.05 (1.00-1.54) | 1.05 (1.00-1.62) | 1.05 (1.00-1.51) |
| NAND2xp33_ASAP7_75t_L | 1.04 (1.00-1.52) | 1.04 (1.00-1.52) | 1.06 (1.01-1.48) | 1.04 (1.00-1.54) | 1.05 (1.01-1.46) |
| NOR3xp33_ASAP7_75t_SL | 1.07 (1.01-1.64) | 1.07 (1.01-1.64) | 1.08 (1.01-179.93) | 1.07 (1.01-1.66) | 1.08 (1.01-2.12) |
| OAI211xp5_ASAP7_75t_SL | 1.06 (1.01-1.60) | 1.06 (1.01-1.60) | 1.07 (1.01-1.59) | 1.06 (1.01-1.63) | 1.07 (1.01-1.93) |
| XOR2xp5_ASAP7_75t_L | 1.15 (1.00-2.41) | 1.16 (1.00-2.38) | 1.18 (1.01-2.19) | 1.16 (1.00-2.48) | 1.18 (1.01-2.37) |

The wiring slows the single-stage cells by a median 4-8 %, XOR2xp5 by 15-18 % and the two-stage BUFx4 by 36-41 %
(its internal net carries 0.50 fF to ground and 0.29 fF to Y); the greatest ratios sit at the smallest loads, where
the cell's own wiring is most of what it drives (NOR3xp33_SL's 180 at tt_0p30v_125c is a 50 % delay of a fraction of
a picosecond). Transitions move alike (median of the cells' medians 1.045-1.055). The temperature hardly changes the
ratio: the wiring adds capacitance and resistance, the same at every temperature.

The predictable window of the space report (`reports/space_report.md`, INVx1 and NAND2xp33 at 20 ps, 1 fF) on the
plain netlists (commit 68cd9b7) reached 0.15 V at 17 of the 18 TT flavour-temperatures; on the extracted netlists with
the prediction's C-V decks still rebuilt from the CDL's transistors alone it ended at the top VDD at all 18 (every
prediction 11-21 % fast: the wiring capacitance was missing); with the extraction's capacitors collapsed onto the
CDL's nets (`zapex.cells.netlist.parasitic_caps`) the prediction's median error is 1.4-3.0 % from 0.70 to 0.15 V and
the window reaches 0.15 V at all 18 TT rows (SS 13, FF 15 of 18; plain: 12 and 14). Every weak-inversion figure
carries the model version as an uncertainty (BSIM-CMG 107 over 111 at 0.30 V: 0.68 falling, 0.88 rising; the kit
notes): the space report states it.

## Why no flip-flop at these corners (measured, not solved)

DFFHQNx1_ASAP7_75t_R, clock-to-output deck at 0.30 V, smallest slew and load (`out/failed/85f31ebbb7e7830f/deck.sp`):

| `.temp` | default options | itl1=itl2=10000 (+ gmin/source steps) | + `.nodeset v(QN)` = 0 or VDD | `uic` (no operating point) |
|---|---|---|---|---|
| 25 C | runs | - | - | - |
| -40 C | initial timepoint fails at node qn | fails | fails | runs, but the initialising capture at 28 ps happens before the cell has powered up, so the first measured QN edge is missing (`.measure tq1` out of interval) |
| -55 C | fails | fails | fails | same as -40 C |

The fix is a power-up start with the initialising capture moved after the supply has settled (as the DC transfer
runs do, `reports/swing.py`); it changes every flop deck's timing and was not done in this round. A flop costs
about 8 minutes per corner at -j8 on this machine (`reports/corner_cost.md`).

## Path replay at the cold corners: a power-up start

The flat path deck (`sta/paths.v` through all seven cells) finds no initial operating point at tt_0p30v_m40c,
tt_0p30v_m55c and ss_0p30v_m55c under any rung of the retry ladder (more iterations, gmin/source steps, a
`.nodeset` of the output; ngspice's own transient operating point stops with "timestep too small" at node `n2_1`),
while it converges at 25 C and 125 C. Such a deck now gets one more rung (`zapex.sim.refine.run_refining`,
`power_up=`): the same circuit with every source starting at 0 V, a trivial operating point; the supply, side
inputs and start port rise over half the settling time and the circuit settles for the other half (the window,
at least the slowest-point window `probe_window`, 109 ns at 0.30 V) before the opposite edge and the measured one.
The deck says so in its header (`* Start: power-up ...`); its `.measure` results carry 10 digits (ngspice prints 5,
which is 1 ps at 100 ns into a run). The arc replay (`decks/arc_replay.sp`) has the same rung (AOI22xp5_R at
ss_0p30v_m55c).

Checked where both starts converge (tests/test_verify.py): at tt_0p30v_25c the power-up path deck gives every
stage time of the DC-start deck within 0.1 ps (2 ps step), and the power-up arc replay of NAND2xp33_L the DC
start's delay and transition within 0.1 %. A short settling is not enough: NAND2xp33_L pin A rising at 0.30 V,
25 C, reads 0.6 % short after 0.5 ns of settling, 0.2 % after 2 ns and within 0.01 ps after 8 ns (a node an NMOS
pulls high settles slowly); hence at least `probe_window`. At the cold corners the worst end-to-end error came out
the same (4.9 % at tt_0p30v_m55c, 5.6 % at tt_0p30v_m40c) with a settling of one window (about 12 ns) and of
109 ns.

A failed path or arc replay no longer costs the corner its other checks: the SDF round trip, table sanity, the
other cells' arc replay and the index coverage are still measured, and only the failed gate reads "none measured"
with the deck and reason (`zapex.liberty.verify.verify_corner`).

The end-to-end results per corner, and every other check: `paths.md` here; gated figures: `figures.csv` here; the
misses are rows of `reports/unmet.md`.
