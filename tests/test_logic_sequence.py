import pytest

from guarsyn.logicbench import BENCH, LogicError, compile_bench, figures, run_bench

NAMES = ["locked", "status_locked", "lost", "cal_done", "cal_fail", "state", "band", "status_band", "gain",
         "trim_up", "trim_register", "breakpoint", "preset", "cp_en", "odd_in_window", "windows", "lock_cycle",
         "mean_error_ps"]
LOCKED, FAILED, SEARCH = 7, 8, 2
CENTRE = 2.4024e9                           # band 16 at vset_mid


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return compile_bench(BENCH / "guarsyn_logic_tb.sv", tmp_path_factory.mktemp("top") / "guarsyn_logic.vvp")


def run(binary, scenario, cycles, extra=(), centre=CENTRE, kvco=35e6, beta=1.03, pump_broken=0):
    text = run_bench(binary, [f"scenario={scenario}", f"centre_hz={centre}", f"kvco={kvco}", f"beta={beta}",
                              f"pump_broken={pump_broken}", f"cycles={cycles}"])
    values = figures(text, NAMES + list(extra))
    return {name: float(value) for name, value in values.items()}


def null_code(beta):
    return 16 + round((1 / beta - 1) / 0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: with the 4 LSB deadband the estimate at beta 1.03 reads 2, "
                   "inside the deadband, so the trim stays at 16 and does not move toward the null at 13")
def test_cold_start_at_the_reset_word(binary):
    result = run(binary, "reset_word", 20000)
    assert result["locked"] == 1 and result["status_locked"] == 1 and result["state"] == LOCKED
    assert result["cal_done"] == 1 and result["cal_fail"] == 0 and result["lost"] == 0
    assert result["band"] == 16 == result["status_band"]
    assert result["gain"] == 6
    assert result["preset"] == 0 and result["cp_en"] == 1
    assert result["odd_in_window"] == 0 and result["windows"] == 10
    # Trim moves from 16 toward the nulling code 13; the closed-loop estimate stops it short.
    assert null_code(1.03) == 13
    assert 13 <= result["trim_up"] <= 15 and result["trim_register"] == result["trim_up"]
    assert abs(result["mean_error_ps"]) < 20


def test_cold_start_at_a_written_word(binary):
    # 23.99 with a weak oscillator: band 16 is nearest, and 25 MHz/V takes gain code 10.
    result = run(binary, "written_word", 20000, kvco=25e6, beta=1.0)
    assert result["locked"] == 1 and result["cal_fail"] == 0
    assert result["band"] == 16
    assert result["gain"] == 10
    assert 15 <= result["trim_up"] <= 17
    assert result["odd_in_window"] == 0


@pytest.mark.xfail(strict=True, reason="listed miss: with the 4 LSB deadband the estimate at beta 0.97 reads -4, "
                   "inside the deadband, so the trim stays at 16 and does not move toward the null at 19")
def test_commit_in_acquisition_restarts_and_locks_at_the_new_word(binary):
    # 24.6 lies near band 12; a low up current needs a higher trim code.
    result = run(binary, "commit_in_acquire", 20000, ["acquire_reached", "search_after_commit"], beta=0.97)
    assert result["acquire_reached"] == 1 and result["search_after_commit"] == 1
    assert result["locked"] == 1 and result["band"] == 12
    assert result["windows"] == 20
    assert null_code(0.97) == 19
    assert 17 <= result["trim_up"] <= 19


def test_cold_start_trims_toward_a_null_beyond_the_deadband(binary):
    result = run(binary, "reset_word", 20000, beta=1.06)
    assert result["locked"] == 1 and result["state"] == LOCKED and result["cal_fail"] == 0
    assert null_code(1.06) == 10
    assert 10 <= result["trim_up"] <= 12 and result["trim_register"] == result["trim_up"]
    assert abs(result["mean_error_ps"]) < 20


def test_commit_in_acquisition_trims_up_toward_a_null_beyond_the_deadband(binary):
    result = run(binary, "commit_in_acquire", 20000, ["acquire_reached", "search_after_commit"], beta=0.94)
    assert result["acquire_reached"] == 1 and result["search_after_commit"] == 1
    assert result["locked"] == 1 and result["band"] == 12
    assert null_code(0.94) == 22
    assert 20 <= result["trim_up"] <= 22


def test_loss_of_lock_searches_again_with_gain_and_trim_kept(binary):
    extra = ["first_band", "first_gain", "first_trim", "search_after_loss"]
    result = run(binary, "lose_lock", 30000, extra)
    assert result["search_after_loss"] == 1
    assert result["lost"] == 1 and result["locked"] == 1
    assert result["band"] == 19 and result["first_band"] == 16
    assert result["gain"] == result["first_gain"]
    assert abs(result["trim_up"] - result["first_trim"]) <= 1
    assert result["windows"] == 17                # 10 at the start, then 7 for the search alone


def test_band_search_beyond_the_slowest_band_fails_and_a_commit_restarts(binary):
    extra = ["first_fail_cycles", "search_after_commit", "second_fail_cycles"]
    result = run(binary, "fail_then_commit", 30000, extra, centre=3.0e9)
    assert result["cal_fail"] == 1 and result["state"] == FAILED
    assert result["band"] == 31
    assert result["preset"] == 2 and result["cp_en"] == 0 and result["locked"] == 0
    assert result["first_fail_cycles"] < 3000
    assert result["search_after_commit"] == 1
    assert result["second_fail_cycles"] < 3000


def test_no_lock_after_two_tries_fails(binary):
    result = run(binary, "reset_word", 30000, pump_broken=1)
    assert result["cal_fail"] == 1 and result["state"] == FAILED
    assert result["preset"] == 2 and result["cp_en"] == 0 and result["locked"] == 0
    assert result["windows"] == 20


def test_unknown_scenario_fails(binary):
    with pytest.raises(LogicError):
        run(binary, "nothing", 10)
