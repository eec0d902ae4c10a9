"""Draw lvs_cell (one nmos, one rhigh, one MIM capacitor and a substrate tie) from the kit's PCells.

Run by a Python with the klayout module: lvs_layout.py OUT.gds
"""

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lvs_cell")
if pya.Library.library_by_name("SG13_dev") is None:
    sys.exit("lvs_layout: the SG13_dev PCell library did not load")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(x1, y1, x2, y2))


def label(target, name, x, y):
    top.shapes(target).insert(pya.DText(name, x, y))


def place(name, parameters, x, y):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"lvs_layout: no {name} PCell")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


ACTIV, GATPOLY, CONT, PSD = layer(1), layer(5), layer(6), layer(14)
METAL1, METAL1_TEXT = layer(8), layer(8, 25)
METAL5_TEXT, TOPMETAL1_TEXT = layer(67, 25), layer(126, 25)

place("nmos", {"w": "2u", "l": "1u", "ng": "1"}, 0, 0)
rhigh = place("rhigh", {"w": "0.5u", "l": "5u"}, 4, 0)
place("cmim", {"w": "6u", "l": "6u"}, 8, 0)

# gate contact
box(GATPOLY, 0.34, 2.0, 1.34, 2.7)
box(CONT, 0.76, 2.36, 0.92, 2.52)
box(METAL1, 0.7, 2.3, 0.98, 2.58)
label(METAL1_TEXT, "in", 0.84, 2.44)

# drain to the resistor's lower head
bottom = rhigh.dbbox().bottom
box(METAL1, 1.45, bottom, 1.61, 0.2)
box(METAL1, 1.45, bottom, 4.48, bottom + 0.26)
label(METAL1_TEXT, "out", 3.0, bottom + 0.13)
label(METAL1_TEXT, "vdd", 4.25, 5.28)

# Draw the tie plainly, because the ptap1 PCell adds a tap device and its own substrate net.
box(ACTIV, -3.0, 0.0, -2.22, 0.78)
box(PSD, -3.03, -0.03, -2.19, 0.81)
box(CONT, -2.69, 0.31, -2.53, 0.47)
box(METAL1, -2.86, 0.14, 0.16, 0.64)
label(METAL1_TEXT, "vss", -2.6, 0.4)

# capacitor plates
label(TOPMETAL1_TEXT, "ctop", 11.0, 3.0)
label(METAL5_TEXT, "cbot", 7.6, 3.0)

layout.write(sys.argv[1])
