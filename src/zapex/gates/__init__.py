"""Gates: every bound as a limit a measured figure passes or fails, and the one list of figures not yet met."""
from .catalogue import GATES
from .core import Figure, Gate, GateError, check, read_unmet, reconcile, record, recorded, unmet_path

__all__ = ["GATES", "Figure", "Gate", "GateError", "check", "read_unmet", "reconcile", "record",
           "recorded", "unmet_path"]
