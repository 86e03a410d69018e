import math

import numpy as np
import pytest

from etalif import channel, measure, sim


# TEST-MODE ENVELOPE
def growing_tone(amplitude=0.25, tau=1.5e-6, freq=3.4e6, rise=10e-6, stop=60e-6, step=2e-9):
    t = np.arange(0, stop, step)
    envelope = np.where(t < rise, 0.0, amplitude * (1 - np.exp(-(t - rise) / tau)))
    return t, envelope * np.sin(2 * math.pi * freq * t)


def test_start_time_known_answer():
    # 90 % of a first-order envelope is reached after tau*ln(10)
    t, v = growing_tone(tau=1.5e-6)
    start, settled = channel.start_time(t, v, rise=10e-6)
    assert settled == pytest.approx(0.25, rel=0.01)
    assert start == pytest.approx(1.5e-6 * math.log(10), abs=0.25e-6)


def test_start_time_tracks_a_factor_of_two():
    t, v = growing_tone(tau=3.0e-6)
    start, _ = channel.start_time(t, v, rise=10e-6)
    assert start == pytest.approx(3.0e-6 * math.log(10), abs=0.25e-6)


def test_start_time_counts_from_test_rising():
    t, v = growing_tone(tau=1.5e-6, rise=20e-6, stop=70e-6)
    start, _ = channel.start_time(t, v, rise=20e-6)
    assert start == pytest.approx(1.5e-6 * math.log(10), abs=0.25e-6)


def test_no_oscillation_fails():
    t, v = growing_tone(amplitude=0.001)
    with pytest.raises(measure.MeasureError):
        channel.start_time(t, v, rise=10e-6)


def test_short_record_fails():
    t, v = growing_tone(stop=20e-6)
    with pytest.raises(measure.MeasureError):
        channel.start_time(t, v, rise=10e-6)


# OSCILLATION FREQUENCY
@pytest.mark.parametrize("freq", [2.8e6, 3.4e6, 4.6e6])
def test_oscillation_frequency(freq):
    t, v = growing_tone(freq=freq)
    assert channel.oscillation_hz(t, v, 40e-6) == pytest.approx(freq, rel=1e-3)


def test_oscillation_frequency_with_offset():
    t, v = growing_tone(freq=3.4e6)
    assert channel.oscillation_hz(t, v + 1.2, 40e-6) == pytest.approx(3.4e6, rel=1e-3)


def test_too_few_cycles_fail():
    t, v = growing_tone(freq=3.4e6)
    with pytest.raises(measure.MeasureError):
        channel.oscillation_hz(t, v, 58e-6)


# LOGIC LEVELS
def test_logic_levels():
    assert channel._logic(1.79, "done") == 1
    assert channel._logic(0.01, "done") == 0
    with pytest.raises(sim.SimulationError):
        channel._logic(0.9, "done")


# OPERATING-POINT REPORT
def fake_log(margins, splits):
    lines = []
    for group, values in margins.items():
        lines += ["m_%s%d = %.6e" % (group, index, value) for index, value in enumerate(values)]
    lines += ["split%d = %.6e" % (index, value) for index, value in enumerate(splits)]
    return "\n".join(lines)


def sized_margins(low, high):
    groups = channel._operating_point_probes()
    margins = {group: [0.4] * len(devices) for group, devices in groups.items()}
    margins["tail"][0], margins["tail"][-1] = low, high
    return margins


@pytest.mark.parametrize("first, last", [(0.12, 0.30), (0.30, 0.12)])
def test_headroom_takes_the_smallest_in_either_order(first, last):
    splits = [0.01] * len(channel.GM_CELLS)
    figures = channel.operating_point_figures(fake_log(sized_margins(first, last), splits))
    assert figures["headroom_tail_mv"] == pytest.approx(120.0)
    assert figures["headroom_pair_mv"] == pytest.approx(400.0)


@pytest.mark.parametrize("splits", [[0.02, -0.08] + [0.0] * 7, [-0.02, 0.08] + [0.0] * 7])
def test_split_takes_the_largest_magnitude(splits):
    figures = channel.operating_point_figures(fake_log(sized_margins(0.2, 0.2), splits))
    assert figures["cm_split_pct"] == pytest.approx(8.0)


def test_missing_probe_fails():
    log = fake_log(sized_margins(0.2, 0.2), [0.0] * len(channel.GM_CELLS)).replace("m_load3 =", "m_load3 :")
    with pytest.raises(sim.SimulationError):
        channel.operating_point_figures(log)


# NOISE BREAKDOWN
def test_noise_groups_add_in_power():
    contributors = [("xdut.xifa.xr1", 6.0), ("xdut.xladder.xl2.xgm1a.xmtail_core_p", 3.0),
                    ("xdut.xladder.xterm.xmtail_core_n", 4.0), ("xdut.xifa.xm3p", 8.0)]
    figures = channel.noise_figures(12.0, contributors, top=2)
    assert figures["noise_nv"] == 12.0
    assert figures["noise_top1_nv"] == 6.0 and figures["noise_top2_nv"] == 3.0
    assert "noise_top3_nv" not in figures
    assert figures["noise_xifa_nv"] == pytest.approx(10.0)
    assert figures["noise_xladder_xmtail_nv"] == pytest.approx(5.0)
