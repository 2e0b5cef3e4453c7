# ------------------------------------------------------------------------------
# drosh/primitives/__init__.py      Layout primitives, one module each
# ------------------------------------------------------------------------------

from drosh.primitives.common import MAXIMUM, ParameterError
from drosh.primitives.dnw_island import DnwIsland
from drosh.primitives.guard_ring import RING_WIDTH, GuardRing, RingAround
from drosh.primitives.mim_array import MimArray
from drosh.primitives.pair_row import PairRow
from drosh.primitives.poly_resistor import PolyResistor
from drosh.primitives.shielded_route import RoutedCell, ShieldedRoute
from drosh.primitives.switch_pair import SwitchPair
from drosh.primitives.transistor import Transistor, bus, bus_heights

__all__ = ["MAXIMUM", "ParameterError", "DnwIsland", "RING_WIDTH", "GuardRing", "MimArray",
           "PairRow", "PolyResistor", "RingAround", "RoutedCell", "ShieldedRoute", "SwitchPair", "Transistor",
           "bus", "bus_heights"]
