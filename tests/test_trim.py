import subprocess
import sys
from pathlib import Path

import pytest

from etalif import trim

ROOT = Path(__file__).resolve().parents[1]
SHIPPED_RHO = trim.RHO
SHIPPED_EXPONENT = trim.SLICE_EXPONENT


# The hand-worked codes below assume rho = 0.85 and a slice exponent of 1.1, whatever the module holds.
@pytest.fixture(autouse=True)
def design_rho(monkeypatch):
    monkeypatch.setattr(trim, "RHO", 0.85)
    monkeypatch.setattr(trim, "SLICE_EXPONENT", 1.1)


def test_shipped_slice_law(monkeypatch):
    # the fitted exponent of 1.108 puts code 15 at 1.25^1.108 and code 0 at (25/32)^1.108 of the code-7 edge
    monkeypatch.setattr(trim, "SLICE_EXPONENT", SHIPPED_EXPONENT)
    assert trim.edge_at(3.0e6, 15) == pytest.approx(3.84147e6, rel=1e-5)
    assert trim.edge_at(3.0e6, 0) == pytest.approx(2.28209e6, rel=1e-5)


# KNOWN ANSWERS
def test_window_is_256_reference_cycles():
    assert trim.WINDOW_SECONDS == pytest.approx(15.6403e-6, rel=1e-5)


def test_predict_edge_counts_both_edges():
    # 110 edges in 15.64 us is 3.5166 MHz of oscillation, and 0.85 of that is 2.9891 MHz
    assert trim.predict_edge(110) == pytest.approx(2.989078e6, rel=1e-5)
    assert trim.predict_edge(50) == pytest.approx(1.358672e6, rel=1e-5)


@pytest.mark.parametrize(
    "code, edge",
    [(7, 3.0e6), (0, 2.28660e6), (15, 3.83462e6), (1, 2.38741e6), (8, 3.10328e6)],
)
def test_edge_at_follows_slice_law(code, edge):
    assert trim.edge_at(3.0e6, code) == pytest.approx(edge, rel=1e-5)


def test_edge_rises_with_code():
    edges = [trim.edge_at(3.0e6, code) for code in range(16)]
    assert edges == sorted(edges)
    assert edges[0] < 3.0e6 < edges[15]


@pytest.mark.parametrize(
    "edge7, code",
    [
        (3.0e6, 7),
        # 3.77 MHz gives 3.0003 MHz at code 1 and 2.8735 MHz at code 0, while a plain linear law would pick 0
        (3.77e6, 1),
        (2.4e6, 14),
        (4.5e6, 0),
        (2.0e6, 15),
    ],
)
def test_nearest_code(edge7, code):
    assert trim.nearest_code(edge7) == code


@pytest.mark.parametrize(
    "count, code",
    [
        (75, 15),
        (80, 15),
        (100, 10),
        (110, 7),
        (125, 4),
        (138, 1),
        (150, 0),
        (165, 0),
    ],
)
def test_pick_code_across_range(count, code):
    assert trim.pick_code(count) == code


# BOUNDARIES IN BOTH ORDERS
# The 6/7 boundary lies at a count of 112.33, the 0/1 at 141.72 and the 14/15 at 87.58. Just below a
# boundary the nearest edge is above 3 MHz, and just above it the nearest edge is below 3 MHz.
@pytest.mark.parametrize(
    "count, code, nearest_is_above",
    [
        (112, 7, True),
        (113, 6, False),
        (141, 1, True),
        (142, 0, False),
        (87, 15, True),
        (88, 14, False),
    ],
)
def test_pick_code_either_side_of_boundary(count, code, nearest_is_above):
    assert trim.pick_code(count) == code
    assert (trim.edge_at(trim.predict_edge(count), code) > trim.TARGET_HZ) == nearest_is_above


def test_pick_code_is_the_nearest_of_all_codes():
    for count in range(75, 166):
        edge7 = trim.predict_edge(count)
        errors = [abs(trim.edge_at(edge7, code) - trim.TARGET_HZ) for code in range(16)]
        assert errors[trim.pick_code(count)] == min(errors)


# REFUSED READ-BACKS
@pytest.mark.parametrize(
    "count, done, overflow",
    [
        (0, True, False),
        (74, True, False),
        (166, True, False),
        (511, True, True),
        (511, True, False),
        (600, True, False),
        (93, True, True),   # 605 edges wrapped to a slow-looking 93
        (110, False, False),
        (110, 0, 0),
        (110, None, False),
        (110, True, "x"),
        (110, True, 2),
    ],
)
def test_pick_code_refuses(count, done, overflow):
    with pytest.raises(trim.TrimError):
        trim.pick_code(count, done=done, overflow=overflow)


# A run that times out ends with done, fail and a count of 0
@pytest.mark.parametrize("count", [0, 110, "110"])
@pytest.mark.parametrize("fail", [True, 1, "1"])
def test_fail_is_refused(count, fail):
    with pytest.raises(trim.TrimError, match="never became valid"):
        trim.pick_code(count, done=True, overflow=False, fail=fail)


@pytest.mark.parametrize("fail", ["x", 2, None, 0.5])
def test_garbled_fail_flag_is_refused(fail):
    with pytest.raises(trim.TrimError, match="fail flag"):
        trim.pick_code(110, fail=fail)


def test_fail_clear_gives_a_code():
    assert trim.pick_code(110, done=True, overflow=False, fail=False) == 7
    assert trim.pick_code(110, fail=0) == 7


@pytest.mark.parametrize("count", [None, "x", "1z0", "", 12.5, -1, float("nan"), float("inf"), True, [221]])
def test_garbled_count_is_refused(count):
    with pytest.raises(trim.TrimError):
        trim.pick_code(count)
    with pytest.raises(ValueError):
        trim.predict_edge(count)


def test_prediction_stops_at_full_scale():
    assert trim.predict_edge(511) == pytest.approx(13.885627e6, rel=1e-5)
    for count in (512, 600, 1023):
        with pytest.raises(trim.TrimError):
            trim.predict_edge(count)


def test_text_and_float_read_backs_are_accepted():
    assert trim.pick_code("110", done="1", overflow="0", fail="0") == 7
    assert trim.pick_code(110.0) == 7


@pytest.mark.parametrize("edge7, code", [(0.0, 7), (-3e6, 7), (3e6, 16), (3e6, -1), (3e6, 7.5), ("3e6", 7)])
def test_edge_at_refuses_bad_arguments(edge7, code):
    with pytest.raises(trim.TrimError):
        trim.edge_at(edge7, code)


# COMMAND LINE
def run_trim(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "etalif.trim", *arguments],
        capture_output=True,
        text=True,
        cwd=ROOT,
        timeout=60,
    )


def test_command_line_prints_code(monkeypatch):
    # the command runs in its own process, with the shipped rho
    monkeypatch.setattr(trim, "RHO", SHIPPED_RHO)
    run = run_trim("138", "--done", "1", "--overflow", "0", "--fail", "0")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == str(trim.pick_code(138))


@pytest.mark.parametrize(
    "arguments",
    [
        ["110", "--done", "0"],
        ["511", "--overflow", "1"],
        ["1z0"],
        ["600"],
        ["110", "--done", "x"],
        ["110", "--fail", "x"],
    ],
)
def test_command_line_refuses(arguments):
    run = run_trim(*arguments)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "trim:" in run.stderr


@pytest.mark.parametrize("count", ["0", "110"])
def test_command_line_refuses_fail(count):
    run = run_trim(count, "--done", "1", "--fail", "1")
    assert run.returncode == 1
    assert run.stdout == ""
    assert "never became valid" in run.stderr
