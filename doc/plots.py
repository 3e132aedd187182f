#!/usr/bin/env python3
"""Datasheet plots from a calibration run's S-parameter files.

Usage: python3 doc/plots.py RUN_FOLDER, where RUN_FOLDER holds calibration_sp_held_lag.txt and
calibration_sp_held_lead.txt, as left by `signoff sim signoff/gwaps.toml calibration`. The PNG
files in doc/img are written by this script.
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


def main(folder, label):
    OUT.mkdir(exist_ok=True)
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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUN_FOLDER LABEL")
    main(sys.argv[1], sys.argv[2])
