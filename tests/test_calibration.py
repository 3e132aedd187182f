from pathlib import Path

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


def point_levels(deck, band_file, state):
    """The alterparam levels set before a point's band sweep, by name."""
    lines = deck.splitlines()
    end = lines.index(f"wrdata {band_file}_{state}.txt s_1_1 s_2_1 s_1_2 s_2_2")
    start = max(k for k in range(end) if lines[k].startswith("wrdata") or k == 0)
    return dict(line.split()[1].split("=") for line in lines[start:end]
                if line.startswith("alterparam"))


def test_sp_deck_sets_the_code_and_half_cell():
    # The logic drives the trim lines inverted, through inv_1 cells, so code 5 is t0 to t4 at 0 V.
    deck = calibration.sp_deck("header.spice", "cells.spice", 1.8,
                               [(5, True, "five", None), (8, False, "eight", "eight_wide")])
    levels = point_levels(deck, "five", "lead")
    assert levels["t4_level"] == "0.0" and levels["t5_level"] == "1.8"
    assert levels["half_level"] == "0.0"
    assert levels["lead_on_level"] == "1.8" and levels["lag_on_level"] == "0.0"
    assert "vd_t4 d_t4_n 0 {t4_level}" in deck and "vd_half d_half_n 0 {half_level}" in deck
    assert "vd_az d_az 0 {az_level}" in deck
    levels = point_levels(deck, "eight", "lag")
    assert levels["t7_level"] == "0.0" and levels["t8_level"] == "1.8"
    assert levels["half_level"] == "1.8" and levels["ready_level"] == "1.8"
    assert levels["lag_on_level"] == "1.8" and levels["lead_on_level"] == "0.0"


def test_sp_deck_sweeps_wide_only_where_asked():
    deck = calibration.sp_deck("header.spice", "cells.spice", 1.8,
                               [(5, True, "five", None), (8, False, "eight", "eight_wide")])
    assert deck.count(f"sp {calibration.WIDE_SWEEP}") == 2
    assert "wrdata eight_wide_lead.txt s_1_1 s_2_1 s_1_2 s_2_2" in deck
    assert "five_wide" not in deck
    assert deck.count("sp lin 21 2.3g 2.5g") == 4


def test_sp_points_cover_the_held_code_and_its_neighbours(tmp_path):
    points = calibration.sp_points(tmp_path, 9)
    assert [(code, half) for code, half, _, _ in points] == [
        (8, True), (9, True), (10, True), (8, False)]
    wide = [(code, wide_file) for code, _, _, wide_file in points if wide_file is not None]
    assert wide == [(9, tmp_path / "calibration_sp_wide")]
    assert points[1][2] == tmp_path / "calibration_sp_held"
    assert [code for code, half, _, _ in calibration.sp_points(tmp_path, 15) if half] == [14, 15]
    assert [code for code, half, _, _ in calibration.sp_points(tmp_path, 0) if half] == [0, 1]
    assert all(wide is None for _, _, _, wide in calibration.sp_points(tmp_path, 9, wide=False))


def test_stability_points_are_the_held_code_and_both_ends_and_midscale(tmp_path):
    points = calibration.stability_points(tmp_path, 9)
    assert [code for code, _, _, _ in points] == [0, 8, 9, 15]
    assert all(half and wide is not None for _, half, _, wide in points)
    assert [code for code, _, _, _ in calibration.stability_points(tmp_path, 15)] == [0, 8, 15]


def test_logic_nets_match_the_driver_cells():
    io = (Path(__file__).resolve().parent.parent / "rtl" / "cal_sar_io.sp").read_text()
    drivers = {fields[1]: fields[-1] for fields in (line.split(";")[0].split()
               for line in io.splitlines() if line.startswith("x"))}
    for name in calibration.LOGIC_OUT:
        cell = "inv_1" if name in calibration.INVERTED else "buf_"
        assert cell in drivers[calibration.logic_net(name)], name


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

def test_fine_spans_cover_the_windows_and_the_decisions():
    spans = calibration.fine_spans()
    assert len(spans) == 2 * calibration.STEPS + 2
    for start, stop in (calibration.LAG_WINDOW, calibration.LEAD_WINDOW):
        assert any(low <= start - calibration.FINE_LEAD_S + 1e-15 and high >= stop
                   for low, high in spans)
    for edge in calibration.decision_times():
        assert any(low <= edge - calibration.DECISION_LEAD_S + 1e-15 and high > edge
                   for low, high in spans)
    # from sel_lead to the end of the lead window, for the switching time
    assert any(low < calibration.SELECT_AT_S and high >= calibration.LEAD_WINDOW[1]
               for low, high in spans)


def test_fine_envelope_is_one_only_inside_the_spans():
    text = calibration.fine_envelope().replace("+", " ").split()
    times = np.array([float(x) for x in text[0::2]])
    levels = np.array([float(x) for x in text[1::2]])
    assert np.all(np.diff(times) > 0)
    for start, stop in calibration.fine_spans():
        middle = (start + stop) / 2
        assert np.interp(middle, times, levels) == 1
    # halfway between the first decision span and the second the pacing tone is off
    first, second = sorted(calibration.fine_spans())[:2]
    assert np.interp((first[1] + second[0]) / 2, times, levels) == 0


def instances(netlist, subcircuit=None):
    """Cell names of the x instances of a netlist, or of one of its subcircuits, in order."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if subcircuit is not None:
        first = next(k for k, line in enumerate(lines)
                     if line.split()[:2] == [".subckt", subcircuit])
        last = next(k for k in range(first, len(lines)) if lines[k].startswith(".ends"))
        lines = lines[first + 1:last]
    return [[field for field in line.split() if "=" not in field][-1]
            for line in lines if line.lower().startswith("x")]


def test_the_transient_places_the_top_level_with_its_pins():
    tran = calibration.tran_deck("header.spice", "cells.spice", 1.8, "tran.txt")
    assert "xpackage vsrc 0 vdd vss package" in tran
    assert "xgwaps rf_in rf_out vdd vss clk rst_n sel_lead ready gwaps supply=1.8" in tran
    assert "d_cosim" not in tran
    assert calibration.STEP_S < calibration.COARSE_STEP_S
    assert f"0 {calibration.COARSE_STEP_S}" in tran


def test_the_sp_deck_places_the_blocks_in_the_top_level_order():
    # Same devices in the same order, so a mismatch sample draws alike in both decks.
    top = (Path(__file__).resolve().parent.parent / "cells" / "gwaps.sp").read_text()
    order = instances(top, "gwaps")
    assert order == ["gwaps_analog", "cal_sar_io"]
    sp = calibration.sp_deck("header.spice", "cells.spice", 1.8, [(8, False, "out", None)])
    assert instances(sp) == ["package"] + order
    assert "xpackage vsrc 0 vdd vss package" in sp


def test_tran_deck_restores_trtol_before_the_run():
    # ngspice reads xtrtol when the analysis starts, so a later line has no effect.
    tran = calibration.tran_deck("header.spice", "cells.spice", 1.8, "tran.txt")
    lines = tran.splitlines()
    run = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert "set xtrtol=7" in lines[:run]


def test_directed_edges_pick_one_direction():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    v = [0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 0.0]
    assert calibration.directed_edges(t, v, 0.5, rising=True) == pytest.approx([0.5, 4.5])
    assert calibration.directed_edges(t, v, 0.5, rising=False) == pytest.approx([2.5, 5.5])


def test_decision_times_follow_the_sar():
    times = calibration.decision_times()
    assert len(times) == 2 * calibration.STEPS
    # the first auto-zero opens at edge 24 and the first latch fires five cycles later
    assert times[0] == pytest.approx(960e-9)
    assert times[1] == pytest.approx(1160e-9)
    assert times[2] - times[0] == pytest.approx(400e-9)


NETLIST = """.subckt core rf_in lag_a vcas vss
X1 mid_lead vcas drain_lead vss sky130_fd_pr__nfet_01v8 w=142.8 l=0.15 nf=170
X17 lag_a vcas mid_lag vss sky130_fd_pr__nfet_01v8 w=179.76 l=0.15 nf=214
X45 rep_lead vcas ib_lead vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 nf=11
X164 vcas vss sky130_fd_pr__cap_mim_m3_1 l=40 w=40
X165 vcas rf_in sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends
.subckt other vcas vss
X1 vcas vss sky130_fd_pr__cap_mim_m3_1 l=40 w=40
.ends
"""


def test_cascode_gate_inductance_sits_between_the_gates_and_their_bypass():
    text = calibration.with_cascode_gate_inductance(NETLIST, 2e-11, 8e-11)
    lines = text.splitlines()
    assert "X1 mid_lead vcas_gates drain_lead vss" in lines[1]
    assert "X17 lag_a vcas_gates mid_lag vss" in lines[2]
    assert "X45 rep_lead vcas ib_lead vss" in lines[3]
    assert lines[4] == "X164 vcas_bypass vss sky130_fd_pr__cap_mim_m3_1 l=40 w=40"
    assert lines[5] == "lcascode_riser vcas vcas_bypass 2e-11"
    assert lines[6] == "lcascode_gates vcas vcas_gates 8e-11"
    assert "X165 vcas rf_in" in text and "X1 vcas vss" in text


@pytest.mark.parametrize("netlist", [NETLIST.replace("X164 vcas vss", "X164 vcas vdd"),
                                     NETLIST.replace("X165 vcas rf_in", "X165 vcas vss"),
                                     NETLIST.replace("X17 lag_a vcas", "X17 lag_b vcas"),
                                     NETLIST.replace("X45 rep_lead vcas ib_lead",
                                                     "X45 rep_lead vcas lag_a"),
                                     NETLIST.replace(".subckt core", ".subckt core_copy")])
def test_cascode_gate_bypass_or_cascodes_missing_or_twice(netlist):
    with pytest.raises(measure.MeasureError):
        calibration.with_cascode_gate_inductance(netlist)
