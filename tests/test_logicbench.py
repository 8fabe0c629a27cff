import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from guarsyn import logicbench, model
from guarsyn.logicbench import ROOT, CaseError

REFERENCE_HZ = 100e6
TRIM_RATIO = 0.84 + 0.01 * np.arange(32)


def divider_trace(ratio, error_ppm=0.0, cycles=4000, swing=0.0, locked=None):
    """Divider edges of an oscillator at ratio x reference x (1 + error), moduli from a first-order accumulator."""
    trace = np.zeros(cycles, dtype=model.TRACE_DTYPE)
    index = np.arange(cycles)
    fraction = ratio - np.floor(ratio)
    moduli = np.floor(ratio) + np.floor((index + 1) * fraction) - np.floor(index * fraction)
    counted = np.concatenate([[0.0], np.cumsum(moduli[:-1])])
    frequency = ratio * REFERENCE_HZ * (1 + error_ppm * 1e-6)
    trace["cycle"] = index + 1
    trace["ref_time"] = index / REFERENCE_HZ
    trace["div_time"] = counted / frequency + swing * np.sin(2 * np.pi * index / 37)
    trace["modulus"] = moduli
    if locked is not None:
        trace["flags"] = np.where(locked, model.FLAG_LOCKED, 0)
    return trace


# LOCK

def test_lock_held_to_the_end():
    locked = np.r_[np.zeros(300, bool), np.ones(700, bool)]
    assert logicbench.lock_figures(np.arange(1, 1001), locked) == (301, True, 699)


def test_lock_lost_after_reaching_it():
    locked = np.r_[np.zeros(300, bool), np.ones(400, bool), np.zeros(300, bool)]
    first, held, _ = logicbench.lock_figures(np.arange(1, 1001), locked)
    assert first == 301
    assert not held


def test_never_locked():
    assert logicbench.lock_figures(np.arange(1, 11), np.zeros(10, bool)) == (None, False, 0)


@pytest.mark.parametrize("cycles, locked", [([], []), ([1, 2, 3], [True, True])])
def test_empty_or_uneven_lock_trace_fails(cycles, locked):
    with pytest.raises(CaseError):
        logicbench.lock_figures(np.array(cycles), np.array(locked))


# FREQUENCY

@pytest.mark.parametrize("ratio", [23.4, 23.99, 24.6])
@pytest.mark.parametrize("error_ppm", [-6.0, 0.0, 6.0])
def test_frequency_error_known_answer(ratio, error_ppm):
    trace = divider_trace(ratio, error_ppm)
    assert logicbench.frequency_error_ppm(trace, ratio, REFERENCE_HZ, 2000) == pytest.approx(error_ppm, abs=1e-6)


def test_frequency_error_ignores_phase_swing():
    # 1 ns of phase swing can move a two-point estimate over 4000 cycles by 25 ppm
    trace = divider_trace(23.99, 3.0, swing=1e-9)
    assert logicbench.frequency_error_ppm(trace, 23.99, REFERENCE_HZ, 4000) == pytest.approx(3.0, abs=1.0)


def test_frequency_error_takes_the_last_window():
    early = divider_trace(24.0, 200.0, cycles=2000)
    late = divider_trace(24.0, -4.0, cycles=3000)
    late["div_time"] += early["div_time"][-1] + 24 / (24.0 * REFERENCE_HZ)
    trace = np.concatenate([early, late])
    assert logicbench.frequency_error_ppm(trace, 24.0, REFERENCE_HZ, 2500) == pytest.approx(-4.0, abs=1e-6)


def test_missing_divider_edge_fails():
    trace = divider_trace(24.0)
    trace["div_time"][-10] = np.nan
    with pytest.raises(CaseError, match="divider edge missing"):
        logicbench.frequency_error_ppm(trace, 24.0, REFERENCE_HZ, 1000)


def test_short_trace_fails():
    with pytest.raises(CaseError, match="frequency window"):
        logicbench.frequency_error_ppm(divider_trace(24.0, cycles=100), 24.0, REFERENCE_HZ, 1000)


# TRIM

@pytest.mark.parametrize("beta, mismatch, code", [(1.10, 1.0, 7), (1.0, 1.0, 16), (0.90, 1.0, 27), (1.10, 1.02, 5),
                                                  (1.0, 0.97, 19)])
def test_nulling_code(beta, mismatch, code):
    assert logicbench.nulling_code(TRIM_RATIO, beta, mismatch) == code


@pytest.mark.parametrize("table", [TRIM_RATIO[:31], np.r_[TRIM_RATIO[:31], np.nan], -TRIM_RATIO])
def test_garbled_trim_table_fails(table):
    with pytest.raises(CaseError):
        logicbench.nulling_code(table, 1.10)


def test_pump_mismatch_reads_the_gain_tables():
    values = {"vctrl_points": np.linspace(0.45, 1.25, 9), "pump_up_gain_2": np.full(9, 90e-6),
              "pump_down_gain_2": np.linspace(88e-6, 92e-6, 9)}
    assert logicbench.pump_mismatch(values, 2, 0.85) == pytest.approx(1.0)
    assert logicbench.pump_mismatch(values, 2, 0.45) == pytest.approx(90 / 88)


def test_trim_moves_counted():
    assert logicbench.changes([16, 16, 15, 15, 14, 16]) == 3
    assert logicbench.changes([7] * 5) == 0


# TRIM HELD IN LOCK

def test_trim_hold_figures_known_answer():
    cycles = np.arange(1, 11)
    locked = [0, 0, 1, 0, 1, 1, 1, 1, 1, 1]
    done = [0, 0, 0, 1, 1, 0, 1, 1, 1, 1]
    trim = [16, 15, 14, 14, 13, 14, 13, 13, 13, 12]
    # lock holds from cycle 5 and the trim's first done is at cycle 4; it steps 3 times after the one, 4 after the other
    assert logicbench.trim_hold_figures(cycles, locked, done, trim) == (5, 4, 3, 4)
    # steps before the first done are not counted
    assert logicbench.trim_hold_figures(cycles, locked, [0] * 8 + [1, 1], trim) == (5, 9, 3, 1)


def test_trim_hold_figures_without_lock_or_done():
    cycles = np.arange(1, 5)
    assert logicbench.trim_hold_figures(cycles, [1, 1, 1, 0], [0, 0, 0, 0], [16] * 4) == (None, None, None, None)
    assert logicbench.trim_hold_figures(cycles, [1] * 4, [0, 0, 1, 0], [16, 15, 15, 15]) == (1, 3, 1, 0)


@pytest.mark.parametrize("lengths", [(0, 0, 0, 0), (5, 5, 4, 5), (5, 5, 5, 6)])
def test_trim_hold_figures_uneven_trace_fails(lengths):
    with pytest.raises(CaseError, match="empty or uneven"):
        logicbench.trim_hold_figures(*(np.ones(length) for length in lengths))


def test_overlap_moves_only_the_sources_difference():
    values = logicbench.read_parameters(logicbench.PARAMETERS)
    overlap = values["pfd_reset_delay_s"][0]
    moved = logicbench.overlap_overrides(values, overlap + 280e-12)
    assert moved["pfd_reset_delay_s"] == pytest.approx(overlap + 280e-12)
    table = values["pump_charge_c"].reshape(3, -1)
    change = moved["pump_charge_c"].reshape(3, -1) - table
    # the case's sources are equal at 0.85 V and 0.75 uA apart at 0.55 V, at gain code 6 and trim 16
    assert np.allclose(change[1], 0.0, atol=1e-22)
    assert np.allclose(change[0], 0.75e-6 * 280e-12, rtol=1e-3)
    assert np.allclose(change[2], -0.75e-6 * 280e-12, rtol=1e-3)
    assert np.allclose(logicbench.overlap_overrides(values, overlap)["pump_charge_c"], values["pump_charge_c"])


def test_overlap_move_without_tables_fails():
    values = logicbench.read_parameters(logicbench.PARAMETERS)
    del values["pump_charge_v"]
    with pytest.raises(CaseError, match="pump_charge_v missing"):
        logicbench.overlap_overrides(values, 550e-12)
    with pytest.raises(CaseError, match="cannot move"):
        logicbench.overlap_overrides(logicbench.read_parameters(logicbench.PARAMETERS), 0.0)


def test_hold_run_on_a_missing_file_fails(tmp_path):
    with pytest.raises(logicbench.LogicError):
        logicbench.hold_run(tmp_path / "none.params", tmp_path / "hold", cycles=1000)


# BANDS

@pytest.mark.parametrize("share, band", [(0.3, 1), (0.7, 0)])
def test_nearest_band_either_side(share, band):
    points = np.linspace(0.45, 1.25, 9)
    tables = np.array([np.full(9, 2.40e9), np.full(9, 2.38e9)])
    target = 2.38e9 + share * 0.02e9
    assert logicbench.nearest_band(tables, points, 0.85, target) == band


def test_band_search_target_between_the_pair():
    bench = logicbench.Bench()
    overrides = bench.scaled_tables(logicbench.SS_SCALE)
    vset = bench.values["vset_mid_v"][0]
    faster, slower = (np.interp(vset, bench.points, overrides[f"vco_band_{band:02d}"]) for band in logicbench.BAND_PAIR)
    assert faster > slower
    assert 23.4 * REFERENCE_HZ < slower < faster < 24.6 * REFERENCE_HZ


# REGISTERS AND RATIOS

def test_status_fields():
    word = (13 << 9) | (7 << 5) | 0b10101
    fields = logicbench.status_fields(word)
    assert (fields["band"], fields["state"], fields["locked"], fields["lost"], fields["cal_done"]) == (13, 7, 1, 0, 1)
    assert (fields["cal_fail"], fields["trim_done"]) == (0, 1)


@pytest.mark.parametrize("ratio, words", [(23.4, (23, 0x666666)), (23.99, (23, 0xFD70A4)), (24.6, (24, 0x99999A)),
                                          (24.0, (24, 0))])
def test_ratio_words(ratio, words):
    assert logicbench.ratio_words(ratio) == words
    assert abs(logicbench.commanded_ratio(ratio) - ratio) < 2 ** -24


def test_ratio_writes_commit_last():
    writes = logicbench.ratio_writes(20, 23.99)
    assert writes == [(18, "write", 1, 23), (19, "write", 2, 0xFD), (20, "write", 3, 0x70A4)]


# INPUTS

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(CaseError, match="no parameter file"):
        logicbench.read_parameters(tmp_path / "none.params")


@pytest.mark.parametrize("text, message", [("vdd 1.8V\n", "unparsed"), ("vdd 1.8\nvdd 1.7\n", "repeated"),
                                           ("vdd\n", "no value")])
def test_garbled_parameter_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(CaseError, match=message):
        logicbench.read_parameters(path)


def test_trace_with_missing_cycles_fails():
    trace = divider_trace(24.0, cycles=100)
    result = SimpleNamespace(trace=np.delete(trace, 50), summary={"result": "complete"})
    with pytest.raises(CaseError, match="not cycles 1 to 100"):
        logicbench.Run(result, 100, set())


def test_garbled_trace_file_fails(tmp_path):
    path = tmp_path / "trace.bin"
    path.write_bytes(model.TRACE_MAGIC + b"\n" + b"\0" * 100)
    with pytest.raises(model.ModelError, match="truncated"):
        model.read_trace(path)


def test_case_that_cannot_run_counts_as_failed(monkeypatch, tmp_path, capsys):
    def passes(bench, name):
        return {"judged": True}, {"figure": 1}

    def misses(bench, name):
        return {"judged": False}, {}

    def no_trace(bench, name):
        raise model.ModelError("trace.bin: no trace")

    def crashes(bench, name):
        return {}["absent"]

    monkeypatch.setattr(logicbench, "model_ready", lambda: None)
    monkeypatch.setattr(model, "build", lambda logic: None)
    monkeypatch.setattr(logicbench, "CASES", {"passes": passes, "misses": misses, "no_trace": no_trace,
                                              "crashes": crashes})
    lines = logicbench.report_model(folder=tmp_path)
    assert lines == ["case_passes = 1", "passes_figure = 1", "case_misses = 0", "case_no_trace = 0",
                     "case_crashes = 0", "failures = 3"]
    errors = capsys.readouterr().err
    assert "no_trace did not run" in errors
    assert "crashes crashed" in errors


def test_failed_build_fails_every_case(monkeypatch, tmp_path):
    def broken(logic):
        raise model.ModelError("model build failed")

    monkeypatch.setattr(logicbench, "model_ready", lambda: None)
    monkeypatch.setattr(model, "build", broken)
    monkeypatch.setattr(logicbench, "CASES", {"one": lambda bench, name: ({"judged": True}, {})})
    assert logicbench.report_model(folder=tmp_path) == ["case_one = 0", "failures = 1"]


def test_missing_verilator_stops_the_bench(monkeypatch):
    monkeypatch.setattr(logicbench.shutil, "which", lambda name: None)
    with pytest.raises(logicbench.LogicError, match="verilator"):
        logicbench.model_ready()


# FAULT

def test_logic_fault_applies():
    path = ROOT / "tests" / "faults" / "logic_p0_hold.patch"
    assert path.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_trim_fault_applies():
    path = ROOT / "tests" / "faults" / "trim_deadband_one.patch"
    assert path.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
