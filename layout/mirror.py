#!/usr/bin/env python3
# Sense mirror layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import (METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA3, VIA4, Column, rect,  # noqa: E402
                     stack)

WIDTH, LENGTH = 5, 12
PORTS = ["isense", "ramp", "ibm", "vdd", "vss"]


def pair(column, first, second, gate):
    """Two devices of four fingers each in the order ABBAABBA, between dummies."""
    column.transistor("pmos", WIDTH, LENGTH, "vdd", "vdd", "vdd")
    for name in "ABBAABBA":
        source, drain = first if name == "A" else second
        column.transistor("pmos", WIDTH, LENGTH, source, drain, gate)
    column.transistor("pmos", WIDTH, LENGTH, "vdd", "vdd", "vdd")


def capacitor(cell, library, x, y, size, bottom, top, tracks):
    """A cap_cmim with its bottom plate led left on Metal4 and its top plate led down and left."""
    cap = devices.device(library, "cmim", w=f"{size:g}u", l=f"{size:g}u")
    cell.add(gdstk.Reference(cap, (x, y)))

    # Bottom plate tab
    middle = y + size / 2
    rect(cell, METAL5, x - 2.6, middle - 1.0, x - 0.3, middle + 1.0)
    stack(cell, x - 1.8, middle, VIA4)
    rect(cell, METAL4, tracks[bottom] - 0.5, middle - 0.3, x - 1.3, middle + 0.3)
    stack(cell, tracks[bottom], middle, VIA3)

    # Top plate lead
    centre = x + size / 2
    rect(cell, TOPMETAL1, centre - 1.0, y - 3.4, centre + 1.0, y + 0.68)
    rect(cell, METAL5, centre - 0.8, y - 5.0, centre + 0.8, y - 2.2)
    rect(cell, TOPVIA1, centre - 0.21, y - 2.91, centre + 0.21, y - 2.49)
    stack(cell, centre, y - 4.4, VIA4)
    rect(cell, METAL4, tracks[top] - 0.5, y - 4.7, centre, y - 4.1)
    stack(cell, tracks[top], y - 4.4, VIA3)
    return {bottom: [middle], top: [y - 4.4]}


def build():
    library = gdstk.Library("mirror")
    cell = library.new_cell("mirror")
    column = Column(library, cell)

    # Substrate tie
    column.tap("ptap1", "vss", LENGTH + 0.68)

    # Input pair XMR1 and XMO1, then the cascodes XMR2 and XMO2
    start = column.y
    pair(column, ("vdd", "y"), ("vdd", "x"), "isense")
    pair(column, ("y", "isense"), ("x", "ramp"), "ibm")

    # Cascode bias device XMB
    column.transistor("pmos", 2.5, LENGTH, "vdd", "vdd", "vdd")
    column.transistor("pmos", 2.5, LENGTH, "vdd", "ibm", "ibm")
    column.transistor("pmos", 2.5, LENGTH, "vdd", "vdd", "vdd")
    column.strip("ntap1", "vdd", start)

    # Keep the ramp track apart, since its wiring loads the ramp capacitor
    tracks = column.tracks(["vss", "vdd", "y", "x", "ibm", "isense", None, None, "ramp"])

    # Decoupling XC1 (isense) and XC2 (ibm), top plates to vdd
    left = max(tracks.values()) + 4.0
    reach = capacitor(cell, library, left, 8.0, 18, "isense", "vdd", tracks)
    for net, places in capacitor(cell, library, left, 36.0, 26, "ibm", "vdd", tracks).items():
        reach.setdefault(net, []).extend(places)
    column.finish(reach)

    devices.label_ports(cell, column, tracks, PORTS)
    return library, cell


if __name__ == "__main__":
    devices.write(build, "mirror")
