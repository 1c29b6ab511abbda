# ============================================================================
# conversion.py    reading to temperature and one-point trim
# ============================================================================

import math

from .constants import ALPHA, N0

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN           = 273.15
T_REFERENCE      = 300.15
LN16             = math.log(16.0)
LSB_VOLT         = (0.264 - 0.136) / 512
TRIM_CELSIUS     = 27.0


def ideality(kelvin):
    return N0 * (1.0 + ALPHA * (kelvin - T_REFERENCE))


def temperature_to_reading(celsius, gain=1.0, lsb=LSB_VOLT):
    kelvin = celsius + KELVIN
    return gain * ideality(kelvin) * BOLTZMANN_OVER_Q * LN16 * kelvin / lsb


def reading_to_temperature(reading, gain=1.0, lsb=LSB_VOLT):
    """Solve reading * lsb = gain * n(T) * (k/q) * ln16 * T for T in Celsius."""
    reading = float(reading)
    if not math.isfinite(reading) or reading <= 0.0:
        raise ValueError(f"reading must be a positive number of LSB, got {reading!r}")
    if not math.isfinite(gain) or gain <= 0.0:
        raise ValueError(f"gain must be positive, got {gain!r}")

    # n0 * (1 + alpha * (T - Tref)) * T = volts / (gain * k/q * ln16)
    target = reading * lsb / (gain * BOLTZMANN_OVER_Q * LN16 * N0)
    linear = 1.0 - ALPHA * T_REFERENCE
    if ALPHA == 0.0:
        kelvin = target / linear
    else:
        kelvin = (-linear + math.sqrt(linear * linear + 4.0 * ALPHA * target)) / (2.0 * ALPHA)
    return kelvin - KELVIN


def trim_gain(reading_at_trim, celsius=TRIM_CELSIUS, lsb=LSB_VOLT):
    """Gain that makes the trim reading convert to the trim temperature."""
    ideal = temperature_to_reading(celsius, 1.0, lsb)
    reading = float(reading_at_trim)
    if not math.isfinite(reading) or reading <= 0.0:
        raise ValueError(f"trim reading must be a positive number of LSB, got {reading!r}")
    return reading / ideal


def temperature_to_level(celsius, gain=1.0, lsb=LSB_VOLT):
    """Monitor threshold for a temperature, in result units. result is 2D, so
    the level is twice the reading, rounded to a whole unit."""
    return round(2.0 * temperature_to_reading(celsius, gain, lsb))
