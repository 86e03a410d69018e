"""-3 dB edge of the model channel over temperature, with the code trimmed at 27 C and 1.8 V."""

from etalif import channel, measure, model

TEMPERATURES = range(-40, 86, 5)


def main():
    code, _ = channel.search_code("model_search")
    figures = {"model_code": code}
    for temp in TEMPERATURES:
        name = "model_%s" % str(temp).replace("-", "m")
        parameters, load = model.fit(code, temp=temp, name=name)
        freq, h = model.response(parameters, load, name=name + "_ac", temp=temp)
        figures[f"edge_{name[6:]}c_mhz"] = measure.edge_hz(freq, h) / 1e6
    channel.print_figures(figures)


if __name__ == "__main__":
    channel.run_bench(main, "model_temperature")
