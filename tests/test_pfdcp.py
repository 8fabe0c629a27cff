from pathlib import Path

import numpy as np
import pytest

from guarsyn import pfdcp
from guarsyn.benchkit import BenchError, figures

CASES = Path(__file__).resolve().parent / "cases"
PERIOD_PS = 1e12 / ((24 + 0x000400 / (1 << 24)) * 100e6)
SLOPE = 0.1                               # fC/ps on both sides, so the lock phase is the zero-charge phase


def zero_phase(code, shift=0.0):
    return 2.6 * (13.4 - code) + shift


def synthetic_log(flip=0.5, kink=0.5, shift=0.0, drop=None, early_override=None):
    """Figure lines of a bench run whose answers are known: a straight charge curve of SLOPE through
    zero_phase(code) at each code of run 2, no memory, and an arbiter that flips at flip."""
    values = {"beta_low": 1.01, "beta_high": 0.99, "null_code": 13.5}
    sweep = [0, 8, 16, 24, 31]
    values["run_1_cycles"] = len(sweep)
    for index, code in enumerate(sweep, start=1):
        values.update({f"run_1_{index}_code": code, f"run_1_{index}_phase_ps": 0.0,
                       f"run_1_{index}_charge_fc": 0.25 * (code - 13.5), f"run_1_{index}_early": int(flip < 0),
                       f"run_1_{index}_reset_ps": 570.0})
    cycles = []
    codes = list(range(11, 18))
    for code in codes:
        cycles += [(code, -8.0), (code, 8.0)]
    cycles += [(17, -30.0), (17, 30.0), (17, 350.0), (17, -350.0), (17, 350.0), (17, 900.0), (17, -900.0)]
    values["run_2_cycles"] = len(cycles)
    for index, (code, phase) in enumerate(cycles, start=1):
        reset = 562.0 + (kink if phase == -30.0 else 0.0)
        values.update({f"run_2_{index}_code": code, f"run_2_{index}_phase_ps": phase,
                       f"run_2_{index}_charge_fc": SLOPE * (phase - zero_phase(code, shift)),
                       f"run_2_{index}_early": int(phase > flip), f"run_2_{index}_reset_ps": reset})
    shifts = [(4.0, 1), (2.0, 1), (1.0, 1), (0.25, 0), (0.75, 1)]
    values["trials"] = len(shifts)
    for index, (phase, early) in enumerate(shifts, start=1):
        values[f"trial_{index}_phase_ps"] = phase - 0.5 + flip
        values[f"trial_{index}_early"] = early
    values.update({"iup_code_11_ua": 99.0, "iup_code_17_ua": 99.0006, "idn_run_ua": 100.0})
    if early_override:
        values.update(early_override)
    lines = [f"{name} = {value:g}" for name, value in values.items() if name != drop]
    return "\n".join(["Circuit: pfdcp", *lines, "ngspice done"]) + "\n"


def sequences():
    return {0x000400: pfdcp.quantizer_errors(0x000400)}


# KNOWN ANSWERS

def test_zero_crossing_known_answer():
    assert pfdcp.zero_crossing(-8.0, -1.2, 8.0, 0.4) == pytest.approx(4.0)
    assert pfdcp.zero_crossing(-8.0, -0.4, 8.0, 1.2) == pytest.approx(-4.0)
    with pytest.raises(BenchError, match="does not rise"):
        pfdcp.zero_crossing(-8.0, 0.4, 8.0, -1.2)


def test_lock_phase_of_two_lines():
    # Half the cycles 50 ps early and half 50 ps late, up slope 1.5 times the down slope:
    # 0.5 (phi - 50) + 0.75 (phi + 50) = 0 gives phi = -10 ps.
    curve = (np.array([-100.0, 0.0, 100.0]), np.array([-100.0, 0.0, 150.0]))
    assert pfdcp.lock_phase(curve, 0.0, 0.0, np.array([-0.5, 0.5]), 100.0) == pytest.approx(-10.0, abs=1e-6)
    # Moving the whole curve up by 12.5 fC moves the lock phase down by 10 ps on the down slope.
    assert pfdcp.lock_phase(curve, 12.5, 0.0, np.array([-0.5, 0.5]), 100.0) == pytest.approx(-20.0, abs=1e-6)


def test_memory_ratio_recovers_the_law():
    ratio, table_near, table_opposite, before = 0.02, 34.0, -33.0, 3.5
    first = table_near - ratio * (table_near + before)
    opposite = table_opposite - ratio * (table_opposite + first)
    second = table_near - ratio * (table_near + opposite)
    assert pfdcp.memory_ratio((first, before), opposite, second) == pytest.approx(ratio, rel=1e-9)
    table = pfdcp.table_charges([{"code": 3, "charge": first}, {"code": 3, "charge": opposite}], ratio)
    assert table[1] == pytest.approx(table_opposite)


def test_null_code_between_codes_and_at_the_ends():
    assert pfdcp.null_code([0, 8, 16], [-2.0, -0.5, 1.5]) == pytest.approx(10.0)
    assert pfdcp.null_code([0, 8, 16], [0.5, 1.0, 2.0]) == 0
    assert pfdcp.null_code([0, 8, 16], [-3.0, -2.0, -1.0]) == 16


def test_pump_kink_from_the_reset_delays():
    assert pfdcp.pump_kink((-30.0, 563.0), (30.0, 562.0)) == pytest.approx(1.0)
    with pytest.raises(BenchError, match="both sides"):
        pfdcp.pump_kink((30.0, 563.0), (-30.0, 562.0))


def test_bench_figures_of_a_known_run():
    result, lines = pfdcp.analyse(figures(synthetic_log()), 0, 1, sequences())
    assert result["null_code"] == pytest.approx(13.5)
    assert result["arbiter_flip_ps"] == pytest.approx(0.5)
    assert result["pump_kink_ps"] == pytest.approx(0.5)
    assert result["arbiter_offset_ps"] == pytest.approx(0.0)
    assert result["pump_memory_ratio"] == pytest.approx(0.0, abs=1e-9)
    # Estimates 256 (0.5 - zero_phase) / T: -3.53, -1.93, -0.33, 1.27 and 2.86 steps at codes 11 to
    # 15, so codes 12 to 14 hold with a deadband of 1 and the dither of 1, and code 12 is the worst.
    assert (result["trim_held_low"], result["trim_held_high"]) == (12, 14)
    assert result["phase_error_ps"] == pytest.approx(zero_phase(12), abs=0.01)
    assert result["lock_phase_ps"] == pytest.approx(zero_phase(12), abs=0.01)
    assert any("code 12" in line and "(held)" in line for line in lines)


def test_arbiter_offset_moves_the_held_codes():
    # An arbiter that flips 2 ps earlier holds the trim where the lock phase is 2 ps earlier: codes
    # 13 to 15, with the worst at code 15.
    result, _ = pfdcp.analyse(figures(synthetic_log(flip=-1.5)), 0, 1, sequences())
    assert (result["trim_held_low"], result["trim_held_high"]) == (13, 15)
    assert result["phase_error_ps"] == pytest.approx(abs(zero_phase(15)), abs=0.01)
    assert result["arbiter_offset_ps"] == pytest.approx(-2.0)


def test_a_deadband_that_reaches_past_the_codes_run_is_undecided():
    with pytest.raises(BenchError, match="a code beyond may hold"):
        pfdcp.analyse(figures(synthetic_log()), 0, 3, sequences())


# WORST CASES IN BOTH ORDERS

def test_arbiter_flip_in_any_order():
    points = [(-8.0, 0), (8.0, 1), (0.25, 0), (0.75, 1), (2.0, 1)]
    assert pfdcp.arbiter_flip(points) == pytest.approx(0.5)
    assert pfdcp.arbiter_flip(points[::-1]) == pytest.approx(0.5)
    assert pfdcp.arbiter_flip([(0.25, 0), (0.6, -1), (0.75, 1)]) == pytest.approx(0.6)
    with pytest.raises(BenchError, match="not one phase"):
        pfdcp.arbiter_flip([(-8.0, 1), (8.0, 0)])


def test_held_codes_pick_both_ends_and_the_hunt():
    assert pfdcp.held_codes([10, 11, 12, 13], [-5.0, -1.5, 1.0, 4.0], 0, 1, (10, 13)) == [11, 12]
    assert pfdcp.held_codes([10, 11, 12, 13], [-5.0, -4.0, 3.5, 6.0], 0, 1, (10, 13)) == [11, 12]
    with pytest.raises(BenchError, match="does not rise"):
        pfdcp.held_codes([10, 11, 12], [1.0, 0.0, -1.0], 0, 1, (10, 12))


def test_held_codes_take_a_falling_step_of_the_trim_cells():
    # Under mismatch the carry from code 15 to 16 can fall. Both codes lie inside the band.
    codes = [13, 14, 15, 16, 17, 18]
    assert pfdcp.held_codes(codes, [-5.0, -2.5, 0.4, -0.1, 2.3, 4.0], 0, 1, (13, 18)) == [15, 16]

    # Outside the band, the trim hunts across every step over the target.
    assert pfdcp.held_codes(codes, [-6.0, -4.0, 3.0, -3.0, 4.0, 6.0], 0, 1, (13, 18)) == [14, 15, 16, 17]


def test_worst_zero_charge_phase_in_both_orders():
    # The same three codes hold in both runs; the worst lies at the lowest of them in the first and at
    # the highest in the second.
    low_worst, _ = pfdcp.analyse(figures(synthetic_log()), 0, 1, sequences())
    high_worst, _ = pfdcp.analyse(figures(synthetic_log(shift=-1.1)), 0, 1, sequences())
    assert (low_worst["trim_held_low"], low_worst["trim_held_high"]) == (12, 14)
    assert (high_worst["trim_held_low"], high_worst["trim_held_high"]) == (12, 14)
    assert low_worst["phase_error_ps"] == pytest.approx(zero_phase(12), abs=0.01)
    assert high_worst["phase_error_ps"] == pytest.approx(-zero_phase(14, -1.1), abs=0.01)


# MISSING AND GARBLED INPUT

def test_a_missing_figure_fails():
    with pytest.raises(BenchError, match="no figure run_2_5_charge_fc"):
        pfdcp.analyse(figures(synthetic_log(drop="run_2_5_charge_fc")), 0, 1, sequences())
    with pytest.raises(BenchError, match="no figure beta_high"):
        pfdcp.analyse(figures(synthetic_log(drop="beta_high")), 0, 1, sequences())


def test_a_garbled_figure_fails():
    text = synthetic_log().replace("run_2_3_phase_ps = -8", "run_2_3_phase_ps = -8ps")
    with pytest.raises(BenchError, match="no figure run_2_3_phase_ps"):
        pfdcp.analyse(figures(text), 0, 1, sequences())
    with pytest.raises(BenchError, match="early 0.5"):
        pfdcp.analyse(figures(synthetic_log(early_override={"run_2_4_early": 0.5})), 0, 1, sequences())


def test_an_empty_log_fails():
    with pytest.raises(BenchError, match="no figure"):
        pfdcp.analyse(figures(""), 0, 1, sequences())


def test_recorded_run_at_tt():
    # Figure lines of the deck at tt, nominal devices, under signoff sim on commit 6ec223c.
    result, _ = pfdcp.analyse(figures((CASES / "pfdcp_tt.log").read_text()), 0, 1, sequences())
    assert result["null_code"] == pytest.approx(13.596, abs=0.001)
    assert (result["trim_held_low"], result["trim_held_high"]) == (14, 14)
    assert result["phase_error_ps"] == pytest.approx(0.341, abs=0.002)
    assert result["arbiter_offset_ps"] == pytest.approx(0.725, abs=0.001)


# TRIM SETTINGS FROM THE RTL

def test_trim_settings_from_the_source():
    target, deadband = pfdcp.trim_settings(pfdcp.PUMP_TRIM.read_text(), pfdcp.LOGIC_TOP.read_text())
    assert target == 0 and deadband >= 1
    text = "parameter logic signed [9:0] Target = -10'sd2,\n  parameter logic [9:0] Deadband = 10'd3\n"
    assert pfdcp.trim_settings(text, "") == (-2, 3)


def test_trim_settings_missing_or_overridden_fail():
    with pytest.raises(BenchError, match="no default for Deadband"):
        pfdcp.trim_settings("parameter logic signed [9:0] Target = 10'sd0\n", "")
    text = "parameter logic signed [9:0] Target = 10'sd0,\n  parameter logic [9:0] Deadband = 10'd1\n"
    with pytest.raises(BenchError, match="sets Deadband"):
        pfdcp.trim_settings(text, "pump_trim #(.WaitCycles(TrimWait), .Deadband(2)) pump_trim (")


def test_run_two_reaches_past_the_band_the_trim_holds():
    # One LSB of 1/256 of 416.7 ps: a deadband of 4 with the dither reaches 8.1 ps, two codes of
    # 4.2 ps, so five codes a side with the margin; a deadband of 1 reaches 3.3 ps, one code.
    assert pfdcp.zero_window(4) == (5, 5)
    assert pfdcp.zero_window(1) == (4, 4)
