"""Carrier envelope and phase over a sliding one-cycle window."""

import numpy as np

from .waveform import WaveformError, uniform

SAMPLES_PER_CYCLE = 64


def mixed(time, value, frequency, start, stop):
    """Waveform on a grid of T / SAMPLES_PER_CYCLE, mixed down by e^(-j w t)."""
    step = 1.0 / frequency / SAMPLES_PER_CYCLE
    grid, samples = uniform(time, value, step, start, stop)
    return grid, samples * np.exp(-2j * np.pi * frequency * grid)


def sliding(time, value, frequency, start, stop):
    """Complex envelope z(t) = (2/T) * integral over [t - T/2, t + T/2] of v e^(-j w t).

    A pure carrier A cos(w t + phi) gives z = A e^(j phi) at every t. The result
    covers [start + T/2, stop - T/2] on a grid of T / SAMPLES_PER_CYCLE.
    """
    if frequency <= 0:
        raise WaveformError("carrier frequency must be positive")
    grid, baseband = mixed(time, value, frequency, start, stop)
    if len(grid) <= SAMPLES_PER_CYCLE:
        raise WaveformError("window shorter than one carrier cycle")
    # trapezoid over exactly one cycle, by a running sum
    weights = np.full(SAMPLES_PER_CYCLE + 1, 1.0)
    weights[0] = weights[-1] = 0.5
    z = np.convolve(baseband, weights, mode="valid") * 2.0 / SAMPLES_PER_CYCLE
    centre = grid[SAMPLES_PER_CYCLE // 2: SAMPLES_PER_CYCLE // 2 + len(z)]
    return centre, z


def fundamental(time, value, frequency, start, stop):
    """Complex amplitude of the carrier over a whole number of cycles in [start, stop]."""
    period = 1.0 / frequency
    cycles = int(np.floor((stop - start) / period + 1e-9))
    if cycles < 1:
        raise WaveformError("window shorter than one carrier cycle")
    stop = start + cycles * period
    grid, baseband = mixed(time, value, frequency, start, stop)
    return 2.0 * np.trapezoid(baseband, grid) / (stop - start)
