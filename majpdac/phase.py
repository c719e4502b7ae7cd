"""Phase error between the two BPSK states."""

import cmath
import math

from .waveform import WaveformError


def phase_error_deg(plus, minus):
    """Departure from 180 degrees between two complex carrier amplitudes."""
    if abs(plus) == 0 or abs(minus) == 0:
        raise WaveformError("a BPSK state has no carrier")
    difference = math.degrees(cmath.phase(minus / plus))
    return abs(180.0 - abs(difference))


def imbalance_db(plus, minus):
    return 20.0 * math.log10(abs(minus) / abs(plus))
