"""Every bound ZAPEX states, in one place: the stages take their limits from here.

Fractions are shown in %, times in ps, voltages in mV. The stage that measures each gate is its command.
"""
from __future__ import annotations

from .core import Gate

SHIPPED_BOUND = 0.25   # the mission: median |error| against the kit's own tables, plain netlists

_G = (
    # make lib: the written library against the shipped one of its process (zapex.liberty.against_shipped)
    Gate("shipped.delay", "median |ZAPEX/shipped - 1| of cell_rise/cell_fall entries (combinational and "
         "clock-to-output) at a shipped corner", SHIPPED_BOUND, "%", "make lib"),
    Gate("shipped.transition", "median |ZAPEX/shipped - 1| of rise/fall_transition entries at a shipped corner",
         SHIPPED_BOUND, "%", "make lib"),
    Gate("shipped.capacitance", "median |ZAPEX/shipped - 1| of input pin rise/fall_capacitance at a shipped corner",
         SHIPPED_BOUND, "%", "make lib"),
    Gate("shipped.power", "median |ZAPEX - shipped| / peak |shipped| of internal_power entries at a shipped corner",
         SHIPPED_BOUND, "%", "make lib"),
    Gate("shipped.leakage", "median |ZAPEX/shipped - 1| of leakage_power per state at a shipped corner",
         SHIPPED_BOUND, "%", "make lib"),
    Gate("shipped.constraint", "median |ZAPEX - shipped| / peak |shipped| of setup/hold/min_pulse_width entries "
         "at a shipped corner", SHIPPED_BOUND, "%", "make lib"),
    # make devices
    Gate("devices.heldout_4pm", "worst held-out |error| of the 4PM fit over every device and temperature of a "
         "process (on its validity domain)", 0.05, "%", "make devices"),
    Gate("devices.heldout_acmx", "worst held-out |error| of the extended ACM (ACMX) over every device and "
         "temperature of a process (0..0.70 V, ID >= 1 nA/fin)", 0.05, "%", "make devices"),
    Gate("devices.vt0_order", "smallest of VT0(L) - VT0(SL) and VT0(R) - VT0(L) (fitted 4PM) per polarity over "
         "the temperatures of a process: SL < L < R", 0.0, "mV", "make devices", upper=False),
    # make playback, make predict
    Gate("playback.arcs", "worst |t_ACMX/t_BSIM - 1| over every Liberty arc and table point of a corner",
         0.05, "%", "make playback"),
    Gate("predict.arcs", "worst |t_pred/t_lib - 1| of the integral C dV / I prediction over every Liberty arc "
         "and table point of a corner", 0.10, "%", "make predict"),
    # make verify
    Gate("paths.end_to_end", "worst |OpenSTA/SPICE - 1| of whole-path arrival over the paths, edges and slews "
         "of a corner", 0.10, "%", "make verify"),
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
         "(10 x the measured step noise), as a ratio", 1.0, "x", "make verify"),
    Gate("replay.off_grid", "worst |interpolated table/SPICE - 1| between index points (state arcs)",
         0.05, "%", "make verify"),
    Gate("index.outside", "largest share of one cell's output transitions outside its slew index, below the "
         "nominal VDD", 0.05, "%", "make verify"),
    # make coverage
    Gate("coverage.failed", "kit cells whose characterisation or comparison failed", 0, "count", "make coverage"),
)

GATES: dict[str, Gate] = {g.name: g for g in _G}
