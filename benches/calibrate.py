"""Trim constants at the corner's process, 27 C and 1.8 V: the edge at every code, rho and the slice exponent."""

import numpy as np

from etalif import channel, measure, trim


def oscillation(name):
    """Oscillation frequency over the counter's window, start time and amplitude of a test-mode run.

    The run stops when done rises, so the window is the span that ends a drain before the record's
    end; the frequency is taken from the zero crossings of the same span that the counter counts.
    """
    count, done, overflow, fail, t, v = channel.testmode(name, at_production=True)
    if not done or overflow or fail:
        raise measure.MeasureError("count %d with done=%d overflow=%d fail=%d" % (count, done, overflow, fail))
    end = t[-1] - channel.DRAIN_CYCLES / channel.REFERENCE_HZ
    f_osc = channel.oscillation_hz(t, v, end - channel.WINDOW_CYCLES / channel.REFERENCE_HZ, stop=end)
    start, amplitude = channel.start_time(t, v)
    return f_osc, start, amplitude, count


def main():
    response = channel.ac("calibrate_ac", range(16), at_production=True)
    edges = {code: measure.edge_hz(*response[code]) for code in range(16)}
    f_osc, start, amplitude, count = oscillation("calibrate_osc")
    rho = edges[7] / f_osc
    codes = np.arange(16)
    units = (25 + codes) / 32
    slope = np.polyfit(np.log(units), np.log([edges[code] / edges[7] for code in codes]), 1)[0]
    figures = {"edge%d_mhz" % code: edges[code] / 1e6 for code in codes}
    figures |= {"osc_mhz": f_osc / 1e6, "rho": rho, "slice_exponent": slope,
                "start_us": start * 1e6, "amplitude_v": amplitude, "count": count,
                "rho_from_count": edges[7] / trim.count_hz(count)}
    channel.print_figures(figures)


if __name__ == "__main__":
    channel.run_bench(main, "calibrate")
