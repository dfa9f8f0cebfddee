"""Device primitives: rules, shapes, fingered devices, MIM units and guard rings"""

from .capunit import CapUnits
from .guard import GuardRing, IsolatedWell
from .mim import Mim
from .mos import Mos
from .pair import Mirror, Pair
from .shapes import Box, Pin

__all__ = ["Box", "CapUnits", "GuardRing", "IsolatedWell", "Mim", "Mirror", "Mos", "Pair", "Pin"]
