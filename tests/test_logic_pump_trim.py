import pytest

from guarsyn.logicbench import BENCH, LogicError, compile_bench, figures, run_bench

NAMES = ["trim_up", "steps", "first_step", "closest_steps", "done_at", "done"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return compile_bench(BENCH / "pump_trim_tb.sv", tmp_path_factory.mktemp("trim") / "pump_trim.vvp")


def trim(binary, null, per_code=2, dither=0, cycles=20000):
    text = run_bench(binary, [f"null={null}", f"per_code={per_code}", f"dither={dither}", f"cycles={cycles}"])
    return {name: int(value) for name, value in figures(text, NAMES).items()}


@pytest.mark.parametrize("null", [19, 13, 16])
def test_steps_to_the_null_and_stops(binary, null):
    result = trim(binary, null)
    assert result["trim_up"] == null
    assert result["steps"] == abs(null - 16)
    assert result["done"] == 1
    if null != 16:
        # First step after two estimates, at 500 and 1000 cycles; then two fresh estimates a step.
        assert 1000 <= result["first_step"] <= 1010
    if abs(null - 16) > 1:
        assert result["closest_steps"] >= 1000


def test_breakpoint_inside_the_deadband_takes_no_step(binary):
    # One step moves the breakpoint by 1/256, inside the deadband of one step either side.
    result = trim(binary, 17, per_code=1)
    assert result["steps"] == 0
    assert result["trim_up"] == 16


def test_disagreeing_estimates_take_no_step(binary):
    # A dither of 4 steps that flips between estimates makes every pair disagree.
    result = trim(binary, 16, per_code=2, dither=4, cycles=6000)
    assert result["steps"] == 0
    assert result["done"] == 0


def test_stops_at_the_end_of_the_range(binary):
    result = trim(binary, 40, cycles=40000)
    assert result["trim_up"] == 31
    assert result["done"] == 0


def test_missing_argument_fails(binary):
    with pytest.raises(LogicError):
        run_bench(binary, ["null=16"])
