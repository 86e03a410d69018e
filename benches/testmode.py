"""Test mode at the corner, code 7: start-up and how well the count predicts the edge."""

from etalif import channel, measure, trim


def main():
    count, done, overflow, fail, t, v = channel.testmode("testmode", at_production=False)
    start, amplitude = channel.start_time(t, v)
    if not done or overflow or fail:
        raise trim.TrimError("count %d with done=%d overflow=%d fail=%d" % (count, done, overflow, fail))
    predicted = trim.predict_edge(count)
    freq, h = channel.ac("testmode_ac", [7], at_production=False)[7]
    edge = measure.edge_hz(freq, h)
    channel.print_figures({
        "start_us": start * 1e6,
        "prediction_error_pct": abs(predicted - edge) / edge * 100,
        "osc_amplitude_v": amplitude,
        "osc_mhz": channel.oscillation_hz(t, v, t[-1] - 20e-6) / 1e6,
        "count": count,
    })


if __name__ == "__main__":
    channel.run_bench(main, "testmode")
