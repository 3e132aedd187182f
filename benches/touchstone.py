#!/usr/bin/env python3
"""Touchstone files of both states with the held trim code, from calibration runs."""

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
STATES = ["lag", "lead"]
RUN_PATH = Path("spec") / "calibration"


def network(path, corner, state):
    """A two-port from one wide sweep of the calibration bench."""
    frequency, (s11, s21, s12, s22) = measure.read_wrdata(path, 4)
    if not np.iscomplexobj(s21):
        raise measure.MeasureError(f"{path}: the S-parameters are not complex")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"{path}: the frequencies do not rise")
    s = np.empty((frequency.size, 2, 2), complex)
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 0] = s21
    s[:, 1, 1] = s22
    comment = (f"GWAPS {state} state with the held trim code at {corner}, "
               f"written by benches/touchstone.py from {Path(path).name}")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50,
                        name=f"gwaps_{corner}_{state}", comments=comment)


def wide_path(runs, corner, state):
    """One corner's wide sweep in the --out folder of the calibration runs."""
    return Path(runs) / RUN_PATH / corner / f"calibration_sp_wide_{state}.txt"


def convert(runs, out, corners=CORNERS):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        for state in STATES:
            source = wide_path(runs, corner, state)
            target = out / f"gwaps_{corner}_{state}.s2p"
            network(source, corner, state).write_touchstone(target, skrf_comment=False,
                                                           form="ri")
            written.append(target)
    return written


def main():
    parser = argparse.ArgumentParser(
        description="Write gwaps_CORNER_STATE.s2p from RUNS/spec/calibration/CORNER/"
                    "calibration_sp_wide_STATE.txt, as left by `signoff sim "
                    "signoff/gwaps.toml calibration --out RUNS`.")
    parser.add_argument("runs", help="the --out folder of the calibration runs")
    parser.add_argument("out", help="folder for the Touchstone files")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="comma-separated corners (default: %(default)s)")
    args = parser.parse_args()
    try:
        for path in convert(args.runs, args.out, args.corners.split(",")):
            print(path)
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"touchstone: {error}")


if __name__ == "__main__":
    main()
