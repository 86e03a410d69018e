import math
from pathlib import Path

import numpy as np
import pytest

from etalif import measure

CASES = Path(__file__).parent / "cases"


# EDGE
def first_order(edge, freq):
    return 1 / (1 + 1j * freq / edge)


def test_edge_of_first_order_response():
    freq = np.logspace(4, 8, 401)
    assert measure.edge_hz(freq, first_order(3.0e6, freq)) == pytest.approx(3.0e6, rel=0.005)


@pytest.mark.parametrize("edge", [1.5e6, 6.0e6])
def test_edge_tracks_a_factor_of_two(edge):
    freq = np.logspace(4, 8, 401)
    assert measure.edge_hz(freq, first_order(edge, freq)) == pytest.approx(edge, rel=0.005)


def test_edge_of_magnitude_only_and_with_gain():
    freq = np.logspace(4, 8, 401)
    h = 3.16 * np.abs(first_order(2.5e6, freq))
    assert measure.edge_hz(freq, h) == pytest.approx(2.5e6, rel=0.005)


def test_edge_of_fifth_order_butterworth():
    freq = np.logspace(5, 7.5, 801)
    h = 1 / np.sqrt(1 + (freq / 3.0e6) ** 10)
    assert measure.edge_hz(freq, h) == pytest.approx(3.0e6, rel=0.002)
    assert measure.attenuation_db(freq, h) == pytest.approx(10 * math.log10(1 + (8 / 3) ** 10), abs=0.05)


def test_edge_missing_in_sweep_fails():
    freq = np.logspace(4, 6, 101)
    with pytest.raises(measure.MeasureError):
        measure.edge_hz(freq, first_order(3.0e6, freq))


def test_rising_response_is_no_edge():
    freq = np.logspace(4, 8, 401)
    with pytest.raises(measure.MeasureError):
        measure.edge_hz(freq, 1 + 1j * freq / 3e6)


def test_swapped_frequency_axis_fails():
    freq = np.logspace(4, 8, 401)[::-1]
    with pytest.raises(measure.MeasureError):
        measure.edge_hz(freq, first_order(3.0e6, freq))


def test_attenuation_sign():
    freq = np.logspace(5, 7.5, 401)
    h = first_order(1e6, freq)
    assert measure.attenuation_db(freq, h) > 0
    assert measure.attenuation_db(freq, h, pass_hz=8e6, stop_hz=1e6) < 0


# IM3
def two_tone(im3_low_dbc, im3_high_dbc, f1=1.9e6, f2=2.1e6, amplitude=0.3, span=20e-6, step=5e-9):
    t = np.arange(0, span, step)
    low = amplitude * 10 ** (im3_low_dbc / 20)
    high = amplitude * 10 ** (im3_high_dbc / 20)
    v = (1.2 + amplitude * np.sin(2 * math.pi * f1 * t) + amplitude * np.cos(2 * math.pi * f2 * t + 0.3)
         + low * np.sin(2 * math.pi * (2 * f1 - f2) * t + 1.0) + high * np.sin(2 * math.pi * (2 * f2 - f1) * t))
    return t, v


def test_im3_known_answer():
    t, v = two_tone(-45.0, -52.0)
    dbc, tones, third = measure.im3_dbc(t, v, 1.9e6, 2.1e6)
    assert dbc == pytest.approx(-45.0, abs=0.1)
    assert tones == pytest.approx([0.3, 0.3], rel=1e-3)


@pytest.mark.parametrize("low, high", [(-45.0, -60.0), (-60.0, -45.0)])
def test_im3_takes_the_larger_product_in_either_order(low, high):
    t, v = two_tone(low, high)
    assert measure.im3_dbc(t, v, 1.9e6, 2.1e6)[0] == pytest.approx(-45.0, abs=0.1)


def test_im3_against_the_smaller_tone():
    t = np.arange(0, 20e-6, 5e-9)
    v = (0.3 * np.sin(2 * math.pi * 1.9e6 * t) + 0.15 * np.sin(2 * math.pi * 2.1e6 * t)
         + 0.0015 * np.sin(2 * math.pi * 1.7e6 * t))
    assert measure.im3_dbc(t, v, 1.9e6, 2.1e6)[0] == pytest.approx(-40.0, abs=0.1)


def test_im3_tracks_a_factor_of_two():
    t, v = two_tone(-39.0, -80.0)
    assert measure.im3_dbc(t, v, 1.9e6, 2.1e6)[0] == pytest.approx(-39.0, abs=0.1)


def test_im3_on_nonuniform_samples():
    t, v = two_tone(-45.0, -70.0)
    rng = np.random.default_rng(7)
    keep = np.sort(rng.choice(t.size, 2 * t.size // 3, replace=False))
    assert measure.im3_dbc(t[keep], v[keep], 1.9e6, 2.1e6)[0] == pytest.approx(-45.0, abs=0.5)


def test_im3_truncated_record_fails():
    t, v = two_tone(-45.0, -52.0, span=3e-6)
    with pytest.raises(measure.MeasureError):
        measure.im3_dbc(t, v, 1.9e6, 2.1e6)


def test_im3_after_start_leaves_too_little():
    t, v = two_tone(-45.0, -52.0, span=20e-6)
    with pytest.raises(measure.MeasureError):
        measure.im3_dbc(t, v, 1.9e6, 2.1e6, start=17e-6)


def test_im3_with_nan_fails():
    t, v = two_tone(-45.0, -52.0)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.im3_dbc(t, v, 1.9e6, 2.1e6)


def test_single_tone_amplitude():
    t = np.arange(0, 5e-6, 2e-9)
    v = 0.8 + 0.0632 * np.sin(2 * math.pi * 1e6 * t + 0.4)
    assert measure.tone_amplitudes(t, v, [1e6])[0] == pytest.approx(0.0632, rel=1e-3)


# NOISE
def test_noise_known_answer():
    # 50 nV/rtHz at the output, gain 3.16, no source: 15.8 nV/rtHz at the input
    assert measure.input_noise_nv(50e-9, 3.16) == pytest.approx(15.82, abs=0.01)


def test_noise_subtracts_the_source():
    assert measure.input_noise_nv(50e-9, 1.0, source_density=30e-9) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("args", [(50e-9, 0.0), (-1e-9, 3.0), (20e-9, 1.0, 30e-9), (math.nan, 1.0)])
def test_noise_bad_input_fails(args):
    with pytest.raises(measure.MeasureError):
        measure.input_noise_nv(*args)


# FILES
def test_read_table_good(tmp_path):
    freq = np.logspace(5, 7.5, 101)
    h = first_order(3.0e6, freq)
    path = tmp_path / "ac.txt"
    path.write_text("".join(" %.6e  %.6e  %.6e\n" % (f, z.real, z.imag) for f, z in zip(freq, h)))
    data = measure.read_table(path, 3)
    assert data.shape[1] == 3
    edge = measure.edge_hz(data[:, 0], data[:, 1] + 1j * data[:, 2])
    assert edge == pytest.approx(3.0e6, rel=0.01)


@pytest.mark.parametrize("name", ["ac_truncated.txt", "ac_garbled.txt", "empty.txt"])
def test_read_table_bad_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name, 3)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt", 3)


# NOISE CONTRIBUTORS
LISTING = """frequency = 1.000000e+06
inoise_spectrum = 2.0e-08
onoise.m.xdut.xifa.xm3p.msky130_fd_pr__nfet_01v8 = 3.0e-08
onoise.m.xdut.xifa.xm3p.msky130_fd_pr__nfet_01v8.1overf = 2.0e-08
onoise.m.xdut.xifa.xm3p.msky130_fd_pr__nfet_01v8.id = 2.2e-08
onoise.m.xdut.xladder.xterm.xmload_core_p.msky130_fd_pr__pfet_01v8 = 6.0e-08
onoise_r.xdut.xifa.xr1.rbody = 3.0e-08
onoise_r.xdut.xifa.xr1.rbody_thermal = 3.0e-08
onoise_r.xdut.xifa.xr1.rhead = 4.0e-08
onoise_r.xdut.xifa.xr1.rhead_thermal = 4.0e-08
onoise_spectrum = 6.0e-08
"""


def test_contributors_rank_and_refer_to_the_input():
    ranked = measure.noise_contributors(LISTING, gain=3.0)
    assert [device for device, _ in ranked] == ["xdut.xladder.xterm.xmload_core_p", "xdut.xifa.xr1", "xdut.xifa.xm3p"]
    assert ranked[0][1] == pytest.approx(20.0)
    # body and head of one resistor add in power: 30 and 40 give 50
    assert ranked[1][1] == pytest.approx(50.0 / 3.0)
    assert ranked[2][1] == pytest.approx(10.0)


def test_contributors_scale_with_the_gain():
    assert measure.noise_contributors(LISTING, gain=1.5)[0][1] == pytest.approx(40.0)


def test_contributors_of_an_empty_listing_fail():
    with pytest.raises(measure.MeasureError):
        measure.noise_contributors("frequency = 1e6\nonoise_spectrum = 1e-8\n", gain=3.0)


def test_contributors_of_a_garbled_listing_fail():
    with pytest.raises(measure.MeasureError):
        measure.noise_contributors(LISTING.replace("= 6.0e-08\nonoise_r", "= six\nonoise_r"), gain=3.0)


# SFDR
LEVELS = np.array([0.005, 0.01, 0.02, 0.04, 0.08])


def cubic_sweep(gain, k3, levels=LEVELS):
    return gain * levels, k3 * levels ** 3


def expected_sfdr(gain, k3, noise_power):
    crossing = (math.sqrt(2 * noise_power) / k3) ** (1 / 3)
    return 20 * math.log10(gain / (k3 * crossing ** 2))


@pytest.mark.parametrize("noise_power", [1e-9, 5e-9])
def test_sfdr_of_a_cubic_sweep(noise_power):
    tones, products = cubic_sweep(3.0, 2.0)
    assert measure.sfdr_db(LEVELS, tones, products, noise_power) == pytest.approx(
        expected_sfdr(3.0, 2.0, noise_power), abs=0.01)


def test_sfdr_falls_by_a_third_of_the_noise_rise():
    tones, products = cubic_sweep(3.0, 2.0)
    low = measure.sfdr_db(LEVELS, tones, products, 1e-9)
    high = measure.sfdr_db(LEVELS, tones, products, 8e-9)
    assert low - high == pytest.approx(2 / 3 * 10 * math.log10(8), abs=0.01)


def test_sfdr_outside_the_sweep_fails():
    tones, products = cubic_sweep(3.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(LEVELS, tones, products, 1e-15)
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(LEVELS, tones, products, 1e-3)


def test_sfdr_of_a_garbled_sweep_fails():
    tones, products = cubic_sweep(3.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(LEVELS[::-1], tones[::-1], products[::-1], 1e-9)
    products[2] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(LEVELS, tones, products, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(LEVELS, tones, products[:3], 1e-9)
