"""Three-state burst demodulator: +Psat, 0 and -Psat from the carrier envelope."""

import numpy as np

from .envelope import sliding
from .waveform import WaveformError

STATES = "+0-"


def decide(time, differential, frequency, first_symbol, symbol_period, count,
           pilot=0, window=(0.5, 0.95), threshold=0.5):
    """One decision per symbol from the mean envelope late in the symbol.

    The pilot symbol is known to be +Psat. It gives the reference phase and
    amplitude. A symbol whose amplitude is below threshold times the pilot's
    is 0, else its sign against the pilot's phase picks + or -. Deciding late
    in the symbol absorbs the BPSK-to-OOK skew of the data path.
    """
    if count < 1 or not 0 <= pilot < count:
        raise WaveformError("bad symbol count or pilot index")
    stop = first_symbol + count * symbol_period
    period = 1.0 / frequency
    centre, z = sliding(time, differential, frequency,
                        first_symbol - period, stop + period)
    means = []
    for index in range(count):
        start = first_symbol + (index + window[0]) * symbol_period
        end = first_symbol + (index + window[1]) * symbol_period
        inside = (centre >= start) & (centre <= end)
        if not np.any(inside):
            raise WaveformError(f"symbol {index} has no envelope samples")
        means.append(np.mean(z[inside]))
    reference = means[pilot]
    if abs(reference) == 0:
        raise WaveformError("pilot symbol has no carrier")
    symbols = []
    for value in means:
        if abs(value) < threshold * abs(reference):
            symbols.append("0")
        elif (value * np.conj(reference)).real > 0:
            symbols.append("+")
        else:
            symbols.append("-")
    return "".join(symbols), np.array(means)


def errors(decided, expected):
    if len(decided) != len(expected) or set(expected) - set(STATES):
        raise WaveformError("decided and expected sequences differ in form")
    return sum(a != b for a, b in zip(decided, expected))
