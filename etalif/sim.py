"""ngspice runs for the command benches, under the sign-off's corner header and netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice reports most failures only in its log, so these lines void a run
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open input file|^Too (few|many) parameters|"
                    r"could not find a valid modelname", re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner's header, netlist and run folder that the sign-off hands a command."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "name": os.environ.get("SIGNOFF_CORNER", ""),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as error:
        raise SimulationError("run under the sign-off command: %s is not set" % error) from None


def deck(title, body, at_production=False):
    """A deck with the corner's models and cells. At production, 27 C and 1.8 V replace the corner's own."""
    here = corner()
    lines = [title, '.include "%s"' % here["header"], '.include "%s"' % here["netlist"]]
    if at_production:
        lines += [".temp 27", ".param vdd=1.8"]
    lines += ['.include "%s"' % (ROOT / "benches" / "fixture.sp"), body, ".end", ""]
    return "\n".join(lines)


def run(name, text, minutes=30):
    """Run a deck in the corner's folder. Returns the log; any ngspice failure raises."""
    folder = corner()["folder"]
    path = folder / (name + ".sp")
    log = folder / (name + ".log")
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError("%s: ngspice timed out after %d minutes" % (name, minutes)) from None
    output = done.stdout + done.stderr
    log.write_text(output)
    fatal = FATAL.search(output)
    if done.returncode != 0 or fatal:
        reason = fatal.group(0).strip() if fatal else "exit code %d" % done.returncode
        raise SimulationError("%s: ngspice failed (%s); see %s" % (name, reason, log))
    return output


def values(log, names):
    """The named 'name = number' values of a log; a missing or failed one raises."""
    found = {}
    for match in _VALUE.finditer(log):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError("no value for %s in the log" % ", ".join(missing))
    return {name: found[name.lower()] for name in names}
