"""The channel on the Verilog-A transconductor model against the transistor channel, at the corner."""

from etalif import channel, measure, model, sim


def main():
    here = sim.corner()
    code, edges = channel.search_code("model_search")

    # at 27 C and 1.8 V the search has already run the channel at the corner
    if here["temp"] == 27 and here["vdd"] == 1.8:
        transistor_hz = edges[code]
    else:
        freq, h = channel.ac("model_channel", [code], at_production=False)[code]
        transistor_hz = measure.edge_hz(freq, h)

    parameters, load = model.fit(code)
    freq, h = model.response(parameters, load)
    model_hz = measure.edge_hz(freq, h)

    sfdr, power, referred, sweep = model.sfdr(parameters, load)

    figures = {
        "model_code": code,
        "transistor_edge_mhz": transistor_hz / 1e6,
        "model_edge_mhz": model_hz / 1e6,
        "edge_error_pct": 100 * abs(model_hz / transistor_hz - 1),
        "model_noise_nv": referred,
        "model_noise_band_uv": 1e6 * power ** 0.5,
        "sfdr_db": sfdr,
    }
    for name, values in parameters.items():
        figures |= {
            f"{name}_gm_us": 1e6 * values["gm"],
            f"{name}_dc_gm_us": 1e6 * values["dc_gm"],
            f"{name}_g3_ua_per_v3": 1e6 * values["g3"],
            f"{name}_gout_us": 1e6 * values["gout"],
            f"{name}_cin_ff": 1e15 * values["cin"],
            f"{name}_cout_ff": 1e15 * values["cout"],
            f"{name}_eps": values["eps"],
            f"{name}_gm_phase_deg": values["gm_phase_deg"],
        }
    figures |= {"testosc_cin_ff": 1e15 * load["c"], "testosc_gin_us": 1e6 * load["g"]}
    for index, (emf, _, _, dbc) in enumerate(sweep):
        figures |= {f"sweep_{index}_emf_mv": 1e3 * emf, f"sweep_{index}_im3_dbc": dbc}
    channel.print_figures(figures)


if __name__ == "__main__":
    channel.run_bench(main, "model")
