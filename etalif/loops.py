"""Loop breaks in a copy of the channel's upper levels, and the phase margin at each break."""

import re
from collections import namedtuple

import numpy as np

from etalif import channel, measure, sim

SPICE = sim.ROOT / "spice"
FIXTURE = sim.ROOT / "benches" / "fixture.sp"
SWEEP = "ac dec 30 1k 1g"
REFERENCE_UA = (3.5, 6.5)   # bias block unit current, near 5 uA when it is up

# Allowed phase of a return ratio at the first point. It reaches below -90 deg because node 3 starts
# at -105 deg at ff. Its return ratio there has the form -K/(1 - s/p) with p below 1 kHz, a real
# right-half-plane pole of the node's common mode with both loops open, and the closed loop cancels
# that pole by encircling -1 once counterclockwise.
FIRST_PHASE_DEG = (-150, 30)


class CopyError(sim.SimulationError):
    """A substitution in the copied netlist did not hit exactly once."""


# BREAKS
# Each port opens one closing net. The amplifier side becomes NET_return and the load side keeps NET.
# The buffer's two halves are driven together in antiphase (sign -1), the two ports of a shared node
# one at a time.
Port = namedtuple("Port", "level net sign")

BREAKS = {
    "buffer": [Port("channel", "ifafbp", 1), Port("channel", "ifafbn", -1)],
    "node1": [Port("channel", "ifacm", 1), Port("ladder", "lg2a", 1)],
    "x2": [Port("ladder", "lg1a", 1), Port("ladder", "lg1b", 1)],
    "node3": [Port("ladder", "lg2b", 1), Port("l4", "lg2a", 1)],
    "x4": [Port("l4", "lg1a", 1), Port("l4", "lg1b", 1)],
    "node5": [Port("l4", "lg2b", 1), Port("ladder", "lgt", 1)],
    "bias_vr": [Port("channel", "biasg", 1)],
    "bias_reference": [Port("channel", "biasgb", 1)],
}
DIFFERENTIAL = ["buffer"]
GM_BREAKS = ["node1", "x2", "node3", "x4", "node5"]
BIAS_BREAKS = ["bias_vr", "bias_reference"]

LEVELS = {
    "channel": "xdut",
    "ladder": "xdut.xladder",
    "l4": "xdut.xladder.xl4",
}


def forward_node(port):
    return "%s.%s" % (LEVELS[port.level], port.net)


def return_node(port):
    return "%s.%s_return" % (LEVELS[port.level], port.net)


def source(port, kind):
    """Flattened name of a port's break source, kind 'v' or 'i'."""
    return "%s.%s.%sbreak_%s" % (kind, LEVELS[port.level], kind, port.net)


def runs(loop):
    """The ac runs of a break as (tag, kind, ports injected)."""
    ports = BREAKS[loop]
    if loop in DIFFERENTIAL:
        return [("v", "v", ports), ("i", "i", ports)]
    return [("%s%d" % (kind, index), kind, [port]) for kind in "vi" for index, port in enumerate(ports)]


# NETLIST COPY
def substitute(text, pattern, replacement, where):
    result, count = re.subn(pattern, lambda match: match.expand(replacement), text, flags=re.M)
    if count != 1:
        raise CopyError("%s: %r matched %d times, expected exactly once" % (where, pattern, count))
    return result


def _break_level(text, level, where):
    """Split every closing net of the level and add its sources ahead of the subcircuit's end."""
    lines = []
    for ports in BREAKS.values():
        for port in ports:
            if port.level != level:
                continue
            net = re.escape(port.net)
            text = substitute(text, r"(?<=\s)%s %s(?=\s)" % (net, net), "%s_return %s" % (port.net, port.net), where)
            phase = " 180" if port.sign < 0 else ""
            lines.append("vbreak_%s %s %s_return dc 0 ac 0%s" % (port.net, port.net, port.net, phase))
            lines.append("ibreak_%s 0 %s dc 0 ac 0%s" % (port.net, port.net, phase))
    return text, "\n".join(["* LOOP BREAKS"] + lines) + "\n"


def copy_texts(channel, ladder, gyrator, fixture):
    """The fixture and the channel's upper levels with every loop broken, by file name in the run folder."""
    channel, sources = _break_level(channel, "channel", "etalif_channel.sp")
    channel = substitute(channel, r"^\.include etalif_ladder\.sp$", ".include loops_ladder.sp", "etalif_channel.sp")
    channel = substitute(channel, r"^(\.ends etalif_channel)\b", sources + r"\1", "etalif_channel.sp")

    # L2's loops close in the ladder on the core's ports, so they break alike on its schematic and extraction
    ladder, sources = _break_level(ladder, "ladder", "etalif_ladder.sp")
    ladder = substitute(ladder, r"^\.include etalif_gyrator\.sp$", ".include loops_gyrator.sp", "etalif_ladder.sp")
    ladder = substitute(ladder, r"^(xl4\s.*\s)etalif_gyrator$", r"\1etalif_gyrator_l4", "etalif_ladder.sp")
    ladder = substitute(ladder, r"^(\.ends etalif_ladder)\b", sources + r"\1", "etalif_ladder.sp")

    # L4's copy is renamed, so its breaks cannot reach another instance of the gyrator
    gyrator, sources = _break_level(gyrator, "l4", "etalif_gyrator.sp")
    gyrator = substitute(gyrator, r"^(\.subckt etalif_gyrator)(?=\s)", r"\1_l4", "etalif_gyrator.sp")
    gyrator = substitute(gyrator, r"^\.ends etalif_gyrator\b", sources + ".ends etalif_gyrator_l4", "etalif_gyrator.sp")

    fixture = substitute(fixture, r"^\.include \.\./spice/etalif_channel\.sp$", ".include loops_channel.sp",
                         "fixture.sp")
    return {
        "loops_fixture.sp": fixture,
        "loops_channel.sp": channel,
        "loops_ladder.sp": ladder,
        "loops_gyrator.sp": gyrator,
    }


def write_copy(folder):
    """Write the broken copy from the product files into folder; returns the fixture's path."""
    texts = copy_texts((SPICE / "etalif_channel.sp").read_text(), (SPICE / "etalif_ladder.sp").read_text(),
                       (SPICE / "etalif_gyrator.sp").read_text(), FIXTURE.read_text())
    for name, text in texts.items():
        (folder / name).write_text(text)
    return folder / "loops_fixture.sp"


# SPLIT OF LOAD CURRENT
# M5 and M14 source the IF amplifier's outputs and M4 sinks them. A transconductor's loads feed its tails.
NFET, PFET, SLICES = channel.NFET, channel.PFET, channel.SLICES
IFA_SLICES = ["", "_s1", "_s2", "_s4", "_s8"]   # the output mirror's core and its trim slices

SHARED_NODES = {
    "node1": {"ifa": "xdut.xifa", "l2_gm2a": "xdut.xladder.xl2.xgm2a"},
    "x2": {"l2_gm1a": "xdut.xladder.xl2.xgm1a", "l2_gm1b": "xdut.xladder.xl2.xgm1b"},
    "node3": {"l2_gm2b": "xdut.xladder.xl2.xgm2b", "l4_gm2a": "xdut.xladder.xl4.xgm2a"},
    "x4": {"l4_gm1a": "xdut.xladder.xl4.xgm1a", "l4_gm1b": "xdut.xladder.xl4.xgm1b"},
    "node5": {"l4_gm2b": "xdut.xladder.xl4.xgm2b", "term": "xdut.xladder.xterm"},
}


def shared_nodes():
    """The shared nodes' cells that can be probed: a drawn L2 core's cells are left out."""
    if not channel.extracted():
        return SHARED_NODES
    print("note: the L2 core is an extracted layout, so its cells' load-current split is not printed")
    return {node: {cell: path for cell, path in cells.items() if ".xl2." not in path}
            for node, cells in SHARED_NODES.items()}


def _current(path, model):
    return "abs(@m.%s.%s[id])" % (path, model)


def split_lines(nodes=SHARED_NODES):
    """Control lines that print each cell's load current over its tail current, less one."""
    lines = []
    for node, cells in nodes.items():
        for cell, path in cells.items():
            if cell == "ifa":
                loads = [_current("%s.%s%s%s" % (path, device, side, part), PFET)
                         for device, parts in (("xm5", IFA_SLICES), ("xm14", [""])) for side in "pn" for part in parts]
                tails = [_current("%s.xm4%s%s" % (path, side, part), NFET) for side in "pn" for part in IFA_SLICES]
            else:
                loads = [_current("%s.xmload_%s_%s" % (path, part, side), PFET) for part in SLICES for side in "pn"]
                tails = [_current("%s.xmtail_%s" % (path, part), NFET) for part in SLICES]
            name = "split_%s_%s" % (node, cell)
            lines.append("let %s = (%s)/(%s) - 1" % (name, " + ".join(loads), " + ".join(tails)))
            lines.append("print %s" % name)
    return lines


def split_names(nodes=SHARED_NODES):
    return ["split_%s_%s" % (node, cell) for node, cells in nodes.items() for cell in cells]


# DECK
def _reference(tag):
    return ["let reference_%s_ua = 1e6*@m.xdut.xbias.xmref.%s[id]" % (tag, NFET), "print reference_%s_ua" % tag]


def control_lines(name, nodes=SHARED_NODES):
    """One operating point, then the ac runs of every break."""
    saves = []
    for ports in BREAKS.values():
        for port in ports:
            saves += ["v(%s)" % forward_node(port), "v(%s)" % return_node(port), "%s#branch" % source(port, "v")]
    lines = ["set numdgt=15", "save " + " ".join(saves), "op"] + _reference("op") + split_lines(nodes)

    # the fixture's tone source carries ac 1, which would add the filter's own response to every return
    lines.append("alter @vtone1[acmag]=0")

    for loop, ports in BREAKS.items():
        vectors = " ".join("v(%s) v(%s)" % (forward_node(port), return_node(port)) for port in ports)
        vectors += " " + " ".join("i(%s)" % source(port, "v") for port in ports)
        for tag, kind, injected in runs(loop):
            lines += ["alter @%s[acmag]=1" % source(port, kind) for port in injected]
            lines.append(SWEEP)
            lines += _reference("%s_%s" % (loop, tag))
            lines.append("wrdata %s_%s_%s.txt %s" % (name, loop, tag, vectors))
            lines += ["alter @%s[acmag]=0" % source(port, kind) for port in injected]
    return lines


def reference_names():
    return ["reference_op_ua"] + ["reference_%s_%s_ua" % (loop, tag) for loop in BREAKS for tag, _, _ in runs(loop)]


def deck(name, nodes=SHARED_NODES):
    """The deck that breaks every loop of the closed channel at code 7, normal mode."""
    here = sim.corner()
    fixture = write_copy(here["folder"])
    body = "\n".join([".param dc_on=1 code=7", ".control"] + control_lines(name, nodes) + [".endc"])
    return "\n".join(["* ETALIF loops of the closed channel", '.include "%s"' % here["header"],
                      '.include "%s"' % here["netlist"], '.include "%s"' % fixture, body, ".end", ""])


# RETURN RATIO
def return_ratio(tv, ti):
    """Middlebrook's return ratio from the voltage and current injections at one break."""
    return (tv * ti - 1) / (tv + ti + 2)


def differential_return_ratio(voltages, through, signs):
    """Return ratio of ports driven together, each with its sign, as one break.

    voltages holds forward and return voltage of every port from the voltage run, through the break
    source currents of the current run (arrays of shape (2*ports, points) and (ports, points)).
    """
    voltages, through = np.asarray(voltages), np.asarray(through)
    signs = np.asarray(signs, dtype=float)[:, None]
    if voltages.shape[0] != 2 * signs.shape[0] or through.shape[0] != signs.shape[0]:
        raise measure.MeasureError("ports and signs do not match")
    tv = -np.sum(signs * voltages[1::2], axis=0) / np.sum(signs * voltages[0::2], axis=0)
    returned = np.sum(signs * through, axis=0)
    ti = returned / (signs.shape[0] - returned)
    return return_ratio(tv, ti)


def joint_return_ratio(voltages, through):
    """Return ratio of a node whose ports were injected one at a time.

    voltages has shape (runs, 2*ports, points), through (runs, ports, points), with the runs in the
    order of runs(): a voltage injection at each port, then a current injection at each port.
    """
    voltages, through = np.asarray(voltages, dtype=complex), np.asarray(through, dtype=complex)
    count = through.shape[1]
    if voltages.shape[:2] != (2 * count, 2 * count) or through.shape[0] != 2 * count \
            or voltages.shape[2] != through.shape[2]:
        raise measure.MeasureError("expected %d runs of %d ports" % (2 * count, count))

    # currents into the network at each forward and return node, run by run
    into = np.zeros_like(voltages)
    into[:, 0::2] = -through
    into[:, 1::2] = through
    for port in range(count):
        into[count + port, 2 * port] += 1

    # admittance of the network at the broken nodes, one matrix per point: Y V = I
    runs_voltage = np.moveaxis(voltages, 2, 0)
    runs_current = np.moveaxis(into, 2, 0)
    admittance = np.swapaxes(np.linalg.solve(runs_voltage, runs_current), 1, 2)
    forward, back = slice(0, None, 2), slice(1, None, 2)
    to_forward = admittance[:, forward, forward] + admittance[:, forward, back]
    to_return = admittance[:, back, back]

    # Tian's 1 + T is the admittance of the closed break over the same with the transfer from the
    # forward to the return side made equal to its reverse. With several breaks the determinants take
    # the place of the admittances, and their ratio, less 1, is the loop gain of the node.
    closed = to_forward + admittance[:, back, forward] + to_return
    reciprocal = to_forward + np.swapaxes(admittance[:, forward, back], 1, 2) + to_return
    return np.linalg.det(closed) / np.linalg.det(reciprocal) - 1


def margin(freq, t):
    """Unity-gain frequency and phase margin of a return ratio, at its worst falling crossing.

    A loop that is below unity at the first point or above it at the last, that never falls through
    unity, or whose phase at the first point is outside FIRST_PHASE_DEG raises MeasureError.
    """
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.shape != t.shape or freq.size < 2:
        raise measure.MeasureError("frequency and loop gain must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(t)):
        raise measure.MeasureError("non-finite point")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("frequency is not positive and strictly increasing")
    gain = measure.magnitude_db(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if not FIRST_PHASE_DEG[0] < phase[0] < FIRST_PHASE_DEG[1]:
        raise measure.MeasureError("phase %.1f deg at %.3g Hz: the loop does not feed back negatively"
                                   % (phase[0], freq[0]))
    if gain[0] <= 0:
        raise measure.MeasureError("loop gain %.2f dB at %.3g Hz, below unity" % (gain[0], freq[0]))
    if gain[-1] > 0:
        raise measure.MeasureError("loop gain %.2f dB at %.3g Hz, still above unity" % (gain[-1], freq[-1]))

    falls = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if falls.size == 0:
        raise measure.MeasureError("loop gain does not fall through unity below %.3g Hz" % freq[-1])
    crossings = []
    for index in falls:
        share = gain[index] / (gain[index] - gain[index + 1])
        unity = freq[index] * (freq[index + 1] / freq[index]) ** share
        crossings.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), unity))
    pm, unity = min(crossings)
    return unity, pm


def figures(gains):
    """Phase margin, unity-gain frequency, first-point gain and phase of every break, and the headline margins."""
    missing = sorted(set(BREAKS) - set(gains))
    if missing:
        raise measure.MeasureError("no loop gain for %s" % ", ".join(missing))
    found = {}
    for loop in BREAKS:
        freq, t = gains[loop]
        try:
            unity, pm = margin(freq, t)
        except measure.MeasureError as error:
            raise measure.MeasureError("break %s: %s" % (loop, error)) from None
        found["pm_%s_deg" % loop] = pm
        found["unity_%s_mhz" % loop] = unity / 1e6
        found["gain_%s_db" % loop] = float(measure.magnitude_db(t[:1])[0])
        found["phase_%s_deg" % loop] = float(np.degrees(np.angle(t[0])))
    return {
        "gm_cmfb_pm_deg": min(found["pm_%s_deg" % loop] for loop in GM_BREAKS),
        "ifa_loop_pm_deg": found["pm_buffer_deg"],
        "ifa_cm_pm_deg": found["pm_node1_deg"],
        "bias_vr_pm_deg": found["pm_bias_vr_deg"],
        "bias_reference_pm_deg": found["pm_bias_reference_deg"],
    } | found


# READING
def read_complex(path, vectors, min_rows=50):
    """Frequency and the complex vectors of a wrdata file with one (scale, real, imaginary) triple each."""
    table = measure.read_table(path, 3 * vectors, min_rows=min_rows)
    freq = table[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(table[:, 3 * index], freq):
            raise measure.MeasureError("%s: frequency columns differ" % path)
    return freq, np.array([table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(vectors)])


def loop_gains(folder, name):
    """Return ratio of every break: {loop: (freq, t)}."""
    loops = {}
    for loop, ports in BREAKS.items():
        voltages, through, freq = [], [], None
        for tag, _, _ in runs(loop):
            run_freq, vectors = read_complex(folder / ("%s_%s_%s.txt" % (name, loop, tag)), 3 * len(ports))
            if freq is not None and not np.array_equal(freq, run_freq):
                raise measure.MeasureError("%s: the runs have different frequencies" % loop)
            freq = run_freq
            voltages.append(vectors[:2 * len(ports)])
            through.append(vectors[2 * len(ports):])
        if loop in DIFFERENTIAL:
            t = differential_return_ratio(voltages[0], through[1], [port.sign for port in ports])
        else:
            t = joint_return_ratio(voltages, through)
        loops[loop] = freq, t
    return loops
