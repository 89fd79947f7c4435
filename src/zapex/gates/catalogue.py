"""Every bound ZAPEX states, in one place: the stages take their limits from here.

Fractions are shown in %, times in ps, voltages in mV. The stage that measures each gate is its command.
"""
from __future__ import annotations

from .core import Gate

# the specification's CI check: median error against the kit's shipped timing tables at most 10 % from extracted
# netlists, 25 % from plain ones (the corner list's `netlists`)
SHIPPED_BOUNDS = {"extracted": 0.10, "plain": 0.25}


# kind -> (what is measured, the items its figure is the largest over, label)
_SHIPPED_KINDS = {
    "delay": ("median |ZAPEX/shipped - 1| of a cell's cell_rise/cell_fall entries (combinational and clock-to-output)",
              "cells written", "delay, median"),
    "transition": ("median |ZAPEX/shipped - 1| of a cell's rise/fall_transition entries", "cells written",
                   "transition, median"),
    "capacitance": ("median |ZAPEX/shipped - 1| of a cell's input pin rise/fall_capacitance", "cells written",
                    "pin capacitance, median"),
    "power": ("median |ZAPEX - shipped| / peak |shipped| of a cell's internal_power entries", "cells written with power",
              "internal power, median of peak"),
    "leakage": ("median |ZAPEX/shipped - 1| of a cell's leakage_power per state", "cells written with leakage",
                "leakage, median"),
    "constraint": ("median |ZAPEX - shipped| / peak |shipped| of one setup/hold/min_pulse_width arc's entries",
                   "arcs written", "constraint, median of peak"),
}


def _shipped_gates(prefix: str, netlists: str) -> tuple[Gate, ...]:
    """The kit-table gates of one kind of netlist (`shipped.*`: extracted, the default; `shipped_plain.*`)."""
    return tuple(Gate(f"{prefix}.{kind}", f"{what} at a shipped corner, largest over the {over}, {netlists} netlists",
                      SHIPPED_BOUNDS[netlists], "%", "make verify", accuracy=True, label=label)
                 for kind, (what, over, label) in _SHIPPED_KINDS.items())


_G = (
    # make lib judges each cell of the candidates by the kit's table of the same cell; make verify holds the gate
    # over what is written: per kind, the largest median of an item written (a cell; a flop's constraint arc)
    # (zapex.liberty.against_shipped)
    *_shipped_gates("shipped", "extracted"),
    *_shipped_gates("shipped_plain", "plain"),
    # make devices
    Gate("devices.heldout_4pm", "worst held-out |error| of the 4PM fit over every device and temperature of a "
         "process (on its validity domain)", 0.05, "%", "make devices", accuracy=True, label="4PM held-out, worst"),
    Gate("devices.heldout_acmx", "worst held-out |error| of the extended ACM (ACMX) over every device and "
         "temperature of a process (0..0.70 V, ID >= 1 nA/fin)", 0.05, "%", "make devices", accuracy=True, label="ACMX held-out, worst"),
    Gate("devices.vt0_order", "smallest of VT0(L) - VT0(SL) and VT0(R) - VT0(L) (fitted 4PM) per polarity over "
         "the temperatures of a process: SL < L < R", 0.0, "mV", "make devices", upper=False),
    # make playback, make predict
    Gate("playback.arcs", "worst |t_ACMX/t_BSIM - 1| over every Liberty arc and table point of a corner",
         0.05, "%", "make playback", accuracy=True, label="ACMX playback, worst"),
    Gate("predict.arcs", "worst |t_pred/t_lib - 1| of the integral C dV / I prediction over every Liberty arc "
         "and table point of a corner", 0.10, "%", "make predict"),
    # make verify
    Gate("paths.end_to_end", "worst |OpenSTA/SPICE - 1| of whole-path arrival over the paths, edges and slews "
         "of a corner", 0.10, "%", "make verify", accuracy=True, label="whole paths, worst"),
    Gate("paths.problems", "OpenSTA warnings or errors and end-edge mismatches on the path replay of a corner",
         0, "count", "make verify"),
    Gate("sdf.arrival", "largest |SDF-annotated - Liberty-timed| path arrival (6 decimals in the file, "
         "32-bit floats in OpenSTA)", 1e-16, "ps", "make verify"),
    Gate("sdf.problems", "SDF write/read warnings and cell arcs left unannotated", 0, "count", "make verify"),
    Gate("sanity.falls_with_load", "largest fall of a delay/transition entry below its smaller-load neighbour "
         "(slow-input transition compression excepted)", 0.005, "%", "make verify"),
    Gate("sanity.outlier", "largest miss of a delay/transition entry against both its row and column neighbour "
         "lines", 0.25, "%", "make verify"),
    Gate("replay.on_grid", "worst |table/SPICE - 1| at index points over the corner's tolerance "
         "(10 x the measured step noise), as a ratio", 1.0, "x", "make verify", accuracy=True, label="arc replay on the index, worst"),
    Gate("replay.off_grid", "worst |interpolated table/SPICE - 1| between index points (state arcs)",
         0.05, "%", "make verify", accuracy=True, label="arc replay between index points, worst"),
    Gate("index.outside", "largest share of one cell's output transitions outside its slew index, below the "
         "nominal VDD", 0.05, "%", "make verify"),
    # make gcd: the flow's gcd timed by OpenSTA on the written library and on the kit's (zapex.verify.design)
    Gate("design.arrival", "median |ZAPEX/kit - 1| of the data arrival over a design's endpoints (one check: setup "
         "or hold), timed by OpenSTA on the written library and on the kit's", 0.10, "%", "make gcd", accuracy=True,
         label="design endpoints, median"),
    # make lib (the list's first cells at each Liberty corner), make steps (every default cell at 0.70 V and 0.30 V):
    # the table decks' time step against 320 steps per edge (zapex.cells.step_study); the budget of issue "Table
    # points at a fraction of today's CPU": a few tenths of a percent, where the tables' own accuracy is asked
    Gate("step.delay", "worst |delay - fine| / max(|fine|, 1 ps) of a cell_rise/cell_fall entry against the same "
         "deck at 320 steps per edge", 0.005, "%", "make lib"),
    Gate("step.transition", "worst |transition - fine| / max(|fine|, 1 ps) of a rise/fall_transition entry "
         "against the same deck at 320 steps per edge", 0.005, "%", "make lib"),
    Gate("step.energy", "worst |supply charge - fine| of an edge over the arc's largest |fine| of that edge "
         "(internal energy), against 320 steps per edge", 0.01, "%", "make lib"),
    Gate("step.charge", "worst |pin charge/fine - 1| of an edge (pin capacitance), against 320 steps per edge",
         0.005, "%", "make lib"),
    # make coverage
    Gate("coverage.failed", "kit cells whose characterisation or comparison failed", 0, "count", "make coverage"),
)

GATES: dict[str, Gate] = {g.name: g for g in _G}
ACCURACY: tuple[str, ...] = tuple(g.name for g in _G if g.accuracy)
"""The accuracy gates: a median against the kit's tables, a worst error over points a fit never saw, a worst error
over whole timed paths. Never on the unmet list; an item whose model misses one is left out of what ZAPEX writes
(zapex.gates.judge) and listed by name."""


def shipped_gate(kind: str, netlists: str) -> Gate:
    """The kit-table gate of one kind of entry for the netlists a library was characterised from."""
    return GATES[f"{'shipped' if netlists == 'extracted' else 'shipped_plain'}.{kind}"]
