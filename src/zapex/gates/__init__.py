"""Gates: every bound as a limit a measured figure passes or fails, and the one list of figures not yet met."""
from .catalogue import GATES, SHIPPED_BOUND
from .core import Figure, Gate, GateError, check, read_unmet, reconcile, record, recorded, unmet_path

__all__ = ["GATES", "SHIPPED_BOUND", "Figure", "Gate", "GateError", "check", "read_unmet", "reconcile", "record",
           "recorded", "unmet_path"]
