#!/usr/bin/env python3
"""Datasheet plots in doc/img."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import calibration  # noqa: E402
import measure  # noqa: E402
from touchstone import CORNERS, RUN_PATH, STATES, wide_path  # noqa: E402

OUT = Path(__file__).resolve().parent / "img"
COLORS = {"tt": "C0", "slow_cold": "C2", "fast_hot": "C3"}
STYLES = {"lag": "-", "lead": "--"}
BAND_GHZ = (2.3, 2.5)

# columns of calibration_tran.txt, by position because the names carry instance prefixes
SUPPLY, RF_OUT, LAG_ON, LEAD_ON, AZ, READY = 0, 3, 4, 5, 6, 8
FIRST_LINE = 11

USAGE = """usage:
  plots.py sparameters FOLDER LABEL   S-parameters with the held code, 2.3 to 2.5 GHz
  plots.py trim CORNER=FOLDER ...     trim law of the model, from FOLDER/model_against_code.csv
  plots.py s21 RUN_DIR                S21 from 1 to 4 GHz at tt, slow_cold and fast_hot
  plots.py stability RUN_DIR          least mu over the swept codes, 0.1 to 20 GHz, same corners
  plots.py waveform FOLDER            the calibration transient, from FOLDER/calibration_tran.txt
RUN_DIR is the --out folder of `signoff sim signoff/gwaps.toml calibration`, and FOLDER one
corner's run folder in it, RUN_DIR/spec/calibration/CORNER (for trim, a run of the model bench)."""


def load(folder, state):
    frequency, (s11, s21, s12, s22) = measure.read_wrdata(
        Path(folder) / f"calibration_sp_held_{state}.txt", 4)
    return frequency / 1e9, s11, s21, s22


def sparameters(folder, label):
    lag = load(folder, "lag")
    lead = load(folder, "lead")

    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for name, (f, s11, s21, s22) in (("lag", lag), ("lead", lead)):
        gain.plot(f, measure.db(s21), label=f"S21 {name}")
        gain.plot(f, measure.db(s11), "--", label=f"S11 {name}")
        gain.plot(f, measure.db(s22), ":", label=f"S22 {name}")
    gain.axhline(-2, color="grey", linewidth=0.8)
    gain.axhline(-7, color="grey", linewidth=0.8)
    gain.set_ylabel("dB")
    gain.legend(fontsize=7, ncol=2)
    difference = np.degrees(np.angle(lead[2] / lag[2]))
    phase.plot(lag[0], difference)
    phase.axhspan(78, 102, color="0.9")
    phase.set_ylabel("lead - lag (deg)")
    phase.set_xlabel("frequency (GHz)")
    figure.suptitle(f"S-parameters with the held code, extracted, calibration run, {label}",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "sparameters.png", dpi=90)


def trim(runs):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for run in runs:
        corner, folder = run.split("=", 1)
        table = np.genfromtxt(Path(folder) / "model_against_code.csv", delimiter=",", names=True)
        if table.size != 16:
            raise SystemExit(f"{folder}: expected 16 codes, found {table.size}")
        gain.plot(table["code"], table["gain_lead_db"] - table["gain_lag_db"], "o-", label=corner)
        phase.plot(table["code"], table["phase_deg"], "o-", label=corner)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("lead - lag gain (dB)")
    gain.legend(fontsize=7)
    phase.axhspan(78, 102, color="0.9")
    phase.set_ylabel("lead - lag phase (deg)")
    phase.set_xlabel("trim code, half step on")
    figure.suptitle("Trim law at 2.4 GHz, model from the model bench at each corner", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "trim.png", dpi=90)


def wide(run_dir, corner, state):
    frequency, parameters = measure.read_wrdata(wide_path(run_dir, corner, state), 4)
    return frequency / 1e9, parameters


def s21(run_dir):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for corner in CORNERS:
        reference = 0.0
        for state in STATES:
            f, (_, transmission, _, _) = wide(run_dir, corner, state)
            keep = (f >= 1.0) & (f <= 4.0)
            if np.count_nonzero(keep) < 2:
                raise measure.MeasureError(f"{corner} {state}: no points from 1 to 4 GHz")
            f, transmission = f[keep], transmission[keep]

            # Each trace is unwrapped and moved by whole turns, so that lag lies within 180 deg
            # of zero at 2.4 GHz and lead within 180 deg of lag.
            angle = np.degrees(np.unwrap(np.angle(transmission)))
            angle -= 360.0 * np.round((np.interp(2.4, f, angle) - reference) / 360.0)
            reference = np.interp(2.4, f, angle)
            style = dict(color=COLORS[corner], linestyle=STYLES[state], linewidth=1)
            gain.plot(f, measure.db(transmission), label=f"{state}, {corner}", **style)
            phase.plot(f, angle, **style)
    for axes in (gain, phase):
        axes.axvspan(*BAND_GHZ, color="0.9")
    gain.set_ylabel("S21 (dB)")
    gain.ticklabel_format(axis="y", useOffset=False)
    gain.legend(fontsize=7, ncol=2)
    phase.set_ylabel("S21 phase (deg)")
    phase.set_xlabel("frequency (GHz)")
    figure.suptitle("S21 with the held code, extracted, calibration runs", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "s21_wide.png", dpi=90)
    plt.close(figure)


def least_mu(folder, state):
    """Stability factor at each frequency, least over the held code as extracted and every code
    swept with the cascode-gate inductance."""
    paths = [Path(folder) / f"calibration_sp_wide_{state}.txt"]
    paths += sorted(Path(folder).glob(f"calibration_sp_inductive_wide_code*_{state}.txt"))
    frequency, parameters = measure.read_wrdata(paths[0], 4)
    if len(paths) < 2:
        raise measure.MeasureError(f"{folder}: no sweeps with the cascode-gate inductance")
    least = measure.stability_mu(*parameters)
    for path in paths[1:]:
        other, parameters = measure.read_wrdata(path, 4)
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise measure.MeasureError(f"{path}: not the frequencies of {paths[0].name}")
        least = np.minimum(least, measure.stability_mu(*parameters))
    return frequency / 1e9, least


def stability(run_dir):
    figure, axes = plt.subplots(figsize=(5, 3.5))
    for corner in CORNERS:
        for state in STATES:
            f, mu = least_mu(Path(run_dir) / RUN_PATH / corner, state)
            axes.semilogx(f, mu, color=COLORS[corner], linestyle=STYLES[state], linewidth=1,
                          label=f"{state}, {corner}")
    axes.axhline(1, color="grey", linewidth=0.8)
    axes.set_ylim(0.95, 1.3)
    axes.set_xlim(0.1, 20)
    axes.set_ylabel("mu, least over codes")
    axes.set_xlabel("frequency (GHz)")
    axes.legend(fontsize=7, ncol=2)
    figure.suptitle("Stability factor at codes 0, 8, 15 and the held code, extracted, "
                    "calibration runs", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "stability.png", dpi=90)
    plt.close(figure)


def envelope(t, values, bins=800):
    """Lowest and highest value in each of `bins` equal slices of the record."""
    edges = np.linspace(t[0], t[-1], bins + 1)
    index = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, bins - 1)
    low = np.full(bins, np.inf)
    high = np.full(bins, -np.inf)
    np.minimum.at(low, index, values)
    np.maximum.at(high, index, values)
    filled = np.isfinite(low)
    return 0.5 * (edges[:-1] + edges[1:])[filled], low[filled], high[filled]


def waveform(folder):
    if len(calibration.TRAN_VECTORS) != FIRST_LINE + len(calibration.THERMOMETER):
        raise measure.MeasureError(f"calibration.TRAN_VECTORS has {len(calibration.TRAN_VECTORS)} "
                                   f"vectors, not {FIRST_LINE} and the thermometer lines")
    t, columns = measure.read_wrdata(Path(folder) / "calibration_tran.txt",
                                     len(calibration.TRAN_VECTORS), single_scale=True)
    vdd = columns[SUPPLY][-1]
    code = np.sum(np.array(columns[FIRST_LINE:]) > vdd / 2, axis=0)

    # Each trace is drawn as its range over short slices, because the record holds thousands
    # of tone cycles and the full samples would make a large PNG.
    panels = [("supply (V)", [(columns[SUPPLY], None)]),
              ("ready", [(columns[READY], None)]),
              ("az", [(columns[AZ], None)]),
              ("state", [(columns[LAG_ON], "lag_on"), (columns[LEAD_ON], "lead_on")]),
              ("trial code", [(code, None)]),
              ("rf_out (V)", [(columns[RF_OUT], None)])]
    figure, rows = plt.subplots(len(panels), 1, figsize=(5, 6.5), sharex=True)
    for axes, (label, traces) in zip(rows, panels):
        for number, (values, name) in enumerate(traces):
            x, low, high = envelope(t * 1e6, values)
            axes.fill_between(x, low, high, step="mid", color=f"C{number}", linewidth=0.8,
                              label=name)
        axes.set_ylabel(label, fontsize=8)
        axes.tick_params(labelsize=7)
        if len(traces) > 1:
            axes.legend(fontsize=7, loc="upper left")
    rows[-1].set_xlabel("time (us)")
    figure.suptitle("Calibration transient at tt, extracted blocks and the SAR in d_cosim",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "calibration.png", dpi=90)
    plt.close(figure)


def main(arguments):
    commands = {"s21": s21, "stability": stability, "waveform": waveform}
    if len(arguments) == 3 and arguments[0] == "sparameters":
        sparameters(arguments[1], arguments[2])
    elif len(arguments) >= 2 and arguments[0] == "trim":
        trim(arguments[1:])
    elif len(arguments) == 2 and arguments[0] in commands:
        commands[arguments[0]](arguments[1])
    else:
        sys.exit(USAGE)


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    try:
        main(sys.argv[1:])
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"plots.py: {error}")
