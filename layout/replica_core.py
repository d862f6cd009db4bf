#!/usr/bin/env python3
# Replica core layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import Column  # noqa: E402

PORTS = ["cn", "cp", "vref", "gp", "vcp", "vcn", "vdd", "vss"]


def build():
    library = gdstk.Library("replica_core")
    cell = library.new_cell("replica_core")
    column = Column(library, cell)

    # NMOS replica XMNS and its cascode XMNC
    start = column.y
    column.transistor("nmos", 1, 19, "vss", "vss", "vss")
    column.transistor("nmos", 1, 19, "vss", "dn", "vref")
    column.transistor("nmos", 1, 19, "vss", "vss", "vss")

    # Tie row under the long devices, whose far ends lie beyond 20 um of the strip (LU.b)
    column.tap("ptap1", "vss", 19.68)
    column.transistor("nmos", 4, 4, "dn", "cn", "vcn")

    # Fold pair XMF1 and XMF2 in the order ABBA, then the fold cascode XMFC
    column.transistor("nmos", 1, 10, "vss", "vss", "vss")
    for name in "ABBA":
        column.transistor("nmos", 1, 10, "vss", "fd" if name == "A" else "fs", "fd")
    column.transistor("nmos", 1, 10, "vss", "vss", "vss")
    column.transistor("nmos", 3, 4, "fs", "cp", "vcn")
    column.strip("ptap1", "vss", start)

    # PMOS replica XMPS and its cascode XMPC, in a well clear of the NMOS
    column.y += 2.5
    start = column.y
    column.transistor("pmos", 5.3, 10, "vdd", "vdd", "vdd")
    column.transistor("pmos", 5.3, 10, "vdd", "dp", "gp")
    column.transistor("pmos", 5.3, 10, "vdd", "vdd", "vdd")
    column.transistor("pmos", 8, 2, "dp", "fd", "vcp")
    column.strip("ntap1", "vdd", start)

    tracks = column.tracks(["vss", "vdd", "vref", "gp", "vcp", "vcn", "dn", "fs", "fd", "dp",
                            "cn", "cp"])
    column.finish()
    devices.label_ports(cell, column, tracks, PORTS)
    return library, cell


if __name__ == "__main__":
    devices.write(build, "replica_core")
