import math

import numpy as np
import pytest

from majpdac import benches, demod, phase, power, settle, wake
from majpdac.envelope import fundamental, sliding
from majpdac.netlist import hbts
from majpdac.waveform import WaveformError, crossing, read_table

F = 84e9
STEP = 0.25e-12


def carrier(amplitude, phi, stop=200e-12):
    time = np.arange(0, stop, STEP)
    return time, amplitude * np.cos(2 * np.pi * F * time + phi)


def test_sliding_envelope_gives_amplitude_and_phase():
    time, value = carrier(0.7, math.radians(40))
    centre, z = sliding(time, value, F, 20e-12, 180e-12)
    assert np.allclose(np.abs(z), 0.7, rtol=5e-3)
    assert np.allclose(np.degrees(np.angle(z)), 40, atol=0.5)


def test_fundamental_and_carrier_power():
    time, value = carrier(1.0, 0.0)
    assert abs(fundamental(time, value, F, 10e-12, 190e-12)) == pytest.approx(1.0, rel=5e-3)
    watts = power.carrier_power(time, value, F, 10e-12, 190e-12)
    assert power.dbm(watts) == pytest.approx(10.0, abs=0.05)


def test_dbm_refuses_zero():
    with pytest.raises(WaveformError):
        power.dbm(0.0)


def burst_wave(sequence, first, period, lead=0.0, off=0.02):
    time = np.arange(0, first + (len(sequence) + 1) * period, STEP)
    amplitude = np.full_like(time, off)
    sign = np.ones_like(time)
    for index, symbol in enumerate(sequence):
        inside = (time >= first + index * period) & (time < first + (index + 1) * period)
        amplitude[inside] = off if symbol == "0" else 1.0
        flip = (time >= first + index * period + lead) & (time < first + (index + 1) * period + lead)
        if symbol != "0":
            sign[flip] = 1.0 if symbol == "+" else -1.0
    return time, amplitude * sign * np.cos(2 * np.pi * F * time + 0.3)


def test_demodulator_reads_every_state_with_skew():
    sequence = "++00--+-0+"
    time, value = burst_wave(sequence, 100e-12, 100e-12, lead=25e-12)
    decided, shares = demod.decide(time, value, F, 100e-12, 100e-12, len(sequence),
                                   np.exp(0.3j))
    assert decided == sequence
    assert demod.errors(decided, sequence) == 0
    assert demod.errors(decided, "++00--+-0-") == 1
    signed, zero = demod.eye(shares, sequence)
    assert signed == pytest.approx(1.0, abs=0.02)
    assert zero == pytest.approx(0.02, abs=0.005)


def test_steady_reference_known_answer():
    time, value = carrier(0.7, 0.3, stop=400e-12)
    assert demod.steady(time, value, F, 200e-12, 300e-12) == pytest.approx(0.7 * np.exp(0.3j), abs=5e-3)


def test_demodulator_sees_an_inverted_symbol():
    time, value = burst_wave("+-", 100e-12, 100e-12)
    decided, _ = demod.decide(time, value, F, 100e-12, 100e-12, 2, np.exp(0.3j))
    assert decided == "+-"
    time, value = burst_wave("++", 100e-12, 100e-12)
    assert demod.decide(time, value, F, 100e-12, 100e-12, 2, np.exp(0.3j))[0] == "++"
    # a reference turned by 180 degrees swaps every sign
    assert demod.decide(time, value, F, 100e-12, 100e-12, 2, -np.exp(0.3j))[0] == "--"


def test_shares_are_against_the_reference_not_a_weak_first_symbol():
    time, value = burst_wave("+-0", 100e-12, 100e-12)
    # a reference 2.5 times the steady amplitude cuts every share to 0.4
    decided, shares = demod.decide(time, value, F, 100e-12, 100e-12, 3, 2.5 * np.exp(0.3j))
    assert decided == "000"
    signed, zero = demod.eye(shares, "+-0")
    assert signed == pytest.approx(0.4, abs=0.01)


def test_eye_picks_the_worst_in_both_orders():
    for shares, expected in (([0.9, -0.6, 0.05, 0.12], "+-00"), ([-0.6, 0.9, 0.12, 0.05], "-+00")):
        signed, zero = demod.eye(np.array(shares, dtype=complex), expected)
        assert signed == pytest.approx(0.6)
        assert zero == pytest.approx(0.12)
    # a + symbol that came out inverted counts as negative
    assert demod.eye(np.array([-0.8, 0.0], dtype=complex), "+0")[0] == pytest.approx(-0.8)
    with pytest.raises(WaveformError):
        demod.eye(np.array([0.8], dtype=complex), "+")
    with pytest.raises(WaveformError):
        demod.eye(np.array([0.8, 0.1], dtype=complex), "+x")


def test_demodulator_refuses_a_dead_reference():
    time = np.arange(0, 400e-12, STEP)
    with pytest.raises(WaveformError):
        demod.decide(time, np.zeros_like(time), F, 100e-12, 100e-12, 2, 0j)


def test_errors_refuses_mismatched_lengths():
    with pytest.raises(WaveformError):
        demod.errors("+0", "+0-")


def envelope_edge(rising, tau, edge=20e-12, stop=300e-12):
    centre = np.arange(0, stop, 0.1e-12)
    after = np.clip(centre - edge, 0, None)
    if rising:
        magnitude = np.where(centre < edge, 0.0, 1.0 - np.exp(-after / tau))
    else:
        magnitude = np.where(centre < edge, 1.0, np.exp(-after / tau))
    return centre, magnitude


def test_settle_rising_edge_known_answer():
    centre, magnitude = envelope_edge(True, 10e-12)
    value, settled = settle.envelope_settle(centre, magnitude, 20e-12, 300e-12, True, on_level=1.0)
    assert settled
    assert value == pytest.approx(10e-12 * math.log(1 / (1 - 10 ** (-1 / 20))), rel=0.02)


def test_settle_falling_edge_known_answer():
    centre, magnitude = envelope_edge(False, 10e-12)
    value, settled = settle.envelope_settle(centre, magnitude, 20e-12, 300e-12, False, on_level=1.0)
    assert settled
    assert value == pytest.approx(10e-12 * 29 / 20 * math.log(10), rel=0.02)


def test_settle_falling_edge_floor_is_the_higher_level():
    centre, magnitude = envelope_edge(False, 10e-12)
    magnitude = magnitude + 0.1
    value, _ = settle.envelope_settle(centre, magnitude, 20e-12, 300e-12, False, on_level=1.0,
                                      off_level=0.1)
    # 1 + 0.1 falls to within 1 dB above 0.1 when exp(-t / tau) = 0.1 * (10^(1/20) - 1)
    assert value == pytest.approx(10e-12 * math.log(1 / (0.1 * (10 ** (1 / 20) - 1))), rel=0.02)


def test_settle_edge_direction_matters():
    centre, magnitude = envelope_edge(False, 10e-12)
    value, settled = settle.envelope_settle(centre, magnitude, 20e-12, 300e-12, True, on_level=1.0)
    assert not settled and value == pytest.approx(280e-12)


def test_settle_reference_is_the_steady_level_not_the_interval_end():
    # a rise that reaches only 0.6 of the steady level by the end of its interval
    centre, magnitude = envelope_edge(True, 10e-12)
    value, settled = settle.envelope_settle(centre, 0.6 * magnitude, 20e-12, 300e-12, True,
                                            on_level=1.0)
    assert not settled and value == pytest.approx(280e-12)


def test_settle_slow_edge_reads_long():
    centre, magnitude = envelope_edge(True, 200e-12, stop=1200e-12)
    value, settled = settle.envelope_settle(centre, magnitude, 20e-12, 1200e-12, True,
                                            on_level=1.0)
    assert settled
    assert value == pytest.approx(200e-12 * math.log(1 / (1 - 10 ** (-1 / 20))), rel=0.02)


def test_settle_ringing_to_the_end_is_not_settled():
    centre = np.arange(0, 300e-12, 0.1e-12)
    magnitude = 1.0 + 0.5 * np.sin(2 * np.pi * centre / 10e-12)
    value, settled = settle.envelope_settle(centre, magnitude, 20e-12, 300e-12, True, on_level=1.0)
    assert not settled and value == pytest.approx(280e-12)
    with pytest.raises(WaveformError):
        settle.envelope_settle(centre, magnitude, 20e-12, 300e-12, True, on_level=0.0)
    with pytest.raises(WaveformError):
        settle.envelope_settle(centre, magnitude, 20e-12, 20.3e-12, True, on_level=1.0)


def phase_ramp(rotation, start=100e-12, stop=500e-12):
    """Envelope whose phase turns by 180 degrees linearly over rotation seconds from start."""
    centre = np.arange(0, stop, 0.1e-12)
    turned = np.clip((centre - start) / rotation, 0, 1)
    return centre, 0.8 * np.exp(1j * (0.4 + np.pi * turned))


def test_phase_settle_known_answer_both_directions():
    for sign in (1, -1):
        centre, z = phase_ramp(40e-12)
        if sign < 0:
            z = np.conj(z)
        value, settled = settle.phase_settle(centre, z, 100e-12, 500e-12, 400e-12, 500e-12)
        assert settled
        # within 10 degrees of the end once 170 of the 180 degrees have turned
        assert value == pytest.approx(40e-12 * 170 / 180, rel=0.02)


def test_phase_settle_slow_turn_reads_long_and_tolerance_matters():
    centre, z = phase_ramp(120e-12)
    slow, _ = settle.phase_settle(centre, z, 100e-12, 500e-12, 400e-12, 500e-12)
    loose, _ = settle.phase_settle(centre, z, 100e-12, 500e-12, 400e-12, 500e-12, tolerance=20)
    assert slow == pytest.approx(120e-12 * 170 / 180, rel=0.02)
    assert loose == pytest.approx(120e-12 * 160 / 180, rel=0.02)


def test_phase_settle_unfinished_turn_and_bad_windows():
    centre, z = phase_ramp(600e-12, stop=500e-12)
    value, settled = settle.phase_settle(centre, z, 100e-12, 500e-12, 400e-12, 500e-12)
    assert not settled and value == pytest.approx(400e-12)
    with pytest.raises(WaveformError):
        settle.phase_settle(centre, z, 100e-12, 500e-12, 50e-12, 150e-12)
    with pytest.raises(WaveformError):
        settle.phase_settle(centre, np.zeros_like(z), 100e-12, 500e-12, 400e-12, 500e-12)


def test_worst_in_both_orders():
    assert settle.worst([3.0, 7.0]) == 7.0
    assert settle.worst([7.0, 3.0]) == 7.0
    with pytest.raises(WaveformError):
        settle.worst([])


def test_phase_error():
    plus = 1.0 + 0j
    assert phase.phase_error_deg(plus, -1.0) == pytest.approx(0.0, abs=1e-9)
    assert phase.phase_error_deg(plus, np.exp(1j * math.radians(170))) == pytest.approx(10.0)
    assert phase.phase_error_deg(plus, np.exp(-1j * math.radians(170))) == pytest.approx(10.0)
    assert phase.phase_error_deg(plus, 1.0) == pytest.approx(180.0)
    assert phase.imbalance_db(1.0, -0.5) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(WaveformError):
        phase.phase_error_deg(0.0, 1.0)


def test_wake_picks_the_slowest_block_in_both_orders():
    time = np.arange(0, 200e-9, 0.1e-9)
    fast = np.where(time < 10e-9, 0.0, 1e-3)
    slow = np.where(time < 30e-9, 0.5e-3, 2e-3)
    for currents in ({"a": fast, "b": slow}, {"b": slow, "a": fast}):
        worst, times = wake.wake_time(time, currents, 2e-9, 170e-9, 200e-9)
        assert worst == pytest.approx(28e-9, abs=0.2e-9)
        assert times["a"] == pytest.approx(8e-9, abs=0.2e-9)


def test_wake_peak_against_idle():
    time = np.arange(0, 60e-9, 0.1e-9)
    current = np.where(time < 2e-9, 5e-3, 1e-3)
    current = current + np.where((time > 14e-9) & (time < 16e-9), 40e-3, 0.0)
    peak, idle = wake.peak_against_idle(time, current, 2.5e-9, 50e-9, 60e-9)
    # the 5 mA before the release is not counted, the 41 mA bump is
    assert peak == pytest.approx(41e-3)
    assert idle == pytest.approx(1e-3)
    with pytest.raises(WaveformError):
        wake.peak_against_idle(time, current, 70e-9, 50e-9, 60e-9)


def test_wake_refuses_a_dead_block():
    time = np.arange(0, 200e-9, 0.1e-9)
    with pytest.raises(WaveformError):
        wake.wake_time(time, {"a": np.zeros_like(time)}, 2e-9, 170e-9, 200e-9)


def test_ready_delay_takes_the_rise_not_the_fall():
    time = np.arange(0, 100e-9, 0.05e-9)
    # high through the release, low from 5 ns, up again at 40 ns
    ready = np.interp(time, [0, 5e-9, 5.2e-9, 40e-9, 40.2e-9], [1.2, 1.2, 0.0, 0.0, 1.2])
    assert wake.ready_delay(time, ready, 2e-9, 0.6) == pytest.approx(38.1e-9, abs=0.02e-9)


def test_ready_delay_refuses_a_missing_rise():
    time = np.arange(0, 100e-9, 0.05e-9)
    falling = np.interp(time, [0, 5e-9, 5.2e-9], [1.2, 1.2, 0.0])
    for ready in (np.zeros_like(time), np.full_like(time, 1.2), falling):
        with pytest.raises(WaveformError):
            wake.ready_delay(time, ready, 2e-9, 0.6)
    # a rise before the release does not count
    early = np.interp(time, [0, 1e-9, 1.2e-9], [0.0, 0.0, 1.2])
    with pytest.raises(WaveformError):
        wake.ready_delay(time, early, 2e-9, 0.6)


def write_wake_tables(folder, with_ready=True):
    time = np.arange(0, 200e-9, 0.1e-9)
    pd = np.interp(time, [0, 2e-9, 2.2e-9], [1.2, 1.2, 0.0])
    columns = {"time": time, "v(pd)": pd}
    if with_ready:
        columns["v(ready)"] = np.interp(time, [0, 37e-9, 37.2e-9], [0.0, 0.0, 1.2])
    # vcc_bias is the slowest block, settled from 30 ns
    for name, settled in zip(benches.BLOCK_SUPPLIES, (10e-9, 12e-9, 14e-9, 16e-9, 30e-9)):
        columns[f"i(v{name})"] = -np.where(time < settled, 0.2e-3, 2e-3)
    columns["i(vvdig)"] = np.full_like(time, -0.1e-3)
    np.savetxt(folder / "wake.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="")
    off_time = np.arange(0, 60e-9, 0.1e-9)
    off = np.column_stack([off_time, np.interp(off_time, [0, 2e-9, 2.2e-9], [1.2, 1.2, 0.0]),
                           np.full_like(off_time, -1e-3)])
    np.savetxt(folder / "wake_off.txt", off, header="time v(pd) i(vvcc_pa)", comments="")


def test_wake_figures_ready_margin(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDIG", "1.2")
    write_wake_tables(tmp_path)
    figures = benches.wake_figures(tmp_path, 3.0)
    # release at 2.1 ns, last sample outside the band at 29.9 ns, ready through 0.6 V at 37.1 ns
    assert figures["wake_ns"] == pytest.approx(27.8, abs=0.05)
    assert figures["ready_ns"] == pytest.approx(35.0, abs=0.05)
    assert figures["ready_margin_ns"] == pytest.approx(7.2, abs=0.05)


def test_wake_figures_refuse_a_record_without_ready(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDIG", "1.2")
    write_wake_tables(tmp_path, with_ready=False)
    with pytest.raises(WaveformError):
        benches.wake_figures(tmp_path, 3.0)


def test_crossing_direction():
    time = np.linspace(0, 1, 101)
    value = np.sin(2 * np.pi * time + 0.1)
    assert crossing(time, value, 0.0, rising=False) == pytest.approx(0.5 - 0.1 / (2 * np.pi), abs=1e-3)
    assert crossing(time, value, 0.0, rising=True) == pytest.approx(1.0 - 0.1 / (2 * np.pi), abs=1e-3)
    with pytest.raises(WaveformError):
        crossing(time, value, 2.0, rising=True)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-12 2\n 2e-12 3\n")
    assert list(read_table(good)["v(a)"]) == [1, 2, 3]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-12\n 2e-12 x\n")
    with pytest.raises(WaveformError):
        read_table(garbled)
    with pytest.raises(WaveformError):
        read_table(tmp_path / "missing.txt")


NETLIST = """
.subckt stack top bottom vss
xq2 top b2 mid vss npn13G2 Nx=8
xq1 mid b1 bottom vss npn13G2 Nx=10
.ends
.subckt pair a b vss
xs1 a n1 vss stack
xs2 b
+ 0 vss stack
.ends
xdut out1 out2 0 pair
"""


def test_hbts_resolve_through_the_hierarchy():
    found = {path: (c, b, e) for path, c, b, e in hbts([NETLIST])}
    assert found["xdut.xs1.xq2"] == ("out1", "xdut.xs1.b2", "xdut.xs1.mid")
    assert found["xdut.xs1.xq1"] == ("xdut.xs1.mid", "xdut.xs1.b1", "xdut.n1")
    assert found["xdut.xs2.xq1"] == ("xdut.xs2.mid", "xdut.xs2.b1", "0")
    assert len(found) == 4


def test_hbts_refuse_a_port_count_mismatch():
    with pytest.raises(WaveformError):
        hbts([".subckt s a b\nxq a b a npn13g2\n.ends\nx1 n1 s\n"])
    with pytest.raises(WaveformError):
        hbts(["x1 a b c res\n"])


def test_mu_factor_known_answers():
    from majpdac.stability import mu_factor
    # matched attenuator of 6 dB: mu = 1 / |S12 S21| = 4
    assert mu_factor([0], [0.5], [0.5], [0])[0] == pytest.approx(4.0)
    # unilateral amplifier with a reflective output: mu = 1 / |S22|
    assert mu_factor([0.2], [0], [3.0], [0.5])[0] == pytest.approx(1 / 0.5)
    # input reflection above one is unstable
    assert mu_factor([1.2], [0], [3.0], [0.1])[0] < 1
    with pytest.raises(WaveformError):
        mu_factor([0.1, 0.2], [0], [0], [0])


def test_stress_figures_pick_the_worst_device_and_state():
    from majpdac.stress import held_figures
    time = np.linspace(0, 0.5e-9, 501)
    ripple = 0.5 * np.sin(2 * np.pi * 84e9 * time)
    devices = [("xa", "c1", "b1", "e1"), ("xb", "c2", "b2", "0")]
    quiet = {"time": time, "v(c1)": np.full_like(time, 2.0), "v(e1)": np.full_like(time, 0.5),
             "v(c2)": 1.2 + ripple}
    loud = {"time": time, "v(c1)": np.full_like(time, 1.0), "v(e1)": np.full_like(time, 0.2),
            "v(c2)": 1.7 + 2 * ripple}
    for tables in ({"quiet": quiet, "loud": loud}, {"loud": loud, "quiet": quiet}):
        (dc, dc_where), (peak, peak_where) = held_figures(devices, tables)
        assert dc == pytest.approx(1.7, abs=0.02) and dc_where == "xb loud"
        assert peak == pytest.approx(2.7, abs=0.01) and peak_where == "xb loud"
    with pytest.raises(KeyError):
        held_figures([("xc", "c9", "b9", "e9")], {"quiet": quiet})


def test_running_mean_removes_the_carrier():
    from majpdac.stress import running_mean
    time = np.linspace(0, 5e-9, 20001)
    value = 1.5 + 0.8 * np.sin(2 * np.pi * 84e9 * time) + np.where(time > 3e-9, 0.2, 0.0)
    moments, means = running_mean(time, value, 1e-9)
    assert moments[0] == pytest.approx(1e-9, abs=1e-12)
    assert np.allclose(means[moments < 2.9e-9], 1.5, atol=0.01)
    assert means[-1] == pytest.approx(1.7, abs=0.01)


def test_transition_counts_a_held_overstress_but_not_a_short_one():
    from majpdac.stress import transition_figures
    time = np.concatenate((np.linspace(0, 20e-9, 4001), np.linspace(20.1e-9, 40e-6, 2000)))
    devices = [("xq", "c", "b", "0")]
    # 2.9 V for 5 ns after the change, then 2.3 V held for microseconds
    held = np.where(time < 5.3e-9, 2.9, np.where(time < 20e-6, 2.3, 1.5))
    short = np.where(time < 5.3e-9, 2.9, 1.5)
    for runs in ({"held": {"time": time, "v(c)": held}, "short": {"time": time, "v(c)": short}},
                 {"short": {"time": time, "v(c)": short}, "held": {"time": time, "v(c)": held}}):
        (dc, dc_where), (peak, _) = transition_figures(devices, runs, {"held": 0.3e-9,
                                                                     "short": 0.3e-9})
        assert dc == pytest.approx(2.3, abs=0.01) and dc_where == "xq held"
        assert peak == pytest.approx(2.9)


def test_settled_drift():
    from majpdac.stress import settled_drift
    time = np.linspace(0, 60e-6, 6001)
    devices = [("xq", "c", "b", "0")]
    creeping = {"time": time, "v(c)": 1.5 + 0.05 * time / 60e-6}
    assert settled_drift(devices, creeping) == pytest.approx(0.05 / 6, rel=0.01)
    with pytest.raises(WaveformError):
        settled_drift(devices, {"time": time[:10], "v(c)": time[:10]})
