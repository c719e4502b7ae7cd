"""Figures of the majpdac benches from the waveforms that their decks write."""

import os
import sys
from pathlib import Path

import numpy as np

from . import demod, phase, power, settle, wake
from .envelope import fundamental, sliding
from .waveform import WaveformError, column, crossing, read_table

SUPPLIES = ("vcc_lo", "vcc_mod", "vcc_drv", "vcc_pa", "vcc_bias", "vdig")
BLOCK_SUPPLIES = SUPPLIES[:-1]

# burst: ten symbols holding every ordered pair of the three states
BURST_SEQUENCE = "++00--+-0+"
BURST_FIRST_SYMBOL = 41.0e-9
SYMBOL_PERIOD = 100e-12
BPSK_LEAD = 25e-12
LO_FREQUENCY = 84e9
# the last symbol (+) is held; its steady envelope after 1 ns on is the reference
BURST_HELD_ON = 41.9e-9
BURST_REFERENCE = (42.9e-9, 43.0e-9)

# psat: the last 0.5 ns of the run; CI runs 1.5 ns of LO from the awake state
PSAT_SPAN = 0.5e-9
PSAT_CI_STOP = 1.5e-9

# ook: on, then off from 0.4 ns
OOK_ON_WINDOW = (0.2e-9, 0.4e-9)
OOK_OFF_WINDOW = (0.7e-9, 0.9e-9)

# bpsk: data 0, then 1 from 0.4 ns
BPSK_PLUS_WINDOW = (0.2e-9, 0.4e-9)
BPSK_MINUS_WINDOW = (0.6e-9, 0.8e-9)

# settle: OOK edges (planned time, rising, the on state that sets the
# reference: after a rise, before a fall), each with a BPSK flip 25 ps ahead,
# and BPSK flips with OOK held on (planned time, state after the flip)
SETTLE_EDGES = ((0.2e-9, True, "+"), (1.7e-9, False, "-"), (1.9e-9, True, "-"),
                (2.5e-9, False, "+"))
SETTLE_FLIPS = ((1.4e-9, "-"), (2.2e-9, "+"))
SETTLE_END = 2.8e-9
SETTLE_OFF_WINDOW = (0.15e-9, 0.2e-9)
STEADY_ON = 1.0e-9
FINAL_WINDOW = 0.1e-9

# wake and pdcur
PD_RELEASE = 2.0e-9
WAKE_FINAL = (170e-9, 200e-9)
WAKE_OFF_FINAL = (50e-9, 60e-9)
PDCUR_WINDOW = (30e-9, 50e-9)


def vdig():
    try:
        return float(os.environ["SIGNOFF_VDIG"])
    except (KeyError, ValueError):
        raise WaveformError("SIGNOFF_VDIG is not set to a number") from None


def table(folder, bench, scale="time"):
    return read_table(Path(folder) / f"{bench}.txt", scale)


def differential(data, positive="v(out_p)", negative="v(out_n)"):
    return column(data, positive) - column(data, negative)


def supply_currents(data, names):
    return {name: column(data, f"i(v{name})") for name in names}


def burst(folder, vdd):
    data = table(folder, "burst")
    time = column(data, "time")
    out = differential(data)
    reference = demod.steady(time, out, LO_FREQUENCY, *BURST_REFERENCE)
    decided, shares = demod.decide(time, out, LO_FREQUENCY, BURST_FIRST_SYMBOL,
                                   SYMBOL_PERIOD, len(BURST_SEQUENCE), reference)
    print(f"* steady + amplitude {abs(reference):.4f} V")
    for index, (expected, got, share) in enumerate(zip(BURST_SEQUENCE, decided, shares)):
        print(f"* symbol {index + 1}: expected {expected} decided {got}, "
              f"share {share.real:+.3f} along the reference, {abs(share):.3f} in amplitude")
    signed, zero = demod.eye(shares, BURST_SEQUENCE)
    return {"symbol_errors": demod.errors(decided, BURST_SEQUENCE),
            "on_share_min": signed, "off_share_max": zero}


def psat_window(data, time, vdd, start, stop):
    watts = power.carrier_power(time, differential(data), LO_FREQUENCY, start, stop)
    currents = supply_currents(data, SUPPLIES)
    volts = {name: vdd for name in BLOCK_SUPPLIES}
    volts["vdig"] = vdig()
    pdc = sum(-power.mean_over(time, currents[name], start, stop) * volts[name]
              for name in SUPPLIES)
    return power.dbm(watts), pdc * 1e3


def psat(folder, vdd):
    data = table(folder, "psat")
    time = column(data, "time")
    stop = time[-1]
    if stop < PSAT_CI_STOP - 1e-12:
        raise WaveformError(f"run ends at {stop:.4g} s, before the CI window")
    psat_dbm, pdc_mw = psat_window(data, time, vdd, stop - PSAT_SPAN, stop)
    figures = {"psat_dbm": psat_dbm, "pdc_mw": pdc_mw}
    if stop > PSAT_CI_STOP + PSAT_SPAN:
        short_dbm, short_mw = psat_window(data, time, vdd, PSAT_CI_STOP - PSAT_SPAN, PSAT_CI_STOP)
        figures.update({"psat_ci_dbm": short_dbm, "pdc_ci_mw": short_mw,
                        "psat_drift_db": psat_dbm - short_dbm, "pdc_drift_mw": pdc_mw - short_mw})
    return figures


def ook(folder, vdd):
    data = table(folder, "ook")
    time = column(data, "time")
    frequency = float(os.environ["SIGNOFF_FLO"])
    on = power.carrier_power(time, differential(data), frequency, *OOK_ON_WINDOW)
    off = power.carrier_power(time, differential(data), frequency, *OOK_OFF_WINDOW)
    return {"on_off_db": 10.0 * np.log10(on / off), "pon_dbm": power.dbm(on)}


def bpsk(folder, vdd):
    data = table(folder, "bpsk")
    time = column(data, "time")
    out = differential(data)
    plus = fundamental(time, out, LO_FREQUENCY, *BPSK_PLUS_WINDOW)
    minus = fundamental(time, out, LO_FREQUENCY, *BPSK_MINUS_WINDOW)
    return {"phase_error_deg": phase.phase_error_deg(plus, minus),
            "imbalance_db": phase.imbalance_db(plus, minus)}


def settle_figures(folder, vdd):
    data = table(folder, "settle")
    time = column(data, "time")
    ook_in = column(data, "v(ook_p)") - column(data, "v(ook_n)")
    bpsk_in = column(data, "v(bpsk_p)") - column(data, "v(bpsk_n)")
    centre, z = sliding(time, differential(data), LO_FREQUENCY, time[0], time[-1])
    magnitude = np.abs(z)

    def mean_over(start, stop):
        inside = (centre >= start) & (centre <= stop)
        if np.count_nonzero(inside) < 8:
            raise WaveformError(f"no envelope between {start:.4g} and {stop:.4g} s")
        return np.mean(z[inside])

    edges = [crossing(time, ook_in, 0.0, rising, after=planned - 10e-12)
             for planned, rising, _ in SETTLE_EDGES]
    flips = [crossing(time, bpsk_in, 0.0, state == "-", after=planned - 10e-12)
             for planned, state in SETTLE_FLIPS]
    leads = [crossing(time, bpsk_in, 0.0, on_state == "-" if rising else on_state == "+",
                      after=planned - BPSK_LEAD - 10e-12)
             for planned, rising, on_state in SETTLE_EDGES]
    events = sorted(edges + flips + leads) + [SETTLE_END]

    def next_event(moment):
        return min(event for event in events if event > moment)

    # steady levels: + once the first rise has been on for a nanosecond,
    # - at the end of the first flip with OOK held on
    plus_on = edges[0] + STEADY_ON
    if next_event(edges[0]) < plus_on + FINAL_WINDOW:
        raise WaveformError("first on period shorter than the steady-on time")
    levels = {"+": abs(mean_over(plus_on, next_event(edges[0]))),
              "-": abs(mean_over(next_event(flips[0]) - FINAL_WINDOW, next_event(flips[0])))}
    off_level = abs(mean_over(*SETTLE_OFF_WINDOW))
    print(f"* steady on + {levels['+']:.4f} V, - {levels['-']:.4f} V, "
          f"off {settle.db(off_level / levels['+']):.1f} dB")

    rises, falls = [], []
    for edge, (planned, rising, on_state) in zip(edges, SETTLE_EDGES):
        value, settled = settle.envelope_settle(centre, magnitude, edge, next_event(edge),
                                                rising, levels[on_state], off_level)
        kind = "rise" if rising else "fall"
        note = "" if settled else ", not settled before the next event"
        print(f"* {kind} at {edge * 1e9:.3f} ns: {value * 1e12:.1f} ps{note}")
        (rises if rising else falls).append(value)

    phases = []
    for flip, (planned, after) in zip(flips, SETTLE_FLIPS):
        end = next_event(flip)
        value, settled = settle.phase_settle(centre, z, flip, end, end - FINAL_WINDOW, end)
        note = "" if settled else ", not settled before the next event"
        print(f"* BPSK flip to {after} at {flip * 1e9:.3f} ns: {value * 1e12:.1f} ps{note}")
        phases.append(value)

    rise, fall = settle.worst(rises), settle.worst(falls)
    return {"rise_long_off_ps": rises[0] * 1e12, "rise_ps": rise * 1e12, "fall_ps": fall * 1e12,
            "settle_ps": max(rise, fall) * 1e12, "bpsk_settle_ps": settle.worst(phases) * 1e12}


def wake_figures(folder, vdd):
    data = table(folder, "wake")
    time = column(data, "time")
    release = crossing(time, column(data, "v(pd)"), 0.5 * vdig(), rising=False)
    currents = {name: -value for name, value in supply_currents(data, BLOCK_SUPPLIES).items()}
    worst, times = wake.wake_time(time, currents, release, *WAKE_FINAL)
    figures = {"wake_ns": worst * 1e9}
    for name, current in currents.items():
        figures[f"{name}_ma"] = power.mean_over(time, current, *WAKE_FINAL) * 1e3
        figures[f"{name}_settle_ns"] = times[name] * 1e9
    figures["vdig_ma"] = -power.mean_over(time, column(data, "i(vvdig)"), *WAKE_FINAL) * 1e3

    # ready against the slowest block
    delay = wake.ready_delay(time, column(data, "v(ready)"), release, 0.5 * vdig())
    figures["ready_ns"] = delay * 1e9
    figures["ready_margin_ns"] = figures["ready_ns"] - figures["wake_ns"]

    # OOK held off: the stack must not draw more than its on current while its loop comes up
    off = table(folder, "wake_off")
    off_time = column(off, "time")
    off_release = crossing(off_time, column(off, "v(pd)"), 0.5 * vdig(), rising=False)
    peak, idle = wake.peak_against_idle(off_time, -column(off, "i(vvcc_pa)"), off_release,
                                        *WAKE_OFF_FINAL)
    figures.update({"pa_off_peak_ma": peak * 1e3, "pa_off_idle_ma": idle * 1e3,
                    "pa_off_peak_to_on": peak / (figures["vcc_pa_ma"] * 1e-3)})
    return figures


def pdcur(folder, vdd):
    data = table(folder, "pdcur")
    time = column(data, "time")
    figures = {}
    total = 0.0
    for name, current in supply_currents(data, SUPPLIES).items():
        value = abs(power.mean_over(time, current, *PDCUR_WINDOW)) * 1e6
        figures[f"{name}_ua"] = value
        total += value
    figures["pd_current_ua"] = total
    return figures


def stab(folder, vdd):
    from .stability import mu_factor
    data = table(folder, "stab", scale="frequency")
    parts = {name: column(data, name + "r") + 1j * column(data, name + "i")
             for name in ("s11", "s12", "s21", "s22")}
    mu = mu_factor(parts["s11"], parts["s12"], parts["s21"], parts["s22"])
    worst = int(np.argmin(mu))
    return {"mu_min": float(mu[worst]), "mu_min_ghz": float(column(data, "frequency")[worst]) / 1e9}


PAE_WINDOW = (0.2e-9, 0.4e-9)


def pae(folder, vdd):
    files = sorted(Path(folder).glob("pae_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    if not files:
        raise WaveformError("no pae_N.txt files")
    best = None
    for path in files:
        data = read_table(path)
        time = column(data, "time")
        start, stop = PAE_WINDOW
        output = power.carrier_power(time, differential(data), LO_FREQUENCY, start, stop)
        drive = sum(power.mean_over(time, (column(data, f"v(drv_{side})") - vdd)
                                    * -column(data, f"i(vin_{side})"), start, stop)
                    for side in ("p", "n"))
        supply = -power.mean_over(time, column(data, "i(vvcc_pa)"), start, stop) * vdd
        efficiency = (output - drive) / supply
        if best is None or efficiency > best[0]:
            best = (efficiency, output, drive)
    return {"pae_peak_pct": best[0] * 100, "pout_at_peak_dbm": power.dbm(best[1]),
            "pin_at_peak_dbm": power.dbm(best[2])}


POST = {"burst": burst, "psat": psat, "ook": ook, "bpsk": bpsk, "settle": settle_figures,
        "wake": wake_figures, "pdcur": pdcur, "stab": stab,
        "pae": pae}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in POST:
        print(f"usage: python3 -m majpdac.benches {{{','.join(POST)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = POST[arguments[0]](folder, vdd)
    except (WaveformError, KeyError, ValueError) as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
