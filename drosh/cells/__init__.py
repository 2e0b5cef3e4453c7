# ------------------------------------------------------------------------------
# drosh/cells/__init__.py      Cells composed of primitives, one module each
# ------------------------------------------------------------------------------

from drosh.cells.switch import SwitchCell

__all__ = ["SwitchCell"]
