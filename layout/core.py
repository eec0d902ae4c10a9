"""Layout of the analog core (TIA and post-amplifier), drawn from the kit's PCells."""

import argparse
import os
import sys

import gdstk

# device sizes, as in circuits/tia.sp, circuits/postamp.sp and circuits/core.sp (um)
TIA = {
    "m1": ("nmos", 40, 2, 8), "m2": ("nmos", 40, 2, 8), "mtail": ("nmos", 24, 4, 12),
    "msrc1": ("pmos", 30, 4, 8), "msrc2": ("pmos", 30, 4, 8),
    "mcas1": ("pmos", 6, 1, 3), "mcas2": ("pmos", 6, 1, 3),
    "mdiode": ("nmos", 0.3, 2.8, 1), "mout": ("nmos", 0.3, 2.8, 1),
}
PA = {
    "m1": ("nmos", 16, 1, 4), "m2": ("nmos", 16, 1, 4), "mtail": ("nmos", 20, 4, 10),
    "mc1": ("nmos", 8, 0.5, 2), "mc2": ("nmos", 8, 0.5, 2),
    "mbias": ("pmos", 4, 4, 1), "mbleed1": ("pmos", 10, 4, 2), "mbleed2": ("pmos", 10, 4, 2),
    "mload1": ("pmos", 8, 1, 2), "mload2": ("pmos", 8, 1, 2),
}
CAP_COLUMNS = [["cout", "cvref_pa"], ["cvref_tia"], ["cnb_pa", "cnc_pa"], ["cnb_tia", "cpc_tia"], ["csupply"], ["cpb_pa", "cpb_tia"]]
RF = {"w": 0.5, "l": 280, "b": 0}
CF = (6.2, 6.2)
CAPS = {  # name: (top net, bottom net, w, l)
    "cout": ("tia_out", "vss", 8, 8), "cvref_pa": ("vref_pa", "vss", 6, 6), "cvref_tia": ("vref_tia", "vss", 6, 6),
    "cnb_pa": ("nb_pa", "vss", 12, 12), "cnc_pa": ("nc_pa", "vss", 12, 12), "cnb_tia": ("nb_tia", "vss", 12, 12),
    "csupply": ("vdd", "vss", 30, 30), "cpb_pa": ("pb_pa", "vdd_pa", 16, 16),
    "cpb_tia": ("pb_tia", "vdd", 12, 12), "cpc_tia": ("pc_tia", "vss", 12, 12),
}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

GRID = 0.005
TRACK = 0.3   # M2 tracks, M3 trunks and M4 lines
GAP = 0.7     # activ to activ between PCells of one row, clear of pSD spacing
LINE_PITCH = 0.9
CAP_GAP = 3.6   # Metal5 to Metal5 between capacitor columns, room for one TopMetal1 island


def snap(value):
    return round(value / GRID) * GRID


# kit PCells

def kit_library():
    python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return pya


class Kit:
    def __init__(self, library):
        self.pya = kit_library()
        self.layout = self.pya.Layout()
        self.library = library
        self.cells = {}

    def cell(self, kind, **params):
        name = kind + "_" + "_".join(f"{key}{value}".replace(".", "p") for key, value in params.items())
        if name in self.cells:
            return self.cells[name]
        made = self.layout.create_cell(kind, "SG13_dev", {key: f"{value}u" if key in ("w", "l") else str(value)
                                                          for key, value in params.items()})
        cell = gdstk.Cell(name)
        dbu = self.layout.dbu
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            # Pin and text shapes stay out, so the only labels in the core are its ports.
            if info.datatype != 0 or info.layer == 63:
                continue
            for shape in made.begin_shapes_rec(index):
                if shape.shape().is_text():
                    continue
                polygon = shape.shape().polygon.transformed(shape.trans())
                points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
                if len(points) >= 3:
                    cell.add(gdstk.Polygon(points, info.layer, info.datatype))
        self.library.add(cell)
        self.cells[name] = cell
        return cell


# drawing primitives

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYERS[layer]))

    def square(self, layer, x, y, size, height=None):
        height = size if height is None else height
        self.box(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)

    def via(self, level, x, y):
        """One cut between METALS[level - 1] and METALS[level], with pads on both."""
        lower, upper = METALS[level - 1], METALS[level]
        if level == 5:
            self.square("TopVia1", x, y, 0.42)
            self.square("Metal5", x, y, 1.0)
            self.square("TopMetal1", x, y, 1.64)
            return
        # Pads run along the layer's direction (Metal2 and Metal4 across, Metal3 and Metal5 up),
        # so a pad on a wire adds no notch; 0.5 x 0.3 still meets the minimum area alone.
        self.square(CUTS[level - 1], x, y, 0.19)
        for index, metal in ((level - 1, lower), (level, upper)):
            if index == 0:
                self.square(metal, x, y, 0.29, 0.4)
            elif index % 2:
                self.square(metal, x, y, 0.5, 0.3)
            else:
                self.square(metal, x, y, 0.3, 0.5)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def hline(self, layer, x0, x1, y, width=TRACK):
        x0, x1 = sorted((x0, x1))
        self.box(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)

    def vline(self, layer, x, y0, y1, width=TRACK):
        y0, y1 = sorted((y0, y1))
        self.box(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)

    def label(self, layer, x, y, text):
        number = LAYERS[layer][0]
        self.cell.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)), number, 2))
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))

    def tap(self, x0, x1, y, well=False):
        """Substrate tie (pSD) or well tie (n+ in the well), 0.6 um of Activ, Metal1 on top."""
        self.box("Activ", x0, y - 0.3, x1, y + 0.3)
        self.box("Metal1", x0, y - 0.3, x1, y + 0.3)
        if not well:
            self.box("pSD", x0 - 0.1, y - 0.4, x1 + 0.1, y + 0.4)
        count = int((x1 - x0 - 0.24 + 0.2) / 0.36)
        start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
        for index in range(count):
            self.square("Cont", start + index * 0.36, y, 0.16)


class Mos:
    """One kit PCell of ng fingers, its Activ's lower left corner at (x, y)."""

    def __init__(self, kit, drawing, kind, w, l, ng, x, y):
        self.draw, self.l, self.finger = drawing, l, w / ng
        cell = kit.cell(kind, w=w, l=l, ng=ng)
        drawing.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))
        strips, gates = set(), set()
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if (polygon.layer, polygon.datatype) == LAYERS["Metal1"] and abs(y1 - y0 - self.finger) < 1e-3:
                strips.add(round((x0 + x1) / 2 + x, 4))
            if (polygon.layer, polygon.datatype) == LAYERS["GatPoly"]:
                gates.add((round(x0 + x, 4), round(x1 + x, 4)))
        self.strips, self.gates = sorted(strips), sorted(gates)
        assert len(self.strips) == ng + 1 and len(self.gates) == ng, (kind, w, l, ng)
        self.x0, self.y0 = x, y
        self.x1, self.y1 = self.strips[-1] + 0.15, y + self.finger

    def gate_bar(self, fingers, side, reach=()):
        """Poly bar joining the given fingers above or below the Activ, contacted to a Metal1 bar.
        Returns the bar's centre height; reach extends the Metal1 bar over these x."""
        draw = self.draw
        if side == "bottom":
            y0, y1, edge = self.y0 - 0.70, self.y0 - 0.40, self.y0 - 0.18
        else:
            y0, y1, edge = self.y1 + 0.40, self.y1 + 0.70, self.y1 + 0.18
        spans = [self.gates[index] for index in fingers]
        for left, right in spans:
            draw.box("GatPoly", left, edge, right, y1 if side == "bottom" else y0)
        draw.box("GatPoly", spans[0][0], y0, spans[-1][1], y1)
        middle = (y0 + y1) / 2
        xs = []
        for left, right in spans:
            count = max(1, int((right - left - 0.14 + 0.18) / 0.34))
            start = (left + right) / 2 - (count - 1) * 0.34 / 2
            for index in range(count):
                draw.square("Cont", start + index * 0.34, middle, 0.16)
                xs.append(start + index * 0.34)
        xs += list(reach)
        draw.box("Metal1", min(xs) - 0.13, middle - 0.13, max(xs) + 0.13, middle + 0.13)
        return middle

    def strip_to(self, index, y):
        x = self.strips[index]
        self.draw.box("Metal1", x - 0.08, min(y, self.y0), x + 0.08, max(y, self.y1))

    def tracks(self, nets, levels, strips):
        """Via each strip to the Metal2 track of its net; levels maps net to the track's height."""
        for index, net in enumerate(strips):
            if net in levels:
                y = levels[net]
                if not self.y0 + 0.2 <= y <= self.y1 - 0.2:
                    self.strip_to(index, y)
                self.draw.via(1, self.strips[index], y)
        for net, y in levels.items():
            xs = [x for x, name in zip(self.strips, strips) if name == net] + nets.get(net, [])
            if xs:
                self.draw.hline("Metal2", min(xs), max(xs), y)


def dummy(kit, draw, kind, w, l, x, y, rail_y):
    """A shorted single-finger dummy; its strips and gate run to the rail's tie at rail_y.
    The gate bar always goes below, since a bar under a well tie above would make a transistor."""
    device = Mos(kit, draw, kind, w, l, 1, x, y)
    bar = device.gate_bar([0], "bottom", reach=device.strips)
    for index in (0, 1):
        device.strip_to(index, bar)
        device.strip_to(index, rail_y)
    return device


def interleave(pattern, units):
    """Strip nets and finger names for two-finger units that share their outer strips."""
    strips, fingers = [units["shared"]], []
    for unit in pattern:
        strips += [units[unit], units["shared"]]
        fingers += [unit, unit]
    return strips, fingers


# the core

def build(out):
    # Matched devices are drawn as one interleaved array, so each pair must stay alike.
    for table, pairs in ((TIA, [("m1", "m2"), ("msrc1", "msrc2"), ("mcas1", "mcas2"), ("mdiode", "mout")]),
                         (PA, [("m1", "m2"), ("mc1", "mc2"), ("mbleed1", "mbleed2"), ("mload1", "mload2")])):
        for first, second in pairs:
            assert table[first] == table[second], f"{first} and {second} differ"
    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    top = library.new_cell("core")
    kit = Kit(library)
    draw = Drawing(top)

    def trunk(net, x, y0, y1):
        draw.vline("Metal3", x, y0, y1)

    # feedback resistor along the bottom, its in end on the left
    rf = kit.cell("rhigh", w=RF["w"], l=RF["l"], b=RF["b"])
    (rx0, ry0), (rx1, ry1) = rf.bounding_box()
    heads = sorted((polygon.bounding_box() for polygon in rf.polygons
                    if (polygon.layer, polygon.datatype) == LAYERS["Metal1"]), key=lambda box: box[0][1])
    x_rf = 0.5
    # Turned by -90 degrees, the PCell's bottom head becomes the left (in) end.
    origin = (snap(x_rf - ry0), snap(-rx0 + 0.5 - (rx1 - rx0)))
    top.add(gdstk.Reference(rf, origin, rotation=-1.5707963267948966))

    def turned(point):
        return origin[0] + point[1], origin[1] - point[0]

    in_head = turned(((heads[0][0][0] + heads[0][1][0]) / 2, (heads[0][0][1] + heads[0][1][1]) / 2))
    fb_head = turned(((heads[1][0][0] + heads[1][1][0]) / 2, (heads[1][0][1] + heads[1][1][1]) / 2))
    rf_top = origin[1] + 0.2 + 0.5
    rf_end = turned((0, ry1))[0]

    # fb line under the core, back to C_F
    y_fb = rf_top + 0.9
    draw.square("Metal1", fb_head[0], fb_head[1], 0.4)
    draw.stack(fb_head[0], fb_head[1], 1, 2)
    draw.vline("Metal2", fb_head[0], fb_head[1], y_fb)
    draw.label("Metal2", fb_head[0] - 2, y_fb, "fb")

    # substrate spine
    y_spine = y_fb + 1.0
    x_end = rf_end + 1.0
    draw.tap(0.5, x_end, y_spine)
    draw.label("Metal1", 2.0, y_spine, "vss")
    base = y_spine + 0.3

    lines = ["tia_out", "vref_pa", "vref_tia", "nb_pa", "nc_pa", "nb_tia", "pb_pa", "pb_tia", "pc_tia", "vdd_pa", "vdd"]
    y_caps = base + 0.6
    line_y = {net: y_caps + 2.0 + LINE_PITCH * index for index, net in enumerate(lines)}
    line_start = {}

    # TIA, its widest row (the folding sources) just inside the left edge
    kind, w, l, ng = TIA["msrc1"]
    src_row = kit.cell(kind, w=2 * w, l=l, ng=2 * ng).bounding_box()[1][0] + 2 * (GAP + l + 0.68)
    x_tia = snap(x_rf + src_row / 2 + 1.2)

    # input pair, ABBAABBA in two-finger units about the tail strips
    strips, fingers = interleave("ABBAABBA", {"A": "fold1", "B": "fold2", "shared": "tail"})
    kind, w, l, ng = TIA["m1"]
    finger = w / ng
    y = base + 1.35
    probe = kit.cell(kind, w=2 * w, l=l, ng=2 * ng)
    width = probe.bounding_box()[1][0]
    pair = Mos(kit, draw, kind, 2 * w, l, 2 * ng, snap(x_tia - width / 2), y)
    dummies = [dummy(kit, draw, kind, finger, l, pair.x0 - GAP - (l + 0.68), y, base - 0.3),
               dummy(kit, draw, kind, finger, l, pair.x1 + 0.15 + GAP, y, base - 0.3)]
    y_in = pair.gate_bar([i for i, f in enumerate(fingers) if f == "A"], "bottom")
    y_vref = pair.gate_bar([i for i, f in enumerate(fingers) if f == "B"], "top")
    levels = {"tail": y + 0.9, "fold1": y + 2.5, "fold2": y + 4.1}
    pair.tracks({}, levels, strips)
    tia_pair_levels = levels

    # in, from the resistor's head up to the pair's bottom bar
    x_in = pair.gates[0][0] + 0.6
    draw.box("Metal1", in_head[0] - 0.2, in_head[1] - 0.2, x_in + 0.2, in_head[1] + 0.2)
    draw.stack(x_in, in_head[1], 1, 3)
    draw.stack(x_in, y_in, 1, 3)
    trunk("in", x_in, in_head[1], y_in)
    draw.label("Metal3", x_in, (in_head[1] + y_in) / 2, "in")

    # C_F left of the pair, its bottom plate on in
    cf = kit.cell("cmim", w=CF[0], l=CF[1])
    (cx0, cy0), (cx1, cy1) = cf.bounding_box()
    cf_x = dummies[0].x0 - 1.5 - (cx1 - cx0)
    cf_y = y_caps
    top.add(gdstk.Reference(cf, (snap(cf_x - cx0), snap(cf_y - cy0))))
    x_in_plate = cf_x + (cx1 - cx0) - 1.2
    draw.hline("Metal3", x_in_plate, x_in, y_in)
    draw.stack(x_in_plate, y_in, 3, 5)
    # fb: top plate tab to an island left of the plate, down to the fb line
    tab_y = cf_y + (cy1 - cy0) / 2
    island_x = cf_x - 1.9
    draw.box("TopMetal1", island_x - 0.82, tab_y - 0.82, cf_x + 2.0, tab_y + 0.82)
    draw.via(5, island_x, tab_y)
    draw.stack(island_x, tab_y, 2, 5)
    draw.vline("Metal2", island_x, y_fb, tab_y)
    draw.hline("Metal2", island_x, fb_head[0], y_fb)

    # vref_tia
    x_vref = pair.gates[4][0] + 0.5
    draw.stack(x_vref, y_vref, 1, 3)
    trunk("vref_tia", x_vref, line_y["vref_tia"], y_vref)
    line_start["vref_tia"] = x_vref

    # tail current source
    kind, w, l, ng = TIA["mtail"]
    y_ptap = y_vref + 0.13 + 0.7
    y = y_ptap + 0.3 + 0.6
    probe = kit.cell(kind, w=w, l=l, ng=ng)
    tail_width = probe.bounding_box()[1][0]
    tail = Mos(kit, draw, kind, w, l, ng, snap(x_tia - tail_width / 2), y)
    strips = ["vss" if index % 2 == 0 else "tail" for index in range(ng + 1)]
    for index, net in enumerate(strips):
        if net == "vss":
            tail.strip_to(index, y_ptap)
    y_nb = tail.gate_bar(range(ng), "top")
    tail.tracks({}, {"tail": y + 1.0}, strips)
    for x in (x_tia - 12.0, x_tia + 12.4):
        draw.via(2, x, tia_pair_levels["tail"])
        draw.via(2, x, y + 1.0)
        trunk("tail", x, tia_pair_levels["tail"], y + 1.0)
    x_nb = tail.gates[1][0] + 0.5
    draw.stack(x_nb, y_nb, 1, 3)
    trunk("nb_tia", x_nb, line_y["nb_tia"], y_nb)
    line_start["nb_tia"] = x_nb
    # left and right ends of the TIA substrate ties
    y_ptap2 = y_nb + 0.13 + 0.7
    tie_left, tie_right = min(dummies[0].x0, tail.x0) - 1.5, max(dummies[1].x1, tail.x1) + 1.5
    draw.tap(tie_left - 0.3, tie_right + 0.3, y_ptap)
    draw.tap(tie_left - 0.3, tie_right + 0.3, y_ptap2)
    for x in (tie_left, tie_right):
        draw.box("Activ", x - 0.3, y_spine, x + 0.3, y_ptap2)
        draw.box("Metal1", x - 0.3, y_spine, x + 0.3, y_ptap2)
        draw.box("pSD", x - 0.4, y_spine, x + 0.4, y_ptap2)

    # NMOS mirror: dummy, out, diode, dummy
    kind, w, l, ng = TIA["mdiode"]
    y = y_ptap2 + 0.3 + 0.9
    probe = kit.cell(kind, w=2 * w, l=l, ng=2)
    mirror_width = probe.bounding_box()[1][0]
    mirror = Mos(kit, draw, kind, 2 * w, l, 2, snap(x_tia - mirror_width / 2), y)
    mirror_dummies = [dummy(kit, draw, kind, w, l, mirror.x0 - GAP - (l + 0.68), y, y_ptap2),
                      dummy(kit, draw, kind, w, l, mirror.x1 + 0.15 + GAP, y, y_ptap2)]
    mirror.strip_to(1, y_ptap2)
    x_out, x_fold1, x_fold2, x_mirror = x_tia - 1.5, x_tia - 3.8, x_tia + 1.5, x_tia + 3.8
    y_mirror = mirror.gate_bar([0, 1], "top", reach=[mirror.strips[2], x_mirror])
    mirror.strip_to(2, y_mirror)
    y_out_track = y + w / 2
    mirror.tracks({"tia_out": [x_out]}, {"tia_out": y_out_track}, ["tia_out", "vss", "mirror"])
    draw.stack(x_mirror, y_mirror, 1, 3)

    # PMOS cascodes
    nwell_bottom = y_mirror + 0.13 + 0.9
    kind, w, l, ng = TIA["mcas1"]
    y = nwell_bottom + 0.31 + 0.9
    probe = kit.cell(kind, w=w, l=l, ng=ng)
    cas_width = probe.bounding_box()[1][0] - 0.31
    cas1 = Mos(kit, draw, kind, w, l, ng, snap(x_tia - GAP / 2 - cas_width), y)
    cas2 = Mos(kit, draw, kind, w, l, ng, snap(x_tia + GAP / 2), y)
    x_pc = cas1.x0 - 1.6
    y_pc = cas1.gate_bar(range(ng), "bottom", reach=[x_pc])
    cas2.gate_bar(range(ng), "bottom", reach=[cas1.gates[-1][0]])
    cas_levels = {"fold1": y + 0.5, "tia_out": y + 1.5}
    cas1.tracks({"fold1": [x_fold1], "tia_out": [x_out]}, cas_levels, ["fold1", "tia_out"] * 2)
    cas2.tracks({"fold2": [x_fold2], "mirror": [x_mirror]}, {"fold2": y + 0.5, "mirror": y + 1.5}, ["fold2", "mirror"] * 2)
    draw.stack(x_pc, y_pc, 1, 3)
    trunk("pc_tia", x_pc, line_y["pc_tia"], y_pc)
    line_start["pc_tia"] = x_pc
    for x, y_track in ((x_out, y + 1.5), (x_mirror, y + 1.5)):
        draw.via(2, x, y_track)
    draw.via(2, x_out, y_out_track)
    trunk("tia_out", x_out, line_y["tia_out"], y + 1.5)
    draw.via(3, x_out, line_y["tia_out"])
    line_start["tia_out"] = x_out
    trunk("mirror", x_mirror, y_mirror, y + 1.5)
    draw.via(2, x_fold1, y + 0.5)
    draw.via(2, x_fold2, y + 0.5)

    # PMOS folding sources, ABBAABBA about the vdd strips
    kind, w, l, ng = TIA["msrc1"]
    finger = w / ng
    y = cas1.y1 + 0.18 + 0.3 + 0.72
    strips, fingers = interleave("ABBAABBA", {"A": "fold1", "B": "fold2", "shared": "vdd"})
    probe = kit.cell(kind, w=2 * w, l=l, ng=2 * ng)
    src_width = probe.bounding_box()[1][0] - 0.31
    src = Mos(kit, draw, kind, 2 * w, l, 2 * ng, snap(x_tia - src_width / 2), y)
    y_ntap = y + finger + 0.9
    src_dummies = [dummy(kit, draw, kind, finger, l, src.x0 - GAP - (l + 0.68), y, y_ntap),
                   dummy(kit, draw, kind, finger, l, src.x1 + 0.15 + GAP, y, y_ntap)]
    x_pb = x_tia + 7.0
    y_pb = src.gate_bar(range(2 * ng), "bottom")
    for index, net in enumerate(strips):
        if net == "vdd":
            src.strip_to(index, y_ntap)
    src_levels = {"fold1": y + 1.2, "fold2": y + 2.6}
    src.tracks({}, src_levels, strips)
    for x, net in ((x_fold1, "fold1"), (x_fold2, "fold2")):
        draw.via(2, x, src_levels[net])
        draw.via(2, x, tia_pair_levels[net])
        trunk(net, x, tia_pair_levels[net], src_levels[net])
    draw.stack(x_pb, y_pb, 1, 3)
    trunk("pb_tia", x_pb, line_y["pb_tia"], y_pb)
    line_start["pb_tia"] = x_pb
    ntap_x0, ntap_x1 = src_dummies[0].x0 - 0.3, src_dummies[1].x1 + 0.3
    draw.tap(ntap_x0, ntap_x1, y_ntap, well=True)
    draw.box("NWell", ntap_x0 - 0.6, nwell_bottom, ntap_x1 + 0.6, y_ntap + 0.9)
    x_vdd = ntap_x1 - 1.0
    draw.stack(x_vdd, y_ntap, 1, 3)
    trunk("vdd", x_vdd, line_y["vdd"], y_ntap)
    line_start["vdd"] = x_vdd
    draw.label("Metal1", ntap_x0 + 2.0, y_ntap, "vdd")
    tia_right = max(ntap_x1 + 0.6, tie_right + 0.3)

    # post-amplifier, its widest row (the tail) clear of the TIA's ties
    kind, w, l, ng = PA["mtail"]
    probe = kit.cell(kind, w=w, l=l, ng=ng)
    x_pa = tia_right + probe.bounding_box()[1][0] / 2 + 3.5

    # tail current source
    y = base + 0.9
    pa_tail = Mos(kit, draw, kind, w, l, ng, snap(x_pa - probe.bounding_box()[1][0] / 2), y)
    strips = ["vss" if index % 2 == 0 else "tail" for index in range(ng + 1)]
    for index, net in enumerate(strips):
        if net == "vss":
            pa_tail.strip_to(index, y_spine)
    y_nb_pa = pa_tail.gate_bar(range(ng), "top")
    pa_tail.tracks({}, {"tail": y + 1.0}, strips)
    pa_tail_track = y + 1.0
    x_nbpa = pa_tail.gates[0][0] + 0.5
    draw.stack(x_nbpa, y_nb_pa, 1, 3)
    trunk("nb_pa", x_nbpa, line_y["nb_pa"], y_nb_pa)
    line_start["nb_pa"] = x_nbpa

    # input pair ABBA with cascodes at both ends
    y_ptap_pa = y_nb_pa + 0.13 + 0.7
    kind, w, l, ng = PA["m1"]
    finger = w / ng
    y = y_ptap_pa + 0.3 + 1.05
    strips, fingers = interleave("ABBA", {"A": "drain1", "B": "drain2", "shared": "tail"})
    probe = kit.cell(kind, w=2 * w, l=l, ng=2 * ng)
    pair_width = probe.bounding_box()[1][0]
    pa_pair = Mos(kit, draw, kind, 2 * w, l, 2 * ng, snap(x_pa - pair_width / 2), y)
    pa_dummies = [dummy(kit, draw, kind, finger, l, pa_pair.x0 - GAP - (l + 0.68), y, y_ptap_pa),
                  dummy(kit, draw, kind, finger, l, pa_pair.x1 + 0.15 + GAP, y, y_ptap_pa)]
    kind_c, w_c, l_c, ng_c = PA["mc1"]
    probe = kit.cell(kind_c, w=w_c, l=l_c, ng=ng_c)
    casc_width = probe.bounding_box()[1][0]
    mc1 = Mos(kit, draw, kind_c, w_c, l_c, ng_c, snap(pa_dummies[0].x0 - GAP - casc_width), y)
    mc2 = Mos(kit, draw, kind_c, w_c, l_c, ng_c, snap(pa_dummies[1].x1 + 0.15 + GAP), y)
    y_tin = pa_pair.gate_bar([i for i, f in enumerate(fingers) if f == "A"], "bottom")
    y_vref_pa = pa_pair.gate_bar([i for i, f in enumerate(fingers) if f == "B"], "top")
    y_nc1 = mc1.gate_bar(range(ng_c), "top")
    mc2.gate_bar(range(ng_c), "top")
    x_outn, x_outp = mc1.strips[1], mc2.strips[1]
    pa_levels = {"tail": y + 0.7, "drain1": y + 1.5, "drain2": y + 2.3}
    pa_pair.tracks({"drain1": [mc1.strips[0]], "drain2": [mc2.strips[-1]]}, pa_levels, strips)
    y_out_pa = y + 3.1
    mc1.tracks({}, {"drain1": pa_levels["drain1"], "outn": y_out_pa}, ["drain1", "outn", "drain1"])
    mc2.tracks({}, {"drain2": pa_levels["drain2"], "outp": y_out_pa}, ["drain2", "outp", "drain2"])
    for x in (x_pa - 3.0, x_pa + 3.0):
        draw.via(2, x, pa_levels["tail"])
        draw.via(2, x, pa_tail_track)
        trunk("tail_pa", x, pa_tail_track, pa_levels["tail"])
    # tia_out into the pair's bottom bar
    x_tin = pa_pair.gates[0][0] + 0.5
    draw.stack(x_tin, y_tin, 1, 3)
    trunk("tia_out", x_tin, line_y["tia_out"], y_tin)
    draw.via(3, x_tin, line_y["tia_out"])
    # vref_pa and nc_pa
    x_vrefpa = pa_pair.gates[3][0] + 0.5
    draw.stack(x_vrefpa, y_vref_pa, 1, 3)
    trunk("vref_pa", x_vrefpa, line_y["vref_pa"], y_vref_pa)
    line_start["vref_pa"] = x_vrefpa
    y_nc = y_nc1 + 0.75
    for device in (mc1, mc2):
        x = device.gates[0][0] + 0.25
        draw.stack(x, y_nc1, 1, 2)
        draw.vline("Metal2", x, y_nc1, y_nc)
    x_nc = mc2.x1 + 1.2
    draw.hline("Metal2", mc1.gates[0][0] + 0.25, x_nc, y_nc)
    draw.via(2, x_nc, y_nc)
    trunk("nc_pa", x_nc, line_y["nc_pa"], y_nc)
    line_start["nc_pa"] = x_nc
    pa_left, pa_right = min(mc1.x0, pa_tail.x0) - 1.5, max(mc2.x1, pa_tail.x1, x_nc) + 1.5
    draw.tap(pa_left - 0.3, pa_right + 0.3, y_ptap_pa)
    for x in (pa_left, pa_right):
        draw.box("Activ", x - 0.3, y_spine, x + 0.3, y_ptap_pa)
        draw.box("Metal1", x - 0.3, y_spine, x + 0.3, y_ptap_pa)
        draw.box("pSD", x - 0.4, y_spine, x + 0.4, y_ptap_pa)

    # diode loads, ABBA single fingers with dummies
    pa_nwell_bottom = y_nc + 0.3 + 1.2
    kind, w, l, ng = PA["mload1"]
    finger = w / ng
    y = pa_nwell_bottom + 0.31 + 0.9
    probe = kit.cell(kind, w=finger, l=l, ng=1)
    unit_width = probe.bounding_box()[1][0] - 0.31
    pitch = unit_width + GAP
    order = ["dummy", "outn", "outp", "outp", "outn", "dummy"]
    x = x_pa - (len(order) * pitch - GAP) / 2
    y_mid_ntap = y + finger + 0.9
    loads = []
    load_levels = {"outn": y + 1.2, "outp": y + 2.6}
    for net in order:
        if net == "dummy":
            loads.append(dummy(kit, draw, kind, finger, l, x, y, y_mid_ntap))
        else:
            unit = Mos(kit, draw, kind, finger, l, 1, x, y)
            unit.strip_to(0, y_mid_ntap)
            bar = unit.gate_bar([0], "bottom", reach=[unit.strips[1]])
            unit.strip_to(1, bar)
            unit.tracks({}, {net: load_levels[net]}, ["vdd_pa", net])
            loads.append(unit)
        x += pitch
    for net, x_trunk in (("outn", x_outn), ("outp", x_outp)):
        ends = [x_trunk] + [unit.strips[1] for unit, name in zip(loads, order) if name == net]
        draw.hline("Metal2", min(ends), max(ends), load_levels[net])
        draw.via(2, x_trunk, load_levels[net])
    draw.tap(loads[0].x0 - 0.3, loads[-1].x1 + 0.3, y_mid_ntap, well=True)
    draw.label("Metal1", loads[0].x0 + 1.0, y_mid_ntap, "vdd_pa")

    # bleed sources and bias diode
    kind, w, l, ng = PA["mbleed1"]
    finger = w / ng
    y = y_mid_ntap + 0.3 + 0.6 + 0.72
    probe = kit.cell(kind, w=2 * w, l=l, ng=2 * ng)
    bleed_width = probe.bounding_box()[1][0] - 0.31
    kind_b, w_b, l_b, ng_b = PA["mbias"]
    probe = kit.cell(kind_b, w=w_b, l=l_b, ng=ng_b)
    bias_width = probe.bounding_box()[1][0] - 0.31
    row = bleed_width + GAP + bias_width
    bleed = Mos(kit, draw, kind, 2 * w, l, 2 * ng, snap(x_pa - row / 2), y)
    bias = Mos(kit, draw, kind_b, w_b, l_b, ng_b, snap(bleed.x1 + 0.15 + GAP), y)
    y_top_ntap = y + finger + 0.9
    strips = ["vdd_pa", "outn", "vdd_pa", "outp", "vdd_pa"]
    for index, net in enumerate(strips):
        if net == "vdd_pa":
            bleed.strip_to(index, y_top_ntap)
    bias.strip_to(0, y_top_ntap)
    y_pb_pa = bleed.gate_bar(range(2 * ng), "bottom", reach=[bias.strips[1]])
    bias.gate_bar([0], "bottom", reach=[bias.strips[1]])
    bias.strip_to(1, y_pb_pa)
    bleed_levels = {"outn": y + 1.5, "outp": y + 3.0}
    bleed.tracks({"outn": [x_outn], "outp": [x_outp]}, bleed_levels, strips)
    for net, x_trunk in (("outn", x_outn), ("outp", x_outp)):
        draw.via(2, x_trunk, bleed_levels[net])
        draw.via(2, x_trunk, y_out_pa)
        trunk(net, x_trunk, y_out_pa, bleed_levels[net])
        draw.label("Metal3", x_trunk, (y_out_pa + bleed_levels[net]) / 2, net)
    x_pbpa = bleed.gates[0][0] + 0.5
    draw.stack(x_pbpa, y_pb_pa, 1, 3)
    trunk("pb_pa", x_pbpa, line_y["pb_pa"], y_pb_pa)
    line_start["pb_pa"] = x_pbpa
    ntap_x0, ntap_x1 = min(bleed.x0, loads[0].x0) - 0.3, max(bias.x1, loads[-1].x1) + 1.5
    draw.tap(ntap_x0, ntap_x1, y_top_ntap, well=True)
    draw.tap(ntap_x1 - 0.6, ntap_x1, y_mid_ntap, well=True)
    draw.box("Activ", ntap_x1 - 0.6, y_mid_ntap, ntap_x1, y_top_ntap)
    draw.box("Metal1", ntap_x1 - 0.6, y_mid_ntap, ntap_x1, y_top_ntap)
    draw.box("Metal1", loads[-1].x1 + 0.3, y_mid_ntap - 0.3, ntap_x1, y_mid_ntap + 0.3)
    draw.box("Activ", loads[-1].x1 + 0.3, y_mid_ntap - 0.3, ntap_x1, y_mid_ntap + 0.3)
    draw.box("NWell", ntap_x0 - 0.6, pa_nwell_bottom, ntap_x1 + 0.6, y_top_ntap + 0.9)
    x_vddpa = ntap_x1 - 0.3
    draw.stack(x_vddpa, y_top_ntap, 1, 3)
    trunk("vdd_pa", x_vddpa, line_y["vdd_pa"], y_top_ntap)
    line_start["vdd_pa"] = x_vddpa
    pa_right = max(pa_right, ntap_x1 + 0.6)

    # bypass and load capacitors in columns right of the post-amplifier
    line_end = {}

    def reach(net, x):
        line_end[net] = max(line_end.get(net, x), x)

    def riser(net, x, y):
        """Metal3 from the net's supply (the substrate spine for vss, else its line) up to a plate at y."""
        if net == "vss":
            draw.stack(x, y_spine, 1, 3)
            draw.vline("Metal3", x, y_spine, y)
        else:
            draw.via(3, x, line_y[net])
            draw.vline("Metal3", x, line_y[net], y)
            reach(net, x)
        draw.stack(x, y, 3, 5)

    x = pa_right + 2.5
    for column in CAP_COLUMNS:
        cells = [kit.cell("cmim", w=CAPS[name][2], l=CAPS[name][3]) for name in column]
        width = max(cell.bounding_box()[1][0] - cell.bounding_box()[0][0] for cell in cells)
        left_gap, plate = x, x + CAP_GAP / 2
        right_gap = plate + width + CAP_GAP / 2
        y = y_caps
        for position, (name, cell) in enumerate(zip(column, cells)):
            top_net, bottom_net = CAPS[name][:2]
            (cx0, cy0), (cx1, cy1) = cell.bounding_box()
            top.add(gdstk.Reference(cell, (snap(plate - cx0), snap(y - cy0))))
            if position == 0:
                # lower cap: top plate to an island in the left gap, right on its line
                y_tab = line_y[top_net]
                draw.box("TopMetal1", left_gap - 0.82, y_tab - 0.82, plate + 2.0, y_tab + 0.82)
                draw.via(5, left_gap, y_tab)
                draw.via(4, left_gap, y_tab)
                reach(top_net, left_gap)
                if bottom_net == "vss":
                    riser("vss", plate + cx1 - cx0 - 1.2, y + 1.0)
                else:
                    for step in range(3):
                        draw.via(4, plate + 1.0 + step * 0.8, line_y[bottom_net])
                    reach(bottom_net, plate + 2.6)
            else:
                # upper cap: island in the right gap, Metal3 down to its line
                y_tab = y + (cy1 - cy0) / 2
                draw.box("TopMetal1", plate + cx1 - cx0 - 2.0, y_tab - 0.82, right_gap + 0.82, y_tab + 0.82)
                draw.via(5, right_gap, y_tab)
                draw.stack(right_gap, y_tab, 3, 5)
                draw.vline("Metal3", right_gap, line_y[top_net], y_tab)
                draw.via(3, right_gap, line_y[top_net])
                reach(top_net, right_gap)
                # The via to an upper plate sits above every line, whose pads it would touch.
                riser(bottom_net, plate + 1.2, max(y + 1.0, line_y[lines[-1]] + 1.0))
            y += cy1 - cy0 + 1.0
        x = right_gap
    for net in lines:
        x0 = line_start.get(net)
        draw.hline("Metal4", x0, line_end[net], line_y[net])
        draw.via(3, x0, line_y[net])
    for net in ("vref_tia", "nb_tia", "pb_tia", "pc_tia", "vref_pa", "nb_pa", "nc_pa", "pb_pa", "tia_out"):
        draw.label("Metal4", line_start[net] + 1.5, line_y[net], net)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library.write_gds(out)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/core.gds")
    args = parser.parse_args()
    top = build(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{args.out}: core {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
