import shutil
import subprocess
import sys

import pytest

from guarsyn import logicbench
from guarsyn.logicbench import ROOT, LogicError, reset_test


def broken_copy(tmp_path, old, new):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    top = folder / "guarsyn_logic.sv"
    text = top.read_text()
    assert old in text
    top.write_text(text.replace(old, new))
    return folder


def test_clean_logic_has_no_unknown_bit():
    unknowns, values = reset_test()
    assert unknowns == 0
    assert values["released_bias_en"] == "1"
    assert values["released_cp_en"] == "0"
    assert values["released_preset"] == "10"
    assert values["released_trim_up"] == "10000"
    assert values["released_band"] == "10000"
    assert values["released_gain"] == "0110"


def test_undriven_output_is_counted(tmp_path):
    folder = broken_copy(tmp_path, "assign trim_up = trim_code;", "")
    unknowns, values = reset_test(folder)
    assert unknowns == 2 * 5
    assert set(values["released_trim_up"]) <= {"x", "z"}


def test_output_without_reset_value_is_counted(tmp_path):
    folder = broken_copy(tmp_path, "      cp_en        <= 1'b0;\n", "")
    unknowns, values = reset_test(folder)
    assert unknowns >= 1
    assert values["held_cp_en"] == "x"


def test_compile_failure_prints_no_figure(tmp_path):
    folder = broken_copy(tmp_path, "endmodule", "")
    result = subprocess.run([sys.executable, "-m", "guarsyn.logicbench", "--rtl", str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout
    assert "compile" in result.stderr


def test_missing_line_fails():
    with pytest.raises(LogicError):
        logicbench.figures("held_p 1000\n", ["held_p", "held_band"])


def test_script_prints_the_count():
    result = subprocess.run([sys.executable, "-m", "guarsyn.logicbench", "--case", "calibration_fail"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "reset_unknowns = 0" in lines
    assert any(line.startswith("failures = ") for line in lines)
    assert any(line.startswith("case_calibration_fail = ") for line in lines)
