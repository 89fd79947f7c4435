"""Cell kinds: which characterisation procedure a cell gets, decided from its transistor netlist.

`combinational`: the output is a function of the inputs alone (zapex.cells.characterise).
`flip_flop`: an edge-triggered flop with one data input and one output (zapex.cells.sequential).
`sequential`: history-dependent but not such a flop (latches, scan flops, clock gates, set/reset flops);
no procedure characterises these yet. `other`: no recognised output pin (TIE, DECAP, TAPCELL, fillers).
"""
from __future__ import annotations

from functools import lru_cache

from .function import FunctionError, truth_table
from .netlist import load_cell
from .seqfunc import flop_function

KINDS = ("combinational", "flip_flop", "sequential", "other")


@lru_cache(maxsize=None)
def cell_kind(cell: str) -> str:
    """The kind of a kit cell: combinational if every node is driven for every input vector (static
    CMOS), else a flop if switch-level sequences show one, else sequential."""
    net = load_cell(cell)
    if not net.outputs or not net.inputs:
        return "other"
    try:
        truth_table(net)
        return "combinational"
    except FunctionError:       # a node floats or fights for some input vector: state is held somewhere
        pass
    try:
        flop_function(net)
        return "flip_flop"
    except FunctionError:
        return "sequential"
