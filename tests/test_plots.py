import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import calibration

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


@pytest.fixture
def out(tmp_path, monkeypatch):
    folder = tmp_path / "img"
    folder.mkdir()
    monkeypatch.setattr(plots, "OUT", folder)
    return folder


def write_wide(folder, shift_deg, reverse=0.01):
    f = np.logspace(8, math.log10(20e9), 116)
    s21 = 0.9 * np.exp(-2j * math.pi * f * 0.2e-9 + 1j * math.radians(shift_deg))
    s11 = np.full_like(s21, 0.1 + 0.05j)
    s12 = reverse * s21
    columns = []
    for values in (s11, s21, s12, s11):
        columns += [f, values.real, values.imag]
    np.savetxt(folder, np.column_stack(columns))


def runs(root):
    for corner in plots.CORNERS:
        folder = root / "spec" / "calibration" / corner
        folder.mkdir(parents=True)
        write_wide(folder / "calibration_sp_wide_lag.txt", -45)
        write_wide(folder / "calibration_sp_wide_lead.txt", 45)
        for code in (0, 15):
            for state, shift in (("lag", -45), ("lead", 45)):
                write_wide(folder / f"calibration_sp_inductive_wide_code{code}_{state}.txt", shift,
                           reverse=0.01 * (1 + code / 15))
    return root


def write_tran(path, columns):
    t = np.linspace(0, 2.68e-6, 30000)
    vdd = 1.8
    supply = np.minimum(t / 100e-9, 1.0) * vdd
    high = lambda condition: np.where(condition, vdd, 0.0)  # noqa: E731
    lines = [high(t > code * 0.5e-6 + 0.1e-6) for code in range(4)] + [0 * t] * 11
    data = [supply, -0.006 * supply, 0.1 * np.cos(2 * math.pi * 2.4e9 * t),
            0.05 * np.cos(2 * math.pi * 2.4e9 * t), high(t < 2.57e-6), high(t >= 2.57e-6),
            high(np.mod(t, 0.4e-6) < 0.2e-6), high(np.mod(t, 0.4e-6) > 0.36e-6),
            high(t > 2.3e-6), 0.7 + 0 * t, high(t >= 2.57e-6)] + lines
    np.savetxt(path, np.column_stack([t] + data[:columns]))


def test_s21_and_stability(tmp_path, out):
    run_dir = runs(tmp_path / "runs")
    plots.s21(run_dir)
    plots.stability(run_dir)
    assert (out / "s21_wide.png").stat().st_size > 10000
    assert (out / "stability.png").stat().st_size > 10000


def test_least_mu_takes_the_worst_code_at_each_frequency(tmp_path):
    folder = runs(tmp_path / "runs") / "spec" / "calibration" / "tt"
    f, least = plots.least_mu(folder, "lead")
    frequency, parameters = plots.measure.read_wrdata(
        folder / "calibration_sp_inductive_wide_code15_lead.txt", 4)
    assert least == pytest.approx(plots.measure.stability_mu(*parameters))
    frequency, parameters = plots.measure.read_wrdata(folder / "calibration_sp_wide_lead.txt", 4)
    assert np.all(least < plots.measure.stability_mu(*parameters))


def test_least_mu_needs_the_inductive_sweeps(tmp_path):
    folder = tmp_path / "corner"
    folder.mkdir()
    write_wide(folder / "calibration_sp_wide_lead.txt", 45)
    with pytest.raises(plots.measure.MeasureError):
        plots.least_mu(folder, "lead")


def test_waveform_small(tmp_path, out):
    write_tran(tmp_path / "calibration_tran.txt", len(calibration.TRAN_VECTORS))
    plots.waveform(tmp_path)
    assert 10000 < (out / "calibration.png").stat().st_size < 150000


def test_waveform_old_format_fails(tmp_path, out):
    write_tran(tmp_path / "calibration_tran.txt", 10)
    with pytest.raises(plots.measure.MeasureError):
        plots.waveform(tmp_path)


@pytest.mark.parametrize("command", ["s21", "stability", "waveform"])
def test_missing_files_fail(tmp_path, command):
    result = subprocess.run([sys.executable, str(SCRIPT), command, str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "No such file" in result.stderr and str(tmp_path) in result.stderr
