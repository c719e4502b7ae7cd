"""Flattening a SPICE hierarchy to find every HBT's terminal nodes."""

from pathlib import Path

from .waveform import WaveformError

HBT_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}
GLOBAL_NODES = {"0", "gnd"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WaveformError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(texts):
    """Subcircuits (ports, instance lines) and the top-level instance lines."""
    subckts, top, current = {}, [], None
    for text in texts:
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise WaveformError(".ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif words[0].startswith("x"):
                (current[2] if current else top).append(words)
    if current is not None:
        raise WaveformError(f"subcircuit {current[0]} has no .ends")
    return subckts, top


def instance_parts(words):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise WaveformError(f"instance {words[0]} has no subcircuit name")
    return words[0], nodes[:-1], nodes[-1]


def hbts(texts):
    """(instance path, collector, base, emitter) of every HBT, as ngspice names its nodes."""
    subckts, top = parse(texts)
    found = []

    def walk(lines, mapping, prefix):
        for words in lines:
            name, nodes, model = instance_parts(words)
            resolved = [mapping.get(node, node if node in GLOBAL_NODES else prefix + node)
                        for node in nodes]
            path = prefix + name
            if model in HBT_MODELS:
                if len(resolved) < 3:
                    raise WaveformError(f"HBT {path} has fewer than three nodes")
                found.append((path, resolved[0], resolved[1], resolved[2]))
                continue
            if model not in subckts:
                continue
            ports, body = subckts[model]
            if len(ports) != len(resolved):
                raise WaveformError(f"{path}: {len(resolved)} nodes for {len(ports)} ports of {model}")
            walk(body, dict(zip(ports, resolved)), path + ".")

    walk(top, {}, "")
    if not found:
        raise WaveformError("no HBT found in the netlist")
    return found


def read_texts(paths):
    texts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise WaveformError(f"{path}: no such netlist")
        texts.append(path.read_text())
    return texts
