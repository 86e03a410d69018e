"""IM3 of the model channel against the level of two tones at the trimmed code, with the transistor
channel at a few of the levels."""

import math

from etalif import channel, model

LEVELS_MV = (5, 10, 20, 30, 40, 50, 60, 80, 100)
TRANSISTOR_LEVELS_MV = (20, 30, 50)


def main():
    code, _ = channel.search_code("model_search")
    parameters, load = model.fit(code)
    figures = {"model_code": code}
    for level in LEVELS_MV:
        dbc, _, _ = model.twotone(parameters, load, level / 1e3, "model_im3_%dmv" % level)
        figures[f"im3_{level}mv_dbc"] = dbc
        # input intercept of the lowest level, per tone at the source
        if level == LEVELS_MV[0]:
            figures["iip3_mv"] = level * 10 ** (-dbc / 40)
    figures["iip3_dbv"] = 20 * math.log10(figures["iip3_mv"] / 1e3)
    for level in TRANSISTOR_LEVELS_MV:
        dbc, *_ = channel.twotone("transistor_im3_%dmv" % level, code, level / 1e3)
        figures[f"transistor_im3_{level}mv_dbc"] = dbc
    channel.print_figures(figures)


if __name__ == "__main__":
    channel.run_bench(main, "model_im3")
