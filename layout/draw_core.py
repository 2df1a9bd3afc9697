#!/usr/bin/env python3
"""Draw tia_core_open from the kit's PCells and the device sizes in netlist/sizes.spice."""
import argparse
import math
import os
import re
import sys
import tempfile
from collections import defaultdict

import gdstk
import klayout.db as kdb

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
KLAYOUT = PDK + "/libs.tech/klayout"
sys.modules.setdefault("pya", kdb)
sys.path[:0] = [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

GRID = 0.005
LAYER = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), m2=(10, 0), psd=(14, 0),
             via1=(19, 0), via2=(29, 0), m3=(30, 0), nwell=(31, 0), via3=(49, 0), m4=(50, 0),
             via4=(66, 0), m5=(67, 0), topvia1=(125, 0), tm1=(126, 0))
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["via1", "via2", "via3", "via4"]
GAP = 1.2          # Activ to Activ between tiles, room for one drain riser
RAIL_TOP = -0.70   # top of a row's tap rail in Metal1, tile-local
PITCH = 0.5        # Metal3 track pitch


def snap(value):
    return round(value / GRID) * GRID


# SIZES
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def read_sizes(path):
    sizes = {}
    for line in open(path):
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+0-9.e]+(?:meg|[fpnumk])?)", line):
                number = re.match(r"[-+0-9.e]+", value).group(0)
                suffix = value[len(number):]
                sizes[name] = float(number) * (SCALE[suffix] * 1e6 if suffix else 1)   # lengths in um
    return sizes


# KIT PCELLS
class Kit:
    """Writes each PCell variant headless into its own GDS and reads it back as a gdstk cell."""

    def __init__(self, library, work):
        self.library, self.work, self.cache = library, work, {}
        self.source = kdb.Layout()
        self.source.dbu = 0.001

    def pcell(self, kind, **params):
        key = (kind,) + tuple(sorted(params.items()))
        if key not in self.cache:
            name = "%s_%d" % (kind, len(self.cache))
            variant = self.source.create_cell(kind, "SG13_dev", params)
            out = kdb.Layout()
            out.dbu = 0.001
            out.create_cell(name).copy_tree(variant)
            options = kdb.SaveLayoutOptions()
            options.write_context_info = False
            path = os.path.join(self.work, name + ".gds")
            out.write(path, options)
            cell = gdstk.read_gds(path).cells[0]
            self.library.add(cell)
            self.cache[key] = cell
        return self.cache[key]


# SHAPES
class Canvas:
    def __init__(self, library, kit, name):
        self.library, self.kit = library, kit
        self.cell = gdstk.Cell(name)
        library.add(self.cell)
        self.tracks = defaultdict(list)   # (layer, y, net) -> x of every tap
        self.count = 0

    def rect(self, layer, x0, y0, x1, y1, cell=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYER[layer]
        (cell or self.cell).add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def cut(self, layer, x, y, cell=None):
        self.rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)

    def stack(self, x, y, low, high, pad=0.40):
        """Cuts from metal low to metal high at one point, with pads on the metals between."""
        for level in range(METALS.index(low), METALS.index(high)):
            self.cut(CUTS[level], x, y)
            for metal in (METALS[level], METALS[level + 1]):
                self.rect(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def place(self, cell, x, y, flip=False):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=flip))

    def new_cell(self, stem):
        self.count += 1
        cell = gdstk.Cell("%s_%d" % (stem, self.count))
        self.library.add(cell)
        return cell

    # WIRES
    def riser(self, x, y_from, y_to, start="m1", pad=True):
        """Metal2 from a terminal to a Metal3 track."""
        end = y_to + (0.15 if y_to > y_from else -0.15)
        if start == "m1":
            self.cut("via1", x, y_from)
            if pad:
                self.rect("m2", x - 0.22, y_from - 0.11, x + 0.22, y_from + 0.11)
            else:
                self.rect("m2", x - 0.12, y_from - (0.15 if end > y_from else -0.15), x + 0.12, y_from)
            self.rect("m2", x - 0.12, y_from, x + 0.12, end)
        else:
            self.rect("m2", x - 0.12, y_from, x + 0.12, end)
        self.cut("via2", x, y_to)

    def line(self, x, y_from, y_to):
        """Metal2 from a point on Metal2 to a Metal3 track."""
        end = y_to + (0.15 if y_to > y_from else -0.15)
        self.rect("m2", x - 0.12, y_from, x + 0.12, end)
        self.cut("via2", x, y_to)

    def tap(self, y, net, x, layer="m3"):
        self.tracks[(layer, snap(y), net)].append(snap(x))

    def trunk(self, x, ys, layer="m4", width=0.30, ends=()):
        """Vertical line with a cut to the metal below at each height in ys."""
        span = list(ys) + list(ends)
        self.rect(layer, x - width / 2, min(span) - 0.15, x + width / 2, max(span) + 0.15)
        below = METALS[METALS.index(layer) - 1]
        for y in ys:
            self.cut(CUTS[METALS.index(below)], x, y)

    def finish_tracks(self):
        for (layer, y, net), xs in self.tracks.items():
            self.rect(layer, min(xs) - 0.15, y - 0.12, max(xs) + 0.15, y + 0.12)

    def label(self, layer, text, x, y):
        number = LAYER[layer][0]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))
        self.cell.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1),
                                      layer=number, datatype=2))


# TRANSISTOR TILES
class Tile:
    def __init__(self, cell, width, finger, length, terms):
        self.cell, self.width, self.finger, self.length, self.terms = cell, width, finger, length, terms


def fingers(w, ng, units=1, tallest=8.0):
    """Finger count for the layout: at least ng, fingers no taller than tallest, a multiple of units."""
    count = max(ng, math.ceil(w / tallest - 1e-6))
    return units * math.ceil(count / units)


def mos(canvas, kind, w, l, ng, source="rail", dummy=False, diode=False):
    """One PCell with its gates joined above the Activ, sources below and drains on a Metal2 bar."""
    finger = snap(w / ng)
    if finger < 0.3:
        finger = round(finger / 0.01) * 0.01   # the PCell drops contacts on narrower fingers off a 10 nm grid
    pitch = l + 0.38
    width = 0.30 + ng * pitch
    pcell = canvas.kit.pcell(kind, w="%.3fu" % (finger * ng), l="%.3fu" % l, ng=ng)
    cell = canvas.new_cell(pcell.name)
    cell.add(gdstk.Reference(pcell))

    def r(layer, *box):
        canvas.rect(layer, *box, cell=cell)

    cols = [0.15 + i * pitch for i in range(ng + 1)]
    gates = [0.34 + j * pitch + l / 2 for j in range(ng)]

    # GATE BAR
    r("poly", gates[0] - l / 2 - 0.10, finger + 0.10, gates[-1] + l / 2 + 0.10, finger + 0.46)
    for x in gates:
        r("cont", x - 0.08, finger + 0.23, x + 0.08, finger + 0.39)
    xg = snap((gates[0] + gates[-1]) / 2)
    half = max((gates[-1] - gates[0]) / 2 + 0.13, 0.22)
    left = xg - half
    if dummy:
        left = -0.40
        r("m1", -0.40, RAIL_TOP - 0.02, -0.14, finger + 0.44)
    r("m1", left, finger + 0.18, xg + half, finger + 0.44)
    terms = {"g": (xg, finger + 0.31)}

    # SOURCES
    sources = cols if dummy else cols[0::2]
    if source == "rail" or dummy:
        for x in sources:
            r("m1", x - 0.08, RAIL_TOP - 0.02, x + 0.08, 0.0)
    else:
        for x in sources:
            r("m1", x - 0.08, -0.30, x + 0.08, 0.0)
        xs = snap((sources[0] + sources[-1]) / 2)
        half = max((sources[-1] - sources[0]) / 2 + 0.08, 0.22)
        r("m1", xs - half, -0.45, xs + half, -0.19)
        terms["s"] = (xs, -0.32)

    # DRAINS
    if not dummy:
        yd = snap(finger / 2)
        drains = cols[1::2]
        for x in drains:
            # a wider patch on short fingers keeps the drain's Metal1 above its minimum area
            px, py = (0.16, 0.15) if finger < 0.5 else (0.105, 0.145)
            r("m1", x - px, yd - py, x + px, yd + py)
            r("via1", x - 0.095, yd - 0.095, x + 0.095, yd + 0.095)
        exit_x = snap(width + GAP / 2)
        start = min(drains[0], xg) if diode else drains[0]
        r("m2", start - 0.15, yd - 0.12, exit_x + 0.15, yd + 0.12)
        if diode:
            r("m2", xg - 0.12, yd - 0.12, xg + 0.12, finger + 0.46)
            r("via1", xg - 0.095, finger + 0.215, xg + 0.095, finger + 0.405)
        terms["d"] = (exit_x, yd)
    return Tile(cell, width, finger, l, terms)


def dummy(canvas, kind, like):
    """A one-finger dummy matching a tile's finger, every terminal on the rail."""
    return mos(canvas, kind, like.finger, like.length, 1, dummy=True)


def device(canvas, sizes, kind, stem, units=1, tallest=8.0, **options):
    """Unit tiles of one schematic device, its total W and L kept."""
    w, l = sizes[stem + "_w"], sizes[stem + "_l"]
    count = fingers(w, int(sizes[stem + "_ng"]), units, tallest)
    return [mos(canvas, kind, w / units, l, count // units, **options) for _ in range(units)]


class Row:
    """Tiles left to right over one tap rail; flip mirrors the row about its base line, and gaps
    can widen the space after each tile."""

    def __init__(self, canvas, tiles, x0, y0, well, flip=False, extra=1.0, rail=True, tie=True, gaps=None):
        self.canvas, self.tiles, self.flip, self.y0 = canvas, tiles, flip, y0
        self.xs = []
        x = x0
        for i, tile in enumerate(tiles):
            self.xs.append(snap(x))
            canvas.place(tile.cell, x, y0, flip)
            x += tile.width + (gaps[i] if gaps else GAP)
        self.x1 = x - (gaps[-1] if gaps else GAP)
        self.x0 = x0
        self.top = max(t.finger for t in tiles) + 0.46
        self.rail_x = (snap(x0 - 0.6 - extra), snap(self.x1 + GAP + extra))
        length = self.rail_x[1] - self.rail_x[0]
        if well == "ptap":
            self.rail, lift, self.bottom = (RAIL_TOP - 0.60, RAIL_TOP), RAIL_TOP - 0.69, RAIL_TOP - 0.72
            tap = ("ptap1", "0.78u")
        else:
            self.rail, lift, self.bottom = (RAIL_TOP - 0.94, RAIL_TOP), RAIL_TOP - 0.97, RAIL_TOP - 1.21
            tap = ("ntap1", "1u")   # 1 um keeps the nBuLay that the PCell draws wide enough
        if rail and tie:
            self.put(canvas.kit.pcell(tap[0], w="%.3fu" % length, l=tap[1]), self.rail_x[0], lift)
        if rail:
            self.rect("m1", self.rail_x[0] + 0.21, self.rail[0], self.rail_x[1] - 0.21, self.rail[1])

    def gy(self, y):
        return snap(self.y0 - y if self.flip else self.y0 + y)

    def put(self, cell, x, y):
        self.canvas.place(cell, x, self.gy(y), self.flip)

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, x0, self.gy(y0), x1, self.gy(y1))

    def term(self, index, name):
        x, y = self.tiles[index].terms[name]
        return snap(self.xs[index] + x), self.gy(y)

    def rail_y(self):
        return self.gy(sum(self.rail) / 2)

    def track(self, side, k):
        """Global height of the k-th track above the gates ('top') or below the rail ('bottom')."""
        if side == "top":
            return self.gy(self.top + 0.55 + PITCH * k)
        return self.gy(self.bottom - 0.55 - PITCH * k)

    def edge(self, side, count):
        """Global height of the band's outer edge on one side, with count tracks."""
        if side == "top":
            return self.gy(self.top + 0.55 + PITCH * (count - 1) + 0.3 if count else self.top)
        return self.gy(self.bottom - 0.55 - PITCH * (count - 1) - 0.3 if count else self.bottom)

    def hook(self, index, name, side, k, net):
        """Riser from a terminal to the k-th track on one side."""
        x, y = self.term(index, name)
        yt = self.track(side, k)
        self.canvas.riser(x, y, yt, "m2" if name == "d" else "m1")
        self.canvas.tap(yt, net, x)
        return x, yt

    def rail_stack(self, x):
        """Rail up to Metal4 at x."""
        self.canvas.stack(x, self.rail_y(), "m1", "m4")
        return self.rail_y()


def row_width(tiles):
    return sum(t.width for t in tiles) + GAP * (len(tiles) - 1)


def band(tiles, well, top_tracks, bottom_tracks):
    """Local low and high edge of a normal row with its tracks."""
    bottom = RAIL_TOP - (0.72 if well == "ptap" else 1.21)
    top = max(t.finger for t in tiles) + 0.46
    low = bottom - 0.55 - PITCH * (bottom_tracks - 1) - 0.3 if bottom_tracks else bottom
    high = top + 0.55 + PITCH * (top_tracks - 1) + 0.3 if top_tracks else top
    return low, high


class Trunks:
    """Metal4 verticals, each with a Metal3 tap at every height it joins."""

    def __init__(self, canvas):
        self.canvas, self.x, self.net, self.ys, self.ends = canvas, {}, {}, defaultdict(list), defaultdict(list)

    def add(self, name, x, net=None):
        self.x[name], self.net[name] = snap(x), net or name

    def join(self, name, y):
        self.ys[name].append(snap(y))
        self.canvas.tap(y, self.net[name], self.x[name])

    def finish(self):
        for name, x in self.x.items():
            if self.ys[name]:
                self.canvas.trunk(x, self.ys[name], ends=self.ends[name])


# OTA
def sink_units(count):
    """Finger counts (outer, inner, centre) of the units of one SC sink, 2 outer + 2 inner + centre = count."""
    inner = int(count / 4 + 0.5)
    centre = (count - 2 * inner) % 2
    return (count - 2 * inner - centre) // 2, inner, centre


def centre_of(tiles, first, last):
    """Distance from a row's left end to the middle of tiles[first:last]."""
    return sum(t.width + GAP for t in tiles[:first]) + row_width(tiles[first:last]) / 2


def ota_tiles(canvas, sizes):
    """Every tile of the OTA, row by row, before placement; the nets of each sink tile's gate and drain,
    and how far each row's axis lies from its left end."""
    n = lambda stem, units=1, tallest=8.0, **k: device(canvas, sizes, "nmos", "ota_" + stem, units, tallest, **k)
    p = lambda stem, units=1, tallest=8.0, **k: device(canvas, sizes, "pmos", "ota_" + stem, units, tallest, **k)
    rows = {}
    rows["nc"] = [n("swn")[0], n("ncb", diode=True)[0], n("rcas", source="bar")[0], n("swn")[0]]

    # SINKS
    # One side's SC sink has its outer and centre units in the upper row and its inner units in the
    # lower, the other side the reverse, and the CT sinks cross over the centre with a finger of their
    # replica (xm7a, xm7b of cmfb_ct) outside each. Each row is symmetric about the axis. A count that
    # is no multiple of four leaves a sink one or two fingers more in one row than in the other, which
    # moves its centroid a little across the rows.
    w, l = sizes["ota_sink_sc_w"], sizes["ota_sink_sc_l"]
    count = fingers(w, int(sizes["ota_sink_sc_ng"]), 1, 12.0)
    outer, inner, centre = sink_units(count)
    fold = {"p": "x1_foldp", "n": "x1_foldn"}
    swap = {"p": "n", "n": "p"}
    orders = {"su": [("cmc_sc", "p", outer), ("cmc_sc", "n", inner), ("x2_vbc", None, 1), ("cmc_ct", "p", 1),
                     ("cmc_sc", "p", centre), ("cmc_ct", "n", 1), ("x2_vbc", None, 1), ("cmc_sc", "n", inner),
                     ("cmc_sc", "p", outer)]}
    orders["sl"] = [(gate, swap.get(side), k) for gate, side, k in orders["su"]]
    ct_units = {side: n("sink_ct", 2) for side in "pn"}
    w_ct, l_ct = sizes["ota_sink_ct_w"], sizes["ota_sink_ct_l"]
    ct_finger = w_ct / fingers(w_ct, int(sizes["ota_sink_ct_ng"]))
    nets, centres = {}, {}
    for key, replica in (("su", "x1_vcp"), ("sl", "x1_rep")):
        core, pins = [], []
        for gate, side, k in orders[key]:
            if k and gate == "x2_vbc":
                core.append(mos(canvas, "nmos", ct_finger, l_ct, 1, diode=True))
                pins.append((gate, gate))
            elif k:
                core.append(ct_units[side].pop() if gate == "cmc_ct" else mos(canvas, "nmos", w * k / count, l, k))
                pins.append((gate, fold[side]))
        rep = n("rep", tallest=12.0)[0]
        rows[key] = [dummy(canvas, "nmos", core[0])] + core + [rep, dummy(canvas, "nmos", rep)]
        nets[key] = [None] + pins + [("vbn", replica), None]
        centres[key] = centre_of(rows[key], 1, 1 + len(core))

    cp, cn = n("ncas", 2, source="bar"), n("ncas", 2, source="bar")
    rows["na"] = [dummy(canvas, "nmos", cp[0]), cp[0], cn[0], cn[1], cp[1], dummy(canvas, "nmos", cp[0])]
    a, b = p("in", 4, 10.0), p("in", 4, 10.0)
    rows["qa"] = [dummy(canvas, "pmos", a[0]), a[0], b[0], b[1], a[1], dummy(canvas, "pmos", a[0])]
    rows["qb"] = [dummy(canvas, "pmos", a[0]), b[2], a[2], a[3], b[3], dummy(canvas, "pmos", a[0])]
    rows["pa"] = [p("swp")[0], p("swp")[0], p("pcas", source="bar")[0], p("ptop")[0], p("pdio")[0],
                  p("pdio", diode=True)[0], p("tail")[0], p("pdio")[0], p("pdio")[0], p("ptop")[0],
                  p("pcas", source="bar")[0], p("pcb", diode=True)[0]]
    centres["pa"] = centre_of(rows["pa"], 6, 7)
    for key, tiles in rows.items():
        centres.setdefault(key, row_width(tiles) / 2)
    return rows, nets, centres


LEFT = ["vssa", "vdda", "ota_outp", "x1_foldp", "ota_inn", "x1_vcn", "cmc_sc", "cmc_ct", "x2_vbc"]
RIGHT = ["vssa", "vdda", "ota_outn", "x1_foldn", "ota_inp", "ib_ota", "x1_vcp", "x1_pdb", "vbn", "pd"]
SINK_TRACKS = ["replica", "vbn", "cmc_sc", "cmc_ct", "x2_vbc", "vssa", "x1_foldp", "x1_foldn", "vssa"]


def ota_span(rows, centres):
    """How far the OTA with its corridors reaches left and right of its axis."""
    left = right = 0.0
    for key, tiles in rows.items():
        extra = 1.6 if key in ("qa", "qb") else 1.0
        left = max(left, centres[key] + 0.6 + extra)
        right = max(right, row_width(tiles) - centres[key] + GAP + extra)
    return left + 0.6 + 0.6 * len(LEFT), right + 0.6 + 0.6 * len(RIGHT)


def ota(canvas, sizes, trunks, rows, nets, centres, xc, y0):
    """Folded cascode on the vertical axis xc from height y0 up; returns the band's top edge."""

    # NMOS BIAS ROW
    nc = rows["nc"]
    low, high = band(nc, "ptap", 3, 1)
    row_nc = Row(canvas, nc, snap(xc - centres["nc"]), snap(y0 - low), "ptap")
    for i, term, side, k, net in [
            (0, "g", "top", 0, "pd"), (3, "g", "top", 0, "pd"),
            (0, "d", "top", 1, "x1_vcn"), (1, "g", "top", 1, "x1_vcn"), (2, "g", "top", 1, "x1_vcn"),
            (2, "d", "top", 2, "vbn"), (3, "d", "top", 2, "vbn"),
            (2, "s", "bottom", 0, "x1_rep")]:
        row_nc.hook(i, term, side, k, net)
    top = row_nc.gy(high)

    # SINKS
    # two rows mirrored about one tap rail, the lower one's tracks below it, and the replica and its
    # copy at the right ends, the same way round as the sinks
    lower, upper = rows["sl"], rows["su"]
    x_sinks = snap(xc - centres["su"])
    high = band(lower, "ptap", len(SINK_TRACKS), 0)[1]
    row_sl = Row(canvas, lower, x_sinks, snap(top + 0.6 + high), "ptap", flip=True, rail=False)
    row_su = Row(canvas, upper, x_sinks, snap(row_sl.y0 + 2.0), "ptap")
    sink_tracks = {}
    for row, key, replica in ((row_sl, "sl", "x1_rep"), (row_su, "su", "x1_vcp")):
        tracks = [replica] + SINK_TRACKS[1:]
        sink_tracks[row] = tracks
        for i, pins in enumerate(nets[key]):
            if pins:
                if pins[0] != pins[1]:
                    row.hook(i, "g", "top", tracks.index(pins[0]), pins[0])
                row.hook(i, "d", "top", tracks.index(pins[1]), pins[1])
    top = row_su.gy(band(upper, "ptap", len(SINK_TRACKS), 0)[1])

    # replica drain down to its cascode's source, in Metal4 past the bias row
    x_rep = snap(row_nc.term(2, "s")[0] + 0.6)
    ys = [row_nc.track("bottom", 0), row_sl.track("top", 0)]
    for y in ys:
        canvas.tap(y, "x1_rep", x_rep)
    canvas.trunk(x_rep, ys)

    # NMOS CASCODES
    na = rows["na"]
    low, high = band(na, "ptap", 3, 2)
    row_na = Row(canvas, na, snap(xc - row_width(na) / 2), snap(top + 0.6 - low), "ptap")
    for i in (1, 2, 3, 4):
        row_na.hook(i, "g", "top", 1, "x1_vcn")
    for i, net in ((1, "ota_outp"), (4, "ota_outp"), (2, "ota_outn"), (3, "ota_outn")):
        row_na.hook(i, "d", "top", 0 if net == "ota_outp" else 2, net)
        row_na.hook(i, "s", "bottom", 0 if net == "ota_outp" else 1, "x1_foldp" if net == "ota_outp" else "x1_foldn")
    top = row_na.gy(high)

    # INPUT PAIR
    # ABBA over BAAB, the two rows mirrored about one src rail, in a well of its own tied to src
    qa, qb = rows["qa"], rows["qb"]
    finger = qa[1].finger
    ring_gap, ring_w = 0.8, 0.78
    reach = finger + 0.46 + 0.55 + PITCH * 3 + 0.3
    y_qb = snap(top + 0.6 + max(reach, finger + 0.5 + ring_gap + ring_w + 0.3))
    y_qa = snap(y_qb + 2.34)
    x_pair = snap(xc - row_width(qa) / 2)
    row_qa = Row(canvas, qa, x_pair, y_qa, "ntap", extra=1.6)
    row_qb = Row(canvas, qb, x_pair, y_qb, "ntap", flip=True, extra=1.6, rail=False)
    # foldn, ota_inp, ota_inn, foldp from the devices out, so each side's gate and drain lines have equal neighbours
    for row, (ia, ib) in ((row_qa, ((1, 4), (2, 3))), (row_qb, ((2, 3), (1, 4)))):
        for i in ia:
            row.hook(i, "g", "top", 1, "ota_inp")
            row.hook(i, "d", "top", 0, "x1_foldn")
        for i in ib:
            row.hook(i, "g", "top", 2, "ota_inn")
            row.hook(i, "d", "top", 3, "x1_foldp")
    well = (row_qa.rail_x[0] - 0.3, row_qb.gy(finger + 0.5), row_qa.rail_x[1] + 0.3, row_qa.gy(finger + 0.5))
    canvas.rect("nwell", *well)
    ring = guard(canvas, well, ring_gap, ring_w)
    src_x = (row_qa.rail_x[0] + 0.6, row_qa.rail_x[1] - 0.6)
    for x in src_x:
        row_qa.rail_stack(x)
    top = max(row_qa.edge("top", 4), well[3] + ring_gap + ring_w + 0.3)

    # PMOS MIRRORS AND CASCODES
    pa = rows["pa"]
    low, high = band(pa, "ntap", 3, 5)
    row_pa = Row(canvas, pa, snap(xc - centres["pa"]), snap(top + 0.6 - low), "ntap")
    for i, term, side, k, net in [
            (0, "g", "top", 2, "x1_pdb"), (1, "g", "top", 2, "x1_pdb"),
            (0, "d", "top", 0, "ib_ota"), (1, "d", "top", 1, "x1_vcp"),
            (2, "g", "top", 1, "x1_vcp"), (10, "g", "top", 1, "x1_vcp"), (11, "g", "top", 1, "x1_vcp"),
            (3, "g", "top", 0, "ib_ota"), (4, "g", "top", 0, "ib_ota"), (5, "g", "top", 0, "ib_ota"),
            (6, "g", "top", 0, "ib_ota"), (7, "g", "top", 0, "ib_ota"), (8, "g", "top", 0, "ib_ota"),
            (9, "g", "top", 0, "ib_ota"),
            (2, "s", "bottom", 0, "x1_topp"), (3, "d", "bottom", 0, "x1_topp"),
            (9, "d", "bottom", 0, "x1_topn"), (10, "s", "bottom", 0, "x1_topn"),
            (2, "d", "bottom", 1, "ota_outp"), (10, "d", "bottom", 1, "ota_outn"),
            (6, "d", "bottom", 2, "x1_src"),
            (4, "d", "bottom", 3, "vbn"), (8, "d", "bottom", 3, "vbn"),
            (7, "d", "bottom", 4, "x1_vcn")]:
        row_pa.hook(i, term, side, k, net)
    canvas.rect("nwell", row_pa.rail_x[0] - 0.3, row_pa.gy(RAIL_TOP - 1.3), row_pa.rail_x[1] + 0.3,
                row_pa.gy(max(t.finger for t in pa) + 0.5))
    y_src = row_pa.track("bottom", 2)
    for x in src_x:
        canvas.tap(y_src, "x1_src", x)
        canvas.trunk(x, [y_src], ends=[row_qa.rail_y()])
    top_edge = row_pa.gy(high)

    # CORRIDORS
    placed = (row_nc, row_sl, row_su, row_na, row_qa, row_qb, row_pa)
    x_left = min(r.rail_x[0] for r in placed) - 0.6
    x_right = max(r.rail_x[1] for r in placed) + 0.6
    for k, net in enumerate(LEFT):
        trunks.add("L:" + net, x_left - 0.6 * k, net)
    for k, net in enumerate(RIGHT):
        trunks.add("R:" + net, x_right + 0.6 * k, net)
    joins = [
        (row_nc, "top", 0, "R:pd"), (row_nc, "top", 1, "L:x1_vcn"), (row_nc, "top", 2, "R:vbn"),
        (row_na, "top", 1, "L:x1_vcn"), (row_na, "top", 0, "L:ota_outp"), (row_na, "top", 2, "R:ota_outn"),
        (row_na, "bottom", 0, "L:x1_foldp"), (row_na, "bottom", 1, "R:x1_foldn"),
        (row_qa, "top", 1, "R:ota_inp"), (row_qa, "top", 2, "L:ota_inn"), (row_qa, "top", 0, "R:x1_foldn"),
        (row_qa, "top", 3, "L:x1_foldp"),
        (row_qb, "top", 1, "R:ota_inp"), (row_qb, "top", 2, "L:ota_inn"), (row_qb, "top", 0, "R:x1_foldn"),
        (row_qb, "top", 3, "L:x1_foldp"),
        (row_pa, "top", 0, "R:ib_ota"), (row_pa, "top", 1, "R:x1_vcp"), (row_pa, "top", 2, "R:x1_pdb"),
        (row_pa, "bottom", 1, "L:ota_outp"), (row_pa, "bottom", 1, "R:ota_outn"),
        (row_pa, "bottom", 3, "R:vbn"), (row_pa, "bottom", 4, "L:x1_vcn")]
    for row, tracks in sink_tracks.items():
        for k, net in enumerate(tracks):
            for name in ("L:" + net, "R:" + net):
                if name in trunks.x:
                    joins.append((row, "top", k, name))
    for row, side, k, name in joins:
        trunks.join(name, row.track(side, k))

    # SUPPLIES
    y_ring = snap(row_qa.rail_y() + 3.0)
    for x, name in ((ring[0] + ring_w / 2, "L:vssa"), (ring[2] - ring_w / 2, "R:vssa")):
        canvas.stack(x, y_ring, "m1", "m3")
        canvas.tap(y_ring, "vssa", x)
        trunks.join(name, y_ring)
    for row, net in ((row_nc, "vssa"), (row_su, "vssa"), (row_na, "vssa"), (row_pa, "vdda")):
        for x, name in ((row.rail_x[0] + 0.5, "L:" + net), (row.rail_x[1] - 0.5, "R:" + net)):
            canvas.stack(x, row.rail_y(), "m1", "m3")
            canvas.tap(row.rail_y(), net, x)
            trunks.join(name, row.rail_y())
    return top_edge, (x_left - 0.6 * len(LEFT), x_right + 0.6 * len(RIGHT))


def guard(canvas, well, gap, width):
    """Substrate ring of four ptap1 bars around a well."""
    x0, y0, x1, y1 = well[0] - gap - width, well[1] - gap - width, well[2] + gap + width, well[3] + gap + width
    length = snap(x1 - x0)
    bar = canvas.kit.pcell("ptap1", w="%.3fu" % length, l="%.3fu" % width)
    canvas.place(bar, x0, y0)
    canvas.place(bar, x0, y1 - width)
    side = canvas.kit.pcell("ptap1", w="%.3fu" % width, l="%.3fu" % snap(y1 - y0 - 2 * width))
    canvas.place(side, x0, y0 + width)
    canvas.place(side, x1 - width, y0 + width)
    return x0, y0, x1, y1


# RESISTOR ARRAYS
def resistor_array(canvas, kind, w, l, legs, x0, y_top, pitch=1.4):
    """Horizontal segments, one leg per key of legs: (rows in series order, side of its first end).

    Rows count down from y_top; a dummy row lies beyond each end of the array, shorted by a
    Metal1 line on its outer side. Returns the Metal1 head of every leg's two ends, and the heights
    of the top and bottom dummy lines, which the caller ties to vssa."""
    rows = max(r for leg in legs.values() for r in leg[0]) + 1
    pcell = canvas.kit.pcell(kind, w="%.3fu" % w, l="%.3fu" % l)
    head = {"left": snap(x0 - 0.28), "right": snap(x0 + l + 0.28)}

    def y_of(row):
        return snap(y_top - (row + 1) * pitch)

    for row in range(-1, rows + 1):
        y = y_of(row)
        canvas.cell.add(gdstk.Reference(pcell, (snap(x0), y + 0.5), rotation=-math.pi / 2))
    shorts = []
    for row, outer in ((-1, 1), (rows, -1)):
        y = y_of(row) + 0.25
        line = y + outer * 1.0
        shorts.append(line)
        canvas.rect("m1", head["left"] - 0.15, line - 0.15, head["right"] + 0.15, line + 0.15)
        for x in head.values():
            canvas.rect("m1", x - 0.15, min(y, line), x + 0.15, max(y, line))

    links = {"left": [], "right": []}
    ends = {}
    for name, (order, side) in legs.items():
        ends[name] = [(head[side], y_of(order[0]) + 0.25)]
        for a, b in zip(order, order[1:]):
            side = "right" if side == "left" else "left"
            links[side].append((a, b))
        side = "right" if side == "left" else "left"
        ends[name].append((head[side], y_of(order[-1]) + 0.25))
    for side, pairs in links.items():
        lanes = []
        outward = 1 if side == "right" else -1
        for a, b in sorted(pairs, key=lambda p: min(p)):
            ya, yb = y_of(a) + 0.25, y_of(b) + 0.25
            if abs(a - b) == 1:
                canvas.rect("m1", head[side] - 0.15, min(ya, yb), head[side] + 0.15, max(ya, yb))
                continue
            lo, hi = sorted((a, b))
            lane = next((k for k, last in enumerate(lanes) if last < lo), len(lanes))
            lanes[lane:lane + 1] = [hi]
            x = head[side] + outward * (0.9 + 0.7 * lane)
            for y in (ya, yb):
                canvas.rect("m1", min(head[side], x) - 0.15, y - 0.15, max(head[side], x) + 0.15, y + 0.15)
                canvas.cut("via1", x, y)
            canvas.rect("m2", x - 0.12, min(ya, yb) - 0.15, x + 0.12, max(ya, yb) + 0.15)
    return ends, shorts


def interleave(count):
    """Rows of two legs of count segments each, in ABBA order."""
    return ([r for r in range(2 * count) if r % 4 in (0, 3)],
            [r for r in range(2 * count) if r % 4 in (1, 2)])


# CAPACITORS
def capacitor(canvas, w, l, x0, y0, dummy=False, down=False):
    """A cap_cmim with its MIM corner at (x0, y0); Metal4 pads of the top plate (above) and bottom plate (below).

    The top plate leaves upwards in TopMetal1, 1.64 um wide, or downwards with down, which swaps the
    pads. On the smallest caps the PCell's own TopMetal1 is narrower than TM1.a allows, and this strip
    covers it. A dummy has its plates shorted and no pads, and the caller ties it to vssa at one of
    the two points."""
    canvas.place(canvas.kit.pcell("cmim", w="%.3fu" % w, l="%.3fu" % l), x0, y0)
    xc = snap(x0 + w / 2)
    sign, edge = (-1, y0 + l) if down else (1, y0)
    half = {"tm1": 0.82, "m5": 0.5, "topvia1": 0.21}

    def rect(layer, low, high):
        ys = (edge + sign * low, edge + sign * high)
        canvas.rect(layer, xc - half[layer], min(ys), xc + half[layer], max(ys))

    rect("tm1", 0.065, l + 2.40)
    rect("m5", l + 1.1, l + 2.1)
    rect("topvia1", l + 1.54, l + 1.96)
    top, bottom = (xc, snap(edge + sign * (l + 1.3))), (xc, snap(edge - sign * 0.3))
    if dummy:
        rect("m5", l + 0.5, l + 1.2)
        return top, bottom
    for x, y in (top, bottom):
        canvas.cut("via4", x, y)
        canvas.rect("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return top, bottom


def cap_row(canvas, w, l, x0, y0, count, gap=2.0):
    """Count caps side by side with a dummy at each end; the pads of the inner ones."""
    pads = []
    for k in range(count + 2):
        dummy = k in (0, count + 1)
        pads.append(capacitor(canvas, w, l, x0 + k * (w + gap), y0, dummy))
    return pads[1:-1], pads[0][1], pads[-1][1]


# STANDARD CELLS
class Cells:
    """Kit standard cells, pins as Metal1 via points in cell coordinates."""
    PINS = {"sg13g2_inv_1": {"A": (0.47, 1.685), "Y": (0.97, 2.70)},
            "sg13g2_nor2_1": {"A": (0.515, 1.685), "B": (1.41, 1.685), "Y": (1.41, 2.70)}}
    WIDTH = {"sg13g2_inv_1": 1.44, "sg13g2_nor2_1": 1.92}

    def __init__(self, canvas):
        source = gdstk.read_gds(PDK + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
        self.canvas, self.cells = canvas, {}
        for name in self.PINS:
            cell = next(c for c in source.cells if c.name == name)
            for dependency in [cell] + cell.dependencies(True):
                if dependency.name not in self.cells:
                    canvas.library.add(dependency)
                    self.cells[dependency.name] = dependency

    def row(self, names, x0, y0):
        """Cells abutted from x0 on the rail line y0; pin points and the rails' heights."""
        pins, x = [], x0
        for name in names:
            self.canvas.place(self.cells[name], x, y0)
            pins.append({pin: (snap(x + px), snap(y0 + py)) for pin, (px, py) in self.PINS[name].items()})
            x += self.WIDTH[name]
        return pins, (x0, x), (snap(y0), snap(y0 + 3.78))


# TRANSMISSION-GATE BANKS
def tg_bank(canvas, sizes, cells, x0, y0, stems, gates, nets, gate_nets, reset):
    """NMOS row under PMOS row, shared source and drain tracks between them, gates on the outer edges.

    gates lists (source, drain, gate index) for each pair; gate_nets names the NMOS and PMOS gate
    tracks from the rows outwards. The reset gate pair sits below the bank's left end."""
    nmos = [device(canvas, sizes, "nmos", stems[0], source="bar")[0] for _ in gates]
    pmos = [device(canvas, sizes, "pmos", stems[1], source="bar")[0] for _ in gates]
    count = len(nets)
    x_dev = x0 + 7.0
    outer = len(gate_nets[0])
    y_n = snap(y0 + 0.3 + 0.55 + PITCH * (outer - 1) + 0.3 + max(t.finger for t in nmos) + 0.46)
    row_n = Row(canvas, nmos, x_dev, y_n, "ptap", flip=True, extra=2.0)
    y_p = snap(row_n.edge("bottom", count) + 0.3 - band(pmos, "ntap", 0, count)[0])
    row_p = Row(canvas, pmos, x_dev, y_p, "ntap", extra=2.0)
    canvas.rect("nwell", row_p.rail_x[0] - 0.3, row_p.gy(RAIL_TOP - 1.3), row_p.rail_x[1] + 0.3,
                row_p.gy(max(t.finger for t in pmos) + 0.5))
    for i, (source, drain, gate) in enumerate(gates):
        row_n.hook(i, "g", "top", gate, gate_nets[0][gate])
        row_p.hook(i, "g", "top", gate, gate_nets[1][gate])
        for row in (row_n, row_p):
            row.hook(i, "s", "bottom", nets.index(source), source)
            row.hook(i, "d", "bottom", nets.index(drain), drain)

    # JUMPERS BETWEEN THE TWO HALVES
    x_jump = row_n.rail_x[1] + 1.0
    for k, net in enumerate(nets):
        x = x_jump + 0.6 * k
        ys = [row_n.track("bottom", k), row_p.track("bottom", k)]
        for y in ys:
            canvas.tap(y, net, x)
        canvas.trunk(x, ys)

    inputs, logic = reset_logic(canvas, cells, x0, y0, row_n, row_p, reset)
    taps = {net: row_n.track("bottom", k) for k, net in enumerate(nets)}
    taps.update({"vssa": row_n.rail_y(), "vdda": row_p.rail_y()})
    box = (x0, inputs["pd"] - 0.3, x_jump + 0.6 * count, row_p.edge("top", outer))
    return taps, inputs, logic, box, (row_n, row_p)


def reset_logic(canvas, cells, x0, y0, row_n, row_p, reset):
    """A nor2 of cmrst and pd and its inverter below the bank's left end, climbing in Metal4 to the
    first gate track of each row; the cmrst and pd input tracks and the cells' span and rails."""
    y_logic = snap(y0 - 6.0)
    pins, span, rails = cells.row(["sg13g2_nor2_1", "sg13g2_inv_1"], x0 + 0.5, y_logic)
    (xy, yy), (xa, ya), (xo, yo) = pins[0]["Y"], pins[1]["A"], pins[1]["Y"]
    for x, y in ((xy, yy), (xa, ya), (xo, yo)):
        canvas.cut("via1", x, y)
    canvas.rect("m2", xy - 0.12, yy - 0.12, xa + 0.12, yy + 0.12)
    canvas.rect("m2", xa - 0.12, ya - 0.15, xa + 0.12, yy + 0.12)
    for (x, y), y_end, track, net in (((xy, yy), y_logic + 4.4, row_p.track("top", 0), reset[1]),
                                      ((xo, yo), y_logic + 5.0, row_n.track("top", 0), reset[0])):
        canvas.rect("m2", x - 0.12, y - 0.15, x + 0.12, y_end)
        canvas.stack(x, y_end, "m2", "m4")
        canvas.trunk(x, [track], ends=[y_end])
        canvas.tap(track, net, x)
    inputs = {}
    for pin, net, k in (("A", "cmrst", 0), ("B", "pd", 1)):
        x, y = pins[0][pin]
        y_track = y_logic - 0.9 - PITCH * k
        canvas.riser(x, y, y_track)
        canvas.tap(y_track, net, x)
        inputs[net] = y_track
    return inputs, (span, rails)


# SWITCHED-CAPACITOR CMFB
# The three switches of each plate node share one diffusion in each row, its columns reading source,
# node, source, node, with a gate of its own on every finger. The p side runs from its left end to
# xr4 on the axis and the n side mirrors it.
SC_SIDE = [(["vref", "outp"], [0]),
           (["outp", "x3_ap", "vref", "x3_ap"], [2, 1, 0]),
           (["cmc_sc", "x3_bp", "vbn", "x3_bp"], [2, 1, 0])]
SC_CENTRE = (["vbn", "cmc_sc"], [0])
SC_MIRROR = {"outp": "outn", "x3_ap": "x3_an", "x3_bp": "x3_bn"}
SC_BAND = ["vbn", "cmc_sc", "vref", None, "outp"]   # from the NMOS row up; outn shares the outp track
SC_GATES = (("x3_rst", "phi1", "phi2"), ("x3_rstb", "phi1b", "phi2b"))


def switch_group(canvas, kind, finger, l, nets, gates, node=None, side=1):
    """One PCell with a finger for each gate, every gate contacted on its own above the Activ.

    nets names the diffusion columns from left to right. The node's columns meet on a Metal2 bar at
    mid-finger that runs out into the gap on side (1 right, -1 left); every other column has a via
    below the Activ. Terms: ('g', j) and ('s', k) are where Metal2 leaves the cell, 'node' the bar's end."""
    count = len(gates)
    pcell = canvas.kit.pcell(kind, w="%.3fu" % (finger * count), l="%.3fu" % l, ng=count)
    cell = canvas.new_cell(pcell.name)
    cell.add(gdstk.Reference(pcell))

    def r(layer, *box):
        canvas.rect(layer, *box, cell=cell)

    pitch = l + 0.38
    width = 0.30 + count * pitch
    cols = [0.15 + k * pitch for k in range(count + 1)]
    terms = {}

    # GATES
    # The heads sit 0.21 apart, so each has a Metal1 pad just wide enough for M1.d and leaves
    # straight up in Metal2.
    for j in range(count):
        x = 0.34 + j * pitch + l / 2
        r("poly", x - 0.15, finger + 0.10, x + 0.15, finger + 0.46)
        r("cont", x - 0.08, finger + 0.23, x + 0.08, finger + 0.39)
        r("m1", x - 0.145, finger + 0.18, x + 0.145, finger + 0.50)
        r("via1", x - 0.095, finger + 0.255, x + 0.095, finger + 0.445)
        r("m2", x - 0.12, finger + 0.205, x + 0.12, finger + 0.50)
        terms[("g", j)] = (snap(x), snap(finger + 0.35))

    # DIFFUSION COLUMNS
    yd = snap(finger / 2)
    joined = [x for x, net in zip(cols, nets) if net == node]
    for k, (x, net) in enumerate(zip(cols, nets)):
        if net == node:
            px, py = (0.16, 0.15) if finger < 0.5 else (0.105, 0.145)
            r("m1", x - px, yd - py, x + px, yd + py)
            r("via1", x - 0.095, yd - 0.095, x + 0.095, yd + 0.095)
        else:
            r("m1", x - 0.105, -0.495, x + 0.105, 0.0)
            r("via1", x - 0.095, -0.445, x + 0.095, -0.255)
            r("m2", x - 0.12, -0.50, x + 0.12, -0.205)
            terms[("s", k)] = (snap(x), -0.35)
    if joined:
        exit_x = snap(width + GAP / 2) if side > 0 else snap(-GAP / 2)
        r("m2", min(joined + [exit_x]) - 0.15, yd - 0.12, max(joined + [exit_x]) + 0.15, yd + 0.12)
        terms["node"] = (exit_x, yd)
    return Tile(cell, width, finger, l, terms)


def sc_block(canvas, sizes, cells, x0, y0):
    """Switch bank with one source track band between its rows, each side's Cs under its plate
    nodes and each side's Ch over them, mirrored about xr4."""
    mirror = lambda nets: [SC_MIRROR.get(n, n) for n in nets]
    groups = [(nets, gates, 1) for nets, gates in SC_SIDE] + [SC_CENTRE + (1,)]
    groups += [(mirror(nets)[::-1], gates[::-1], -1) for nets, gates in reversed(SC_SIDE)]

    def tiles(kind, stem):
        w, l = sizes[stem + "_w"], sizes[stem + "_l"]
        if fingers(w, int(sizes[stem + "_ng"])) != 1:
            raise SystemExit("draw_core: the SC bank draws each %s switch as one finger" % stem)
        return [switch_group(canvas, kind, snap(w), l, nets, gates,
                             next((n for n in nets if n.startswith("x3_")), None), side)
                for nets, gates, side in groups]

    nmos, pmos = tiles("nmos", "cmsc_tgn"), tiles("pmos", "cmsc_tgp")
    centre = len(SC_SIDE)
    # wider gaps on both sides of xr4 keep the bp and bn lines 4 um apart
    gaps = [GAP] * len(groups)
    gaps[centre - 1] = gaps[centre] = GAP + 1.0
    outer = len(SC_GATES[0]) + 1
    y_n = snap(y0 + 0.3 + 0.55 + PITCH * (outer - 1) + 0.3 + max(t.finger for t in nmos) + 0.46)
    row_n = Row(canvas, nmos, x0 + 7.0, y_n, "ptap", flip=True, extra=2.0, gaps=gaps)
    y_p = snap(row_n.edge("bottom", len(SC_BAND)) + 0.3 - band(pmos, "ntap", 0, 0)[0])
    row_p = Row(canvas, pmos, x0 + 7.0, y_p, "ntap", extra=2.0, gaps=gaps)
    canvas.rect("nwell", row_p.rail_x[0] - 0.3, row_p.gy(RAIL_TOP - 1.3), row_p.rail_x[1] + 0.3,
                row_p.gy(max(t.finger for t in pmos) + 0.5))
    axis = snap(row_n.xs[centre] + nmos[centre].width / 2)
    track = {net: row_n.track("bottom", k) for k, net in enumerate(SC_BAND) if net}
    track["outn"] = track["outp"]

    # GATES AND SOURCES
    # Every source runs in Metal2 from its NMOS to its PMOS column and taps its track on the way.
    drop, column = {}, defaultdict(list)
    for i, (nets, gates, _) in enumerate(groups):
        for row, names in ((row_n, SC_GATES[0]), (row_p, SC_GATES[1])):
            for j, gate in enumerate(gates):
                x, y = row.term(i, ("g", j))
                canvas.line(x, y, row.track("top", gate))
                canvas.tap(row.track("top", gate), names[gate], x)
        for k, net in enumerate(nets):
            if net in track:
                x, y = row_n.term(i, ("s", k))
                for y_from in (y, row_p.term(i, ("s", k))[1]):
                    canvas.line(x, y_from, track[net])
                canvas.tap(track[net], net, x)
                column[net].append(x)
        if "node" in nmos[i].terms:
            node = next(n for n in nets if n.startswith("x3_"))
            drop[node] = row_n.term(i, "node")[0]
            for row in (row_n, row_p):
                x, y = row.term(i, "node")
                canvas.cut("via2", x, y)
                canvas.rect("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                canvas.cut("via3", x, y)
    y_top_node = row_p.term(centre - 1, "node")[1]

    # CLOCK SHIELDS
    # a vssa line outside the NMOS gate tracks and a vdda line outside the PMOS ones
    ends = (row_n.x0 - 0.4, row_n.x1 + 0.6)
    y_low, y_high = row_n.track("top", len(SC_GATES[0])), row_p.track("top", len(SC_GATES[1]))
    for y, net in ((y_low, "vssa"), (y_high, "vdda")):
        canvas.tap(y, net, ends[0])
        canvas.tap(y, net, ends[1])
    x_tie = row_p.rail_x[1] - 0.5
    canvas.tap(y_high, "vdda", x_tie)
    canvas.stack(x_tie, row_p.rail_y(), "m1", "m3")
    canvas.trunk(x_tie, [y_high, row_p.rail_y()])
    canvas.tap(y_low, "vssa", row_n.rail_x[1] - 0.5)

    # SAMPLING CAPACITORS
    # Each Cs sits under the NMOS gate tracks midway between its two nodes, with a dummy on its outer
    # side. The top plate climbs to its node on one side in Metal4, and the bottom plate leaves its
    # inner edge and climbs to the other, so the two nodes never run side by side. The two Metal4
    # lines go on up through the track band to the node's PMOS bar.
    w, l = sizes["cmsc_cs_w"], sizes["cmsc_cs_l"]
    gap = 2.0
    y_cs = snap(y_low - 0.3 - l - 2.4)
    dummies = []
    for top_node, bottom_node in (("x3_ap", "x3_bp"), ("x3_an", "x3_bn")):
        x_t, x_b = drop[top_node], drop[bottom_node]
        xc = snap((x_t + x_b) / 2)
        inward = 1 if x_b > x_t else -1
        top, _ = capacitor(canvas, w, l, snap(xc - w / 2), y_cs)
        pad, _ = capacitor(canvas, w, l, snap(xc - w / 2 - inward * (w + gap)), y_cs, dummy=True, down=True)
        dummies.append(pad)
        canvas.rect("m4", min(top[0], x_t) - 0.15, top[1] - 0.15, max(top[0], x_t) + 0.15, top[1] + 0.15)
        canvas.trunk(x_t, [], ends=[top[1], y_top_node])
        x_edge, y_mid = snap(xc + inward * (w / 2 + 0.3)), snap(y_cs + l / 2)
        canvas.cut("via4", x_edge, y_mid)
        canvas.rect("m4", min(x_edge, x_b) - 0.2, y_mid - 0.2, max(x_edge, x_b) + 0.2, y_mid + 0.2)
        canvas.trunk(x_b, [], ends=[y_mid, y_top_node])

    # HOLD CAPACITORS
    # Each Ch sits over the PMOS gate tracks above its side's output switch, with a dummy on its outer
    # side. Its top plate drops onto that switch's output column and its bottom plate onto the cmc_sc
    # track beside it, both under the cap and away from the plate nodes. The dummy drops in Metal4 to
    # the height of the NMOS row's vssa rail, whose Metal1 is drawn on to meet it.
    w, l = sizes["cmsc_ch_w"], sizes["cmsc_ch_l"]
    y_ch = snap(y_high + 0.12 + 1.0 + 0.6)
    for out in ("outp", "outn"):
        x_out = max(column[out], key=lambda x: abs(x - axis))
        inward = 1 if x_out < axis else -1
        xc = snap(x_out + inward * w / 2)
        x_cmc = snap(x_out + inward * 0.8)
        top, _ = capacitor(canvas, w, l, snap(xc - w / 2), y_ch)
        _, (x, y) = capacitor(canvas, w, l, snap(xc - w / 2 - inward * (w + gap)), y_ch, dummy=True)
        m4_to_m5(canvas, x, y)
        canvas.trunk(x, [], ends=[y, row_n.rail_y()])
        canvas.stack(x, row_n.rail_y(), "m1", "m4")
        end = row_n.rail_x[0] + 0.21 if inward > 0 else row_n.rail_x[1] - 0.21
        row_n.rect("m1", min(x - 0.2, end), row_n.rail[0], max(x + 0.2, end), row_n.rail[1])
        canvas.rect("m4", min(top[0], x_out) - 0.15, top[1] - 0.15, max(top[0], x_out) + 0.15, top[1] + 0.15)
        canvas.trunk(x_out, [track[out]], ends=[top[1]])
        canvas.cut("via4", x_cmc, snap(y_ch - 0.3))
        canvas.trunk(x_cmc, [track["cmc_sc"]], ends=[snap(y_ch - 0.3)])
        canvas.tap(track["cmc_sc"], "cmc_sc", x_cmc)

    inputs, logic = reset_logic(canvas, cells, x0, y0, row_n, row_p, ("x3_rst", "x3_rstb"))
    taps = dict(track)
    taps.update({net: row_n.track("top", k) for k, net in enumerate(SC_GATES[0])})
    taps.update({net: row_p.track("top", k) for k, net in enumerate(SC_GATES[1])})
    taps.update({"vssa": row_n.rail_y(), "vdda": row_p.rail_y(), "shield": y_low,
                 "shield_x": row_n.rail_x[1] - 0.5})
    return taps, inputs, logic, (row_n, row_p), dummies


def cap_link(canvas, top, bottom, w, y_top, y_bottom, nets, above):
    """Metal4 from a cap's plates to two tracks on one side; the far plate's line runs beside the cap."""
    near, far = (top, bottom) if above else (bottom, top)
    y_near, y_far = (y_top, y_bottom) if above else (y_bottom, y_top)
    net_near, net_far = nets if above else nets[::-1]
    x_side = snap(near[0] + w / 2 + 1.0)
    canvas.rect("m4", far[0] - 0.15, far[1] - 0.15, x_side + 0.15, far[1] + 0.15)
    canvas.trunk(x_side, [y_far], ends=[far[1]])
    canvas.tap(y_far, net_far, x_side)
    canvas.trunk(near[0], [y_near], ends=[near[1]])
    canvas.tap(y_near, net_near, near[0])


# CONTINUOUS-TIME CMFB
def ct_block(canvas, sizes, cells, x0, y0):
    """Gm cell, its load and bias, the damping resistor and the inverter; returns where each net can be joined."""
    n = lambda stem, **k: device(canvas, sizes, "nmos", "cmct_" + stem, **k)
    p = lambda stem, **k: device(canvas, sizes, "pmos", "cmct_" + stem, **k)

    # DAMPING RESISTOR
    l_damp = sizes["cmct_damp_l"]
    x_rows = x0 + 2.0
    damp = canvas.kit.pcell("rppd", w="%.3fu" % sizes["cmct_damp_w"], l="%.3fu" % l_damp)
    y_res = snap(y0 + 1.0)
    canvas.cell.add(gdstk.Reference(damp, (snap(x_rows), y_res + 0.5), rotation=-math.pi / 2))
    res_ends = [(snap(x_rows - 0.28), y_res + 0.25), (snap(x_rows + l_damp + 0.28), y_res + 0.25)]

    # LOAD MIRROR AND SWITCHES
    # xk3, xm3, xm4, xk2, then xk4 on the sink gates and xk5, the NMOS half of the reset pair
    nmos = [n("swn")[0], n("load", diode=True)[0], n("load")[0], n("swn")[0], n("swn")[0], n("swn", source="bar")[0]]
    low, high = band(nmos, "ptap", 5, 1)
    row_n = Row(canvas, nmos, x_rows, snap(y_res + 2.5 - low), "ptap")
    for i, term, side, k, net in [
            (0, "g", "top", 0, "pd"), (3, "g", "top", 0, "pd"), (4, "g", "top", 0, "pd"),
            (1, "g", "top", 1, "x2_dio"), (2, "g", "top", 1, "x2_dio"), (0, "d", "top", 1, "x2_dio"),
            (2, "d", "top", 2, "x2_drive"), (3, "d", "top", 2, "x2_drive"), (5, "d", "top", 2, "x2_drive"),
            (4, "d", "top", 3, "cmc_ct"), (5, "g", "top", 4, "cmrst"), (5, "s", "bottom", 0, "cmc_ct")]:
        row_n.hook(i, term, side, k, net)

    # GM CELL
    # xm1 and xm2 as ABBA with dummies, in a well of their own tied to the tail node
    a, b = p("in", units=2), p("in", units=2)
    gm = [dummy(canvas, "pmos", a[0]), a[0], b[0], b[1], a[1], dummy(canvas, "pmos", a[0])]
    low, high = band(gm, "ntap", 4, 0)
    y_gm = snap(row_n.gy(band(nmos, "ptap", 5, 1)[1]) + 0.3 + high)
    row_gm = Row(canvas, gm, x_rows, y_gm, "ntap", flip=True)
    for i in (1, 4):
        row_gm.hook(i, "g", "top", 0, "x2_sense")
        row_gm.hook(i, "d", "top", 2, "x2_dio")
    for i in (2, 3):
        row_gm.hook(i, "g", "top", 1, "vref")
        row_gm.hook(i, "d", "top", 3, "x2_drive")
    well_gm = (row_gm.rail_x[0] - 0.3, row_gm.gy(a[0].finger + 0.5), row_gm.rail_x[1] + 0.3, row_gm.gy(RAIL_TOP - 1.3))
    canvas.rect("nwell", *well_gm)

    # TAIL, REFERENCE AND THE REPLICA'S FEED
    # xk1, xm10, xm5, then xm6a beside the diode it copies, and xk6, the PMOS half of the reset pair
    pmos = [p("swp")[0], p("pdio", diode=True)[0], p("tail")[0], p("pdio")[0], p("swp", source="bar")[0]]
    row_p = Row(canvas, pmos, x_rows, snap(well_gm[3] + 3.5 - RAIL_TOP + 1.3), "ntap")
    for i, term, side, k, net in [(0, "g", "top", 1, "x2_pdb"), (0, "d", "top", 0, "ib_cm"),
                                  (1, "g", "top", 0, "ib_cm"), (2, "g", "top", 0, "ib_cm"),
                                  (3, "g", "top", 0, "ib_cm"), (3, "d", "top", 2, "x2_vbc"),
                                  (4, "d", "top", 3, "cmc_ct"), (4, "g", "top", 4, "x2_cmrstb"),
                                  (2, "d", "bottom", 0, "x2_tail"), (4, "s", "bottom", 1, "x2_drive")]:
        row_p.hook(i, term, side, k, net)
    canvas.rect("nwell", row_p.rail_x[0] - 0.3, row_p.gy(RAIL_TOP - 1.3), row_p.rail_x[1] + 0.3,
                row_p.gy(max(t.finger for t in pmos) + 0.5))

    # LOCAL JUMPERS
    x_jump = max(max(r.rail_x[1] for r in (row_n, row_gm, row_p)), res_ends[1][0]) + 0.8
    for k, (net, ys) in enumerate([
            ("x2_dio", [row_n.track("top", 1), row_gm.track("top", 2)]),
            ("x2_drive", [row_n.track("top", 2), row_gm.track("top", 3), row_p.track("bottom", 1)]),
            ("x2_tail", [row_p.track("bottom", 0)]),
            ("cmc_ct", [row_n.track("bottom", 0), row_n.track("top", 3), row_p.track("top", 3)])]):
        x = x_jump + 0.6 * k
        for y in ys:
            canvas.tap(y, net, x)
        if net == "x2_tail":
            canvas.stack(row_gm.rail_x[1] - 0.5, row_gm.rail_y(), "m1", "m3")
            canvas.tap(row_gm.rail_y(), net, row_gm.rail_x[1] - 0.5)
            canvas.tap(row_gm.rail_y(), net, x)
            ys = ys + [row_gm.rail_y()]
        canvas.trunk(x, ys)
    y_drive = row_n.track("top", 2)
    canvas.stack(res_ends[0][0], res_ends[0][1], "m1", "m4")
    canvas.trunk(res_ends[0][0], [y_drive], ends=[res_ends[0][1]])
    canvas.tap(y_drive, "x2_drive", res_ends[0][0])

    # INVERTERS
    # pdb from pd, and cmrstb from cmrst for the reset pair
    y_inv = snap(row_p.edge("top", 5) + 1.0)
    pins, span, rails = cells.row(["sg13g2_inv_1", "sg13g2_inv_1"], x_rows, y_inv)
    x, y = pins[0]["Y"]
    y_pdb = row_p.track("top", 1)
    canvas.riser(x, y, y_pdb, pad=False)
    canvas.tap(y_pdb, "x2_pdb", x)
    x, y = pins[0]["A"]
    y_pd = y_inv + 4.6
    canvas.riser(x, y, y_pd, pad=False)
    canvas.tap(y_pd, "pd", x)
    x, y = pins[1]["Y"]
    y_rstb = row_p.track("top", 4)
    canvas.riser(x, y, y_rstb, pad=False)
    canvas.tap(y_rstb, "x2_cmrstb", x)
    x, y = pins[1]["A"]
    y_rst = y_inv + 5.1
    canvas.riser(x, y, y_rst, pad=False)
    canvas.tap(y_rst, "cmrst", x)
    top = y_rst + 0.5
    return {"rows": (row_n, row_gm, row_p), "res_end": res_ends[1], "pdb": (y_pdb, x_jump + 2.4),
            "inverter": (pins, rails, span), "top": top,
            "sense": row_gm.track("top", 0), "vref": row_gm.track("top", 1), "ib_cm": row_p.track("top", 0),
            "pd": [row_n.track("top", 0), y_pd], "cmrst": [row_n.track("top", 4), y_rst],
            "cmc_ct": row_n.track("top", 3), "vbc": row_p.track("top", 2), "drive": y_drive}


# FEEDBACK NETWORK AND INPUT RESET
def feedback(canvas, sizes, cells, xc, y0):
    """Reset bank, the Cf pair over it and the Rf array on top, mirrored about xc: the inn and outp
    ends on the left, inp and outn on the right. Returns the Metal3 tracks of the four nodes."""
    bank_w = 7.0 + 2 * (0.30 + sizes["tia_rstn_l"] + 0.38) + GAP + 3.4 + 0.6 * 3
    taps, inputs, rails, box, rows = tg_bank(
        canvas, sizes, cells, snap(xc - bank_w / 2), y0 + 6.9, ("tia_rstn", "tia_rstp"),
        [("vref", "inn", 0), ("vref", "inp", 0)], ["inn", "inp", "vref"], (("rst",), ("rstb",)), ("rst", "rstb"))

    # CF PAIR
    w, l = sizes["tia_cf_w"], sizes["tia_cf_l"]
    span = 4 * w + 3 * 2.0
    x_caps = snap(xc - span / 2)
    y_caps = snap(box[3] + 1.5)
    pads, dummy_left, dummy_right = cap_row(canvas, w, l, x_caps, y_caps, 2)
    y_channel = snap(y_caps + l + 2.4 + 0.8)
    track = {net: snap(y_channel + PITCH * k) for k, net in enumerate(["outp", "outn", "inn", "inp"])}
    for (top, bottom), (net_t, net_b) in zip(pads, (("inn", "outp"), ("inp", "outn"))):
        cap_link(canvas, top, bottom, w, track[net_t], track[net_b], (net_t, net_b), above=True)

    # RF ARRAY
    l_rf = sizes["tia_rf_l"]
    a, b = interleave(4)
    x_rf = snap(xc - l_rf / 2)
    y_rf = snap(track["inp"] + 1.2 + 1.4 * 10)
    heads, shorts = resistor_array(canvas, "rppd", sizes["tia_rf_w"], l_rf, {"a": (a, "right"), "b": (b, "left")},
                                   x_rf, y_rf)
    (x_inp, y_inp), (_, y_outn) = heads["a"]
    (x_inn, y_inn), (_, y_outp) = heads["b"]
    lanes = 0.9 + 0.7 * 2
    for (x, y), x_down, net in (((x_inn, y_inn), x_inn - lanes - 1.2, "inn"), ((x_inn, y_outp), x_inn - lanes - 0.6, "outp"),
                                ((x_inp, y_inp), x_inp + 1.6, "inp"), ((x_inp, y_outn), x_inp + 1.0, "outn")):
        canvas.stack(x, y, "m1", "m4")
        canvas.rect("m4", min(x, x_down) - 0.15, y - 0.15, max(x, x_down) + 0.15, y + 0.15)
        canvas.trunk(x_down, [track[net]], ends=[y])
        canvas.tap(track[net], net, x_down)

    # RESET BANK TO THE CHANNEL
    for net, x in (("inn", x_inn - lanes - 1.8), ("inp", x_inp + 2.2)):
        canvas.tap(taps[net], net, x)
        canvas.tap(track[net], net, x)
        canvas.trunk(x, [taps[net], track[net]])
    return {"tracks": track, "bank": taps, "inputs": inputs, "rails": rails, "rows": rows, "top": y_rf + 0.8,
            "rf_heads": (x_inn, x_inp), "rf_dummies": shorts, "cf_dummies": (dummy_left, dummy_right)}


# TOP LEVEL

def m4_to_m5(canvas, x, y):
    canvas.cut("via4", x, y)
    canvas.rect("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.rect("m5", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def bridge(canvas, x0, x1, y):
    """Metal5 between two Metal4 points at one height."""
    m4_to_m5(canvas, x0, y)
    m4_to_m5(canvas, x1, y)
    canvas.rect("m5", min(x0, x1) - 0.2, y - 0.15, max(x0, x1) + 0.2, y + 0.15)


def draw(sizes, work):
    library = gdstk.Library("tia_core_open", unit=1e-6, precision=1e-9)
    kit = Kit(library, work)
    canvas = Canvas(library, kit, "tia_core_open")
    cells = Cells(canvas)
    trunks = Trunks(canvas)
    l_sense = sizes["cmct_sense_l"]
    x_sense = 8.0
    rows, nets, centres = ota_tiles(canvas, sizes)
    left, right = ota_span(rows, centres)
    xc = snap(max(x_sense + l_sense / 2, 33.5 + left))   # room for the CT block and four buses on the left
    width = snap(max(x_sense + l_sense + 0.28 + 0.9 + 0.7 + 3.0, xc + right + 47.0))

    # FEEDBACK AND SHUNT CAPACITORS
    fb = feedback(canvas, sizes, cells, xc, 6.0)
    w, l = sizes["cmct_shunt_w"], sizes["cmct_shunt_l"]
    shunt_p = capacitor(canvas, w, l, 4.0, 9.0)
    shunt_n = capacitor(canvas, w, l, snap(width - 4.0 - w), 9.0)

    # SENSE ARRAY
    # The sink bias resistor of cmfb_ct takes the eight rows above the two sense legs, because its
    # segments are the same rhigh PCell.
    if (sizes["cmct_bias_w"], sizes["cmct_bias_l"]) != (sizes["cmct_sense_w"], l_sense):
        raise SystemExit("draw_core: the sink bias resistor must use the sense legs' segment")
    y_array = snap(max(fb["top"], 9.0 + l + 2.4) + 3.0 + 24.7 + 8 * 1.4)
    a, b = interleave(8)
    heads, sense_dummies = resistor_array(canvas, "rhigh", sizes["cmct_sense_w"], l_sense,
                                          {"p": ([r + 8 for r in a], "left"), "n": ([r + 8 for r in b], "right"),
                                           "bias": (list(range(8)), "left")}, x_sense, y_array)
    (x_hl, y_outp), (_, y_sense_l) = heads["p"]
    (x_hr, y_outn), (_, y_sense_r) = heads["n"]

    # OTA, CT CMFB AND THE DAMPING CAPACITORS
    y_band = snap(y_array + 1.6 + 3.0)
    top_ota, (x_left, x_right) = ota(canvas, sizes, trunks, rows, nets, centres, xc, y_band)
    ct = ct_block(canvas, sizes, cells, 4.0, y_band)
    w0, l0 = sizes["cmct_zero_w"], sizes["cmct_zero_l"]
    w1, l1 = sizes["cmct_kick_w"], sizes["cmct_kick_l"]
    x_caps = snap(width - 2.0 - max(w0, w1))
    zero = capacitor(canvas, w0, l0, x_caps, y_band + 1.0)
    kick = capacitor(canvas, w1, l1, x_caps, y_band + 1.0 + l0 + 4.5)

    # COUPLING CAPACITORS
    # The pair is stacked left of the OTA, mirrored about the gap between them: the bottom plates
    # (cmc_ct) face each other, and the top plates (drive) leave at the outer ends.
    wc, lc = sizes["cmct_couple_w"], sizes["cmct_couple_l"]
    y_pdb_run = snap(kick[1][1] - 1.2)
    y_c1 = snap(max(y_pdb_run, ct["top"]) + 3.5)
    y_c2 = snap(y_c1 + lc + 3.0)
    couple_low = capacitor(canvas, wc, lc, 4.0, y_c1, down=True)
    couple_high = capacitor(canvas, wc, lc, 4.0, y_c2)

    # SWITCHED-CAPACITOR CMFB AND THE OTA KICK CAPACITORS
    y_straps = snap(max(top_ota, ct["top"], kick[0][1] + 1.5, couple_high[0][1] + 2.0) + 1.2)
    # Each Cs hangs below the switch bank, so the bank rises with its height to keep the Cs dummies'
    # Metal5 pads above the vdda strap.
    y_sc = snap(y_straps + 6.45 + sizes["cmsc_cs_l"])
    # The reset gates at the block's left end drop to the straps in Metal4, so the block is kept right
    # of the OTA's left corridor, whose trunks reach the same straps.
    x_sc = snap(max(xc - 36.0, trunks.x["L:vssa"] + 1.0))
    taps, sc_inputs, sc_rails, sc_rows, cs_dummies = sc_block(canvas, sizes, cells, x_sc, y_sc)
    wk, lk = sizes["ota_kick_w"], sizes["ota_kick_l"]
    x_kick = snap(x_right + 3.0)
    y_kick = snap(y_straps + 19.7)   # clear of the inverter and its pdb track
    kicks = [capacitor(canvas, wk, lk, x_kick + k * (wk + 3.0), y_kick) for k in range(3)]
    x_inv = snap(x_right + 4.0)
    inv_pins, inv_span, inv_rails = cells.row(["sg13g2_inv_1"], x_inv, snap(y_straps + 6.0))

    # BUSES LEFT OF THE OTA
    # outp stands 2.4 um clear of vref, whose bus runs beside it over the whole height of the core
    x_bus = {net: snap(x_left - 1.2 - 1.2 * k) for k, net in enumerate(["outp", None, "vref", "pd", "cmrst"]) if net}
    x_outn = snap(x_right + 1.0)
    bus, ends = defaultdict(list), defaultdict(list)

    def join(net, y, x=None):
        x = x_bus[net] if x is None else x
        canvas.tap(y, net, x)
        bus[(net, x)].append(snap(y))

    # outp and outn: feedback channel, sense array heads, shunt caps, SC tracks
    join("outp", fb["tracks"]["outp"])
    join("outp", taps["outp"])
    join("outn", fb["tracks"]["outn"], x_outn)
    join("outn", taps["outn"], x_outn)
    for (x, y), net, x_to in (((x_hl, y_outp), "outp", x_bus["outp"]), ((x_hr, y_outn), "outn", x_outn)):
        canvas.stack(x, y, "m1", "m4")
        bridge(canvas, x, x_to, y)
        ends[(net, x_to)].append(y)
    for pad, net, x_to in ((shunt_p[0], "outp", x_bus["outp"]), (shunt_n[0], "outn", x_outn)):
        bridge(canvas, pad[0], x_to, pad[1])
        ends[(net, x_to)].append(pad[1])

    # vref: reset bank, gm cell, SC
    for y in (fb["bank"]["vref"], ct["vref"], taps["vref"]):
        join("vref", y)

    # pd and cmrst: both reset gates, the CT block; pd also over to the OTA's own trunk
    for y in (fb["inputs"]["pd"], sc_inputs["pd"], *ct["pd"]):
        join("pd", y)
    for y in (fb["inputs"]["cmrst"], sc_inputs["cmrst"], *ct["cmrst"]):
        join("cmrst", y)
    y_pd = snap(y_band - 4.2)
    bridge(canvas, x_bus["pd"], trunks.x["R:pd"], y_pd)
    ends[("pd", x_bus["pd"])].append(y_pd)
    trunks.ends["R:pd"].append(y_pd)

    # sense node: a Metal3 line along the bottom, risers at both ends of the array
    # The array's ends reach the risers in Metal5, because the OTA's Metal4 trunks come down past
    # the array's right end once the OTA is wider than the array.
    y_wire = 3.2
    x_sl, x_sr = 2.0, snap(width - 1.5)
    for (x, y), x_to in (((x_hl, y_sense_l), x_sl), ((x_hr, y_sense_r), x_sr)):
        canvas.stack(x, y, "m1", "m4")
        bridge(canvas, x, x_to, y)
    canvas.trunk(x_sl, [y_wire, ct["sense"]], ends=[y_sense_l])
    canvas.trunk(x_sr, [y_wire], ends=[y_sense_r])
    canvas.tap(ct["sense"], "x2_sense", x_sl)
    canvas.tap(y_wire, "x2_sense", x_sl)
    canvas.tap(y_wire, "x2_sense", x_sr)
    for pad in (shunt_p[1], shunt_n[1]):
        canvas.trunk(pad[0], [y_wire], ends=[pad[1]])
        canvas.tap(y_wire, "x2_sense", pad[0])

    # damping node and the CT block's pdb to the capacitors on the right
    x_res, y_res = ct["res_end"]
    canvas.stack(x_res, y_res, "m1", "m4")
    y_damp = snap(zero[0][1] + 0.3)
    canvas.trunk(x_res, [], ends=[y_res, y_damp])
    m4_to_m5(canvas, x_res, y_damp)
    x_turn = snap(x_caps + max(w0, w1) - 2.0)
    canvas.rect("m5", x_res - 0.2, y_damp - 0.15, x_turn + 0.2, y_damp + 0.15)
    canvas.rect("m5", x_turn - 0.15, y_damp, x_turn + 0.15, kick[0][1] + 0.45)
    canvas.rect("m5", kick[0][0], kick[0][1] + 0.15, x_turn + 0.15, kick[0][1] + 0.45)
    y_pdb, x_pdb = ct["pdb"]
    y_run = y_pdb_run
    canvas.tap(y_pdb, "x2_pdb", x_pdb)
    canvas.trunk(x_pdb, [y_pdb], ends=[y_run])
    bridge(canvas, x_pdb, kick[1][0], y_run)
    canvas.trunk(kick[1][0], [], ends=[y_run, kick[1][1]])
    canvas.trunk(zero[1][0], [], ends=[zero[1][1], snap(y_band - 1.2)])
    m4_to_m5(canvas, zero[1][0], snap(y_band - 1.2))

    # drive to the outer plates of the coupling pair, in Metal4 right of the CT block's jumpers
    x_drive = snap(ct["pdb"][1] + 0.8)
    for pad in (couple_low[0], couple_high[0]):
        canvas.rect("m4", x_drive - 0.15, pad[1] - 0.15, pad[0] + 0.15, pad[1] + 0.15)
    canvas.tap(ct["drive"], "x2_drive", x_drive)
    canvas.trunk(x_drive, [ct["drive"]], ends=[couple_high[0][1]])

    # sink gates: the pair's inner plates, the CT block and the sinks
    x_pad, y_mid = couple_low[1][0], snap((couple_low[1][1] + couple_high[1][1]) / 2)
    canvas.trunk(x_pad, [], ends=[couple_low[1][1], couple_high[1][1]])
    bridge(canvas, x_pad, trunks.x["L:cmc_ct"], y_mid)
    trunks.ends["L:cmc_ct"].append(y_mid)
    trunks.join("L:cmc_ct", ct["cmc_ct"])
    # the replica line climbs clear of the sink rows' tracks before it meets its corridor trunk
    x_jog, y_jog = snap(x_drive + 0.6), snap(ct["top"] + 1.0)
    canvas.tap(ct["vbc"], "x2_vbc", x_jog)
    canvas.trunk(x_jog, [ct["vbc"], y_jog])
    canvas.tap(y_jog, "x2_vbc", x_jog)
    trunks.join("L:x2_vbc", y_jog)

    # bias resistor ends: cmc_ct from the top row, vbc from the eighth row through a Metal1 step left
    (x_b, y_b0), (_, y_b7) = heads["bias"]
    canvas.stack(x_b, y_b0, "m1", "m4")
    canvas.trunk(x_b, [ct["cmc_ct"]], ends=[y_b0])
    canvas.tap(ct["cmc_ct"], "cmc_ct", x_b)
    x_vbc = snap(x_b - 2.7)
    canvas.rect("m1", x_vbc - 0.2, y_b7 - 0.15, x_b + 0.15, y_b7 + 0.15)
    canvas.stack(x_vbc, y_b7, "m1", "m4")
    canvas.trunk(x_vbc, [ct["vbc"]], ends=[y_b7])
    canvas.tap(ct["vbc"], "x2_vbc", x_vbc)

    # SC nets on the OTA's trunks
    trunks.join("L:cmc_sc", taps["cmc_sc"])
    trunks.join("R:vbn", taps["vbn"])

    # OTA kick capacitors: ib-pd, vcp-pd, vbn-pdb
    for k, ((top, bottom), nets) in enumerate(zip(kicks, (("ib_ota", "pd"), ("x1_vcp", "pd"), ("vbn", "x1_pdb")))):
        y_top, y_bottom = snap(top[1] + 0.8 + 0.5 * k), snap(bottom[1] - 0.8 - 0.5 * k)
        for (x, y), y_line, net in ((top, y_top, nets[0]), (bottom, y_bottom, nets[1])):
            canvas.trunk(x, [y_line], ends=[y])
            canvas.tap(y_line, net, x)
            trunks.join("R:" + net, y_line)
    x, y = inv_pins[0]["A"]
    canvas.riser(x, y, y - 2.0, pad=False)
    canvas.tap(y - 2.0, "pd", x)
    trunks.join("R:pd", y - 2.0)
    x, y = inv_pins[0]["Y"]
    canvas.riser(x, y, y + 2.5, pad=False)
    canvas.tap(y + 2.5, "x1_pdb", x)
    trunks.join("R:x1_pdb", y + 2.5)

    # loop-break pins beside their partners
    for name, net in (("L:ota_outp", "outp"), ("L:ota_inn", "inn"), ("R:ota_inp", "inp"), ("R:ota_outn", "outn")):
        y = fb["tracks"][net]
        trunks.ends[name].append(y - 1.0)
        canvas.tap(y, net, trunks.x[name] + (0.8 if name[0] == "L" else -0.8))

    for key in set(bus) | set(ends):
        canvas.trunk(key[1], bus[key], ends=ends[key])

    # SUPPLIES
    # Metal5 straps under the feedback network, under the OTA band and over it, joined at the chip's edges
    straps = {"vssa": [0.6, snap(y_band - 1.2), y_straps], "vdda": [1.8, snap(y_band - 2.4), snap(y_straps + 1.2)]}
    edges = {"vssa": 0.8, "vdda": snap(width - 0.8)}
    for net, ys in straps.items():
        for y in ys:
            canvas.rect("m5", 0.4, y - 0.4, width - 0.4, y + 0.4)
        canvas.trunk(edges[net], [], ends=ys)
        for y in ys:
            m4_to_m5(canvas, edges[net], y)
        canvas.label("m5", net, 3.0, ys[1])

    def drop(x, y_rail, net, strap):
        """Rail up to Metal4 and down or up to one of the net's straps."""
        canvas.stack(x, y_rail, "m1", "m4")
        y = straps[net][strap]
        canvas.trunk(x, [], ends=[y_rail, y])
        m4_to_m5(canvas, x, y)

    for name in ("L:vssa", "R:vssa", "L:vdda", "R:vdda"):
        net = trunks.net[name]
        for strap in (1, 2):
            trunks.ends[name].append(straps[net][strap])
            m4_to_m5(canvas, trunks.x[name], straps[net][strap])
    row_n, _, row_p = ct["rows"]
    drop(row_n.rail_x[1] - 0.9, row_n.rail_y(), "vssa", 1)
    drop(row_p.rail_x[1] - 0.5, row_p.rail_y(), "vdda", 1)
    canvas.trunk(taps["shield_x"], [taps["shield"]], ends=[straps["vssa"][2]])
    m4_to_m5(canvas, taps["shield_x"], straps["vssa"][2])
    for rows, strap in ((fb["rows"], 0), (sc_rows, 2)):
        drop(rows[0].rail_x[0] + 0.5, rows[0].rail_y(), "vssa", strap)
        drop(rows[1].rail_x[0] + 1.4, rows[1].rail_y(), "vdda", strap)
    for (span, rails), strap in ((fb["rails"], 0), (sc_rails, 2), ((inv_span, inv_rails), 2),
                                 (((ct["inverter"][2][0], ct["inverter"][2][1]), ct["inverter"][1]), 2)):
        canvas.rect("m1", span[0] - 0.6, rails[1] - 0.22, span[0], rails[1] + 0.22)
        canvas.rect("m1", span[1], rails[0] - 0.22, span[1] + 0.6, rails[0] + 0.22)
        drop(span[1] + 0.4, rails[0], "vssa", strap)
        drop(span[0] - 0.4, rails[1], "vdda", strap)

    # DUMMIES
    # Every dummy resistor row and dummy capacitor is tied to vssa. Left floating, each is a net with no
    # DC path in the extracted netlist, which can make an operating point singular.

    # sense array's dummy lines along Metal1 to the vssa trunk at the left edge
    for y in sense_dummies:
        canvas.rect("m1", edges["vssa"] - 0.2, y - 0.15, x_sense, y + 0.15)
        canvas.stack(edges["vssa"], y, "m1", "m4")

    # Rf's top dummy line up to the sense array's bottom one at both heads
    rf_top, rf_bottom = fb["rf_dummies"]
    for x in fb["rf_heads"]:
        canvas.rect("m1", x - 0.15, rf_top, x + 0.15, sense_dummies[1])

    # Rf's bottom dummy line and the Cf dummies under it down to the lowest vssa strap
    for x, y in fb["cf_dummies"]:
        m4_to_m5(canvas, x, y)
        canvas.stack(x, rf_bottom, "m1", "m4")
        canvas.trunk(x, [], ends=[straps["vssa"][0], rf_bottom])
        m4_to_m5(canvas, x, straps["vssa"][0])

    # Cs dummies down to the vssa strap under the SC block
    for x, y in cs_dummies:
        m4_to_m5(canvas, x, y)
        canvas.trunk(x, [], ends=[y, straps["vssa"][2]])
        m4_to_m5(canvas, x, straps["vssa"][2])

    # PORT LABELS
    canvas.label("m3", "inn", trunks.x["L:ota_inn"] + 0.8, fb["tracks"]["inn"])
    canvas.label("m4", "ota_inn", trunks.x["L:ota_inn"], fb["tracks"]["inn"] - 0.8)
    canvas.label("m3", "outp", trunks.x["L:ota_outp"] + 0.8, fb["tracks"]["outp"])
    canvas.label("m4", "ota_outp", trunks.x["L:ota_outp"], fb["tracks"]["outp"] - 0.8)
    canvas.label("m3", "inp", trunks.x["R:ota_inp"] - 0.8, fb["tracks"]["inp"])
    canvas.label("m4", "ota_inp", trunks.x["R:ota_inp"], fb["tracks"]["inp"] - 0.8)
    canvas.label("m3", "outn", trunks.x["R:ota_outn"] - 0.8, fb["tracks"]["outn"])
    canvas.label("m4", "ota_outn", trunks.x["R:ota_outn"], fb["tracks"]["outn"] - 0.8)
    x_sc = sc_rows[0].x0
    for net in ("phi1", "phi2", "phi1b", "phi2b"):
        canvas.tap(taps[net], net, x_sc + 0.4)
        canvas.label("m3", net, x_sc + 0.4, taps[net])
    for net in ("vref", "pd", "cmrst"):
        canvas.label("m4", net, x_bus[net], bus[(net, x_bus[net])][0])
    canvas.label("m4", "cmc_sc", trunks.x["L:cmc_sc"], taps["cmc_sc"])
    canvas.label("m4", "vbn", trunks.x["R:vbn"], taps["vbn"])
    canvas.label("m4", "ib_ota", trunks.x["R:ib_ota"], max(trunks.ys["R:ib_ota"]))
    canvas.tap(ct["ib_cm"], "ib_cm", ct["rows"][2].x0 + 0.4)
    canvas.label("m3", "ib_cm", ct["rows"][2].x0 + 0.4, ct["ib_cm"])
    return canvas, trunks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default="netlist/sizes.spice")
    parser.add_argument("--out", default="build/gds/tia_core_open.gds")
    args = parser.parse_args()
    sizes = read_sizes(args.sizes)
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        canvas, trunks = draw(sizes, work)
        trunks.finish()
        canvas.finish_tracks()
        canvas.library.write_gds(args.out)


if __name__ == "__main__":
    main()
