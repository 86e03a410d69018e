import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COUNTER = ROOT / "rtl" / "etalif_counter.sv"
DECK = ROOT / "tests" / "cases" / "counter_cosim.sp"
CLOCK_HZ = 16.368e6
WINDOW_CYCLES = 256
DRAIN_CYCLES = 40
TIMEOUT_CYCLES = 655


def figure(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
    assert len(values) == 1, f"expected one '{name} = N' line, found {len(values)}:\n{text}"
    return float(values[0])


def simulate(tmp_path, top, bench):
    compiled = tmp_path / f"{top}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(compiled), str(COUNTER), str(ROOT / "rtl" / bench)],
        check=True,
        cwd=ROOT,
        timeout=120,
    )
    run = subprocess.run(
        ["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True, cwd=tmp_path, timeout=300
    )
    return run.stdout


def test_self_checking_bench(tmp_path):
    log = simulate(tmp_path, "etalif_counter_tb", "etalif_counter_tb.sv")
    assert figure(log, "failures") == 0, log
    assert re.search(r"^start at 10 us \(DR15\) +2\.700 MHz  count  8[45]  overflow 0  fail 0 ", log, re.M), log
    assert re.search(r"^running +12\.000 MHz  count 37[456]  overflow 0  fail 0 ", log, re.M), log
    assert re.search(r"^running +20\.000 MHz  count 511  overflow 1  fail 0 ", log, re.M), log
    assert re.search(r"^no oscillation +count   0  overflow 0  fail 1  done 1 ", log, re.M), log
    assert "test dropped mid-window: done seen in 0 cycles" in log


def test_reset_has_no_unknown_output(tmp_path):
    log = simulate(tmp_path, "etalif_counter_reset_tb", "etalif_counter_reset_tb.sv")
    assert figure(log, "samples") > 10000, log
    assert figure(log, "unknown_outputs") == 0, log
    # the random osc and test must reach both ends of a run
    assert figure(log, "done_runs") > figure(log, "fail_runs") > 0, log


def test_synthesis_has_no_latch():
    script = "read_slang rtl/etalif_counter.sv; synth -top etalif_counter; select -assert-none t:$dlatch t:$_DLATCH*; stat"
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "$_DFF" in run.stdout


# D_COSIM IN NGSPICE
# The model line with the compiled wrapper's absolute path comes from make. The deck's include is made
# absolute so that a changed copy can run from tmp_path.
def run_deck(tmp_path, edits=()):
    subprocess.run(["make", "build/rtl/etalif_counter_cosim_model.sp"], check=True, cwd=ROOT, timeout=120)
    shutil.copy(ROOT / ".spiceinit", tmp_path / ".spiceinit")
    text = DECK.read_text()
    edits = [("../../spice/etalif_counter_cosim.sp", str(ROOT / "spice" / "etalif_counter_cosim.sp")), *edits]
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    deck = tmp_path / DECK.name
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "Unable to open input file" not in log, log
    assert "mismatched XSPICE/co-simulator" not in log, log
    return log


def test_cosim_deck_counts_3_5_mhz(tmp_path):
    log = run_deck(tmp_path)
    expected = 2 * 3.5e6 * WINDOW_CYCLES / CLOCK_HZ
    assert figure(log, "done") == 1
    assert figure(log, "overflow") == 0
    assert figure(log, "fail") == 0
    assert abs(figure(log, "count") - expected) <= 1

    # osc rises first at 7 us, and the window opens 2 to 3 cycles after the 16th period that follows
    opened = 7e-6 + 16 / 3.5e6 + 2.5 / CLOCK_HZ
    done_at = opened + (WINDOW_CYCLES + DRAIN_CYCLES) / CLOCK_HZ
    assert figure(log, "done_at") == pytest.approx(done_at, abs=1 / CLOCK_HZ)


def test_cosim_deck_fails_without_oscillation(tmp_path):
    log = run_deck(
        tmp_path,
        [
            ("vosc osc_src 0 pulse(0 1.8 7u 1n 1n 141.857n 285.714n)", "vosc osc_src 0 0"),
            (".tran 2n 32u", ".tran 2n 45u"),
        ],
    )
    assert figure(log, "done") == 1
    assert figure(log, "fail") == 1
    assert figure(log, "overflow") == 0
    assert figure(log, "count") == 0

    # test crosses the input threshold at 1 us, and the synchroniser takes one to two cycles
    done_at = 1e-6 + (TIMEOUT_CYCLES + 1.5) / CLOCK_HZ
    assert figure(log, "done_at") == pytest.approx(done_at, abs=1 / CLOCK_HZ)


# CONSTANTS SHARED WITH THE BENCHES
def test_benches_read_the_counter_constants():
    from etalif import channel, trim

    constants = channel.counter_constants()
    assert constants["WINDOW_CYCLES"] == trim.WINDOW_CYCLES == WINDOW_CYCLES
    assert constants["DRAIN_CYCLES"] == DRAIN_CYCLES
    assert constants["TIMEOUT_CYCLES"] == TIMEOUT_CYCLES


def test_benches_refuse_a_window_the_trim_procedure_does_not_use(tmp_path):
    from etalif import channel, sim

    changed = tmp_path / COUNTER.name
    changed.write_text(COUNTER.read_text().replace("WINDOW_CYCLES  = 256", "WINDOW_CYCLES  = 128"))
    with pytest.raises(sim.SimulationError):
        channel.counter_constants(changed)

