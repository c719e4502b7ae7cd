"""Wake-up time: every block's supply current within 2% of its final value."""

import numpy as np

from .power import mean_over
from .waveform import WaveformError, crossing

TOLERANCE = 0.02


def settled_after(time, current, final_start, final_stop, tolerance=TOLERANCE):
    """Last time before final_start at which the current lies outside the band."""
    final = mean_over(time, current, final_start, final_stop)
    if final == 0:
        raise WaveformError("final current is zero")
    outside = np.abs(current - final) > tolerance * abs(final)
    outside &= time < final_start
    if not outside.any():
        return float(time[0]), final
    return float(time[np.nonzero(outside)[0][-1]]), final


def wake_time(time, currents, release, final_start, final_stop):
    """Worst settling time over the blocks, from the release of power-down."""
    if not currents:
        raise WaveformError("no block currents")
    times = {}
    for name, current in currents.items():
        last, _ = settled_after(time, current, final_start, final_stop)
        times[name] = max(last - release, 0.0)
    return max(times.values()), times


def peak_against_idle(time, current, release, final_start, final_stop):
    """Largest current after the release, and the settled current at the end."""
    after = time >= release
    if not after.any():
        raise WaveformError("no samples after the release")
    idle = mean_over(time, current, final_start, final_stop)
    return float(np.max(current[after])), idle


def ready_delay(time, ready, release, threshold):
    """Time from the release to ready's first rise through threshold."""
    return crossing(time, ready, threshold, rising=True, after=release) - release
