"""pa_drive bench: pa_core alone, driven into compression, then OOK-off with the drive running."""

import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from .netlist import hbts, parse, read_texts
from .power import carrier_power, dbm, mean_over
from .stress import run_deck, spiceinit
from .waveform import WaveformError, column, read_table

LO_FREQUENCY = 84e9
EDGE = 8e-12
STEP = 0.5e-12

# on from the awake operating point, OOK falls at OOK_OFF, off until RUN_END
OOK_OFF = 20e-9
RUN_END = 26e-9

# Drive each side of the xfmr_drv primary with 1 V through 50 ohm. At tt this
# gives 13.5 dBm, 0.2 dB under the 13.7 dBm that 1.4 V gives, while 0.7 V
# falls 1 dB short. At fast_cold it puts 1.16 V of differential fundamental
# on the lower bases, against 0.93 V from the schematic driver in the macro,
# so the figure errs high. It is sensitive to this: after 1.5 ns at
# fast_cold, 0.8, 1.0 and 1.4 V read 2.77, 3.00 and 3.53 V at the same Psat.
# The drive ramps up over 1 ns, because with 0.2 ns the end of the ramp read
# 15 mV above the hot steady peak.
DRIVE_AMPLITUDE = 1.0
LO_RAMP = 1e-9
DRIVE_OHMS = 50.0
LOAD_OHMS = 50.0
ENABLE_OHMS = 50.0

# pa_core's neighbours in the macro at 3.15 V, from DC runs of the schematic
# ptat_ref, data_buf and keeper: the i_pa current and the voltage of the
# ibias node it flows into, the open-circuit OOK swing of data_buf below the
# supply and its output resistance (its load resistor)
NEIGHBOURS = {
    "tt": {"ibias": 20.01e-6, "ibias_node": 1.149, "ook_swing": 0.4623, "ook_ohms": 148.0},
    "slow_cold": {"ibias": 14.22e-6, "ibias_node": 1.218, "ook_swing": 0.3136, "ook_ohms": 160.5},
    "slow_hot": {"ibias": 21.84e-6, "ibias_node": 1.059, "ook_swing": 0.5642, "ook_ohms": 160.3},
    "fast_cold": {"ibias": 17.00e-6, "ibias_node": 1.243, "ook_swing": 0.3224, "ook_ohms": 136.4},
}
# ibias is fed from a source through 100 kohm, set for the macro's current at the node's voltage
IBIAS_OHMS = 100e3
# each half of the keeper string seen from its vcc/2 tap (three 4.07 Mohm rhigh at tt)
KEEPER_HALF_OHMS = 12.2e6

BENCH_NETS = {"in_p": "pa_in_p", "in_n": "pa_in_n", "vb": "pa_vb", "out_p": "pa_p",
              "out_n": "pa_n", "ook_p": "ook_p", "ook_n": "ook_n", "ibias": "ibias",
              "en": "en", "pdk": "pdk", "pdk_b": "pdk_b", "keep": "keep", "vcc": "vcc",
              "vss": "0"}

# settling: the means over the last two windows of a phase, carried forward
# as one exponential with the thermal time constant of the Nx=10 npn13G2
# (rth times cth in the kit's model)
SETTLE_WINDOW = 2e-9
THERMAL_TAU = 5.5e-9
PEAK_SETTLED = 5e-3
HEATING_SETTLED = 2.0
POWER_WINDOW = 0.5e-9


def neighbours(corner):
    try:
        return NEIGHBOURS[corner]
    except KeyError:
        raise WaveformError(f"no pa_core port levels for corner {corner!r}; "
                            f"known: {', '.join(NEIGHBOURS)}") from None


def instance(texts):
    """The pa_core instance line, its nodes in the port order of the netlist."""
    subckts, _ = parse(texts)
    if "pa_core" not in subckts:
        raise WaveformError("the netlist has no subcircuit pa_core")
    ports = subckts["pa_core"][0]
    unknown = [port for port in ports if port not in BENCH_NETS]
    missing = [port for port in BENCH_NETS if port not in ports]
    if unknown or missing:
        raise WaveformError(f"pa_core ports differ from the bench: unknown {unknown}, missing {missing}")
    return f"xpa {' '.join(BENCH_NETS[port] for port in ports)} pa_core"


def source(name, node, wave, ohms):
    return [f"v{name} {name}_s 0 {wave}", f"r{name} {name}_s {node} {ohms:g}"]


def deck(header_file, netlist, corner, texts, vectors):
    levels = neighbours(corner)
    low = f"{{vdd-{levels['ook_swing']}}}"
    falling = f"pwl(0 {{vdd}} {OOK_OFF:.4e} {{vdd}} {OOK_OFF + EDGE:.4e} {low})"
    rising = f"pwl(0 {low} {OOK_OFF:.4e} {low} {OOK_OFF + EDGE:.4e} {{vdd}})"
    ibias_level = levels["ibias_node"] + levels["ibias"] * IBIAS_OHMS
    drive = f"{DRIVE_AMPLITUDE}*sin(2*pi*{LO_FREQUENCY:g}*time)*min(1, time/{LO_RAMP:.3e})"
    lines = [
        "majpdac pa_drive, pa_core into compression then OOK-off",
        f".include {header_file}",
        f".include {netlist}",
        "vvcc vcc 0 {vdd}",
        "",
        "* differential drive, ramped up slowly enough for the vb follower to keep up",
        f"bdrv_p drv_p_s 0 v={{vdd}}+{drive}",
        f"bdrv_n drv_n_s 0 v={{vdd}}-{drive}",
        f"rdrv_p drv_p_s drv_p {DRIVE_OHMS:g}",
        f"rdrv_n drv_n_s drv_n {DRIVE_OHMS:g}",
        "xxdrv drv_p drv_n vcc pa_in_p pa_in_n pa_vb xfmr_drv",
        "",
        "* output transformer and load",
        "xxout pa_p pa_n vcc out_p out_n 0 xfmr_out",
        f"rload out_p out_n {LOAD_OHMS:g}",
        "",
        "* OOK from data_buf's Thevenin equivalent",
        *source("ook_p", "ook_p", falling, levels["ook_ohms"]),
        *source("ook_n", "ook_n", rising, levels["ook_ohms"]),
        "",
        "* level-shifted enables, awake",
        *source("en", "en", "{vdd}", ENABLE_OHMS),
        *source("pdk", "pdk", "0", ENABLE_OHMS),
        *source("pdk_b", "pdk_b", "{vdd}", ENABLE_OHMS),
        "",
        "* keeper tap and PTAT current",
        f"rkeep_top vcc keep {KEEPER_HALF_OHMS:g}",
        f"rkeep_bottom keep 0 {KEEPER_HALF_OHMS:g}",
        *source("ibias", "ibias", f"{ibias_level:.4f}", IBIAS_OHMS),
        "",
        instance(texts),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"tran {STEP:.3e} {RUN_END:.4e}",
        f"wrdata pa_drive.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def node_voltage(table, node):
    return np.zeros_like(table["time"]) if node == "0" else column(table, f"v({node})")


def cycle_peaks(time, value, frequency=LO_FREQUENCY):
    """Largest value in each whole LO period, with the period's start time."""
    index = np.floor((time - time[0]) * frequency).astype(int)
    starts = np.flatnonzero(np.diff(index, prepend=-1))
    peaks = np.maximum.reduceat(value, starts)
    whole = index[starts] < index[-1]
    if not whole.any():
        raise WaveformError("the run holds no whole LO period")
    return time[0] + index[starts][whole] / frequency, peaks[whole]


def peak_vce(devices, table, start, stop):
    """Largest |Vce| over the devices between start and stop: (volts, device, time)."""
    time = column(table, "time")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"no samples between {start:.4g} and {stop:.4g} s")
    best = (-np.inf, None, None)
    for path, collector, _, emitter in devices:
        vce = np.abs(node_voltage(table, collector) - node_voltage(table, emitter))[inside]
        where = int(np.argmax(vce))
        if vce[where] > best[0]:
            best = (float(vce[where]), path, float(time[inside][where]))
    return best


def envelope(devices, table):
    """Per LO period, the largest |Vce| of any device."""
    time = column(table, "time")
    worst = np.max([np.abs(node_voltage(table, collector) - node_voltage(table, emitter))
                    for _, collector, _, emitter in devices], axis=0)
    return cycle_peaks(time, worst)


def still_to_come(before, last, window, tau=THERMAL_TAU):
    """Change still to come after two back-to-back window means of one exponential."""
    ratio = window / tau
    return (last - before) * ratio / np.expm1(ratio) ** 2


def judged_span(start, stop, window):
    if stop - 2 * window < start:
        raise WaveformError(f"a phase from {start:.4g} to {stop:.4g} s is shorter than "
                            f"the two {window:.4g} s windows that judge its settling")


def peak_to_come(moments, peaks, start, stop, window):
    """Change of the peak envelope still to come after stop, from its whole periods."""
    judged_span(max(start, moments[0]), stop, window)
    period = 1.0 / LO_FREQUENCY
    last = (moments >= stop - window) & (moments + period <= stop)
    before = (moments >= stop - 2 * window) & (moments + period <= stop - window)
    if not last.any() or not before.any():
        raise WaveformError(f"no whole LO period in a window before {stop:.4g} s")
    return float(still_to_come(np.mean(peaks[before]), np.mean(peaks[last]), window))


def heating_left(table, thermal_nodes, start, stop, window):
    """Largest device temperature change still to come after stop, in kelvin."""
    judged_span(start, stop, window)
    time = column(table, "time")
    worst = 0.0
    for node in thermal_nodes:
        rise = column(table, f"v({node})")
        left = still_to_come(mean_over(time, rise, stop - 2 * window, stop - window),
                             mean_over(time, rise, stop - window, stop), window)
        if abs(left) > abs(worst):
            worst = float(left)
    return worst


def temperature_rise(table, thermal_nodes, stop, window=POWER_WINDOW):
    time = column(table, "time")
    return max(mean_over(time, column(table, f"v({node})"), stop - window, stop)
               for node in thermal_nodes)


def output_power(table, stop, window=POWER_WINDOW):
    time = column(table, "time")
    differential = column(table, "v(out_p)") - column(table, "v(out_n)")
    return dbm(carrier_power(time, differential, LO_FREQUENCY, stop - window, stop, LOAD_OHMS))


def figures(devices, thermal_nodes, table, vdd):
    time = column(table, "time")
    if time[-1] < RUN_END * (1 - 1e-6):
        raise WaveformError(f"the run stops at {time[-1]:.4g} s, before {RUN_END:.4g} s")
    on = peak_vce(devices, table, 0.0, OOK_OFF)
    off = peak_vce(devices, table, OOK_OFF, RUN_END)
    moments, peaks = envelope(devices, table)
    supply = -mean_over(time, column(table, "i(vvcc)"), OOK_OFF - POWER_WINDOW, OOK_OFF) * vdd
    return {
        "on": on,
        "off": off,
        "on_peak_left": peak_to_come(moments, peaks, 0.0, OOK_OFF, SETTLE_WINDOW),
        "off_peak_left": peak_to_come(moments, peaks, OOK_OFF, RUN_END, SETTLE_WINDOW),
        "off_late": peak_vce(devices, table, RUN_END - SETTLE_WINDOW, RUN_END)[0],
        "on_heating": heating_left(table, thermal_nodes, 0.0, OOK_OFF, SETTLE_WINDOW),
        "off_heating": heating_left(table, thermal_nodes, OOK_OFF, RUN_END, SETTLE_WINDOW),
        "on_rise": temperature_rise(table, thermal_nodes, OOK_OFF),
        "pout_dbm": output_power(table, OOK_OFF),
        "pdc_mw": supply * 1e3,
    }


def settled(result):
    """Phases whose peak envelope or device temperatures still move at their end."""
    moving = []
    for phase in ("on", "off"):
        peak, heating = result[f"{phase}_peak_left"], result[f"{phase}_heating"]
        if abs(peak) > PEAK_SETTLED or abs(heating) > HEATING_SETTLED:
            moving.append(f"{phase} phase: its peak |Vce| has about {peak * 1e3:+.1f} mV and its "
                          f"device temperatures about {heating:+.1f} K still to move")
    return moving


def report(result, devices, seconds):
    worst = max(result["on"], result["off"], key=lambda peak: peak[0])
    phase = "on" if worst is result["on"] else "off"
    print(f"* {len(devices)} HBTs, OOK on to {OOK_OFF * 1e9:g} ns, off to {RUN_END * 1e9:g} ns, "
          f"ngspice {seconds:.0f} s")
    print(f"* worst |Vce| {worst[0]:.4f} V at {worst[1]}, {phase} phase, {worst[2] * 1e9:.3f} ns")
    print(f"* on phase peak at {result['on'][1]}, {result['on'][2] * 1e9:.3f} ns; "
          f"off phase peak at {result['off'][1]}, {result['off'][2] * 1e9:.3f} ns")
    moving = settled(result)
    for line in moving:
        print(f"* not settled, {line}")
    if not moving:
        print("* both phases settled in peak |Vce| and device temperatures")
    print(f"vce_peak_v = {worst[0]:.4f}")
    print(f"vce_peak_on_v = {result['on'][0]:.4f}")
    print(f"vce_peak_off_v = {result['off'][0]:.4f}")
    print(f"vce_off_late_v = {result['off_late']:.4f}")
    print(f"peak_time_ns = {worst[2] * 1e9:.3f}")
    print(f"ook_off_ns = {OOK_OFF * 1e9:g}")
    print(f"run_end_ns = {RUN_END * 1e9:g}")
    print(f"pout_dbm = {result['pout_dbm']:.2f}")
    print(f"pdc_mw = {result['pdc_mw']:.1f}")
    print(f"temp_rise_k = {result['on_rise']:.2f}")
    print(f"on_peak_left_mv = {result['on_peak_left'] * 1e3:.2f}")
    print(f"off_peak_left_mv = {result['off_peak_left'] * 1e3:.2f}")
    print(f"on_heating_left_k = {result['on_heating']:.2f}")
    print(f"off_heating_left_k = {result['off_heating']:.2f}")
    print(f"settled = {0 if moving else 1}")
    print(f"sim_s = {seconds:.0f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_file, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise WaveformError("SIGNOFF_VDD is not a number") from None

    texts = read_texts([netlist])
    line = instance(texts)
    devices = hbts(texts + [line + "\n"])
    thermal_nodes = [f"{path}.t" for path, _, _, _ in devices]
    nodes = sorted({node for _, c, _, e in devices for node in (c, e) if node != "0"})
    vectors = [f"v({node})" for node in nodes + thermal_nodes + ["out_p", "out_n"]] + ["i(vvcc)"]

    spiceinit(folder)
    started = clock.monotonic()
    run_deck(folder, "pa_drive", deck(header_file, netlist, corner, texts, vectors))
    seconds = clock.monotonic() - started
    table = read_table(folder / "pa_drive.txt")
    report(figures(devices, thermal_nodes, table, vdd), devices, seconds)


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError) as error:
        print(f"pa_drive: {error}", file=sys.stderr)
        sys.exit(1)
