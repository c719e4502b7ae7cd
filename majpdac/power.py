"""Output power, DC power and supply currents."""

import math

import numpy as np

from .envelope import fundamental
from .waveform import WaveformError

LOAD_OHMS = 50.0


def dbm(watts):
    if watts <= 0:
        raise WaveformError("power must be positive to be given in dBm")
    return 10.0 * math.log10(watts / 1e-3)


def carrier_power(time, differential, frequency, start, stop, load=LOAD_OHMS):
    """Power of the carrier in the differential load, from its fundamental."""
    amplitude = abs(fundamental(time, differential, frequency, start, stop))
    return amplitude ** 2 / (2.0 * load)


def mean_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"no samples between {start:.4g} and {stop:.4g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])

