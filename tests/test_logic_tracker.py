import re
import shutil

import pytest

from guarsyn.logicbench import BENCH, ROOT, LogicError, compile_bench, figures, run_bench
from guarsyn import qtables
from guarsyn.quantizer import Quantizer

NAMES = ["estimate", "settled_mean", "settled_low", "settled_high", "code", "disagreement_rate"]
SOURCES = ["quantizer.sv", "tracker.sv"]


def build(folder, rtl):
    return compile_bench(BENCH / "tracker_tb.sv", folder / "tracker.vvp", rtl=rtl,
                         sources=[rtl / name for name in SOURCES])


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return build(tmp_path_factory.mktemp("tracker"), ROOT / "rtl")


def track(binary, frac, breakpoint, cycles=8000):
    text = run_bench(binary, [f"frac={frac:06x}", f"breakpoint={breakpoint}", f"cycles={cycles}", "dump=0"])
    values = figures(text, NAMES)
    return {name: float(value) for name, value in values.items()}


# Words as the sequence runs them for tracking: the commanded high byte with the nearby low half.
@pytest.mark.parametrize("frac", [0x008001, 0x0A8001, 0x808001])
@pytest.mark.parametrize("breakpoint", [0.0, 24.3, -24.0, 102.5])
def test_converges_to_the_breakpoint(binary, frac, breakpoint):
    # The phase of 0x008001 sweeps slowly, so the estimate reaches b over several sweeps.
    slow = breakpoint > 50 or frac == 0x008001
    result = track(binary, frac, breakpoint, cycles=16000 if slow else 8000)
    assert breakpoint - 2 <= result["settled_low"] and result["settled_high"] <= breakpoint + 2
    assert result["code"] == round(result["estimate"] / 8)
    assert result["disagreement_rate"] < 0.02


def test_accumulated_error_matches_the_model(binary):
    # The model follows the table code that the tracker gave before each edge.
    frac = 0x0A8001
    text = run_bench(binary, [f"frac={frac:06x}", "breakpoint=24.3", "cycles=3000", "dump=1"])
    rows = [line.split() for line in text.splitlines() if re.fullmatch(r"-?\d+ -?\d+ [01] -?\d+", line.strip())]
    assert len(rows) == 3000
    model = Quantizer(frac, 0)
    codes = set()
    for index, row in enumerate(rows):
        code = (int(rows[index - 1][3]) + 4) >> 3 if index else 0
        codes.add(code)
        model.breakpoint, model.spread = code, qtables.SPREAD[code]
        step, accumulated, _ = model.step()
        assert (int(row[0]), int(row[1])) == (step, accumulated), f"cycle {index}"
    assert len(codes) > 1


def test_pipeline_one_stage_short_does_not_converge(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    tracker = rtl / "tracker.sv"
    text = tracker.read_text()
    assert "aligned    <= delayed[2];" in text
    tracker.write_text(text.replace("aligned    <= delayed[2];", "aligned    <= delayed[1];"))
    # The mean still settles near b, because sign-sign matches quantiles, but half the decisions
    # then disagree with the estimate.
    result = track(build(tmp_path, rtl), 0x0A8001, 24.3)
    assert result["disagreement_rate"] > 0.2


def test_missing_argument_fails(binary):
    with pytest.raises(LogicError):
        run_bench(binary, ["frac=008001", "cycles=10", "dump=0"])
