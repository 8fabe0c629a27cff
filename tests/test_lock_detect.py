import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    path = tmp_path_factory.mktemp("lock") / "lock_detect.vvp"
    subprocess.run([iverilog, "-g2012", "-Wno-sensitivity-entire-vector", "-o", str(path),
                    str(ROOT / "rtl/lock_detect.sv"), str(ROOT / "tests/bench/lock_detect_tb.sv")],
                   check=True, capture_output=True)
    return path


def run(binary, drift_ppm):
    result = subprocess.run(["vvp", "-N", str(binary), f"+drift_ppm={drift_ppm}"], check=True,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) (\S+)$", result.stdout, re.MULTILINE))
    assert {"locked_ns", "lost_after_ns", "locked_at_end"} <= figures.keys(), result.stdout
    return figures


def test_locks_in_sixteen_windows_and_holds(binary):
    figures = run(binary, 0)
    assert 16 * 64 * 10 <= int(figures["locked_ns"]) <= 18 * 64 * 10 + 100
    assert figures["lost_after_ns"] == "none"
    assert figures["locked_at_end"] == "1"


def test_slow_drift_out_of_range_drops_lock(binary):
    # 0.21 % off: one slip in about 480 cycles, never two in one window
    figures = run(binary, 2100)
    assert figures["lost_after_ns"] != "none"
    assert int(figures["lost_after_ns"]) < 2 * 480 * 10 + 2000
    assert figures["locked_at_end"] == "0"
