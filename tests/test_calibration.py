import numpy as np
import pytest

import calibration
import measure


LOG = """
No. of Data Rows : 141091
t0_end              =  1.799213e+00
t1_end              =  2.100000e-04
Error: measure  t2_end  find(AT) : out of interval
"""


def test_source_amplitude_makes_minus_15_dbm():
    # -15 dBm into 50 ohm is 56.2 mV peak, so the open-circuit source is twice that
    assert calibration.source_amplitude() == pytest.approx(0.11247, rel=1e-3)


def test_parse_meas():
    assert calibration.parse_meas(LOG, "t0_end") == pytest.approx(1.799213)
    assert calibration.parse_meas(LOG, "t1_end") == pytest.approx(2.1e-4)


def test_parse_meas_failed_or_missing():
    with pytest.raises(measure.MeasureError):
        calibration.parse_meas(LOG, "t2_end")
    with pytest.raises(measure.MeasureError):
        calibration.parse_meas(LOG, "t14_end")


def test_parse_meas_garbled():
    with pytest.raises(measure.MeasureError):
        calibration.parse_meas("t0_end = 1.8e+0x", "t0_end")


def test_sp_deck_sets_the_code_and_half_cell():
    deck = calibration.sp_deck("header.spice", "cells.spice", 1.8, "out", 5, True)
    assert "t4_level=1.8" in deck and "t5_level=0.0" in deck
    assert "half_level=1.8" in deck
    deck = calibration.sp_deck("header.spice", "cells.spice", 1.8, "out", 8, False)
    assert "t7_level=1.8" in deck and "t8_level=0.0" in deck
    assert "half_level=0.0" in deck


# simulator log

def test_run_ngspice_fails_on_an_error_line(tmp_path):
    # ngspice exits 0 after a failed measure, so only the log shows it.
    deck = tmp_path / "late.sp"
    deck.write_text("* failed measure\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\n"
                    "tran 1n 10n\nmeas tran late find v(a) at=50n\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="late"):
        calibration.run_ngspice(deck, tmp_path / "late.log")


def test_run_ngspice_passes_a_clean_run(tmp_path):
    deck = tmp_path / "clean.sp"
    deck.write_text("* clean run\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\n"
                    "tran 1n 10n\nmeas tran early find v(a) at=5n\n.endc\n.end\n")
    log = calibration.run_ngspice(deck, tmp_path / "clean.log")
    assert calibration.parse_meas(log, "early") == pytest.approx(1.0)


# decks

def test_fine_grid_covers_both_windows_at_the_fine_step():
    grid = np.array(calibration.fine_grid())
    for start, stop in (calibration.LAG_WINDOW, calibration.LEAD_WINDOW):
        inside = grid[(grid >= start - calibration.FINE_LEAD_S - 1e-15) & (grid <= stop + 1e-15)]
        assert inside[0] == pytest.approx(start - calibration.FINE_LEAD_S, abs=1e-15)
        assert inside[-1] == pytest.approx(stop, abs=1e-15)
        assert np.diff(inside) == pytest.approx(calibration.STEP_S, abs=1e-16)
    assert np.all(np.diff(grid) > 0)


def test_both_decks_place_the_chip_behind_the_package():
    chip = calibration.chip(1.8, "dc 1.8")
    assert "xpackage vsrc 0 vdd vss package" in chip
    assert " vdd vss gwaps" in chip and " vdd vss cal_sar_io" in chip
    tran = calibration.tran_deck("header.spice", "cells.spice", 1.8, "tran.txt")
    sp = calibration.sp_deck("header.spice", "cells.spice", 1.8, "out", 8, False)
    # Same devices in the same order, so a mismatch sample draws alike in both.
    assert calibration.chip(1.8, "X") in tran.replace("dc 0 pwl(0 0 1e-07 1.8)", "X")
    assert calibration.chip(1.8, "X") in sp.replace("dc 1.8", "X", 1)
    assert calibration.STEP_S < calibration.COARSE_STEP_S
    assert f"0 {calibration.COARSE_STEP_S}" in tran
