import re

import numpy as np
import pytest

from etalif import loops, measure

PRODUCT = [loops.SPICE / "etalif_channel.sp", loops.SPICE / "etalif_ladder.sp", loops.SPICE / "etalif_gyrator.sp",
           loops.FIXTURE]


def product_texts():
    return [path.read_text() for path in PRODUCT]


# NETLIST COPY
def test_every_break_is_placed_exactly_once():
    texts = loops.copy_texts(*product_texts())
    levels = {"channel": texts["loops_channel.sp"], "ladder": texts["loops_ladder.sp"],
              "l4": texts["loops_gyrator.sp"]}
    for ports in loops.BREAKS.values():
        for port in ports:
            text = levels[port.level]
            for kind in "vi":
                assert len(re.findall(r"^%sbreak_%s " % (kind, port.net), text, re.M)) == 1
            assert len(re.findall(r"\s%s_return %s\s" % (port.net, port.net), text)) == 1
            assert not re.search(r"\s%s %s\s" % (port.net, port.net), text)


def test_copy_renames_the_gyrator_and_includes_itself():
    texts = loops.copy_texts(*product_texts())
    ladder = texts["loops_ladder.sp"]
    assert re.search(r"^xl4 .* etalif_gyrator_l4$", ladder, re.M)
    assert ".include loops_gyrator.sp" in ladder
    assert ".include loops_ladder.sp" in texts["loops_channel.sp"]
    assert ".include loops_channel.sp" in texts["loops_fixture.sp"]
    assert "etalif_channel.sp" not in texts["loops_fixture.sp"]
    gyrator = texts["loops_gyrator.sp"]
    assert gyrator.count(".subckt etalif_gyrator_l4 ") == 1 and gyrator.count(".subckt ") == 1


def test_l2_core_loops_break_on_its_ports_in_the_ladder():
    # the core's cells close their loops through its ports, so its own netlist is never copied
    ladder = re.sub(r"\n\+", " ", loops.copy_texts(*product_texts())["loops_ladder.sp"])
    core = re.findall(r"^xl2 .*$", ladder, re.M)
    assert len(core) == 1 and core[0].endswith(" etalif_gyr2")
    nets = [port.net for ports in loops.BREAKS.values() for port in ports if port.level == "ladder" and port.net != "lgt"]
    assert sorted(nets) == ["lg1a", "lg1b", "lg2a", "lg2b"]
    for net in nets:
        assert " %s_return %s " % (net, net) in core[0]


def test_bias_loops_break_on_the_channel_ties():
    channel = loops.copy_texts(*product_texts())["loops_channel.sp"]
    bias = re.findall(r"^xbias .*$", channel, re.M)
    assert len(bias) == 1 and bias[0].endswith(" biasg_return biasg biasgb_return biasgb etalif_bias")


def test_copy_leaves_the_product_files_alone():
    before = product_texts()
    loops.copy_texts(*before)
    assert product_texts() == before


@pytest.mark.parametrize("index, closing, changed", [
    (2, "lg1a lg1a", "lg1a lg1x"),
    (1, "lg2b lg2b", "lg2b lg2x"),
    (0, "ifacm ifacm", "ifacm ifacx"),
    (0, "ifafbn ifafbn", "ifafbn_o ifafbn"),
    (1, "lgt lgt", "lgt lgr"),
])
def test_missing_closing_net_raises(index, closing, changed):
    texts = product_texts()
    assert closing in texts[index]
    texts[index] = texts[index].replace(closing, changed)
    with pytest.raises(loops.CopyError):
        loops.copy_texts(*texts)


@pytest.mark.parametrize("index, line", [
    (2, "cwxp xp vss 140f"),
    (1, "cw5p n5p vss 80f"),
])
def test_doubled_closing_net_raises(index, line):
    texts = product_texts()
    assert line in texts[index]
    texts[index] = texts[index].replace(line, "xextra vdd vss ap an xp xn vcm vbn en0 en1 en2 en3 enb0 enb1"
                                        " enb2 enb3 lg2b lg2b etalif_gm\n" + line)
    with pytest.raises(loops.CopyError):
        loops.copy_texts(*texts)


@pytest.mark.parametrize("index, line, changed", [
    (0, ".include etalif_ladder.sp", ".include ladder.sp"),
    (1, ".include etalif_gyrator.sp", ".include gyrator.sp"),
    (3, ".include ../spice/etalif_channel.sp", ".include channel.sp"),
    (2, ".ends etalif_gyrator", ".ends"),
    (1, "enb3 etalif_gyrator", "enb3 etalif_gyr4"),
])
def test_moved_level_raises(index, line, changed):
    texts = product_texts()
    assert line in texts[index]
    texts[index] = texts[index].replace(line, changed)
    with pytest.raises(loops.CopyError):
        loops.copy_texts(*texts)


def test_each_run_turns_on_only_its_own_sources():
    lines = loops.control_lines("loops")
    sweeps = [index for index, line in enumerate(lines) if line.startswith("ac ")]
    assert len(sweeps) == 2 + 4 * len(loops.GM_BREAKS) + 2 * len(loops.BIAS_BREAKS)
    assert lines.index("alter @vtone1[acmag]=0") < sweeps[0]
    on = set()
    for line in lines:
        match = re.match(r"alter @(\S+)\[acmag\]=([01])$", line)
        if match and match.group(1) != "vtone1":
            (on.add if match.group(2) == "1" else on.discard)(match.group(1))
        if line.startswith("ac "):
            assert on
            kinds = {name[0] for name in on}
            assert len(kinds) == 1
    assert not on


# RETURN RATIO
def frequencies(start=1e3, stop=1e9, per_decade=30):
    return np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)


def two_pole(freq, gain, first, second):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_return_ratio_of_a_loaded_loop():
    # a voltage gain K behind Ro into Zin: the loop gain is K*Zin/(Zin + Ro), whatever the loading
    freq = frequencies()
    s = 2j * np.pi * freq
    gain = two_pole(freq, 300, 1e4, 3e7)
    output, load = 5e3 + s * 1e-6, 1 / (1 / 20e3 + s * 2e-12)
    tv = gain + output / load
    ti = (1 + gain) * load / output
    np.testing.assert_allclose(loops.return_ratio(tv, ti), gain * load / (load + output), rtol=1e-9)


def solve_runs(admittance, drives, injections):
    """Port voltages and break source currents of a network with its breaks closed by sources."""
    points, nodes, _ = admittance.shape
    count = nodes // 2
    system = np.zeros((points, nodes + count, nodes + count), dtype=complex)
    system[:, :nodes, :nodes] = admittance
    for port in range(count):
        system[:, 2 * port, nodes + port] = 1
        system[:, 2 * port + 1, nodes + port] = -1
        system[:, nodes + port, 2 * port] = 1
        system[:, nodes + port, 2 * port + 1] = -1
    right = np.zeros((points, nodes + count), dtype=complex)
    right[:, 0:nodes:2] = injections
    right[:, nodes:] = drives
    solution = np.linalg.solve(system, right[..., None])[..., 0]
    return solution[:, :nodes].T, solution[:, nodes:].T


def injected_runs(admittance):
    count = admittance.shape[1] // 2
    voltages, through = [], []
    for kind in "vi":
        for port in range(count):
            unit = np.eye(count)[port]
            v, i = solve_runs(admittance, unit if kind == "v" else 0 * unit, unit if kind == "i" else 0 * unit)
            voltages.append(v)
            through.append(i)
    return np.array(voltages), np.array(through)


def tian(admittance):
    a, b, c, d = (admittance[:, row, column] for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)))
    return (c * (a + c + d) - b * (a + b + d)) / ((a + b + c + d) * (a + 2 * b + d))


def test_joint_ratio_of_one_break_is_tians():
    rng = np.random.default_rng(7)
    admittance = rng.normal(size=(40, 2, 2)) + 1j * rng.normal(size=(40, 2, 2))
    voltages, through = injected_runs(admittance)
    tv = -voltages[0, 1] / voltages[0, 0]
    ti = through[1, 0] / (1 - through[1, 0])
    np.testing.assert_allclose(loops.joint_return_ratio(voltages, through), loops.return_ratio(tv, ti), rtol=1e-8)
    np.testing.assert_allclose(loops.return_ratio(tv, ti), tian(admittance), rtol=1e-8)


@pytest.mark.parametrize("first_gain, second_gain", [(300, 10), (10, 300)])
def test_two_loops_on_one_node_add(first_gain, second_gain):
    # Both amplifiers sense the same node, so the loop matrix has rank one and the node's loop
    # gain is the sum of the two, each with its own loading.
    freq = frequencies()
    s = 2j * np.pi * freq
    loops_alone = [two_pole(freq, first_gain, 3e3, 2e7), two_pole(freq, second_gain, 1e5, 5e7)]
    forward = [1 / 1e9 + s * 0.1e-12, 1 / 1e9 + s * 0.5e-12]
    back = [1e-4 + s * 0.2e-12, 3e-4 + 0 * s]
    admittance = np.zeros((freq.size, 4, 4), dtype=complex)
    for port in range(2):
        admittance[:, 2 * port, 2 * port] = forward[port]
        admittance[:, 2 * port + 1, 2 * port + 1] = back[port]
        for other in range(2):
            admittance[:, 2 * port + 1, 2 * other] = loops_alone[port] * (forward[port] + back[port])
    voltages, through = injected_runs(admittance)
    joint = loops.joint_return_ratio(voltages, through)
    np.testing.assert_allclose(joint, loops_alone[0] + loops_alone[1], rtol=1e-7)


def test_joint_ratio_needs_every_run():
    voltages = np.ones((3, 4, 10), dtype=complex)
    through = np.ones((3, 2, 10), dtype=complex)
    with pytest.raises(measure.MeasureError):
        loops.joint_return_ratio(voltages, through)


def test_differential_ratio_of_symmetric_halves():
    # symmetric halves: the antiphase drive sees only the differential-mode admittance
    rng = np.random.default_rng(11)
    half = rng.normal(size=(30, 2, 2)) + 1j * rng.normal(size=(30, 2, 2))
    coupling = 0.3 * (rng.normal(size=(30, 2, 2)) + 1j * rng.normal(size=(30, 2, 2)))
    admittance = np.zeros((30, 4, 4), dtype=complex)
    admittance[:, 0:2, 0:2] = admittance[:, 2:4, 2:4] = half
    admittance[:, 0:2, 2:4] = admittance[:, 2:4, 0:2] = coupling
    antiphase = np.array([1, -1])
    voltages, _ = solve_runs(admittance, antiphase, 0 * antiphase)
    _, through = solve_runs(admittance, 0 * antiphase, antiphase)
    t = loops.differential_return_ratio(voltages, through, antiphase)
    np.testing.assert_allclose(t, tian(half - coupling), rtol=1e-8)


# PHASE MARGIN
def two_pole_answer(gain, first, second):
    # |T| = 1 solves a quadratic in w^2
    b = first ** 2 + second ** 2
    w2 = (-b + np.sqrt(b ** 2 - 4 * (1 - gain ** 2) * first ** 2 * second ** 2)) / 2
    unity = np.sqrt(w2)
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


@pytest.mark.parametrize("second", [2e6, 4e6, 3e7])
def test_margin_of_two_poles(second):
    freq = frequencies()
    unity, pm = loops.margin(freq, two_pole(freq, 1000, 1e3, second))
    expected_unity, expected_pm = two_pole_answer(1000, 1e3, second)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert pm == pytest.approx(expected_pm, abs=0.3)


@pytest.mark.parametrize("early, late", [(-100, -150), (-150, -100)])
def test_margin_takes_the_worst_crossing(early, late):
    # the gain falls through unity at 10^(3 + 40/23) Hz, rises, and falls again at 10^6.5 Hz
    freq = frequencies()
    falls = [3 + 40 / 23, 6.5]
    gain = np.interp(np.log10(freq), [3, 5, 6, 7, 9], [20, -3, 3, -3, -40])
    phase = np.interp(np.log10(freq), [3] + falls + [9], [-10, early, late, -170])
    unity, pm = loops.margin(freq, 10 ** (gain / 20) * np.exp(1j * np.radians(phase)))
    assert unity == pytest.approx(10 ** falls[early > late], rel=0.02)
    assert pm == pytest.approx(30, abs=1)


def test_margin_fails_without_a_crossing():
    freq = frequencies(stop=1e5)
    with pytest.raises(measure.MeasureError):
        loops.margin(freq, two_pole(freq, 1000, 1e3, 1e8))


def test_margin_fails_below_unity():
    freq = frequencies()
    with pytest.raises(measure.MeasureError):
        loops.margin(freq, two_pole(freq, 0.5, 1e3, 1e8))


def test_margin_fails_on_positive_feedback():
    freq = frequencies()
    with pytest.raises(measure.MeasureError):
        loops.margin(freq, -two_pole(freq, 1000, 1e2, 1e8))


def test_margin_takes_a_cancelled_right_half_plane_pole():
    # -K/(1 - s/p) with p below the sweep starts near -90 deg and falls through unity at K*p
    freq = frequencies()
    s = 2j * np.pi * freq
    t = -1e4 / (1 - s / (2 * np.pi * 300)) / (1 + s / (2 * np.pi * 1e9))
    unity, pm = loops.margin(freq, t)
    assert unity == pytest.approx(3e6, rel=0.01)
    assert pm == pytest.approx(90, abs=1)


@pytest.mark.parametrize("spoil", ["nan", "short", "order"])
def test_margin_fails_on_bad_input(spoil):
    freq = frequencies()
    t = two_pole(freq, 1000, 1e3, 1e8)
    if spoil == "nan":
        t[40] = np.nan
    elif spoil == "short":
        freq, t = freq[:1], t[:1]
    else:
        freq = freq[::-1]
    with pytest.raises(measure.MeasureError):
        loops.margin(freq, t)


# FIGURES
def stable_gains(margins):
    freq = frequencies()
    return {loop: (freq, two_pole(freq, 1000, 1e3, second)) for loop, second in margins.items()}


@pytest.mark.parametrize("weak", ["x2", "node5"])
def test_headline_takes_the_weakest_transconductor_break(weak):
    seconds = {loop: 3e7 for loop in loops.BREAKS}
    seconds[weak] = 2e6
    found = loops.figures(stable_gains(seconds))
    assert found["gm_cmfb_pm_deg"] == pytest.approx(found["pm_%s_deg" % weak])
    assert found["gm_cmfb_pm_deg"] < found["pm_node3_deg"] - 20
    assert found["ifa_loop_pm_deg"] == found["pm_buffer_deg"]
    assert found["ifa_cm_pm_deg"] == found["pm_node1_deg"]
    assert found["bias_vr_pm_deg"] == found["pm_bias_vr_deg"]
    assert found["bias_reference_pm_deg"] == found["pm_bias_reference_deg"]


def test_headline_fails_on_a_missing_break():
    gains = stable_gains({loop: 3e7 for loop in loops.BREAKS})
    del gains["x4"]
    with pytest.raises(measure.MeasureError):
        loops.figures(gains)


def test_headline_names_the_failing_break():
    gains = stable_gains({loop: 3e7 for loop in loops.BREAKS})
    freq = gains["node3"][0]
    gains["node3"] = (freq, two_pole(freq, 0.5, 1e3, 3e7))
    with pytest.raises(measure.MeasureError, match="node3"):
        loops.figures(gains)
