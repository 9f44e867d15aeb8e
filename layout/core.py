import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "core.gds"

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
          "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
          "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
          "hvi": (75, 20)}
LABEL = 5                     # text datatype of a metal layer

SD = 0.29                     # source or drain length, one contact column
LINE = 0.32                   # routing line width, m1 and m2
RING = 0.41                   # guard ring width


# SIZES FROM THE SCHEMATIC
def sizes(*names):
    """W and L of every MOS in the given cells/ files, by instance name."""
    found = {}
    for name in names:
        for line in (ROOT / "cells" / name).read_text().splitlines():
            match = re.match(r"X(\w+) .*fet_g5v0d10v5 w=(\S+) l=(\S+)", line)
            if match:
                found[match[1]] = (float(match[2]), float(match[3]))
    return found


def capacitor():
    match = re.search(r"cap_mim_m3_1 w=(\S+) l=(\S+)", (ROOT / "cells" / "hold_cap.spice").read_text())
    return float(match[1]), float(match[2])


SIZE = sizes("core.spice", "switch.spice")


# DRAWING
class Drawing:
    def __init__(self, name="core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def square(self, layer, x, y, side, height=None):
        height = side if height is None else height
        return self.box(layer, x - side / 2, y - height / 2, x + side / 2, y + height / 2)

    def wire(self, layer, points, width=LINE):
        """Manhattan wire through the points, square ends."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            half = width / 2
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, layer, x, y, text):
        number, _ = LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def contacts(self, layer, x1, y1, x2, y2, side, space, margin):
        """A row or column of square cuts, centred in the box less its margin."""
        count_x = max(1, int((x2 - x1 - 2 * margin + space) / (side + space) + 1e-9))
        count_y = max(1, int((y2 - y1 - 2 * margin + space) / (side + space) + 1e-9))
        start_x = grid((x1 + x2) / 2 - (count_x * (side + space) - space) / 2)
        start_y = grid((y1 + y2) / 2 - (count_y * (side + space) - space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * (side + space), start_y + j * (side + space)
                self.box(layer, x, y, x + side, y + side)

    def stack(self, x, y, bottom, top):
        """Contacts and pads from bottom (poly, li, m1, m2, m3) up to top, centred on (x, y)."""
        order = ["poly", "li", "m1", "m2", "m3", "m4"]
        levels = order[order.index(bottom):order.index(top) + 1]
        if bottom == "poly":
            self.square("poly", x, y, 0.5, 0.5)
            self.square("licon", x, y, 0.17)
            self.square("npc", x, y, 0.37)
        for level in levels[1:] if bottom == "poly" else levels:
            pad = {"li": 0.33, "m1": 0.32, "m2": 0.37 if top in ("m3", "m4") else 0.32, "m3": 0.5, "m4": 0.5}[level]
            self.square(level, x, y, pad)
        cuts = {("li", "m1"): ("mcon", 0.17), ("m1", "m2"): ("via1", 0.15), ("m2", "m3"): ("via2", 0.2),
                ("m3", "m4"): ("via3", 0.2)}
        for pair in zip(levels, levels[1:]):
            if pair in cuts:
                self.square(cuts[pair][0], x, y, cuts[pair][1])

    def source_drain(self, x, y1, y2, metal=True):
        """One contact column in a diffusion from y1 to y2, centred at x, strapped on li and m1."""
        self.contacts("licon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.17, 0.06)
        self.box("li", x - 0.085, y1 - 0.02, x + 0.085, y2 + 0.02)
        if metal:
            self.contacts("mcon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.19, 0.04)
            self.box("m1", x - 0.115, y1 - 0.02, x + 0.115, y2 + 0.02)

    def mos(self, kind, x, y, width, gates, contacted=None, extend=(0.13, 0.13), metal=True, spans=None):
        """Diffusion at (x, y) of the given width with one vertical poly gate per length in gates.

        spans gives each source or drain column's length along the row, one contact column by default.
        Returns the x centres of the source and drain columns and the (left, right) edges of each gate.
        """
        spans = spans or [SD] * (len(gates) + 1)
        columns, edges, cursor = [], [], x
        for length, span in zip(gates, spans):
            columns.append(cursor + span / 2)
            edges.append((cursor + span, cursor + span + length))
            cursor += span + length
        columns.append(cursor + spans[-1] / 2)
        right = cursor + spans[-1]
        self.box("diff", x, y, right, y + width)
        self.box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
        for left, end in edges:
            self.box("poly", left, y - extend[0], end, y + width + extend[1])
        for index, column in enumerate(columns):
            if contacted is None or contacted[index]:
                self.source_drain(column, y, y + width, metal)
        return columns, edges

    def tap(self, kind, x1, y1, x2, y2, metal=True):
        """A substrate (p) or well (n) tap strip with contacts along its length, on li and optionally m1."""
        self.box("tap", x1, y1, x2, y2)
        self.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.contacts("licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
        self.box("li", x1, y1, x2, y2)
        if metal:
            self.contacts("mcon", x1, y1, x2, y2, 0.17, 0.19, 0.06)
            self.box("m1", x1, y1, x2, y2)

    def ring(self, kind, x1, y1, x2, y2, width=RING):
        """A guard ring on li whose inner edge is the given box."""
        for box in ((x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                    (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)):
            self.tap(kind, *box, metal=False)

    def save(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def grid(value, step=0.005):
    return round(round(value / step) * step, 4)


# SWITCH ROW
# Units of each finger sit symmetric about the base PMOS, g0 beside it, with a dummy at each end.
LEFT = ["dummy", "U7", "U3", "U8", "U1", "U9", "U4", "U10"]
RIGHT = ["U0", "U11", "U5", "U12", "U2", "U13", "U6", "U14", "dummy"]
GATE_LINE = {
    "MN": "smp",
    "MP": "smpb",
    "U0": "g0",
    **{f"U{i}": "g1" for i in (1, 2)},
    **{f"U{i}": "g2" for i in range(3, 7)},
    **{f"U{i}": "g3" for i in range(7, 15)},
}

GATE_Y = -1.4                 # switch gate contacts, below the video bus
VIDEO_Y = -0.65
HOLD_Y = 1.9
LINES = {"g3": -3.2, "g2": -3.9, "g1": -4.6, "g0": -5.3, "smpb": -6.0, "smp": -6.7}
NMOS_X = 18.8
LIFT = 0.3                    # source and drain contacts lifted to met1 out of the diffusion
SHIELD_Y = 0.21
N_RING_TOP = 1.1
P_RING_TOP = 1.9


def switch(drawing):
    unit_w, unit_l = SIZE["U0"]
    base_w, base_l = SIZE["MP"]
    nmos_w, nmos_l = SIZE["MN"]
    gates, holds, videos = [], [], []

    def row(x, y, width, names, nets):
        columns, edges = drawing.mos("p", x, y, width, [SIZE.get(name, (0, unit_l))[1] for name in names],
                                     extend=(y - GATE_Y + 0.25, 0.13), metal=False)
        for column, net in zip(columns, nets):
            (holds if net == "hold" else videos).append((column, y, y + width))
        for name, (left, right) in zip(names, edges):
            gates.append((name, (left + right) / 2))
        return columns[-1] + SD / 2

    video_hold = ["video", "hold"] * 5
    end = row(0, 0, unit_w, LEFT, ["video"] + video_hold[:8])
    end = row(end + 0.45, (unit_w - base_w) / 2, base_w, ["MP"], ["video", "hold"])
    end = row(end + 0.45, 0, unit_w, RIGHT, video_hold[:9] + ["video"])

    # n-well, its ring on vdd
    drawing.box("psdm", -0.125, -0.2, end + 0.125, unit_w + 0.2)
    drawing.ring("n", -0.5, -1.95, end + 0.5, N_RING_TOP)
    drawing.box("nwell", -0.5 - RING - 0.33, -1.95 - RING - 0.33, end + 0.5 + RING + 0.33, N_RING_TOP + RING + 0.33)

    # NMOS beside the row, in its own substrate ring
    columns, edges = drawing.mos("n", NMOS_X, -0.3, nmos_w, [nmos_l], extend=(-0.3 - GATE_Y + 0.25, 0.13),
                                 metal=False)
    videos.append((columns[0], -0.3, -0.3 + nmos_w))
    holds.append((columns[1], -0.3, -0.3 + nmos_w))
    gates.append(("MN", sum(edges[0]) / 2))
    ring_right = columns[1] + SD / 2 + 0.5
    drawing.ring("p", NMOS_X - 0.5, -1.95, ring_right, P_RING_TOP)

    # hold and video straps, on opposite sides of the row
    # Over the diffusion the contacts are strapped on li alone, and each climbs to met1 only past the
    # diffusion edge on its own side, so that no met1 of hold faces met1 of video across a gate.
    for column, bottom, top in holds:
        drawing.box("li", column - 0.085, top, column + 0.085, top + LIFT + 0.085)
        drawing.square("mcon", column, top + LIFT, 0.17)
        drawing.box("m1", column - 0.115, top + LIFT - 0.145, column + 0.115, HOLD_Y)
    for column, bottom, top in videos:
        drawing.box("li", column - 0.085, bottom, column + 0.085, bottom - LIFT - 0.085)
        drawing.square("mcon", column, bottom - LIFT, 0.17)
        drawing.box("m1", column - 0.115, bottom - LIFT + 0.145, column + 0.115, VIDEO_Y)
    drawing.wire("m1", [(min(c for c, _, _ in holds), HOLD_Y), (max(c for c, _, _ in holds), HOLD_Y)])
    drawing.wire("m1", [(min(c for c, _, _ in videos), VIDEO_Y), (max(c for c, _, _ in videos), VIDEO_Y)])

    # vss shield between facing contacts
    # A li strip over every gate parts the hold and video contacts, and a met1 line across the middle of
    # the row ties the strips to the p ring. The met2 plate over the video side keeps the fringe of the
    # MIM plate off the video bus.
    contacts = sorted(holds + videos)
    for (left, low, high), (right, other_low, other_high) in zip(contacts, contacts[1:]):
        if right - left < 1.0:
            middle = (left + right) / 2
            drawing.box("li", middle - 0.085, min(low, other_low) - LIFT - 0.085, middle + 0.085,
                        max(high, other_high) + LIFT + 0.085)
            drawing.square("mcon", middle, SHIELD_Y, 0.17)
    drawing.box("m1", contacts[0][0] - 0.35, SHIELD_Y - 0.225, ring_right + RING / 2, SHIELD_Y + 0.225)
    drawing.square("mcon", NMOS_X - 0.5 - RING / 2, SHIELD_Y, 0.17)
    drawing.box("m2", -0.3, VIDEO_Y - 0.35, ring_right + RING / 2 + 0.16, SHIELD_Y)

    # gates down to their lines, dummies to the ring
    for name, x in gates:
        if name == "dummy":
            drawing.stack(x, GATE_Y, "poly", "li")
            drawing.wire("li", [(x, GATE_Y), (x, -1.95 - 0.2)], 0.33)
            continue
        line = GATE_LINE[name]
        drawing.stack(x, GATE_Y, "poly", "m2")
        drawing.wire("m2", [(x, GATE_Y), (x, LINES[line])])
        drawing.stack(x, LINES[line], "m1", "m2")
    return {name: x for name, x in gates}, ring_right + RING / 2


# DRIVERS
# Standard-cell style: p row under the vdd tap, n row over the vss tap, outputs up to the lines
# and inputs down to the port lines. The keepers take smp and smpb from the lines above.
VDD_Y = (-7.8, -7.39)
P_TOP = -8.3
ROUTE_Y = -10.95              # output straps between the rows
CONTACT_Y = -11.85            # driver gate contacts
N_TOP = -12.4
VSS_Y = (-14.99, -14.58)
INPUTS = {"a": -15.6, "b": -16.3, "trim0": -17.0, "trim1": -17.7, "trim2": -18.4, "trim3": -19.1}

CELLS = [  # p devices, n devices, inputs, output
    (["MP3"], ["MN3"], ["smp"], "smpb"),
    (["MP4"], ["MN4"], ["smpb"], "smp"),
    (["MP1"], ["MN1"], ["a"], "smp"),
    (["MP2"], ["MN2"], ["b"], "smpb"),
    *[([f"MP1{k}", f"MP2{k}"], [f"MN1{k}", f"MN2{k}"], ["b", f"trim{k}"], f"g{k}") for k in range(4)],
]


def drivers(drawing, left):
    x, rising, falling = left, [], []
    for p_names, n_names, inputs, output in CELLS:
        p_w, n_w = SIZE[p_names[0]][0], SIZE[n_names[0]][0]
        p_l, n_l = [SIZE[name][1] for name in p_names], [SIZE[name][1] for name in n_names]
        nand = len(inputs) == 2
        p_columns, p_edges = drawing.mos("p", x, P_TOP - p_w, p_w, p_l)
        n_columns, n_edges = drawing.mos("n", x, N_TOP - n_w, n_w, n_l, contacted=[True, False, True] if nand else None)

        # gates joined across the gap, contacted in it
        for (p_left, p_right), (n_left, n_right), net in zip(p_edges, n_edges, inputs):
            width = min(p_right - p_left, n_right - n_left)
            drawing.box("poly", p_left, N_TOP, p_left + width, P_TOP - p_w)
            gate = p_left + width / 2
            drawing.stack(gate, CONTACT_Y, "poly", "m2")
            (rising if net in LINES else falling).append((gate, CONTACT_Y, net))

        # supplies and the output strap
        p_out, n_out = (p_columns[1], n_columns[0]) if nand else (p_columns[1], n_columns[1])
        for column in p_columns:
            if column != p_out:
                drawing.wire("m1", [(column, P_TOP - p_w), (column, VDD_Y[0])], 0.23)
        n_supply = n_columns[2] if nand else n_columns[0]
        drawing.wire("m1", [(n_supply, N_TOP - n_w), (n_supply, VSS_Y[1])], 0.23)
        drawing.wire("m1", [(p_out, P_TOP - p_w), (p_out, ROUTE_Y), (n_out, ROUTE_Y), (n_out, N_TOP)], 0.23)
        drawing.stack(p_out, ROUTE_Y, "m1", "m2")
        rising.append((p_out, ROUTE_Y, output))
        x = max(p_columns[-1], n_columns[-1]) + SD / 2 + 0.8

    for gate, y, net in rising:
        drawing.wire("m2", [(gate, y), (gate, LINES[net])])
        drawing.stack(gate, LINES[net], "m1", "m2")
    for gate, y, net in falling:
        drawing.wire("m2", [(gate, y), (gate, INPUTS[net])])
        drawing.stack(gate, INPUTS[net], "m1", "m2")
    return rising, falling, x - 0.8


# HOLD CAPACITOR
# The bottom plate (met3) is on vss and reaches out to the right for its vias, clear of the
# top plate. The hold strap climbs from the hold bus to a via3 band along the top plate's near edge.
MIM_Y = 3.6
VSS_X = 26.5
HOLD_X = 17.45                # between the guard rings: over a unit's gate it added a third to that finger's weight


def hold_capacitor(drawing, hold_x):
    width, length = capacitor()
    left = -0.86
    drawing.box("capm", left, MIM_Y, left + width, MIM_Y + length)
    drawing.box("m3", left - 0.14, MIM_Y - 0.14, left + width + 2.0, MIM_Y + length + 0.14)
    drawing.contacts("via3", left + 0.14, MIM_Y + 0.14, left + width - 0.14, MIM_Y + 1.4, 0.2, 0.2, 0.0)
    drawing.box("m4", left + 0.07, MIM_Y + 0.07, left + width - 0.07, MIM_Y + 1.47)
    drawing.stack(hold_x, HOLD_Y, "m1", "m4")
    drawing.wire("m4", [(hold_x, HOLD_Y), (hold_x, MIM_Y + 0.7)], 1.0)

    plate = (left + width + 0.66, MIM_Y + 0.4, left + width + 1.66, MIM_Y + length - 0.4)
    drawing.contacts("via2", *plate, 0.2, 0.2, 0.0)
    drawing.box("m2", plate[0] - 0.1, plate[1] - 0.1, plate[2] + 0.1, plate[3] + 0.1)
    drawing.wire("m2", [((plate[0] + plate[2]) / 2, plate[1]), (VSS_X, plate[1])])
    return plate[1]


def main():
    drawing = Drawing()
    gates, ring_x = switch(drawing)
    rising, falling, drivers_end = drivers(drawing, 0.0)

    # LINES
    taps = {}
    for name, x in gates.items():
        if name != "dummy":
            taps.setdefault(GATE_LINE[name], []).append(x)
    for x, _, net in rising:
        taps.setdefault(net, []).append(x)
    pair = [x for net in ("smp", "smpb") for x in taps[net]]
    for net, y in LINES.items():
        xs = pair if net in ("smp", "smpb") else taps[net]
        drawing.wire("m1", [(min(xs), y), (max(xs), y)])
        drawing.label("m1", min(xs), y, net)
    for net, y in INPUTS.items():
        xs = [x for x, _, name in falling if name == net]
        drawing.wire("m1", [(-1.0, y), (max(xs), y)])
        drawing.label("m1", -0.8, y, net)

    # SUPPLIES
    drawing.tap("n", -1.1, VDD_Y[0], drivers_end + 0.6, VDD_Y[1])
    drawing.box("nwell", -1.43, P_TOP - max(SIZE[p[0]][0] for p, _, _, _ in CELLS) - 0.33, drivers_end + 0.93, VDD_Y[1] + 0.33)
    drawing.tap("p", -1.1, VSS_Y[0], VSS_X + 0.3, VSS_Y[1])
    drawing.label("m1", -0.9, sum(VDD_Y) / 2, "vdd")
    drawing.label("m1", -0.9, sum(VSS_Y) / 2, "vss")

    drawing.stack(-0.705, -0.5, "li", "m2")
    drawing.wire("m2", [(-0.705, -0.5), (-0.705, sum(VDD_Y) / 2)])
    drawing.stack(-0.705, sum(VDD_Y) / 2, "m1", "m2")

    plate_y = hold_capacitor(drawing, HOLD_X)
    drawing.stack(ring_x, 0.0, "li", "m2")
    drawing.wire("m2", [(ring_x, 0.0), (VSS_X, 0.0)])
    drawing.wire("m2", [(VSS_X, plate_y), (VSS_X, sum(VSS_Y) / 2)])
    drawing.stack(VSS_X, sum(VSS_Y) / 2, "m1", "m2")

    # PORTS
    drawing.label("m1", 0.145, VIDEO_Y, "video")
    drawing.label("m1", 3.0, HOLD_Y, "hold")

    # THICK-OXIDE MARKER OVER EVERY DEVICE
    region = db.Region()
    for layer in ("diff", "tap", "poly"):
        region.insert(drawing.cell.begin_shapes_rec(drawing.index[layer]))
    bound = region.bbox().to_dtype(drawing.layout.dbu).enlarged(0.5, 0.5)
    drawing.box("hvi", bound.left, bound.bottom, bound.right, bound.top)

    drawing.save(OUTPUT)
    print(f"{OUTPUT}: {bound.width():.2f} x {bound.height():.2f} um of devices")


if __name__ == "__main__":
    sys.exit(main())
