"""Model bench: the link model built from block runs, against the transistors."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import demod, link, phase
from .benches import LO_FREQUENCY
from .demod import steady
from .envelope import fundamental, sliding
from .power import carrier_power, dbm
from .stress import cml, run_deck, simulate, spiceinit, supplies
from .waveform import WaveformError, column

ROOT = Path(__file__).resolve().parents[1]
LOAD_OHMS = 50.0
EDGE = 8e-12

# pa_core compression: drive amplitudes at the driver transformer's primary,
# each held STAGE_HOLD, measured over its last STAGE_SPAN
STAGE_LEVELS = (0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.2, 2.6)
STAGE_HOLD = 0.25e-9
STAGE_SPAN = 0.12e-9
STAGE_SOURCE_OHMS = 50.0

# driver into a linear copy of pa_core's input
DRIVE_STOP = 1.0e-9
DRIVE_SPAN = 0.3e-9

# whole core: + held, a BPSK flip to - and back with OOK on, then OOK off
# and on again after a short off. Each path is timed alone, because the
# model moves the two paths separately. Psat over 0.6 to 0.9 ns of LO read
# within 0.02 dB of the psat bench's 1.0 to 1.5 ns at tt and slow_cold.
CORE_PSAT = (0.6e-9, 0.9e-9)
CORE_FLIPS = (0.9e-9, 1.3e-9)
CORE_MINUS = (1.15e-9, 1.3e-9)
CORE_PLUS_AGAIN = (1.45e-9, 1.55e-9)
CORE_OFF = 1.55e-9
CORE_FLOOR = (1.7e-9, 1.8e-9)
CORE_ON = 1.8e-9
CORE_STOP = 2.05e-9

# rppd must make its thermal noise, or the noise floor reads low
RESISTOR_BIAS = 10e-6
BOLTZMANN = 1.380649e-23
RESISTOR_NOISE_RANGE = (0.8, 1.25)

RATES = {"10g": 10e9, "20g": 20e9}


def frequency():
    return float(os.environ.get("SIGNOFF_FLO", LO_FREQUENCY))


def header(title, header_file, netlist, core=False):
    lines = [f"majpdac model, {title}", f".include {header_file}", f".include {netlist}"]
    if core:
        lines.append(f".include {ROOT / 'spice' / 'majpdac_core.spice'}")
    return lines


def footer(name, vectors, analysis):
    return [".control", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(vectors), analysis,
            f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]


def awake():
    return [f".include {ROOT / 'benches' / 'awake.spice'}"]


def bias(used):
    """Shifters, the reference and its unused mirror outputs, each held near a diode's level."""
    lines = ["xdec_bias vcc_bias 0 cap_cmim w=30e-6 l=30e-6 m=1",
             "xls_bias en_bias en_bias_h en_bias_hb vdig vcc_bias 0 level_shift",
             "xls_drive en_drive en_drive_h en_drive_hb vdig vcc_bias 0 level_shift",
             "xls_out en_out en_out_h en_out_hb vdig vcc_bias 0 level_shift",
             "xls_keep pd_keep pdk pdk_b vdig vcc_bias 0 level_shift",
             "xref en_bias_h en_bias_hb i_lo i_mod i_bufb i_bufo i_drv i_pa vcc_bias 0 ptat_ref"]
    for output in ("i_lo", "i_mod", "i_bufb", "i_bufo", "i_drv", "i_pa"):
        if output not in used:
            lines.append(f"rspare_{output} {output} 0 20k")
    return lines


def lo_source():
    """0 dBm available through 50 ohm."""
    return [f"vlo lo_s 0 dc 0 sin(0 0.6325 {frequency():.6g})", "rlo lo_s lo_in 50"]


def stage_deck(header_file, netlist):
    """pa_core with its bias, OOK buffer and output transformer, driven at its
    transformer's primary by a carrier whose amplitude steps up."""
    lines = header("pa_core compression", header_file, netlist) + supplies("{vdd}", "{vdd}")
    lines += awake() + bias({"i_bufo", "i_pa"})
    lines += ["xdec_mod vcc_mod 0 cap_cmim w=30e-6 l=30e-6 m=2",
              "xdec_pa vcc_pa 0 cap_cmim w=30e-6 l=30e-6 m=4",
              "xkeep_pa keep_pa_third keep_pa keep_pa_twothird vcc_pa 0 keeper"]
    lines += cml("ook", "ook", [(0, 1)]) + ["xbufo ook_p ook_n ook_int_p ook_int_n i_bufo "
                                            "en_drive_h pdk vcc_mod 0 data_buf"]

    # stepped carrier at the primary, no DC through the source resistors
    points = ["0 0"]
    for number, level in enumerate(STAGE_LEVELS):
        start = number * STAGE_HOLD
        points += [f"{start + 20e-12:.4e} {level}", f"{start + STAGE_HOLD:.4e} {level}"]
    envelope = ", ".join(point.replace(" ", ", ") for point in points)
    carrier = f"sin(6.2832*{frequency():.6g}*time)"
    lines += [f"bdp src_p 0 v={{vdd}} + 0.5*pwl(time, {envelope})*{carrier}",
              f"bdn src_n 0 v={{vdd}} - 0.5*pwl(time, {envelope})*{carrier}",
              f"rsp src_p drv_p {STAGE_SOURCE_OHMS}", f"rsn src_n drv_n {STAGE_SOURCE_OHMS}",
              "xxdrv drv_p drv_n vcc_drv sec_p sec_n pa_vb xfmr_drv",
              "vinp sec_p pa_in_p 0", "vinn sec_n pa_in_n 0",
              "xpa pa_in_p pa_in_n pa_vb pa_p pa_n ook_int_p ook_int_n i_pa en_out_h pdk pdk_b "
              "keep_pa vcc_pa 0 pa_core",
              "vcolp pa_p col_p 0", "vcoln pa_n col_n 0",
              "xxout col_p col_n vcc_pa out_p out_n 0 xfmr_out", f"rload out_p out_n {LOAD_OHMS}"]
    stop = len(STAGE_LEVELS) * STAGE_HOLD
    vectors = ["v(pa_in_p)", "v(pa_in_n)", "i(vinp)", "i(vinn)", "v(pa_p)", "v(pa_n)",
               "i(vcolp)", "i(vcoln)"]
    return "\n".join(lines + footer("stage", vectors, f"tran 0.5p {stop:.4e}")) + "\n"


def drive_deck(header_file, netlist, load, name="drive"):
    """LO amplifier, modulator and driver with its transformer, held at +,
    into pa_core's input as a parallel R and C (or L) between the bases."""
    resistance, reactance = load
    lines = header("driver output", header_file, netlist) + supplies("{vdd}", "{vdd}")
    lines += awake() + bias({"i_lo", "i_mod", "i_bufb", "i_drv"})
    lines += ["xdec_lo vcc_lo 0 cap_cmim w=30e-6 l=30e-6 m=2",
              "xdec_mod vcc_mod 0 cap_cmim w=30e-6 l=30e-6 m=2",
              "xdec_drv vcc_drv 0 cap_cmim w=30e-6 l=30e-6 m=2",
              "xkeep_lo keep_lo_third keep_lo keep_lo_twothird vcc_lo 0 keeper",
              "xkeep_drv keep_drv_third keep_drv keep_drv_twothird vcc_drv 0 keeper"]
    lines += lo_source() + cml("bpsk", "bpsk", [(0, 0)])
    lines += ["xlo lo_in lo_out lo_emit i_lo en_drive_h pdk keep_lo vcc_lo 0 lo_amp",
              "xlofb lo_out vcc_lo lofb_ct lo_emit 0 lofb_sct xfmr_lofb",
              "xbalun lo_out vcc_lo balun_ct lo_p lo_n lo_vb balun_lo",
              "xbufb bpsk_p bpsk_n bpsk_int_p bpsk_int_n i_bufb en_drive_h pdk vcc_mod 0 data_buf",
              "xmod lo_p lo_n lo_vb bpsk_int_p bpsk_int_n mod_p mod_n i_mod en_drive_h pdk "
              "vcc_mod 0 bpsk_mod",
              "xxmod mod_p mod_n vcc_mod drv_in_p drv_in_n drv_vb xfmr_mod",
              "xdrv drv_in_p drv_in_n drv_vb drv_p drv_n i_drv en_drive_h pdk keep_drv vcc_drv 0 "
              "driver",
              "xxdrv drv_p drv_n vcc_drv pa_in_p pa_in_n pa_vb xfmr_drv",
              "vpa_vb pa_vb 0 1.0",
              f"rin pa_in_p pa_in_n {resistance:.6g}"]
    omega = 2 * math.pi * frequency()
    if reactance >= 0:
        lines.append(f"cin pa_in_p pa_in_n {reactance / omega:.6g}")
    else:
        lines.append(f"lin pa_in_p pa_in_n {-1.0 / (omega * reactance):.6g}")
    vectors = ["v(pa_in_p)", "v(pa_in_n)"]
    return "\n".join(lines + footer(name, vectors, f"tran 0.5p {DRIVE_STOP:.4e}")) + "\n"


def transformer_deck(header_file, netlist):
    """Output transformer alone, into the 50 ohm load."""
    lines = header("output transformer", header_file, netlist)
    lines += ["vcc vcc 0 {vdd}", "vp src_p vcc dc 0 ac 0.5", "vn vcc src_n dc 0 ac 0.5",
              "vip src_p p 0", "vin src_n n 0",
              "xxout p n vcc out_p out_n 0 xfmr_out", f"rload out_p out_n {LOAD_OHMS}",
              ".control", f"ac lin 1 {frequency():.6g} {frequency():.6g}",
              "let pin = 0.5*real(v(p)*conj(i(vip)) + v(n)*conj(i(vin)))",
              "let pout = 0.5*mag(v(out_p)-v(out_n))^2/50",
              "echo \"pin = $&pin\" > transformer.txt",
              "echo \"pout = $&pout\" >> transformer.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header_file, netlist):
    """Output noise of the awake core at its operating point, LO silent."""
    lines = header("output noise", header_file, netlist, core=True) + supplies("{vdd}", "{vdd}")
    lines += awake() + ["vlo lo_s 0 dc 0 ac 1", "rlo lo_s lo_in 50"]
    lines += cml("bpsk", "bpsk", [(0, 0)]) + cml("ook", "ook", [(0, 1)])
    lines += ["xdut lo_in out_p out_n bpsk_p bpsk_n ook_p ook_n en_bias en_drive en_out pd_keep",
              "+ vcc_lo vcc_mod vcc_drv vcc_pa vcc_bias vdig 0 majpdac_core",
              f"rload out_p out_n {LOAD_OHMS}",
              ".control", f"noise v(out_p,out_n) vlo lin 1 {frequency():.6g} {frequency():.6g}",
              "setplot noise1", "let density = mean(onoise_spectrum)",
              "echo \"density = $&density\" > noise.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(header_file):
    """One rppd resistor fed by a current source: its resistance and noise density."""
    lines = ["majpdac model, resistor noise", f".include {header_file}",
             f"ib 0 a dc {RESISTOR_BIAS} ac 1", "xr a 0 0 rppd w=2e-6 l=10e-6 m=1",
             ".control", "op", f"let resistance = v(a)/{RESISTOR_BIAS}",
             "echo \"resistance = $&resistance\" > resistor.txt",
             "noise v(a) ib lin 1 1e9 1e9", "setplot noise1",
             "let density = mean(onoise_spectrum)",
             "echo \"density = $&density\" >> resistor.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_deck(header_file, netlist):
    """The whole core from its awake operating point: + held, BPSK flips to -
    and back, an OOK fall and a rise after a short off."""
    lines = header("whole core", header_file, netlist, core=True) + supplies("{vdd}", "{vdd}")
    lines += awake() + lo_source()
    lines += cml("bpsk", "bpsk", [(0, 0), (CORE_FLIPS[0], 1), (CORE_FLIPS[1], 0)])
    lines += cml("ook", "ook", [(0, 1), (CORE_OFF, 0), (CORE_ON, 1)])
    lines += ["xdut lo_in out_p out_n bpsk_p bpsk_n ook_p ook_n en_bias en_drive en_out pd_keep",
              "+ vcc_lo vcc_mod vcc_drv vcc_pa vcc_bias vdig 0 majpdac_core",
              f"rload out_p out_n {LOAD_OHMS}"]
    vectors = ["v(out_p)", "v(out_n)"]
    return "\n".join(lines + footer("core", vectors, f"tran 0.5p {CORE_STOP:.4e}")) + "\n"


# measurements

def pin_power(phasors, pins):
    """Carrier power flowing through the ammeters into the named pins."""
    return sum(0.5 * (phasors[voltage] * np.conj(phasors[current])).real
               for voltage, current in pins)


def compression(table, carrier):
    """Input power, collector power and input impedance of pa_core at each level."""
    time = column(table, "time")
    levels = []
    for number in range(len(STAGE_LEVELS)):
        stop = (number + 1) * STAGE_HOLD
        start = stop - STAGE_SPAN
        phasors = {name: fundamental(time, column(table, name), carrier, start, stop)
                   for name in ("v(pa_in_p)", "v(pa_in_n)", "i(vinp)", "i(vinn)",
                                "v(pa_p)", "v(pa_n)", "i(vcolp)", "i(vcoln)")}
        pin = pin_power(phasors, (("v(pa_in_p)", "i(vinp)"), ("v(pa_in_n)", "i(vinn)")))
        pcol = pin_power(phasors, (("v(pa_p)", "i(vcolp)"), ("v(pa_n)", "i(vcoln)")))
        voltage = phasors["v(pa_in_p)"] - phasors["v(pa_in_n)"]
        current = 0.5 * (phasors["i(vinp)"] - phasors["i(vinn)"])
        if pin <= 0 or pcol <= 0 or current == 0:
            raise WaveformError(f"stage level {number} takes or gives no carrier power")
        levels.append((pin, pcol, voltage / current))
    inputs = [level[0] for level in levels]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise WaveformError("stage input power does not rise with the drive")
    return levels


def parallel_load(impedance):
    """Parallel resistance and susceptance (B > 0 capacitive) of an impedance."""
    admittance = 1.0 / impedance
    if admittance.real <= 0:
        raise WaveformError("pa_core input has no positive resistance")
    return 1.0 / admittance.real, admittance.imag


def at_input(levels, power):
    """Collector power and input impedance where the input power equals power,
    by interpolation in dB; outside the swept range it fails."""
    inputs = np.log10([level[0] for level in levels])
    if not inputs[0] <= math.log10(power) <= inputs[-1]:
        raise WaveformError(f"drive of {dbm(power):.2f} dBm lies outside the stage sweep "
                            f"({dbm(levels[0][0]):.2f} to {dbm(levels[-1][0]):.2f} dBm)")
    target = math.log10(power)
    collector = 10 ** np.interp(target, inputs, np.log10([level[1] for level in levels]))
    impedance = (np.interp(target, inputs, [level[2].real for level in levels])
                 + 1j * np.interp(target, inputs, [level[2].imag for level in levels]))
    return float(collector), complex(impedance)


def drive_power(table, carrier, resistance):
    time = column(table, "time")
    stop = time[-1]
    voltage = fundamental(time, column(table, "v(pa_in_p)") - column(table, "v(pa_in_n)"),
                          carrier, stop - DRIVE_SPAN, stop)
    return abs(voltage) ** 2 / (2.0 * resistance)


def read_pairs(path, names):
    """name = number lines that an echo wrote; any missing or bad one fails."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        if "=" in line:
            name, _, text = line.partition("=")
            try:
                values[name.strip()] = float(text.strip())
            except ValueError:
                raise WaveformError(f"{path}: {line.strip()!r} is not a number") from None
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise WaveformError(f"{path}: no {name}")
    return values


def first_order(time, value, start, initial, final):
    """Time constant and delay of a first-order step from initial to final that
    starts at start: tau from the 10% to 90% time, delay from the 50% point."""
    if initial == final:
        raise WaveformError("step has no height")
    progress = (value - initial) / (final - initial)
    after = time >= start
    moments = {}
    for share in (0.1, 0.5, 0.9):
        above = np.nonzero(after & (progress >= share))[0]
        if len(above) == 0 or above[0] == 0:
            raise WaveformError(f"step never reaches {share:.0%} of its height")
        index = above[0]
        t0, t1 = time[index - 1], time[index]
        p0, p1 = progress[index - 1], progress[index]
        moments[share] = t0 + (share - p0) * (t1 - t0) / (p1 - p0)
    tau = (moments[0.9] - moments[0.1]) / math.log(9)
    delay = moments[0.5] - start - tau * math.log(2)
    return tau, max(delay, 0.0)


def slowest(steps):
    """Largest time constant and largest delay of several (tau, delay) steps."""
    if not steps:
        raise WaveformError("no steps to compare")
    return max(tau for tau, _ in steps), max(delay for _, delay in steps)


def core_figures(table, carrier):
    """Psat of the transistors and the link's shape figures from the core run."""
    time = column(table, "time")
    output = column(table, "v(out_p)") - column(table, "v(out_n)")
    psat = dbm(carrier_power(time, output, carrier, *CORE_PSAT))
    plus = steady(time, output, carrier, CORE_PSAT[1] - 0.2e-9, CORE_PSAT[1])
    minus = steady(time, output, carrier, *CORE_MINUS)
    floor = steady(time, output, carrier, *CORE_FLOOR)
    centre, z = sliding(time, output, carrier, time[0], time[-1])
    z = z / plus

    # BPSK flips: the projection on + moves between 1 and that of -
    edge = 0.5 * EDGE
    flips = []
    for start, stop, initial, final in ((CORE_FLIPS[0], CORE_FLIPS[1], 1.0, (minus / plus).real),
                                        (CORE_FLIPS[1], CORE_OFF, (minus / plus).real, 1.0)):
        inside = (centre >= start) & (centre <= stop)
        flips.append(first_order(centre[inside], z.real[inside], start + edge, initial, final))
    tau_bpsk, delay_bpsk = slowest(flips)

    # OOK fall from + to the floor, rise from the floor to +
    before = abs(steady(time, output, carrier, *CORE_PLUS_AGAIN) / plus)
    fall = (centre >= CORE_PLUS_AGAIN[0]) & (centre <= CORE_ON)
    tau_fall, delay_fall = first_order(centre[fall], np.abs(z[fall]), CORE_OFF + edge,
                                       before, abs(floor / plus))
    rise = centre >= CORE_ON
    tau_rise, delay_rise = first_order(centre[rise], np.abs(z[rise]), CORE_ON + edge,
                                       abs(floor / plus), 1.0)
    return {"psat_transistor_dbm": psat,
            "phase_error_deg": phase.phase_error_deg(plus, minus),
            "imbalance_db": phase.imbalance_db(plus, minus),
            "on_off_db": 20 * math.log10(abs(plus) / abs(floor)),
            "tau_rise": tau_rise, "tau_fall": tau_fall, "tau_bpsk": tau_bpsk,
            "delay_rise": delay_rise, "delay_fall": delay_fall, "delay_bpsk": delay_bpsk}


def run(folder, header_file, netlist):
    carrier = frequency()
    spiceinit(folder)
    figures = {}

    # output transformer and noise floor
    run_deck(folder, "transformer", transformer_deck(header_file, netlist))
    passive = read_pairs(folder / "transformer.txt", ("pin", "pout"))
    if passive["pin"] <= 0 or not 0 < passive["pout"] <= passive["pin"]:
        raise WaveformError("output transformer gives more than it takes")
    efficiency = passive["pout"] / passive["pin"]
    run_deck(folder, "resistor", resistor_deck(header_file))
    resistor = read_pairs(folder / "resistor.txt", ("resistance", "density"))
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    ratio = resistor["density"] ** 2 / (4 * BOLTZMANN * kelvin * resistor["resistance"])
    if not RESISTOR_NOISE_RANGE[0] <= ratio <= RESISTOR_NOISE_RANGE[1]:
        raise WaveformError(f"rppd makes {ratio:.2f} times its thermal noise, "
                            "so .noise can't be trusted")
    figures["resistor_noise_ratio"] = ratio
    run_deck(folder, "noise", noise_deck(header_file, netlist))
    density = read_pairs(folder / "noise.txt", ("density",))["density"]
    if density <= 0:
        raise WaveformError("output noise density is not positive")
    figures["noise_dbm_hz"] = dbm(density ** 2 / LOAD_OHMS)

    # pa_core compression, then the driver into pa_core's input at that level
    levels = compression(simulate(folder, "stage", stage_deck(header_file, netlist)), carrier)
    impedance = levels[-1][2]
    for attempt in range(2):
        resistance, susceptance = parallel_load(impedance)
        drive = drive_power(simulate(folder, f"drive{attempt}",
                                     drive_deck(header_file, netlist, (resistance, susceptance),
                                                f"drive{attempt}")),
                            carrier, resistance)
        collector, impedance = at_input(levels, drive)
    figures.update({"drive_dbm": dbm(drive), "collector_dbm": dbm(collector),
                    "output_transformer_db": 10 * math.log10(efficiency),
                    "psat_dbm": dbm(collector * efficiency)})

    # shape of the envelope from the whole core, with its Psat for comparison
    figures.update(core_figures(simulate(folder, "core", core_deck(header_file, netlist)),
                                carrier))
    return figures


def report(figures):
    model = link.Link.from_figures(figures)
    symbols, bpsk = link.prbs_burst()
    decided, evm_10g, _, _ = link.burst(model, symbols, RATES["10g"], bpsk)
    _, evm_20g, _, _ = link.burst(model, symbols, RATES["20g"], bpsk)
    shown = {"psat_model_dbm": model.psat_dbm,
             "psat_transistor_dbm": figures["psat_transistor_dbm"],
             "psat_error_db": abs(model.psat_dbm - figures["psat_transistor_dbm"]),
             "drive_dbm": figures["drive_dbm"], "collector_dbm": figures["collector_dbm"],
             "output_transformer_db": figures["output_transformer_db"],
             "phase_error_deg": model.phase_error_deg, "imbalance_db": model.imbalance_db,
             "on_off_db": model.on_off_db, "tau_rise_ps": model.tau_rise * 1e12,
             "tau_fall_ps": model.tau_fall * 1e12, "tau_bpsk_ps": model.tau_bpsk * 1e12,
             "delay_rise_ps": model.delay_rise * 1e12, "delay_fall_ps": model.delay_fall * 1e12,
             "delay_bpsk_ps": model.delay_bpsk * 1e12,
             "skew_ps": (model.delay_bpsk - link.BPSK_LEAD - model.delay_rise) * 1e12,
             "noise_dbm_hz": model.noise_dbm_hz,
             "resistor_noise_ratio": figures["resistor_noise_ratio"],
             "symbol_errors": demod.errors(decided, symbols),
             "evm_10g_pct": evm_10g, "evm_20g_pct": evm_20g}
    return shown


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        (folder / "figures.txt").write_text(
            "".join(f"{name} = {float(value)!r}\n" for name, value in figures.items()))
        shown = report(figures)
    except (WaveformError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
