# ------------------------------------------------------------------------------
# drosh/primitives/__init__.py      Layout primitives, one module each
# ------------------------------------------------------------------------------

from drosh.primitives.common import MAXIMUM, ParameterError
from drosh.primitives.dnw_island import DnwIsland
from drosh.primitives.guard_ring import RING_WIDTH, GuardRing, RingAround
from drosh.primitives.shielded_route import RoutedCell, ShieldedRoute
from drosh.primitives.transistor import Transistor, bus, bus_heights

__all__ = ["MAXIMUM", "ParameterError", "DnwIsland", "RING_WIDTH", "GuardRing", "RingAround",
           "RoutedCell", "ShieldedRoute", "Transistor", "bus", "bus_heights"]
