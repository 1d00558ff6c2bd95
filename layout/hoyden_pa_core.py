"""Draws the switched banks and the power stage of hoyden-pa from SKY130 layers with klayout.db."""

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# nfet fingers
SOURCE_DRAIN = 0.29
GATE_LENGTH = 0.15
FINGER_PITCH = SOURCE_DRAIN + GATE_LENGTH
DEVICE_GAP = 0.6

# resistor and trunk columns
COLUMN = 1.5
TRUNK = 0.5
HEAD = 2.0


def snap(value, grid=0.005):
    return round(value / grid) * grid


class Sheet:
    """Boxes on named layers of one cell, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.shapes = {key: self.cell.shapes(layout.layer(*pair)) for key, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes[layer].insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))
        self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """An array of square cuts centred in a box; returns their number."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def array(self, cut, x0, y0, x1, y1):
        """As many cuts of one level as the box holds inside both metals' enclosures."""
        size, space, inset = CUTS[cut]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        return self.cuts(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)

    def stack(self, x0, y0, x1, y1, low, high):
        """Metal on every level from low to high over one box, joined by full cut arrays.
        Returns the cut count of each level."""
        order = ["met1", "met2", "met3", "met4"]
        counts = {}
        for lower, upper in zip(order[order.index(low):order.index(high)], order[order.index(low) + 1:order.index(high) + 1]):
            self.box(lower, x0, y0, x1, y1)
            self.box(upper, x0, y0, x1, y1)
            counts[VIA_BETWEEN[lower]] = self.array(VIA_BETWEEN[lower], x0, y0, x1, y1)
        return counts

    def via1(self, x, y, width=TRUNK, height=0.5):
        """met1 to met2 on a trunk, a full array of cuts."""
        self.box("met1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.box("met2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        return self.array("via", x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via2(self, x, y, width=TRUNK, height=0.6):
        self.box("met2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.box("met3", x - max(width, 0.6) / 2, y - height / 2, x + max(width, 0.6) / 2, y + height / 2)
        return self.array("via2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via3(self, x, y, width=0.7, height=0.7):
        self.box("met3", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.box("met4", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        return self.array("via3", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# met3 cleared around an island where a bus climbs through another net's plate (wide met3 spacing)
WINDOW = 0.45
# cut size, space and the inset that keeps both metals' enclosures
CUTS = {"mcon": (0.17, 0.19, 0.06), "via": (0.15, 0.17, 0.085), "via2": (0.2, 0.2, 0.1), "via3": (0.2, 0.2, 0.1)}
VIA_BETWEEN = {"met1": "via", "met2": "via2", "met3": "via3"}


# Netlist parameters

def subckt_params(path, name):
    """The .param values of one subcircuit, evaluated in order as ngspice does."""
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SystemExit(f"{path}: no subcircuit {name}")
    values = {}
    functions = {"sqrt": math.sqrt, "floor": math.floor, "max": max, "min": min, "abs": abs}
    for line in body[0].splitlines():
        if not line.lower().startswith(".param"):
            continue
        for key, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
            values[key] = float(eval(expression.strip("{}"), {"__builtins__": {}}, functions | values))
    return values


def bank_sizes(path, name):
    """Finger counts and widths of one bank cell and its resistor lengths, from its netlist."""
    p = subckt_params(path, f"{name}_cell")
    levels = {}
    for level in ("top", "mid", "low"):
        fingers = int(p[f"nf{level}"])
        levels[level] = {"nf": fingers, "wf": snap(p[f"wd{level}"] / fingers)}
    resistors = {
        "rgtop": p["lgtop"], "rgmid": p["lgmid"], "rglow": p["lglow"],
        "rbtop": p["lbody"], "rbmid": p["lbody"], "rblow": p["lbody"],
        "rdtop": p["lds"], "rdmid": p["lds"], "rdlow": p["lds"], "rdnw": p["ldnw"],
    }
    fixed = re.search(r"^xfixed\s.*\bw=([\d.]+)", Path(path).read_text(), re.M | re.I)
    return {"side": snap(p["side"]), "levels": levels, "resistors": {k: snap(v) for k, v in resistors.items()},
            "fixed": snap(float(fixed[1])) if fixed else 0}


# Devices

def nfet(sheet, x, y, nf, wf, gate_to, drain_to=None, source_to=None, implant="nsdm", bus=0.5, strap=False, ext=0.0):
    """Fingers along x, drains up to a met1 bus above, sources down to one below, gate strap below
    the channel taken left on met1. A bus reaches a trunk at drain_to or source_to, or stays over the
    device. With strap, met2 doubles every source and drain strip and both buses, joined by via1
    along them. ext lengthens the gate strap's contact to the left. Returns the gate's centre line
    and the boxes and cut counts of the two buses."""
    width = nf * FINGER_PITCH + SOURCE_DRAIN
    sheet.box("diff", x, y, x + width, y + wf)
    sheet.box(implant, x - 0.125, y - 0.125, x + width + 0.125, y + wf + 0.125)
    low = 0.85 + bus

    # gates and strap
    last = x + width - SOURCE_DRAIN
    for finger in range(nf):
        gx = x + SOURCE_DRAIN + finger * FINGER_PITCH
        sheet.box("poly", gx, y - 0.6, gx + GATE_LENGTH, y + wf + 0.13)
    sheet.box("poly", x - 1.0 - ext, y - 0.6, last, y - 0.13)
    count = int((last - 0.05 - (x - 0.95 - ext) - 0.17) / 0.34) + 1
    for step in range(count):
        cx = x - 0.95 - ext + step * 0.34
        sheet.box("licon", cx, y - 0.45, cx + 0.17, y - 0.28)
    sheet.box("npc", x - 1.05 - ext, y - 0.55, last + 0.05, y - 0.18)
    sheet.box("li", x - 1.03 - ext, y - 0.45, x - 0.95 - ext + (count - 1) * 0.34 + 0.25, y - 0.28)
    gate_cuts = sheet.cuts("mcon", x - 0.95 - ext, y - 0.45, x - 0.78, y - 0.28, 0.17, 0.19)
    sheet.box("met1", gate_to - 0.25, y - 0.51, x - 0.72, y - 0.22)

    # source and drain strips
    rows = int((wf - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    cuts = int((wf - 0.2 - 0.17) / 0.36 + 1e-6) + 1
    li_top = max(0.06 + (rows - 1) * 0.34 + 0.25, 0.27 + (cuts - 1) * 0.36)
    mcons = {"drain": 0, "source": 0}
    vias = {"drain": 0, "source": 0}
    for strip in range(nf + 1):
        sx = x + strip * FINGER_PITCH
        for row in range(rows):
            sheet.box("licon", sx + 0.06, y + 0.06 + row * 0.34, sx + 0.23, y + 0.23 + row * 0.34)
        sheet.box("li", sx + 0.06, y - 0.02, sx + 0.23, y + li_top)
        for row in range(cuts):
            sheet.box("mcon", sx + 0.06, y + 0.1 + row * 0.36, sx + 0.23, y + 0.27 + row * 0.36)
        top = y + 0.27 + (cuts - 1) * 0.36 + 0.06
        side = "drain" if strip % 2 else "source"
        mcons[side] += cuts
        if side == "drain":
            strip_box = (sx + 0.015, y + 0.04, sx + 0.275, y + wf + 0.3 + bus)
        else:
            strip_box = (sx + 0.015, y - low, sx + 0.275, top)
        sheet.box("met1", *strip_box)
        if strap:
            sheet.box("met2", *strip_box)
            # cuts along the strip over the diffusion; the bus has its own
            reach_top = y + wf - 0.1 if side == "drain" else top - 0.1
            vias[side] += sheet.cuts("via", sx + 0.07, y + 0.1, sx + 0.22, reach_top, 0.15, 0.17)
    drain_box = (x, y + wf + 0.3, x + width, y + wf + 0.3 + bus)
    source_box = (x, y - low, x + width, y - 0.85)
    for box, to in ((drain_box, drain_to), (source_box, source_to)):
        sheet.box("met1", *box)
        if to is not None:
            sheet.box("met1", min(box[0], to - 0.25), box[1], max(box[2], to + 0.25), box[3])
    return {"gate": y - 0.365, "drain": drain_box, "source": source_box, "mcon": mcons, "strip_via": vias,
            "gate_mcon": gate_cuts, "strips": {"drain": (nf + 1) // 2, "source": nf // 2 + 1}}


def nfet_height(wf, bus=0.5):
    return wf + 2 * bus + 1.15 + DEVICE_GAP


def tap_ring(sheet, x0, y0, x1, y1, kind):
    """A ring of p or n tap, 0.29 um wide, its inner edge on the box."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0 - 0.29, y0 - 0.29, x1 + 0.29, y0), (x0 - 0.29, y1, x1 + 0.29, y1 + 0.29),
             (x0 - 0.29, y0, x0, y1), (x1, y0, x1 + 0.29, y1)]
    for side in sides:
        tap_strip(sheet, *side, implant)
    for x in (x0 - 0.23, x1 + 0.06):
        sheet.box("li", x, y0 - 0.06, x + 0.17, y0 + 0.02)
        sheet.box("li", x, y1 - 0.02, x + 0.17, y1 + 0.06)


def tap_strip(sheet, x0, y0, x1, y1, implant):
    sheet.box("tap", x0, y0, x1, y1)
    sheet.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = x1 - x0 > y1 - y0
    if horizontal:
        cy = (y0 + y1) / 2
        sheet.cuts("licon", x0 + 0.1, cy - 0.085, x1 - 0.1, cy + 0.085, 0.17, 0.33)
        sheet.box("li", x0 + 0.02, cy - 0.085, x1 - 0.02, cy + 0.085)
    else:
        cx = (x0 + x1) / 2
        sheet.cuts("licon", cx - 0.085, y0 + 0.1, cx + 0.085, y1 - 0.1, 0.17, 0.33)
        sheet.box("li", cx - 0.085, y0 + 0.02, cx + 0.085, y1 - 0.02)


def resistor(sheet, cx, top, length, width=0.35):
    """A res_high_po of 0.35 or 0.69 um hanging down from its top contact; returns the bottom
    contact's lower edge. Magic reports l as the distance between the inner edges of the two
    contact slots."""
    inner, half = top - HEAD, width / 2
    sheet.box("poly", cx - half, inner - length - 2.08, cx + half, top + 0.08)
    sheet.box("polyres", cx - half, inner - length, cx + half, inner)
    for edge in (inner, inner - length - HEAD):
        sheet.box("licon", cx - 0.095, edge, cx + 0.095, edge + HEAD)
        sheet.box("li", cx - max(half, 0.175), edge - 0.08, cx + max(half, 0.175), edge + HEAD + 0.08)
        for step in range(5):
            sheet.box("mcon", cx - 0.085, edge + 0.05 + step * 0.36, cx + 0.085, edge + 0.22 + step * 0.36)
        sheet.box("met1", cx - 0.205, edge - 0.08, cx + 0.205, edge + HEAD + 0.08)
    return inner - length - HEAD


def resistor_implants(sheet, x0, x1, y0, y1):
    """Implant, marker and nitride cut over a group of resistors whose poly lies in the box."""
    sheet.box("rpm", x0 - 0.46, y0 - 0.2, x1 + 0.46, y1 + 0.2)
    sheet.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def mim(sheet, x, y, side):
    """cap_mim_m3_1 with its lower left corner at (x, y); top plate on met4 over the whole cap."""
    sheet.box("capm", x, y, x + side, y + side)
    sheet.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    sheet.box("met4", x, y, x + side, y + side)
    sheet.cuts("via3", x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3, 0.2, 0.2)


# Banks

# thermometer bits, one a cell
BITS = [f"t{index}" for index in range(7)]

# bus height of a bank switch, and the bank's vss band and top bus (each met3 under met4)
BANK_BUS = 0.8
BANK_VSS = 8.0
BANK_TOP = 8.0
# each level's drain and source nets, and the metal each net's plate is drawn on
BANK_NETS = {"top": ("plate", "s1"), "mid": ("s1", "s2"), "low": ("s2", "vss")}
BANK_PLATES = {"plate": "met4", "s1": "met3", "s2": "met4", "vss": "met3"}


def level_height(wf, bus=BANK_BUS):
    return 4 * nfet_height(wf, bus) - DEVICE_GAP


def bank(layout, name, sizes):
    """Seven identical switched cells in code order between two dummies, over one deep n-well.

    Each cell is a column: its MIM on top, the p-wells of the top, middle and low switches in the
    deep n-well below, then its bias resistors, each under the met2 trunk that feeds it, and the
    bank's vss band and lines at the bottom. The RF current of a cell runs through plates of met3
    and met4 over its switches: the MIM's top plate down over the top level on met4, s1 over the
    top and middle levels on met3, s2 over the middle and low levels on met4, and vss from the low
    level down to the vss band on met3. Each bus climbs to its plate on full cut arrays, through a
    met3 island cut out of the other net's plate where it goes to met4."""
    sheet = Sheet(layout, name)
    levels, resistors = sizes["levels"], sizes["resistors"]
    order = ["dummy"] + BITS + ["dummy"]
    bus = BANK_BUS

    # column plan of one cell
    trunks_left = [1.0 + COLUMN * j for j in range(6)]
    widths = {key: level["nf"] * FINGER_PITCH + SOURCE_DRAIN for key, level in levels.items()}
    device_x = trunks_left[-1] + 3.25
    ring_right = device_x + max(widths.values()) + 0.89
    trunks_right = [ring_right + 2.0 + COLUMN * j for j in range(7)]
    cell_width = snap(trunks_right[-1] + 1.5)

    # heights
    longest = max(resistors.values())
    head_top = 0.0
    lines_top = head_top - longest - 2 * HEAD - 3.0
    band = (lines_top - BANK_VSS, lines_top)
    lines = {"vss": (band[0] + band[1]) / 2}
    for k, net in enumerate(["s1", "s2", "bit", "vdd"]):
        lines[net] = band[0] - 1.0 - 1.6 * k
    substrate_y = lines["vdd"] - 2.0
    dnw_bottom = head_top + 3.5
    level_y = {}
    y = dnw_bottom + 3.0 + 1.39
    for key in ("low", "mid", "top"):
        level_y[key] = y
        y += level_height(levels[key]["wf"]) + 1.39 + 2.0 + 1.39
    level_top = {key: level_y[key] + level_height(levels[key]["wf"]) for key in level_y}
    dnw_top = y - 2.0 - 1.39 + 3.0
    landing = dnw_top + 2.0
    cap_bottom = landing + 2.2
    tallest = max(sizes["side"], sizes["fixed"])
    top_bus = cap_bottom + tallest + 1.5

    left_edge = -(sizes["fixed"] + 4.0) if sizes["fixed"] else 0.0
    right_edge = len(order) * cell_width
    holes = db.Region()
    dbu = layout.dbu

    def hole(x0, y0, x1, y1):
        holes.insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)).to_itype(dbu))

    def region(x0, y0, x1, y1):
        return db.Region(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)).to_itype(dbu))

    instances = instance_names(order, {bit: [f"x{bit}"] for bit in BITS})
    record = None
    for index, role in enumerate(order):
        x0 = index * cell_width
        c = [x0 + x for x in trunks_left + trunks_right]
        dummy = role == "dummy"
        top_source, top_drain = {}, {}
        plate_x = (x0 + device_x - 1.5, x0 + cell_width - 0.45)
        plates = {"met3": db.Region(), "met4": db.Region()}
        windows = db.Region()
        counts = defaultdict(int)
        plate_nets = {"plate": (level_y["top"] - 0.3, level_top["top"] + 0.3),
                      "s1": (level_y["mid"] - 0.3, level_top["top"] + 0.3),
                      "s2": (level_y["low"] - 0.3, level_top["mid"] + 0.3),
                      "vss": (band[1] - 0.5, level_top["low"] + 0.3)}

        # switches, one p-well a level, each bus up to its net's plate
        for j, key in enumerate(("top", "mid", "low")):
            nf, wf = levels[key]["nf"], levels[key]["wf"]
            xd, y0 = x0 + device_x, level_y[key]
            drain_to, source_to = {"top": (c[6], c[7]), "mid": (c[7], c[9]), "low": (c[9], c[11])}[key]
            for k in range(4):
                fet = nfet(sheet, xd, y0 + 0.85 + bus + k * nfet_height(wf, bus), nf, wf, c[j], drain_to, source_to,
                           bus=bus)
                for side, to in (("drain", drain_to), ("source", source_to)):
                    box = fet[side]
                    centre = (box[1] + box[3]) / 2
                    sheet.via1(to, centre)
                    net = BANK_NETS[key][0 if side == "drain" else 1]
                    high = "met3" if dummy else BANK_PLATES[net]
                    for cut, n in sheet.stack(*box, "met1", high).items():
                        counts[(net, cut)] += n
                    counts[(net, "mcon")] += fet["mcon"][side]
                    if high == "met4":
                        windows.insert(db.DBox(*box).enlarged(WINDOW, WINDOW).to_itype(dbu))
                    if side == "drain":
                        top_drain[key] = centre
                    else:
                        top_source[key] = centre
                sheet.via1(c[j], fet["gate"])
            inner = (xd - 1.63, y0 - 0.6, xd + widths[key] + 0.6, y0 + level_height(wf) + 0.6)
            tap_ring(sheet, *inner, "p")
            hole(inner[0] - 0.79, inner[1] - 0.79, inner[2] + 0.79, inner[3] + 0.79)
            body_y = y0 + 2 * nfet_height(wf, bus) - 0.3
            ring_x = inner[0] - 0.145
            sheet.box("mcon", ring_x - 0.085, body_y - 0.085, ring_x + 0.085, body_y + 0.085)
            sheet.box("met1", c[3 + j], body_y - 0.25, ring_x + 0.145, body_y + 0.25)
            sheet.via1(c[3 + j], body_y)
            # the cross-section of the plate at this level: its margins beside the windows
            margin = (xd - 0.3 - plate_x[0]) + (plate_x[1] - xd - widths[key] - 0.3)
            for net in BANK_NETS[key]:
                counts[(net, "plate")] = min(counts.get((net, "plate"), 1e9), margin)

        # capacitor: bottom plate up to the top bus, top plate down to the top level
        side = sizes["side"]
        cap_x = c[6] + 0.35 - side
        mim(sheet, cap_x, cap_bottom, side)
        if dummy:
            sheet.box("met4", c[6] - 0.35, landing - 0.35, c[6] + 0.35, cap_bottom + 0.5)
            sheet.via3(c[6], landing)
            sheet.box("met3", cap_x - 0.14, landing - 0.35, cap_x + side + 0.14, cap_bottom)
            plates["met3"].insert(region(plate_x[0], band[1] - 0.5, plate_x[1], landing))
        else:
            sheet.box("met3", cap_x - 0.14, cap_bottom + side, cap_x + side + 0.14, top_bus)
            plates["met4"].insert(region(cap_x + 0.5, level_top["top"], cap_x + side - 0.5, cap_bottom + 0.5))
            for net, (low, high) in plate_nets.items():
                plates[BANK_PLATES[net]].insert(region(plate_x[0], low, plate_x[1], high))
        for layer, shapes in plates.items():
            if layer == "met3":
                shapes = shapes - windows
            sheet.shapes[layer].insert(shapes.merged())

        # the low level's sources reach the substrate tap row through the vss band
        sheet.box("met2", c[11] - TRUNK / 2, substrate_y, c[11] + TRUNK / 2, top_source["low"])
        sheet.via2(c[11], lines["vss"])
        sheet.via1(c[11], substrate_y + 0.145)

        if dummy:
            # every node of a dummy on vss
            top_gate = level_y["top"] + 0.85 + bus + 3 * nfet_height(levels["top"]["wf"], bus) - 0.365
            sheet.box("met2", c[0] - 0.25, lines["vss"], c[5] + 0.25, top_gate + 0.25)
            sheet.box("met2", c[6] - 0.25, lines["vss"], c[11] + 0.25, top_drain["top"] + 0.25)
            for x in (c[0], c[5], c[6], c[10]):
                sheet.via2(x, lines["vss"])
            continue
        if record is None:
            record = dict(counts)
            record["riser"] = side + 0.28
            record["drop"] = side - 1.0
            record["s2 plate"] = plate_x[1] - plate_x[0]

        # trunks down to the resistor heads
        head = head_top - HEAD / 2
        sheet.box("met2", c[6] - 0.25, head, c[6] + 0.25, top_drain["top"])
        sheet.box("met2", c[7] - 0.25, lines["s1"], c[7] + 0.25, top_source["top"])
        sheet.box("met2", c[9] - 0.25, lines["s2"], c[9] + 0.25, top_source["mid"])
        sheet.via2(c[7], lines["s1"])
        sheet.via2(c[9], lines["s2"])
        for j, key in enumerate(("top", "mid", "low")):
            wf = levels[key]["wf"]
            gate_top = level_y[key] + 0.85 + bus + 3 * nfet_height(wf, bus) - 0.365
            body_y = level_y[key] + 2 * nfet_height(wf, bus) - 0.3
            sheet.box("met2", c[j] - 0.25, head, c[j] + 0.25, gate_top)
            sheet.box("met2", c[3 + j] - 0.25, head, c[3 + j] + 0.25, body_y)

        # bias resistors: column, resistor, net at the bottom; the gates' to this cell's bit
        plan = [(0, "rgtop", "bit"), (1, "rgmid", "bit"), (2, "rglow", "bit"), (3, "rbtop", "s1"),
                (4, "rbmid", "s2"), (5, "rblow", "vss"), (6, "rdtop", "s1"), (8, "rdmid", "s2"),
                (10, "rdlow", "vss"), (12, "rdnw", "vdd")]
        for column, key, net in plan:
            bottom = resistor(sheet, c[column], head_top, resistors[key])
            sheet.box("met1", c[column] - 0.205, lines[net], c[column] + 0.205, bottom)
            sheet.via1(c[column], lines[net] + 0.35)
            sheet.via2(c[column], lines[net] - 0.1)
            if column in (0, 1, 2, 3, 4, 5, 6):
                sheet.via1(c[column], head)
        for column, trunk in ((8, 7), (10, 9)):
            sheet.box("met1", c[trunk] - 0.25, head - 0.25, c[column], head + 0.25)
            sheet.via1(c[trunk], head)
        sheet.box("met1", c[12] - 0.205, head_top, c[12] + 0.205, dnw_bottom + 1.29)
        for group in ((0, 5), (6, 12)):
            low = head_top - max(resistors[key] for column, key, _ in plan if group[0] <= column <= group[1])
            resistor_implants(sheet, c[group[0]] - 0.175, c[group[1]] + 0.175, low - 2 * HEAD - 0.08,
                              head_top + 0.08)

        # this cell's own pieces of the s1 and s2 lines, and its own bit line with its pin
        sheet.box("met3", c[3] - 0.4, lines["s1"] - 0.4, c[7] + 0.4, lines["s1"] + 0.4)
        sheet.box("met3", c[4] - 0.4, lines["s2"] - 0.4, c[9] + 0.4, lines["s2"] + 0.4)
        sheet.box("met3", c[0] - 0.4, lines["bit"] - 0.4, c[2] + 0.4, lines["bit"] + 0.4)
        sheet.label("met3", role, c[1], lines["bit"])

        # inner nets named as in the schematic, for probes on the extracted netlist
        for column, net in enumerate(("gtop", "gmid", "glow", "ptop", "pmid", "plow", "plate")):
            sheet.label("met2", f"{instances[index]}_{net}", c[column], head)
        sheet.label("met2", f"{instances[index]}_s1", c[7], lines["s1"])
        sheet.label("met2", f"{instances[index]}_s2", c[9], lines["s2"])

    # deep n-well, its n-well ring with the fences between p-wells, and its tap row
    box = holes.bbox().to_dtype(dbu)
    dnw = db.DBox(box.left - 3.0, dnw_bottom, box.right + 3.0, dnw_top)
    sheet.box("dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
    well = db.Region(dnw.enlarged(0.4, 0.4).to_itype(dbu)) - holes
    sheet.shapes["nwell"].insert(well)
    tap_ring(sheet, dnw.left + 1.29, dnw.bottom + 1.29, dnw.right - 1.29, dnw.top - 1.29, "n")
    metal_strip(sheet, dnw.left + 1.0, dnw.bottom + 1.0, dnw.right - 1.0, dnw.bottom + 1.29)
    sheet.label("met1", "dnw", dnw.left + 2.0, dnw.bottom + 1.145)

    # fixed capacitor: top plate up to the top bus, bottom plate down to the vss band
    if sizes["fixed"]:
        side = sizes["fixed"]
        x = -2.0
        mim(sheet, x - side, cap_bottom, side)
        sheet.box("met4", x - side, cap_bottom + side, x, top_bus + BANK_TOP)
        sheet.box("met3", x - side - 0.14, band[1] - 0.5, x + 0.14, cap_bottom)

    # substrate tap row, the vss band and the top bus, each met3 strapped by met4, and the lines
    tap_strip(sheet, left_edge + 1.0, substrate_y, right_edge - 1.0, substrate_y + 0.29, "psdm")
    metal_strip(sheet, left_edge + 1.0, substrate_y, right_edge - 1.0, substrate_y + 0.29)
    for low, high in (band, (top_bus, top_bus + BANK_TOP)):
        sheet.box("met3", left_edge, low, right_edge, high)
        sheet.box("met4", left_edge, low, right_edge, high)
        strap(sheet, left_edge, low, right_edge, high)
    sheet.label("met3", "vss", (left_edge + right_edge) / 2, lines["vss"])
    sheet.label("met3", "top", (left_edge + right_edge) / 2, top_bus + BANK_TOP / 2)
    sheet.box("met3", left_edge, lines["vdd"] - 0.4, right_edge, lines["vdd"] + 0.4)
    sheet.label("met3", "vdd", left_edge + 0.5, lines["vdd"])
    record.update({"band": BANK_VSS, "top bus": BANK_TOP, "cell width": cell_width,
                   "band via3": strap_count(left_edge, band[0], right_edge, band[1]) // 7})
    WIRING[name] = record
    return sheet.cell


# geometry of each drawn cell's current paths, for the wiring table
WIRING = {}
STRAP_PITCH = 8.0


def strap(sheet, x0, y0, x1, y1):
    """via3 patches 2 um wide every STRAP_PITCH um along a met3 bus under its met4 strap."""
    x = x0 + 1.0
    while x + 2.0 <= x1 - 1.0:
        sheet.array("via3", x, y0, x + 2.0, y1)
        x += STRAP_PITCH


def strap_count(x0, y0, x1, y1):
    size, space, inset = CUTS["via3"]
    pitch = size + space
    per = (int((2.0 - 2 * inset - size) / pitch + 1e-6) + 1) * (int((y1 - y0 - 2 * inset - size) / pitch + 1e-6) + 1)
    return per * int((x1 - x0 - 4.0) / STRAP_PITCH + 1)


def instance_names(order, names):
    """The schematic's instance for each drawn cell or unit, taken in turn for each role."""
    left = {role: list(each) for role, each in names.items()}
    return [left[role].pop(0) if role in left else None for role in order]


def metal_strip(sheet, x0, y0, x1, y1):
    """mcon and met1 along the li of a tap strip."""
    cy = (y0 + y1) / 2
    sheet.cuts("mcon", x0 + 0.1, cy - 0.085, x1 - 0.1, cy + 0.085, 0.17, 0.19)
    sheet.box("met1", x0, cy - 0.2, x1, cy + 0.2)


# Power stage

def subckt_instances(path, name):
    """Instance name -> (nets, model, numeric values) for one subcircuit."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SystemExit(f"{path}: no subcircuit {name}")
    found = {}
    for line in body[0].splitlines()[1:]:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        values = {key: float(value) for key, value in re.findall(r"(\w+)=([\d.e+-]+)\b", line)}
        found[words[0].lower()] = (nets[:-1], nets[-1], values)
    return found


def unit_sizes(path):
    parts = subckt_instances(path, "pa_unit")
    fets = {}
    for name in ("xcs", "xcas", "xsw", "xinvn", "xinvp", "xpup", "xpdn", "xsnn", "xsnp", "xsnap"):
        values = parts[name][2]
        fingers = int(values.get("nf", 1))
        fets[name] = {"nf": fingers, "wf": snap(values["w"] / fingers)}
        if name in ROWS and fingers % ROWS[name]:
            raise SystemExit(f"{path}: {name} is drawn in {ROWS[name]} rows and needs nf a multiple of it")
    for name in ("xcc", "xcsw", "xcbyp", "xcx"):
        if parts[name][2]["w"] != parts[name][2]["l"]:
            raise SystemExit(f"{path}: {name} is drawn square and needs w equal to l")
    return {
        "fets": fets,
        "res": {name: snap(parts[name][2]["l"]) for name in ("xroff", "xrg", "xrcas")},
        "cascode_supply": parts["xrcas"][0][0],
        "mim": {name: snap(parts[name][2]["w"]) for name in ("xcc", "xcsw", "xcbyp", "xcx")},
        "stab": (snap(parts["xrstab"][2]["w"]), snap(parts["xrstab"][2]["l"])),
    }


def poly_resistor(sheet, cx, bottom, width, length):
    """res_generic_po with the current along y; returns the centres of its bottom and top pads."""
    x0, x1 = cx - width / 2, cx + width / 2
    sheet.box("poly", x0, bottom - 0.6, x1, bottom + length + 0.6)
    sheet.box("polyres", x0, bottom, x1, bottom + length)
    pads = []
    for y in (bottom - 0.4, bottom + length + 0.23):
        sheet.cuts("licon", x0 + 0.1, y, x1 - 0.1, y + 0.17, 0.17, 0.25)
        sheet.box("npc", x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.27)
        sheet.box("li", x0 + 0.05, y, x1 - 0.05, y + 0.17)
        sheet.cuts("mcon", x0 + 0.1, y, x1 - 0.1, y + 0.17, 0.17, 0.25)
        sheet.box("met1", x0, y - 0.06, x1, y + 0.23)
        pads.append(y + 0.085)
    return pads


UNIT_COLUMNS = {"gcas": 1.0, "gate": 2.5, "gsw": 4.0, "en": 5.0, "enb": 6.0, "gsw_g": 7.0, "snap": 8.0,
                "enb_r": 11.0, "vdd": 12.5, "rise": 14.0, "gsw_r": 15.5, "stab": 17.5, "drain": 31.5, "mid": 33.0,
                "src": 34.5, "vss": 36.0}
UNIT_WIDTH = 44.0

# power rows' bus height; vss band, drive bus and drain bus heights (met3 under met4, drive on met4)
STAGE_BUS = 1.2
STAGE_VSS = 12.0
STAGE_DRIVE = 4.0
STAGE_DRAIN = 12.0
# each net's plate over the rows, the plates' right edge and the drain trunk's span in a unit
STAGE_PLATES = {"vss": "met4", "src": "met3", "mid": "met4", "drain": "met3"}
STAGE_PLATE_RIGHT = 30.0
MID_SPINE = (1.5, 7.0)
STAGE_TRUNK = (32.0, 43.0)
GATE_TRUNK = 1.0
# rows of each power device: short rows keep the gate strap's resistance low
ROWS = {"xsw": 2, "xcs": 4, "xcas": 2}
# the power gate's strap reaches further left for more contacts; the switch row's ring makes room
GATE_EXT = 3.0
DUMMY_VDD = 40.0

# isolated p-well rules
TAP_TO_NWELL = 0.13
NWELL_OVERLAP = 0.4
DNWELL_ENCLOSURE = 1.03
PWELL_MARGIN = 0.42


def power_stage(layout, sizes):
    """Seven units in the order 4 2 4 1 4 2 4 between two dummies, under the drain and drive buses.

    Each unit is a column: bias lines at the bottom, then the enable inverter, the source-switch
    drive and the bias resistors, the switch and bypass MIMs, the switch and power rows in the
    substrate, the cascode rows in the unit's own p-well over the row's deep n-well, the coupling
    MIM, and the drive and drain buses along the top."""
    sheet = Sheet(layout, "power_stage")
    fets, res, mims = sizes["fets"], sizes["res"], sizes["mim"]
    order = ["dummy", "en2", "en1", "en2", "en0", "en2", "en1", "en2", "dummy"]
    device_x = 7.5
    logic_x = 9.0
    right_edge = len(order) * UNIT_WIDTH

    # heights
    names = ["vss", "vdd", "vcas", "vbias", "en0", "en1", "en2"]
    lines = {net: 1.6 * k for k, net in enumerate(names)}
    small = [(name, fets[name]) for name in ("xpdn", "xinvn", "xsnn", "xinvp", "xpup", "xsnp", "xsnap")]
    logic_bottom = lines["en2"] + 3.5
    logic_height = sum(nfet_height(f["wf"]) for _, f in small) + 3.0
    head_top = logic_bottom + max(logic_height, max(res.values()) + 2 * HEAD + 1.0) + 1.0
    band = head_top + 2.5
    mim_row = band + 3.0
    substrate_rows = [("xsw", "src", "vss", "gsw")] * ROWS["xsw"] + [("xcs", "mid", "src", "gate")] * ROWS["xcs"]
    cascode_rows = [("xcas", "drain", "mid", "gcas")] * ROWS["xcas"]
    sw, cs = ROWS["xsw"], ROWS["xsw"] + ROWS["xcs"]
    rows = substrate_rows + cascode_rows
    vband = (mim_row + max(mims["xcsw"], mims["xcbyp"]) + 1.5, mim_row + max(mims["xcsw"], mims["xcbyp"]) + 1.5 + STAGE_VSS)
    block = vband[1] + 1.5
    bus = STAGE_BUS
    row_y, y = [], block + 0.85 + bus
    for name, *_ in substrate_rows:
        row_y.append(y)
        y += nfet_height(fets[name]["wf"], bus)
    substrate_top = y - 0.85 - bus - DEVICE_GAP + 0.6

    # deep n-well band: p-tap to n-well, n-well over the deep n-well edge, deep n-well around the p-wells
    dnwell_bottom = substrate_top + 0.29 + TAP_TO_NWELL + NWELL_OVERLAP
    pwell_bottom = dnwell_bottom + DNWELL_ENCLOSURE
    y = pwell_bottom + PWELL_MARGIN + 1.45 + bus
    for name, *_ in cascode_rows:
        row_y.append(y)
        y += nfet_height(fets[name]["wf"], bus)
    block_top = y - 0.85 - bus - DEVICE_GAP
    pwell_top = block_top + 0.6 + PWELL_MARGIN
    dnwell_top = pwell_top + DNWELL_ENCLOSURE
    well_tie = pwell_top + 0.18
    coupling = block_top + 3.0
    holes = db.Region()
    drive = coupling + mims["xcc"] + 1.0
    drain = drive + STAGE_DRIVE + 2.0
    dbu = layout.dbu

    def region(x0, y0, x1, y1):
        return db.Region(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)).to_itype(dbu))

    instances = instance_names(order, {"en2": ["xu0", "xu1", "xu2", "xu3"], "en1": ["xu4", "xu5"], "en0": ["xu6"]})
    record = None
    for index, role in enumerate(order):
        x0 = index * UNIT_WIDTH
        c = {key: x0 + x for key, x in UNIT_COLUMNS.items()}
        dummy = role == "dummy"

        # switch and power rows in the substrate, cascode rows in the unit's own p-well; every bus
        # climbs to its net's plate, through a met3 island where the plate is on met4
        reach = {}
        widest = {"xsw": 0.0, "xcas": 0.0}
        spans = []
        windows = db.Region()
        counts = defaultdict(int)
        for (name, d, s, g), y in zip(rows, row_y):
            nf, wf = fets[name]["nf"] // ROWS[name], fets[name]["wf"]
            group = "xcas" if name == "xcas" else "xsw"
            widest[group] = max(widest[group], nf * FINGER_PITCH + SOURCE_DRAIN)
            fet = nfet(sheet, x0 + device_x, y, nf, wf, c[g], bus=bus, strap=True, ext=GATE_EXT if name == "xcs" else 0.0)
            spans.append((fet["source"][1], fet["drain"][3]))
            for side, net in (("drain", d), ("source", s)):
                high = "met3" if dummy else STAGE_PLATES[net]
                for cut, n in sheet.stack(*fet[side], "met1", high).items():
                    counts[(net, cut)] += n
                if high == "met4":
                    windows.insert(db.DBox(*fet[side]).enlarged(WINDOW, WINDOW).to_itype(dbu))
                counts[(net, "mcon")] += fet["mcon"][side]
                counts[(net, "strip via")] += fet["strip_via"][side]
                counts[(net, "strips")] += fet["strips"][side]
            gy = fet["gate"]
            if g == "gate":
                sheet.via1(c[g], gy, width=GATE_TRUNK, height=1.2)
                counts[("gate", "mcon")] += fet["gate_mcon"]
                counts[("gate", "via")] += sheet.array("via", c[g] - GATE_TRUNK / 2, gy - 0.6, c[g] + GATE_TRUNK / 2, gy + 0.6)
            else:
                sheet.via1(c[g], gy)
            low, high = reach.get(g, (gy, gy))
            reach[g] = (min(low, gy), max(high, gy))
        if device_x + max(widest.values()) + 0.6 + 0.29 + 0.5 > STAGE_PLATE_RIGHT:
            raise SystemExit("pa_unit: the power devices no longer fit beside the drain trunk")
        inner = (x0 + device_x - 1.63 - GATE_EXT, block - 0.6, x0 + device_x + widest["xsw"] + 0.6, substrate_top)
        pwell = (inner[0], pwell_bottom + PWELL_MARGIN, x0 + device_x + widest["xcas"] + 0.6, pwell_top - PWELL_MARGIN)
        holes.insert(db.DBox(*pwell).enlarged(PWELL_MARGIN, PWELL_MARGIN).to_itype(layout.dbu))
        for ring, net in ((inner, "vss"), (pwell, "mid")):
            tap_ring(sheet, *ring, "p")
            stub = ring[1] - 0.145
            sheet.box("mcon", ring[2] - 0.6, stub - 0.085, ring[2] - 0.43, stub + 0.085)
            if net == "vss":
                sheet.box("met1", ring[2] - 0.66, stub - 0.2, c[net] + 0.25, stub + 0.2)
                sheet.via1(c[net], stub)
            else:
                # the cascode p-well on mid: a met3 island between the src and drain plates
                sheet.box("met1", ring[2] - 0.66, stub - 0.2, ring[2] + 0.5, stub + 0.2)
                body = (ring[2] + 0.3, ring[1] - 1.0, ring[2] + 2.3, ring[1] - 0.15)
                sheet.stack(*body, "met1", "met3" if dummy else "met4")
                windows.insert(db.DBox(*body).enlarged(WINDOW, WINDOW).to_itype(dbu))
                mid_label = ((body[0] + body[2]) / 2, (body[1] + body[3]) / 2)

        # plates: vss on met4 over the switch rows down into the vss band, src on met3 over the switch
        # and power rows, mid on met4 over the power and cascode rows, drain on met3 over the cascode
        # rows and up the unit's right side to the drain bus
        left, right = x0 + device_x - 1.5, x0 + STAGE_PLATE_RIGHT
        plates = {"met3": db.Region(), "met4": db.Region()}
        if dummy:
            plates["met3"].insert(region(left, vband[1] - 0.5, right, spans[-1][1] + 0.3))
        else:
            plates["met4"].insert(region(left, vband[0], right, spans[sw - 1][1] + 0.05))
            plates["met3"].insert(region(left, spans[0][0] - 0.3, right, spans[cs - 1][1] + 0.3))
            # mid over the cascode rows only on their source buses, joined by a spine at the left, so that
            # it does not lie over the drain plate
            plates["met4"].insert(region(left, spans[sw][0] - 0.05, right, spans[cs - 1][1] + 0.3))
            plates["met4"].insert(region(x0 + MID_SPINE[0], spans[cs - 1][1], x0 + MID_SPINE[1], spans[-1][1] + 0.3))
            plates["met4"].insert(region(x0 + MID_SPINE[0], body[1], body[2], body[3]))
            for k in range(cs, len(spans)):
                plates["met4"].insert(region(x0 + MID_SPINE[0], spans[k][0] - 0.3, x0 + device_x + widest["xcas"] + 0.3,
                                             spans[k][0] + bus + 0.3))
            plates["met3"].insert(region(left, spans[cs][0] - 0.3, x0 + STAGE_TRUNK[1], spans[-1][1] + 0.3))
            plates["met3"].insert(region(x0 + STAGE_TRUNK[0], spans[cs][0] - 0.3, x0 + STAGE_TRUNK[1], drain + 0.5))
        for layer, shapes in plates.items():
            if layer == "met3":
                shapes = shapes - windows
            sheet.shapes[layer].insert(shapes.merged())

        # vss column down to the line and the substrate tap row, and into the vss band
        sheet.box("met2", c["vss"] - 0.25, lines["vss"] - 2.0, c["vss"] + 0.25, inner[1] - 0.145)
        sheet.via2(c["vss"], lines["vss"])
        sheet.via2(c["vss"], (vband[0] + vband[1]) / 2, height=STAGE_VSS - 0.4)
        sheet.via1(c["vss"], lines["vss"] - 1.855)

        if dummy:
            # the row's n-well tie reaches vdd at both ends, beside the rows
            riser = x0 + DUMMY_VDD
            sheet.box("met2", riser - 0.25, lines["vdd"] - 0.1, riser + 0.25, well_tie + 0.145)
            sheet.via2(riser, lines["vdd"] - 0.1)
            sheet.via1(riser, well_tie + 0.145)
            sheet.box("met1", riser - 0.25, well_tie - 0.055, riser + 0.25, well_tie + 0.345)
            sheet.box("met2", c["gcas"] - 0.25, lines["vss"], c["gsw"] + 0.25, reach["gcas"][1])
            for x in (c["gcas"], c["gsw"]):
                sheet.via2(x, lines["vss"])
            continue

        if record is None:
            record = dict(counts)
            margins = {}
            for key in ("xsw", "xcs", "xcas"):
                margins[key] = (device_x - 0.3 - (device_x - 1.5)) + (STAGE_PLATE_RIGHT - device_x - widest["xsw" if key != "xcas" else "xcas"] - 0.3)
            record["margins"] = margins
        named = {"mid": mid_label, "src": (right - 1.0, (spans[sw][0] + spans[sw - 1][1]) / 2)}

        # coupling capacitor: top plate up to the drive bus, bottom plate to the gate trunk
        side = mims["xcc"]
        mim(sheet, x0 + 3.0, coupling, side)
        sheet.box("met4", x0 + 3.0, coupling + side, x0 + 3.0 + side, drive)
        sheet.box("met3", c["gate"] - GATE_TRUNK / 2, coupling, x0 + 3.0, coupling + 3.0)
        n = sheet.via2(c["gate"], coupling + 1.5, width=GATE_TRUNK, height=3.0)
        if record.get(("gate", "via2")) is None:
            record[("gate", "via2")] = n

        # switch capacitor (gsw over vss) and cascode bypass (gcas over stab)
        bypass = mims["xcbyp"]
        mim(sheet, x0 + 3.0, mim_row, bypass)
        sheet.box("met4", c["gcas"] - 0.35, mim_row + bypass / 2 - 0.35, x0 + 3.0, mim_row + bypass / 2 + 0.35)
        sheet.via3(c["gcas"], mim_row + bypass / 2)
        sheet.via2(c["gcas"], mim_row + bypass / 2)
        # the landing reaches well into the plate, so a narrower bypass leaves no met3 sliver
        sheet.box("met3", min(c["stab"] - 0.4, x0 + 2.0 + bypass), mim_row - 1.2, c["stab"] + 0.4, mim_row + 0.5)
        sheet.via2(c["stab"], mim_row - 0.7)
        switch = mims["xcsw"]
        sx = x0 + UNIT_WIDTH - 2.0 - switch
        mim(sheet, sx, mim_row, switch)
        sheet.box("met3", c["vss"] - 0.4, mim_row - 1.2, c["vss"] + 0.4, mim_row)
        sheet.via2(c["vss"], mim_row - 0.7)
        sheet.box("met4", sx + 1.0, band - 0.35, sx + 1.7, mim_row + 0.5)
        sheet.box("met4", c["gsw"] - 0.35, band - 0.35, sx + 1.7, band + 0.35)
        sheet.via3(c["gsw"], band)
        sheet.via2(c["gsw"], band)

        # gate trunks: cascode and switch gates down to their resistors, power gate up to its MIM too
        head = head_top - HEAD / 2
        sheet.box("met2", c["gcas"] - 0.25, head, c["gcas"] + 0.25, reach["gcas"][1])
        sheet.box("met2", c["gate"] - GATE_TRUNK / 2, head, c["gate"] + GATE_TRUNK / 2, coupling + 3.0)
        sheet.box("met2", c["gsw"] - 0.25, head, c["gsw"] + 0.25, reach["gsw"][1])

        # bias resistors under their trunks
        supply = sizes["cascode_supply"]
        for net, key, line in (("gcas", "xrcas", supply), ("gate", "xrg", "vbias"), ("gsw", "xroff", None)):
            bottom = resistor(sheet, c[net], head_top, res[key], 0.69)
            sheet.via1(c[net], head)
            if line:
                sheet.box("met1", c[net] - 0.205, lines[line], c[net] + 0.205, bottom)
                sheet.via1(c[net], lines[line] + 0.35)
                sheet.via2(c[net], lines[line] - 0.1)
            else:
                rise = bottom + HEAD / 2
                sheet.via1(c[net], rise + 0.35)
                sheet.via2(c[net], rise - 0.15)
                sheet.box("met3", c[net], rise - 0.45, c["rise"], rise + 0.15)
                sheet.via2(c["rise"], rise - 0.15)
        low = head_top - max(res.values()) - 2 * HEAD - 0.08
        resistor_implants(sheet, c["gcas"] - 0.345, c["gsw"] + 0.345, low, head_top + 0.08)

        # enable inverter and switch drive: nfets, then the pfets in their n-well
        y = logic_bottom + 1.35
        tap_strip(sheet, x0 + logic_x - 1.0, logic_bottom - 0.9, x0 + logic_x + 3.0, logic_bottom - 0.61, "psdm")
        metal_strip(sheet, x0 + logic_x - 1.0, logic_bottom - 0.9, x0 + logic_x + 3.0, logic_bottom - 0.61)
        sheet.box("met1", x0 + logic_x + 3.0, logic_bottom - 0.955, c["vss"] + 0.25, logic_bottom - 0.555)
        sheet.via1(c["vss"], logic_bottom - 0.755)
        plan = {"xpdn": ("enb", "gsw_r", "vss"), "xinvn": ("en", "enb_r", "vss"), "xsnn": ("gsw_g", "snap", "vss"),
                "xinvp": ("en", "enb_r", "vdd"), "xpup": ("enb", "rise", "vdd"), "xsnp": ("gsw_g", "snap", "vdd"),
                "xsnap": ("snap", "gsw_r", "rise")}
        reach = {}
        for name, fet in small:
            if name == "xinvp":
                y += 1.5
                well_bottom = y - 1.0
            g, d, s = plan[name]
            implant = "psdm" if name in ("xinvp", "xpup", "xsnp", "xsnap") else "nsdm"
            fet_ = nfet(sheet, x0 + logic_x, y, fet["nf"], fet["wf"], c[g], c[d], c[s], implant)
            dy, sy, gy = (fet_["drain"][1] + fet_["drain"][3]) / 2, (fet_["source"][1] + fet_["source"][3]) / 2, fet_["gate"]
            for net, at in ((d, dy), (s, sy), (g, gy)):
                sheet.via1(c[net], at)
                lowest, highest = reach.get(net, (at, at))
                reach[net] = (min(lowest, at), max(highest, at))
            top = y + fet["wf"]
            y += nfet_height(fet["wf"])
        width = max(f["nf"] * FINGER_PITCH + SOURCE_DRAIN for _, f in small)
        tap_x = x0 + logic_x + width + 0.8
        tap_strip(sheet, tap_x, well_bottom + 0.5, tap_x + 0.29, top, "nsdm")
        sheet.box("mcon", tap_x + 0.06, well_bottom + 0.665, tap_x + 0.23, well_bottom + 0.835)
        sheet.box("met1", tap_x - 0.03, well_bottom + 0.5, c["vdd"] + 0.25, well_bottom + 1.0)
        sheet.via1(c["vdd"], well_bottom + 0.75)
        sheet.box("nwell", x0 + logic_x - 1.2, well_bottom, tap_x + 0.7, top + 1.0)
        bar = well_bottom - 0.9
        for net in ("enb", "enb_r"):
            sheet.via2(c[net], bar)
        sheet.box("met3", c["enb"], bar - 0.3, c["enb_r"], bar + 0.3)
        sheet.via2(c["gsw"], head_top + 1.0)
        sheet.via2(c["gsw_r"], head_top + 1.0)
        sheet.box("met3", c["gsw"], head_top + 0.7, c["gsw_r"], head_top + 1.3)
        sheet.box("met2", c["gsw"] - 0.25, head, c["gsw"] + 0.25, head_top + 1.0)
        sheet.via2(c["gsw_g"], head_top + 1.0)

        # kick capacitor beside the logic: bottom plate to rise on met3, top plate to gsw on met4
        kick = mims["xcx"]
        kx, ky = x0 + 20.0, logic_bottom + 2.0
        mim(sheet, kx, ky, kick)
        sheet.box("met3", c["rise"], ky + 0.7, kx, ky + 1.3)
        sheet.via2(c["rise"], ky + 1.0)
        sheet.box("met4", c["gsw_r"] - 0.35, ky + kick - 1.35, kx + 1.0, ky + kick - 0.65)
        sheet.via3(c["gsw_r"], ky + kick - 1.0)
        sheet.via2(c["gsw_r"], ky + kick - 1.0)
        spans = {"enb": (bar,), "enb_r": (bar,), "gsw_r": (head_top + 1.0, ky + kick - 1.0),
                 "rise": (rise - 0.15, ky + 1.0),
                 "gsw_g": (head_top + 1.0,), "snap": (),
                 "en": (lines[role] - 0.1,), "vdd": (lines["vdd"] - 0.1, well_bottom + 0.75)}
        for net, extra in spans.items():
            points = [*reach.get(net, ()), *extra]
            sheet.box("met2", c[net] - 0.25, min(points), c[net] + 0.25, max(points))
        sheet.via2(c["en"], lines[role] - 0.1)
        sheet.via2(c["vdd"], lines["vdd"] - 0.1)

        # bypass damping resistor from stab to vss
        bottom_pad, top_pad = poly_resistor(sheet, c["stab"] + 0.5, head_top - 4.0, *sizes["stab"])
        sheet.box("met2", c["stab"] - 0.25, top_pad, c["stab"] + 0.25, mim_row - 0.7)
        sheet.via1(c["stab"], top_pad)
        sheet.box("met1", c["stab"] + 0.5, bottom_pad - 0.2, c["vss"] + 0.25, bottom_pad + 0.2)
        sheet.via1(c["vss"], bottom_pad)

        # inner nets named as in the schematic, for probes on the extracted netlist
        named |= {"gcas": (c["gcas"], mim_row + bypass / 2), "gate": (c["gate"], coupling + 1.5), "gsw": (c["gsw"], band),
                  "stab": (c["stab"], mim_row - 0.7), "en_b": (c["enb"], bar), "rise": (c["rise"], rise - 0.15),
                  "snap": (c["snap"], reach["snap"][0])}
        for net, (x, y) in named.items():
            sheet.label({"mid": "met4", "src": "met3"}.get(net, "met2"), f"{instances[index]}_{net}", x, y)

    # one deep n-well under the cascode p-wells, its n-well fences and the tie row above them
    box = holes.bbox().to_dtype(layout.dbu)
    dnwell = db.DBox(box.left - DNWELL_ENCLOSURE, dnwell_bottom, box.right + DNWELL_ENCLOSURE, dnwell_top)
    sheet.box("dnwell", dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)
    sheet.shapes["nwell"].insert(db.Region(dnwell.enlarged(NWELL_OVERLAP, NWELL_OVERLAP).to_itype(layout.dbu)) - holes)
    tap_strip(sheet, dnwell.left, well_tie, dnwell.right, well_tie + 0.29, "nsdm")
    metal_strip(sheet, dnwell.left, well_tie, dnwell.right, well_tie + 0.29)
    sheet.box("met1", 1.0, well_tie + 0.145 - 0.2, right_edge - 1.0, well_tie + 0.145 + 0.2)

    # buses and lines along the row
    tap_strip(sheet, 1.0, lines["vss"] - 2.0, right_edge - 1.0, lines["vss"] - 1.71, "psdm")
    metal_strip(sheet, 1.0, lines["vss"] - 2.0, right_edge - 1.0, lines["vss"] - 1.71)
    for net in names:
        sheet.box("met3", 0, lines[net] - 0.4, right_edge, lines[net] + 0.4)
        if net != "vss":
            sheet.label("met3", net, 0.5, lines[net])
    sheet.box("met4", 0, drive, right_edge, drive + STAGE_DRIVE)
    sheet.label("met4", "drive", right_edge / 2, drive + STAGE_DRIVE / 2)
    # the vss band and the drain bus each have a pin over every unit
    for net, (low, high) in (("vss", vband), ("drain", (drain, drain + STAGE_DRAIN))):
        sheet.box("met3", 0, low, right_edge, high)
        sheet.box("met4", 0, low, right_edge, high)
        strap(sheet, 0, low, right_edge, high)
        for index in range(1, len(order) - 1):
            sheet.label("met3", net, (index + 0.5) * UNIT_WIDTH, (low + high) / 2)
    record.update({"vss band": STAGE_VSS, "drain bus": STAGE_DRAIN, "drive bus": STAGE_DRIVE, "unit width": UNIT_WIDTH,
                   "trunk": STAGE_TRUNK[1] - STAGE_TRUNK[0], "bus": bus, "gate trunk": GATE_TRUNK,
                   "band via3": strap_count(0, vband[0], right_edge, vband[1]) // 7,
                   "drain via3": strap_count(0, drain, right_edge, drain + STAGE_DRAIN) // 7})
    WIRING["power_stage"] = record
    return sheet.cell


# Wiring table

# the kit's limits at 90 C (technology LEF of sky130_fd_sc_hd): mA a um average and RMS, mA a cut
METAL_LIMITS = {"met1": (2.8, 6.1), "met2": (2.8, 6.1), "met3": (6.8, 14.9), "met4": (6.8, 14.9)}
CUT_LIMITS = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48}
CUT_NAMES = {"mcon": "mcon", "via": "via1", "via2": "via2", "via3": "via3"}
# a unit's power gate: about 1.9 fF/um of gate (oxide and overlaps) over the power device's width
GATE_FF_PER_UM = 1.9


def wiring_rows(sizes):
    """Every path of each drawn cell: (cell, path, element, metal widths or cut count, share, basis).
    A share is the part of the basis current that one element carries."""
    unit = WIRING["power_stage"]
    rows = []
    for net in ("drain", "mid", "src", "vss"):
        strips = unit[(net, "strips")]
        rows.append(("power_stage", f"unit {net}", "source/drain strips", {"met1": 0.26, "met2": 0.26}, 1 / strips, "unit"))
        rows.append(("power_stage", f"unit {net}", f"{unit[(net, 'mcon')]} mcon", ("mcon", unit[(net, "mcon")]), 1, "unit"))
        vias = unit[(net, "via")] + unit[(net, "strip via")]
        rows.append(("power_stage", f"unit {net}", f"{vias} via1", ("via", vias), 1, "unit"))
        rows.append(("power_stage", f"unit {net}", f"{unit[(net, 'via2')]} via2", ("via2", unit[(net, "via2")]), 1, "unit"))
        if STAGE_PLATES[net] == "met4":
            rows.append(("power_stage", f"unit {net}", f"{unit[(net, 'via3')]} via3", ("via3", unit[(net, "via3")]), 1, "unit"))
    margins = unit["margins"]
    plate = STAGE_PLATE_RIGHT - 7.5 + 1.5
    rows += [
        ("power_stage", "unit src", "met3 plate beside the switch rows", {"met3": min(margins["xsw"], margins["xcs"])}, 1, "unit"),
        ("power_stage", "unit vss", "met4 plate", {"met4": plate}, 1, "unit"),
        ("power_stage", "unit mid", "met4 spine beside the cascode rows", {"met4": MID_SPINE[1] - MID_SPINE[0]}, 1, "unit"),
        ("power_stage", "unit drain", "met3 trunk", {"met3": unit["trunk"]}, 1, "unit"),
        ("power_stage", "stage vss", "band, met3 under met4", {"met3": unit["vss band"], "met4": unit["vss band"]}, 1, "stage"),
        ("power_stage", "stage drain", "bus, met3 under met4", {"met3": unit["drain bus"], "met4": unit["drain bus"]}, 1, "stage"),
        ("power_stage", "unit gate", f"{unit[('gate', 'via2')]} via2 at the coupling MIM", ("via2", unit[("gate", "via2")]), 1, "gate"),
        ("power_stage", "unit gate", "met2 trunk", {"met2": unit["gate trunk"]}, 1, "gate"),
        ("power_stage", "unit gate", f"{unit[('gate', 'via')]} via1 at the rows", ("via", unit[("gate", "via")]), 1, "gate"),
        ("power_stage", "unit gate", f"{unit[('gate', 'mcon')]} mcon on the gate straps", ("mcon", unit[("gate", "mcon")]), 1, "gate"),
        ("power_stage", "stage drive", "met4 bus", {"met4": unit["drive bus"]}, 7, "gate"),
    ]
    for bank in ("bank_c1", "bank_c2"):
        cell = WIRING[bank]
        rows.append((bank, "top", "bus, met3 under met4", {"met3": cell["top bus"], "met4": cell["top bus"]}, 1, "bank"))
        rows.append((bank, "top", "met3 riser to the MIM's bottom plate", {"met3": cell["riser"]}, 1, "cell"))
        rows.append((bank, "plate", "met4 drop from the MIM's top plate", {"met4": cell["drop"]}, 1, "cell"))
        for net in ("plate", "s1", "s2", "vss"):
            for cut in ("mcon", "via", "via2", "via3"):
                n = cell.get((net, cut))
                if n:
                    rows.append((bank, net, f"{n} {CUT_NAMES[cut]}", (cut, n), 1, "cell"))
        rows.append((bank, "s1", "met3 plate beside the windows", {"met3": cell[("s1", "plate")]}, 1, "cell"))
        rows.append((bank, "s2", "met4 plate", {"met4": cell["s2 plate"]}, 1, "cell"))
        rows.append((bank, "vss", "met3 plate beside the windows", {"met3": cell[("vss", "plate")]}, 1, "cell"))
        rows.append((bank, "vss", "band, met3 under met4", {"met3": cell["band"], "met4": cell["band"]}, 1, "bank"))
    return rows


def write_wiring(path, sizes):
    """doc/wiring.rst from the drawn geometry and the recorded currents; stops on any path over its limit."""
    import json
    record = json.loads((ROOT / "layout" / "wiring_currents.json").read_text())
    worst = record["worst"]
    gate_ff = GATE_FF_PER_UM * sizes["fets"]["xcs"]["nf"] * sizes["fets"]["xcs"]["wf"]
    gate_rms = 2 * math.pi * 2.44e9 * gate_ff * 1e-15 * record.get("gate_v_peak", 1.2) / math.sqrt(2) * 1e3
    basis = {  # (average, RMS) in mA
        "unit": (worst["unit_avg"], worst["unit_rms"]),
        "stage": (worst["stage_avg"], worst["stage_rms"]),
        "gate": (0.0, gate_rms),
    }
    lines = [
        ".. Generated by layout/hoyden_pa_core.py from its own geometry and layout/wiring_currents.json;",
        "   do not edit. `make layout` writes it again.",
        "",
        "Wiring of the drawn core",
        "========================",
        "",
        "Each path of each drawn cell with the current it carries and the kit's limit at 90 C (technology",
        "LEF of sky130_fd_sc_hd: met1 and met2 2.8 mA/um average and 6.1 RMS, met3 and met4 6.8 and 14.9;",
        "mcon 0.36 mA a cut, via1 0.29, via2 and via3 0.48). The layout script stops when a path is over its",
        "limit. A unit's currents are its source switch's, which carries the whole unit; a bank cell's is",
        "its MIM's. The banks and the gates carry RF alone, so their RMS current is held to the metals' RMS",
        "limit and, per cut, to the cuts' average limit (the LEF gives no RMS limit for cuts).",
        "",
        f"The currents come from {record['run']}.",
        "",
        ".. list-table:: Largest currents over the corners, every step of every mode up to 6.5 dB past its compression point",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Unit average / RMS (mA)",
        "     - Stage average / RMS (mA)",
        "     - bank_c1 cell RMS (mA)",
        "     - bank_c2 cell RMS (mA)",
    ]
    for name, c in record["corners"].items():
        lines += [f"   * - {name}",
                  f"     - {c['unit_avg']:.1f} / {c['unit_rms']:.1f} ({c['where']['unit_avg']})",
                  f"     - {c['stage_avg']:.1f} / {c['stage_rms']:.1f} ({c['where']['stage_avg']})",
                  f"     - {c['bank_c1']['cell_rms']:.2f} ({c['where']['bank_c1_cell']})",
                  f"     - {c['bank_c2']['cell_rms']:.2f} ({c['where']['bank_c2_cell']})"]
    lines += ["",
              f"The gate path's RMS current is an estimate, {gate_rms:.1f} mA a unit: {GATE_FF_PER_UM} fF/um over the "
              f"power device's {sizes['fets']['xcs']['nf'] * sizes['fets']['xcs']['wf']:.0f} um ({gate_ff / 1000:.2f} pF) "
              f"at {record.get('gate_v_peak', 1.2):.2f} V peak, the largest gate swing that run saw. A bank's total "
              "is bounded by seven times its worst cell.", ""]
    for bank in ("bank_c1", "bank_c2"):
        basis[f"{bank}:cell"] = (0.0, worst[f"{bank}_cell_rms"])
        basis[f"{bank}:bank"] = (0.0, worst[f"{bank}_bank_rms"])

    over = []
    table = {}
    for cell, route, element, size, share, key in wiring_rows(sizes):
        avg, rms = basis[key if cell == "power_stage" else f"{cell}:{key}"]
        avg, rms = avg * share, rms * share
        if isinstance(size, dict):
            width = " + ".join(f"{w:.2f} um {layer}" for layer, w in size.items())
            cap_avg = sum(METAL_LIMITS[layer][0] * w for layer, w in size.items())
            cap_rms = sum(METAL_LIMITS[layer][1] * w for layer, w in size.items())
            total = sum(size.values())
            density = f"{avg / total:.2f} / {rms / total:.2f} mA/um"
            ratio = max(avg / cap_avg, rms / cap_rms)
            limit = f"{cap_avg:.1f} / {cap_rms:.1f} mA"
        else:
            cut, n = size
            width = f"{n} {CUT_NAMES[cut]}"
            per = avg / n if avg else rms / n
            density = f"{per:.3f} mA a cut"
            ratio = per / CUT_LIMITS[cut]
            limit = f"{CUT_LIMITS[cut] * n:.1f} mA ({CUT_LIMITS[cut]} a cut)"
        current = f"{avg:.2f} / {rms:.2f}" if avg else f"{rms:.2f} RMS"
        table.setdefault(cell, []).append((route, element, width, current, density, limit, ratio))
        if ratio > 1:
            over.append(f"{cell} {route} {element}: {ratio:.2f} times its limit")
    for cell, entries in table.items():
        worst_entry = max(entries, key=lambda e: e[6])
        lines += [cell, "-" * len(cell), "",
                  f"Worst path: {worst_entry[0]}, {worst_entry[1]}, at {worst_entry[6]:.2f} of its limit.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Path", "     - Element", "     - Metal or cuts", "     - Current (mA, average / RMS)",
                  "     - Density", "     - Limit (average / RMS)", "     - Of the limit"]
        for route, element, width, current, density, limit, ratio in entries:
            lines += [f"   * - {route}", f"     - {element}", f"     - {width}", f"     - {current}",
                      f"     - {density}", f"     - {limit}", f"     - {ratio:.2f}"]
        lines.append("")
    figures = ROOT / "layout" / "rc_figures.json"
    if figures.exists():
        rc = json.loads(figures.read_text())
        lines += ["Resistance of the wiring", "------------------------", "",
                  "Each drawn cell's own row with the capacitance-only netlist that the models configuration",
                  "simulates and with signoff's Magic R+C extraction (parasitics = \"rc\"), single runs of",
                  "`signoff sim` at each corner (scripts/rc_check.py, `make rc`).", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Figure", "     - Corner", "     - Capacitance only", "     - R+C",
                  "     - R+C, contact resistors scaled", "     - Row", "     - R+C deck", "     - Run"]
        for entry in rc["figures"]:
            lines += [f"   * - {entry['figure']}", f"     - {entry['corner']}", f"     - {entry['c']}",
                      f"     - {entry['rc']}", f"     - {entry.get('rc_no_contacts') or 'not run'}", f"     - {entry['row']}",
                      f"     - {entry['resistors']} resistors, {entry['minutes']} min", f"     - {entry['run']}"]
        lines += [""] + rc.get("notes", []) + [""]
    Path(path).write_text("\n".join(lines))
    if over:
        raise SystemExit("wiring over its limit:\n  " + "\n  ".join(over))


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("bank_c1", "bank_c2"):
        layout = db.Layout()
        layout.dbu = 0.001
        top = bank(layout, name, bank_sizes(ROOT / "spice" / f"{name}.spice", name))
        layout.write(str(folder / f"{name}.gds"))
        box = top.dbbox()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um")
    layout = db.Layout()
    layout.dbu = 0.001
    sizes = unit_sizes(ROOT / "spice" / "pa_unit.spice")
    top = power_stage(layout, sizes)
    layout.write(str(folder / "power_stage.gds"))
    box = top.dbbox()
    print(f"power_stage: {box.width():.1f} x {box.height():.1f} um")
    write_wiring(ROOT / "doc" / "wiring.rst", sizes)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
