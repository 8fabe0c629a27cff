import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts/cputable.py"
spec = importlib.util.spec_from_file_location("cputable", SCRIPT)
cputable = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cputable)


def write_log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_runs_are_grouped_and_summed_by_corner(tmp_path):
    write_log(tmp_path, "loop", "tt", "cpu_vco_survey_s = 30.5\ncpu_vco_s = 70\ncpu_settling_s = 1000\ncpu_total_s = 9\n")
    write_log(tmp_path, "loop", "ss", "cpu_vco_s = 80\ncpu_settling_s = 1100.4\nlocked = 1\n")
    table = cputable.read_logs(tmp_path)
    assert table["loop"]["tt"] == {"vco_survey": 30.5, "vco": 70.0, "settling": 1000.0}
    text = "\n".join(cputable.lines(table, total=3000.0))
    assert "| loop | oscillator bench | 100 | 80 |" in text
    assert "| loop | settling run | 1000 | 1100 |" in text
    assert "| loop | in all | 1100 | 1180 |" in text
    assert "CPU printed by the command benches: 2281 s" in text
    assert "took 719 s" in text


def test_groups_cover_every_run_name_of_the_benches():
    for run in ("fit_vco_ends", "fit_vco_taps_b01_b15", "fit_oscillator_p4", "fit_divider", "fit_divider_rest",
                "fit_pump_charge_mid", "fit_pump_memory", "fit_pump", "op_divider", "preroll_low", "tencycle", "model_transfer"):
        assert cputable.group_of(run) != "other", run


def test_no_logs_or_a_garbled_time_file_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "no command log" in result.stderr
    write_log(tmp_path, "model", "tt", "cpu_fit_pfd_s = 50\n")
    (tmp_path / "time").write_text("garbled\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path), "--time", str(tmp_path / "time")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "holds no line" in result.stderr
