"""Three-state link model: the transmitter's output envelope at baseband.

The output is z(t) = a(t) p(t), normalised so that a held + symbol is 1. The
OOK path gives the amplitude a(t), which follows its target (1 when on, the
off floor when off) as a first-order lag, with its own time constant and delay
for rising and falling edges. The BPSK path gives the phasor p(t), which moves
in a straight line between the + state (1) and the - state (g e^(j(pi + e)),
with the amplitude imbalance g and the phase error e), again as a first-order
lag behind a delay. Noise is added at each decision from the output noise
floor in a bandwidth of the symbol rate. A receiver samples every symbol at
one phase of the symbol clock, the one that gives the smallest EVM, and
decides 0 below half the on amplitude, else + or - by the sign along +.
"""

import math
from dataclasses import dataclass, fields

import numpy as np

from .waveform import WaveformError

# data at the pins: BPSK leads OOK as in the burst bench
BPSK_LEAD = 25e-12
STEP = 0.25e-12
GUARD_SYMBOLS = 3
DECISION_THRESHOLD = 0.5
NOISE_SEED = 1


@dataclass(frozen=True)
class Link:
    """Figures of block runs at one corner, times in seconds."""
    psat_dbm: float
    phase_error_deg: float
    imbalance_db: float
    on_off_db: float
    tau_rise: float
    tau_fall: float
    tau_bpsk: float
    delay_rise: float
    delay_fall: float
    delay_bpsk: float
    noise_dbm_hz: float

    @classmethod
    def from_figures(cls, figures):
        """A link from a mapping of figure names to numbers; any missing or bad one fails."""
        values = {}
        for field in fields(cls):
            if field.name not in figures:
                raise WaveformError(f"block figure {field.name} is missing")
            try:
                value = float(figures[field.name])
            except (TypeError, ValueError):
                raise WaveformError(f"block figure {field.name} is not a number: "
                                    f"{figures[field.name]!r}") from None
            if not math.isfinite(value):
                raise WaveformError(f"block figure {field.name} is not finite")
            values[field.name] = value
        for name in ("tau_rise", "tau_fall", "tau_bpsk", "delay_rise", "delay_fall",
                     "delay_bpsk"):
            if values[name] < 0:
                raise WaveformError(f"block figure {name} is negative")
        if values["on_off_db"] <= 0:
            raise WaveformError("on/off ratio must be positive")
        return cls(**values)

    @property
    def minus(self):
        gain = 10 ** (self.imbalance_db / 20)
        return gain * np.exp(1j * (np.pi + np.radians(self.phase_error_deg)))

    @property
    def floor(self):
        return 10 ** (-self.on_off_db / 20)

    def noise_share(self, rate):
        """Noise power in a bandwidth of the symbol rate, over Psat."""
        return 10 ** ((self.noise_dbm_hz + 10 * math.log10(rate) - self.psat_dbm) / 10)


def prbs7(count=127, seed=0x7F):
    """PRBS-7 bits, x^7 + x^6 + 1."""
    state, bits = seed & 0x7F, []
    if state == 0:
        raise WaveformError("PRBS-7 seed must not be zero")
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def prbs_burst(count=127):
    """Symbols and BPSK bits of a PRBS-7 burst: OOK from the sequence, BPSK from
    the same sequence half a period on, so the BPSK pins also move under a 0."""
    bits = prbs7(127)
    ook = [bits[index % 127] for index in range(count)]
    bpsk = [bits[(index + 63) % 127] for index in range(count)]
    symbols = "".join(("-" if flip else "+") if on else "0" for on, flip in zip(ook, bpsk))
    return symbols, bpsk


def pin_bits(symbols, bpsk=None):
    """OOK and BPSK bits of each symbol; a 0 takes its BPSK bit from bpsk, or
    else keeps the one before."""
    ook, flips, last = [], [], False
    for index, symbol in enumerate(symbols):
        ook.append(symbol != "0")
        if symbol == "0":
            last = bool(bpsk[index]) if bpsk is not None else last
        else:
            last = symbol == "-"
        flips.append(last)
    return ook, flips


def lag(target, tau_up, tau_down, step, start):
    """First-order lag of a real target, with its own time constant each way."""
    alpha_up = 1.0 if tau_up == 0 else -math.expm1(-step / tau_up)
    alpha_down = 1.0 if tau_down == 0 else -math.expm1(-step / tau_down)
    out = np.empty_like(target)
    value = start
    for index, goal in enumerate(target):
        value += (goal - value) * (alpha_up if goal > value else alpha_down)
        out[index] = value
    return out


def lag_complex(target, tau, step, start):
    alpha = 1.0 if tau == 0 else -math.expm1(-step / tau)
    out = np.empty_like(target)
    value = start
    for index, goal in enumerate(target):
        value += (goal - value) * alpha
        out[index] = value
    return out


def envelope(link, symbols, rate, bpsk=None, lead=BPSK_LEAD, step=STEP):
    """Output envelope z(t) of a symbol sequence, with guard symbols of 0 around it.

    Symbol k occupies [k T, (k + 1) T] at the OOK pins, T = 1 / rate, and the
    BPSK pins change lead earlier.
    """
    if rate <= 0 or not symbols or set(symbols) - set("+0-"):
        raise WaveformError("bad symbol rate or sequence")
    period = 1.0 / rate
    if bpsk is not None and len(bpsk) != len(symbols):
        raise WaveformError("BPSK bits and symbols differ in count")
    padded = "0" * GUARD_SYMBOLS + symbols + "0" * GUARD_SYMBOLS
    guard = [False] * GUARD_SYMBOLS
    ook, flips = pin_bits(padded, None if bpsk is None else guard + list(bpsk) + guard)
    time = np.arange(-GUARD_SYMBOLS * period, (len(symbols) + GUARD_SYMBOLS) * period, step)
    edges = -GUARD_SYMBOLS * period + period * np.arange(len(padded))

    # OOK target: each edge reaches the output after its own delay
    on = np.array(ook)
    amplitude_target = np.full(time.shape, link.floor)
    for number in range(len(padded)):
        delay = link.delay_rise if on[number] else link.delay_fall
        amplitude_target[time >= edges[number] + delay] = 1.0 if on[number] else link.floor
    amplitude = lag(amplitude_target, link.tau_rise, link.tau_fall, step, link.floor)

    # BPSK target: pins lead, then the path delay
    phasor_target = np.full(time.shape, 1.0 + 0j)
    for number in range(len(padded)):
        state = link.minus if flips[number] else 1.0 + 0j
        phasor_target[time >= edges[number] - lead + link.delay_bpsk] = state
    phasor = lag_complex(phasor_target, link.tau_bpsk, step, phasor_target[0])
    return time, amplitude * phasor


def decide(samples, threshold=DECISION_THRESHOLD):
    states = []
    for value in samples:
        if abs(value) < threshold:
            states.append("0")
        else:
            states.append("+" if value.real > 0 else "-")
    return "".join(states)


def ideal(symbols):
    return np.array([{"+": 1.0, "0": 0.0, "-": -1.0}[symbol] for symbol in symbols])


def evm(samples, symbols):
    """RMS error vector over the on amplitude, in percent."""
    if len(samples) != len(symbols):
        raise WaveformError("samples and symbols differ in count")
    return 100.0 * math.sqrt(np.mean(np.abs(np.asarray(samples) - ideal(symbols)) ** 2))


def sample(time, z, symbols, rate, phase):
    period = 1.0 / rate
    moments = period * np.arange(len(symbols)) + phase
    return np.interp(moments, time, z.real) + 1j * np.interp(moments, time, z.imag)


def burst(link, symbols, rate, bpsk=None, lead=BPSK_LEAD, phases=200, seed=NOISE_SEED):
    """Decided states, EVM in percent, decision phase and noisy samples of a burst.

    The decision phase is scanned over two symbol periods after each symbol's
    start at the OOK pins and the one with the smallest EVM is kept; noise is
    drawn after that choice from a fixed seed.
    """
    time, z = envelope(link, symbols, rate, bpsk, lead)
    period = 1.0 / rate
    best = None
    for phase in np.linspace(0.0, 2 * period, phases, endpoint=False):
        clean = sample(time, z, symbols, rate, phase)
        error = evm(clean, symbols)
        if best is None or error < best[0]:
            best = (error, phase, clean)
    _, phase, clean = best
    generator = np.random.default_rng(seed)
    sigma = math.sqrt(link.noise_share(rate) / 2)
    noisy = clean + sigma * (generator.standard_normal(len(clean))
                             + 1j * generator.standard_normal(len(clean)))
    return decide(noisy), evm(noisy, symbols), phase, noisy
