# ------------------------------------------------------------------------------
# drosh/__init__.py      SKY130 layout primitives for precision switching
# ------------------------------------------------------------------------------

from drosh.kit import Kit, KitError
from drosh.primitives import GuardRing, DnwIsland, Transistor, ParameterError
from drosh.cells.switch import SwitchCell

__all__ = ["Kit", "KitError", "GuardRing", "DnwIsland", "Transistor",
           "SwitchCell", "ParameterError"]
