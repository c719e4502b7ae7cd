"""Edwards-Sinsky mu-factor of a two-port from its S-parameters."""

import numpy as np

from .waveform import WaveformError


def mu_factor(s11, s12, s21, s22):
    """mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|); mu > 1 is unconditional."""
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    if not (s11.shape == s12.shape == s21.shape == s22.shape) or s11.size == 0:
        raise WaveformError("S-parameter vectors differ in length or are empty")
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
