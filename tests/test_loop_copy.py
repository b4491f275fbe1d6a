"""The loop bench carries its own copies of busnel_cfoa and busnel_ia with the X loops and
the vbg replica loop brought out; these tests hold the copies to the cells."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]


def subcircuits(path):
    """Element lines of each .subckt in a file, comments and inline $ notes removed."""
    found = {}
    name = None
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name]["lines"].append(" ".join(words))
    return found


def test_subcircuits_reads_ports_and_lines(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.subckt a p q\n* note\nr1 p q 1k $ why\n.ends a\nr2 x y 2k\n")
    assert subcircuits(deck) == {"a": {"ports": ["p", "q"], "lines": ["r1 p q 1k"]}}


def test_loop_cfoa_is_busnel_cfoa_with_the_ota_input_on_fb():
    cell = subcircuits(ROOT / "cells/busnel_cfoa.spice")["busnel_cfoa"]
    copy = subcircuits(ROOT / "benches/loop.sp")["loop_cfoa"]
    ports = list(cell["ports"])
    ports.insert(ports.index("x") + 1, "fb")
    assert copy["ports"] == ports
    expected = [re.sub(r"^xota x ", "xota fb ", line) for line in cell["lines"]]
    assert expected != cell["lines"], "busnel_cfoa no longer has xota with x first"
    assert copy["lines"] == expected


def test_loop_ia_is_busnel_ia_with_probed_loops():
    cells = {}
    for name in ("busnel_ia", "busnel_core", "busnel_bias"):
        cells.update(subcircuits(ROOT / f"cells/{name}.spice"))
    copy = subcircuits(ROOT / "benches/loop.sp")["loop_ia"]
    ia, core, bias = cells["busnel_ia"], cells["busnel_core"], cells["busnel_bias"]
    assert copy["ports"] == ia["ports"] + ["x1", "fb1", "x2", "fb2", "fd", "fg", "ri"]

    # the bias instance joins fd to fg and ri to iref in the cell, the copy brings them out apart
    bias_line = next(line for line in ia["lines"] if line.endswith(" busnel_bias"))
    words = bias_line.split()
    nets = dict(zip(bias["ports"], words[1:-1]))
    assert nets["fd"] == nets["fg"], "busnel_ia no longer joins fd and fg"
    assert nets["ri"] == nets["iref"], "busnel_ia no longer joins ri and iref"
    opened_bias = " ".join(
        [words[0], *[port if port in ("fd", "fg", "ri") else nets[port] for port in bias["ports"]], words[-1]]
    )

    # the core instance opens into its two cfoas, each with its fb node
    core_line = next(line for line in ia["lines"] if line.endswith(" busnel_core"))
    mapping = dict(zip(core["ports"], core_line.split()[1:-1]))
    opened = []
    for line in core["lines"]:
        words = line.split()
        nets = [mapping.get(net, net) for net in words[1:-1]]
        index = 1 if words[0] == "xcfoa1" else 2
        nets.insert(2, f"fb{index}")
        opened.append(" ".join([words[0], *nets, "loop_cfoa"]))
    expected = [opened_bias if line == bias_line else line for line in ia["lines"] if line != core_line]
    position = ia["lines"].index(core_line)
    expected[position:position] = opened
    assert copy["lines"] == expected
