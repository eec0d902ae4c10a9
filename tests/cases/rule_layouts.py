# Small GDS layouts with known LU.b and wide-space answers, written without klayout

import math
import struct

DBU = 1e-3

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def real8(value):
    """GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa."""
    if value == 0:
        return bytes(8)
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    mantissa = int(round(value * 2**56))
    if mantissa >= 2**56:
        mantissa //= 16
        exponent += 1
    return bytes([sign | exponent]) + mantissa.to_bytes(7, "big")


def record(kind, data=b""):
    if len(data) % 2:
        data += b"\0"
    return struct.pack(">HH", len(data) + 4, kind) + data


def text(kind, value):
    return record(kind, value.encode("ascii"))


def integers(kind, values, size):
    code = ">" + ("h" if size == 2 else "i") * len(values)
    return record(kind, struct.pack(code, *values))


def dbu(value):
    return int(round(value / DBU))


def rectangle(layer, x1, y1, x2, y2):
    """One boundary on (layer, datatype), corners in um."""
    return ("box", layer, (dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


def reference(cell, x, y):
    return ("ref", cell, (dbu(x), dbu(y)))


def gds_bytes(cells):
    """cells maps a cell name to its rectangles and references, in the order given."""
    stamp = [2026, 1, 1, 0, 0, 0] * 2
    stream = [integers(0x0002, [600], 2), integers(0x0102, stamp, 2), text(0x0206, "rules")]
    stream.append(record(0x0305, real8(DBU) + real8(DBU * 1e-6)))
    for name, items in cells.items():
        stream += [integers(0x0502, stamp, 2), text(0x0606, name)]
        for kind, target, values in items:
            if kind == "box":
                x1, y1, x2, y2 = values
                corners = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
                stream += [record(0x0800), integers(0x0D02, [target[0]], 2), integers(0x0E02, [target[1]], 2)]
                stream += [integers(0x1003, corners, 4), record(0x1100)]
            else:
                stream += [record(0x0A00), text(0x1206, target), integers(0x1003, list(values), 4), record(0x1100)]
        stream.append(record(0x0700))
    stream.append(record(0x0400))
    return b"".join(stream)


def write(path, cells):
    path.write_bytes(gds_bytes(cells))
    return path


# LU.b cases


def nplus(x1, y1, x2, y2):
    return [rectangle(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [rectangle(ACTIV, x1, y1, x2, y2), rectangle(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def tie_at_distance(distance):
    """A 2 x 1 um N+ area whose far edge is the given distance from a tie."""
    return {"top": nplus(0, 0, 2, 1) + tie(distance, 0, distance + 1, 1)}


def tie_on_diagonal(dx, dy):
    """The N+ corner at the origin is the far point and the tie's corner the near one."""
    return {"top": nplus(0, 0, 1, 1) + tie(dx, dy, dx + 1, dy + 1)}, math.hypot(dx, dy)


def long_strip_with_tie_at_one_end():
    """A 30 um N+ strip that touches the 20 um zone of its tie at one end only."""
    return {"top": nplus(0, 0, 30, 0.5) + tie(-2, 0, -1, 0.5)}


def nplus_without_tie():
    return {"top": nplus(0, 0, 2, 1)}


def nwell_tap_without_tie():
    """N+ inside an NWell is a well tap, and no substrate tie is needed."""
    return {"top": nplus(0, 0, 2, 1) + [rectangle(NWELL, -1, -1, 3, 2)]}


def tie_in_subcell(distance):
    """The N+ area and its tie sit in one placed subcell."""
    return {"unit": tie_at_distance(distance)["top"], "top": [reference("unit", 100, 50)]}


# Wide-line spacing cases


def parallel_pair(layer, wide, narrow, space, run, origin=(0, 0)):
    """A wide line and a narrow neighbour beside it, both run um long."""
    x, y = origin
    return [
        rectangle(layer, x, y, x + wide, y + run),
        rectangle(layer, x + wide + space, y, x + wide + space + narrow, y + run),
    ]


def wide_pair(layer, wide, space, run=5.0, narrow=0.3, origin=(0, 0)):
    return {"top": parallel_pair(layer, wide, narrow, space, run, origin)}


def two_violations(first_first):
    """Metal1 at 0.21 um (0.01 short) and Metal2 at 0.20 um (0.04 short)."""
    metal1 = parallel_pair(METAL1, 0.5, 0.3, 0.21, 5.0, (0, 0))
    metal2 = parallel_pair(METAL2, 0.5, 0.3, 0.20, 5.0, (0, 20))
    return {"top": metal1 + metal2 if first_first else metal2 + metal1}
