# ------------------------------------------------------------------------------
# __init__.py    primitive generators, found by cell name
# ------------------------------------------------------------------------------

from ..params import ParameterError
from .cmim_array import CmimArray
from .guard_ring import GuardRing
from .mirror import Mirror
from .pair_common_centroid import PairCommonCentroid
from .pair_interdigitated import PairInterdigitated
from .rf_nmos import RfNmos
from .rppd_array import RppdArray

GENERATORS = {"rf_nmos": RfNmos, "guard_ring": GuardRing, "rppd_array": RppdArray, "mirror": Mirror,
              "cmim_array": CmimArray,
              "pair_common_centroid": PairCommonCentroid, "pair_interdigitated": PairInterdigitated}


def from_name(name):
    """The generator instance that a cell name stands for."""
    for prefix, generator in GENERATORS.items():
        if name.startswith(prefix + "_"):
            return generator.from_name(name)
    raise ParameterError(f"{name} names no primitive of this library ({', '.join(GENERATORS)})")


class Cells:
    """Draws each named cell once per layout, and keeps every generator drawn."""

    def __init__(self):
        self.drawn = {}

    def get(self, layout, generator):
        existing = layout.cell(generator.name)
        if existing is not None:
            return existing
        self.drawn[generator.name] = generator
        return generator.draw(layout, self)
