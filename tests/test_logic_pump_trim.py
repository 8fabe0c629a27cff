import pytest

from guarsyn.logicbench import BENCH, LogicError, compile_bench, figures, run_bench

NAMES = ["trim_up", "steps", "first_step", "closest_steps", "done_at", "steps_after_done", "done"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return compile_bench(BENCH / "pump_trim_tb.sv", tmp_path_factory.mktemp("trim") / "pump_trim.vvp")


def trim(binary, null, per_code=90, dither=0, cycles=20000, **options):
    """per_code, offset and shift in tenths of 1/256 period."""
    arguments = [f"null={null}", f"per_code={per_code}", f"dither={dither}", f"cycles={cycles}"]
    arguments += [f"{name}={value}" for name, value in options.items()]
    return {name: int(value) for name, value in figures(run_bench(binary, arguments), NAMES).items()}


# APPROACH

@pytest.mark.parametrize("null", [19, 13, 16])
def test_steps_to_the_null_and_stops(binary, null):
    # 9 LSB a code leaves only the null's own code inside the deadband.
    result = trim(binary, null)
    assert result["trim_up"] == null
    assert result["steps"] == abs(null - 16)
    assert result["done"] == 1
    assert result["steps_after_done"] == 0
    if null != 16:
        # First step after two estimates, at 500 and 1000 cycles; then two fresh estimates a step.
        assert 1000 <= result["first_step"] <= 1010
    if abs(null - 16) > 1:
        assert result["closest_steps"] >= 1000


@pytest.mark.parametrize("null, settled", [(18, 16), (19, 17), (13, 15)])
def test_stops_at_the_first_code_inside_the_deadband(binary, null, settled):
    # At 2 LSB a code the deadband of 4 holds two codes either side of the null.
    result = trim(binary, null, per_code=20)
    assert result["trim_up"] == settled
    assert result["steps"] == abs(settled - 16)
    assert result["done"] == 1


def test_disagreeing_estimates_take_no_step(binary):
    # A dither of 6 that flips between estimates makes every pair disagree.
    result = trim(binary, 16, per_code=20, dither=6, cycles=6000)
    assert result["steps"] == 0
    assert result["done"] == 0


def test_stops_at_the_end_of_the_range(binary):
    result = trim(binary, 40, per_code=20, cycles=40000)
    assert result["trim_up"] == 31
    assert result["done"] == 0


# HOLD

@pytest.mark.parametrize("offset, settled", [(22, 13), (-22, 14)])
def test_null_between_two_codes_holds_still(binary, offset, settled):
    # 4.4 LSB a code with the null halfway between two codes and a dither of one, the case that
    # made a deadband of one step back and forth. The trim travels from 16 and then holds.
    result = trim(binary, 13, per_code=44, offset=offset, dither=1, dither_cycles=1000, cycles=60000)
    assert result["trim_up"] == settled
    assert result["steps"] == 16 - settled
    assert result["done"] == 1
    assert result["steps_after_done"] == 0


@pytest.mark.parametrize("slew", [300, 700])
def test_slewing_estimate_does_not_settle_on_its_way(binary, slew):
    # The null is 6 LSB out at the start code and the estimate climbs to it at one step every 300
    # or 700 cycles. Inside the deadband its first readings differ, and at 700 two of them are equal.
    # The trim must wait for the climb to end and step.
    result = trim(binary, 18, per_code=30, slew=slew, cycles=20000)
    assert result["trim_up"] == 17
    assert result["steps"] == 1
    assert result["done_at"] == -1 or result["done_at"] > result["first_step"]


def test_settles_once_the_estimate_turns_back(binary):
    # A dither of one on a still breakpoint: the readings rise and fall, so the trim settles.
    result = trim(binary, 16, per_code=90, dither=1, dither_cycles=1000, cycles=6000)
    assert result["steps"] == 0
    assert result["done"] == 1


def test_drift_inside_the_hold_band_takes_no_step(binary):
    # Settled at the null, the breakpoint then drifts by 6 LSB, outside the deadband but inside the hold band.
    result = trim(binary, 16, per_code=90, shift_at=5000, shift=60, cycles=20000)
    assert result["done_at"] < 5000
    assert result["steps"] == 0
    assert result["done"] == 1


def test_jump_just_after_settling_takes_no_step(binary):
    # Settled at about 1,000 cycles, the estimate then reads 9 LSB out for 1,500 cycles, as it can when
    # the sequencer switches to the commanded word. The trim drops the three estimates after it settles.
    result = trim(binary, 16, per_code=90, shift_at=1100, shift_until=2600, shift=90, cycles=10000)
    assert 900 <= result["done_at"] <= 1100
    assert result["steps"] == 0
    assert result["done"] == 1


def test_drift_beyond_the_hold_band_steps_back(binary):
    # A drift of 8 LSB leaves the hold band, and one code down brings the breakpoint back to -1.
    result = trim(binary, 16, per_code=90, shift_at=5000, shift=80, cycles=20000)
    assert result["done_at"] < 5000
    assert result["steps"] == 1
    assert result["trim_up"] == 15
    assert result["first_step"] > 5000
    assert result["done"] == 1


# INPUTS

def test_missing_argument_fails(binary):
    with pytest.raises(LogicError):
        run_bench(binary, ["null=16"])


def test_bad_dither_period_fails(binary):
    with pytest.raises(LogicError):
        run_bench(binary, ["null=16", "per_code=20", "dither=1", "cycles=100", "dither_cycles=0"])
