import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

import measure
import touchstone

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "touchstone.py"


def runs_folder(root, corners, states=("lag", "lead")):
    for corner in corners:
        folder = root / "spec" / "calibration" / corner
        folder.mkdir(parents=True)
        for state in states:
            shutil.copy(CASES / "calibration_sp_wide.txt",
                        folder / f"calibration_sp_wide_{state}.txt")
    return root


def test_round_trip(tmp_path):
    runs = runs_folder(tmp_path / "runs", touchstone.CORNERS)
    written = touchstone.convert(runs, tmp_path / "out")
    assert sorted(path.name for path in written) == sorted(
        f"gwaps_{corner}_{state}.s2p" for corner in touchstone.CORNERS for state in ("lag", "lead"))

    frequency, (s11, s21, s12, s22) = measure.read_wrdata(CASES / "calibration_sp_wide.txt", 4)
    path = tmp_path / "out" / "gwaps_slow_cold_lead.s2p"
    network = skrf.Network(str(path))
    assert network.f == pytest.approx(frequency, rel=1e-9)
    assert np.max(np.abs(network.s[:, 1, 0] - s21)) < 1e-6
    assert np.max(np.abs(network.s[:, 0, 1] - s12)) < 1e-6
    assert np.max(np.abs(network.s[:, 0, 0] - s11)) < 1e-6
    assert np.all(network.z0 == 50)

    text = path.read_text()
    assert "slow_cold" in text and "held trim code" in text and "touchstone.py" in text


def test_missing_state_fails(tmp_path):
    runs = runs_folder(tmp_path / "runs", ["tt"], states=("lag",))
    with pytest.raises(OSError):
        touchstone.convert(runs, tmp_path / "out", ["tt"])
    result = subprocess.run([sys.executable, str(SCRIPT), str(runs), str(tmp_path / "out"),
                             "--corners", "tt"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "calibration_sp_wide_lead.txt" in result.stderr


def test_real_sweep_fails(tmp_path):
    path = tmp_path / "real.txt"
    path.write_text("1e9 0.1 1e9 0.2 1e9 0.3 1e9 0.4\n2e9 0.1 2e9 0.2 2e9 0.3 2e9 0.4\n")
    with pytest.raises(measure.MeasureError):
        touchstone.network(path, "tt", "lag")
