"""Stress bench: DC and peak collector-emitter voltage of every HBT in every state."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .netlist import hbts, read_texts
from .waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parents[1]
CORE_PORTS = ("lo_in out_p out_n bpsk_p bpsk_n ook_p ook_n en_bias en_drive en_out pd_keep "
              "vcc_lo vcc_mod vcc_drv vcc_pa vcc_bias vdig 0")

# state: awake, LO on, BPSK bit, OOK bit
STATES = {
    "plus": (True, True, 0, 1),
    "minus": (True, True, 1, 1),
    "ook_off": (True, True, 0, 0),
    "power_down": (False, False, 0, 0),
}
RUN = 0.5e-9
DC_WINDOW = 0.2e-9
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def cml(name, node, bit):
    high, low = ("{vdd}", "{vdd-0.8}") if bit else ("{vdd-0.8}", "{vdd}")
    return [f"v{name}p {name}_ps 0 {high}", f"r{name}p {name}_ps {node}_p 50",
            f"v{name}n {name}_ns 0 {low}", f"r{name}n {name}_ns {node}_n 50"]


def deck(state, header, netlist, nodes):
    awake, lo_on, bpsk_bit, ook_bit = STATES[state]
    enable = "{vdig}" if awake else "0"
    lines = [f"majpdac stress, state {state}",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'majpdac_core.spice'}",
             f".include {ROOT / 'benches' / 'supplies.spice'}"]
    for pin in ("en_bias", "en_drive", "en_out"):
        lines += [f"v{pin} {pin}_s 0 {enable}", f"r{pin} {pin}_s {pin} 50"]
    lines += [f"vpd_keep pd_keep_s 0 {'0' if awake else '{vdig}'}", "rpd_keep pd_keep_s pd_keep 50"]
    lines.append(f"vlo lo_s 0 dc 0 sin(0 {0.6325 if lo_on else 0} 84g)")
    lines.append("rlo lo_s lo_in 50")
    lines += cml("bpsk", "bpsk", bpsk_bit) + cml("ook", "ook", ook_bit)
    lines.append(f"xdut {CORE_PORTS} majpdac_core")
    lines.append("rload out_p out_n 50")
    vectors = " ".join(f"v({node})" for node in nodes)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
              f"tran 0.5p {RUN:.3e}", f"wrdata {state}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {models / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def voltages(time, table, node):
    return np.zeros_like(time) if node == "0" else table[f"v({node})"]


def figures(devices, tables):
    """Worst DC (mean over the last DC_WINDOW) and worst peak VCE over states and devices."""
    worst_dc, worst_peak = (-np.inf, None), (-np.inf, None)
    for state, table in tables.items():
        time = table["time"]
        late = time >= time[-1] - DC_WINDOW
        for path, collector, _, emitter in devices:
            vce = voltages(time, table, collector) - voltages(time, table, emitter)
            dc = float(np.mean(vce[late]))
            peak = float(np.max(np.abs(vce)))
            if dc > worst_dc[0]:
                worst_dc = (dc, f"{path} {state}")
            if peak > worst_peak[0]:
                worst_peak = (peak, f"{path} {state}")
    return worst_dc, worst_peak


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    top = f"xdut {CORE_PORTS} majpdac_core\n"
    texts = read_texts([netlist, ROOT / "spice" / "passives.spice",
                        ROOT / "spice" / "majpdac_core.spice"]) + [top]
    devices = hbts(texts)
    nodes = sorted({node for _, c, _, e in devices for node in (c, e) if node != "0"})
    spiceinit(folder)
    tables = {}
    for state in STATES:
        (folder / f"{state}.sp").write_text(deck(state, header, netlist, nodes))
        result = subprocess.run(["ngspice", "-b", f"{state}.sp"], cwd=folder,
                                capture_output=True, text=True)
        (folder / f"{state}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in result.stdout.lower():
            raise WaveformError(f"ngspice failed in state {state}, see {state}.log")
        tables[state] = read_table(folder / f"{state}.txt")
    (dc, dc_where), (peak, peak_where) = figures(devices, tables)
    print(f"* {len(devices)} HBTs, worst DC at {dc_where}, worst peak at {peak_where}")
    print(f"vce_dc_v = {dc:.4f}")
    print(f"vce_peak_v = {peak:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
