import dataclasses

import numpy as np
import pytest

from majpdac import figures, link
from majpdac.waveform import WaveformError

IDEAL = link.Link(psat_dbm=10.0, phase_error_deg=0.0, imbalance_db=0.0, on_off_db=300.0,
                  tau_rise=0.0, tau_fall=0.0, tau_bpsk=0.0, delay_rise=0.0, delay_fall=0.0,
                  delay_bpsk=0.0, noise_dbm_hz=-400.0)
TYPICAL = dataclasses.replace(IDEAL, phase_error_deg=5.0, imbalance_db=-0.3, on_off_db=30.0,
                              tau_rise=20e-12, tau_fall=15e-12, tau_bpsk=20e-12,
                              delay_rise=10e-12, delay_fall=10e-12, delay_bpsk=30e-12,
                              noise_dbm_hz=-140.0)


def netlists(root, names):
    folder = root / "netlists"
    folder.mkdir(parents=True)
    for name in names:
        (folder / name).write_text("* netlist\n")


def model_run(root, name, transistor_dbm, model=TYPICAL):
    folder = root / "spec" / "model" / name
    folder.mkdir(parents=True)
    values = dataclasses.asdict(model) | {"psat_transistor_dbm": transistor_dbm}
    text = "".join(f"{key} = {value!r}\n" for key, value in values.items())
    (folder / "figures.txt").write_text(text)
    return folder


def test_netlist_source_names_the_extracted_cells(tmp_path):
    netlists(tmp_path / "mixed", ["pa_core.spice", "driver.schematic.spice"])
    assert figures.netlist_source(tmp_path / "mixed") == "pa_core extracted, other blocks schematic"
    netlists(tmp_path / "drawn", ["pa_core.schematic.spice", "driver.schematic.spice"])
    assert figures.netlist_source(tmp_path / "drawn") == "schematic"
    netlists(tmp_path / "both", ["pa_core.spice", "pa_core.schematic.spice"])
    with pytest.raises(WaveformError):
        figures.netlist_source(tmp_path / "both")
    netlists(tmp_path / "empty", [])
    with pytest.raises(WaveformError):
        figures.netlist_source(tmp_path / "empty")


def test_bench_runs_take_the_frequency_from_the_folder_name(tmp_path):
    for name in ("tt_flo_84000000000.0", "slow_cold_flo_81e9", "fast_cold"):
        (tmp_path / "spec" / "model" / name).mkdir(parents=True)
    runs = figures.bench_runs(tmp_path, "model")
    assert set(runs) == {("tt", 84e9), ("slow_cold", 81e9), ("fast_cold", 84e9)}
    (tmp_path / "spec" / "model" / "tt").mkdir()
    with pytest.raises(WaveformError):
        figures.bench_runs(tmp_path, "model")
    with pytest.raises(WaveformError):
        figures.bench_runs(tmp_path, "burst")
    (tmp_path / "spec" / "ook" / "tt_flo_high").mkdir(parents=True)
    with pytest.raises(WaveformError):
        figures.bench_runs(tmp_path, "ook")


def test_psat_table_reads_every_run(tmp_path):
    for frequency, transistor in ((81e9, 12.0), (84e9, 13.0)):
        model_run(tmp_path, f"tt_flo_{frequency!r}", transistor)
        model_run(tmp_path, f"slow_cold_flo_{frequency!r}", transistor - 4)
    rows = figures.psat_table(tmp_path, ["tt", "slow_cold"])
    assert rows == [(81e9, "tt", 12.0, 10.0), (81e9, "slow_cold", 8.0, 10.0),
                    (84e9, "tt", 13.0, 10.0), (84e9, "slow_cold", 9.0, 10.0)]
    with pytest.raises(WaveformError):
        figures.psat_table(tmp_path, ["tt", "fast_cold"])
    (tmp_path / "spec" / "model" / "tt_flo_81000000000.0" / "figures.txt").unlink()
    with pytest.raises(WaveformError):
        figures.psat_table(tmp_path, ["tt"])


def test_psat_table_needs_every_figure(tmp_path):
    folder = model_run(tmp_path, "tt", 13.0)
    text = (folder / "figures.txt").read_text()
    (folder / "figures.txt").write_text(text.replace("tau_rise", "tau_ris"))
    with pytest.raises(WaveformError):
        figures.psat_table(tmp_path)


def test_evm_table_of_an_ideal_link_is_clean():
    rows = figures.evm_table({"tt": IDEAL, "slow_cold": IDEAL})
    assert [(rate, corner) for rate, corner, _, _ in rows[:3]] == [
        (5e9, "tt"), (5e9, "slow_cold"), (7.5e9, "tt")]
    assert len(rows) == 2 * len(figures.EVM_RATES)
    assert all(evm < 1e-6 and errors == 0 for _, _, evm, errors in rows)


def test_evm_table_grows_with_rate():
    rows = figures.evm_table({"tt": TYPICAL}, rates=(5e9, 25e9))
    assert rows[0][2] < rows[1][2]


VALUES = """row,where,value,unit,netlist
psat,tt,13.1,dBm,schematic
ook_on_off,tt flo=86000000000.0,38.0,dB,schematic
ook_on_off,tt flo=81000000000.0,41.5,dB,schematic
ook_on_off,tt flo=84000000000.0,39.4,dB,schematic
ook_on_off,fast_cold flo=8.1e+10,34.0,dB,schematic
"""


def test_read_values_splits_the_corner_and_parameters(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    found = figures.read_values(path, "ook_on_off")
    assert found[0] == ("tt", {"flo": 86e9}, 38.0)
    assert found[3] == ("fast_cold", {"flo": 81e9}, 34.0)
    assert figures.read_values(path, "psat") == [("tt", {}, 13.1)]
    with pytest.raises(WaveformError):
        figures.read_values(path, "wake")
    with pytest.raises(WaveformError):
        figures.read_values(tmp_path / "none.csv", "psat")
    for garbled in (VALUES.replace("38.0", "failed"), VALUES.replace("tt flo=81", "tt flo:81"),
                    VALUES.replace("row,where", "name,place"), VALUES.replace("38.0", "nan")):
        path.write_text(garbled)
        with pytest.raises(WaveformError):
            figures.read_values(path, "ook_on_off")


def test_ook_series_needs_every_frequency_of_the_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    series = figures.ook_series(path, ["tt"])
    assert series == {"tt": [(81e9, 41.5), (84e9, 39.4), (86e9, 38.0)]}
    with pytest.raises(WaveformError):
        figures.ook_series(path, ["tt", "fast_cold"])
    with pytest.raises(WaveformError):
        figures.ook_series(path, ["tt", "slow_cold"])


def test_limits_come_from_the_specification():
    assert figures.limit("psat") == 5
    assert figures.limit("ook_on_off") == 20
    assert figures.limit("evm_20g") == 12
    with pytest.raises(WaveformError):
        figures.limit("no_such_row")


def test_cycle_mean_removes_the_clock():
    period = 2e-9
    time = np.linspace(0.0, 10 * period, 4001)
    value = 3.0 + np.sin(2 * np.pi * time / period) + 2.0 * (time > 5 * period)
    centre, mean = figures.cycle_mean(time, value, period)
    assert centre == pytest.approx(period * (np.arange(len(centre)) + 0.5))
    assert len(centre) >= 9
    assert mean[:5] == pytest.approx(3.0, abs=1e-3)
    assert mean[6:9] == pytest.approx(5.0, abs=1e-3)


def write_wake(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def wake_columns():
    time = np.arange(0.0, 100e-9, 0.05e-9)
    pd = np.interp(time, [0, 2e-9, 2.2e-9, 1], [1.2, 1.2, 0.0, 0.0])
    columns = {"time": time, "v(pd)": pd,
               "v(ready)": np.interp(time, [0, 40e-9, 40.2e-9, 1], [0, 0, 1.2, 1.2]),
               "v(xdut.en_bias)": np.interp(time, [0, 8e-9, 8.2e-9, 1], [0, 0, 1.2, 1.2])}
    for number, name in enumerate(figures.benches.SUPPLIES):
        columns[f"i(v{name})"] = np.full(time.shape, -(number + 1) * 1e-3)
    return columns


def test_wake_traces_from_the_release(tmp_path):
    path = tmp_path / "wake.txt"
    write_wake(path, wake_columns())
    time, currents, moments = figures.wake_traces(path)
    assert time[0] == pytest.approx(-2.1e-9)
    assert moments["ready"] == pytest.approx(38e-9, abs=0.01e-9)
    assert moments["en_bias"] == pytest.approx(6e-9, abs=0.01e-9)
    assert "en_drive" not in moments
    assert currents["vcc_lo"] == pytest.approx(1e-3)
    assert currents["vdig"] == pytest.approx(6e-3)


def test_wake_traces_need_every_supply_and_a_ready(tmp_path):
    path = tmp_path / "wake.txt"
    columns = wake_columns()
    del columns["i(vvdig)"]
    write_wake(path, columns)
    with pytest.raises(WaveformError):
        figures.wake_traces(path)
    columns = wake_columns()
    columns["v(ready)"] = np.zeros_like(columns["time"])
    write_wake(path, columns)
    with pytest.raises(WaveformError):
        figures.wake_traces(path)


def test_a_missing_run_folder_fails_and_draws_nothing(tmp_path, capsys):
    output = tmp_path / "psat.png"
    assert figures.main(["psat-frequency", str(tmp_path / "none"), str(output)]) == 1
    assert "no such run folder" in capsys.readouterr().err
    assert not output.exists()


def test_psat_frequency_draws_the_plot(tmp_path):
    netlists(tmp_path, ["pa_core.spice", "driver.schematic.spice"])
    for frequency in (81e9, 84e9):
        model_run(tmp_path, f"tt_flo_{frequency!r}", 13.0)
    output = tmp_path / "psat.png"
    assert figures.main(["psat-frequency", str(tmp_path), str(output), "--corners", "tt"]) == 0
    assert output.stat().st_size > 1000
