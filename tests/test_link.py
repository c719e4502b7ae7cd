import math
from dataclasses import replace

import numpy as np
import pytest

from majpdac import link
from majpdac.waveform import WaveformError

IDEAL = link.Link(psat_dbm=10.0, phase_error_deg=0.0, imbalance_db=0.0, on_off_db=300.0,
                  tau_rise=0.0, tau_fall=0.0, tau_bpsk=0.0, delay_rise=0.0, delay_fall=0.0,
                  delay_bpsk=0.0, noise_dbm_hz=-400.0)
TYPICAL = replace(IDEAL, phase_error_deg=5.0, imbalance_db=-0.3, on_off_db=30.0,
                  tau_rise=20e-12, tau_fall=15e-12, tau_bpsk=20e-12, delay_rise=10e-12,
                  delay_fall=10e-12, delay_bpsk=30e-12, noise_dbm_hz=-140.0)


def prbs_evm(model, rate=10e9):
    symbols, bpsk = link.prbs_burst()
    decided, evm, _, _ = link.burst(model, symbols, rate, bpsk)
    return sum(a != b for a, b in zip(decided, symbols)), evm


def test_prbs7_period_and_balance():
    bits = link.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    symbols, _ = link.prbs_burst()
    assert len(symbols) == 127
    assert symbols.count("0") == 63 and symbols.count("+") + symbols.count("-") == 64
    assert len({a + b for a, b in zip(symbols, symbols[1:])}) == 9


def test_ideal_link_has_no_error():
    errors, evm = prbs_evm(IDEAL)
    assert errors == 0
    assert evm < 1e-6


def test_phase_error_gives_its_evm():
    # only the - symbols move, each by |e^(j e) - 1| = 2 sin(e / 2)
    symbols, _ = link.prbs_burst()
    share = symbols.count("-") / len(symbols)
    for degrees in (4.0, 12.0):
        _, evm = prbs_evm(replace(IDEAL, phase_error_deg=degrees))
        expected = 100 * math.sqrt(share) * 2 * math.sin(math.radians(degrees) / 2)
        assert evm == pytest.approx(expected, rel=1e-3)


def test_imbalance_gives_its_evm():
    symbols, _ = link.prbs_burst()
    share = symbols.count("-") / len(symbols)
    _, evm = prbs_evm(replace(IDEAL, imbalance_db=-1.0))
    assert evm == pytest.approx(100 * math.sqrt(share) * (1 - 10 ** (-1 / 20)), rel=1e-3)


def test_minus_state_sits_opposite():
    minus = replace(IDEAL, phase_error_deg=10.0, imbalance_db=-2.0).minus
    assert abs(minus) == pytest.approx(10 ** (-2 / 20))
    assert math.degrees(np.angle(minus)) == pytest.approx(-170.0)


@pytest.mark.parametrize("name, small, large", [
    ("phase_error_deg", 2.0, 10.0), ("imbalance_db", -0.1, -1.0), ("on_off_db", 40.0, 15.0),
    ("tau_rise", 10e-12, 40e-12), ("tau_fall", 10e-12, 40e-12), ("tau_bpsk", 10e-12, 40e-12),
    ("noise_dbm_hz", -150.0, -120.0)])
def test_each_figure_moves_evm_its_way(name, small, large):
    _, better = prbs_evm(replace(TYPICAL, **{name: small}))
    _, worse = prbs_evm(replace(TYPICAL, **{name: large}))
    assert worse > better


def test_skew_between_paths_costs_evm():
    # a common delay is taken up by the receiver's sampling phase, a skew is not
    aligned = replace(TYPICAL, delay_rise=30e-12, delay_fall=30e-12, delay_bpsk=55e-12)
    late = replace(aligned, delay_bpsk=95e-12)
    early = replace(aligned, delay_bpsk=5e-12)
    _, base = prbs_evm(aligned)
    assert prbs_evm(late)[1] > base and prbs_evm(early)[1] > base


def test_slow_rise_gives_wrong_symbols_at_twice_the_rate():
    slow = replace(TYPICAL, tau_rise=80e-12)
    assert prbs_evm(slow, 10e9)[0] == 0
    assert prbs_evm(slow, 20e9)[0] > 0


def test_envelope_of_a_rise_is_first_order():
    model = replace(IDEAL, tau_rise=20e-12, delay_rise=5e-12, on_off_db=300.0)
    time, z = link.envelope(model, "+", 10e9)
    moment = 5e-12 + 20e-12
    assert abs(np.interp(moment, time, np.abs(z))) == pytest.approx(1 - math.exp(-1), abs=0.02)
    assert abs(np.interp(4e-12, time, np.abs(z))) < 1e-6


def test_decisions():
    assert link.decide(np.array([0.9, -0.8 + 0.1j, 0.3, -0.45j])) == "+-00"


@pytest.mark.parametrize("change", [
    {"tau_rise": None}, {"tau_rise": "fast"}, {"psat_dbm": float("nan")},
    {"tau_fall": -1e-12}, {"on_off_db": 0.0}, {"noise_dbm_hz": "inf"}])
def test_missing_or_garbled_figures_fail(change):
    figures = {name: getattr(TYPICAL, name) for name in TYPICAL.__dataclass_fields__}
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(WaveformError):
        link.Link.from_figures(figures)


def test_figures_round_trip():
    figures = {name: str(getattr(TYPICAL, name)) for name in TYPICAL.__dataclass_fields__}
    assert link.Link.from_figures(figures) == TYPICAL


def test_bad_sequences_fail():
    with pytest.raises(WaveformError):
        link.envelope(TYPICAL, "+x-", 10e9)
    with pytest.raises(WaveformError):
        link.envelope(TYPICAL, "+0-", 10e9, bpsk=[0, 1])
    with pytest.raises(WaveformError):
        link.evm(np.array([1.0]), "+-")
