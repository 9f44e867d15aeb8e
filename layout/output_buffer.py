import importlib.util
import math
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import Drawing, grid, sizes, SD, LINE, RING  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "output_buffer.spice"
OUTPUT = ROOT / "build" / "gds" / "output_buffer.gds"
RESISTOR_LAYERS = {"polyres": (66, 13), "rpm": (86, 20)}


# SIZES FROM THE SCHEMATIC
SIZE = sizes("output_buffer.spice")
TEXT = NETLIST.read_text()


def resistor(name):
    """Width from the model's name (res_high_po_1p41 is 1.41 um wide) and body length."""
    match = re.search(rf"^{name} .*res_high_po_(\d+)p(\d+) l=(\S+)", TEXT, re.M)
    return float(f"{match[1]}.{match[2]}"), float(match[3])


def plates():
    return [(float(w), float(l)) for w, l in re.findall(r"^XCC\d+ .*cap_mim_m3_1 w=(\S+) l=(\S+)", TEXT, re.M)]


# SHARED PIECES
def ring_strap(drawing, x1, y1, x2, y2):
    """met1 over a length of ring or tap li, contacted along it."""
    drawing.contacts("mcon", x1, y1, x2, y2, 0.17, 0.19, 0.06)
    drawing.box("m1", x1, y1, x2, y2)


def end_contact(drawing, x, y, edge):
    """One diffusion contact at (x, y), its met1 pad reaching the diffusion edge."""
    drawing.square("licon", x, y, 0.17)
    drawing.square("li", x, y, 0.33, 0.33)
    drawing.square("mcon", x, y, 0.17)
    drawing.box("m1", x - 0.145, min(edge, y - 0.175), x + 0.145, max(edge, y + 0.175))


GATE_GAP = 0.55               # diffusion edge to gate contact centre
PITCH = 0.8                   # met1 lines in the pair's gate channel
WIDE = 1.0                    # the quad's inner columns, to keep the contact straps off the inp gates
PORT_X = 0.3                  # inp and inn ports, at the block's left edge


# INPUT PAIR
# A cross-quad of the four half devices, A (inn) and B (inp) on the diagonals, with a dummy at each end of
# both rows and one between A and B, which parts their gates. The gates meet in the channel between the
# rows. inp runs down the channel's middle and out to the left, with a vss line on each side of it and
# inn at the gate pads beyond them. The drains leave on met1 away from the channel, each inner column
# contacted once at its far end, to keep contact metal off the inp gates.
def pair(drawing, x, y):
    width, length = SIZE["MA0"]
    lower_y = y
    upper_y = lower_y + width + 2 * GATE_GAP + 4 * PITCH
    assert all(SIZE[f"DA{index}"][0] == width for index in (0, 1, 2, 3, 6, 7))
    spans = [SD, 2 * WIDE, WIDE, WIDE, 2 * WIDE, SD]
    ends = [True, False, False, False, False, True]
    upper, gates = drawing.mos("p", x, upper_y, width, [SIZE["DA0"][1], length, SIZE["DA6"][1], length,
                                                        SIZE["DA1"][1]], contacted=ends, spans=spans)
    lower, _ = drawing.mos("p", x, lower_y, width, [SIZE["DA2"][1], length, SIZE["DA7"][1], length,
                                                    SIZE["DA3"][1]], contacted=ends, spans=spans)

    # inner columns contacted once, at the edge away from the gate channel
    for column in upper[1:-1]:
        end_contact(drawing, column, upper_y + width - 0.205, upper_y + width)
    for column in lower[1:-1]:
        end_contact(drawing, column, lower_y + 0.205, lower_y)
    centres = [(left + right) / 2 for left, right in gates]
    lower_pads, upper_pads = lower_y + width + GATE_GAP, upper_y - GATE_GAP
    shields = (lower_pads + PITCH, upper_pads - PITCH)
    inp_y = (lower_pads + upper_pads) / 2
    left, right = x - 1.6, upper[-1] + 1.6

    # gates into the channel
    for centre, edge, to in ((centres[1], upper_y, upper_pads), (centres[3], upper_y, upper_pads),
                             (centres[1], lower_y + width, lower_pads), (centres[3], lower_y + width, lower_pads)):
        drawing.box("poly", centre - 0.25, min(edge, to), centre + 0.25, max(edge, to))
        drawing.stack(centre, to, "poly", "m1")

    # inp down the middle of the channel, inn at the pad rows, vss between
    drawing.wire("m1", [(centres[3], upper_pads), (centres[3], inp_y), (PORT_X, inp_y)])
    drawing.wire("m1", [(centres[1], lower_pads), (centres[1], inp_y)])
    drawing.wire("m1", [(centres[1], upper_pads), (left, upper_pads)])
    drawing.wire("m1", [(centres[3], lower_pads), (right, lower_pads)])
    for y_shield, gap in zip(shields, (centres[1], centres[3])):
        for start, end in ((left, gap - 0.5), (gap + 0.5, right)):
            drawing.wire("m1", [(start, y_shield), (end, y_shield)])
            start = max(start, x - 0.4)         # li inside the well's ring
            drawing.wire("li", [(start, y_shield), (end, y_shield)], 0.17)
            drawing.contacts("mcon", start, y_shield - 0.085, end, y_shield + 0.085, 0.17, 0.19, 0.0)

    # dummies off, gates on vdd
    top, bottom = upper_y + width + GATE_GAP, lower_y - GATE_GAP
    for centre in (centres[0], centres[2], centres[4]):
        for edge, to in ((upper_y + width, top), (lower_y, bottom)):
            drawing.box("poly", centre - 0.25, min(edge, to), centre + 0.25, max(edge, to))
            drawing.stack(centre, to, "poly", "li")
    nets = {"upper": dict(zip(upper, ["mirror", "mirror", "tail", "tail", "x", "x"])),
            "lower": dict(zip(lower, ["x", "x", "tail", "tail", "mirror", "mirror"]))}
    return {"nets": nets, "dummies": [centres[0], centres[2], centres[4]], "top": top, "bottom": bottom,
            "upper_top": upper_y + width, "lower_y": lower_y, "inn_left": upper_pads, "inn_right": lower_pads,
            "inp_y": inp_y, "inp_end": centres[3], "shields": shields, "left": left, "right": right}


# AUXILIARY PAIR
# One row beside the quad, ABBA: a tapmid string, two select strings about the shared x drain, and a
# second tapmid string. Each string is four gates on one diffusion with no contacts between them. The
# strings' gates are joined by poly bars, tapmid above the row and select below it.
def auxiliary(drawing, x, y):
    width, length = SIZE["AA0a"]
    gates = [SIZE["DA4"][1]] + [length] * 16 + [SIZE["DA5"][1]]
    contacted = [True, True, False, False, False, True, False, False, False, True,
                 False, False, False, True, False, False, False, True, True]
    columns, edges = drawing.mos("p", x, y, width, gates, contacted=contacted)
    nets = dict(zip([column for column, used in zip(columns, contacted) if used],
                    ["mirror", "mirror", "auxtail", "x", "auxtail", "mirror", "mirror"]))
    top, bottom = y + width + GATE_GAP, y - GATE_GAP
    bar = 0.3
    contacts = {}
    for first, last, net, above in ((1, 4, "tapmid", True), (13, 16, "tapmid", True), (5, 12, "select", False)):
        x1, x2 = edges[first][0], edges[last][1]
        if above:
            for left, right in edges[first:last + 1]:
                drawing.box("poly", left, y + width, right, y + width + bar)
            drawing.box("poly", x1, y + width + bar, x2, top + 0.25)
        else:
            for left, right in edges[first:last + 1]:
                drawing.box("poly", left, y - bar, right, y)
            drawing.box("poly", x1, bottom - 0.25, x2, y - bar)
        centre = (x1 + x2) / 2
        contacts.setdefault(net, []).append((centre, top if above else bottom))
        if above:
            drawing.stack(centre, top, "poly", "m1")
    for centre in ((edges[0][0] + edges[0][1]) / 2, (edges[-1][0] + edges[-1][1]) / 2):
        for edge, to in ((y + width, top), (y, bottom)):
            drawing.box("poly", centre - 0.25, min(edge, to), centre + 0.25, max(edge, to))
            drawing.stack(centre, to, "poly", "li")
    dummies = [(edges[0][0] + edges[0][1]) / 2, (edges[-1][0] + edges[-1][1]) / 2]
    return {"nets": nets, "gates": contacts, "select_gates": [sum(edge) / 2 for edge in edges[5:13]],
            "right": columns[-1] + SD / 2, "top": top, "bottom": bottom,
            "dummies": dummies, "diffusion_top": y + width}


# MIRROR
# Interdigitated, M XX MM XX M, with a dummy at each end. Each group is a diffusion of its own, so that
# the output fingers take XMX's own width. Every gate but the dummies' is on the mirror node.
GROUP_GAP = 0.4


def mirror(drawing, x, y, fingers=4):
    length = SIZE["MM"][1]
    finger = {"MM": SIZE["MM"][0] / fingers, "MX": SIZE["MX"][0] / fingers}
    drain = {"MM": "mirror", "MX": "x"}
    groups = [("DM0", 1)] + [("MM", 1)] + [("MX", 2), ("MM", 2)] * (fingers // 2 - 1) + [("MX", 2), ("MM", 1), ("DM1", 1)]
    top = y + max(finger.values()) + GATE_GAP
    bottom = y - GATE_GAP
    nets, tops, gates, cursor = {}, {}, {"mirror": [], "vss": []}, x
    for index, (name, count) in enumerate(groups):
        if name.startswith("DM"):
            width, _ = SIZE[name]
            columns, edges = drawing.mos("n", cursor, y, width, [SIZE[name][1]])
            nets.update({column: "vss" for column in columns})
            tops.update({column: y + width for column in columns})
            centre = sum(edges[0]) / 2
            drawing.box("poly", centre - 0.25, bottom, centre + 0.25, y)
            drawing.stack(centre, bottom, "poly", "li")
            gates["vss"].append(centre)
        else:
            width = finger[name]
            columns, edges = drawing.mos("n", cursor, y, width, [length] * count)
            tops.update({column: y + width for column in columns})
            sides = ["vss", drain[name], "vss"] if count == 2 else (["vss", drain[name]] if index < len(groups) / 2
                                                                   else [drain[name], "vss"])
            nets.update(dict(zip(columns, sides)))
            for left, right in edges:
                drawing.box("poly", left, y + width, right, top + 0.25)
                drawing.stack((left + right) / 2, top, "poly", "m1")
                gates["mirror"].append((left + right) / 2)
        cursor = columns[-1] + SD / 2 + GROUP_GAP
    drawing.box("nsdm", x - 0.125, y - 0.125, cursor - GROUP_GAP + 0.125, y + max(finger.values()) + 0.125)
    return {"nets": nets, "tops": tops, "gates": gates, "top": top, "bottom": bottom,
            "diffusion": (y, y + max(finger.values())), "right": cursor - GROUP_GAP}


# INPUT STAGE
# The mirror row at the bottom in a substrate ring, the quad and the auxiliary row above it in one n-well.
# Between them run the x bus (met3), the mirror gate bar (met1) and the tail hop (met3). The quad's upper
# drains and the lower tail reach them through a corridor of met2 lines between the quad and the
# auxiliary row.
MIRROR_X, MIRROR_Y = 1.5, 1.5
PAIR_X = 3.0
X_BUS = 15.6
TAIL_HOP = 16.3
PAIR_Y = 18.5


def input_stage(drawing):
    pins = {}
    mirror_row = mirror(drawing, MIRROR_X, MIRROR_Y)
    low = mirror_row["diffusion"][0]
    bar = mirror_row["top"]
    quad = pair(drawing, PAIR_X, PAIR_Y)
    last = max(quad["nets"]["upper"])
    shield_drop, inn_x = last + 0.8, last + 1.6
    mirror_x, x_x, tail_x = last + 2.4, last + 3.2, last + 4.0
    aux = auxiliary(drawing, last + 4.8, PAIR_Y)
    right = max(mirror_row["right"], aux["right"]) + 0.6

    # mirror row: gates and mirror drains on the bar, x drains up on met2, sources to the ring on li
    columns = mirror_row["nets"]
    drawing.wire("m1", [(min(columns), bar), (max(columns), bar)])
    for column, net in columns.items():
        end = mirror_row["tops"][column]
        if net == "mirror":
            drawing.box("m1", column - 0.115, end, column + 0.115, bar)
        elif net == "x":
            drawing.stack(column, end - 0.3, "m1", "m2")
            drawing.wire("m2", [(column, end - 0.3), (column, X_BUS)])
            drawing.stack(column, X_BUS, "m2", "m3")
        else:
            drawing.box("li", column - 0.085, MIRROR_Y - 1.05, column + 0.085, low)
    for centre in mirror_row["gates"]["vss"]:
        drawing.box("li", centre - 0.165, MIRROR_Y - 1.05, centre + 0.165, mirror_row["bottom"])
    ring_low = (MIRROR_X - 0.5, MIRROR_Y - 1.05)
    ring_high = (mirror_row["right"] + 0.5, bar + 0.55)
    drawing.ring("p", *ring_low, *ring_high)
    ring_top = ring_high[1] + RING / 2

    # n-well of the quad and the auxiliary row
    well_low = (PAIR_X - 0.9, quad["bottom"] - 0.5)
    well_high = (aux["right"] + 0.5, quad["top"] + 0.5)
    drawing.ring("n", *well_low, *well_high)
    drawing.box("nwell", well_low[0] - RING - 0.33, well_low[1] - RING - 0.33, well_high[0] + RING + 0.33,
                well_high[1] + RING + 0.33)
    up_mirror = well_high[1] + RING + 0.6
    up_x, up_tail = up_mirror + 0.6, up_mirror + 1.2
    inn_y = up_tail + 0.8
    for centre in quad["dummies"]:
        drawing.box("li", centre - 0.165, quad["top"], centre + 0.165, well_high[1])
        drawing.box("li", centre - 0.165, well_low[1], centre + 0.165, quad["bottom"])
    for centre in aux["dummies"]:
        drawing.box("li", centre - 0.165, aux["top"], centre + 0.165, well_high[1])
        drawing.box("li", centre - 0.165, well_low[1], centre + 0.165, aux["bottom"])

    # quad drains: upper row up, lower row down
    for column, net in quad["nets"]["upper"].items():
        end = {"mirror": up_mirror, "x": up_x, "tail": up_tail}[net]
        drawing.box("m1", column - 0.115, quad["upper_top"], column + 0.115, end)
        drawing.stack(column, end, "m1", "m2")
    upper = quad["nets"]["upper"]
    drawing.wire("m2", [(min(upper), up_mirror), (mirror_x, up_mirror), (mirror_x, bar)])
    drawing.stack(mirror_x, bar, "m1", "m2")
    drawing.wire("m2", [(min(c for c, n in upper.items() if n == "x"), up_x), (x_x, up_x), (x_x, X_BUS)])
    drawing.stack(x_x, X_BUS, "m2", "m3")
    tail_column = [c for c, n in upper.items() if n == "tail"][0]
    drawing.wire("m2", [(tail_column, up_tail), (tail_x, up_tail), (tail_x, TAIL_HOP)])
    drawing.stack(tail_x, TAIL_HOP, "m2", "m3")
    for column, net in quad["nets"]["lower"].items():
        end = {"mirror": bar, "x": X_BUS, "tail": TAIL_HOP}[net]
        drawing.box("m1", column - 0.115, end, column + 0.115, quad["lower_y"])
        if net == "mirror":
            continue
        drawing.stack(column, end, "m1", "m3")
    drawing.wire("m3", [(tail_column, TAIL_HOP), (tail_x, TAIL_HOP)], 0.3)
    pins["tail"] = (tail_column, up_tail)

    # inp to the left edge, inn around the top
    pins["inp"] = (PORT_X, quad["inp_y"])
    drawing.stack(quad["left"], quad["inn_left"], "m1", "m3")
    drawing.stack(inn_x, quad["inn_right"], "m1", "m3")
    drawing.wire("m3", [(PORT_X, inn_y), (inn_x, inn_y), (inn_x, quad["inn_right"])], 0.3)
    drawing.wire("m3", [(quad["left"], quad["inn_left"]), (quad["left"], inn_y)], 0.3)
    pins["inn"] = (PORT_X, inn_y)

    # vss over the inp strap, and shields down to the substrate ring
    drawing.wire("m2", [(PORT_X, quad["inp_y"]), (quad["inp_end"], quad["inp_y"])], 0.6)
    for x in (quad["left"] + 0.4, shield_drop):
        for y in quad["shields"]:
            drawing.stack(x, y, "m1", "m2")
        drawing.wire("m2", [(x, max(quad["shields"])), (x, ring_top)])
        drawing.stack(x, ring_top, "li", "m2")

    # auxiliary row
    for column, net in aux["nets"].items():
        if net == "mirror":
            drawing.box("m1", column - 0.115, bar, column + 0.115, PAIR_Y)
        elif net == "x":
            drawing.box("m1", column - 0.115, X_BUS, column + 0.115, PAIR_Y)
            drawing.stack(column, X_BUS, "m1", "m3")
        else:
            drawing.box("m1", column - 0.115, aux["diffusion_top"], column + 0.115, up_tail)
            drawing.stack(column, up_tail, "m1", "m2")
    auxtail = [c for c, n in aux["nets"].items() if n == "auxtail"]
    drawing.wire("m2", [(min(auxtail), up_tail), (max(auxtail), up_tail)])
    pins["auxtail"] = (max(auxtail), up_tail)
    tapmid = aux["gates"]["tapmid"]
    for x, y in tapmid:
        drawing.stack(x, y, "m1", "m2")
    tapmid_x = aux["right"] + 1.2
    drawing.wire("m2", [(min(x for x, _ in tapmid), tapmid[0][1]), (tapmid_x, tapmid[0][1]), (tapmid_x, 0.0)])
    pins["tapmid"] = (tapmid_x, 0.0)
    # select comes down at the gate of its bar farthest from any x drain below it
    drains = [column for column, net in list(columns.items()) + list(aux["nets"].items()) if net == "x"]
    select_y = aux["gates"]["select"][0][1]
    select_x = max(aux["select_gates"], key=lambda centre: min(abs(centre - drain) for drain in drains))
    drawing.stack(select_x, select_y, "poly", "m2")
    drawing.wire("m2", [(select_x, select_y), (select_x, 0.0)])
    pins["select"] = (select_x, 0.0)

    # x bus out to the right
    drawing.wire("m3", [(min(c for c, n in quad["nets"]["lower"].items() if n == "x"), X_BUS), (right, X_BUS)], 0.3)
    pins["x"] = (right, X_BUS)

    # supplies on met1 over the rings
    ring_strap(drawing, well_high[0], well_low[1], well_high[0] + RING, well_high[1])
    ring_strap(drawing, ring_low[0], ring_low[1] - RING, ring_high[0] + RING, ring_low[1])
    pins["vdd"] = (well_high[0] + RING / 2, well_high[1])
    pins["vss"] = (ring_low[0], ring_low[1] - RING / 2)
    pins = {net: [point] for net, point in pins.items()}
    pins["bbox"] = (0.0, 0.0, right, inn_y + 0.15)
    return pins


# TAIL SOURCES
TAIL_ORDER = "MDMAMDM"        # units of each row: main, diode, auxiliary
TAIL_ROWS = 2
TAIL_FINGERS = 2              # per unit, an even count so that units meet on a source
TAIL_PREFIX = {"M": "MT", "D": "TD", "A": "AT"}
TAIL_DRAIN = {"M": "tail", "D": "tailbias", "A": "auxtail"}

TAIL_HVI = 0.5                # thick-oxide marker beyond every device and tap
SUPPLY_STRAP = 1.0            # height of the supply straps, the rings' bottom sides
TAIL_MARGIN = 0.5             # device to the inner edge of its ring
TAIL_CHANNEL = 1.9            # between the rows: a gate bridge for each row, the well tap between them
TAIL_BRIDGE = 0.4             # bridge centre above its row's diffusion
TAIL_WELL_TAP = 0.41
TAIL_REACH = 0.6              # gate contact beyond the end of its diffusion
TAIL_RING_GAP = 1.0           # p ring to n ring, outer edges
TAIL_DEVICE_GAP = 1.0
TAIL_ROW_GAP = 0.65           # XRP to the row, so that their psdm keeps 0.38 apart
TAIL_NMOS_LIFT = 1.5          # NMOS above the vss strap, room for the vbn contact


def tail_unit():
    """W and L of the tail unit, after checking every instance of it against the rows."""
    found = {}
    for kind, prefix in TAIL_PREFIX.items():
        names = [name for name in SIZE if re.fullmatch(prefix + r"\d+", name)]
        if len(names) != TAIL_ORDER.count(kind) * TAIL_ROWS:
            raise ValueError(f"{len(names)} X{prefix} units in the schematic, {TAIL_ORDER.count(kind) * TAIL_ROWS} in the rows")
        found.update({name: SIZE[name] for name in names})
    if len(set(found.values())) != 1:
        raise ValueError("the tail units differ in size")
    return next(iter(found.values()))


def strapped_ring(drawing, kind, x1, y1, x2, y2):
    """A guard ring around the box, its bottom side a supply strap with met1."""
    drawing.tap(kind, x1 - RING, y1 - SUPPLY_STRAP, x2 + RING, y1)
    drawing.tap(kind, x1 - RING, y2, x2 + RING, y2 + RING, metal=False)
    drawing.tap(kind, x1 - RING, y1, x1, y2, metal=False)
    drawing.tap(kind, x2, y1, x2 + RING, y2, metal=False)


def supply_strap(drawing, x1, y1, x2, y2, reach):
    """met2 over a supply strap, down to the part's bottom edge."""
    drawing.contacts("via1", x1, y1, x2, y2, 0.15, 0.2, 0.1)
    drawing.box("m2", x1, reach, x2, y2)


def column_strap(drawing, x, y1, y2):
    drawing.box("m1", x - 0.115, min(y1, y2), x + 0.115, max(y1, y2))


def tails(drawing, x, y):
    width, length = tail_unit()
    finger = grid(width / TAIL_FINGERS)
    rp_width, rp_length = SIZE["RP"]
    tn_width, tn_length = SIZE["TN"]
    rn_width, rn_length = SIZE["RN"]
    base = y + TAIL_HVI
    floor = base + SUPPLY_STRAP

    # NMOS RING
    p_left = x + TAIL_HVI + RING
    device_y = floor + TAIL_NMOS_LIFT
    rn_columns, rn_edges = drawing.mos("n", p_left + TAIL_MARGIN, device_y, rn_width, [rn_length],
                                       extend=(0.13, TAIL_REACH + 0.25))
    tn_x = rn_columns[-1] + SD / 2 + TAIL_DEVICE_GAP
    tn_columns, tn_edges = drawing.mos("n", tn_x, device_y, tn_width, [tn_length], extend=(TAIL_REACH + 0.25, 0.13))
    p_right = tn_columns[-1] + SD / 2 + TAIL_MARGIN
    p_top = device_y + max(tn_width, rn_width + TAIL_REACH + 0.25) + TAIL_MARGIN
    strapped_ring(drawing, "p", p_left, floor, p_right, p_top)
    for source in (rn_columns[0], tn_columns[0]):
        column_strap(drawing, source, base + SUPPLY_STRAP / 2, device_y)

    # PMOS TAIL_ROWS
    n_left = p_right + RING + TAIL_RING_GAP + RING
    bottom_row = floor + TAIL_MARGIN
    top_row = bottom_row + finger + TAIL_CHANNEL
    row_top = top_row + finger
    rp_bottom = row_top - rp_width
    rp_columns, rp_edges = drawing.mos("p", n_left + TAIL_MARGIN, rp_bottom, rp_width, [rp_length, rp_length],
                                       extend=(TAIL_REACH + 0.25, 0.13))
    row_x = rp_columns[-1] + SD / 2 + TAIL_ROW_GAP
    channel = bottom_row + finger
    bridges = (channel + TAIL_BRIDGE, top_row - TAIL_BRIDGE)

    # Both rows read main, diode, main, auxiliary, main, diode, main from left to right, with a dummy at
    # each end, and the top row mirrors the bottom one about the channel, so the main, diode and
    # auxiliary units share one centroid. Every column carries one net through both rows.
    gates = [length] * (len(TAIL_ORDER) * TAIL_FINGERS + 2)
    columns, edges = drawing.mos("p", row_x, bottom_row, finger, gates, extend=(0.13, TAIL_BRIDGE + 0.25))
    drawing.mos("p", row_x, top_row, finger, gates, extend=(TAIL_BRIDGE + 0.25, 0.13))
    n_right = columns[-1] + SD / 2 + TAIL_MARGIN
    n_top = row_top + TAIL_MARGIN
    strapped_ring(drawing, "n", n_left, floor, n_right, n_top)
    drawing.box("nwell", n_left - RING - 0.33, base - 0.33, n_right + RING + 0.33, n_top + RING + 0.33)

    nets = ["vdd"] * len(columns)
    for index, kind in enumerate(TAIL_ORDER):
        for offset in range(1, TAIL_FINGERS, 2):
            nets[1 + TAIL_FINGERS * index + offset] = TAIL_DRAIN[kind]

    # well tap between the rows
    # The kit's latch-up rule keeps every p-diffusion within 15 um of an n-tap, which a ring alone
    # misses across two 16 um rows. The strip is tied to vdd through the source columns over it.
    tap_y = (channel + top_row) / 2
    drawing.tap("n", row_x, tap_y - TAIL_WELL_TAP / 2, n_right, tap_y + TAIL_WELL_TAP / 2, metal=False)
    for position, net in zip(columns, nets):
        if net == "vdd":
            drawing.square("mcon", position, tap_y, 0.17)

    # gate bridges
    # Each row's unit gates meet on a poly bridge, and each diode drain drops onto both bridges.
    # The dummies stay off the bridges and are tied to the outer source columns.
    for middle in bridges:
        drawing.box("poly", edges[1][0], middle - 0.25, edges[-2][1], middle + 0.25)
        for gate, outer in ((edges[0], columns[0]), (edges[-1], columns[-1])):
            centre = sum(gate) / 2
            drawing.stack(centre, middle, "poly", "m1")
            drawing.wire("m1", [(centre, middle), (outer, middle)])
        for position, net in zip(columns, nets):
            if net == "tailbias":
                drawing.stack(position, middle, "poly", "m1")

    # BUSES AND PORT STUBS
    tailbias_y = n_top + RING + 0.45
    tail_y = tailbias_y + 0.7
    top = tail_y + 0.9
    right = n_right + RING + TAIL_HVI
    ends = {"tailbias": tailbias_y, "tail": tail_y, "auxtail": top - 0.25}
    for position, net in zip(columns, nets):
        column_strap(drawing, position, bottom_row - 0.02, row_top + 0.02)
        if net == "vdd":
            column_strap(drawing, position, base + SUPPLY_STRAP / 2, bottom_row)
        else:
            column_strap(drawing, position, row_top, ends[net])
            drawing.stack(position, ends[net], "m1", "m2")
    by_net = {net: [position for position, name in zip(columns, nets) if name == net] for net in TAIL_DRAIN.values()}
    drawing.wire("m2", [(min(by_net["tail"]), tail_y), (max(by_net["tail"]), tail_y)])
    for position in by_net["auxtail"]:
        drawing.box("m2", position - LINE / 2, top - 0.25, position + LINE / 2, top)
    centre = (columns[0] + columns[-1]) / 2
    tail_pins = [grid(centre - (length + SD) / 2), grid(centre + (length + SD) / 2)]
    for position in tail_pins:
        drawing.wire("m2", [(position, tail_y), (position, top - LINE / 2)])

    # tailbias from the diodes to XTN
    drain_y = device_y + tn_width - 0.25
    drawing.stack(tn_columns[1], drain_y, "m1", "m2")
    drawing.wire("m2", [(tn_columns[1], drain_y), (tn_columns[1], tailbias_y), (max(by_net["tailbias"]), tailbias_y)])

    # vref from XRP to the XRN diode
    rn_gate = sum(rn_edges[0]) / 2
    diode_y = device_y + rn_width + TAIL_REACH
    drawing.stack(rn_gate, diode_y, "poly", "m1")
    drawing.wire("m1", [(rn_gate, diode_y), (rn_columns[1], diode_y), (rn_columns[1], device_y + rn_width)])
    drawing.stack(rn_columns[1], diode_y, "m1", "m2")
    vref = rp_columns[0]
    column_strap(drawing, vref, row_top, tail_y)
    drawing.stack(vref, tail_y, "m1", "m2")
    drawing.wire("m2", [(rn_columns[1], diode_y), (rn_columns[1], tail_y), (vref, tail_y), (vref, top - LINE / 2)])

    # XRP sources, its dummy and vbp
    gate_y = rp_bottom - TAIL_REACH
    for source in rp_columns[1:]:
        column_strap(drawing, source, base + SUPPLY_STRAP / 2, rp_bottom)
    drawing.stack(sum(rp_edges[1]) / 2, gate_y, "poly", "m1")
    drawing.wire("m1", [(sum(rp_edges[1]) / 2, gate_y), (rp_columns[2], gate_y)])
    rp_gate = sum(rp_edges[0]) / 2
    drawing.stack(rp_gate, gate_y, "poly", "m1")
    drawing.wire("m1", [(rp_gate, gate_y), (x + 0.35, gate_y)])
    drawing.stack(x + 0.35, gate_y, "m1", "m2")
    drawing.wire("m2", [(x + LINE / 2, gate_y), (x + 0.35, gate_y)])

    # vbn
    tn_gate = sum(tn_edges[0]) / 2
    vbn_y = device_y - TAIL_REACH
    drawing.stack(tn_gate, vbn_y, "poly", "m2")
    drawing.wire("m2", [(tn_gate, vbn_y), (x + LINE / 2, vbn_y)])

    # SUPPLY STRAPS
    supply_strap(drawing, x + TAIL_HVI, base, p_right + RING, floor, y)
    drawing.box("m2", x, y, x + TAIL_HVI, floor)
    supply_strap(drawing, n_left - RING, base, n_right + RING, floor, y)
    drawing.box("m2", n_right + RING, y, right, floor)

    # THICK-OXIDE MARKER
    drawing.box("hvi", x, y, right, max(n_top, p_top) + RING + TAIL_HVI)

    pins = {
        "tail": [(position, top) for position in tail_pins],
        "auxtail": [(position, top) for position in by_net["auxtail"]],
        "vref": [(vref, top)],
        "vbn": [(x, vbn_y)],
        "vbp": [(x, gate_y)],
        "vdd": [((n_left + n_right) / 2, y), (right, base + SUPPLY_STRAP / 2)],
        "vss": [((p_left + p_right) / 2, y), (x, base + SUPPLY_STRAP / 2)],
    }
    pins = {net: [(grid(px), grid(py)) for px, py in points] for net, points in pins.items()}
    pins["bbox"] = tuple(grid(value) for value in (x, y, right, top))
    return pins


# SECOND STAGE
DRIVER_FINGERS = 8            # XMD
LOAD_FINGERS = 8              # XML

STAGE_CLEAR = 0.5             # diffusion to guard ring
DUMMY_CLEAR = 1.2             # diffusion to guard ring where the dummy gates are contacted
BAR = 0.5                     # gate bar poly height
BAR_GAP = 0.5                 # diffusion to gate bar
RESISTOR_CLEAR = 1.0          # resistor poly to ring and to other poly
HEAD = 2.2                    # resistor head beyond the body
SLOT = (2.0, 0.19)            # resistor licon slot, along and across the body
SLOT_SPACE = 0.52
STAGE_STRAP = 2.0             # out and vss straps
VDD_STRAP = 1.0
MIM_GAP = 1.5                 # between plates, clear of capm.2b without the shared met3
MIM_SURROUND = 0.14
BAND = 1.4                    # via3 band along a top plate's inner edge
ZERO_RISE = 1.8               # zero's via stack above the top capm edge, past the met3 spacing of 1.34


# PRIMITIVES
def finger_row(drawing, kind, left, bottom, width, length, count):
    """Equal fingers between two dummies: source and drain columns, dummy and finger gates, right edge."""
    assert count % 2 == 0, "an odd finger count puts a drain beside a dummy"
    columns, edges = drawing.mos(kind, left, bottom, width, [length] * (count + 2))
    sources = [columns[0], columns[-1]] + columns[1:count + 2:2]
    drains = columns[2:count + 1:2]
    dummies = [edges[0], edges[-1]]
    return sources, drains, dummies, edges[1:-1], columns[-1] + SD / 2


def gate_bar(drawing, gates, bottom):
    """Poly bar joining the finger gates, with licons along it under an li strap."""
    left, right = gates[0][0], gates[-1][1]
    middle = bottom + BAR / 2
    drawing.box("poly", left, bottom, right, bottom + BAR)
    drawing.box("npc", left - 0.1, bottom - 0.1, right + 0.1, bottom + BAR + 0.1)
    drawing.contacts("licon", left + 0.1, middle - 0.085, right - 0.1, middle + 0.085, 0.17, 0.5, 0.0)
    drawing.box("li", left + 0.02, middle - 0.165, right - 0.02, middle + 0.165)
    return middle


def extend_gates(drawing, gates, y1, y2):
    for left, right in gates:
        drawing.box("poly", left, y1, right, y2)


def dummy_gates(drawing, dummies, edge, ring_edge):
    """Dummy gates contacted beside the diffusion edge and tied on li to the guard ring."""
    side = 1 if ring_edge > edge else -1
    contact = edge + side * 0.55
    for left, right in dummies:
        middle = (left + right) / 2
        drawing.box("poly", left, edge, right, edge + side * 0.8)
        drawing.stack(middle, contact, "poly", "li")
        drawing.box("li", middle - 0.165, contact, middle + 0.165, ring_edge + side * RING / 2)


def poly_resistor(drawing, left, bottom, width, length):
    """p+ poly resistor along x, body of the given length between two contacted heads."""
    right = left + 2 * HEAD + length
    top = bottom + width
    middle = bottom + width / 2
    drawing.box("poly", left, bottom, right, top)
    drawing.box("polyres", left + HEAD, bottom, left + HEAD + length, top)
    drawing.box("rpm", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    drawing.box("psdm", left - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    drawing.box("npc", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    count = max(1, int((width - 0.16 + SLOT_SPACE) / (SLOT[1] + SLOT_SPACE)))
    span = count * SLOT[1] + (count - 1) * SLOT_SPACE
    heads = []
    for start in (left, right - HEAD):
        x1 = start + (HEAD - SLOT[0]) / 2
        for index in range(count):
            y1 = grid(middle - span / 2 + index * (SLOT[1] + SLOT_SPACE))
            drawing.box("licon", x1, y1, x1 + SLOT[0], y1 + SLOT[1])
        li = (x1 - 0.08, grid(middle - span / 2 - 0.08), x1 + SLOT[0] + 0.08, grid(middle + span / 2 + 0.08))
        drawing.box("li", *li)
        drawing.contacts("mcon", *li, 0.17, 0.19, 0.06)
        drawing.box("m1", li[0] - 0.03, li[1] - 0.03, li[2] + 0.03, li[3] + 0.03)
        heads.append((start + HEAD / 2, middle))
    return heads, right


def metal_strap(drawing, x1, y1, x2, y2, pitch=0.5):
    """met1 and met2 together, tied by via1 along the length."""
    drawing.box("m1", x1, y1, x2, y2)
    drawing.box("m2", x1, y1, x2, y2)
    drawing.contacts("via1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.15, pitch, 0.0)


# STAGE
def stage2(drawing, x, y):
    for name, number in RESISTOR_LAYERS.items():
        drawing.index.setdefault(name, drawing.layout.layer(*number))
    driver_w, driver_l = SIZE["MD"]
    load_w, load_l = SIZE["ML"]
    zero_w, zero_l = resistor("XRZ")
    caps = plates()
    driver_finger, load_finger = grid(driver_w / DRIVER_FINGERS), grid(load_w / LOAD_FINGERS)

    # MIM ARRAY
    # Bottom plates share one met3 sheet on out, which reaches right for its via2 column. Each top
    # plate takes its via3 band on the edge facing the middle gap, where one met4 sheet joins them
    # and climbs to zero's stack.
    plate_w = max(w for w, _ in caps)
    plate_l = max(l for _, l in caps)
    rows = math.ceil(len(caps) / 2)
    capm_left, capm_bottom = x + MIM_SURROUND, y + MIM_SURROUND
    capm_right = capm_left + 2 * plate_w + MIM_GAP
    capm_top = capm_bottom + rows * plate_l + (rows - 1) * MIM_GAP
    for index, (w, l) in enumerate(caps):
        column, row = index % 2, index // 2
        left = capm_left + column * (plate_w + MIM_GAP) + (plate_w - w if column == 0 else 0)
        bottom = capm_bottom + row * (plate_l + MIM_GAP)
        drawing.box("capm", left, bottom, left + w, bottom + l)
        band = (left + w - BAND, left + w - 0.14) if column == 0 else (left + 0.14, left + BAND)
        drawing.contacts("via3", band[0], bottom + 0.14, band[1], bottom + l - 0.14, 0.2, 0.2, 0.0)
    sheet_right = capm_right + 2.0
    drawing.box("m3", x, y, sheet_right, capm_top + MIM_SURROUND)

    gap_center = capm_left + plate_w + MIM_GAP / 2
    zero_y = grid(capm_top + ZERO_RISE)
    drawing.stack(gap_center, zero_y, "m2", "m4")
    drawing.box("m4", capm_left + plate_w - BAND - 0.07, capm_bottom + 0.07, capm_left + plate_w + MIM_GAP + BAND + 0.07,
                zero_y + 0.25)

    out_column = (capm_right + 0.66, capm_bottom + 0.26, capm_right + 1.66, capm_top - 0.26)
    drawing.contacts("via2", *out_column, 0.2, 0.2, 0.0)
    riser = (capm_right + 0.56, capm_right + 1.76)

    # DRIVER AND ZERO RESISTOR
    # XRZ lies under XMD's gate bar in the same substrate ring, its x head below the bar's first
    # contact and its zero head over the middle gap of the array.
    ring_left = x + 0.5 + RING
    driver_left = ring_left + STAGE_CLEAR
    driver_right = driver_left + (DRIVER_FINGERS + 2) * driver_l + (DRIVER_FINGERS + 3) * SD
    ring_bottom = grid(zero_y + 0.75) + RING
    resistor_bottom = ring_bottom + RESISTOR_CLEAR
    resistor_length = 2 * HEAD + zero_l
    resistor_left = max(ring_left + RESISTOR_CLEAR, grid(gap_center + HEAD / 2 - resistor_length))
    bar_bottom = grid(resistor_bottom + zero_w + RESISTOR_CLEAR)
    driver_bottom = bar_bottom + BAR + BAR_GAP
    driver_top = driver_bottom + driver_finger
    ring_top = driver_top + DUMMY_CLEAR
    ring_right = max(driver_right + STAGE_CLEAR, resistor_left + resistor_length + RESISTOR_CLEAR)

    sources, drains, dummies, gates, _ = finger_row(drawing, "n", driver_left, driver_bottom, driver_finger, driver_l,
                                                    DRIVER_FINGERS)
    extend_gates(drawing, gates, bar_bottom + BAR / 2, driver_bottom)
    x_bar = gate_bar(drawing, gates, bar_bottom)
    dummy_gates(drawing, dummies, driver_top, ring_top)
    drawing.ring("p", ring_left, ring_bottom, ring_right, ring_top)
    (x_head, zero_head), _ = poly_resistor(drawing, resistor_left, resistor_bottom, zero_w, zero_l)

    # vss on met2 over the row
    # The sources climb to a met2 strap across the middle of the fingers rather than down past the gate
    # bar, which leaves the bar and XRZ below it clear of supply metal.
    vss = (grid(driver_bottom + driver_finger / 2 - STAGE_STRAP / 2), grid(driver_bottom + driver_finger / 2 + STAGE_STRAP / 2))
    for column in sources:
        drawing.box("m1", column - 0.16, vss[0] + 0.05, column + 0.16, vss[1] - 0.05)
        drawing.contacts("via1", column - 0.16, vss[0] + 0.05, column + 0.16, vss[1] - 0.05, 0.15, 0.17, 0.085)
    drawing.box("m2", x, vss[0], ring_right + RING, vss[1])
    for side in (ring_left - RING / 2, ring_right + RING / 2):
        for level in (vss[0] + 0.4, (vss[0] + vss[1]) / 2, vss[1] - 0.4):
            drawing.stack(side, level, "li", "m2")

    # x to the gate bar and the resistor head
    first_gate = sum(gates[0]) / 2
    drawing.stack(first_gate, x_bar, "li", "m2")
    drawing.wire("m1", [(first_gate, x_bar), (first_gate, x_head[1]), (x_head[0], x_head[1])])
    drawing.box("m2", x, x_bar - LINE / 2, first_gate, x_bar + LINE / 2)

    # zero down to the array
    drawing.stack(zero_head[0], zero_head[1], "m1", "m2")
    drawing.wire("m2", [zero_head, (zero_head[0], zero_y), (gap_center, zero_y)])

    # OUT STAGE_STRAP
    out_bottom = ring_top + RING + 0.4
    out_top = out_bottom + STAGE_STRAP
    metal_strap(drawing, x, out_bottom, riser[1], out_top)
    drawing.box("m2", riser[0], out_column[1] - 0.1, riser[1], out_top)
    for column in drains:
        drawing.box("m1", column - 0.115, driver_top, column + 0.115, out_bottom + 0.1)

    # LOAD
    well_bottom = out_top + 0.4 + RING
    load_left = ring_left + STAGE_CLEAR
    load_bottom = well_bottom + DUMMY_CLEAR
    load_top = load_bottom + load_finger
    load_bar = load_top + BAR_GAP
    well_top = load_bar + BAR + 0.5
    sources, drains, dummies, gates, load_right = finger_row(drawing, "p", load_left, load_bottom, load_finger, load_l,
                                                             LOAD_FINGERS)
    well_right = load_right + STAGE_CLEAR
    extend_gates(drawing, gates, load_top, load_bar + BAR / 2)
    vbp_bar = gate_bar(drawing, gates, load_bar)
    dummy_gates(drawing, dummies, load_bottom, well_bottom)
    drawing.ring("n", ring_left, well_bottom, well_right, well_top)
    drawing.box("nwell", ring_left - RING - 0.33, well_bottom - RING - 0.33, well_right + RING + 0.33,
                well_top + RING + 0.33)
    for column in drains:
        drawing.box("m1", column - 0.115, out_top - 0.1, column + 0.115, load_bottom)
    for column in sources:
        drawing.box("m1", column - 0.115, load_top, column + 0.115, well_top + 0.1)

    # SUPPLIES AND BIAS
    hvi = (x, ring_bottom - RING - 0.5, max(ring_right, well_right) + RING + 0.5, well_top + RING + 0.5)
    right = max(sheet_right, hvi[2])
    drawing.contacts("mcon", ring_left - RING, well_top, well_right + RING, well_top + RING, 0.17, 0.19, 0.06)
    metal_strap(drawing, x, well_top, right, well_top + VDD_STRAP)
    vdd = well_top + VDD_STRAP / 2
    for gate in (gates[0], gates[-1]):
        drawing.stack(sum(gate) / 2, vbp_bar, "li", "m2")
    drawing.box("m2", x, vbp_bar - LINE / 2, right, vbp_bar + LINE / 2)

    # THICK-OXIDE MARKER
    drawing.box("hvi", *hvi)

    top = max(hvi[3], well_top + VDD_STRAP)
    pins = {
        "x": [(x, x_bar)],
        "out": [(x, (out_bottom + out_top) / 2)],
        "vbp": [(x, vbp_bar), (right, vbp_bar)],
        "vdd": [(x, vdd), (right, vdd)],
        "vss": [(x, (vss[0] + vss[1]) / 2)],
    }
    pins = {net: [(grid(px), grid(py)) for px, py in points] for net, points in pins.items()}
    pins["bbox"] = tuple(grid(value) for value in (x, y, right, top))
    return pins


# OFFSET TRIM
RUNG_PITCH = 1.0                   # resistor pitch
RUNG_HEAD = 2.16                   # poly beyond the body at each end
RUNG_SLOT = (0.19, 2.0)            # head licon
RUNG_SIDE_SPACE = 0.7              # end resistors to the ring
BELOW = 1.2                   # ring to the bottom heads, room for the fold link
ABOVE = 0.8                   # top heads to the ring
TAP_STRAP = 0.26                  # tap straps, m1
SELECT_ROUTE = 0.2                   # selector routes, m2
SELECT_ROW = 2.8                     # selector row pitch
FIRST_GAP = 2.52              # first level's top to the second level's diffusion
TRACK_A = 0.45                # offsetb line below a row's diffusion
TRACK_B = 1.15                # offset line below a row's diffusion
OFFSET_PITCH = 0.6
N_TO_P = 0.8                  # n-tap to p-tap, at least 0.76 for MV
TRIM_EDGE = 0.5                    # thick-oxide marker beyond the rings
BOTTOM, TOP = 0, 1


def generator():
    """cells/output_buffer_trim.py, loaded by path because cells/ is not a package."""
    spec = importlib.util.spec_from_file_location("trim_netlist", ROOT / "cells" / "output_buffer_trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def resistors():
    found = {}
    pattern = r"(?m)^(XRL\w+) (\S+) (\S+) (\S+) sky130_fd_pr__res_high_po_(\d+)p(\d+) l=(\S+)"
    for match in re.finditer(pattern, TEXT):
        found[match[1]] = {"nets": (match[2], match[3]), "w": float(f"{match[5]}.{match[6]}"), "l": float(match[7])}
    return found


def trim_devices():
    found = {}
    pattern = r"(?m)^(X(?:IP|IN|SL|SH)\w*) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__[np]fet_g5v0d10v5 w=(\S+) l=(\S+)"
    for match in re.finditer(pattern, TEXT):
        found[match[1]] = {"d": match[2], "g": match[3], "s": match[4], "w": float(match[6]), "l": float(match[7])}
    return found


GENERATOR = generator()
RESISTORS = resistors()
TRIM_DEVICES = trim_devices()


def chain():
    """Resistors in ladder order from vss to vref, each with its lower and upper node."""
    order = []
    for index in range(GENERATOR.RUNGS):
        low, high = GENERATOR.rung(index), GENERATOR.rung(index + 1)
        steps = [(low, "tapmid"), ("tapmid", high)] if index == GENERATOR.MIDDLE else [(low, high)]
        for lower, upper in steps:
            names = sorted(name for name, item in RESISTORS.items() if set(item["nets"]) == {lower, upper})
            order += [(name, lower, upper, index) for name in names]
    assert len(order) == len(RESISTORS), "ladder in the schematic is not one chain"
    return order


# ARRAY ORDER
def orient(positions):
    """Bottom and top net of every position, joined head to head wherever neighbours share a node."""
    sides, blocks = [], []
    for place, item in enumerate(positions):
        if item is None:
            sides.append(["vss", "vss"])
            blocks.append(None)
            continue
        _, lower, upper, _ = item
        joined = place and positions[place - 1] is not None
        if joined and sides[-1][TOP] in (lower, upper):
            top = sides[-1][TOP]
            sides.append([upper if top == lower else lower, top])
            blocks.append(blocks[-1])
        elif joined and sides[-1][BOTTOM] in (lower, upper):
            bottom = sides[-1][BOTTOM]
            sides.append([bottom, upper if bottom == lower else lower])
            blocks.append(blocks[-1])
        else:
            sides.append([lower, upper])
            blocks.append(place)

    def flip(block):
        for place, owner in enumerate(blocks):
            if owner == block:
                sides[place].reverse()

    # tapmid on the top heads, and every other block's shared node on the side it has in the main one
    middle = next(place for place, pair in enumerate(sides) if "tapmid" in pair)
    main = blocks[middle]
    if sides[middle][TOP] != "tapmid":
        flip(main)
    placed = {net: side for place, pair in enumerate(sides) if blocks[place] == main for side, net in enumerate(pair)}
    for block in sorted({owner for owner in blocks if owner not in (None, main)}):
        shared = [(side, net) for place, pair in enumerate(sides) if blocks[place] == block
                  for side, net in enumerate(pair) if net in placed]
        if shared and placed[shared[0][1]] != shared[0][0]:
            flip(block)
    return sides


def arrangement():
    """The chain folded once so that the tapped rungs sit in the middle of one row, a dummy at each end.

    Returns the positions, their nets by side and the fold node, which sits on the bottom heads at both
    ends of its link.
    """
    order = chain()
    first, last = GENERATOR.FIRST_TAP, GENERATOR.FIRST_TAP + GENERATOR.TAPS - 1
    low = [item for item in order if item[3] < first]
    taps = [item for item in order if first <= item[3] < last]
    high = [item for item in order if item[3] >= last]
    balance = (len(low) + len(high)) // 2
    for left in (balance, balance - 1, balance + 1, balance - 2, balance + 2):
        positions = [None] + low[len(low) - left:] + taps + high + low[:len(low) - left][::-1] + [None]
        sides = orient(positions)
        fold = GENERATOR.rung(first - left)
        ends = [place for place, pair in enumerate(sides) if positions[place] and fold in pair]
        if all(sides[place][BOTTOM] == fold for place in ends):
            return positions, sides, fold
    raise ValueError("no fold leaves its link on the bottom heads")


def head_groups(sides):
    """Runs of neighbouring heads on one net, per side: (net, first, last)."""
    found = {BOTTOM: [], TOP: []}
    for side in (BOTTOM, TOP):
        start = 0
        for place in range(1, len(sides) + 1):
            if place == len(sides) or sides[place][side] != sides[start][side]:
                found[side].append((sides[start][side], start, place - 1))
                start = place
    return found


# LADDER
def ladder_contact(drawing, x, y, bottom="li", top="m1"):
    """Cuts from li or m1 up to m1 or m2 at (x, y), the via1 pads narrowed to 0.26 across."""
    if bottom == "li":
        drawing.square("li", x, y, 0.33)
        drawing.square("mcon", x, y, 0.17)
        drawing.square("m1", x, y, 0.32)
    if top == "m2":
        drawing.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        drawing.square("via1", x, y, 0.15)
        drawing.box("m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def ladder(drawing, x, y):
    positions, sides, fold = arrangement()
    rungs = [RESISTORS[item[0]] for item in positions if item]
    width, length = rungs[0]["w"], rungs[0]["l"]
    assert all(item["w"] == width and item["l"] == length for item in rungs), "rungs differ in size"
    inner = (x + TRIM_EDGE + RING, y + TRIM_EDGE + RING)
    left = inner[0] + RUNG_SIDE_SPACE
    bottom = inner[1] + BELOW
    top = grid(bottom + 2 * RUNG_HEAD + length)
    right = grid(left + (len(positions) - 1) * RUNG_PITCH + width)
    heads = {BOTTOM: (bottom, grid(bottom + RUNG_HEAD)), TOP: (grid(top - RUNG_HEAD), top)}

    def column(place):
        return grid(left + place * RUNG_PITCH)

    def slot(place):
        start = grid(column(place) + (width - RUNG_SLOT[0]) / 2)
        return start, grid(start + RUNG_SLOT[0])

    def gap(place):
        return grid(column(place) + (RUNG_PITCH + width) / 2)

    # resistors, dummies included
    # POLYRES covers exactly the body. Magic reads the body 0.08 um short at each end and adds 0.16 back,
    # so a longer marker would extract a longer rung.
    for place in range(len(positions)):
        x1 = column(place)
        drawing.box("poly", x1, bottom, x1 + width, top)
        drawing.box("polyres", x1, heads[BOTTOM][1], x1 + width, heads[TOP][0])
        x1, x2 = slot(place)
        for y1, y2 in heads.values():
            drawing.box("licon", x1, grid(y1 + (RUNG_HEAD - RUNG_SLOT[1]) / 2), x2, grid(y2 - (RUNG_HEAD - RUNG_SLOT[1]) / 2))
    drawing.box("rpm", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    drawing.box("npc", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    # head to head joints on li
    found = head_groups(sides)
    for side, runs in found.items():
        y1, y2 = heads[side]
        for net, start, end in runs:
            x1, x2 = slot(start)[0], slot(end)[1]
            if start == 0:
                x1 = inner[0]
            if end == len(positions) - 1:
                x2 = grid(right + RUNG_SIDE_SPACE)
            drawing.box("li", x1, y1, x2, y2)

    # tap points
    # A strap from the bottom heads runs up over a gap that is open on the top heads.
    points = {}
    for side, runs in found.items():
        joined = {place for _, first, last in found[1 - side] for place in range(first, last)}
        for net, start, end in runs:
            if net == "vref":
                points[net] = (grid(column(start) + width / 2), side)
            elif net.startswith("tap"):
                gaps = [place for place in range(start, end) if net == "tapmid" or place not in joined]
                place = min(gaps or range(start, end), key=lambda candidate: abs(2 * candidate - start - end + 1))
                points[net] = (gap(place), side)
    contact_y = {BOTTOM: grid(heads[BOTTOM][1] - 0.4), TOP: grid(heads[TOP][1] - 0.4)}

    # fold link along the bottom heads
    link_y = grid(bottom - 0.6)
    ends = [grid(column(place) + width / 2) for place, pair in enumerate(sides) if positions[place] and fold in pair]
    for end_x in ends:
        ladder_contact(drawing, end_x, grid(bottom + 0.4))
        drawing.wire("m1", [(end_x, grid(bottom + 0.4)), (end_x, link_y)])
    drawing.wire("m1", [(ends[0], link_y), (ends[-1], link_y)])

    # substrate ring
    outer_right = grid(right + RUNG_SIDE_SPACE)
    outer_top = grid(top + ABOVE)
    drawing.ring("p", inner[0], inner[1], outer_right, outer_top)
    drawing.box("psdm", x + TRIM_EDGE - 0.125, y + TRIM_EDGE - 0.125, outer_right + RING + 0.125, outer_top + RING + 0.125)

    return {"points": points, "contact_y": contact_y, "right": grid(outer_right + RING + TRIM_EDGE),
            "tap_top": grid(outer_top + RING)}


# SELECTOR PRIMITIVES
def vertical_nmos(drawing, x, y, width, length):
    """Diffusion column centred at x from y up, with one horizontal gate. Returns the source and drain y."""
    height = grid(2 * SD + length)
    drawing.box("diff", grid(x - width / 2), y, grid(x + width / 2), grid(y + height))
    ends = (grid(y + SD / 2), grid(y + height - SD / 2))
    for end in ends:
        drawing.square("licon", x, end, 0.17)
        drawing.box("li", x - 0.165, end - 0.085, x + 0.165, end + 0.085)
        drawing.square("mcon", x, end, 0.17)
        drawing.square("m1", x, end, 0.32)
    return ends


def lift(drawing, x, y1, y2):
    """Contacts from a diffusion column's li up to m1."""
    drawing.contacts("mcon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.19, 0.04)
    drawing.box("m1", x - 0.115, y1 - 0.02, x + 0.115, y2 + 0.02)


def gate_contact(drawing, left, right, diffusion_bottom, line_y):
    """Gate poly carried down from its diffusion to a contact on a gate line."""
    drawing.box("poly", left, grid(line_y - 0.25), right, diffusion_bottom)
    drawing.stack(grid((left + right) / 2), line_y, "poly", "m1")


# SELECTOR
def selector(drawing, array):
    points = array["points"]
    bits = GENERATOR.BITS
    pairs = [(TRIM_DEVICES[f"XSL0_{index:02d}"], TRIM_DEVICES[f"XSH0_{index:02d}"]) for index in range(GENERATOR.TAPS // 2)]
    width, length = pairs[0][0]["w"], pairs[0][0]["l"]
    assert all((item["w"], item["l"]) == (width, length) for pair in pairs for item in pair), "first level differs"
    height = grid(2 * SD + length)
    base = array["tap_top"]
    near_y = grid(base + 0.6)
    far_y = grid(near_y + height + 0.5)
    first_row = grid(far_y + height + FIRST_GAP)
    rows = [grid(first_row + (bit - 1) * SELECT_ROW) for bit in range(bits)]
    routes = {}
    extent = []

    # FIRST LEVEL
    # Switches to odd taps sit in the row nearer the ladder and those to even taps above them, each right
    # over its own tap, so that every strap runs straight up. Each row's gate is one poly strip.
    drains, strips = {}, {}
    for far, row_y, members in ((False, near_y, [high for _, high in pairs]), (True, far_y, [low for low, _ in pairs])):
        xs = [points[device["s"]][0] for device in members]
        for device, tap_x in zip(members, xs):
            source_y, drain_y = vertical_nmos(drawing, tap_x, row_y, width, length)
            start = array["contact_y"][points[device["s"]][1]]
            ladder_contact(drawing, tap_x, start)
            drawing.box("m1", tap_x - TAP_STRAP / 2, start, tap_x + TAP_STRAP / 2, source_y)
            drains[device["s"]] = (tap_x, drain_y)
        gate_y = grid(row_y + SD + length / 2)
        first, last = grid(min(xs) - width / 2 - 0.13), grid(max(xs) + width / 2 + 0.13)
        drawing.box("poly", first, grid(gate_y - length / 2), last, grid(gate_y + length / 2))
        strips[members[0]["g"]] = {"y": gate_y, "length": length, "start": first, "far": far}
        extent += [first, last]
    drawing.box("nsdm", min(x for x, _ in drains.values()) - width / 2 - 0.125, near_y - 0.125,
                max(x for x, _ in drains.values()) + width / 2 + 0.125, far_y + height + 0.125)
    for low, high in pairs:
        (low_x, low_y), (high_x, high_y) = drains[low["s"]], drains[high["s"]]
        drawing.wire("m1", [(high_x, high_y), (high_x, low_y), (low_x, low_y)], 0.23)
        ladder_contact(drawing, low_x, low_y, "m1", "m2")
        routes[low["d"]] = (low_x, low_y)

    # HIGHER LEVELS
    # The last pair is placed with its low gate under tapmid's riser, which passes between that
    # pair's source and drain pads.
    middle = points["tapmid"][0]
    inputs = [low["d"] for low, _ in pairs]
    gates = {}
    for bit in range(1, bits):
        row_y = rows[bit]
        outputs = []
        for index in range(len(inputs) // 2):
            low = TRIM_DEVICES[f"XSL{bit}_{index:02d}"]
            high = TRIM_DEVICES[f"XSH{bit}_{index:02d}"]
            low_in, high_in = routes[low["s"]], routes[high["s"]]
            if bit == bits - 1:
                start = grid(middle - SD - low["l"] / 2)
            else:
                start = grid((low_in[0] + high_in[0]) / 2 - 1.5 * SD - low["l"])
            sources, edges = drawing.mos("n", start, row_y, low["w"], [low["l"], high["l"]])
            contact_y = grid(row_y + low["w"] / 2)
            for column in sources:
                ladder_contact(drawing, column, contact_y, "m1", "m2")
            for column, (from_x, from_y) in ((sources[0], low_in), (sources[2], high_in)):
                jog_y = grid(from_y + 0.55)
                drawing.wire("m2", [(from_x, from_y), (from_x, jog_y), (column, jog_y), (column, contact_y)], SELECT_ROUTE)
            gate_contact(drawing, *edges[0], row_y, grid(row_y - TRACK_A))
            gate_contact(drawing, *edges[1], row_y, grid(row_y - TRACK_B))
            gates.setdefault(low["g"], []).append(grid(sum(edges[0]) / 2))
            gates.setdefault(high["g"], []).append(grid(sum(edges[1]) / 2))
            routes[low["d"]] = (sources[1], contact_y)
            extent += [start, sources[2] + SD / 2]
            outputs.append(low["d"])
        inputs = outputs
    return {"rows": rows, "strips": strips, "gates": gates, "select": routes[inputs[0]],
            "right": grid(max(extent) + 1.0), "bottom": base}


def inverters(drawing, tree, first_tap):
    """One inverter at the left end of every row, the PMOS in one n-well."""
    rows = tree["rows"]
    bits = GENERATOR.BITS
    pmos = [TRIM_DEVICES[f"XIP{bit}"] for bit in range(bits)]
    nmos = [TRIM_DEVICES[f"XIN{bit}"] for bit in range(bits)]
    far_contact = grid(first_tap - 1.3)
    near_contact = grid(far_contact - 0.8)
    tap_right = grid(near_contact - 0.25 - 0.5)
    tap_left = grid(tap_right - RING)
    n_left = grid(tap_left - 0.5 - 2 * SD - max(item["l"] for item in nmos))
    ring_right = grid(n_left - 0.34 - 0.33 - 0.1 - RING)
    p_right = grid(ring_right - 0.5)
    p_left = grid(p_right - 2 * SD - max(item["l"] for item in pmos))
    ring_left = grid(p_left - 0.5)
    well_left = grid(ring_left - RING - 0.33)
    offsets = [grid(well_left - 0.5 - (bits - 1 - bit) * OFFSET_PITCH) for bit in range(bits)]
    ring_bottom = grid(rows[0] - TRACK_B - 0.25 - 0.35)
    assert ring_bottom - RING - tree["bottom"] >= N_TO_P, "n-ring too near the ladder ring"
    ring_top = grid(rows[-1] + max(item["w"] for item in pmos) + 0.13 + 0.35)

    lines = {}
    for bit, row_y in enumerate(rows):
        p_columns, p_edges = drawing.mos("p", p_left, row_y, pmos[bit]["w"], [pmos[bit]["l"]], metal=False)
        n_columns, n_edges = drawing.mos("n", n_left, row_y, nmos[bit]["w"], [nmos[bit]["l"]], metal=False)
        line_a, line_b = grid(row_y - TRACK_A), grid(row_y - TRACK_B)
        gate_contact(drawing, *p_edges[0], row_y, line_b)
        gate_contact(drawing, *n_edges[0], row_y, line_b)

        # supplies on li, output down to its line
        p_middle = grid(row_y + pmos[bit]["w"] / 2)
        drawing.box("li", ring_left - 0.05, p_middle - 0.085, p_columns[0] + 0.085, p_middle + 0.085)
        n_middle = grid(row_y + nmos[bit]["w"] / 2)
        drawing.box("li", n_columns[1] - 0.085, n_middle - 0.085, tap_left + 0.05, n_middle + 0.085)
        lift(drawing, p_columns[1], row_y, row_y + pmos[bit]["w"])
        lift(drawing, n_columns[0], row_y, row_y + nmos[bit]["w"])
        drawing.wire("m1", [(p_columns[1], row_y), (p_columns[1], line_a)], 0.23)
        drawing.wire("m1", [(n_columns[0], row_y), (n_columns[0], line_a)], 0.23)
        lines[pmos[bit]["d"]] = (line_a, p_columns[1])
        lines[pmos[bit]["g"]] = (line_b, offsets[bit])
        ladder_contact(drawing, offsets[bit], line_b, "m1", "m2")

    # gate lines out to the tree
    # The first level's strips end in a poly spur up or down to their line, the far strip's nearer the tree.
    for net, (line_y, start) in lines.items():
        if net in tree["strips"]:
            strip = tree["strips"][net]
            end = far_contact if strip["far"] else near_contact
            low, high = grid(strip["y"] - strip["length"] / 2), grid(strip["y"] + strip["length"] / 2)
            drawing.box("poly", end - 0.25, min(low, line_y - 0.25), end + 0.25, max(high, line_y + 0.25))
            drawing.box("poly", end, low, strip["start"], high)
            drawing.stack(end, line_y, "poly", "m1")
            drawing.wire("m1", [(start, line_y), (end, line_y)])
        else:
            drawing.wire("m1", [(start, line_y), (max(tree["gates"][net]), line_y)])

    # n-well and its vdd ring
    drawing.ring("n", ring_left, ring_bottom, ring_right, ring_top)
    drawing.box("nwell", well_left, ring_bottom - RING - 0.33, ring_right + RING + 0.33, ring_top + RING + 0.33)
    return {"offsets": offsets, "lines": [lines[item["g"]][0] for item in pmos], "tap": (tap_left, tap_right),
            "left": grid(offsets[0] - 0.5), "ring_top": grid(ring_top + RING),
            "vdd": (grid((ring_left + ring_right) / 2), grid(ring_top + RING / 2))}


# PART
def trim(drawing, x, y):
    for name, number in RESISTOR_LAYERS.items():
        drawing.index.setdefault(name, drawing.layout.layer(*number))
    array = ladder(drawing, x, y)
    tree = selector(drawing, array)
    first = min(point[0] for net, point in array["points"].items() if net.startswith("tap") and net != "tapmid")
    left = inverters(drawing, tree, first)

    # selector substrate ring on the ladder ring's top side
    base = array["tap_top"]
    inner_left, inner_right = left["left"], grid(tree["right"])
    inner_top = grid(left["ring_top"] + N_TO_P)
    for box in ((inner_left - RING, base, inner_left, inner_top), (inner_right, base, inner_right + RING, inner_top),
                (inner_left - RING, inner_top, inner_right + RING, inner_top + RING),
                (left["tap"][0], base, left["tap"][1], inner_top)):
        drawing.tap("p", *box, metal=False)
    top = grid(inner_top + RING + TRIM_EDGE)
    right = array["right"]

    # pins
    pins = {}

    def rise(net, px, py, bottom="li"):
        ladder_contact(drawing, px, py, bottom, "m2")
        drawing.box("m2", px - SELECT_ROUTE / 2, py, px + SELECT_ROUTE / 2, top)
        pins[net] = [(px, top)]

    rise("tapmid", array["points"]["tapmid"][0], array["contact_y"][TOP])
    select_x, select_y = tree["select"]
    spread = grid(select_x + 1.2)
    drawing.wire("m2", [(select_x, select_y), (select_x, select_y + 0.7), (spread, select_y + 0.7)], SELECT_ROUTE)
    drawing.box("m2", spread - SELECT_ROUTE / 2, select_y + 0.7, spread + SELECT_ROUTE / 2, top)
    pins["select"] = [(spread, top)]
    rise("vref", array["points"]["vref"][0], array["contact_y"][TOP])
    rise("vdd", *left["vdd"])
    rise("vss", grid(inner_right - 1.0), grid(inner_top + RING / 2))
    for bit, (offset_x, line_y) in enumerate(zip(left["offsets"], left["lines"])):
        drawing.box("m2", offset_x - SELECT_ROUTE / 2, y, offset_x + SELECT_ROUTE / 2, line_y)
        pins[f"offset{bit}"] = [(offset_x, y)]

    # thick-oxide marker over the whole part
    drawing.box("hvi", x, y, right, top)
    pins["bbox"] = (x, y, right, top)
    return pins


# BLOCK
TRIM_TOP_GAP = 4.34           # trim to input stage: select, tapmid and vref on met3
STAGE2_X, STAGE2_Y = 93.5, 38.0
GAP_VREF, GAP_X, GAP_BIAS = 90.7, 91.7, 92.7  # met2 lines between the input stage and the second stage


def place(drawing, draw, x, y, mirror=False):
    """Draws a part into a cell of its own, places it at (x, y), upside down if mirror, and flattens it."""
    top = drawing.cell
    drawing.cell = drawing.layout.create_cell("part")
    pins = draw(drawing)
    part, drawing.cell = drawing.cell, top
    x1, y1, x2, y2 = pins.pop("bbox")
    trans = db.DCplxTrans(1, 0, mirror, x - x1, y + y2 if mirror else y - y1)
    top.insert(db.DCellInstArray(part.cell_index(), trans))
    top.flatten(1, True)
    moved = {net: [trans * db.DPoint(*point) for point in points] for net, points in pins.items()}
    moved = {net: [(grid(point.x), grid(point.y)) for point in points] for net, points in moved.items()}
    corners = [trans * db.DPoint(x1, y1), trans * db.DPoint(x2, y2)]
    moved["bbox"] = (min(p.x for p in corners), min(p.y for p in corners), max(p.x for p in corners),
                     max(p.y for p in corners))
    return moved


def route(drawing, points, layers):
    """A met2 and met3 path: layers[i] carries the segment from points[i] to points[i + 1], vias at each change."""
    for (start, end), layer in zip(zip(points, points[1:]), layers):
        drawing.wire(layer, [start, end], LINE if layer == "m2" else 0.3)
    for point, (before, after) in zip(points[1:-1], zip(layers, layers[1:])):
        if before != after:
            drawing.stack(*point, min(before, after), max(before, after))


def main():
    drawing = Drawing("output_buffer")
    trim_pins = place(drawing, lambda d: trim(d, 0.0, 0.0), 0.0, 0.0)
    bottom = trim_pins["bbox"][3]
    y_in = bottom + TRIM_TOP_GAP
    stage = place(drawing, input_stage, 0.0, y_in)
    in_top = stage["bbox"][3]
    tails_y = in_top + 2.8
    tail_pins = place(drawing, lambda d: tails(d, 0.0, 0.0), 0.0, tails_y, mirror=True)
    second = place(drawing, lambda d: stage2(d, 0.0, 0.0), STAGE2_X, STAGE2_Y)

    # trim to the auxiliary pair and the ladder reference
    vref_x = trim_pins["vref"][0][0]
    line = {"vref": bottom + 0.64, "select": bottom + 1.44, "tapmid": bottom + 2.24}
    for net in ("select", "tapmid"):
        start, end = trim_pins[net][0], stage[net][0]
        route(drawing, [start, (start[0], line[net]), (end[0], line[net]), end], ["m2", "m3", "m2"])
    over = in_top + 0.6
    # vref leaves the trim under the second stage on met2, clear of the MIM's bottom plate
    route(drawing, [trim_pins["vref"][0], (vref_x, line["vref"]), (GAP_VREF, line["vref"]), (GAP_VREF, over),
                    (tail_pins["vref"][0][0], over), tail_pins["vref"][0]], ["m2", "m2", "m2", "m3", "m2"])

    # tail currents
    for net, height in (("tail", over + 0.7), ("auxtail", over + 1.4)):
        start, end = stage[net][0], tail_pins[net][0]
        route(drawing, [start, (start[0], height), (end[0], height), end], ["m2", "m3", "m2"])

    # x to the second stage
    x_pin, x_stage = stage["x"][0], second["x"][0]
    route(drawing, [x_pin, (GAP_X, x_pin[1]), (GAP_X, x_stage[1]), x_stage], ["m3", "m2", "m2"])

    # bias from the tails' edge to the second stage
    vbp = tail_pins["vbp"][0]
    high = tail_pins["bbox"][3] + 1.5
    route(drawing, [(vbp[0] + 0.4, vbp[1]), (vbp[0] + 0.4, high), (GAP_BIAS, high), (GAP_BIAS, second["vbp"][0][1]),
                    second["vbp"][0]], ["m3", "m3", "m2", "m2"])
    drawing.stack(vbp[0] + 0.4, vbp[1], "m2", "m3")

    # SUPPLIES
    # One met4 spine a supply, from the trim's pins up to the second stage's vdd strap, with stacks onto
    # each part's straps.
    vdd_x, vss_x = trim_pins["vdd"][0][0], trim_pins["vss"][0][0]
    start = bottom + 0.34
    vss_top = tail_pins["bbox"][3] + 0.73
    vdd_top = second["vdd"][0][1]
    drawing.wire("m4", [(vdd_x, start), (vdd_x, vdd_top), (second["vdd"][0][0] + 1.5, vdd_top)], 2.0)
    drawing.wire("m4", [(vss_x, start), (vss_x, vss_top)], 2.0)
    for net, x in (("vdd", vdd_x), ("vss", vss_x)):
        drawing.wire("m2", [trim_pins[net][0], (x, start)])
        drawing.stack(x, start, "m2", "m4")
    drawing.stack(stage["vdd"][0][0], stage["vdd"][0][1] - 4.85, "m1", "m4")
    drawing.stack(vdd_x, tail_pins["vdd"][1][1], "m2", "m4")
    drawing.stack(second["vdd"][0][0] + 1.5, vdd_top, "m2", "m4")
    drawing.stack(vss_x, stage["vss"][0][1], "m1", "m4")
    tails_vss = tail_pins["vss"][0]
    route(drawing, [tails_vss, (tails_vss[0], vss_top), (vss_x, vss_top)], ["m2", "m3"])
    drawing.stack(vss_x, vss_top, "m3", "m4")
    stage_vss = second["vss"][0]
    route(drawing, [(stage_vss[0] + 0.5, stage_vss[1]), (vss_x, stage_vss[1])], ["m3"])
    drawing.stack(stage_vss[0] + 0.5, stage_vss[1], "m2", "m3")
    drawing.stack(vss_x, stage_vss[1], "m3", "m4")

    # PORTS
    labels = [("m1", stage["inp"][0], "inp"), ("m3", stage["inn"][0], "inn"), ("m4", (vdd_x, start + 0.5), "vdd"),
              ("m4", (vss_x, start + 0.5), "vss"), ("m2", (second["out"][0][0] + 0.5, second["out"][0][1]), "out"),
              ("m2", (0.1, tail_pins["vbn"][0][1]), "vbn"), ("m2", (0.1, vbp[1]), "vbp")]
    labels += [("m2", (trim_pins[f"offset{bit}"][0][0], 0.1), f"offset{bit}") for bit in range(5)]
    for layer, (x, y), name in labels:
        drawing.label(layer, x, y, name)

    # THICK-OXIDE MARKER OVER THE BLOCK
    bound = drawing.cell.dbbox()
    drawing.box("hvi", bound.left, bound.bottom, bound.right, bound.top)

    drawing.save(OUTPUT)
    print(f"{OUTPUT}: {bound.width():.2f} x {bound.height():.2f} um")


if __name__ == "__main__":
    main()
