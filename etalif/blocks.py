"""Block decks at the corners of the sign-off limits, each in a run folder of its own.

A deck includes corner.spice, which this module writes into the run folder with the kit's
models for the corner, its temperature and the parameter vdd. Paths in a deck are taken from
the project's root.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from etalif import sim

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "etalif.limits.toml"
RUNS = ROOT / "build" / "blocks"
PASSIVES = ("low", "typical", "high")
FIGURE = re.compile(r"^\s*([a-z][a-z_0-9]*)\s*=\s*(\S+)\s*$", re.M)
# the channel benches' fatal lines, and a failed measure, which a block deck never expects
FAILURE = re.compile(sim.FATAL.pattern + r"|failed|no such|Unable to open", re.M)


class BlockError(RuntimeError):
    pass


def corners(path=LIMITS):
    """The corners of the limits file by name, in their order there."""
    table = tomllib.loads(Path(path).read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def kit_library():
    try:
        root = Path(os.environ["PDK_ROOT"])
    except KeyError:
        raise BlockError("PDK_ROOT is not set") from None
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise BlockError("no sky130A model library under %s" % root)
    return library


def model_cards(corner):
    """The cards of the corner's process section, with the resistor and capacitor corner swapped in.

    The kit's sections always load the nominal passives, so a corner with res and cap
    high or low names their files instead.
    """
    library = kit_library()
    match = re.search(r"^\.lib %s[ \t]*$(.*?)^\.endl" % re.escape(corner["process"]), library.read_text(), re.S | re.M)
    if not match:
        raise BlockError("no section %s in %s" % (corner["process"], library))
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    cards = []
    for line in match.group(1).splitlines():
        if line.startswith(".param "):
            cards.append(line)
        if not line.startswith(".include "):
            continue
        name = line.split()[1].strip("\"'")
        if res != "typical":
            name = name.replace("res_nom", "res_" + res).replace("cap_nom", "cap_" + cap)
            name = name.replace("res_typical__cap_typical", "res_%s__cap_%s" % (res, cap))
        cards.append('.include "%s"' % (library.parent / name))
    return cards


def corner_header(corner, temp=None, vdd=None, passives=None):
    """The models, temperature and supply of a corner. passives (low, typical or high) puts the
    resistors and capacitors together at that corner in place of the corner's own."""
    if passives is not None:
        if passives not in PASSIVES:
            raise BlockError("passives must be one of %s, not %s" % (", ".join(PASSIVES), passives))
        corner = dict(corner, res=passives, cap=passives)
    temp = corner["temp"] if temp is None else temp
    vdd = corner["vdd"] if vdd is None else vdd
    return "\n".join(model_cards(corner) + [".option seed=1", ".temp %g" % temp, ".param vdd=%g" % vdd]) + "\n"


def run(deck, corner_name, temp=None, vdd=None, runs=RUNS, passives=None):
    """Run a block deck at a corner. Returns its printed figures; an ngspice failure raises."""
    deck = Path(deck).resolve()
    corner = corners()[corner_name]
    tag = corner_name
    header = corner_header(corner, temp, vdd, passives)
    if passives is not None:
        tag += "_rc%s" % passives
    if temp is not None:
        tag += "_t%g" % temp
    if vdd is not None:
        tag += "_v%g" % vdd
    folder = Path(runs) / ("%s_%s" % (deck.stem, tag))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                                       "setcs sourcepath = ( $sourcepath '%s' )\n" % ROOT)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failure = FAILURE.search(log)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else "exit code %d" % done.returncode
        raise BlockError("%s at %s: %s; see %s" % (deck.name, tag, reason, folder / "run.log"))
    figures = {}
    for name, value in FIGURE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    if not figures:
        raise BlockError("%s at %s printed no figure; see %s" % (deck.name, tag, folder / "run.log"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etalif.blocks", description="Run block decks at sign-off corners.")
    parser.add_argument("decks", nargs="+")
    parser.add_argument("--corner", action="append", help="corner name; all corners of the limits if left out")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V in place of the corner's")
    parser.add_argument("--passives", choices=PASSIVES, help="resistor and capacitor corner in place of the corner's")
    arguments = parser.parse_args(argv)
    names = arguments.corner or list(corners())
    failed = 0
    for deck in arguments.decks:
        for name in names:
            try:
                figures = run(deck, name, arguments.temp, arguments.vdd, passives=arguments.passives)
            except BlockError as error:
                print("FAILED %s" % error)
                failed += 1
                continue
            for figure, value in figures.items():
                print("%s %s %s = %.6g" % (Path(deck).stem, name, figure, value))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
