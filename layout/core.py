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
    "mdiode": ("nmos", 0.3, 1.8, 1), "mout": ("nmos", 0.3, 1.8, 1),
}
PA = {
    "m1": ("nmos", 16, 1, 4), "m2": ("nmos", 16, 1, 4), "mtail": ("nmos", 20, 4, 10),
    "mc1": ("nmos", 8, 0.5, 2), "mc2": ("nmos", 8, 0.5, 2),
    "mbias": ("pmos", 4, 4, 1), "mbleed1": ("pmos", 10, 4, 2), "mbleed2": ("pmos", 10, 4, 2),
    "mload1": ("pmos", 8, 1, 2), "mload2": ("pmos", 8, 1, 2),
}
RF = {"w": 0.5, "l": 34.92, "stripes": 8}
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

    def replace(self, old, new):
        """Swap a drawn PCell for an edited copy, so that no unused cell is left as a second top."""
        self.library.remove(old)
        self.library.add(new)
        self.cells = {name: cell for name, cell in self.cells.items() if cell is not old}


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

    def sheet(self, layer, boxes, holes=()):
        """The union of boxes less the holes, each given as (x0, y0, x1, y1)."""
        def rectangles(items):
            return [gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1))) for x0, y0, x1, y1 in items]
        number, datatype = LAYERS[layer]
        for polygon in gdstk.boolean(rectangles(boxes), rectangles(holes), "not", layer=number, datatype=datatype):
            self.cell.add(polygon)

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
        self.kit, self.reference = kit, gdstk.Reference(cell, (snap(x), snap(y)))
        drawing.cell.add(self.reference)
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

    def short_strips(self, heights):
        """Cut the strips in heights (strip index: height) down to the one contact nearest that
        height, since a full strip couples to both neighbouring gates along the whole finger."""
        old = self.reference.cell
        cell = gdstk.Cell(old.name + "_short")
        x, y = self.reference.origin
        cut = {round(self.strips[index] - x, 3): height - y for index, height in heights.items()}
        contacts = {}
        for polygon in old.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            middle = round((x0 + x1) / 2, 3)
            if middle in cut and polygon.layer == LAYERS["Cont"][0]:
                contacts.setdefault(middle, []).append(((y0 + y1) / 2, polygon))
            elif middle not in cut or polygon.layer != LAYERS["Metal1"][0]:
                cell.add(polygon.copy())
        for middle, found in contacts.items():
            height, contact = min(found, key=lambda item: abs(item[0] - cut[middle]))
            cell.add(contact.copy(), gdstk.rectangle((middle - 0.08, height - 0.13), (middle + 0.08, height + 0.13),
                                                     *LAYERS["Metal1"]))
        self.kit.replace(old, cell)
        self.reference.cell = cell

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
    ports = {}

    def trunk(x, y0, y1):
        draw.vline("Metal3", x, y0, y1)

    def width_of(kind, w, l, ng):
        return kit.cell(kind, w=w, l=l, ng=ng).bounding_box()[1][0]

    # substrate spine
    y_spine = 0.8
    base = y_spine + 0.3

    # R_F stands at the left edge, straight stripes joined head to head, both ends at its foot
    assert RF["stripes"] % 2 == 0
    stripe = kit.cell("rhigh", w=RF["w"], l=RF["l"], b=0)
    (rx0, ry0), (rx1, ry1) = stripe.bounding_box()
    pads = [polygon.bounding_box() for polygon in stripe.polygons
            if (polygon.layer, polygon.datatype) == LAYERS["Metal1"]]
    pads.sort(key=lambda box: box[0][1])
    pitch = RF["w"] + 0.18
    ends = []
    for index in range(RF["stripes"]):
        origin = (snap(0.5 - rx0 + index * pitch), snap(y_spine + 1.1 - ry0))
        top.add(gdstk.Reference(stripe, origin))
        ends.append([(x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])
                     for (x0, y0), (x1, y1) in pads])
    for index in range(RF["stripes"] - 1):
        end = 1 - index % 2
        left, right = ends[index][end], ends[index + 1][end]
        draw.box("Metal1", left[0], left[1], right[2], right[3])
    fb_head, in_head = [((x0 + x1) / 2, (y0 + y1) / 2) for x0, y0, x1, y1 in (ends[0][0], ends[-1][0])]
    rf_right = snap(0.5 - rx0 + (RF["stripes"] - 1) * pitch) + rx1

    # TIA, clear of R_F and C_F on its left
    kind, w, l, ng = TIA["msrc1"]
    src_row = width_of(kind, 2 * w, l, 2 * ng) + 2 * (GAP + l + 0.68)
    kind, w, l, ng = TIA["m1"]
    pair_width = width_of(kind, 2 * w, l, 2 * ng)
    cf_x = snap(rf_right + 3.2)
    cf_size = CF[0] + 1.2
    x_tia = snap(max(rf_right + 1.8 + src_row / 2, cf_x + cf_size + 1.5 + GAP + l + 0.68 + pair_width / 2))

    # input pair, ABBAABBA in two-finger units about the tail strips
    strips, fingers = interleave("ABBAABBA", {"A": "fold1", "B": "fold2", "shared": "tail"})
    finger = w / ng
    y = base + 1.35
    pair = Mos(kit, draw, kind, 2 * w, l, 2 * ng, snap(x_tia - pair_width / 2), y)
    dummies = [dummy(kit, draw, kind, finger, l, pair.x0 - GAP - (l + 0.68), y, base - 0.3),
               dummy(kit, draw, kind, finger, l, pair.x1 + 0.15 + GAP, y, base - 0.3)]
    y_in = pair.gate_bar([i for i, f in enumerate(fingers) if f == "A"], "bottom")
    y_vref = pair.gate_bar([i for i, f in enumerate(fingers) if f == "B"], "top")
    levels = {"tail": y + 0.9, "fold1": y + 2.5, "fold2": y + 4.1}
    pair.tracks({}, levels, strips)
    tia_pair_levels = levels

    # in, from R_F's head along Metal2 to the pair's bottom bar
    x_in = pair.gates[0][0] + 0.6
    draw.via(1, in_head[0], in_head[1])
    draw.vline("Metal2", in_head[0], in_head[1], y_in, width=0.5)
    draw.hline("Metal2", in_head[0], x_in, y_in)
    draw.via(1, x_in, y_in)
    draw.label("Metal2", (in_head[0] + x_in) / 2, y_in, "in")

    # C_F between R_F and the pair, its bottom plate on in
    cf = kit.cell("cmim", w=CF[0], l=CF[1])
    (cx0, cy0), (cx1, cy1) = cf.bounding_box()
    cf_y = y_in - 1.0
    top.add(gdstk.Reference(cf, (snap(cf_x - cx0), snap(cf_y - cy0))))
    x_in_plate = cf_x + (cx1 - cx0) - 1.2
    draw.stack(x_in_plate, y_in, 2, 5)

    # fb: top plate tab to an island left of the plate, Metal3 back to R_F's head
    tab_y = cf_y + (cy1 - cy0) / 2
    island_x = cf_x - 1.9
    draw.box("TopMetal1", island_x - 0.82, tab_y - 0.82, cf_x + 2.0, tab_y + 0.82)
    draw.via(5, island_x, tab_y)
    draw.stack(island_x, tab_y, 3, 5)
    draw.stack(fb_head[0], fb_head[1], 1, 3)
    draw.vline("Metal3", island_x, fb_head[1], tab_y)
    draw.hline("Metal3", fb_head[0], island_x, fb_head[1])
    draw.label("Metal3", fb_head[0], fb_head[1] + 1.0, "fb")
    draw.vline("Metal3", fb_head[0], fb_head[1], fb_head[1] + 1.2)

    # vref_tia
    x_vref = pair.gates[4][0] + 0.5
    draw.stack(x_vref, y_vref, 1, 3)
    ports["vref_tia"] = (x_vref, y_vref)

    # tail current source
    kind, w, l, ng = TIA["mtail"]
    y_ptap = y_vref + 0.13 + 0.7
    y = y_ptap + 0.3 + 0.6
    tail_width = width_of(kind, w, l, ng)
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
        trunk(x, tia_pair_levels["tail"], y + 1.0)
    x_nb = tail.gates[1][0] + 0.5
    draw.stack(x_nb, y_nb, 1, 3)
    ports["nb_tia"] = (x_nb, y_nb)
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
    mirror_width = width_of(kind, 2 * w, l, 2)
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

    # PMOS cascodes, each in its own well on its source
    # The two wells and the sources' well above are on three nets, so they
    # keep 1.8 um apart (NW.b1). Each well tie sits on the outer side, next
    # to the source strip it is joined to. The gate bar keeps 0.5 um clear
    # of the mirror's, since pc_tia on the mirror node upsets the balance.
    kind, w, l, ng = TIA["mcas1"]
    y = y_mirror + 1.4
    cas_width = width_of(kind, w, l, ng) - 0.31
    cas_gap = 2 * 0.31 + 1.88
    cas1 = Mos(kit, draw, kind, w, l, ng, snap(x_tia - cas_gap / 2 - cas_width), y)
    cas2 = Mos(kit, draw, kind, w, l, ng, snap(x_tia + cas_gap / 2), y)
    x_pc = cas1.x0 - 1.6
    y_pc = cas1.gate_bar(range(ng), "bottom", reach=[x_pc])
    cas2.gate_bar(range(ng), "bottom", reach=[cas1.gates[-1][0]])
    y_cas_out = y + 1.5
    cas1_strips, cas2_strips = ["fold1", "tia_out"] * 2, ["mirror", "fold2"] * 2
    cas1.tracks({"fold1": [x_fold1], "tia_out": [x_out]}, {"fold1": y + 0.5, "tia_out": y_cas_out}, cas1_strips)
    cas2.tracks({"fold2": [x_fold2], "mirror": [x_mirror]}, {"fold2": y + 0.5, "mirror": y_cas_out}, cas2_strips)
    for device, side, strip in ((cas1, -1, 0), (cas2, 1, -1)):
        edge = device.x0 if side < 0 else device.x1
        inner, outer = edge + side * 0.45, edge + side * 0.85
        draw.box("Activ", inner, device.y0, outer, device.y1)
        draw.box("Metal1", outer, device.y0, device.strips[strip] - side * 0.08, device.y1)
        for index in range(5):
            draw.square("Cont", (inner + outer) / 2, device.y0 + 0.28 + index * 0.36, 0.16)
        draw.box("NWell", outer + side * 0.25, device.y0 - 0.31, edge, device.y1 + 0.31)
    draw.stack(x_pc, y_pc, 1, 3)
    ports["pc_tia"] = (x_pc, y_pc)
    for x in (x_out, x_mirror):
        draw.via(2, x, y_cas_out)
    draw.via(2, x_out, y_out_track)
    trunk(x_out, y_out_track, y_cas_out)
    trunk(x_mirror, y_mirror, y_cas_out)
    draw.via(2, x_fold1, y + 0.5)
    draw.via(2, x_fold2, y + 0.5)

    # PMOS folding sources, ABBAABBA about the vdd strips
    kind, w, l, ng = TIA["msrc1"]
    finger = w / ng
    # The sources' well reaches far below their pb_tia gate bars, except over the cascode
    # wells, so that the bars load the line to vdd and not to the substrate. A bare gap under
    # the bars added 7 fF to vss and lost 0.9 dB of supply rejection at 10 MHz.
    nwell_bottom = y_mirror + 0.13 + 0.9
    nwell_step = (cas1.x0 - 1.1 - 1.85, cas2.x1 + 1.1 + 1.85, cas1.y1 + 0.31 + 1.85)
    y = nwell_step[2] + 0.31
    strips, fingers = interleave("ABBAABBA", {"A": "fold1", "B": "fold2", "shared": "vdd"})
    src_width = width_of(kind, 2 * w, l, 2 * ng) - 0.31
    src = Mos(kit, draw, kind, 2 * w, l, 2 * ng, snap(x_tia - src_width / 2), y)
    y_ntap = y + finger + 0.9
    src_dummies = [dummy(kit, draw, kind, finger, l, src.x0 - GAP - (l + 0.68), y, y_ntap),
                   dummy(kit, draw, kind, finger, l, src.x1 + 0.15 + GAP, y, y_ntap)]
    y_pb = src.gate_bar(range(2 * ng), "bottom")
    for index, net in enumerate(strips):
        if net == "vdd":
            src.strip_to(index, y_ntap)
    nwell_top = y_ntap + 0.9

    # fold tracks on Metal3 over a vss sheet
    # The pb_tia gates, the vdd strips and the well all carry the supply ripple, and any
    # capacitance from them to a folding node injects it. So the drains keep one contact
    # each, the tracks cross on Metal3 above a Metal2 sheet on vss that spans the well,
    # and both tracks run the full span so that the two nodes load alike.
    src_levels = {"fold1": y + 1.2, "fold2": y + 2.6}
    src.short_strips({index: src_levels[net] for index, net in enumerate(strips) if net in src_levels})
    fold_taps = [(x, src_levels[net]) for x, net in zip(src.strips, strips) if net in src_levels]
    fold_span = (fold_taps[0][0], fold_taps[-1][0])
    for x, level in fold_taps:
        draw.stack(x, level, 1, 3)
    for level in src_levels.values():
        draw.hline("Metal3", *fold_span, level)
    shield = (y + 0.1, src.y1 - 0.1)
    sheet_holes = list(fold_taps)
    # the sheet's vias sit on the vdd strips, clear of every fold via
    posts = [x for x, net in zip(src.strips, strips) if net == "vdd"]

    # fold trunks, shielded below where they enter the well
    for x, net in ((x_fold1, "fold1"), (x_fold2, "fold2")):
        draw.via(2, x, tia_pair_levels[net])
        trunk(x, tia_pair_levels[net], y + 0.45)
        draw.via(3, x, y + 0.45)
        draw.vline("Metal4", x, y + 0.45, src_levels[net])
        draw.via(3, x, src_levels[net])
        draw.box("Metal2", x - 0.8, y_ptap2, x + 0.8, cas1.y0 + 0.05)
        draw.via(1, x, y_ptap2)
    ntap_x0, ntap_x1 = src_dummies[0].x0 - 0.3, src_dummies[1].x1 + 0.3
    draw.tap(ntap_x0, ntap_x1, y_ntap, well=True)
    sheet = (ntap_x0 - 0.6, nwell_bottom - 0.6, ntap_x1 + 0.6, nwell_top + 0.4)
    notch = (cas1.x0 - 0.6, sheet[1], cas2.x1 + 0.6, y_cas_out + 0.45)
    sheet_holes.append((x_pc, y_pc))
    draw.sheet("NWell", [(ntap_x0 - 0.6, nwell_bottom, ntap_x1 + 0.6, nwell_top)],
               [(nwell_step[0], nwell_bottom, nwell_step[1], nwell_step[2])])
    draw.label("Metal1", ntap_x0 + 2.0, y_ntap, "vdd")
    tia_right = max(ntap_x1 + 0.6, tie_right + 0.3)

    # post-amplifier above the TIA, on its own substrate spine
    pa_spine = nwell_top + 1.4
    pa_base = pa_spine + 0.3
    x_pa = x_tia

    # tail current source
    kind, w, l, ng = PA["mtail"]
    y = pa_base + 0.9
    pa_tail = Mos(kit, draw, kind, w, l, ng, snap(x_pa - width_of(kind, w, l, ng) / 2), y)
    strips = ["vss" if index % 2 == 0 else "tail" for index in range(ng + 1)]
    for index, net in enumerate(strips):
        if net == "vss":
            pa_tail.strip_to(index, pa_spine)
    y_nb_pa = pa_tail.gate_bar(range(ng), "top")
    pa_tail.tracks({}, {"tail": y + 1.0}, strips)
    pa_tail_track = y + 1.0
    x_nbpa = pa_tail.gates[0][0] + 0.5
    draw.stack(x_nbpa, y_nb_pa, 1, 3)
    ports["nb_pa"] = (x_nbpa, y_nb_pa)

    # input pair ABBA with cascodes at both ends
    y_ptap_pa = y_nb_pa + 0.13 + 0.7
    kind, w, l, ng = PA["m1"]
    finger = w / ng
    y = y_ptap_pa + 0.3 + 1.05
    strips, fingers = interleave("ABBA", {"A": "drain1", "B": "drain2", "shared": "tail"})
    pair_width = width_of(kind, 2 * w, l, 2 * ng)
    pa_pair = Mos(kit, draw, kind, 2 * w, l, 2 * ng, snap(x_pa - pair_width / 2), y)
    pa_dummies = [dummy(kit, draw, kind, finger, l, pa_pair.x0 - GAP - (l + 0.68), y, y_ptap_pa),
                  dummy(kit, draw, kind, finger, l, pa_pair.x1 + 0.15 + GAP, y, y_ptap_pa)]
    kind_c, w_c, l_c, ng_c = PA["mc1"]
    casc_width = width_of(kind_c, w_c, l_c, ng_c)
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
        trunk(x, pa_tail_track, pa_levels["tail"])
    x_tin = pa_pair.gates[0][0] + 0.5
    draw.stack(x_tin, y_tin, 1, 4)

    # tia_out climbs on Metal4 from the cascode to the post-amplifier's bottom bar
    draw.via(3, x_out, y_cas_out)
    draw.vline("Metal4", x_out, y_cas_out, y_tin)
    draw.hline("Metal4", x_tin, x_out, y_tin)
    draw.label("Metal4", x_out, (y_cas_out + y_tin) / 2, "tia_out")

    # vref_pa and nc_pa
    x_vrefpa = pa_pair.gates[3][0] + 0.5
    draw.stack(x_vrefpa, y_vref_pa, 1, 3)
    ports["vref_pa"] = (x_vrefpa, y_vref_pa)
    y_nc = y_nc1 + 0.75
    for device in (mc1, mc2):
        x = device.gates[0][0] + 0.25
        draw.stack(x, y_nc1, 1, 2)
        draw.vline("Metal2", x, y_nc1, y_nc)
    x_nc = mc2.x1 + 1.2
    draw.hline("Metal2", mc1.gates[0][0] + 0.25, x_nc, y_nc)
    draw.via(2, x_nc, y_nc)
    ports["nc_pa"] = (x_nc, y_nc)
    pa_left, pa_right = min(mc1.x0, pa_tail.x0) - 1.5, max(mc2.x1, pa_tail.x1, x_nc) + 1.5
    draw.tap(pa_left - 0.3, pa_right + 0.3, y_ptap_pa)
    for x in (pa_left, pa_right):
        draw.box("Activ", x - 0.3, pa_spine, x + 0.3, y_ptap_pa)
        draw.box("Metal1", x - 0.3, pa_spine, x + 0.3, y_ptap_pa)
        draw.box("pSD", x - 0.4, pa_spine, x + 0.4, y_ptap_pa)

    # diode loads, ABBA single fingers with dummies
    pa_nwell_bottom = y_nc + 0.3 + 1.2
    kind, w, l, ng = PA["mload1"]
    finger = w / ng
    y = pa_nwell_bottom + 0.31 + 0.9
    unit_width = width_of(kind, finger, l, 1) - 0.31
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
    bleed_width = width_of(kind, 2 * w, l, 2 * ng) - 0.31
    kind_b, w_b, l_b, ng_b = PA["mbias"]
    bias_width = width_of(kind_b, w_b, l_b, ng_b) - 0.31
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
        trunk(x_trunk, y_out_pa, bleed_levels[net])
        draw.label("Metal3", x_trunk, (y_out_pa + bleed_levels[net]) / 2, net)
    x_pbpa = bleed.gates[0][0] + 0.5
    draw.stack(x_pbpa, y_pb_pa, 1, 3)
    ports["pb_pa"] = (x_pbpa, y_pb_pa)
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
    ports["vdd_pa"] = (x_vddpa, y_top_ntap)

    # both spines, joined on Metal1 up the right edge
    x_link = max(tia_right, pa_right) + 1.3
    draw.tap(0.5, x_link + 0.3, y_spine)
    draw.tap(pa_left - 0.3, x_link + 0.3, pa_spine)
    draw.box("Metal1", x_link - 0.3, y_spine, x_link + 0.3, pa_spine)
    draw.label("Metal1", 2.0, y_spine, "vss")

    # bypass and load capacitors over the devices
    def wire(layer, points):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if abs(y0 - y1) < 1e-6:
                draw.hline(layer, x0, x1, y0)
            else:
                draw.vline(layer, x0, y0, y1)

    def capacitor(name, x0, y0, island):
        """A MIM whose Metal5 plate has its lower left at (x0, y0), its top plate tabbed out to a
        Metal4 pad at island, which lies outside the plate."""
        w, l = CAPS[name][2:]
        cell = kit.cell("cmim", w=w, l=l)
        (cx0, cy0), (cx1, cy1) = cell.bounding_box()
        top.add(gdstk.Reference(cell, (snap(x0 - cx0), snap(y0 - cy0))))
        size = cx1 - cx0
        x, y = island
        if x < x0:
            draw.box("TopMetal1", x - 0.82, y - 0.82, x0 + 2.0, y + 0.82)
        elif x > x0 + size:
            draw.box("TopMetal1", x0 + size - 2.0, y - 0.82, x + 0.82, y + 0.82)
        elif y < y0:
            draw.box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y0 + 2.0)
        else:
            draw.box("TopMetal1", x - 0.82, y0 + size - 2.0, x + 0.82, y + 0.82)
        draw.via(5, x, y)
        draw.via(4, x, y)
        draw.label("Metal4", x, y, CAPS[name][0])

    def tied(net, points):
        """Metal4 from the net's port to its island."""
        draw.via(3, *ports[net])
        wire("Metal4", [ports[net]] + points)

    size = {name: CAPS[name][2] + 1.2 for name in CAPS}

    # left column: vss plates joined on Metal5, fed from the post-amplifier spine
    column_x = snap(rf_right + 1.45)
    island_x = column_x + 13.2 + 1.4
    draw.tap(column_x, pa_left, pa_spine)
    capacitor("cnb_tia", column_x, 9.8, (island_x, ports["nb_tia"][1]))
    tied("nb_tia", [(island_x, ports["nb_tia"][1])])
    capacitor("cpc_tia", column_x, 24.5, (island_x, 30.0))
    tied("pc_tia", [(island_x + 1.8, ports["pc_tia"][1]), (island_x + 1.8, 30.0), (island_x, 30.0)])
    capacitor("cnb_pa", column_x, 39.2, (island_x, 45.0))
    tied("nb_pa", [(island_x + 3.3, ports["nb_pa"][1]), (island_x + 3.3, 45.0), (island_x, 45.0)])
    capacitor("cnc_pa", island_x + 5.8, 39.2, (island_x + 5.8 + 13.2 + 1.4, 45.0))
    tied("nc_pa", [(island_x + 5.8 + 13.2 + 1.4, ports["nc_pa"][1]), (island_x + 5.8 + 13.2 + 1.4, 45.0)])
    draw.box("Metal5", column_x + 0.4, 9.8, column_x + 1.4, 52.4)
    draw.box("Metal5", column_x + 13.0, 50.5, island_x + 6.0, 51.5)
    draw.stack(column_x + 4.4, pa_spine, 1, 5)

    # TIA middle
    capacitor("cvref_tia", ports["vref_tia"][0] - 1.4 - size["cvref_tia"], 2.5, ports["vref_tia"])
    draw.stack(ports["vref_tia"][0] - 6.8, y_ptap, 1, 5)
    draw.stack(ports["vref_tia"][0], ports["vref_tia"][1], 3, 4)
    x_pb_island = ports["vref_tia"][0] + 2.15
    capacitor("cpb_tia", x_pb_island - 1.4 - size["cpb_tia"], 17.5, (x_pb_island, y_pb))
    draw.stack(x_pb_island, y_pb, 1, 4)
    draw.stack(x_pb_island - 12.0, y_ntap, 1, 5)
    capacitor("cout", x_out + 1.4, 12.0, (x_out, 19.5))
    draw.stack(x_out + 8.8, y_ptap2, 1, 5)

    # supply bypass in the lower right corner, vdd from the TIA's well tie
    x_supply = snap(x_link + 0.2 - size["csupply"])
    capacitor("csupply", x_supply, 0.2, (x_supply - 1.4, y_ntap))
    draw.stack(x_supply - 1.4, y_ntap, 1, 4)
    draw.stack(x_supply + 10.0, y_ptap, 1, 5)
    for x in posts:
        if x_supply + 2.0 < x < fold_span[1]:
            draw.stack(x, shield[1] - 0.35, 2, 5)

    # vss sheet under the fold tracks, and its cover on Metal4 below cpb_tia's vdd plate
    def around(points):
        return [(x - 0.55, y - 0.45, x + 0.55, y + 0.45) for x, y in points]

    crossings = [(x_pb_island, y_pb), (x_pb_island - 12.0, y_ntap)]
    draw.sheet("Metal2", [sheet], [notch] + around(sheet_holes + crossings + [(x_supply - 1.4, y_ntap)]))
    cover = (x_pb_island - 4.4 - size["cpb_tia"], x_pb_island + 1.6)
    draw.sheet("Metal4", [(cover[0], notch[3], cover[1], sheet[3])], around(crossings))
    for x in posts:
        if cover[0] + 0.5 < x < cover[1] - 0.5:
            draw.stack(x, shield[0] + 0.35, 2, 4)
            draw.stack(x, shield[1] - 0.35, 2, 4)

    # post-amplifier lines
    capacitor("cvref_pa", ports["vref_pa"][0] + 1.4, 33.5, ports["vref_pa"])
    draw.stack(ports["vref_pa"][0], ports["vref_pa"][1], 3, 4)
    draw.stack(ports["vref_pa"][0] + 5.0, y_ptap_pa, 1, 4)
    draw.vline("Metal4", ports["vref_pa"][0] + 5.0, y_ptap_pa, 34.5)
    draw.via(4, ports["vref_pa"][0] + 5.0, 34.5)
    x_pbpa_plate = snap(x_link + 0.2 - size["cpb_pa"])
    capacitor("cpb_pa", x_pbpa_plate, 37.4, (x_pbpa_plate - 1.4, ports["pb_pa"][1]))
    tied("pb_pa", [(x_pbpa_plate - 1.4, ports["pb_pa"][1])])
    tied("vdd_pa", [(x_pbpa_plate + 2.0, ports["vdd_pa"][1])])
    draw.via(4, x_pbpa_plate + 2.0, ports["vdd_pa"][1])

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
