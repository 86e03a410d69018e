import re
from pathlib import Path

import pytest

from etalif import blocks, prototype

ROOT = Path(__file__).resolve().parent.parent
LADDER = ROOT / "spice" / "etalif_ladder.sp"
CELLS_DECK = ROOT / "benches" / "blocks" / "gm_cells.sp"

# prototype cell, ladder instance and its parameter suffix, block-deck instance
CELLS = [
    ("L2 gm1 on node 1", "xl2", "a", "l2_node1"),
    ("L2 gm1 on node 3", "xl2", "b", "l2_node3"),
    ("L2 gm2 on X2 (to node 1)", "xl2", "x", "l2_x2"),
    ("L4 gm1 on node 3", "xl4", "a", "l4_node3"),
    ("L4 gm1 on node 5", "xl4", "b", "l4_node5"),
    ("L4 gm2 on X4 (to node 3)", "xl4", "x", "l4_x4"),
    ("load termination on node 5", "xterm", "", "termination"),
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
def ladder():
    return instances(LADDER)


def sizes_in_ladder(ladder, instance, suffix):
    parameters = ladder[instance]
    if instance == "xterm":
        return parameters["wtail"], parameters["lres"]
    return parameters["wtail" + suffix], parameters["lres" + suffix]


def test_ladder_capacitors_follow_the_prototype(ladder):
    sides = prototype.drawn_sides()
    for name, instance in (("c1side", "xc1a"), ("c3side", "xc3a"), ("c5side", "xc5a")):
        assert ladder[instance]["w"] == pytest.approx(sides[name], abs=0.01), name
        assert ladder[instance]["l"] == ladder[instance]["w"]
    assert ladder["xl2"]["cxside"] == pytest.approx(sides["cx2side"], abs=0.01)
    assert ladder["xl4"]["cxside"] == pytest.approx(sides["cx4side"], abs=0.01)


def test_every_capacitor_has_its_mirror_half(ladder):
    for name in ("xc1", "xc3", "xc5"):
        assert ladder[name + "a"] == ladder[name + "b"]


def test_block_deck_sizes_the_ladder_cells(ladder):
    deck = instances(CELLS_DECK)
    for _, instance, suffix, deck_name in CELLS:
        parameters = deck["x" + deck_name]
        expected = (parameters["wtail"], parameters["lres"])
        assert sizes_in_ladder(ladder, instance, suffix) == pytest.approx(expected), deck_name


def test_cells_meet_the_prototype_at_typical(design):
    """The block deck's Gm and tail of every ladder cell at tt, code 7, against the prototype."""
    if not (ROOT / "build" / "netlist" / "etalif_gm.spice").exists():
        pytest.fail("no netlist of etalif_gm: run make netlists first")
    figures = blocks.run(CELLS_DECK, "tt")
    targets = {name: (gm, tail) for name, gm, tail in design["tails"]}
    for name, _, _, deck_name in CELLS:
        gm, tail = targets[name]
        assert figures[deck_name + "_gm_us"] == pytest.approx(gm * 1e6, rel=0.015), deck_name
        assert figures[deck_name + "_tail_ua"] == pytest.approx(tail * 1e6, rel=0.03), deck_name
