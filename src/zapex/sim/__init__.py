"""Simulation core: deck templates, ngspice runner, raw-file reader and deck-hash cache."""
from .rawfile import RawFile, RawPlot, RawFileError, read_raw
from .decks import render_deck, DeckError
from .runner import Job, RunResult, SimulationError, run_job, run_jobs, ngspice_version

__all__ = ["RawFile", "RawPlot", "RawFileError", "read_raw", "render_deck", "DeckError",
           "Job", "RunResult", "SimulationError", "run_job", "run_jobs", "ngspice_version"]
