# ------------------------------------------------------------------------------
# drosh/primitives/__init__.py      Layout primitives, one module each
# ------------------------------------------------------------------------------

from drosh.primitives.common import MAXIMUM, ParameterError
from drosh.primitives.dnw_island import DnwIsland
from drosh.primitives.guard_ring import RING_WIDTH, GuardRing
from drosh.primitives.mim_array import MimArray
from drosh.primitives.transistor import Transistor, bus, bus_heights

__all__ = ["MAXIMUM", "ParameterError", "DnwIsland", "RING_WIDTH", "GuardRing", "MimArray",
           "Transistor", "bus", "bus_heights"]
