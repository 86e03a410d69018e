"""Trim by an AC search at 27 C and 1.8 V, then the two-tone test at the corner."""

import sys

from etalif import channel, measure, prototype, sim


def search_code():
    """The code whose AC edge lies nearest the target."""
    edges = {}
    for code, (freq, h) in channel.ac("im3_search", range(16), at_production=True).items():
        edges[code] = measure.edge_hz(freq, h)
    return min(edges, key=lambda code: abs(edges[code] - prototype.EDGE_HZ)), edges


def main():
    code, edges = search_code()
    dbc, tones, third = channel.twotone("im3_twotone", code, prototype.TONE_PEAK)
    channel.print_figures({
        "im3_dbc": dbc,
        "im3_code": code,
        "im3_tone_v": min(tones),
    })


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print("im3 bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
