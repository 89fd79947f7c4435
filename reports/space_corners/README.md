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

## Path replay at the cold corners (measured, not solved)

The flat path deck (`sta/paths.v` through all seven cells) fails its initial operating point at tt_0p30v_m40c
and tt_0p30v_m55c. It fails under every rung of the retry ladder (more iterations, gmin/source steps, a .nodeset
of the output), while the same deck converges at 25 C and 125 C. `make verify` reports those corners as failed,
with the deck (`out/failed/<key>/deck.sp`), and verifies the others: tt_0p30v_125c has a worst end-to-end error
of 7.3 %. The likely fix, not done, is the power-up start that the DC transfer runs already use.
