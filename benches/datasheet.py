"""Datasheet curves at the corner: the edge at every trim code and the input-referred noise density."""

import numpy as np

from etalif import channel, measure, sim, trim

NOISE_SWEEP = "dec 20 100k 10meg"
NOISE_CODE = 7


def noise_density(name, code):
    """Input-referred density in V/rtHz against frequency, source resistors silent."""
    body = f"""
.param code={code} dc_on=1
.options sparse
.control
noise v(outp,outn) vtone1 {NOISE_SWEEP}
setplot noise1
wrdata {name}.txt inoise_spectrum
.endc
"""
    sim.run(name, sim.deck("* ETALIF noise density", body))
    data = measure.read_table(sim.corner()["folder"] / f"{name}.txt", 2, min_rows=41)
    return data[:, 0], data[:, 1]


def main():
    response = channel.ac("datasheet_ac", trim.CODES, at_production=True)
    edges = {code: measure.edge_hz(*response[code]) for code in trim.CODES}

    freq, density = noise_density("datasheet_noise", NOISE_CODE)
    if freq[0] > 1e6 or freq[-1] < 1e6:
        raise measure.MeasureError("the noise sweep does not reach 1 MHz")
    at_1mhz = float(np.exp(np.interp(np.log(1e6), np.log(freq), np.log(density))))

    channel.print_figures({"edge%d_mhz" % code: edges[code] / 1e6 for code in trim.CODES} | {
        "noise_1mhz_nv": at_1mhz * 1e9,
        "noise_100khz_nv": density[0] * 1e9,
        "noise_10mhz_nv": density[-1] * 1e9,
    })


if __name__ == "__main__":
    channel.run_bench(main, "datasheet")
