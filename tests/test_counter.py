import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COUNTER = ROOT / "rtl" / "etalif_counter.sv"
CLOCK_HZ = 16.368e6
WINDOW_CYCLES = 512
DONE_CYCLES = 2 + 384 + 512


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
    assert "8.184 MHz  count 511  overflow 1" in log
    assert "0.000 MHz  count   0  overflow 0" in log


def test_reset_has_no_unknown_output(tmp_path):
    log = simulate(tmp_path, "etalif_counter_reset_tb", "etalif_counter_reset_tb.sv")
    assert figure(log, "samples") > 10000, log
    assert figure(log, "unknown_outputs") == 0, log


def test_synthesis_has_no_latch():
    script = "read_slang rtl/etalif_counter.sv; synth -top etalif_counter; select -assert-none t:$dlatch t:$_DLATCH*; stat"
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "$_DFF" in run.stdout


# D_COSIM IN NGSPICE
# The model line with the compiled wrapper's absolute path comes from make.
def test_cosim_deck_counts_3_5_mhz(tmp_path):
    subprocess.run(["make", "build/rtl/etalif_counter_cosim_model.sp"], check=True, cwd=ROOT, timeout=120)
    shutil.copy(ROOT / ".spiceinit", tmp_path / ".spiceinit")
    run = subprocess.run(
        ["ngspice", "-b", str(ROOT / "tests" / "cases" / "counter_cosim.sp")],
        capture_output=True,
        text=True,
        cwd=tmp_path,
        timeout=600,
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "Unable to open input file" not in log, log
    assert "mismatched XSPICE/co-simulator" not in log, log

    expected = 2 * 3.5e6 * WINDOW_CYCLES / CLOCK_HZ
    assert figure(log, "done") == 1
    assert figure(log, "overflow") == 0
    assert abs(figure(log, "count") - expected) <= 1
    done_at = 1e-6 + DONE_CYCLES / CLOCK_HZ
    assert figure(log, "done_at") == pytest.approx(done_at, abs=2 / CLOCK_HZ)
