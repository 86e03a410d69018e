"""Trim by an AC search at 27 C and 1.8 V, then the two-tone test at the corner."""

from etalif import channel, measure, prototype, trim


def search_code():
    """The code whose AC edge lies nearest the target.

    The slice law predicts the code from the edge at code 7, and the search then walks to
    whichever neighbour lies nearer until the best code has both neighbours measured. The edge
    rises with the code, so that local best is the best of all sixteen.
    """
    edges = {}

    def measure_codes(codes):
        codes = [code for code in codes if code in trim.CODES and code not in edges]
        if codes:
            response = channel.ac("im3_search_%d" % len(edges), codes, at_production=True)
            edges.update({code: measure.edge_hz(freq, h) for code, (freq, h) in response.items()})

    def error(code):
        return abs(edges[code] - prototype.EDGE_HZ)

    measure_codes([7])
    guess = trim.nearest_code(edges[7])
    measure_codes([guess - 1, guess, guess + 1])
    while True:
        best = min(edges, key=error)
        missing = [code for code in (best - 1, best + 1) if code in trim.CODES and code not in edges]
        if not missing:
            return best, edges
        measure_codes(missing)


def main():
    code, edges = search_code()
    dbc, tones, third, peaks, cells = channel.twotone("im3_twotone", code, prototype.TONE_PEAK)

    # peak signal current over tail current, both simulated, each cell on its p side
    ratios = {"peak_to_tail_%d" % index: peak / tail for index, (tail, peak) in enumerate(cells.values())}
    currents = {"tail_%d_ua" % index: tail * 1e6 for index, (tail, _) in enumerate(cells.values())}

    channel.print_figures({
        "im3_dbc": dbc,
        "im3_code": code,
        "im3_tone_v": min(tones),
        "peak_to_tail_max": max(ratios.values()),
    } | ratios | currents | {"swing_%s_v" % node: peak for node, peak in peaks.items()})


if __name__ == "__main__":
    channel.run_bench(main, "im3")
