import math

import numpy as np
import pytest

from majpdac import pa_drive
from majpdac.waveform import WaveformError, read_table

F = pa_drive.LO_FREQUENCY
STEP = 0.25e-12

PA_CORE = """.subckt pa_core in_p in_n vb out_p out_n ook_p ook_n ibias en pdk pdk_b keep vcc vss
xq1 mid_p in_p vss vss npn13g2 nx=10
xq2 out_p ub mid_p vss npn13g2 nx=8
.ends
"""
DEVICES = [("xpa.xq1", "xpa.mid_p", "pa_in_p", "0"), ("xpa.xq2", "pa_p", "xpa.ub", "xpa.mid_p")]


def synthetic_run(on_stop, run_stop, upper_peak, upper_at, out_amplitude):
    """A run of the two devices above: the lower one at 1.6 V with 0.8 V of
    carrier, the upper one at 1.5 V with 1.0 V of carrier and one spike to
    upper_peak at upper_at, and a carrier of out_amplitude at the output."""
    time = np.arange(0, run_stop + STEP / 2, STEP)
    carrier = np.sin(2 * np.pi * F * time)
    middle = 1.6 + 0.8 * carrier
    collector = middle + 1.5 + 1.0 * carrier
    spike = np.argmin(np.abs(time - upper_at))
    collector[spike] = middle[spike] + upper_peak
    rise = 30.0 * (1.0 - np.exp(-time / pa_drive.THERMAL_TAU))
    return {
        "time": time,
        "v(xpa.mid_p)": middle,
        "v(pa_p)": collector,
        "v(xpa.xq1.t)": rise,
        "v(xpa.xq2.t)": 0.5 * rise,
        "v(out_p)": 0.5 * out_amplitude * carrier,
        "v(out_n)": -0.5 * out_amplitude * carrier,
        "i(vvcc)": np.full_like(time, -0.06),
    }


@pytest.fixture
def short_run(monkeypatch):
    monkeypatch.setattr(pa_drive, "OOK_OFF", 1.5e-9)
    monkeypatch.setattr(pa_drive, "RUN_END", 2.5e-9)
    monkeypatch.setattr(pa_drive, "SETTLE_WINDOW", 0.45e-9)
    return synthetic_run(1.5e-9, 2.5e-9, 3.05, 2.0e-9, 2.0)


def test_peak_vce_known_answer(short_run):
    volts, device, moment = pa_drive.peak_vce(DEVICES, short_run, 1.5e-9, 2.5e-9)
    assert volts == pytest.approx(3.05)
    assert device == "xpa.xq2"
    assert moment == pytest.approx(2.0e-9, abs=STEP)

    # before the spike the upper device peaks at 1.5 + 1.0 V
    volts, device, _ = pa_drive.peak_vce(DEVICES, short_run, 0.0, 1.5e-9)
    assert volts == pytest.approx(2.5, abs=1e-3)
    assert device == "xpa.xq2"


def test_peak_vce_counts_a_reverse_voltage():
    time = np.arange(0, 50e-12, STEP)
    table = {"time": time, "v(c)": -2.7 * np.sin(2 * np.pi * F * time), "v(e)": np.zeros_like(time)}
    volts, device, _ = pa_drive.peak_vce([("xq", "c", "b", "e")], table, 0.0, 50e-12)
    assert volts == pytest.approx(2.7, abs=1e-3)
    assert device == "xq"


def test_figures_from_a_synthetic_run(short_run):
    result = pa_drive.figures(DEVICES, ["xpa.xq1.t", "xpa.xq2.t"], short_run, 3.0)
    assert result["off"][0] == pytest.approx(3.05)
    assert result["on"][0] == pytest.approx(2.5, abs=1e-3)
    # 2 V differential amplitude into 50 ohm is 40 mW
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(40), abs=0.05)
    assert result["pdc_mw"] == pytest.approx(180.0)
    assert result["on_heating"] == pytest.approx(30.0 * math.exp(-1.5 / 5.5), rel=1e-3)
    # the hotter device's mean rise over the last 0.5 ns of the on phase
    tau, start, stop = pa_drive.THERMAL_TAU, 1.0e-9, 1.5e-9
    mean = 30.0 * (1 - tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau)))
    assert result["on_rise"] == pytest.approx(mean, rel=1e-3)


def test_cycle_peaks_follow_a_growing_carrier():
    time = np.arange(0, 20 / F, STEP)
    value = (1.0 + 0.1 * np.floor(time * F)) * np.sin(2 * np.pi * F * time)
    moments, peaks = pa_drive.cycle_peaks(time, value)
    assert len(peaks) == 19
    assert np.allclose(peaks, 1.0 + 0.1 * np.arange(19), rtol=3e-3)
    assert moments[1] == pytest.approx(1 / F)


def test_heating_left_of_an_exponential():
    time = np.arange(0, 10e-9, 1e-12)
    rise = 30.0 * (1.0 - np.exp(-time / pa_drive.THERMAL_TAU))
    table = {"time": time, "v(t)": rise, "v(cold)": np.zeros_like(time)}
    left = pa_drive.heating_left(table, ["cold", "t"], 0.0, 8e-9, 2e-9)
    assert left == pytest.approx(30.0 * math.exp(-8e-9 / pa_drive.THERMAL_TAU), rel=1e-3)


def test_peak_to_come_of_a_cooling_envelope():
    time = np.arange(0, 6e-9, STEP)
    amplitude = 1.8 + 0.05 * np.exp(-time / pa_drive.THERMAL_TAU)
    moments, peaks = pa_drive.cycle_peaks(time, amplitude * np.sin(2 * np.pi * F * time))
    left = pa_drive.peak_to_come(moments, peaks, 0.0, 6e-9, 2e-9)
    assert left == pytest.approx(-0.05 * math.exp(-6e-9 / pa_drive.THERMAL_TAU), rel=0.02)


def test_peak_to_come_needs_two_windows():
    time = np.arange(0, 3e-9, STEP)
    moments, peaks = pa_drive.cycle_peaks(time, np.sin(2 * np.pi * F * time))
    with pytest.raises(WaveformError):
        pa_drive.peak_to_come(moments, peaks, 0.0, 3e-9, 2e-9)
    with pytest.raises(WaveformError):
        pa_drive.peak_to_come(moments, peaks, 1e-9, 3e-9, 0.5e-9 * 2.1)


def test_settled_names_the_phase_that_still_moves():
    result = {"on_peak_left": 1e-3, "on_heating": 0.8, "off_peak_left": -12e-3, "off_heating": -9.0}
    moving = pa_drive.settled(result)
    assert len(moving) == 1 and moving[0].startswith("off phase")
    result["on_heating"] = 4.0
    assert len(pa_drive.settled(result)) == 2


def test_instance_follows_the_netlist_port_order():
    reordered = PA_CORE.replace("in_p in_n vb", "vb in_n in_p")
    line = pa_drive.instance([reordered])
    assert line.startswith("xpa pa_vb pa_in_n pa_in_p pa_p")
    assert line.endswith("keep vcc 0 pa_core")


def test_instance_refuses_a_port_it_cannot_feed():
    with pytest.raises(WaveformError):
        pa_drive.instance([PA_CORE.replace(" keep vcc", " keep_x vcc")])
    with pytest.raises(WaveformError):
        pa_drive.instance([PA_CORE.replace("pa_core", "pa_stage")])


def test_unknown_corner_fails():
    with pytest.raises(WaveformError):
        pa_drive.neighbours("fast_hot_low")


def test_deck_feeds_the_corner_levels():
    text = pa_drive.deck("header.spice", "cells.spice", "slow_hot", [PA_CORE], ["v(pa_p)"])
    assert "{vdd-0.5642}" in text
    assert "rook_p ook_p_s ook_p 160.3" in text
    assert "xpa pa_in_p pa_in_n pa_vb pa_p pa_n ook_p ook_n ibias en pdk pdk_b keep vcc 0 pa_core" in text


def test_missing_node_fails(short_run):
    del short_run["v(xpa.mid_p)"]
    with pytest.raises(WaveformError):
        pa_drive.figures(DEVICES, ["xpa.xq1.t"], short_run, 3.0)


def test_missing_thermal_node_fails(short_run):
    with pytest.raises(WaveformError):
        pa_drive.figures(DEVICES, ["xpa.xq3.t"], short_run, 3.0)


def test_short_run_fails(short_run, monkeypatch):
    monkeypatch.setattr(pa_drive, "RUN_END", 3e-9)
    with pytest.raises(WaveformError):
        pa_drive.figures(DEVICES, ["xpa.xq1.t"], short_run, 3.0)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "pa_drive.txt"
    path.write_text("time v(pa_p)\n0 1.0\n1e-12 nan\n2e-12 1.1\n")
    with pytest.raises(WaveformError):
        read_table(path)
    path.write_text("time v(pa_p)\n0 1.0\n1e-12\n2e-12 1.1\n")
    with pytest.raises(WaveformError):
        read_table(path)
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")
