"""Cells: netlists from the kit's CDL, functions and arcs, transient characterisation."""
