"""Settling of the carrier envelope after OOK edges."""

import math

import numpy as np

from .waveform import WaveformError

WITHIN_DB = 1.0
FLOOR_DB = 30.0


def edge_settle(centre, magnitude, edge, next_edge, rising, on_level,
                final_share=0.1):
    """Time from an OOK edge until the envelope stays settled, up to the next edge.

    Rising: within 1 dB of the final on level. Falling: within 1 dB above a
    floor that is the final off level or 30 dB below the on level, the higher.
    The final level is the mean over the last share of the interval.
    """
    inside = (centre >= edge) & (centre < next_edge)
    if np.count_nonzero(inside) < 8:
        raise WaveformError(f"edge at {edge:.4g} s: too few envelope samples")
    times, levels = centre[inside], magnitude[inside]
    tail = times >= next_edge - final_share * (next_edge - edge)
    final = float(np.mean(levels[tail]))
    limit = 10.0 ** (WITHIN_DB / 20.0)
    if rising:
        if final <= 0:
            raise WaveformError(f"edge at {edge:.4g} s: no carrier after a rising edge")
        bad = (levels > final * limit) | (levels < final / limit)
    else:
        floor = max(final, on_level * 10.0 ** (-FLOOR_DB / 20.0))
        bad = levels > floor * limit
    if bad[tail].any():
        raise WaveformError(f"edge at {edge:.4g} s: envelope not settled before the next edge")
    if not bad.any():
        return 0.0
    last = times[np.nonzero(bad)[0][-1]]
    return float(last - edge)


def worst(values):
    if not values:
        raise WaveformError("no edges measured")
    return max(values)


def db(ratio):
    return 20.0 * math.log10(ratio)
