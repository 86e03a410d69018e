"""Fifth-order Butterworth ladder of the channel, sized from its prototype."""

import argparse
import math

import numpy as np

# PROTOTYPE AND LEVELS
G = (0.618, 1.618, 2.000, 1.618, 0.618)
EDGE_HZ = 3.0e6
RT = 10.0e3                 # both terminations, differential
GAIN = 10 ** (10 / 20)      # source EMF to output, passband
TONES_HZ = (1.9e6, 2.1e6)
TONE_PEAK = 0.050           # per tone, differential, at the source
TAIL_RATIO = 2.3            # tail current over the cell's own peak signal current
SWING_LIMIT = 0.20          # per side, V
LOAD_PF = 0.3               # per output pin
# per-side capacitance of the cells on a ladder node at code 7, pF (block runs at tt)
CELL_INPUT_PF = 0.548
CELL_OUTPUT_PF = 0.706      # with the 0.5 pF compensation capacitor to the load-gate line
IFA_OUTPUT_PF = 0.25
TESTOSC_PF = 0.05
# The calibration bench gave 2.953 MHz at tt and code 7 with the capacitors at 1.000 of their
# values, so the node capacitance is taken 1.6 % lower to centre code 7 on the edge.
CAP_TRIM = 2.953 / 3.0
MIM_AREA_F = 2e-15          # cap_mim_m3_1, per um^2 of (w + dw)(l + dw)
MIM_DW_UM = 0.15
MIM_UNIT_UM = 8.5           # the one unit of C1, C3 and C_X in the drawn L2 core
MIM_UNIT_EXTRACTED_F = 157.07e-15   # that unit as Magic extracts it, with its plate fringe
# Differential capacitance that the extraction of the drawn core adds to each node beyond its units:
# the arrays' buses and the transconductors' port tracks (first core, 8, 30 and 24 units a half)
CORE_WIRING_F = {"c1": 364.0e-15, "c3": 458.2e-15, "cx2": 730.5e-15}
UNITS_CODE7 = 32
UNITS_CORE = 25


def elements():
    """Capacitances (F) and inductances (H) of the doubly terminated ladder."""
    omega = 2 * math.pi * EDGE_HZ
    return {
        "C1": G[0] / (RT * omega),
        "L2": G[1] * RT / omega,
        "C3": G[2] / (RT * omega),
        "L4": G[3] * RT / omega,
        "C5": G[4] / (RT * omega),
    }


def node_parasitics():
    """Differential capacitance (F) that the cells and pins add to each ladder node at code 7."""
    side = {
        "C1": IFA_OUTPUT_PF + CELL_INPUT_PF + CELL_OUTPUT_PF,
        "C3": 2 * (CELL_INPUT_PF + CELL_OUTPUT_PF),
        "C5": 2 * CELL_INPUT_PF + 2 * CELL_OUTPUT_PF + TESTOSC_PF + LOAD_PF,
        "CX": 2 * (CELL_INPUT_PF + CELL_OUTPUT_PF),
    }
    return {name: pf * 1e-12 / 2 for name, pf in side.items()}


def mim_side(capacitance):
    """Side (um) of each of the two square MIM halves that make a differential capacitance (F)."""
    half = capacitance / 2
    if half <= 0:
        raise ValueError("no capacitance left for the MIM after the cells' own")
    return math.sqrt(half / MIM_AREA_F) - MIM_DW_UM


def drawn_sides(result=None):
    """MIM sides (um) of C1, C3, C5 and the two C_X, the cells' own capacitance taken out."""
    result = result or design()
    values, cx = result["values"], result["cx"]
    own = node_parasitics()
    return {
        "c1side": mim_side(CAP_TRIM * values["C1"] - own["C1"]),
        "c3side": mim_side(CAP_TRIM * values["C3"] - own["C3"]),
        "c5side": mim_side(CAP_TRIM * values["C5"] - own["C5"]),
        "cx2side": mim_side(CAP_TRIM * cx["L2"] - own["CX"]),
        "cx4side": mim_side(CAP_TRIM * cx["L4"] - own["CX"]),
    }


def unit_counts(result=None):
    """Units per half of C1, C3 and L2's C_X in the drawn core.

    The cells' own capacitance and the extracted wiring of the core are taken out, and the arrays
    are checkerboards of the two halves, so each count is even.
    """
    sides = drawn_sides(result)
    counts = {}
    for name in ("c1", "c3", "cx2"):
        differential = 2 * MIM_AREA_F * (sides[name + "side"] + MIM_DW_UM) ** 2 - CORE_WIRING_F[name]
        counts[name] = 2 * round(differential / (2 * MIM_UNIT_EXTRACTED_F) / 2)
    return counts


def node_response(freqs, values=None):
    """Complex node voltages and inductor currents for a 1 V EMF.

    The source is the EMF behind RT; the load is RT. Returns a dict of arrays
    for v1, v3, v5 (V) and i2, i4 (A).
    """
    values = values or elements()
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    out = {key: np.zeros(freqs.size, dtype=complex) for key in ("v1", "v3", "v5", "i2", "i4")}
    g = 1 / RT
    for index, f in enumerate(freqs):
        s = 2j * math.pi * f
        # unknowns v1 v3 v5 i2 i4
        a = np.array([
            [g + s * values["C1"], 0, 0, 1, 0],
            [0, s * values["C3"], 0, -1, 1],
            [0, 0, g + s * values["C5"], 0, -1],
            [1, -1, 0, -s * values["L2"], 0],
            [0, 1, -1, 0, -s * values["L4"]],
        ], dtype=complex)
        b = np.array([g, 0, 0, 0, 0], dtype=complex)
        x = np.linalg.solve(a, b)
        for key, value in zip(("v1", "v3", "v5", "i2", "i4"), x):
            out[key][index] = value
    return out


def gyrator_ratio(current_peak, node_peak):
    """gm2/gm1 that equalises the internal node's peak with the larger joined node.

    With gm1*gm2 = 1/RT**2 the internal node carries v_x = i_L*RT/sqrt(r).
    """
    return (RT * current_peak / node_peak) ** 2


def design(points=2001):
    values = elements()
    passband = np.linspace(1e3, EDGE_HZ, points)
    response = node_response(passband, values)
    peak = {key: np.max(np.abs(v)) for key, v in response.items()}

    ratio = {
        "L2": gyrator_ratio(peak["i2"], max(peak["v1"], peak["v3"])),
        "L4": gyrator_ratio(peak["i4"], max(peak["v3"], peak["v5"])),
    }
    gm = {}
    for name, r in ratio.items():
        gm[name + "_gm1"] = 1 / (RT * math.sqrt(r))
        gm[name + "_gm2"] = math.sqrt(r) / RT
    gm["term"] = 1 / RT
    cx = {name: values[name] * gm[name + "_gm1"] * gm[name + "_gm2"] for name in ("L2", "L4")}

    # two-tone swing, EMF = 2 A0 per tone at the source level
    emf = 2 * GAIN * TONE_PEAK
    tones = node_response(TONES_HZ, values)
    two_tone = {key: emf * np.sum(np.abs(v)) for key, v in tones.items()}
    two_tone["x2"] = two_tone["i2"] * RT / math.sqrt(ratio["L2"])
    two_tone["x4"] = two_tone["i4"] * RT / math.sqrt(ratio["L4"])

    # cells: (name, gm, input node)
    cells = [
        ("L2 gm1 on node 1", gm["L2_gm1"], "v1"),
        ("L2 gm1 on node 3", gm["L2_gm1"], "v3"),
        ("L2 gm2 on X2 (to node 1)", gm["L2_gm2"], "x2"),
        ("L2 gm2 on X2 (to node 3)", gm["L2_gm2"], "x2"),
        ("L4 gm1 on node 3", gm["L4_gm1"], "v3"),
        ("L4 gm1 on node 5", gm["L4_gm1"], "v5"),
        ("L4 gm2 on X4 (to node 3)", gm["L4_gm2"], "x4"),
        ("L4 gm2 on X4 (to node 5)", gm["L4_gm2"], "x4"),
        ("load termination on node 5", gm["term"], "v5"),
    ]
    # (cell, Gm, tail per side)
    tails = [(name, g_cell, TAIL_RATIO * g_cell * two_tone[node]) for name, g_cell, node in cells]

    # largest two-tone input near the edge that keeps every node within the swing limit
    edge = node_response([0.95 * EDGE_HZ, 1.05 * EDGE_HZ], values)
    edge_peak = max(
        np.max(np.sum(np.abs(edge["v1"]))),
        np.max(np.sum(np.abs(edge["v3"]))),
        np.max(np.sum(np.abs(edge["v5"]))),
        np.sum(np.abs(edge["i2"])) * RT / math.sqrt(ratio["L2"]),
        np.sum(np.abs(edge["i4"])) * RT / math.sqrt(ratio["L4"]),
    )
    edge_tone = 2 * SWING_LIMIT / (2 * GAIN * edge_peak)

    return {
        "values": values, "peak": peak, "ratio": ratio, "gm": gm, "cx": cx,
        "two_tone": two_tone, "tails": tails, "edge_tone": edge_tone,
    }


def report(result):
    values, gm, ratio, cx = result["values"], result["gm"], result["ratio"], result["cx"]
    lines = []
    lines.append("ratio gm2/gm1: L2 r = %.3f, L4 r = %.3f" % (ratio["L2"], ratio["L4"]))
    lines.append("")
    lines.append("%-30s %12s  %s" % ("element", "value", "note"))
    c5_note = "differential; less %.2f pF of the output load" % (LOAD_PF / 2)
    lines.append("%-30s %9.2f pF  %s" % ("C1", values["C1"] * 1e12, "differential"))
    lines.append("%-30s %9.2f pF  %s" % ("C3", values["C3"] * 1e12, "differential"))
    lines.append("%-30s %9.2f pF  %s" % ("C5", values["C5"] * 1e12, c5_note))
    for name in ("L2", "L4"):
        lines.append("%-30s %9.1f uH  r = %.3f, C_X = %.2f pF" % (
            name, values[name] * 1e6, ratio[name], cx[name] * 1e12))
        lines.append("%-30s %9.1f uS  r = %.3f" % (name + " gm1", gm[name + "_gm1"] * 1e6, ratio[name]))
        lines.append("%-30s %9.1f uS  r = %.3f" % (name + " gm2", gm[name + "_gm2"] * 1e6, ratio[name]))
    lines.append("%-30s %9.1f kohm" % ("R2 (source termination)", RT / 1e3))
    lines.append("%-30s %9.1f uS" % ("load termination", gm["term"] * 1e6))
    lines.append("")
    lines.append("two-tone peaks (V differential, %.0f mV per tone at the source):" % (TONE_PEAK * 1e3))
    for key, label in (("v1", "node 1"), ("v3", "node 3"), ("x2", "X2"), ("v5", "node 5"), ("x4", "X4")):
        lines.append("  %-8s %.3f" % (label, result["two_tone"][key]))
    lines.append("")
    lines.append("%-30s %9s %10s %10s" % ("cell", "Gm uS", "tail uA", "units"))
    total = 0.0
    for name, g_cell, tail in result["tails"]:
        total += 2 * tail
        lines.append("%-30s %9.1f %10.1f %10d" % (name, g_cell * 1e6, tail * 1e6, UNITS_CODE7))
    lines.append("%-30s %9s %10.1f" % ("total tail current (both sides)", "", total * 1e6))
    lines.append("")
    lines.append("largest input near 3 MHz: %.0f mV per tone" % (result["edge_tone"] * 1e3))
    lines.append("")
    lines.append("MIM sides, cells' own capacitance taken out (um, two halves each):")
    for name, side in drawn_sides(result).items():
        lines.append("  %-8s %.2f" % (name, side))
    lines.append("")
    lines.append("L2 core arrays, units of %.1f um per half:" % MIM_UNIT_UM)
    for name, count in unit_counts(result).items():
        lines.append("  %-8s %d" % (name, count))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    print(report(design()))


if __name__ == "__main__":
    main()
