import numpy as np
import pytest

from majpdac import loops
from majpdac.waveform import WaveformError


def probes(gain, output_ohms, input_ohms):
    """What the two runs see around an amplifier -gain(s) with an output
    resistance driving an input resistance, whose loop gain is
    gain * input / (output + input)."""
    tv = gain + output_ohms / input_ohms
    vb = 1.0 / (1.0 + tv)
    va = vb - 1.0
    node = 1.0 / (1.0 / input_ohms + (1.0 + gain) / output_ohms)
    return va, vb, -node / input_ohms


def two_pole(frequency, dc, first, second):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_loop_gain_known_answer_with_loaded_break():
    frequency = np.logspace(3, 11, 200)
    gain = two_pole(frequency, 1000.0, 1e6, 1e9)
    for output, load in ((1e3, 1e6), (1e4, 2e3), (50.0, 50.0)):
        expected = gain * load / (output + load)
        measured = loops.loop_gain(*probes(gain, output, load))
        assert np.allclose(measured, expected, rtol=1e-9)


def test_phase_margin_known_answer():
    frequency = np.logspace(3, 11, 2000)
    dc, first, second = 1000.0, 1e6, 1e9
    gain = two_pole(frequency, dc, first, second)
    # crossover where |T| = 1, margin = 180 - atan(f/p1) - atan(f/p2)
    crossing = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    assert loops.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.5)
    assert 40 < expected < 60


def test_phase_margin_takes_the_least_crossing_in_both_orders():
    frequency = np.logspace(3, 11, 4000)
    s = 1j * frequency
    # a loop that crosses unity three times: falls below 1, then a resonance
    # near 100 MHz lifts it above 1 and lets it fall again
    w0 = 1e8
    resonance = ((s / w0) ** 2 + s / (w0 * 0.2) + 1) / ((s / w0) ** 2 + s / (w0 * 20) + 1)
    gain = 2.0 / (1 + s / 1e6) * resonance
    magnitude = np.abs(gain)
    crossings = np.count_nonzero(np.diff(magnitude >= 1))
    assert crossings == 3
    margin = loops.phase_margin(frequency, gain)
    margins = []
    phase = np.degrees(np.unwrap(np.angle(gain)))
    for index in np.nonzero(np.diff(magnitude >= 1))[0]:
        margins.append(180 + phase[index])
    assert margin == pytest.approx(min(margins), abs=1.5)
    assert sorted(margins)[1] - min(margins) > 30


def test_least_margin_in_both_orders_skips_loops_without_crossing():
    results = {"a": 52.0, "b": 38.5, "c": None}
    assert loops.least_margin(results) == (38.5, "b")
    assert loops.least_margin(dict(reversed(list(results.items())))) == (38.5, "b")
    with pytest.raises(WaveformError):
        loops.least_margin({"c": None})


def test_phase_margin_of_a_weak_loop_and_a_latch():
    frequency = np.logspace(3, 11, 200)
    assert loops.phase_margin(frequency, two_pole(frequency, 0.5, 1e6, 1e9)) is None
    assert loops.phase_margin(frequency, two_pole(frequency, -3.0, 1e6, 1e9)) == -180.0


def test_phase_margin_sign_of_the_loop_matters():
    frequency = np.logspace(3, 11, 2000)
    gain = two_pole(frequency, 1000.0, 1e6, 1e9)
    # the same magnitude with positive feedback is a latch, not a 50 degree loop
    assert loops.phase_margin(frequency, -gain) == -180.0


def test_loop_gain_refuses_garbled_probes():
    with pytest.raises(WaveformError):
        loops.loop_gain([1, 2], [1], [1, 2])
    with pytest.raises(WaveformError):
        loops.loop_gain([1, 2], [0, 1], [1, 1])
    with pytest.raises(WaveformError):
        loops.phase_margin([2, 1], [1, 1])


NETLIST = """.subckt blk a b vss
xm1 d g vss vss sg13_hv_nmos w=1u l=1u
xm2 g g vss vss sg13_hv_nmos w=1u l=1u
.ends
.subckt other g vss
xm1 g g vss vss sg13_hv_nmos w=1u l=1u
.ends
"""


def test_open_loop_moves_one_terminal_and_adds_the_probes():
    text, driving = loops.open_loop(NETLIST, "blk", "xm1", 1, "test")
    assert driving == "g"
    assert "xm1 d loop_test vss vss sg13_hv_nmos w=1u l=1u" in text
    assert "vloop_test loop_test g dc 0 ac {test_v}" in text
    assert "iloop_test 0 g dc 0 ac {test_i}" in text
    # the other subcircuit's xm1 is untouched
    assert text.count("loop_test") == 4
    assert "xm1 g g vss vss sg13_hv_nmos w=1u l=1u" in text
    assert text.index("vloop_test") < text.index(".ends")


def test_open_loop_refuses_what_it_cannot_find():
    with pytest.raises(WaveformError):
        loops.open_loop(NETLIST, "blk", "xm9", 1, "test")
    with pytest.raises(WaveformError):
        loops.open_loop(NETLIST, "nothing", "xm1", 1, "test")
    with pytest.raises(WaveformError):
        loops.open_loop(NETLIST, "blk", "xm1", 4, "test")


def inverted_gain(frequency):
    """A loop that is -300 at DC, swings through the lower half plane as a slow
    pole of the opened loop (in the right half plane) gives way, and crosses
    unity near 10 GHz: 300 (s - p) / ((s + p)(1 + s / w1)(1 + s / w2))."""
    s = 1j * frequency
    slow = 3e6
    return 300.0 * (s - slow) / ((s + slow) * (1 + s / 3e7) * (1 + s / 3e10))


def test_inverted_loop_reads_as_latch_unless_a_kick_showed_it_stable():
    frequency = np.logspace(3, 11, 3000)
    gain = inverted_gain(frequency)
    assert loops.inverted(gain)
    assert loops.phase_margin(frequency, gain) == -180.0
    margin = loops.phase_margin(frequency, gain, closed_stable=True)
    # crossing where |T| = 1: the slow factor has unit magnitude there and adds
    # its phase (close to 0 well above the slow pole) to the two real poles
    crossing = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 3e7) + np.arctan(crossing / 3e10))
    assert margin == pytest.approx(expected, abs=1.0)
    assert 40 < margin < 90


def test_a_normal_loop_is_not_inverted():
    frequency = np.logspace(3, 11, 200)
    assert not loops.inverted(two_pole(frequency, 1000.0, 1e6, 1e9))
    # below unity at DC and negative is not a latch either
    assert not loops.inverted(-0.5 * np.ones(3))


def kick_wave(decay_ns, growth=False):
    time = np.linspace(0, loops.KICK_STOP, 2001)
    node = np.full_like(time, 0.9)
    after = time >= loops.KICK_START
    excursion = 2e-3 * np.exp((-1 if not growth else 1) * (time - loops.KICK_START) / (decay_ns * 1e-9))
    node[after] += np.minimum(excursion[after], 0.5)
    return time, node


def test_kick_that_dies_away_is_stable_and_one_that_grows_is_not():
    assert loops.kick_died_away(*kick_wave(30.0))
    assert not loops.kick_died_away(*kick_wave(200.0, growth=True))
    # a slow decay that is still at a fifth of its peak at the end is not back
    assert not loops.kick_died_away(*kick_wave(600.0))


def test_kick_fails_when_not_seen_or_too_short():
    time, node = kick_wave(30.0)
    with pytest.raises(WaveformError):
        loops.kick_died_away(time, np.full_like(time, 0.9))
    with pytest.raises(WaveformError):
        short = time < loops.KICK_START + loops.KICK_WIDTH
        loops.kick_died_away(time[short], node[short])


EXTRACTED = """.subckt blk d g vss
X7 d g vss vss sg13_hv_nmos ad=1p w=1u l=1u pre_layout=0
X8 g g vss vss sg13_hv_nmos ad=1p w=1u l=1u pre_layout=0
.ends
"""


def test_open_loop_finds_a_renamed_device_by_its_model_and_nodes():
    text, driving = loops.open_loop(EXTRACTED, "blk", "@sg13_hv_nmos:d,g", 1, "test")
    assert driving == "g"
    assert "X7 d loop_test vss vss sg13_hv_nmos ad=1p w=1u l=1u pre_layout=0" in text
    assert "X8 g g vss vss" in text
    # the other order of the nodes is another device
    with pytest.raises(WaveformError):
        loops.open_loop(EXTRACTED, "blk", "@sg13_hv_nmos:g,d", 1, "test")
    # a model that is not there
    with pytest.raises(WaveformError):
        loops.open_loop(EXTRACTED, "blk", "@sg13_hv_pmos:d,g", 1, "test")
