import math

import numpy as np
import pytest

from majpdac import model
from majpdac.waveform import WaveformError


def step(time, start, delay, tau, initial, final):
    moving = np.clip(time - start - delay, 0.0, None)
    return final + (initial - final) * np.exp(-moving / tau)


@pytest.mark.parametrize("initial, final", [(0.05, 1.0), (1.0, 0.05), (1.0, -0.9)])
def test_first_order_step_gives_its_tau_and_delay(initial, final):
    time = np.arange(0.0, 400e-12, 0.1e-12)
    value = step(time, 50e-12, 12e-12, 23e-12, initial, final)
    tau, delay = model.first_order(time, value, 50e-12, initial, final)
    assert tau == pytest.approx(23e-12, rel=0.01)
    assert delay == pytest.approx(12e-12, abs=0.3e-12)


def test_first_order_tells_slow_from_fast():
    time = np.arange(0.0, 400e-12, 0.1e-12)
    fast = model.first_order(time, step(time, 0, 0, 10e-12, 0, 1), 0, 0, 1)[0]
    slow = model.first_order(time, step(time, 0, 0, 20e-12, 0, 1), 0, 0, 1)[0]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_first_order_fails_on_a_step_that_never_arrives():
    time = np.arange(0.0, 100e-12, 0.1e-12)
    with pytest.raises(WaveformError):
        model.first_order(time, step(time, 0, 0, 200e-12, 0, 1), 0, 0, 1)
    with pytest.raises(WaveformError):
        model.first_order(time, np.ones_like(time), 0, 1, 1)


def test_parallel_load_of_r_and_c():
    omega = 2 * math.pi * 84e9
    resistance, capacitance = 40.0, 100e-15
    impedance = 1 / (1 / resistance + 1j * omega * capacitance)
    r, b = model.parallel_load(impedance)
    assert r == pytest.approx(resistance)
    assert b / omega == pytest.approx(capacitance)
    r, b = model.parallel_load(1 / (1 / resistance + 1 / (1j * omega * 200e-12)))
    assert b < 0
    with pytest.raises(WaveformError):
        model.parallel_load(-10 + 5j)


LEVELS = [(1e-3, 4e-3, 30 + 0j), (4e-3, 16e-3, 20 + 0j), (16e-3, 25e-3, 10 + 10j)]


def test_at_input_interpolates_in_db():
    collector, impedance = model.at_input(LEVELS, 2e-3)
    assert collector == pytest.approx(8e-3, rel=1e-6)
    assert impedance == pytest.approx(25 + 0j)
    assert model.at_input(LEVELS, 16e-3)[0] == pytest.approx(25e-3)


def test_at_input_outside_the_sweep_fails():
    for power in (0.5e-3, 20e-3):
        with pytest.raises(WaveformError):
            model.at_input(LEVELS, power)


def test_read_pairs(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text("pin = 0.004\npout = 2.7E-03\n")
    assert model.read_pairs(path, ("pin", "pout")) == {"pin": 0.004, "pout": 0.0027}
    path.write_text("pin = 0.004\npout = \n")
    with pytest.raises(WaveformError):
        model.read_pairs(path, ("pin", "pout"))
    path.write_text("pin = 0.004\n")
    with pytest.raises(WaveformError):
        model.read_pairs(path, ("pin", "pout"))
    with pytest.raises(WaveformError):
        model.read_pairs(tmp_path / "none.txt", ("pin",))


def test_read_pairs_refuses_a_numpy_repr(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("tau_rise = np.float64(1.5e-11)\n")
    with pytest.raises(WaveformError):
        model.read_pairs(path, ("tau_rise",))


def test_report_needs_every_figure():
    with pytest.raises(WaveformError):
        model.report({"psat_dbm": 10.0, "psat_transistor_dbm": 10.5})


def test_slowest_takes_the_worse_step_in_either_order():
    fast, slow = (10e-12, 30e-12), (25e-12, 5e-12)
    assert model.slowest([fast, slow]) == (25e-12, 30e-12)
    assert model.slowest([slow, fast]) == (25e-12, 30e-12)
    with pytest.raises(WaveformError):
        model.slowest([])


FIGURES = {"psat_dbm": 12.0, "psat_transistor_dbm": 12.5, "phase_error_deg": 3.0,
           "imbalance_db": -0.2, "on_off_db": 35.0, "tau_rise": 15e-12, "tau_fall": 12e-12,
           "tau_bpsk": 16e-12, "delay_rise": 30e-12, "delay_fall": 20e-12,
           "delay_bpsk": 30e-12, "noise_dbm_hz": -133.0, "drive_dbm": 2.0,
           "collector_dbm": 13.6, "output_transformer_db": -1.6, "resistor_noise_ratio": 1.0}


def test_psat_error_is_the_distance_either_way():
    above = model.report(dict(FIGURES, psat_dbm=13.25))
    below = model.report(dict(FIGURES, psat_dbm=11.75))
    assert above["psat_error_db"] == pytest.approx(0.75)
    assert below["psat_error_db"] == pytest.approx(0.75)


def test_report_of_a_good_link():
    shown = model.report(FIGURES)
    assert shown["symbol_errors"] == 0
    assert 0 < shown["evm_10g_pct"] < shown["evm_20g_pct"]
    assert shown["skew_ps"] == pytest.approx(30 - 25 - 30)
