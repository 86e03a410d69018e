import re
import tomllib
from pathlib import Path

import pytest

from etalif import prototype

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "etalif_gyr2.sp"
LADDER = ROOT / "spice" / "etalif_ladder.sp"
CONFIG = ROOT / "signoff" / "etalif_gyr2.toml"
LIMITS = ROOT / "signoff" / "etalif.limits.toml"
TOLERANCE = 0.05


def joined_lines(path):
    return re.sub(r"\n\+", " ", path.read_text()).splitlines()


def subckt_ports(lines, name):
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError("no .subckt %s" % name)


def instance_nets(line):
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1], words[-1]


@pytest.fixture(scope="module")
def core():
    return joined_lines(CORE)


def cells(core):
    return [instance_nets(line) for line in core if line.lower().startswith("xgm")]


# CELL
def test_every_loop_leaves_the_core_on_two_ports(core):
    ports = subckt_ports(core, "etalif_gyr2")
    found = cells(core)
    assert len(found) == 4
    for nets, model in found:
        assert model == "etalif_gm"
        cmo, lg = nets[-2:]
        assert cmo != lg
        assert cmo in ports and lg in ports


def test_core_holds_only_kit_devices_and_cells(core):
    # wire-load estimates stay out: the extraction brings the core's own
    inside = False
    for line in core:
        words = line.split()
        if words and words[0] == ".subckt":
            inside = True
        elif words and words[0].startswith(".ends"):
            inside = False
        elif inside and words and not words[0].startswith("*"):
            assert words[0].lower().startswith("x"), line


def test_ladder_closes_each_loop_of_the_core(core):
    ports = subckt_ports(core, "etalif_gyr2")
    lines = [line for line in joined_lines(LADDER) if line.split()[-1:] == ["etalif_gyr2"]]
    assert len(lines) == 1
    nets, _ = instance_nets(lines[0])
    assert len(nets) == len(ports)
    net_of = dict(zip(ports, nets))
    for cell_nets, _ in cells(core):
        cmo, lg = cell_nets[-2:]
        assert net_of[cmo] == net_of[lg]
    tied = [net_of[port] for port in ports if port.startswith(("cmo", "lg"))]
    assert len(set(tied)) == 4


# CONFIGURATION
def test_inductance_row_is_the_prototype_within_tolerance():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    row = rows["inductance"]
    microhenry = prototype.elements()["L2"] * 1e6
    assert row["min"] == pytest.approx(microhenry * (1 - TOLERANCE), abs=0.05)
    assert row["max"] == pytest.approx(microhenry * (1 + TOLERANCE), abs=0.05)


def test_core_corners_are_the_locked_ones():
    own = tomllib.loads(CONFIG.read_text())["corner"]
    locked = tomllib.loads(LIMITS.read_text())["corner"]
    assert own == locked
