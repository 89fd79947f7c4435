# Reduced-VDD Liberty across temperature (`make space`)

Regenerate: `make space` (corner list `corners/space.corners`: tt_0p30v_m55c, tt_0p30v_m40c, tt_0p30v_125c,
ss_0p30v_m55c, ff_0p30v_125c; the seven combinational cells). Libraries: `out/lib/zapex_<corner>.lib`, samples in
`lib/` here; `liberty_build.md` and `paths.md` here are written by the same stages as in the default run. OpenSTA and Yosys read every
library with no warning: `sta` PASS at all five corners (`out/reports/sta_<corner>.txt`).
tt_0p30v_m55c and ss_0p30v_m55c lie below the kit's qualified -40 C: **extrapolated**, and every file and cell
header says so. No shipped library exists at these corners, so there is no shipped comparison; the check is the
path replay against flat ngspice (`paths.md`) and the table sanity.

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
