import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_core  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# LAYERS
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1 = (19, 0)
METAL2, METAL2_TEXT = (10, 0), (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)

# NPN13G2 ARRAY
PITCH_X, PITCH_Y = 6.7, 7.11  # abutted cell boxes
BOX = (-3.35, -3.33, 3.35, 3.78)
COLLECTOR_PIN = 1.13
BASE_PIN = -1.145  # 5 nm under the pin's centre, so the stub clears the emitter plate
COLLECTOR_TRACKS = (1.60, 2.15, 2.70, 3.25)
BASE_TRACKS = (-1.60, -2.15, -2.70, -3.25)
EMITTER_TRACKS = (0.40, -0.40)
COLLECTOR_ORDER = ("c1", "c2", "cb", "vss", "cs", "cd8", "cd9", "cd10")
BASE_ORDER = ("b1", "b2", "cb", "vss", "cs", "bd", "e2")
EMITTER_ORDER = ("e2", "vss")

# TRUNKS
# cb and cs keep vss between them here too.
TRUNK_ORDER = ("c1", "b1", "c2", "b2", "e2", "cb", "vss", "cs", "bd", "cd8", "cd9", "cd10")
TRUNK_WIDTH = 0.6
TRUNK_PITCH = 1.4
TRUNK_GAP = 2.0  # from the array's box to the first trunk

# WIRES
VIA = 0.19
STUB = 0.29
TRACK = 0.30

# RESISTOR COLUMNS
# A column stacks the composite unit's PCells from the bottom in gen_core.UNIT order, each
# centred on the column's axis, and Metal1 joins them in series. Offsets, links and the
# pitch follow from the PCells' boxes and Metal1 pins.
STACK_GAP = 0.31  # box to box, the pSD.b and EXTB.c spacing
COLUMN_GAP = 1.2  # box to box
END_DUMMIES = 2
RESISTOR_GAP = 6.0  # from the top of the resistor block to the array's box
LINE_ORDER = ("rpt", "rx", "e2", "vss", "port")  # outwards from each end of the columns
LINE_GAP = 1.0  # from the column's box to the first line
LINE_PITCH = 0.8


# KIT PCELL, RUN BY KLAYOUT'S PYTHON
PCELL = """
import sys
sys.path[:0] = sys.argv[1:3]
import klayout.db as db
import sg13g2_pycell_lib
kind, width, length, out = sys.argv[3:7]
layout = db.Layout()
layout.dbu = 0.001
layout.create_cell(kind, "SG13_dev", {"w": width, "l": length})
layout.write(out)
"""


def resistor_cells(library, folder):
    tech = KIT / "libs.tech/klayout/python"
    cells = {}
    for kind, width, length in gen_core.UNIT:
        out = Path(folder) / f"{kind}.gds"
        # The kit's PCells are run one at a time, each in its own process.
        subprocess.run(
            [os.environ["PYTHON_EXE"], "-c", PCELL, str(tech), str(tech / "pycell4klayout-api/source/python"),
             kind, width, length, str(out)],
            check=True,
            env=dict(os.environ, TMPDIR=str(folder)),
        )
        part = gdstk.read_gds(str(out))
        cell = next(c for c in part.cells if c.name == kind)
        cell.name = f"{kind}_{width}_{length}"
        library.add(cell)
        cells[kind] = cell
    return cells


def shifted(box, x, y):
    return box[0] + x, box[1] + y, box[2] + x, box[3] + y


def pin_boxes(cell):
    """Metal1 pins of a PCell from the bottom, as (x0, y0, x1, y1)."""
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=METAL1_PIN[0], datatype=METAL1_PIN[1])]
    return sorted(((x0, y0, x1, y1) for (x0, y0), (x1, y1) in boxes), key=lambda box: box[1])


def joining(low, high):
    """Metal1 from a lower pin to a higher one, as wide as the narrower pin."""
    return max(low[0], high[0]), low[1], min(low[2], high[2]), high[3]


class Column:
    """The composite unit's PCells in series, with the axis at x = 0 and the box from y = 0."""

    def __init__(self, cells):
        self.places = []
        pins = []
        x_low = x_high = foot = 0.0
        for kind, _, _ in gen_core.UNIT:
            cell = cells[kind]
            (box_left, box_bottom), (box_right, box_top) = cell.bounding_box()
            bottom, top = pin_boxes(cell)
            x, y = -(bottom[0] + bottom[2]) / 2, foot - box_bottom
            self.places.append((cell, (x, y)))
            pins += [shifted(bottom, x, y), shifted(top, x, y)]
            x_low, x_high = min(x_low, x + box_left), max(x_high, x + box_right)
            foot = y + box_top + STACK_GAP
        self.box = (x_low, 0.0, x_high, foot - STACK_GAP)
        self.links = [joining(low, high) for low, high in zip(pins[1:-1:2], pins[2::2])]
        self.span = joining(pins[0], pins[-1])  # shorts a dummy column
        self.bottom = (pins[0][1] + pins[0][3]) / 2
        self.top = (pins[-1][1] + pins[-1][3]) / 2
        self.bottom_lines = {net: -LINE_GAP - index * LINE_PITCH for index, net in enumerate(LINE_ORDER)}
        self.top_lines = {net: self.box[3] + LINE_GAP + index * LINE_PITCH for index, net in enumerate(LINE_ORDER)}


class Drawing:
    def __init__(self, cell, x_left, x_right):
        self.cell = cell
        self.trunks = {}
        self.reach = {}  # lowest and highest line of each net
        for index, net in enumerate(TRUNK_ORDER):
            offset = TRUNK_GAP + TRUNK_WIDTH / 2 + index * TRUNK_PITCH
            self.trunks[net] = (x_left - offset, x_right + offset)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def stub(self, x, y_pin, y_track, to_track=True):
        """Via1 on a Metal1 pin, a Metal2 stub and Via2 onto a Metal3 track."""
        low, high = sorted((y_pin, y_track))
        self.via(VIA1, x, y_pin)
        self.box(METAL2, x - STUB / 2, low - VIA / 2 - 0.05, x + STUB / 2, high + VIA / 2 + 0.05)
        if to_track:
            self.via(VIA2, x, y_track)

    def track(self, x0, x1, y):
        self.box(METAL3, x0, y - TRACK / 2, x1, y + TRACK / 2)

    def net_line(self, net, y, x_left=None, x_right=None):
        """Metal3 from the net's left trunk to x_left and from x_right to its right one."""
        left, right = self.trunks[net]
        if x_left is None and x_right is None:
            x_left = x_right = (left + right) / 2
        if x_left is not None:
            self.track(left - TRUNK_WIDTH / 2, x_left + STUB / 2, y)
            self.via(VIA2, left, y)
        if x_right is not None:
            self.track(x_right - STUB / 2, right + TRUNK_WIDTH / 2, y)
            self.via(VIA2, right, y)
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def draw_array(drawing, npn, plan):
    joined = set()
    for row, groups in enumerate(plan):
        y = row * PITCH_Y
        terminals = [gen_core.TERMINALS[group] for group in groups]
        collectors = sorted({t[0] for t in terminals}, key=COLLECTOR_ORDER.index)
        bases = {t[1] for t in terminals}
        shield = {"cb", "cs"} <= bases
        if shield:
            bases.add("vss")
        bases = sorted(bases, key=BASE_ORDER.index)
        emitters = sorted({t[2] for t in terminals}, key=EMITTER_ORDER.index)

        for column, (collector, base, emitter) in enumerate(terminals):
            x = column * PITCH_X
            drawing.cell.add(gdstk.Reference(npn, (x, y)))
            drawing.stub(x, y + COLLECTOR_PIN, y + COLLECTOR_TRACKS[collectors.index(collector)])
            drawing.stub(x, y + BASE_PIN, y + BASE_TRACKS[bases.index(base)])
            drawing.via(VIA2, x, y + EMITTER_TRACKS[emitters.index(emitter)])

        # Each half of a row is fed from its own side, so a track ends at its last device.
        # The first track of each net runs across and joins the net's two trunks, and vss
        # runs across between cb and cs.
        middle = len(groups) // 2
        for index, nets, offsets in ((0, collectors, COLLECTOR_TRACKS), (1, bases, BASE_TRACKS),
                                     (2, emitters, EMITTER_TRACKS)):
            for net, offset in zip(nets, offsets):
                columns = [column for column, t in enumerate(terminals) if t[index] == net]
                left = [column * PITCH_X for column in columns if column < middle]
                right = [column * PITCH_X for column in columns if column >= middle]
                if columns and net in joined and not (shield and net == "vss"):
                    drawing.net_line(net, y + offset, max(left, default=None), min(right, default=None))
                else:
                    drawing.net_line(net, y + offset)
                    joined.add(net)


def resistor_columns():
    """Column order: end dummies, then Rpt and Rx units interleaved."""
    units = [("rpt", k, (k + 0.5) / gen_core.RPT_UNITS) for k in range(gen_core.RPT_UNITS)]
    units += [("rx", k, (k + 0.5) / gen_core.RX_UNITS) for k in range(gen_core.RX_UNITS)]
    units.sort(key=lambda unit: unit[2])
    dummies = [("dummy", k) for k in range(END_DUMMIES)]
    return dummies + [unit[:2] for unit in units] + dummies


def draw_resistors(drawing, column, x_centre, y0):
    columns = resistor_columns()
    pitch = column.box[2] - column.box[0] + COLUMN_GAP
    x_first = x_centre - (len(columns) - 1) * pitch / 2
    where = {}
    net_lines = {("vss", y0 + column.bottom_lines["vss"])}
    for index, (chain, unit) in enumerate(columns):
        x = x_first + index * pitch
        for cell, origin in column.places:
            drawing.cell.add(gdstk.Reference(cell, (x + origin[0], y0 + origin[1])))
        if chain == "dummy":
            drawing.box(METAL1, *shifted(column.span, x, y0))
            drawing.stub(x, y0 + column.bottom, y0 + column.bottom_lines["vss"])
            continue
        for link in column.links:
            drawing.box(METAL1, *shifted(link, x, y0))
        where[chain, unit] = x

    def terminal(chain, unit, end):
        """Pin of a unit: odd units run down, so they start at the top."""
        if (unit % 2 == 0) == (end == "end"):
            return where[chain, unit], y0 + column.top, column.top_lines
        return where[chain, unit], y0 + column.bottom, column.bottom_lines

    def connect(chain, unit, end, line):
        x, y, lines = terminal(chain, unit, end)
        drawing.stub(x, y, y0 + lines[line], to_track=line != "port")
        return x, y0 + lines[line]

    for chain, units, start, finish in (
        ("rpt", gen_core.RPT_UNITS, "e2", "vss"),
        ("rx", gen_core.RX_UNITS, "rx_a", "rx_b"),
    ):
        for unit in range(units - 1):
            x0, y = connect(chain, unit, "end", chain)
            x1, _ = connect(chain, unit + 1, "start", chain)
            drawing.track(x0 - STUB / 2, x1 + STUB / 2, y)
        for unit, end, net in ((0, "start", start), (units - 1, "end", finish)):
            if net in drawing.trunks:
                net_lines.add((net, connect(chain, unit, end, net)[1]))
            else:
                x, y = connect(chain, unit, end, "port")
                drawing.box(METAL2, x - STUB / 2, y - 0.5, x + STUB / 2, y + 0.5)
                drawing.label(METAL2_TEXT, net, x, y)

    for net, y in sorted(net_lines):
        drawing.net_line(net, y)


def draw_trunks(drawing, ptap):
    """Metal2 trunks over each net's lines only, so short nets stay light."""
    # substrate ties under the vss trunks, labelled for LVS
    low, high = drawing.reach["vss"]
    drawing.reach["vss"] = (low - 2.0, high)
    for x in drawing.trunks["vss"]:
        drawing.cell.add(gdstk.Reference(ptap, (x - 0.39, low - 1.5)))
        drawing.via(VIA1, x, low - 1.11)
        drawing.label(METAL1_TEXT, "vss", x, low - 1.11)

    for net, (low, high) in drawing.reach.items():
        for x in drawing.trunks[net]:
            drawing.box(METAL2, x - TRUNK_WIDTH / 2, low - 0.5, x + TRUNK_WIDTH / 2, high + 0.5)
        drawing.label(METAL2_TEXT, net, drawing.trunks[net][0], high)


def build(out):
    kit = gdstk.read_gds(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    kit_cells = {cell.name: cell for cell in kit.cells}
    npn, ptap = kit_cells["npn13G2"], kit_cells["ptap1"]

    library = gdstk.Library("core")
    for cell in [npn, ptap] + npn.dependencies(True):
        library.add(cell)
    top = library.new_cell("core")
    plan = gen_core.floorplan()
    x_left, x_right = BOX[0], (len(plan[0]) - 1) * PITCH_X + BOX[2]
    drawing = Drawing(top, x_left, x_right)
    draw_array(drawing, npn, plan)

    with tempfile.TemporaryDirectory(dir=out.parent) as folder:
        column = Column(resistor_cells(library, folder))
    draw_resistors(drawing, column, (x_left + x_right) / 2, BOX[1] - RESISTOR_GAP - column.top_lines["port"])
    draw_trunks(drawing, ptap)

    library.write_gds(str(out))
    return plan, top


def picture(plan, top, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    colours = {"Q1": "#d62728", "Q2": "#1f77b4", "QB": "#2ca02c", "QS": "#9467bd", "QD8": "#ff7f0e",
               "QD9": "#8c564b", "QD10": "#e377c2", gen_core.DUMMY: "#c7c7c7"}
    figure, axes = plt.subplots(figsize=(4.2, 5.6), dpi=90)
    for row, groups in enumerate(plan):
        for column, group in enumerate(groups):
            axes.add_patch(Rectangle((column * PITCH_X + BOX[0], row * PITCH_Y + BOX[1]), PITCH_X, PITCH_Y,
                                     facecolor=colours[group], edgecolor="white", linewidth=0.2))
    for polygon in top.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == METAL2 and y1 - y0 > 10:
            axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, color="#555555", linewidth=0))
    for reference in top.references:
        if reference.cell.name.startswith("r"):
            (x0, y0), (x1, y1) = reference.bounding_box()
            axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, color="#bcbd22", linewidth=0))
    handles = [Rectangle((0, 0), 1, 1, color=colour) for colour in colours.values()]
    names = ["Q1", "Q2", "Qb", "Qs", "Qd8", "Qd9", "Qd10", "dummy"]
    axes.legend(handles, names, loc="upper center", bbox_to_anchor=(0.5, -0.04), ncol=4, fontsize=7, frameon=False)
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.tick_params(labelsize=7)
    axes.set_title("core: npn13G2 array, Rpt and Rx below, metal2 trunks (um)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="Draw the core: npn13G2 array with Rpt and Rx.")
    parser.add_argument("--out", type=Path, default=ROOT / "build/gds/core.gds")
    parser.add_argument("--png", type=Path)
    args = parser.parse_args()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    plan, top = build(args.out)
    if args.png:
        picture(plan, top, args.png)


if __name__ == "__main__":
    main()
