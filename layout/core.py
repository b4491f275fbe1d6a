"""Draws busnel_core, the pair of CFOAs, with the kit's PCells.

Every device sits in a row with its terminals strapped up on Metal2 into the channel above the
row, where each net of the row has one Metal3 track. Tracks reach Metal4 trunks at the sides of
the half: the nets private to one CFOA on its outer side, the shared bias and supply nets on the
inner side, where a channel below both halves joins the two copies.
"""

import argparse
import atexit
import os
import shutil
import sys
import tempfile

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402

# the kit's pcell library writes and deletes fixed names in the temporary folder while it loads,
# so builds that run at once (the faults' copies) would delete each other's files
tempfile.tempdir = tempfile.mkdtemp(prefix="busnel_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "metal4_pin": (50, 2),
    "metal4_text": (50, 25),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}

SHARED = ["vss", "vdd", "vbn", "vbnc", "vbp", "vbpc", "vbg"]
PITCH = 0.6          # track and trunk pitch
WIRE = 0.3           # track and trunk width
STRAP = 0.26         # metal2 strap width
VIA = 0.19


def nm(value):
    return int(round(value * 200.0)) * 5


class Half:
    """One CFOA, drawn in its own cell with x = 0 at the inner edge."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.terminals = []      # (row, net, x, y) where a metal2 strap starts
        self.rows = []           # (y bottom, y top) of each row
        self.tops = []           # top of the tallest item of each row
        self.wells = []
        self.pieces = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pieces:
            self.pieces[key] = self.layout.create_cell(name, "SG13_dev", params)
        piece = self.pieces[key]
        self.cell.insert(db.CellInstArray(piece.cell_index(), db.Trans(nm(x), nm(y))))
        return piece

    def shapes_of(self, piece, layer):
        index = self.layout.layer(*LAYERS[layer])
        region = db.Region(piece.begin_shapes_rec(index)).merged()
        return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                      for box in (polygon.bbox() for polygon in region.each()))

    def terminal(self, row, net, x, y):
        self.terminals.append((row, net, x, y))

    # devices

    def mos(self, row, kind, x, y, width, length, fingers, strips, gate, gate_finger=None):
        """A PCell transistor at (x, y), activ's lower left corner, with its gates joined by a poly bar."""
        finger = width / fingers
        piece = self.pcell(kind, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
        metal = [s for s in self.shapes_of(piece, "metal1") if s[3] - s[1] > finger - 0.01]
        poly = self.shapes_of(piece, "gatpoly")
        assert len(metal) == fingers + 1 and len(poly) == fingers, (kind, width, length, fingers)
        assert len(strips) == fingers + 1

        top = y + finger
        for (x0, _, x1, _), net in zip(metal, strips):
            centre = x + (x0 + x1) / 2
            self.box("metal1", centre - 0.145, top - 0.45, centre + 0.145, top - 0.10)
            self.square("via1", centre, top - 0.275, VIA)
            self.terminal(row, net, centre, top - 0.275)

        left, right = x + poly[0][0], x + poly[-1][2]
        self.box("gatpoly", left, top + 0.18, right, top + 0.58)
        chosen = poly[fingers // 2 if gate_finger is None else gate_finger]
        centre = x + (chosen[0] + chosen[2]) / 2
        self.square("cont", centre, top + 0.38, 0.16)
        self.box("metal1", centre - 0.2, top + 0.25, centre + 0.2, top + 0.51)
        self.square("via1", centre, top + 0.38, VIA)
        self.terminal(row, gate, centre, top + 0.38)

        self.tops[row] = max(self.tops[row], top + 0.6)
        span = x + metal[-1][2] + 0.07
        return span

    def tap(self, row, x0, x1, y, net, well):
        """A tap strip along the foot of a row, strapped at its left end."""
        self.box("activ", x0, y, x1, y + 0.3)
        if not well:
            self.box("psd", x0 - 0.03, y - 0.03, x1 + 0.03, y + 0.33)
        count = int((x1 - x0 - 0.14) / 0.4)
        for index in range(count):
            self.square("cont", x0 + 0.15 + index * 0.4, y + 0.15, 0.16)
        self.box("metal1", x0 + 0.02, y + 0.02, x0 + 0.15 + (count - 1) * 0.4 + 0.13, y + 0.28)
        self.box("metal1", x0 + 0.005, y + 0.02, x0 + 0.295, y + 0.45)
        self.square("via1", x0 + 0.15, y + 0.3, VIA)
        self.terminal(row, net, x0 + 0.15, y + 0.3)

    def fingers(self, row, x, y, kind, width, length, pattern, nets, gap=0.5):
        """Single-finger copies side by side, one for each name in pattern."""
        start = x
        for name in pattern:
            source, drain, gate = nets[name]
            x = self.mos(row, kind, x, y, width, length, 1, [source, drain], gate) + gap
        if kind == "pmos":
            # one implant over the group, since the gaps are narrower than pSD.b
            self.box("psd", start - 0.18, y - 0.3, x - gap + 0.18, y + width + 0.3)
        return x

    def resistor(self, row, x, y, width, length, bends, ends):
        """A folded rhigh whose two ends both lie at its foot."""
        piece = self.pcell("rhigh", x, y + 0.7, w=f"{width:g}u", l=f"{length:g}u", b=str(bends))
        pins = [s for s in self.shapes_of(piece, "metal1")]
        assert len(pins) == 2
        for (x0, y0, x1, y1), net in zip(pins, ends):
            centre, middle = x + (x0 + x1) / 2, y + 0.7 + (y0 + y1) / 2
            self.square("via1", centre, middle, VIA)
            self.terminal(row, net, centre, middle)
        bbox = piece.bbox()
        self.tops[row] = max(self.tops[row], y + 0.7 + bbox.top / 1000)
        return x + bbox.right / 1000

    def capacitor(self, row, x, y, size, top_net, bottom_net):
        """A cap_cmim with both plates brought to metal2 pads above its top edge."""
        self.pcell("cmim", x + 0.6, y + 0.6, w=f"{size:g}u", l=f"{size:g}u")
        plate = y + 0.6 + size + 0.6
        left, right = x + 0.6 + 3.0, x + 0.6 + size - 3.0

        self.box("metal5", left - 0.75, plate - 0.5, left + 0.75, plate + 1.9)
        self.stack(row, bottom_net, left, plate + 1.2)

        self.box("topmetal1", right - 1.0, plate - 2.0, right + 1.0, plate + 3.2)
        self.box("metal5", right - 0.5, plate + 1.5, right + 0.5, plate + 2.9)
        self.square("topvia1", right, plate + 2.2, 0.42)
        self.stack(row, top_net, right, plate + 2.2)
        self.tops[row] = max(self.tops[row], plate + 3.2)
        return x + size + 1.2

    def stack(self, row, net, x, y):
        """Vias from metal5 down to a metal2 pad, which starts a strap."""
        for via in ("via4", "via3", "via2"):
            self.square(via, x, y, VIA)
        for metal in ("metal4", "metal3"):
            self.square(metal, x, y, 0.6)
        self.terminal(row, net, x, y)

    def follower(self, row, x, y, gate, source, drain):
        """The buffer's follower in an isolated p-well, its bulk tied to its source by a ptap inside."""
        self.pcell("isolbox", x + 1.05, y + 1.05, w="14.6u", l="43.3u", cont_ring="O", diode_layer="nil")
        inner_x, inner_y = x + 1.05, y + 1.05
        self.tap(row, inner_x + 0.59, inner_x + 40.6, inner_y + 0.59, source, well=False)
        self.mos(row, "nmos", inner_x + 1.13, inner_y + 1.3, 280.0, 1.0, 28,
                 [source if index % 2 == 0 else drain for index in range(29)], gate)
        ring_top = inner_y + 12.5 + 0.54
        self.square("via1", inner_x + 40.8, ring_top, VIA)
        self.terminal(row, "vdd", inner_x + 40.8, ring_top)
        self.tops[row] = max(self.tops[row], y + 1.05 + 12.5 + 1.05)
        return x + 43.3 + 2.1

    def well(self, x0, y0, x1, y1, net="vdd"):
        self.box("nwell", x0, y0, x1, y1)
        self.wells.append((net, x1 - x0, y1 - y0))


# rows, from the foot of the half upwards; each builder returns the right edge of its row

def row_sense_mirrors(half, row, x, y):
    nets = {"xn1": ("vss", "d1", "d1"), "xn2": ("vss", "d2", "d2"),
            "xn7": ("vss", "d4", "d1"), "xn8": ("vss", "d3", "d2")}
    start = x + 1.2
    end = start
    for name in ["xn1", "xn7", "xn2", "xn8", "xn8", "xn2", "xn7", "xn1"]:
        width = 3.5 if name in ("xn1", "xn2") else 2.8
        end = half.fingers(row, end, y + 0.9, "nmos", width, 20.0, [name], nets)
    half.tap(row, x, end, y, "vss", well=False)
    return end


def row_main_mirrors(half, row, x, y):
    nets = {"xn3": ("vss", "d3", "d3"), "xn4": ("vss", "d4", "d4"),
            "xn5": ("vss", "n5", "d3"), "xn6": ("vss", "n6", "d4")}
    end = half.fingers(row, x + 1.2, y + 0.9, "nmos", 2.5, 16.0,
                       ["xn3", "xn5", "xn6", "xn4", "xn4", "xn6", "xn5", "xn3"], nets)
    end = half.mos(row, "nmos", end + 1.5, y + 0.9, 12.0, 2.0, 6,
                   ["n5", "a"] * 3 + ["n5"], "vbnc") + 0.5
    end = half.mos(row, "nmos", end, y + 0.9, 12.0, 2.0, 6,
                   ["n6", "g"] * 3 + ["n6"], "vbnc") + 0.5
    half.tap(row, x, end, y, "vss", well=False)
    return end


def row_inverter_sinks(half, row, x, y, pattern, extra):
    nets = {"x": ("vss", "nx", "gn"), "z": ("vss", "nz", "gn")}
    end = half.fingers(row, x + 1.2, y + 0.9, "nmos", 1.0, 24.0, pattern, nets)
    for strips, gate, length in extra:
        end = half.mos(row, "nmos", end + 1.0, y + 0.9, 1.0, length, 1, strips, gate) + 0.5
    half.tap(row, x, end, y, "vss", well=False)
    return end


def row_inverter_sinks_a(half, row, x, y):
    # the replica's lower finger sits at the end of the inverters' lower fingers
    return row_inverter_sinks(half, row, x, y, ["x", "z", "z", "x", "x", "z"],
                              [(["vss", "nb"], "gb", 24.0)])


def row_inverter_sinks_b(half, row, x, y):
    return row_inverter_sinks(half, row, x, y, ["z", "x", "x", "z", "z", "x"],
                              [(["gb", "gr"], "gr", 10.0), (["gn", "gb"], "gr", 10.0)])


def row_inverter_cascodes(half, row, x, y):
    nets = {"x": ("nx", "x", "gn"), "z": ("nz", "z", "gn"), "replica": ("nb", "gb", "gb")}
    pattern = ["x", "z", "z", "x", "x", "z", "replica", "z", "x", "x", "z", "z", "x"]
    end = half.fingers(row, x + 1.2, y + 0.9, "nmos", 8.0, 4.0, pattern, nets)
    end = half.mos(row, "nmos", end + 1.5, y + 0.9, 15.0, 4.0, 15,
                   ["vss", "w"] * 8, "vbn") + 0.5
    half.tap(row, x, end, y, "vss", well=False)
    return end


def row_pmos_supply(half, row, x, y):
    start = x + 1.2
    end = half.mos(row, "pmos", start, y + 0.9, 120.0, 4.0, 30, ["vdd", "cs"] * 15 + ["vdd"], "vbp") + 1.5
    nets = {"xa": ("vdd", "px", "g"), "za": ("vdd", "pz", "g")}
    end = half.fingers(row, end, y + 0.9, "pmos", 12.0, 6.0, ["xa", "za", "za", "xa"], nets) + 1.0
    nets = {"xb": ("px", "x", "g"), "zb": ("pz", "z", "g")}
    end = half.fingers(row, end, y + 0.9, "pmos", 8.0, 3.0, ["xb", "zb", "zb", "xb"] * 3, nets) + 1.0
    end = half.mos(row, "pmos", end, y + 0.9, 4.0, 4.0, 1, ["vdd", "gb"], "vbp") + 1.0
    end = half.mos(row, "pmos", end, y + 0.9, 1.0, 8.0, 1, ["vdd", "gr"], "vbp") + 0.5
    half.tap(row, x, end, y, "vdd", well=True)
    half.well(x - 0.31, y - 0.31, end + 0.31, y + 0.9 + 12.0 + 0.31)
    return end


def row_pmos_mirror(half, row, x, y):
    nets = {"a": ("vdd", "p6", "a"), "b": ("vdd", "p7", "a")}
    end = half.fingers(row, x + 1.2, y + 0.9, "pmos", 6.0, 10.0, ["a", "b", "b", "a"] * 4, nets) + 1.0
    end = half.mos(row, "pmos", end, y + 0.9, 48.0, 2.0, 6, ["p6", "a"] * 3 + ["p6"], "vbpc") + 1.0
    end = half.mos(row, "pmos", end, y + 0.9, 48.0, 2.0, 6, ["p7", "g"] * 3 + ["p7"], "vbpc") + 0.5
    half.tap(row, x, end, y, "vdd", well=True)
    half.well(x - 0.31, y - 0.31, end + 0.31, y + 0.9 + 8.0 + 0.31)
    return end


def row_inputs(half, row, x, y):
    # one n-well for each input: main and sense fingers of that input with a dummy at each end
    # the ota's inn is y and its inp is xs
    for well, main, sense in (("xs", ("cs", "d4", "vbg"), ("cs", "d2", "vbg")),
                              ("y", ("cs", "d3", "vbg"), ("cs", "d1", "vbg"))):
        nets = {"main": main, "sense": sense, "dummy": (well, well, well)}
        pattern = ["dummy"] + ["main", "sense", "main"] * 5 + ["dummy"]
        end = half.fingers(row, x + 1.2, y + 0.9, "pmos", 10.0, 5.0, pattern, nets, gap=0.3)
        half.tap(row, x, end, y, well, well=True)
        half.well(x - 0.31, y - 0.31, end + 0.31, y + 0.9 + 10.0 + 0.31, well)
        x = end + 0.31 + 1.8 + 0.31
    return end


def row_output(half, row, x, y):
    end = half.follower(row, x, y, "z", "w", "vdd")
    end = half.capacitor(row, end + 1.5, y, 28.0, "g", "gn")
    end = half.capacitor(row, end + 1.5, y, 39.0, "g", "cn")
    end = half.resistor(row, end + 2.0, y, 0.5, 38.9, 9, ["cn", "x"])
    return end


ROWS = [row_sense_mirrors, row_main_mirrors, row_inverter_sinks_a, row_inverter_sinks_b,
        row_inverter_cascodes, row_pmos_supply, row_pmos_mirror, row_inputs, row_output]
PORTS = ["y", "xs", "x", "z", "w"]


def draw_half(layout):
    half = Half(layout, layout.create_cell("cfoa_half"))
    start = 0.6 + len(SHARED) * PITCH + 1.0
    y = 0.0
    channels, rights = [], []
    for build in ROWS:
        row = len(half.tops)
        half.tops.append(y)
        rights.append(build(half, row, start, y))
        nets = []
        for terminal in half.terminals:
            if terminal[0] == row and terminal[1] not in nets:
                nets.append(terminal[1])
        bottom = half.tops[row] + 0.6
        channels.append({net: bottom + 0.3 + index * PITCH for index, net in enumerate(nets)})
        y = max(bottom + 0.3 + len(nets) * PITCH, bottom + 3.0) + 0.3

    # straps
    spans = {}
    for row, net, x, y0 in half.terminals:
        track = channels[row][net]
        half.box("metal2", x - STRAP / 2, y0 - 0.145, x + STRAP / 2, track + 0.145)
        half.square("via2", x, track, VIA)
        spans.setdefault((row, net), []).append(x)

    # trunks
    rows_of = {}
    for row, net in spans:
        rows_of.setdefault(net, set()).add(row)
    private = sorted(net for net in rows_of
                     if net not in SHARED and (net in PORTS or len(rows_of[net]) > 1))
    outer = max(rights) + 1.5
    trunks = {net: 0.6 + index * PITCH for index, net in enumerate(SHARED)}
    trunks.update({net: outer + index * PITCH for index, net in enumerate(private)})
    for (row, net), xs in spans.items():
        track = channels[row][net]
        low, high = min(xs), max(xs)
        if net in trunks:
            low, high = min(low, trunks[net]), max(high, trunks[net])
            half.square("via3", trunks[net], track, VIA)
        half.box("metal3", low - 0.2, track - WIRE / 2, high + 0.2, track + WIRE / 2)
    ends = {}
    for net in trunks:
        levels = [channels[row][net] for row in rows_of.get(net, ())]
        if net in SHARED:
            levels.append(bridge(net))
        ends[net] = (min(levels), max(levels))
        half.box("metal4", trunks[net] - WIRE / 2, ends[net][0] - 0.25,
                 trunks[net] + WIRE / 2, ends[net][1] + 0.25)
    return half, trunks, ends


def bridge(net):
    return -1.0 - SHARED.index(net) * PITCH


def draw_core(path):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    half, trunks, ends = draw_half(layout)
    top = layout.create_cell("busnel_core")
    gap = 1.0

    # cfoa2 as drawn, cfoa1 its mirror image
    top.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(nm(gap), 0)))
    top.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(db.Trans.M90, nm(-gap), 0)))

    def shape(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*LAYERS[layer])).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    for net in SHARED:
        x = gap + trunks[net]
        shape("metal3", -x - 0.2, bridge(net) - WIRE / 2, x + 0.2, bridge(net) + WIRE / 2)
        for side in (-1, 1):
            shape("via3", side * x - VIA / 2, bridge(net) - VIA / 2, side * x + VIA / 2, bridge(net) + VIA / 2)

    # port labels on the metal4 trunks
    labels = [(net, 1, net) for net in SHARED]
    labels += [(net + "1", -1, net) for net in PORTS] + [(net + "2", 1, net) for net in PORTS]
    for name, side, net in labels:
        x = side * (gap + trunks[net])
        y = ends[net][1]
        shape("metal4_pin", x - WIRE / 2, y - 0.25, x + WIRE / 2, y + 0.25)
        for layer in ("metal4_pin", "metal4_text"):
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(name, db.Trans(nm(x), nm(y))))

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    return layout, top, half


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/busnel_core.gds")
    arguments = parser.parse_args()
    layout, top, half = draw_core(arguments.out)
    box = top.dbbox()
    print(f"busnel_core {box.width():.1f} um by {box.height():.1f} um, written to {arguments.out}")

    # the input wells' junctions are loads that the extraction leaves out
    for net, width, height in half.wells:
        if net != "vdd":
            print(f"n-well on {net}: {width * height:.0f} um2, {2 * (width + height):.1f} um of edge")


if __name__ == "__main__":
    main()
