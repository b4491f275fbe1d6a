#!/usr/bin/env python3
import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    db = None

# layer numbers as in sg13g2.lyp and the kit's layers_def.drc
LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "ind": (27, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "pwell_block": (46, 21),
    "metal4": (50, 0),
    "digisub": (60, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# wide-metal spacing, in um: name, layer, width above, parallel run above, space.
# kit rules M1.e, M2.e to M5.e (Mn.e), M1.f, M2.f to M5.f (Mn.f) and the
# recommended TM2.bR, which the kit does not check inside IND.
SPACING = [
    ("metal1_wide", "metal1", 0.30, 1.0, 0.22),
    ("metal2_wide", "metal2", 0.39, 1.0, 0.24),
    ("metal3_wide", "metal3", 0.39, 1.0, 0.24),
    ("metal4_wide", "metal4", 0.39, 1.0, 0.24),
    ("metal5_wide", "metal5", 0.39, 1.0, 0.24),
    ("metal1_wide10", "metal1", 10.0, 10.0, 0.60),
    ("metal2_wide10", "metal2", 10.0, 10.0, 0.60),
    ("metal3_wide10", "metal3", 10.0, 10.0, 0.60),
    ("metal4_wide10", "metal4", 10.0, 10.0, 0.60),
    ("metal5_wide10", "metal5", 10.0, 10.0, 0.60),
    ("topmetal2_wide", "topmetal2", 5.0, 50.0, 5.0),
]

# neighbours are searched up to twice the rule's space. when none lies that
# close, the window itself is printed as the space, and the counts of wide
# lines and of edge pairs printed beside it show whether anything was judged.
WINDOW_FACTOR = 2

CIRCLE_POINTS = 256


class RulesError(Exception):
    pass


def load(path, cell_name=None):
    if db is None:
        raise RulesError(f"klayout.db cannot be imported by {sys.executable}")
    if not os.path.isfile(path):
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path}: cannot be read as GDS ({str(error).strip()})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RulesError(f"{path}: holds no cells")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise RulesError(f"{path}: several top cells ({names}), choose one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise RulesError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def flat_layers(layout, cell):
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        layers[name] = region.merged()
    return layers


# latch-up, LU.b

def substrate_areas(layers):
    nwell = layers["nwell"]
    iso_pwell = layers["nbulay"] & (nwell.holes() - nwell)
    digisub = layers["digisub"]
    digisub_edge = digisub - digisub.sized(-1)
    # the kit's pwell keeps the isolated p-well inside nBuLay rings. it is
    # removed here, so NMOS and taps there are neither checked nor counted as
    # ties, because that p-well is not the substrate.
    wells = nwell + layers["pwell_block"] + digisub_edge + iso_pwell

    # N+ is Activ without pSD, because the kit draws NMOS without nSD
    activ = layers["activ"]
    nplus = (activ - layers["psd"] - layers["nsd_block"] - wells).merged()
    ties = ((activ & layers["psd"]) - wells).merged()
    return nplus, ties


def smallest(covers, low, high):
    while high - low > 1:
        middle = (low + high) // 2
        if covers(middle):
            high = middle
        else:
            low = middle
    return high


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def farthest_distance(nplus, ties):
    def inside(radius, mode):
        return (nplus - ties.sized(radius, mode)).is_empty()

    # diamond corners (mode 0) fall inside the true reach and octagon corners
    # (mode 1) outside it, so the two sizings bracket the distance quickly
    low, high = 0, 1024
    while not inside(high, 0):
        low, high = high, 2 * high
    upper = smallest(lambda radius: inside(radius, 0), low, high)
    lower = smallest(lambda radius: inside(radius, 1), 0, upper) - 1

    # Region.minkowski_sum merges its input again and is slow on rings, so
    # the ties near the uncovered rest are summed in convex pieces
    def reached(radius):
        rest = nplus - ties.sized(radius, 0)
        if rest.is_empty():
            return True
        search = rest.sized(radius + 2)
        pieces = ties.interacting(search).decompose_convex_to_region()
        pieces.merged_semantics = False
        shape = circle(radius)
        reach = db.Region()
        for piece in pieces.interacting(search).each():
            reach.insert(piece.minkowski_sum(shape, False))
        return (rest - reach).is_empty()

    return smallest(reached, lower, upper)


def latchup(layers):
    # the kit flags only N+ areas with no tie at all within 20 um, while the
    # rule bounds every portion of them, so the farthest point is measured
    nplus, ties = substrate_areas(layers)

    # a layout without N+ in the substrate has nothing for LU.b to judge, so it
    # prints a distance of 0 with lu_b_areas = 0 beside it
    if nplus.is_empty():
        distance = 0
    elif ties.is_empty():
        raise RulesError(f"{nplus.count()} N+ areas outside wells and no substrate tie")
    else:
        distance = farthest_distance(nplus, ties)
    return {"lu_b_distance_um": distance, "lu_b_areas": nplus.count(), "lu_b_ties": ties.count()}


# wide-metal spacing

def wide_space(metal, width, run, space, exclude=None):
    base = metal if exclude is None else metal - exclude
    wide = base.sized(-(width // 2)).sized(width // 2)
    window = WINDOW_FACTOR * space
    # shielding stays off. with it, an edge of the wide part lying on the metal
    # edge hides a neighbour that is wide as well, and the kit's own deck then
    # misses two wide lines side by side.
    pairs = metal.separation_check(wide, window, metrics=db.Metrics.Euclidian,
                                   min_projection=run + 1, shielded=False)
    found = min((pair.distance() for pair in pairs.each()), default=window)
    return found, wide.count(), pairs.count()


def spacing(layers, dbu):
    figures = {}
    for name, layer, width, run, space in SPACING:
        exclude = layers["ind"] if layer == "topmetal2" else None
        found, lines, pairs = wide_space(layers[layer], round(width / dbu), round(run / dbu),
                                         round(space / dbu), exclude)
        figures[f"{name}_space_um"] = found
        figures[f"{name}_lines"] = lines
        figures[f"{name}_pairs"] = pairs
    return figures


def ports_of(netlist, cell_name):
    """The ports of cell_name's .subckt line in a SPICE netlist, continuation lines included."""
    if not os.path.isfile(netlist):
        raise RulesError(f"{netlist}: no such file")
    lines = []
    with open(netlist, errors="replace") as text:
        for line in text:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if ports:
                return ports
    raise RulesError(f"{netlist}: no .subckt {cell_name} with ports")


def labelled_ports(layout, cell, ports):
    """Every port of the extracted netlist must be a label in the measured cell, so the figures are that cell's."""
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string.lower())
    missing = [port for port in ports if port.lower() not in labels]
    if missing:
        raise RulesError(f"{cell.name}: ports of the netlist not labelled in the layout: {' '.join(missing)}")
    return len(ports)


def measure(path, cell_name=None, netlist=None):
    layout, cell = load(path, cell_name)
    layers = flat_layers(layout, cell)
    figures = {**latchup(layers), **spacing(layers, layout.dbu)}
    if netlist is not None:
        figures["ports_labelled"] = labelled_ports(layout, cell, ports_of(netlist, cell.name))
    return {name: value * layout.dbu if name.endswith("_um") else value
            for name, value in figures.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted netlist of the cell, whose ports the layout must label")
    args = parser.parse_args(argv)

    # CI's python3 has no klayout, so the script hands itself to $PYTHON_EXE once.
    # venv pythons are symlinks to one binary, so paths are compared unresolved.
    other = os.environ.get("PYTHON_EXE")
    if db is None and other and os.path.abspath(other) != os.path.abspath(sys.executable) \
            and "RULES_HANDED_OVER" not in os.environ:
        os.environ["RULES_HANDED_OVER"] = "1"
        os.execv(other, [other, os.path.abspath(__file__), *argv])

    try:
        figures = measure(args.gds, args.cell, args.netlist)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name.endswith("_um") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
