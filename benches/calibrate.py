"""Trim constants at the corner's process, 27 C and 1.8 V: the edge at every code, rho and the slice exponent."""

import numpy as np

from etalif import channel, measure, sim


def oscillation(name):
    """Oscillation frequency, start time and amplitude of a test-mode run without the counter."""
    body = """
.param code=7 test_on=1 test_rise=10u test_fall=1
.options method=gear
.control
save v(outp) v(outn)
tran 2n 40u 0 10n
let vdiff = v(outp) - v(outn)
linearize vdiff
wrdata %s_wave.txt vdiff
.endc
""" % name
    sim.run(name, sim.deck("* ETALIF test mode without the counter", body, at_production=True))
    wave = measure.read_table(sim.corner()["folder"] / (name + "_wave.txt"), 2, min_rows=1000)
    t, v = wave[:, 0], wave[:, 1]
    start, amplitude = channel.start_time(t, v, settle_span=4e-6)
    return channel.oscillation_hz(t, v, t[-1] - 15e-6), start, amplitude


def main():
    response = channel.ac("calibrate_ac", range(16), at_production=True)
    edges = {code: measure.edge_hz(*response[code]) for code in range(16)}
    f_osc, start, amplitude = oscillation("calibrate_osc")
    rho = edges[7] / f_osc
    codes = np.arange(16)
    units = (25 + codes) / 32
    slope = np.polyfit(np.log(units), np.log([edges[code] / edges[7] for code in codes]), 1)[0]
    figures = {"edge%d_mhz" % code: edges[code] / 1e6 for code in codes}
    figures |= {"osc_mhz": f_osc / 1e6, "rho": rho, "slice_exponent": slope,
                "start_us": start * 1e6, "amplitude_v": amplitude}
    channel.print_figures(figures)


if __name__ == "__main__":
    channel.run_bench(main, "calibrate")
