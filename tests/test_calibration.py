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
