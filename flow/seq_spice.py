#!/usr/bin/env python3
"""Write the sequencer's transistor netlist from the Yosys JSON netlist and the kit's cell SPICE."""

import argparse
import json
import os
import re
import sys

TOP = "majpdac_seq"
PORTS = ["clk", "pd", "en_bias", "en_drive", "en_out", "pd_keep", "ready"]
SUPPLY = "vdig"
GROUND = "vss"
CONSTANTS = {"0": GROUND, "1": SUPPLY}


class NetlistError(Exception):
    pass


def read_cell_library(path):
    """Return {cell: (pins, text)} for every .subckt in a kit SPICE file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}")

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    cells = {}
    current = None
    body = []
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = (words[1], [w for w in words[2:] if "=" not in w])
            body = [line]
        elif current is not None:
            body.append(line)
            if words and words[0].lower() == ".ends":
                cells[current[0]] = (current[1], "\n".join(body))
                current = None
    if not cells:
        raise NetlistError(f"no subcircuits in {path}")
    return cells


def read_module(path, top=TOP):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read Yosys JSON {path}: {error}")
    try:
        return design["modules"][top]
    except (KeyError, TypeError):
        raise NetlistError(f"module {top} not in {path}")


def net_names(module):
    """Map every bit of the module to a SPICE node name."""
    names = {}
    ports = module.get("ports", {})
    for port in PORTS:
        if port not in ports:
            raise NetlistError(f"port {port} missing from the JSON netlist")
        bits = ports[port]["bits"]
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise NetlistError(f"port {port} is not a single driven bit")
        names[bits[0]] = port

    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                label = name if len(bits) == 1 else f"{name}_{index}"
                names[bit] = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", label)
    return names


def node(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise NetlistError(f"undefined constant '{bit}' in the netlist")
        return CONSTANTS[bit]
    return names.get(bit, f"n{bit}")


def write_netlist(module, cells, output):
    names = net_names(module)
    instances = []
    used = {}
    for index, (name, cell) in enumerate(sorted(module.get("cells", {}).items())):
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"cell {kind} ({name}) is not in the kit library")
        pins, text = cells[kind]
        connections = cell.get("connections", {})
        nodes = []
        for pin in pins:
            if pin == "VDD":
                nodes.append(SUPPLY)
            elif pin == "VSS":
                nodes.append(GROUND)
            elif pin not in connections:
                raise NetlistError(f"cell {name} ({kind}) has no connection on pin {pin}")
            else:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {name} is {len(bits)} bits wide")
                nodes.append(node(bits[0], names))
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {name} ({kind}) has pins {sorted(extra)} unknown to the kit")
        instances.append(f"X{index} {' '.join(nodes)} {kind}")
        used[kind] = text

    lines = [f"* {TOP} in sg13g2 standard cells, written by flow/seq_spice.py from the Yosys netlist"]
    lines.append(f".subckt {TOP} {' '.join(PORTS)} {SUPPLY} {GROUND}")
    lines += instances
    lines.append(".ends")
    lines.append("")
    lines.append("* kit cells used above, from sg13g2_stdcell.spice")
    for kind in sorted(used):
        lines.append(used[kind])
        lines.append("")

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return len(instances)


def main(argv=None):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", default="build/synth/majpdac_seq.json")
    parser.add_argument("--cells", default=f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    parser.add_argument("--output", default="build/netlist/majpdac_seq.spice")
    args = parser.parse_args(argv)

    try:
        module = read_module(args.json)
        cells = read_cell_library(args.cells)
        count = write_netlist(module, cells, args.output)
    except NetlistError as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1
    print(f"cells = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
