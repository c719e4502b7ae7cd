"""Loops bench: phase margin of every feedback loop that sets a bias, by double injection.

Each loop is opened at one instance terminal on its path, with a series
voltage source from the driving side (a) to that terminal (b)
and a current source into the driving side. Two ac runs, one with each source,
give the voltage and current return ratios, and the loop gain follows from

    T = (Tv * Ti - 1) / (Tv + Ti + 2)

with Tv = -v(a) / v(b) in the first run and Ti = i_a / i_b in the second, which
holds whatever the impedances on either side of the break (Middlebrook's
general result). T is positive at low frequency for a negative-feedback loop.

A loop whose T is below -1 at the lowest frequency is a latch only if the
opened loop is itself stable. A replica transistor that heats itself can make
the opened loop unstable (its collector current rises with its own temperature
while its base is held), and then Nyquist's criterion needs one encirclement of
-1 for a stable closed loop, which T below -1 at DC gives. The gain alone
cannot tell the two apart, so for such a loop the bench kicks the closed
circuit with a current pulse into the driving node and follows it in time: if
the node comes back, the closed loop is stable and the margin at the unity-gain
crossing stands; if not, the loop is a latch and reads -180.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .stress import CORE_PORTS, ROOT, run_deck, spiceinit
from .waveform import WaveformError, read_table

# loop name: (block, its instance in the bench, instance opened, terminal index among its nodes).
# An instance given as "@model:node,node" is found by its model and first nodes,
# because an extracted netlist renames its MOS devices.
LOOPS = {
    "pa_core_replica": ("pa_core", "xdut.xpa", "@sg13_hv_nmos:gdr,h", 1),
    "driver_tail": ("driver", "xdut.xdrv", "xmtd", 1),
    "ptat_core": ("ptat_ref", "xdut.xref", "xm3", 1),
    "lo_amp_replica": ("lo_amp", "xdut.xlo", "xr1", 0),
    "bpsk_mod_replica": ("bpsk_mod", "xdut.xmod", "xr1", 0),
}
# awake states the loops run in: OOK bit
STATES = {"ook_on": 1, "ook_off": 0}
SWEEP = "ac dec 20 1e3 1e11"
CONTROL = [".control", "set wr_singlescale", "set wr_vecnames"]
# kick of the closed circuit: a current pulse into the driving node, then 1 us
# of free run, far longer than the 5 ns thermal time constant
KICK_AMPS, KICK_START, KICK_WIDTH, KICK_STOP = 20e-6, 10e-9, 20e-9, 1e-6
# the kick has died away when the node is back within this share of its
# largest excursion over the last tenth of the run
KICK_BACK = 0.02


def matches(words, instance):
    """True when an instance line (split in words) is the instance meant."""
    if not instance.startswith("@"):
        return words[0].lower() == instance
    model, _, nodes = instance[1:].partition(":")
    wanted = nodes.split(",")
    found = [word.lower() for word in words[1:] if "=" not in word]
    return (len(found) > len(wanted) and found[-1] == model
            and found[:len(wanted)] == wanted)


def open_loop(text, block, instance, terminal, name):
    """The netlist with one instance terminal moved onto a new node, and the probe sources.

    Returns the new text and the driving-side node (inside the block).
    """
    lines = text.splitlines()
    inside, found, driving = False, None, None
    for index, raw in enumerate(lines):
        words = raw.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == block
        elif head == ".ends":
            if inside and found is not None:
                lines[index:index] = [
                    f"vloop_{name} loop_{name} {driving} dc 0 ac {{{name}_v}}",
                    f"iloop_{name} 0 {driving} dc 0 ac {{{name}_i}}"]
                return "\n".join(lines) + "\n", driving
            inside = False
        elif inside and matches(words, instance):
            if raw.rstrip().endswith("\\") or (index + 1 < len(lines)
                                                and lines[index + 1].startswith("+")):
                raise WaveformError(f"{block}.{instance} continues on the next line")
            nodes = [word for word in words[1:] if "=" not in word]
            if terminal >= len(nodes) - 1:
                raise WaveformError(f"{block}.{instance} has no terminal {terminal}")
            if found is not None:
                raise WaveformError(f"{block}.{instance} appears twice")
            driving = nodes[terminal]
            position = words.index(driving, 1 + terminal)
            words[position] = f"loop_{name}"
            lines[index] = " ".join(words)
            found = index
    raise WaveformError(f"no instance {instance} in a subcircuit {block}")


def loop_gain(va, vb, iprobe):
    """Loop gain from the voltage run (va, vb) and the current run (iprobe, the
    current of the series source from its b terminal to its a terminal)."""
    va, vb, iprobe = (np.asarray(value, dtype=complex) for value in (va, vb, iprobe))
    if not (va.shape == vb.shape == iprobe.shape) or va.size < 2:
        raise WaveformError("probe vectors differ in length or are too short")
    if np.any(vb == 0) or np.any(iprobe == 0):
        raise WaveformError("the probe sees no signal on the driven side")
    voltage_ratio = -va / vb
    ib = -iprobe
    current_ratio = (1.0 - ib) / ib
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def inverted(gain):
    """True when T is below -1 at the lowest frequency: a latch, or a stable loop
    around an unstable opened loop; only a kick of the closed circuit tells."""
    gain = np.asarray(gain, dtype=complex)
    return bool(gain[0].real < 0 and abs(gain[0]) >= 1)


def phase_margin(frequency, gain, closed_stable=False):
    """Least phase margin over the unity-gain crossings of T, in degrees.

    Returns None when |T| stays below 1. A loop that is positive feedback at the
    lowest frequency with |T| above 1 there gives -180 (a latch), unless a kick
    of the closed circuit showed it stable (closed_stable), when its margins at
    the crossings stand.
    """
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise WaveformError("frequencies must rise")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if inverted(gain) and not closed_stable:
        return -180.0
    # reference the unwrapped phase to 0 at the lowest frequency
    phase -= 360.0 * np.round(phase[0] / 360.0)
    margins = []
    for index in range(1, len(gain)):
        above, below = magnitude[index - 1] >= 1, magnitude[index] >= 1
        if above != below:
            share = (np.log(magnitude[index - 1])) / (np.log(magnitude[index - 1])
                                                      - np.log(magnitude[index]))
            at = phase[index - 1] + share * (phase[index] - phase[index - 1])
            margins.append(180.0 + at)
    return min(margins) if margins else None


def kick_died_away(time, node):
    """True when the node comes back after the kick: its deviation from the value
    before the kick, over the last tenth of the run, stays within KICK_BACK of the
    largest deviation after the kick starts. Fails when the kick is not seen or
    the run is too short."""
    time, node = np.asarray(time, dtype=float), np.asarray(node, dtype=float)
    before = time < KICK_START
    after = time >= KICK_START
    tail = time >= time[-1] - 0.1 * (time[-1] - KICK_START)
    if time[-1] < KICK_START + 2 * KICK_WIDTH or not before.any() or tail.sum() < 2:
        raise WaveformError("the kick run is too short")
    deviation = np.abs(node - node[before][-1])
    largest = deviation[after].max()
    if largest < 1e-6:
        raise WaveformError("the kick moves the node by less than 1 uV")
    return bool(deviation[tail].max() <= KICK_BACK * largest)


def kick_lines(name, prefix, driving, state):
    """Control lines of a transient that kicks one driving node of the closed circuit."""
    return [f"alterparam {name}_kick={KICK_AMPS}", "reset",
            f"tran 1n {KICK_STOP}",
            f"let kick = v({prefix}.{driving})",
            f"wrdata {state}_{name}_kick.txt kick",
            f"alterparam {name}_kick=0"]


def least_margin(results):
    """(margin, loop) of the least margin over the loops that cross unity gain."""
    crossing = {name: margin for name, margin in results.items() if margin is not None}
    if not crossing:
        raise WaveformError("no loop crosses unity gain")
    name = min(crossing, key=crossing.get)
    return crossing[name], name


def deck(header_file, netlist, ook_bit, names):
    lines = ["majpdac bias loops, double injection",
             f".include {header_file}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'majpdac_core.spice'}",
             f".include {ROOT / 'benches' / 'supplies.spice'}",
             f".include {ROOT / 'benches' / 'awake.spice'}"]
    lines += [f".param {name}_v=0 {name}_i=0" for name in names]
    lines += ["vlo lo_s 0 0", "rlo lo_s lo_in 50"]
    high, low = "{vdd}", "{vdd-0.8}"
    for pin, bit in (("bpsk", 0), ("ook", ook_bit)):
        lines += [f"v{pin}p {pin}_ps 0 {high if bit else low}", f"r{pin}p {pin}_ps {pin}_p 50",
                  f"v{pin}n {pin}_ns 0 {low if bit else high}", f"r{pin}n {pin}_ns {pin}_n 50"]
    return lines + [f"xdut {CORE_PORTS} majpdac_core", "rload out_p out_n 50"]


def probe_lines(name, prefix, driving, state):
    """Control lines for the two runs of one loop, each writing real and imaginary parts."""
    a, b, source = f"{prefix}.{driving}", f"{prefix}.loop_{name}", f"v.{prefix}.vloop_{name}"
    return [f"alterparam {name}_v=1", "reset", SWEEP,
            f"let ar = real(v({a}))", f"let ai = imag(v({a}))",
            f"let br = real(v({b}))", f"let bi = imag(v({b}))",
            f"wrdata {state}_{name}_v.txt ar ai br bi",
            f"alterparam {name}_v=0", f"alterparam {name}_i=1", "reset", SWEEP,
            f"let jr = real(i({source}))", f"let ji = imag(i({source}))",
            f"wrdata {state}_{name}_i.txt jr ji",
            f"alterparam {name}_i=0"]


def measured_gain(folder, state, name):
    voltage = read_table(folder / f"{state}_{name}_v.txt", "frequency")
    current = read_table(folder / f"{state}_{name}_i.txt", "frequency")
    frequency = voltage["frequency"]
    if not np.array_equal(frequency, current["frequency"]):
        raise WaveformError(f"{state} {name}: the two runs differ in frequency")
    gain = loop_gain(voltage["ar"] + 1j * voltage["ai"], voltage["br"] + 1j * voltage["bi"],
                     current["jr"] + 1j * current["ji"])
    return frequency, gain


def kick_deck(header_file, netlist, ook_bit, kicks, state):
    """Deck of the closed circuit with a current-pulse source on every driving node
    in kicks ({name: (prefix, driving)}), each off until its own run turns it on."""
    lines = deck(header_file, netlist, ook_bit, {})
    for name, (prefix, driving) in kicks.items():
        lines += [f".param {name}_kick=0",
                  f"ikick_{name} 0 {prefix}.{driving} pulse(0 {{{name}_kick}} {KICK_START} "
                  f"1n 1n {KICK_WIDTH})"]
    lines += CONTROL
    for name, (prefix, driving) in kicks.items():
        lines += kick_lines(name, prefix, driving, state)
    return lines + [".endc", ".end"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_file, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    driving = {}
    for name, (block, _, instance, terminal) in LOOPS.items():
        text, driving[name] = open_loop(text, block, instance, terminal, name)
    opened = folder / "opened.spice"
    opened.write_text(text)
    spiceinit(folder)

    results = {}
    for state, ook_bit in STATES.items():
        lines = deck(header_file, opened, ook_bit, LOOPS) + CONTROL
        for name, (_, prefix, _, _) in LOOPS.items():
            lines += probe_lines(name, prefix, driving[name], state)
        lines += [".endc", ".end"]
        run_deck(folder, state, "\n".join(lines) + "\n")
        gains = {name: measured_gain(folder, state, name) for name in LOOPS}
        kicks = {name: (LOOPS[name][1], driving[name]) for name, (_, gain) in gains.items()
                 if inverted(gain)}
        stable = {}
        if kicks:
            # the closed circuit, not the opened one, is kicked
            text = kick_deck(header_file, netlist, ook_bit, kicks, state)
            run_deck(folder, f"{state}_kick", "\n".join(text) + "\n")
            for name in kicks:
                wave = read_table(folder / f"{state}_{name}_kick.txt")
                node = f"{kicks[name][0]}.{kicks[name][1]}"
                stable[name] = kick_died_away(wave["time"], wave["kick"])
                verdict = "comes back, so the closed loop is stable" if stable[name] \
                    else "does not come back: a latch"
                print(f"* {name} {state}: T below -1 at DC; kicked, {node} {verdict}")
        for name, (frequency, gain) in gains.items():
            margin = phase_margin(frequency, gain, stable.get(name, False))
            low = f"T = {gain[0].real:+.3g} at {frequency[0]:.3g} Hz"
            results[f"{name} {state}"] = margin
            if margin is None:
                print(f"* {name} {state}: {low}, |T| stays below 1, "
                      f"least |1 + T| {np.min(np.abs(1 + gain)):.3f}")
                continue
            print(f"* {name} {state}: {low}, phase margin {margin:.1f} deg")
    margin, where = least_margin(results)
    print(f"* least margin in {where}")
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        sys.exit(1)
