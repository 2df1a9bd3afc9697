"""Draws tia_core_open from the kit's PCells and the sizes in netlist/sizes.spice."""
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
        """cuts from metal low to metal high at one point, with pads on the metals between"""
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

    # Wires
    def riser(self, x, y_from, y_to, start="m1"):
        """Metal2 from a terminal to a Metal3 track"""
        end = y_to + (0.15 if y_to > y_from else -0.15)
        if start == "m1":
            self.cut("via1", x, y_from)
            self.rect("m2", x - 0.22, y_from - 0.11, x + 0.22, y_from + 0.11)
            self.rect("m2", x - 0.12, y_from, x + 0.12, end)
        else:
            self.rect("m2", x - 0.12, y_from, x + 0.12, end)
        self.cut("via2", x, y_to)

    def tap(self, y, net, x, layer="m3"):
        self.tracks[(layer, snap(y), net)].append(snap(x))

    def trunk(self, x, ys, layer="m4", width=0.30, ends=()):
        """vertical line with a cut to the metal below at each height in ys"""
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
    def __init__(self, cell, width, finger, terms):
        self.cell, self.width, self.finger, self.terms = cell, width, finger, terms


def fingers(w, ng, units=1, tallest=8.0):
    """finger count for the layout: at least ng, fingers no taller than tallest, a multiple of units"""
    count = max(ng, math.ceil(w / tallest - 1e-6))
    return units * math.ceil(count / units)


def mos(canvas, kind, w, l, ng, source="rail", dummy=False, diode=False):
    """one PCell with its gates joined above the Activ, sources below and drains on a Metal2 bar"""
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
    return Tile(cell, width, finger, terms)


def device(canvas, sizes, kind, stem, units=1, tallest=8.0, **options):
    """unit tiles of one schematic device, its total W and L kept"""
    w, l = sizes[stem + "_w"], sizes[stem + "_l"]
    count = fingers(w, int(sizes[stem + "_ng"]), units, tallest)
    return [mos(canvas, kind, w / units, l, count // units, **options) for _ in range(units)]


class Row:
    """tiles left to right over one tap rail; flip mirrors the row about its base line"""

    def __init__(self, canvas, tiles, x0, y0, well, flip=False, extra=1.0, rail=True):
        self.canvas, self.tiles, self.flip, self.y0 = canvas, tiles, flip, y0
        self.xs = []
        x = x0
        for tile in tiles:
            self.xs.append(snap(x))
            canvas.place(tile.cell, x, y0, flip)
            x += tile.width + GAP
        self.x0, self.x1 = x0, x - GAP
        self.top = max(t.finger for t in tiles) + 0.46
        self.rail_x = (snap(x0 - 0.6 - extra), snap(self.x1 + GAP + extra))
        length = self.rail_x[1] - self.rail_x[0]
        if well == "ptap":
            self.rail, lift, self.bottom = (RAIL_TOP - 0.60, RAIL_TOP), RAIL_TOP - 0.69, RAIL_TOP - 0.72
            tap = ("ptap1", "0.78u")
        else:
            self.rail, lift, self.bottom = (RAIL_TOP - 0.94, RAIL_TOP), RAIL_TOP - 0.97, RAIL_TOP - 1.21
            tap = ("ntap1", "1u")   # 1 um keeps the nBuLay that the PCell draws wide enough
        if rail:
            self.tie = canvas.kit.pcell(tap[0], w="%.3fu" % length, l=tap[1])
            self.put(self.tie, self.rail_x[0], lift)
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
        """global height of the k-th track above the gates ('top') or below the rail ('bottom')"""
        if side == "top":
            return self.gy(self.top + 0.55 + PITCH * k)
        return self.gy(self.bottom - 0.55 - PITCH * k)

    def edge(self, side, count):
        """global height of the band's outer edge on one side, with count tracks"""
        if side == "top":
            return self.gy(self.top + 0.55 + PITCH * (count - 1) + 0.3 if count else self.top)
        return self.gy(self.bottom - 0.55 - PITCH * (count - 1) - 0.3 if count else self.bottom)

    def hook(self, index, name, side, k, net):
        """riser from a terminal to the k-th track on one side"""
        x, y = self.term(index, name)
        yt = self.track(side, k)
        self.canvas.riser(x, y, yt, "m2" if name == "d" else "m1")
        self.canvas.tap(yt, net, x)
        return x, yt

    def rail_stack(self, x):
        """rail up to Metal4 at x"""
        self.canvas.stack(x, self.rail_y(), "m1", "m4")
        return self.rail_y()


def row_width(tiles):
    return sum(t.width for t in tiles) + GAP * (len(tiles) - 1)


def band(tiles, well, top_tracks, bottom_tracks):
    """local low and high edge of a normal row with its tracks"""
    bottom = RAIL_TOP - (0.72 if well == "ptap" else 1.21)
    top = max(t.finger for t in tiles) + 0.46
    low = bottom - 0.55 - PITCH * (bottom_tracks - 1) - 0.3 if bottom_tracks else bottom
    high = top + 0.55 + PITCH * (top_tracks - 1) + 0.3 if top_tracks else top
    return low, high


class Trunks:
    """Metal4 verticals, each with a Metal3 tap at every height it joins"""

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
def ota(canvas, sizes, trunks, xc, y0):
    """folded cascode on the vertical axis xc from height y0 up; returns the band's top edge"""
    n = lambda stem, **k: device(canvas, sizes, "nmos", "ota_" + stem, **k)
    p = lambda stem, **k: device(canvas, sizes, "pmos", "ota_" + stem, **k)

    def dummy(kind, like):
        return mos(canvas, kind, like.finger, sizes_l[id(like)], 1, dummy=True)

    sizes_l = {}

    def unit_list(kind, stem, units, tallest):
        tiles = device(canvas, sizes, kind, "ota_" + stem, units=units, tallest=tallest,
                       source=source_of.get(stem, "rail"))
        for t in tiles:
            sizes_l[id(t)] = sizes["ota_%s_l" % stem]
        return tiles

    source_of = {"ncas": "bar", "pcas": "bar", "rcas": "bar", "in": "rail"}

    # NMOS BIAS ROW
    k4, k3 = n("swn"), n("swn")
    nc = [k4[0], n("ncb", diode=True)[0], n("rcas", source="bar")[0], n("rep")[0], n("rep")[0], k3[0]]
    low, high = band(nc, "ptap", 4, 1)
    row_nc = Row(canvas, nc, snap(xc - row_width(nc) / 2), snap(y0 - low), "ptap")
    for i, term, side, k, net in [
            (0, "g", "top", 0, "pd"), (5, "g", "top", 0, "pd"),
            (0, "d", "top", 1, "x1_vcn"), (1, "g", "top", 1, "x1_vcn"), (2, "g", "top", 1, "x1_vcn"),
            (2, "d", "top", 2, "vbn"), (3, "g", "top", 2, "vbn"), (4, "g", "top", 2, "vbn"), (5, "d", "top", 2, "vbn"),
            (4, "d", "top", 3, "x1_vcp"),
            (2, "s", "bottom", 0, "x1_rep"), (3, "d", "bottom", 0, "x1_rep")]:
        row_nc.hook(i, term, side, k, net)
    top = row_nc.gy(high)

    # SINKS
    sc = unit_list("nmos", "sink_sc", 2, 8.0)
    ct = unit_list("nmos", "sink_ct", 2, 8.0)
    sc_n = unit_list("nmos", "sink_sc", 2, 8.0)
    ct_n = unit_list("nmos", "sink_ct", 2, 8.0)
    nb = [dummy("nmos", sc[0]), sc[0], sc_n[0], ct[0], ct_n[0], ct_n[1], ct[1], sc_n[1], sc[1], dummy("nmos", sc[0])]
    low, high = band(nb, "ptap", 4, 0)
    row_nb = Row(canvas, nb, snap(xc - row_width(nb) / 2), snap(top + 0.6 - low), "ptap")
    for i in (1, 2, 7, 8):
        row_nb.hook(i, "g", "top", 0, "cmc_sc")
    for i in (3, 4, 5, 6):
        row_nb.hook(i, "g", "top", 1, "cmc_ct")
    for i in (1, 3, 6, 8):
        row_nb.hook(i, "d", "top", 2, "x1_foldp")
    for i in (2, 4, 5, 7):
        row_nb.hook(i, "d", "top", 3, "x1_foldn")
    top = row_nb.gy(high)

    # NMOS CASCODES
    cp = unit_list("nmos", "ncas", 2, 8.0)
    cn = unit_list("nmos", "ncas", 2, 8.0)
    na = [dummy("nmos", cp[0]), cp[0], cn[0], cn[1], cp[1], dummy("nmos", cp[0])]
    low, high = band(na, "ptap", 3, 2)
    row_na = Row(canvas, na, snap(xc - row_width(na) / 2), snap(top + 0.6 - low), "ptap")
    for i in (1, 2, 3, 4):
        row_na.hook(i, "g", "top", 0, "x1_vcn")
    for i, net in ((1, "ota_outp"), (4, "ota_outp"), (2, "ota_outn"), (3, "ota_outn")):
        row_na.hook(i, "d", "top", 1 if net == "ota_outp" else 2, net)
        row_na.hook(i, "s", "bottom", 0 if net == "ota_outp" else 1, "x1_foldp" if net == "ota_outp" else "x1_foldn")
    top = row_na.gy(high)

    # INPUT PAIR
    # ABBA over BAAB, the two rows mirrored about one src rail, in a well of its own tied to src.
    a = unit_list("pmos", "in", 4, 10.0)
    b = unit_list("pmos", "in", 4, 10.0)
    qa = [dummy("pmos", a[0]), a[0], b[0], b[1], a[1], dummy("pmos", a[0])]
    qb = [dummy("pmos", a[0]), b[2], a[2], a[3], b[3], dummy("pmos", a[0])]
    finger = a[0].finger
    ring_gap, ring_w = 0.8, 0.78
    reach = finger + 0.46 + 0.55 + PITCH * 3 + 0.3
    y_qb = snap(top + 0.6 + max(reach, finger + 0.5 + ring_gap + ring_w + 0.3))
    y_qa = snap(y_qb + 2.34)
    x_pair = snap(xc - row_width(qa) / 2)
    row_qa = Row(canvas, qa, x_pair, y_qa, "ntap", extra=1.6)
    row_qb = Row(canvas, qb, x_pair, y_qb, "ntap", flip=True, extra=1.6, rail=False)
    for row, (ia, ib) in ((row_qa, ((1, 4), (2, 3))), (row_qb, ((2, 3), (1, 4)))):
        for i in ia:
            row.hook(i, "g", "top", 0, "ota_inp")
            row.hook(i, "d", "top", 2, "x1_foldn")
        for i in ib:
            row.hook(i, "g", "top", 1, "ota_inn")
            row.hook(i, "d", "top", 3, "x1_foldp")
    well = (row_qa.rail_x[0] - 0.3, row_qb.gy(finger + 0.5), row_qa.rail_x[1] + 0.3, row_qa.gy(finger + 0.5))
    canvas.rect("nwell", *well)
    guard(canvas, well, ring_gap, ring_w)
    src_x = (row_qa.rail_x[0] + 0.6, row_qa.rail_x[1] - 0.6)
    for x in src_x:
        row_qa.rail_stack(x)
    top = max(row_qa.edge("top", 4), well[3] + ring_gap + ring_w + 0.3)
    pair_rows = (row_qa, row_qb, well)

    # PMOS MIRRORS AND CASCODES
    pa = [p("swp")[0], p("swp")[0], p("pcas", source="bar")[0], p("ptop")[0], p("pdio")[0], p("pdio", diode=True)[0],
          p("tail")[0], p("pdio")[0], p("pdio")[0], p("ptop")[0], p("pcas", source="bar")[0], p("pcb", diode=True)[0]]
    low, high = band(pa, "ntap", 3, 5)
    centre = sum(t.width + GAP for t in pa[:6]) + pa[6].width / 2
    row_pa = Row(canvas, pa, snap(xc - centre), snap(top + 0.6 - low), "ntap")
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
    rows = (row_nc, row_nb, row_na, row_qa, row_qb, row_pa)
    x_left = min(r.rail_x[0] for r in rows) - 0.6
    x_right = max(r.rail_x[1] for r in rows) + 0.6
    left = ["vssa", "vdda", "ota_outp", "x1_foldp", "ota_inn", "vbn", "x1_vcn", "pd", "cmc_sc"]
    right = ["vssa", "vdda", "ota_outn", "x1_foldn", "ota_inp", "ib_ota", "x1_vcp", "x1_pdb", "cmc_ct"]
    for k, net in enumerate(left):
        trunks.add("L:" + net, x_left - 0.6 * k, net)
    for k, net in enumerate(right):
        trunks.add("R:" + net, x_right + 0.6 * k, net)
    joins = [
        (row_nc, "top", 0, "L:pd"), (row_nc, "top", 1, "L:x1_vcn"), (row_nc, "top", 2, "L:vbn"),
        (row_nc, "top", 3, "R:x1_vcp"),
        (row_nb, "top", 0, "L:cmc_sc"), (row_nb, "top", 1, "R:cmc_ct"), (row_nb, "top", 2, "L:x1_foldp"),
        (row_nb, "top", 3, "R:x1_foldn"),
        (row_na, "top", 0, "L:x1_vcn"), (row_na, "top", 1, "L:ota_outp"), (row_na, "top", 2, "R:ota_outn"),
        (row_na, "bottom", 0, "L:x1_foldp"), (row_na, "bottom", 1, "R:x1_foldn"),
        (row_qa, "top", 0, "R:ota_inp"), (row_qa, "top", 1, "L:ota_inn"), (row_qa, "top", 2, "R:x1_foldn"),
        (row_qa, "top", 3, "L:x1_foldp"),
        (row_qb, "top", 0, "R:ota_inp"), (row_qb, "top", 1, "L:ota_inn"), (row_qb, "top", 2, "R:x1_foldn"),
        (row_qb, "top", 3, "L:x1_foldp"),
        (row_pa, "top", 0, "R:ib_ota"), (row_pa, "top", 1, "R:x1_vcp"), (row_pa, "top", 2, "R:x1_pdb"),
        (row_pa, "bottom", 1, "L:ota_outp"), (row_pa, "bottom", 1, "R:ota_outn"),
        (row_pa, "bottom", 3, "L:vbn"), (row_pa, "bottom", 4, "L:x1_vcn")]
    for row, side, k, name in joins:
        trunks.join(name, row.track(side, k))

    # SUPPLIES
    for row, net in ((row_nc, "vssa"), (row_nb, "vssa"), (row_na, "vssa"), (row_pa, "vdda")):
        for x, name in ((row.rail_x[0] + 0.5, "L:" + net), (row.rail_x[1] - 0.5, "R:" + net)):
            canvas.stack(x, row.rail_y(), "m1", "m3")
            canvas.tap(row.rail_y(), net, x)
            trunks.join(name, row.rail_y())
    return top_edge, (x_left - 0.6 * len(left), x_right + 0.6 * len(right)), pair_rows


def guard(canvas, well, gap, width):
    """substrate ring of four ptap1 bars around a well"""
    x0, y0, x1, y1 = well[0] - gap - width, well[1] - gap - width, well[2] + gap + width, well[3] + gap + width
    length = snap(x1 - x0)
    bar = canvas.kit.pcell("ptap1", w="%.3fu" % length, l="%.3fu" % width)
    canvas.place(bar, x0, y0)
    canvas.place(bar, x0, y1 - width)
    side = canvas.kit.pcell("ptap1", w="%.3fu" % width, l="%.3fu" % snap(y1 - y0 - 2 * width))
    canvas.place(side, x0, y0 + width)
    canvas.place(side, x1 - width, y0 + width)
    return x0, y0, x1, y1
