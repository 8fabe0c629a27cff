import re
from pathlib import Path

from guarsyn import agreement
from guarsyn.benchkit import NINT, VCTRL_POINTS, Corner
from guarsyn.settling import first_reference, settling_deck, step_pulse_count

TABLE = 2.38e9 + 35e6 * (VCTRL_POINTS - 0.45)


def corner(folder):
    return Corner("tt", 1.8, 27.0, Path("/kit/header.spice"), Path("/kit/cells.spice"), folder)


def test_the_deck_runs_the_curve_written_for_the_run(tmp_path):
    deck = settling_deck(corner(tmp_path), 13, TABLE, 0.85)
    curve = tmp_path / "settling_curve.spice"
    assert f".include {curve}" in deck
    assert "loop_settling_curve.spice" not in deck
    assert "pwl(v(vctrl), 0.000, " in curve.read_text()
    assert ".param band=13 trim=16 gain=6 vset_mid=0.8500" in deck


def test_the_phase_step_is_left_to_ngspice_at_full_precision(tmp_path):
    deck = settling_deck(corner(tmp_path), 13, TABLE, 0.85)
    first_ref = first_reference(TABLE, 0.85)
    pulses = step_pulse_count(first_ref)
    assert f"first_ref={first_ref:.4e} step_pulses={pulses} step={agreement.STEP:.4e}" in deck
    # The step's edge is an expression of the deck, not a time printed by Python.
    assert "{first_ref+step_pulses/reference+step}" in deck
    assert not re.search(r"Vref_step .*PULSE\(0 \S+ [0-9.]+e-0?6", deck)


def test_the_modulus_flops_start_at_nint(tmp_path):
    deck = settling_deck(corner(tmp_path), 13, TABLE, 0.85)
    starts = dict(re.findall(r"\b(start\d)=(\d)\b", deck))
    value = sum(int(starts[f"start{bit}"]) << bit for bit in range(4))
    assert value + 16 == NINT
