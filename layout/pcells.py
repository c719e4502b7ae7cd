"""The kit's PCells for pa_core's resistors and MIM capacitors, written as one GDS
that layout/pa_core.tcl reads with 'gds readonly true'.

Magic's own resistor generator leaves EXTBlock (and nSD on rhigh) out of its GDS,
so the resistors and, for one look, the capacitors come from the kit's KLayout
PCells. Run with $PYTHON_EXE (it has the klayout module).
"""

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# cell name: PCell, width and length in um, segments in series
CELLS = {
    "rppd_25x0p5": ("rppd", 25, 0.5, 1),
    "rppd_4x2p9": ("rppd", 4, 2.9, 1),
    "rppd_4x3p2": ("rppd", 4, 3.2, 1),
    "rppd_4x4p35": ("rppd", 4, 4.35, 1),
    "rppd_1x3p6": ("rppd", 1, 3.6, 1),
    "rppd_1x4p9": ("rppd", 1, 4.9, 1),
    "rppd_1x5p92": ("rppd", 1, 5.92, 1),
    "rppd_1x6p56": ("rppd", 1, 6.56, 1),
    "rppd_1x10": ("rppd", 1, 10, 1),
    "rppd_1x12": ("rppd", 1, 12, 1),
    "rppd_1x12p7": ("rppd", 1, 12.7, 1),
    "rppd_1x13p8": ("rppd", 1, 13.8, 1),
    "rppd_1x18p2": ("rppd", 1, 18.2, 1),
    "rppd_1x19p2": ("rppd", 1, 19.2, 1),
    "rppd_1x26": ("rppd", 1, 26, 1),
    "rppd_1x30p68": ("rppd", 1, 30.68, 1),
    "rppd_1x31p46": ("rppd", 1, 31.46, 1),
    "rppd_1x31p46_s4": ("rppd", 1, 31.46, 4),
    "rppd_1x60": ("rppd", 1, 60, 2),
    "rppd_1x92": ("rppd", 1, 92, 4),
    "rhigh_1x20p85": ("rhigh", 1, 20.85, 1),
    "rhigh_1x21p06": ("rhigh", 1, 21.06, 1),
    "rhigh_0p5x92p5": ("rhigh", 0.5, 92.5, 4),
    "cmim_3p7": ("cmim", 3.7, 3.7, 1),
    "cmim_5p8": ("cmim", 5.8, 5.8, 1),
    "cmim_7": ("cmim", 7, 7, 1),
    "cmim_8": ("cmim", 8, 8, 1),
    "cmim_8p1": ("cmim", 8.1, 8.1, 1),
    "cmim_10": ("cmim", 10, 10, 1),
    "cmim_18p3": ("cmim", 18.3, 18.3, 1),
    "cmim_20": ("cmim", 20, 20, 1),
    "cmim_60": ("cmim", 60, 60, 1),
}


def parameters(pcell, width, length, segments):
    values = {"w": f"{width:g}u", "l": f"{length / segments:g}u"}
    if pcell != "cmim":
        values["b"] = 0
        if segments > 1:
            values.update(NumberOfSegments=segments, SegmentConnection="Serial")
    return values


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pa_core_pcells")
    for name, (pcell, width, length, segments) in CELLS.items():
        variant = layout.create_cell(pcell, "SG13_dev", parameters(pcell, width, length, segments))
        if variant is None:
            raise SystemExit(f"no PCell {pcell} for {name}")
        cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        cell.name = name
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
