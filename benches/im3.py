"""Trim by an AC search at 27 C and 1.8 V, then the two-tone test at the corner."""

from etalif import channel, prototype


def main():
    code, edges = channel.search_code()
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
