"""Netlist that the benches simulate, from Magic's extraction of pa_core.

reduce.py EXTRACTED OUT CMIN_FARAD

Parallel fingers of one MOS (same gate, bulk, pair of source and drain nets,
w and l) become one device with m, carrying the mean junction areas and
perimeters of its fingers, and coupling capacitors under CMIN are dropped. A
flat netlist of single fingers and a thousand tiny capacitors ran pa_drive
five times slower than this one, which keeps 98% of the capacitance.
"""

import collections
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")


def value(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in units:
        return float(text[:-1]) * units[text[-1]]
    return float(text)


def reduce(text, cmin):
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    end = next((k for k, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None or end < start:
        raise SystemExit("reduce.py: no .subckt ... .ends in the extracted netlist")
    groups = collections.OrderedDict()
    kept, total, dropped = [], 0.0, 0.0
    for line in lines[start + 1:end]:
        words = line.split()
        if not words:
            continue
        if words[0].upper().startswith("X") and len(words) > 5 and words[5] in MOS:
            drain, gate, source, bulk, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            if "m" in params or "w" not in params or "l" not in params:
                raise SystemExit(f"reduce.py: unexpected MOS line: {line}")
            first, second = sorted((drain, source))
            key = (model, gate, bulk, first, second, params["w"], params["l"], params.get("pre_layout"))
            # junctions of the first and second node of the pair
            areas = {"a1": 0.0, "a2": 0.0, "p1": 0.0, "p2": 0.0}
            if all(name in params for name in JUNCTION):
                near, far = ("d", "s") if drain == first else ("s", "d")
                areas = {"a1": value(params["a" + near]), "a2": value(params["a" + far]),
                         "p1": value(params["p" + near]), "p2": value(params["p" + far])}
            groups.setdefault(key, []).append(areas)
        elif words[0].upper().startswith("C"):
            capacitance = value(words[3])
            total += capacitance
            if capacitance >= cmin:
                kept.append(line)
            else:
                dropped += capacitance
        else:
            kept.append(line)
    merged = []
    for index, (key, fingers) in enumerate(groups.items(), 1):
        model, gate, bulk, first, second, width, length, pre_layout = key
        count = len(fingers)
        mean = {name: sum(finger[name] for finger in fingers) / count for name in fingers[0]}
        line = (f"XM{index} {first} {gate} {second} {bulk} {model} w={width} l={length}"
                f" ad={mean['a1']:.4g} as={mean['a2']:.4g} pd={mean['p1']:.4g} ps={mean['p2']:.4g}")
        if pre_layout is not None:
            line += f" pre_layout={pre_layout}"
        merged.append(line + f" m={count}")
    share = 1.0 - dropped / total if total else 1.0
    out = lines[:start + 1] + merged + kept + lines[end:]
    return "\n".join(out) + "\n", share


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: reduce.py EXTRACTED OUT CMIN_FARAD")
    with open(sys.argv[1]) as handle:
        text, share = reduce(handle.read(), float(sys.argv[3]))
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* written by layout/reduce.py from {sys.argv[1]}, {share:.1%} of its capacitance kept\n")
        handle.write(text)
    print(f"reduce.py: {share:.1%} of the capacitance kept")


if __name__ == "__main__":
    main()
