import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# PLANNED LOOP
PUMP_CURRENT = 100e-6
GAIN = 35e6                                # Kvco times gain code, Hz/V, the calibration target
RATIO = 24


@pytest.fixture(scope="module")
def impedance(tmp_path_factory):
    folder = tmp_path_factory.mktemp("filter")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/rundeck.py"), str(ROOT / "benches/filter_ac.spice"),
                             "tt", "--out", str(folder)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("dev_"))
    data = np.loadtxt(folder / "transimpedance.txt")
    return {name: float(value) for name, value in figures.items()}, data[:, 0], data[:, 1] + 1j * data[:, 2]


def test_filter_matches_planned_values(impedance):
    deviations, _, _ = impedance
    assert len(deviations) == 4
    assert all(abs(value) < 1.0 for value in deviations.values())


def test_closed_loop_from_simulated_filter(impedance):
    _, frequency, transimpedance = impedance
    open_loop = PUMP_CURRENT / (2 * np.pi) * transimpedance * 2 * np.pi * GAIN / (2j * np.pi * frequency) / RATIO
    closed = np.abs(open_loop / (1 + open_loop))
    bandwidth = frequency[np.argmax(closed < 1 / np.sqrt(2))]
    peaking = 20 * np.log10(closed.max())
    assert 0.9e6 < bandwidth < 1.15e6
    assert peaking < 1.5
