#!/usr/bin/env python3
"""Datasheet plots, written to doc/img by this script.

Usage: python3 doc/plots.py sparameters RUN_FOLDER LABEL, where RUN_FOLDER holds
calibration_sp_held_lag.txt and calibration_sp_held_lead.txt as left by
`signoff sim signoff/gwaps.toml calibration`; or python3 doc/plots.py trim CORNER=FOLDER ...,
where each FOLDER holds model_against_code.csv as left by `signoff sim signoff/gwaps.toml model`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

OUT = Path(__file__).resolve().parent / "img"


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
    figure.suptitle(f"S-parameters with the held code, {label}", fontsize=9)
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
    figure.suptitle("Trim law at 2.4 GHz, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "trim.png", dpi=90)


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    if len(sys.argv) == 4 and sys.argv[1] == "sparameters":
        sparameters(sys.argv[2], sys.argv[3])
    elif len(sys.argv) >= 3 and sys.argv[1] == "trim":
        trim(sys.argv[2:])
    else:
        sys.exit("usage: plots.py sparameters RUN_FOLDER LABEL | plots.py trim CORNER=FOLDER ...")
