"""Check that a GDS cell is the circuit of a netlist: same cell name, every port labelled in its top cell."""

import os
import re
from pathlib import Path

import klayout.db as db


class PortError(Exception):
    pass


def subcircuit_ports(netlist, name):
    """Ports of .subckt name in a SPICE file, continuation lines joined."""
    path = Path(netlist)
    if not path.exists():
        raise PortError(f"{path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise PortError(f"{path} has no subcircuit {name}")


def labels(gds, top):
    """Text labels drawn in the top cell itself."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PortError(f"{gds}: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise PortError(f"{gds} has no cell {top}")
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.add(shape.text.string.lower())
    return found


def check(gds, top, netlist):
    """Fail unless every port of the netlist's subcircuit top is labelled in the GDS's top cell."""
    if top is None:
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise PortError(f"{gds}: {error}") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise PortError(f"{gds} has {len(tops)} top cells")
        top = tops[0].name
    ports = subcircuit_ports(netlist, top)
    missing = sorted(set(ports) - labels(gds, top))
    if missing:
        raise PortError(f"{gds} cell {top} has no label for port {', '.join(missing)} of {netlist}")
    return ports


def add_option(parser):
    parser.add_argument("--cell-netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose subcircuit of the top cell's name must have every port labelled "
                             "in the GDS (default: $SIGNOFF_NETLIST, set by signoff)")


def check_option(options):
    """Under signoff the GDS must be the layout of the circuit it simulates."""
    if options.cell_netlist:
        check(options.gds, options.top, options.cell_netlist)
