import re
from pathlib import Path

import pytest

from etalif import blocks, prototype

ROOT = Path(__file__).resolve().parent.parent
LADDER = ROOT / "spice" / "etalif_ladder.sp"
CORE = ROOT / "spice" / "etalif_gyr2.sp"
CELLS_DECK = ROOT / "benches" / "blocks" / "gm_cells.sp"

# prototype cell, netlist and instance that size it, the instance's parameter suffix, block-deck instance
CELLS = [
    ("L2 gm1 on node 1", "core", "xgm1a", "", "l2_node1"),
    ("L2 gm1 on node 3", "core", "xgm1b", "", "l2_node3"),
    ("L2 gm2 on X2 (to node 1)", "core", "xgm2a", "", "l2_x2_node1"),
    ("L2 gm2 on X2 (to node 3)", "core", "xgm2b", "", "l2_x2_node3"),
    ("L4 gm1 on node 3", "ladder", "xl4", "a", "l4_node3"),
    ("L4 gm1 on node 5", "ladder", "xl4", "b", "l4_node5"),
    ("L4 gm2 on X4 (to node 3)", "ladder", "xl4", "x", "l4_x4_node3"),
    ("load termination on node 5", "ladder", "xterm", "", "termination"),
]

# netlist, instance and load-length parameter of every ladder cell, block-deck instance
LOAD_LENGTHS = [
    ("core", "xgm1a", "lload", "l2_node1"),
    ("core", "xgm1b", "lload", "l2_node3"),
    ("core", "xgm2a", "lload", "l2_x2_node1"),
    ("core", "xgm2b", "lload", "l2_x2_node3"),
    ("ladder", "xl4", "lload1", "l4_node3"),
    ("ladder", "xl4", "lload1", "l4_node5"),
    ("ladder", "xl4", "lload2a", "l4_x4_node3"),
    ("ladder", "xl4", "lload2b", "l4_x4_node5"),
    ("ladder", "xterm", "lload", "termination"),
]


def instances(path):
    """Parameters of each instance line of a deck, continuation lines joined: {name: {key: value}}."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        found[words[0].lower()] = {key.lower(): float(value) for key, value in
                                   re.findall(r"(\w+)=([-+0-9.eE]+)(?=\s|$)", line)}
    return found


@pytest.fixture(scope="module")
def design():
    return prototype.design()


@pytest.fixture(scope="module")
def netlists():
    return {"ladder": instances(LADDER), "core": instances(CORE)}


def sizes(netlists, where, instance, suffix):
    parameters = netlists[where][instance]
    return parameters["wtail" + suffix], parameters["lres" + suffix]


def test_ladder_capacitors_follow_the_prototype(netlists):
    sides = prototype.drawn_sides()
    parameters = netlists["ladder"]["xc5a"]
    assert parameters["w"] == pytest.approx(sides["c5side"], abs=0.01)
    assert parameters["l"] == parameters["w"]
    assert netlists["ladder"]["xl4"]["cxside"] == pytest.approx(sides["cx4side"], abs=0.01)


def test_core_arrays_follow_the_prototype(netlists):
    counts = prototype.unit_counts()
    for name, instance in (("c1", "xc1a"), ("c3", "xc3a"), ("cx2", "xcxa")):
        parameters = netlists["core"][instance]
        assert parameters["m"] == counts[name], name
        assert parameters["w"] == parameters["l"] == prototype.MIM_UNIT_UM, name


def test_every_capacitor_has_its_mirror_half(netlists):
    for where, name in (("core", "xc1"), ("core", "xc3"), ("core", "xcx"), ("ladder", "xc5")):
        assert netlists[where][name + "a"] == netlists[where][name + "b"]


def test_block_deck_sizes_the_ladder_cells(netlists):
    deck = instances(CELLS_DECK)
    for _, where, instance, suffix, deck_name in CELLS:
        parameters = deck["x" + deck_name]
        expected = (parameters["wtail"], parameters["lres"])
        assert sizes(netlists, where, instance, suffix) == pytest.approx(expected), deck_name


def test_block_deck_holds_every_load_length(netlists):
    deck = instances(CELLS_DECK)
    for where, instance, parameter, deck_name in LOAD_LENGTHS:
        assert netlists[where][instance][parameter] == deck["x" + deck_name]["lload"], deck_name


def test_cells_meet_the_prototype_at_typical(design):
    """The block deck's Gm and tail of every ladder cell at tt, code 7, against the prototype."""
    if not (ROOT / "build" / "netlist" / "etalif_gm.spice").exists():
        pytest.fail("no netlist of etalif_gm: run make netlists first")
    figures = blocks.run(CELLS_DECK, "tt")
    targets = {name: (gm, tail) for name, gm, tail in design["tails"]}
    for name, _, _, _, deck_name in CELLS:
        gm, tail = targets[name]
        assert figures[deck_name + "_gm_us"] == pytest.approx(gm * 1e6, rel=0.015), deck_name
        assert figures[deck_name + "_tail_ua"] == pytest.approx(tail * 1e6, rel=0.03), deck_name
