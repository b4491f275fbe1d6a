import collections
import pathlib
import re
import subprocess
import sys

import pytest

try:
    import klayout.db as db
except ImportError:
    db = None

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

# kit layer numbers, typed here again so that a swapped number in the script shows
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

Rule = collections.namedtuple("Rule", "name layer width run space")

RULES = [
    Rule("metal1_wide", METAL1, 0.30, 1.0, 0.22),
    Rule("metal2_wide", METAL2, 0.39, 1.0, 0.24),
    Rule("metal3_wide", METAL3, 0.39, 1.0, 0.24),
    Rule("metal4_wide", METAL4, 0.39, 1.0, 0.24),
    Rule("metal5_wide", METAL5, 0.39, 1.0, 0.24),
    Rule("metal1_wide10", METAL1, 10.0, 10.0, 0.60),
    Rule("metal2_wide10", METAL2, 10.0, 10.0, 0.60),
    Rule("metal3_wide10", METAL3, 10.0, 10.0, 0.60),
    Rule("metal4_wide10", METAL4, 10.0, 10.0, 0.60),
    Rule("metal5_wide10", METAL5, 10.0, 10.0, 0.60),
    Rule("topmetal2_wide", TOPMETAL2, 5.0, 50.0, 5.0),
]
RULE_IDS = [rule.name for rule in RULES]


@pytest.fixture(autouse=True)
def klayout_present():
    assert db is not None, f"klayout.db cannot be imported by {sys.executable}"


# test shapes

def write_gds(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(box):
    left, bottom, right, top = box
    return [(ACTIV, box), (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def ring(layer, outer, inner):
    left, bottom, right, top = outer
    inner_left, inner_bottom, inner_right, inner_top = inner
    return [
        (layer, (left, bottom, right, inner_bottom)),
        (layer, (left, inner_top, right, top)),
        (layer, (left, inner_bottom, inner_left, inner_top)),
        (layer, (inner_right, inner_bottom, right, inner_top)),
    ]


def isolated_pwell(outer, inner):
    return ring(NWELL, outer, inner) + [(NBULAY, outer)]


def measure(tmp_path, shapes):
    return rules.measure(str(write_gds(tmp_path / "shapes.gds", shapes)))


def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# latch-up, LU.b

LEFT_TIE = tie((-2, 0, 0, 2))


@pytest.mark.parametrize("distance", [19, 21])
def test_lu_b_distance_each_side_of_limit(tmp_path, distance):
    figures = measure(tmp_path, LEFT_TIE + [(ACTIV, (distance - 1, 0, distance, 2))])
    assert figures["lu_b_distance_um"] == pytest.approx(distance, abs=0.002)
    assert figures["lu_b_areas"] == 1
    assert figures["lu_b_ties"] == 1


def test_lu_b_counts_the_farthest_portion(tmp_path):
    # the near end lies 1 um from the tie, the far end 25 um
    figures = measure(tmp_path, LEFT_TIE + [(ACTIV, (1, 0, 25, 2))])
    assert figures["lu_b_distance_um"] == pytest.approx(25, abs=0.002)


def test_lu_b_distance_is_euclidean_at_a_corner(tmp_path):
    # corner (12, 16) from the tie corner: 20 um, where an octagon gives 19.80 and a square 16
    shapes = tie((-2, -2, 0, 0)) + [(ACTIV, (11, 15, 12, 16))]
    assert measure(tmp_path, shapes)["lu_b_distance_um"] == pytest.approx(20, abs=0.003)


@pytest.mark.parametrize("hole, distance", [(38, 19), (40, 20), (42, 21)])
def test_lu_b_centre_of_a_guard_ring(tmp_path, hole, distance):
    # the farthest point is the centre of the N+ area, not one of its corners
    half = hole / 2
    shapes = ring(ACTIV, (-half - 1, -half - 1, half + 1, half + 1), (-half, -half, half, half))
    shapes += ring(PSD, (-half - 1.1, -half - 1.1, half + 1.1, half + 1.1), (-half + 0.1, -half + 0.1, half - 0.1, half - 0.1))
    shapes += [(ACTIV, (-1, -1, 1, 1))]
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_distance_um"] == pytest.approx(distance, abs=0.002)
    assert figures["lu_b_ties"] == 1


@pytest.mark.parametrize("right, left", [(8, 15), (15, 8)])
def test_lu_b_worst_area_in_either_order(tmp_path, right, left):
    shapes = tie((-1, 0, 1, 2)) + [(ACTIV, (right, 0, right + 1, 2))]
    shapes += [(ACTIV, (-left - 1, 0, -left, 2))]
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_distance_um"] == pytest.approx(15, abs=0.002)
    assert figures["lu_b_areas"] == 2


@pytest.mark.parametrize("left, right", [(5, 13), (12, 6)])
def test_lu_b_nearest_tie_in_either_order(tmp_path, left, right):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie((-left - 2, 0, -left, 1)) + tie((right, 0, right + 2, 1))
    assert measure(tmp_path, shapes)["lu_b_distance_um"] == pytest.approx(6, abs=0.002)


DECOYS = {
    "psd_without_activ": [(PSD, (16, 0, 18, 2))],
    "gatpoly_with_psd": [(GATPOLY, (16, 0, 18, 2)), (PSD, (15.9, -0.1, 18.1, 2.1))],
    "tap_in_nwell": tie((16, 0, 18, 2)) + [(NWELL, (15, -1, 19, 3))],
    "tap_in_isolated_pwell": tie((16, 0, 18, 2)) + isolated_pwell((14, -2, 19.5, 4), (15, -1, 18.5, 3)),
    "tap_in_pwell_block": tie((16, 0, 18, 2)) + [(PWELL_BLOCK, (15.5, -0.5, 18.5, 2.5))],
}


@pytest.mark.parametrize("decoy", DECOYS, ids=list(DECOYS))
def test_lu_b_ignores_what_is_not_a_substrate_tie(tmp_path, decoy):
    shapes = LEFT_TIE + [(ACTIV, (20, 0, 21, 2))] + DECOYS[decoy]
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_distance_um"] == pytest.approx(21, abs=0.002)
    assert figures["lu_b_ties"] == 1


COVERS = {
    "none": ([], 21),
    "nwell": ([(NWELL, (19, -1, 22, 3))], 5),
    "isolated_pwell": (isolated_pwell((18, -2, 23, 4), (19, -1, 22, 3)), 5),
    "nwell_ring_without_nbulay": (ring(NWELL, (18, -2, 23, 4), (19, -1, 22, 3)), 21),
    "pwell_block": ([(PWELL_BLOCK, (19, -1, 22, 3))], 5),
    "nsd_block": ([(NSD_BLOCK, (19, -1, 22, 3))], 5),
    "nsd": ([(NSD, (19, -1, 22, 3))], 21),
    "nwell_over_far_half": ([(NWELL, (20.5, -1, 22, 3))], 20.5),
}


@pytest.mark.parametrize("cover", COVERS, ids=list(COVERS))
def test_lu_b_well_over_the_far_area(tmp_path, cover):
    shapes, distance = COVERS[cover]
    shapes = LEFT_TIE + [(ACTIV, (4, 0, 5, 2)), (ACTIV, (20, 0, 21, 2))] + shapes
    assert measure(tmp_path, shapes)["lu_b_distance_um"] == pytest.approx(distance, abs=0.002)


def test_lu_b_without_ties_fails(tmp_path):
    path = write_gds(tmp_path / "no_tie.gds", [(ACTIV, (0, 0, 1, 1)), (METAL1, (0, 0, 1, 1))])
    with pytest.raises(rules.RulesError, match="no substrate tie"):
        rules.measure(str(path))
    result, _ = run_script(path)
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


def test_lu_b_without_nplus_says_so(tmp_path):
    figures = measure(tmp_path, LEFT_TIE + [(METAL1, (0, 0, 1, 1))])
    assert figures["lu_b_areas"] == 0
    assert figures["lu_b_distance_um"] == 0


# wide-metal spacing

def wide_line(rule, width=None, length=None):
    width = rule.width + 0.01 if width is None else width
    length = rule.run + 1 if length is None else length
    return (rule.layer, (0, 0, length, width)), width


def space_figures(tmp_path, rule, shapes):
    figures = measure(tmp_path, shapes)
    return (figures[f"{rule.name}_space_um"], figures[f"{rule.name}_lines"],
            figures[f"{rule.name}_pairs"])


@pytest.mark.parametrize("rule", RULES, ids=RULE_IDS)
@pytest.mark.parametrize("delta", [-0.01, 0.01])
def test_space_each_side_of_limit(tmp_path, rule, delta):
    line, width = wide_line(rule)
    gap = rule.space + delta
    neighbour = (rule.layer, (0, width + gap, rule.run + 1, width + gap + 0.2))
    space, lines, pairs = space_figures(tmp_path, rule, [line, neighbour])
    assert space == pytest.approx(gap, abs=1e-6)
    assert lines == 1
    assert pairs >= 1


@pytest.mark.parametrize("rule", RULES, ids=RULE_IDS)
def test_wide_neighbour_of_a_wide_line(tmp_path, rule):
    line, width = wide_line(rule)
    gap = rule.space + 0.01
    neighbour = (rule.layer, (0, width + gap, rule.run + 1, 2 * width + gap))
    space, lines, _ = space_figures(tmp_path, rule, [line, neighbour])
    assert space == pytest.approx(gap, abs=1e-6)
    assert lines == 2


@pytest.mark.parametrize("rule", RULES, ids=RULE_IDS)
@pytest.mark.parametrize("narrower", [0, 0.01])
def test_line_not_wider_than_threshold_is_not_judged(tmp_path, rule, narrower):
    line, width = wide_line(rule, width=rule.width - narrower)
    gap = rule.space - 0.05
    neighbour = (rule.layer, (0, width + gap, rule.run + 1, width + gap + 0.2))
    space, lines, pairs = space_figures(tmp_path, rule, [line, neighbour])
    assert (space, lines, pairs) == (pytest.approx(2 * rule.space), 0, 0)


@pytest.mark.parametrize("rule", RULES, ids=RULE_IDS)
@pytest.mark.parametrize("longer, counted", [(-0.01, False), (0, False), (0.01, True)])
def test_parallel_run_threshold(tmp_path, rule, longer, counted):
    line, width = wide_line(rule)
    gap = rule.space - 0.05
    neighbour = (rule.layer, (0.5, width + gap, 0.5 + rule.run + longer, width + gap + 0.2))
    space, lines, pairs = space_figures(tmp_path, rule, [line, neighbour])
    assert lines == 1
    if counted:
        assert space == pytest.approx(gap, abs=1e-6)
    else:
        assert (space, pairs) == (pytest.approx(2 * rule.space), 0)


@pytest.mark.parametrize("rule", RULES, ids=RULE_IDS)
def test_offset_lines_with_short_overlap(tmp_path, rule):
    line, width = wide_line(rule)
    gap = rule.space - 0.05
    start = 1 + 0.01
    neighbour = (rule.layer, (start, width + gap, start + rule.run + 1, width + gap + 0.2))
    space, _, pairs = space_figures(tmp_path, rule, [line, neighbour])
    assert (space, pairs) == (pytest.approx(2 * rule.space), 0)


@pytest.mark.parametrize("rule", RULES, ids=RULE_IDS)
@pytest.mark.parametrize("above, below", [(0.03, 0.01), (0.01, 0.03)])
def test_closest_neighbour_in_either_order(tmp_path, rule, above, below):
    line, width = wide_line(rule)
    length = rule.run + 1
    upper = (rule.layer, (0, width + rule.space + above, length, width + rule.space + above + 0.2))
    lower = (rule.layer, (0, -rule.space - below - 0.2, length, -rule.space - below))
    space, _, _ = space_figures(tmp_path, rule, [line, upper, lower])
    assert space == pytest.approx(rule.space + 0.01, abs=1e-6)


@pytest.mark.parametrize("rule", RULES, ids=RULE_IDS)
def test_lone_wide_line_prints_the_window(tmp_path, rule):
    line, _ = wide_line(rule)
    assert space_figures(tmp_path, rule, [line]) == (pytest.approx(2 * rule.space), 1, 0)


def test_each_metal_is_read_from_its_own_layer(tmp_path):
    shapes = []
    for offset, layer in enumerate([METAL1, METAL2, METAL3, METAL4, METAL5]):
        gap = 0.31 + 0.01 * offset
        shapes += [(layer, (0, 0, 2, 0.41)), (layer, (0, 0.41 + gap, 2, 0.61 + gap))]
        wide_gap = 0.61 + 0.01 * offset
        shapes += [(layer, (100, 0, 111, 10.01)), (layer, (100, 10.01 + wide_gap, 111, 10.21 + wide_gap))]
    shapes += [(TOPMETAL1, (0, 100, 51, 105.01)), (TOPMETAL1, (0, 110.21, 51, 112))]
    shapes += [(TOPMETAL2, (0, 100, 51, 105.01)), (TOPMETAL2, (0, 110.51, 51, 112))]
    figures = measure(tmp_path, shapes)
    for offset, number in enumerate(range(1, 6)):
        assert figures[f"metal{number}_wide_space_um"] == pytest.approx(0.31 + 0.01 * offset, abs=1e-6)
        assert figures[f"metal{number}_wide10_space_um"] == pytest.approx(0.61 + 0.01 * offset, abs=1e-6)
    assert figures["topmetal2_wide_space_um"] == pytest.approx(5.5, abs=1e-6)


def test_metal2_ignores_a_neighbour_on_metal3(tmp_path):
    shapes = [(METAL2, (0, 0, 2, 0.41)), (METAL3, (0, 0.51, 2, 0.71))]
    figures = measure(tmp_path, shapes)
    assert figures["metal2_wide_lines"] == 1
    assert figures["metal2_wide_pairs"] == 0
    assert figures["metal2_wide_space_um"] == pytest.approx(0.48)
    assert figures["metal3_wide_lines"] == 0


def test_touching_pieces_form_one_line(tmp_path):
    # two 0.2 um pieces make one 0.4 um line, and their shared edge is no space
    shapes = [(METAL2, (0, 0, 2, 0.2)), (METAL2, (0, 0.2, 2, 0.4)), (METAL2, (1, 0.1, 3, 0.3))]
    figures = measure(tmp_path, shapes)
    assert figures["metal2_wide_lines"] == 1
    assert figures["metal2_wide_pairs"] == 0
    shapes.append((METAL2, (0, 0.65, 2, 0.85)))
    assert measure(tmp_path, shapes)["metal2_wide_space_um"] == pytest.approx(0.25, abs=1e-6)


def test_topmetal2_under_ind_is_not_judged(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 51, 5.01)), (TOPMETAL2, (0, 9.01, 51, 11)), (IND, (-1, -1, 52, 6))]
    figures = measure(tmp_path, shapes)
    assert figures["topmetal2_wide_lines"] == 0
    assert figures["topmetal2_wide_pairs"] == 0


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    line = layout.create_cell("line")
    line.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 2, 0.31))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(0, 0.54)))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    figures = rules.measure(str(path))
    assert figures["metal1_wide_lines"] == 2
    assert figures["metal1_wide_space_um"] == pytest.approx(0.23, abs=1e-6)


# command line

def test_script_prints_every_figure(tmp_path):
    shapes = LEFT_TIE + [(ACTIV, (18, 0, 19, 2)), (METAL1, (0, 0, 2, 0.31)), (METAL1, (0, 0.54, 2, 0.74))]
    result, figures = run_script(write_gds(tmp_path / "sample.gds", shapes))
    assert result.returncode == 0, result.stderr
    for line in result.stdout.splitlines():
        assert re.fullmatch(r"[a-z0-9_]+ = \d+(\.\d+)?", line), line
    expected = ["lu_b_distance_um", "lu_b_areas", "lu_b_ties"]
    for rule in RULES:
        expected += [f"{rule.name}_space_um", f"{rule.name}_lines", f"{rule.name}_pairs"]
    assert list(figures) == expected
    assert figures["lu_b_distance_um"] == pytest.approx(19, abs=0.002)
    assert figures["metal1_wide_space_um"] == pytest.approx(0.23, abs=1e-6)


def test_missing_file_fails(tmp_path):
    result, figures = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not figures


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result, figures = run_script(path)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
    assert not figures


def test_truncated_file_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", LEFT_TIE + [(ACTIV, (18, 0, 19, 2))])
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:100])
    result, figures = run_script(path)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
    assert not figures


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "one.gds", LEFT_TIE)
    result, figures = run_script(path, "--cell", "nocell")
    assert result.returncode != 0
    assert "no cell named nocell" in result.stderr
    assert not figures


def test_several_top_cells_need_a_choice(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, gap in [("first", 0.25), ("second", 0.35)]:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 2, 0.31))
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0.31 + gap, 2, 0.51 + gap))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    result, figures = run_script(path)
    assert result.returncode != 0
    assert "several top cells" in result.stderr
    result, figures = run_script(path, "--cell", "second")
    assert result.returncode == 0, result.stderr
    assert figures["metal1_wide_space_um"] == pytest.approx(0.35, abs=1e-6)


def test_empty_cell_fails(tmp_path):
    path = write_gds(tmp_path / "empty.gds", [])
    result, figures = run_script(path)
    assert result.returncode != 0
    assert "holds no shapes" in result.stderr
    assert not figures


def test_layout_without_cells_fails(tmp_path):
    layout = db.Layout()
    path = tmp_path / "nothing.gds"
    layout.write(str(path))
    result, figures = run_script(path)
    assert result.returncode != 0
    assert "holds no cells" in result.stderr
    assert not figures


# the netlist's ports against the layout's labels

def labelled_gds(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 2, 0.31))
    for index, name in enumerate(names):
        top.shapes(layout.layer(50, 25)).insert(db.DText(name, db.DTrans(index, 0)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("subckt", [".subckt core a b\n", ".subckt core a\n+ b\n", ".SUBCKT CORE A B\n"])
def test_netlist_ports_labelled(tmp_path, subckt):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* extracted\n" + subckt + "m1 a b b b nmos w=1u l=1u\n.ends\n")
    result, figures = run_script(labelled_gds(tmp_path / "core.gds", ["a", "b"]), "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert figures["ports_labelled"] == 2


@pytest.mark.parametrize("labels", [["a"], ["b"], ["a", "c"]])
def test_netlist_port_not_labelled_fails(tmp_path, labels):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core a b\n.ends\n")
    result, figures = run_script(labelled_gds(tmp_path / "core.gds", labels), "--netlist", netlist)
    assert result.returncode != 0
    assert "not labelled" in result.stderr


@pytest.mark.parametrize("text", [None, ".subckt other a b\n.ends\n", "garbage\n"])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    netlist = tmp_path / "core.spice"
    if text is not None:
        netlist.write_text(text)
    result, figures = run_script(labelled_gds(tmp_path / "core.gds", ["a", "b"]), "--netlist", netlist)
    assert result.returncode != 0
    assert not figures
