# ------------------------------------------------------------------------------
# __init__.py    blocks drawn from the design files
# ------------------------------------------------------------------------------

from .pa_bias import PaBias
from .pa_core import PaCore
from .pa_driver import PaDriver

BLOCKS = {"pa_core": PaCore, "pa_bias": PaBias, "pa_driver": PaDriver}
