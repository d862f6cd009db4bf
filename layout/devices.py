# Kit device cells and stacked columns

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = BUILD / "cells"
GRID = 0.005

ACTIV = (1, 0)
POLY = (5, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
LABEL3 = (30, 25)

# Column geometry, um
UNIT_GAP = 1.0
TAP_GAP = 1.2
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
TRACK_OFFSET = 1.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    import gdstk
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, cut, below, above, x, y, size=0.19, pad=0.05, across=0.045):
    """One cut centred at (x, y) with pads on the metals below and above."""
    half = size / 2
    rect(cell, cut, x - half, y - half, x + half, y + half)
    rect(cell, below, x - half - pad, y - half - across, x + half + pad, y + half + across)
    rect(cell, above, x - half - pad, y - half - across, x + half + pad, y + half + across)


def cell_name(kind, params):
    return kind + "_" + "_".join(f"{key}{value}".replace(".", "p") for key, value in params.items())


def device(library, kind, **params):
    """The kit's PCell as a gdstk cell, made once by KLayout and kept under build/layout/cells."""
    import gdstk
    name = cell_name(kind, params)
    for cell in library.cells:
        if cell.name == name:
            return cell
    path = CELLS / f"{name}.gds"
    if not path.exists():
        CELLS.mkdir(parents=True, exist_ok=True)
        python = os.environ.get("PYTHON_EXE", "python3")
        print(f"devices: making {name}", flush=True)
        subprocess.run([python, __file__, kind, str(path)] +
                       [f"{key}={value}" for key, value in params.items()], check=True)
    cell = gdstk.read_gds(str(path))[name]
    library.add(cell)
    return cell


class Column:
    """Devices stacked along their width, each terminal led on Metal2 to a Metal3 track on the right."""

    def __init__(self, library, cell, x=0.0, y=0.0):
        self.library, self.cell = library, cell
        self.x, self.y, self.bottom = x, y, y
        self.length = 0.0
        self.stubs = []
        self.wells = []
        self.dummies = []

    def transistor(self, kind, w, l, source, drain, gate):
        """One finger: Activ from x to x + l + 0.68, source contacts on the left, drain on the right."""
        import gdstk
        unit = device(self.library, kind, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        x, y = self.x, self.y
        self.cell.add(gdstk.Reference(unit, (x, y)))
        self.length = max(self.length, l + 0.68)

        # Gate contacts above the channel
        rect(self.cell, POLY, x + 0.34, y + w, x + l + 0.34, y + w + 0.45)
        strip_end = x + l + 0.18
        first, last = x + 0.55, strip_end - 0.05 - 0.16
        contact = first
        while contact <= last + 1e-6:
            rect(self.cell, CONT, contact, y + w + 0.2, contact + 0.16, y + w + 0.36)
            contact += 0.5
        rect(self.cell, METAL1, x + 0.5, y + w + 0.15, strip_end, y + w + 0.41)
        self._lead(strip_end - 0.3, y + w + 0.28, gate)

        if source == drain == gate:
            self.dummies.append(y + w / 2)

        # Source and drain leads
        self._lead(x + 0.15, y + 0.25, source, pad=True)
        self._lead(x + l + 0.53, y + (w / 2 if w >= 2 else w - 0.25), drain, pad=True)
        self.y += w + UNIT_GAP
        return self

    def tap(self, kind, net, length):
        """A row of ptap1 or ntap1, 1 um high."""
        import gdstk
        row = device(self.library, kind, w="1u", l=f"{length:g}u")
        x, y = self.x, self.y + TAP_GAP - UNIT_GAP
        self.cell.add(gdstk.Reference(row, (x + length, y), rotation=1.5707963267948966))
        self._lead(x + length - 0.4, y + 0.5, net)
        self.y = y + 1.0 + TAP_GAP
        return self

    def strip(self, kind, net, start):
        """A ptap1 or ntap1 1 um wide along the left of everything placed since start, led out
        through the middle of each dummy."""
        import gdstk
        end = self.y - UNIT_GAP
        row = device(self.library, kind, w="1u", l=f"{end - start:g}u")
        self.cell.add(gdstk.Reference(row, (self.x - 2.2, start)))
        for y in self.dummies:
            if start < y < end:
                self._lead(self.x - 1.7, y, net)
        if kind == "ntap1":
            self.wells.append((start, end))

    def _lead(self, x, y, net, pad=False):
        if pad:
            rect(self.cell, METAL1, x - 0.15, y - 0.145, x + 0.15, y + 0.145)
        self.stubs.append((x, y, net))
        rect(self.cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def tracks(self, nets):
        """Metal3 tracks in the order given, None leaving a slot free; returns {net: x} and draws
        the Metal2 leads to them."""
        start = self.x + self.length + TRACK_OFFSET
        places = {net: start + index * TRACK_PITCH for index, net in enumerate(nets) if net}
        spans = {}
        landed = {}
        for x, y, net in sorted(self.stubs, key=lambda stub: stub[1]):
            track = places[net]
            rect(self.cell, METAL2, x - 0.15, y - 0.14, track + 0.2, y + 0.14)

            # Join leads closer than the Via2 pitch on Metal2 instead of landing another cut (V2.b)
            last = landed.get(net)
            if last is not None and y - last < 0.45:
                rect(self.cell, METAL2, track - 0.15, last - 0.14, track + 0.2, y + 0.14)
            else:
                via(self.cell, VIA2, METAL2, METAL3, track, y)
                landed[net] = y
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
        self.spans = spans
        self.places = places
        for start_y, end_y in self.wells:
            rect(self.cell, NWELL, self.x - 2.8, start_y - 0.6, self.x + self.length + 0.6, end_y + 0.6)
        return places

    def finish(self, extra=None):
        """Draw each track over its leads and any extra points {net: [y, ...]}."""
        for net, (low, high) in self.spans.items():
            for y in (extra or {}).get(net, []):
                low, high = min(low, y), max(high, y)
            track = self.places[net]
            rect(self.cell, METAL3, track - TRACK_WIDTH / 2, low - 0.3, track + TRACK_WIDTH / 2, high + 0.3)


def label(cell, net, x, y):
    import gdstk
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL3[0], texttype=LABEL3[1]))


def stack(cell, x, y, cut):
    """Two vias at (x, y), one above the other. A Via3 keeps to the width of a Metal3 track."""
    below, above = {VIA3: (METAL3, METAL4), VIA4: (METAL4, METAL5)}[cut]
    for dy in (-0.25, 0.25):
        rect(cell, cut, x - 0.095, y + dy - 0.095, x + 0.095, y + dy + 0.095)
    half = TRACK_WIDTH / 2 if cut == VIA3 else 0.5
    rect(cell, below, x - half, y - 0.5, x + half, y + 0.5)
    rect(cell, above, x - 0.5, y - 0.5, x + 0.5, y + 0.5)


def picture(library, top, path):
    """A small PNG of the drawn layers."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    colours = {ACTIV: "#2e8b57", POLY: "#d62728", METAL1: "#1f77b4", METAL2: "#9467bd",
               METAL3: "#ff7f0e", METAL4: "#8c564b", METAL5: "#17becf", TOPMETAL1: "#7f7f7f",
               NWELL: "#bcbd22"}
    flat = top.copy(top.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, axes = plt.subplots(figsize=(3.2, 3.2 * (y1 - y0) / (x1 - x0)), dpi=110)
    for layer, colour in colours.items():
        shapes = [polygon.points for polygon in flat.polygons
                  if (polygon.layer, polygon.datatype) == layer]
        fill = layer in (NWELL, TOPMETAL1, METAL5)
        axes.add_collection(PolyCollection(shapes, facecolors=colour if fill else "none",
                                           edgecolors=colour, linewidths=0.3,
                                           alpha=0.25 if fill else 0.9))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.savefig(path, bbox_inches="tight", pad_inches=0.02)
    print(f"devices: wrote {path}")


def make_pcell(kind, path, params):
    """Run under $PYTHON_EXE: one PCell, flattened into a cell named after its file."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    base = f"{pdk}/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [base, f"{base}/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401 registers SG13_dev
    layout = pya.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell(kind, "SG13_dev", params)
    top = layout.create_cell(Path(path).stem)
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(str(path))


if __name__ == "__main__":
    make_pcell(sys.argv[1], sys.argv[2], dict(arg.split("=", 1) for arg in sys.argv[3:]))


def label_ports(cell, column, tracks, ports):
    """Label each port on its track at the middle of its span."""
    for net in ports:
        low, high = column.spans[net]
        label(cell, net, tracks[net], (low + high) / 2)


def write(build, name):
    """Build the block, write its GDS into build/layout/ and, with --picture, its picture into doc/."""
    library, cell = build()
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"{name}.gds"
    library.write_gds(str(path))
    print(f"{name}: wrote {path}")
    if "--picture" in sys.argv:
        picture(library, cell, ROOT / "doc" / f"{name}_layout.png")
