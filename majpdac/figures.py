"""Datasheet plots and records from signoff run folders."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import benches, demod, link
from .model import read_pairs
from .waveform import WaveformError, column, crossing, read_table, uniform

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "majpdac.limits.toml"
SIZE = (8, 5)
DPI = 100

EVM_RATES = (5e9, 7.5e9, 10e9, 12.5e9, 15e9, 17.5e9, 20e9, 22.5e9, 25e9)
EVM_LIMIT_RATE = 20e9
CONSTELLATION_RATES = (10e9, 20e9)

# wake.sp clocks the sequencer at 500 MHz
CLOCK_PERIOD = 2e-9
WAKE_WINDOW = (-1e-9, 60e-9)
ENABLES = ("en_bias", "en_drive", "en_out")
LARGE_SUPPLIES = ("vcc_lo", "vcc_mod", "vcc_drv", "vcc_pa")


# run folders

def need_folder(path, made_by):
    path = Path(path)
    if not path.is_dir():
        raise WaveformError(f"{path}: no such run folder ({made_by} leaves it)")
    return path


def netlist_source(root):
    """Which cells a run simulated from layout: signoff names a schematic
    netlist CELL.schematic.spice and an extracted one CELL.spice."""
    folder = Path(root) / "netlists"
    names = [path.name[:-len(".spice")] for path in folder.glob("*.spice")]
    if not names:
        raise WaveformError(f"{folder}: no netlists")
    schematic = {name[:-len(".schematic")] for name in names if name.endswith(".schematic")}
    extracted = sorted(name for name in names if not name.endswith(".schematic"))
    both = schematic.intersection(extracted)
    if both:
        raise WaveformError(f"{folder}: {', '.join(sorted(both))} netlisted both from "
                            "schematic and layout, so the run can't be told")
    if not extracted:
        return "schematic"
    text = " and ".join(extracted) + " extracted"
    return text + ", other blocks schematic" if schematic else text


def bench_runs(root, bench):
    """Run folders of one bench keyed by (corner, LO frequency). signoff names
    a run CORNER, or CORNER_flo_VALUE under --at; without flo it ran at 84 GHz."""
    folder = Path(root) / "spec" / bench
    if not folder.is_dir():
        raise WaveformError(f"{folder}: no {bench} runs")
    runs = {}
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        corner, marker, value = path.name.partition("_flo_")
        frequency = benches.LO_FREQUENCY
        if marker:
            try:
                frequency = float(value)
            except ValueError:
                raise WaveformError(f"{path}: no LO frequency in the folder name") from None
        if (corner, frequency) in runs:
            raise WaveformError(f"{folder}: two runs at {corner} and {frequency / 1e9:g} GHz")
        runs[(corner, frequency)] = path
    if not runs:
        raise WaveformError(f"{folder}: no {bench} runs")
    return runs


def pick_corners(found, corners, what="run"):
    """The wanted corners in their given order, or every corner found."""
    if not corners:
        return sorted(set(found))
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise WaveformError(f"no {what} at {', '.join(missing)}")
    return list(corners)


def spec_row(name):
    with LIMITS.open("rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == name:
            return row
    raise WaveformError(f"{LIMITS}: no row {name}")


def limit(name):
    row = spec_row(name)
    value = row.get("min", row.get("max"))
    if value is None:
        raise WaveformError(f"row {name} has no limit")
    return float(value)


def read_values(path, row):
    """(corner, parameters, value) of every line of one row in a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise WaveformError(f"{path}: not a values.csv (no row, where and value columns)")
        found = []
        for number, line in enumerate(reader, start=2):
            if line["row"] != row:
                continue
            words = (line["where"] or "").split()
            if not words:
                raise WaveformError(f"{path}:{number}: no corner")
            try:
                parameters = {}
                for word in words[1:]:
                    name, equals, text = word.partition("=")
                    if not equals:
                        raise ValueError(word)
                    parameters[name] = float(text)
                value = float(line["value"])
            except (TypeError, ValueError):
                raise WaveformError(f"{path}:{number}: can't read {line['where']!r} "
                                    f"= {line['value']!r}") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {row} is not finite")
            found.append((words[0], parameters, value))
    if not found:
        raise WaveformError(f"{path}: no {row} row")
    return found


# tables

def model_figures(run):
    figures = read_pairs(Path(run) / "figures.txt", ("psat_transistor_dbm",))
    return figures, link.Link.from_figures(figures)


def psat_table(root, corners=None):
    """(LO frequency, corner, transistor Psat, model Psat) of every model run."""
    runs = bench_runs(root, "model")
    chosen = pick_corners({corner for corner, _ in runs}, corners, "model run")
    rows = []
    for frequency in sorted({frequency for _, frequency in runs}):
        for corner in chosen:
            if (corner, frequency) not in runs:
                raise WaveformError(f"no model run at {corner} and {frequency / 1e9:g} GHz")
            figures, model = model_figures(runs[(corner, frequency)])
            rows.append((frequency, corner, figures["psat_transistor_dbm"], model.psat_dbm))
    return rows


LEADS = (-10e-12, 0.0, 10e-12, 25e-12)


def links_at(root, corners, frequency=benches.LO_FREQUENCY):
    runs = bench_runs(root, "model")
    chosen = pick_corners({corner for corner, at in runs if at == frequency}, corners,
                          f"model run at {frequency / 1e9:g} GHz")
    return {corner: model_figures(runs[(corner, frequency)])[1] for corner in chosen}


def evm_table(models, rates=EVM_RATES, lead=link.BPSK_LEAD):
    """(rate, corner, EVM in percent, wrong symbols) of the PRBS-7 burst."""
    symbols, bpsk = link.prbs_burst()
    rows = []
    for rate in rates:
        for corner, model in models.items():
            decided, evm, _, _ = link.burst(model, symbols, rate, bpsk, lead)
            rows.append((rate, corner, evm, demod.errors(decided, symbols)))
    return rows


def ook_series(path, corners=None):
    """On/off ratio against LO frequency per corner, every frequency of the row present."""
    wanted = sorted(float(value) for value in spec_row("ook_on_off")["at"]["flo"])
    series = {}
    for corner, parameters, value in read_values(path, "ook_on_off"):
        if "flo" not in parameters:
            raise WaveformError(f"{path}: an ook_on_off line at {corner} has no flo")
        series.setdefault(corner, []).append((parameters["flo"], value))
    chosen = pick_corners(series, corners, "ook_on_off line")
    for corner in chosen:
        series[corner].sort()
        if [frequency for frequency, _ in series[corner]] != wanted:
            raise WaveformError(f"{path}: {corner} has ook_on_off at "
                                f"{[f / 1e9 for f, _ in series[corner]]} GHz, not at "
                                f"{[f / 1e9 for f in wanted]} GHz")
    return {corner: series[corner] for corner in chosen}


def burst_shares(run):
    """Decided symbols and shares of the transistor burst, as the burst bench takes them."""
    data = read_table(Path(run) / "burst.txt")
    time = column(data, "time")
    out = benches.differential(data)
    reference = demod.steady(time, out, benches.LO_FREQUENCY, *benches.BURST_REFERENCE)
    return demod.decide(time, out, benches.LO_FREQUENCY, benches.BURST_FIRST_SYMBOL,
                        benches.SYMBOL_PERIOD, len(benches.BURST_SEQUENCE), reference)


def cycle_mean(time, value, period, samples=64):
    """Mean over each whole period from the first sample, at the period's centre."""
    grid, values = uniform(time, value, period / samples)
    cycles = (len(grid) - 1) // samples
    if cycles < 1:
        raise WaveformError("run shorter than one period")
    blocks = values[:cycles * samples].reshape(cycles, samples)
    return grid[0] + period * (np.arange(cycles) + 0.5), blocks.mean(axis=1)


def wake_traces(path):
    """Time from the power-down release, each supply's drawn current, and the
    moments that ready and any saved enable rise."""
    data = read_table(path)
    time = column(data, "time")
    pd = column(data, "v(pd)")
    high = float(np.max(pd))
    if high <= 0:
        raise WaveformError(f"{path}: pd never rises")
    release = crossing(time, pd, 0.5 * high, rising=False)
    moments = {"ready": crossing(time, column(data, "v(ready)"), 0.5 * high, rising=True,
                                 after=release) - release}
    for enable in ENABLES:
        pattern = re.compile(rf"v\((?:.*\.)?{enable}\)")
        names = [name for name in data if pattern.fullmatch(name)]
        if names:
            moments[enable] = crossing(time, data[names[0]], 0.5 * high, rising=True,
                                       after=release) - release
    currents = {name: -column(data, f"i(v{name})") for name in benches.SUPPLIES}
    return time - release, currents, moments


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def psat_plot(rows, netlist, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    corners = list(dict.fromkeys(corner for _, corner, _, _ in rows))
    for number, corner in enumerate(corners):
        colour = f"C{number}"
        mine = [row for row in rows if row[1] == corner]
        ghz = [row[0] / 1e9 for row in mine]
        axis.plot(ghz, [row[2] for row in mine], "o-", color=colour,
                  label=f"{corner}, transistors")
        axis.plot(ghz, [row[3] for row in mine], "x--", color=colour, label=f"{corner}, model")
    floor = limit("psat")
    axis.axhline(floor, color="tab:red", linestyle=":", label=f"limit {floor:g} dBm")
    axis.set_xlabel("LO frequency (GHz)")
    axis.set_ylabel("Psat (dBm)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=9, loc="lower center", ncol=3)
    axis.set_title(f"Psat, model bench, {' and '.join(corners)}, {netlist}", fontsize=10)
    save(figure, path)


def evm_plot(rows, netlist, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    corners = list(dict.fromkeys(corner for _, corner, _, _ in rows))
    for number, corner in enumerate(corners):
        mine = [row for row in rows if row[1] == corner]
        axis.plot([row[0] / 1e9 for row in mine], [row[2] for row in mine], "o-",
                  color=f"C{number}", label=corner)
        for rate, _, evm, errors in mine:
            if errors:
                axis.annotate(f"{errors} wrong", (rate / 1e9, evm), textcoords="offset points",
                              xytext=(4, -12), fontsize=8, color=f"C{number}")
    ceiling = limit("evm_20g")
    axis.axhline(ceiling, color="tab:red", linestyle=":")
    axis.plot([EVM_LIMIT_RATE / 1e9], [ceiling], "D", color="tab:red",
              label=f"limit {ceiling:g} % at {EVM_LIMIT_RATE / 1e9:g} Gbaud")
    axis.set_xlabel("symbol rate (Gbaud)")
    axis.set_ylabel("EVM of the link model (%)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=9)
    axis.set_title(f"PRBS-7 EVM, model bench at 84 GHz, {' and '.join(corners)}, {netlist}",
                   fontsize=10)
    save(figure, path)


def constellation_plot(model_samples, shares, title, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([1, 0, -1], [0, 0, 0], "o", color="tab:red", markersize=16, markerfacecolor="none",
              markeredgewidth=1.5, label="ideal +, 0, -")
    # the slower burst goes on top, since its points hide under the faster one's
    for number, (rate, samples) in reversed(list(enumerate(model_samples.items()))):
        axis.plot(samples.real, samples.imag, "x" if number else ".", color=f"C{number}",
                  alpha=0.7, label=f"model, {rate / 1e9:g} Gbaud, {len(samples)} symbols")
    axis.plot(shares.real, shares.imag, "D", color="black", markersize=6,
              label=f"transistors, burst bench, {len(shares)} symbols")
    circle = np.exp(1j * np.linspace(0, 2 * np.pi, 200)) * link.DECISION_THRESHOLD
    axis.plot(circle.real, circle.imag, ":", color="0.5", label="0 decided inside")
    axis.set_aspect("equal", adjustable="datalim")
    axis.set_xlabel("share of the held + along its phase")
    axis.set_ylabel("share in quadrature")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.suptitle(title, fontsize=10)
    save(figure, path)


def ook_plot(series, netlist, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, points in series.items():
        axis.plot([frequency / 1e9 for frequency, _ in points], [db for _, db in points], "o-",
                  label=corner)
    floor = limit("ook_on_off")
    axis.axhline(floor, color="tab:red", linestyle=":", label=f"limit {floor:g} dB")
    axis.set_xlabel("LO frequency (GHz)")
    axis.set_ylabel("on/off ratio (dB)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=9)
    axis.set_title(f"OOK on/off, ook bench, {', '.join(series)}, {netlist}", fontsize=10)
    save(figure, path)


def wake_plot(traces, title, path):
    plt = pyplot()
    time, currents, moments = traces
    inside = (time >= WAKE_WINDOW[0]) & (time <= WAKE_WINDOW[1])
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE,
                                          gridspec_kw={"height_ratios": (2, 1)})
    for name in LARGE_SUPPLIES:
        upper.plot(time[inside] * 1e9, currents[name][inside] * 1e3, label=name)
    lower.plot(time[inside] * 1e9, currents["vcc_bias"][inside] * 1e3, color="C4",
               label="vcc_bias")

    # vdig is all clock-edge spikes, so it is drawn as its mean over each clock period
    centre, mean = cycle_mean(time, currents["vdig"], CLOCK_PERIOD)
    shown = (centre >= WAKE_WINDOW[0]) & (centre <= WAKE_WINDOW[1])
    lower.plot(centre[shown] * 1e9, mean[shown] * 1e3, ".-", color="C5",
               label="vdig, mean per clock")

    marks = {"pd released": 0.0}
    marks.update({name: moment for name, moment in moments.items()})
    for number, (name, moment) in enumerate(marks.items()):
        for axis in (upper, lower):
            axis.axvline(moment * 1e9, color="0.4", linestyle="--", linewidth=0.8)
        upper.text(moment * 1e9, 1.0 - 0.07 * number, f" {name}", fontsize=8,
                   transform=upper.get_xaxis_transform(), va="top")
    upper.set_ylabel("current (mA)")
    lower.set_ylabel("current (mA)")
    lower.set_xlabel("time from the power-down release (ns)")
    lower.set_xlim(WAKE_WINDOW[0] * 1e9, WAKE_WINDOW[1] * 1e9)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, loc="center right")
    upper.set_title(title, fontsize=10)
    save(figure, path)


# commands

def psat_frequency(arguments):
    root = need_folder(arguments.run, "make psat-frequency")
    rows = psat_table(root, arguments.corners)
    print(f"{'flo (GHz)':>9}  {'corner':<10}  {'transistors (dBm)':>17}  {'model (dBm)':>11}")
    for frequency, corner, transistor, model in rows:
        print(f"{frequency / 1e9:9g}  {corner:<10}  {transistor:17.2f}  {model:11.2f}")
    psat_plot(rows, netlist_source(root), arguments.output)


def evm_rate(arguments):
    root = need_folder(arguments.run, "make psat-frequency")
    models = links_at(root, arguments.corners)
    rows = evm_table(models)
    print(f"{'rate (Gbaud)':>12}  {'corner':<10}  {'EVM (%)':>7}  {'wrong symbols':>13}")
    for rate, corner, evm, errors in rows:
        print(f"{rate / 1e9:12g}  {corner:<10}  {evm:7.2f}  {errors:13d}")

    # the ports' BPSK lead against the paths' own skew, at 20 Gbaud
    print(f"\n{'BPSK lead (ps)':>14}  {'corner':<10}  {'EVM at 20 Gbaud (%)':>19}  {'wrong symbols':>13}")
    for lead in LEADS:
        for _, corner, evm, errors in evm_table(models, (20e9,), lead):
            print(f"{lead * 1e12:14g}  {corner:<10}  {evm:19.2f}  {errors:13d}")
    evm_plot(rows, netlist_source(root), arguments.output)


def constellation(arguments):
    model_root = need_folder(arguments.model_run, "make psat-frequency")
    burst_root = need_folder(arguments.burst_run, "make burst")
    corner = arguments.corner
    burst_corner = arguments.burst_corner or corner
    model = links_at(model_root, [corner])[corner]
    runs = bench_runs(burst_root, "burst")
    if (burst_corner, benches.LO_FREQUENCY) not in runs:
        raise WaveformError(f"{burst_root}: no burst run at {burst_corner}")
    decided, shares = burst_shares(runs[(burst_corner, benches.LO_FREQUENCY)])
    symbols, bpsk = link.prbs_burst()
    samples = {rate: link.burst(model, symbols, rate, bpsk)[3] for rate in CONSTELLATION_RATES}

    wrong = demod.errors(decided, benches.BURST_SEQUENCE)
    print(f"transistor burst at {burst_corner}: {decided}, {wrong} wrong")
    sources = {netlist_source(model_root), netlist_source(burst_root)}
    title = (f"model bench ({corner}, 84 GHz) and burst bench ({burst_corner}), "
             f"{' / '.join(sorted(sources))}")
    constellation_plot(samples, shares, title, arguments.output)


def ook_frequency(arguments):
    root = need_folder(arguments.run, "make ook-frequency")
    series = ook_series(root / "spec" / "values.csv", arguments.corners)
    ook_plot(series, netlist_source(root), arguments.output)


def wake_currents(arguments):
    root = need_folder(arguments.run, "make wake-currents")
    runs = bench_runs(root, "wake")
    if (arguments.corner, benches.LO_FREQUENCY) not in runs:
        raise WaveformError(f"{root}: no wake run at {arguments.corner}")
    traces = wake_traces(runs[(arguments.corner, benches.LO_FREQUENCY)] / "wake.txt")
    for name, moment in traces[2].items():
        print(f"{name} at {moment * 1e9:.2f} ns after the release")
    title = f"supply currents, wake bench, {arguments.corner}, {netlist_source(root)}"
    wake_plot(traces, title, arguments.output)


def corner_list(text):
    return [corner for corner in text.split(",") if corner]


def parser():
    top = argparse.ArgumentParser(prog="python3 -m majpdac.figures")
    commands = top.add_subparsers(dest="command", required=True)
    for name, action in (("psat-frequency", psat_frequency), ("evm-rate", evm_rate),
                         ("ook-frequency", ook_frequency)):
        command = commands.add_parser(name)
        command.add_argument("run")
        command.add_argument("output")
        command.add_argument("--corners", type=corner_list)
        command.set_defaults(action=action)
    command = commands.add_parser("constellation")
    command.add_argument("model_run")
    command.add_argument("burst_run")
    command.add_argument("output")
    command.add_argument("--corner", default="tt")
    command.add_argument("--burst-corner")
    command.set_defaults(action=constellation)
    command = commands.add_parser("wake-currents")
    command.add_argument("run")
    command.add_argument("output")
    command.add_argument("--corner", default="tt")
    command.set_defaults(action=wake_currents)
    return top


def main(argv):
    arguments = parser().parse_args(argv)
    try:
        arguments.action(arguments)
    except WaveformError as error:
        print(f"{arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
