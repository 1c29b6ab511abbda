# ============================================================================
# __init__.py    code-to-temperature conversion of the sensor
# ============================================================================

from .conversion import (
    BOLTZMANN_OVER_Q, LSB_VOLT, ideality, reading_to_temperature,
    temperature_to_reading, trim_gain,
)
from .logfile import FigureError, read_figures

__all__ = [
    "BOLTZMANN_OVER_Q", "LSB_VOLT", "ideality", "reading_to_temperature",
    "temperature_to_reading", "trim_gain", "FigureError", "read_figures",
]
