import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import gwaps_model as model  # noqa: E402
import model_bench as bench  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = Path(__file__).resolve().parent.parent / "cells"
OMEGA = 2 * math.pi * model.F0
IMAGE = 100.0
THETA = math.pi / 4


def ideal_lag():
    # A 1 mF DC block vanishes at 2.4 GHz and still leaves the nodal matrix well conditioned.
    shunt = math.tan(THETA / 2) / (IMAGE * OMEGA)
    return model.LagNetwork(shunt, IMAGE * math.sin(THETA) / OMEGA, 0.0, shunt, 1e-3)


def ideal_lead():
    series = 1 / (OMEGA * IMAGE * math.tan(THETA / 2))
    return model.LeadNetwork(series, 0.0, IMAGE / (OMEGA * math.sin(THETA)), 0.0, series)


def ideal_chip(gm=0.05, gamma=1.0, ground_l=0.0):
    """Ideal sections, 100 ohm drain loads, matched input and no parasitics.

    The lead amplifier has 428 fingers on at every code, where its gm equals the lag's.
    """
    load = 1 / IMAGE
    on = model.Amplifier(gm, 1.0, load, 0.0, 0.0)
    off = model.Amplifier(0.0, 0.0, load, 0.0, 0.0)
    widths = np.array([347.0, 518.0])
    lead = model.LeadAmplifier(widths, np.ones(2, complex), np.zeros(2), np.zeros(2),
                               np.full(2, 1 / model.Z0, complex), np.zeros(2, complex), load,
                               model.WidthLaw(gm, 428.0, 1.0))
    return model.Gwaps(1 / model.Z0, on, off, off, lead, np.full(16, 428.0),
                       ideal_lag(), ideal_lead(), 0j, gamma, ground_l)


# sections

def test_ideal_lag_section_is_minus_45_degrees():
    s21 = model.s21_between(ideal_lag().abcd(OMEGA), IMAGE)
    assert abs(s21) == pytest.approx(1.0, abs=1e-9)
    assert math.degrees(np.angle(s21)) == pytest.approx(-45.0, abs=1e-6)


def test_ideal_lead_section_is_plus_45_degrees():
    s21 = model.s21_between(ideal_lead().abcd(OMEGA), IMAGE)
    assert abs(s21) == pytest.approx(1.0, abs=1e-9)
    assert math.degrees(np.angle(s21)) == pytest.approx(45.0, abs=1e-6)


def test_abcd_to_y_of_a_series_element():
    y = model.abcd_to_y(model.series(20.0))
    assert np.allclose(y, [[0.05, -0.05], [-0.05, 0.05]])
    with pytest.raises(ValueError):
        model.abcd_to_y(model.shunt(0.01))


def test_coil_loss_at_q_of_10():
    assert model.coil_resistance(5.328e-9) == pytest.approx(8.034, abs=1e-3)


# both states

def test_ideal_chip_gain_and_sign_of_the_phase_step():
    chip = ideal_chip()
    lag = chip.s21("lag", 8)
    lead = chip.s21("lead", 8)
    # 25 ohm times gm, inverted, then each section's own phase
    assert abs(lag) == pytest.approx(1.25, rel=1e-6)
    assert abs(lead) == pytest.approx(1.25, rel=1e-6)
    assert math.degrees(np.angle(lag)) == pytest.approx(135.0, abs=1e-4)
    assert math.degrees(np.angle(lead)) == pytest.approx(-135.0, abs=1e-4)
    assert chip.differential_phase_deg(8) == pytest.approx(90.0, abs=1e-4)


def test_twice_the_gm_is_6_db():
    assert ideal_chip(0.1).gain_db("lag", 8) - ideal_chip(0.05).gain_db("lag", 8) \
        == pytest.approx(20 * math.log10(2), abs=1e-9)
    chip = ideal_chip()
    chip.lead.law.gm_ref *= 2
    assert chip.gain_db("lead", 8) - ideal_chip().gain_db("lead", 8) \
        == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_lead_gain_follows_the_fingers_on():
    chip = ideal_chip()
    chip.on_fingers = np.array([347.0] + [428.0] * 14 + [856.0])
    assert chip.gain_db("lead", 15) - chip.gain_db("lead", 8) \
        == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert chip.gain_db("lead", 0) - chip.gain_db("lead", 8) \
        == pytest.approx(20 * math.log10(347 / 428), abs=1e-9)
    assert chip.gain_db("lag", 15) == pytest.approx(chip.gain_db("lag", 8), abs=1e-12)


def ngspice_values(deck, names):
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    return bench.read_values(result.stdout, names)


def test_ground_inductance_against_ngspice():
    # The same ideal circuit in ngspice, behind 1 nH of ground, far more than the package's,
    # so a sign or a missing return path shows.
    spice = ngspice_values(CASES / "ideal_chip.sp", ("lag_db", "lag_deg", "lead_db", "lead_deg"))
    chip = ideal_chip(ground_l=1e-9)
    assert chip.gain_db("lag", 8) == pytest.approx(spice["lag_db"], abs=1e-4)
    assert chip.gain_db("lead", 8) == pytest.approx(spice["lead_db"], abs=1e-4)
    assert math.degrees(np.angle(chip.s21("lag", 8))) == pytest.approx(spice["lag_deg"], abs=0.01)
    assert math.degrees(np.angle(chip.s21("lead", 8))) == pytest.approx(spice["lead_deg"],
                                                                       abs=0.01)
    # It lifts the lead state and drops the lag state.
    assert spice["lead_db"] - spice["lag_db"] > 0.4


SUPPLY = model.Supply(20e-12, 0.5, 1e-9, 0.2)


def test_supply_against_ngspice():
    # Drain loads on a decoupled vdd behind the package, noise at 290 K.
    names = ("lag_db", "lag_deg", "lead_db", "lead_deg", "lag_noise_total", "lag_noise_circuit")
    spice = ngspice_values(CASES / "ideal_chip_supply.sp", names)
    chip = ideal_chip(gamma=0.0, ground_l=45e-12)
    chip.supply = SUPPLY
    for state in ("lag", "lead"):
        assert chip.gain_db(state, 8) == pytest.approx(spice[f"{state}_db"], abs=1e-4)
        assert math.degrees(np.angle(chip.s21(state, 8))) \
            == pytest.approx(spice[f"{state}_deg"], abs=0.01)
    circuit = spice["lag_noise_circuit"] ** 2
    source = spice["lag_noise_total"] ** 2 - circuit
    parts = chip.noise_parts("lag", 8, model.T_SOURCE)
    assert sum(parts.values()) == pytest.approx(circuit / source, rel=1e-4)
    assert parts["supply"] > 1e-3

    # The same chip on a vdd at its ground is 0.3 dB off.
    chip.supply = None
    assert abs(chip.gain_db("lag", 8) - spice["lag_db"]) > 0.3


def supply_pull(decoupling):
    """Relative change of S21 and change of noise figure in both states against a grounded vdd."""
    chip, grounded = ideal_chip(ground_l=45e-12), ideal_chip(ground_l=45e-12)
    chip.supply = model.Supply(decoupling, 0.0, 1.0, 0.0)
    return [(abs(chip.s21(state, 8) / grounded.s21(state, 8) - 1),
             abs(chip.noise_figure_db(state, 8, model.T_SOURCE)
                 - grounded.noise_figure_db(state, 8, model.T_SOURCE)))
            for state in ("lag", "lead")]


def test_a_stiff_supply_is_no_supply():
    # 1 mF beside loads of 0.01 to 0.02 S is a condition number of about 4e9, so rounding stays
    # near 1e-9 on any LAPACK build. A 1 F decoupling reached 1.4e-6 on some hosts.
    for s21_change, nf_change in supply_pull(1e-3):
        assert s21_change < 1e-6
        assert nf_change < 1e-6


def test_the_supply_pull_falls_as_the_decoupling_grows():
    # The decoupling's reactance is in series with the supply's path, so the pull goes as 1/C.
    loose, stiff = supply_pull(1e-9), supply_pull(1e-6)
    for (s21_loose, nf_loose), (s21_stiff, nf_stiff) in zip(loose, stiff):
        assert s21_loose == pytest.approx(7.4e-4, rel=0.05)
        assert s21_loose / s21_stiff == pytest.approx(1000, rel=0.02)
        assert nf_loose / nf_stiff == pytest.approx(1000, rel=0.02)


def test_a_vanishing_ground_inductance_is_no_inductance():
    # 0.1 fH is 1.5 uohm at 2.4 GHz, which keeps the ground node's condition number near 1e7.
    chip, grounded = ideal_chip(ground_l=1e-16), ideal_chip()
    for state in ("lag", "lead"):
        assert chip.s21(state, 8) == pytest.approx(grounded.s21(state, 8), rel=1e-6)
        assert chip.noise_figure_db(state, 8, model.T_SOURCE) \
            == pytest.approx(grounded.noise_figure_db(state, 8, model.T_SOURCE), abs=1e-6)


def test_noise_parts_of_the_ideal_chip():
    # Matched input, both drains seen as 25 ohm at the junction, source and circuit at 290 K.
    parts = ideal_chip(gamma=1.5).noise_parts("lag", 8, model.T_SOURCE)
    assert parts["termination"] == pytest.approx(1.0, rel=1e-6)
    assert parts["load_on"] == pytest.approx(0.32, rel=1e-6)
    assert parts["load_off"] == pytest.approx(0.32, rel=1e-6)
    assert parts["device"] == pytest.approx(1.6 * 1.5, rel=1e-6)
    assert parts["coils"] == pytest.approx(0.0, abs=1e-12)
    nf = ideal_chip(gamma=1.5).noise_figure_db("lag", 8, model.T_SOURCE)
    assert nf == pytest.approx(10 * math.log10(1 + 1 + 0.64 + 2.4), abs=1e-6)


def test_coil_loss_adds_noise():
    chip = ideal_chip()
    chip.lag_network.resistance = model.coil_resistance(chip.lag_network.inductance)
    assert chip.noise_parts("lag", 8, model.T_SOURCE)["coils"] > 0.01


def test_input_coil_tunes_out_the_gates():
    # 0.5 pF of gate at the input detunes it, and a lossless coil resonant with it restores the
    # ideal chip exactly.
    gate = 1j * OMEGA * 0.5e-12
    chip = ideal_chip()
    chip.lag_input_y += gate
    detuned = chip.s21("lag", 8)
    chip.input_l = 1 / (OMEGA ** 2 * 0.5e-12)
    assert abs(detuned - ideal_chip().s21("lag", 8)) > 0.05
    assert chip.s21("lag", 8) == pytest.approx(ideal_chip().s21("lag", 8), rel=1e-9)


def test_input_coil_loss_adds_noise():
    chip = ideal_chip()
    chip.input_l = 3.4e-9
    lossless = chip.noise_parts("lag", 8, model.T_SOURCE)["coils"]
    chip.input_r = model.coil_resistance(chip.input_l)
    assert lossless == pytest.approx(0.0, abs=1e-12)
    assert chip.noise_parts("lag", 8, model.T_SOURCE)["coils"] > 0.01


def test_unknown_state_fails():
    with pytest.raises(ValueError):
        ideal_chip().s21("both", 8)


# width law

def test_width_law_through_proportional_points():
    fingers = np.array([347.0, 428.0, 518.0])
    law = model.WidthLaw.fit(fingers, 0.05 * fingers / 428.0)
    assert law.exponent == pytest.approx(1.0, abs=1e-9)
    assert law(856.0) == pytest.approx(0.1, rel=1e-9)


def test_width_law_exponent_below_one():
    fingers = np.array([347.0, 428.0, 518.0])
    law = model.WidthLaw.fit(fingers, 0.05 * np.sqrt(fingers / 428.0))
    assert law.exponent == pytest.approx(0.5, abs=1e-9)
    assert law(4 * 428.0) == pytest.approx(0.1, rel=1e-9)


def test_width_law_needs_two_widths():
    with pytest.raises(ValueError):
        model.WidthLaw.fit([428.0, 0.0], [0.05, 0.04])
    with pytest.raises(ValueError):
        model.WidthLaw.fit([428.0, 428.0], [0.05, 0.051])
    with pytest.raises(ValueError):
        model.WidthLaw.fit([428.0], [0.05])


# bench helpers

def test_spice_numbers():
    assert bench.spice_number("5.328n") == pytest.approx(5.328e-9)
    assert bench.spice_number("10f") == pytest.approx(1e-14)
    assert bench.spice_number("2Meg") == pytest.approx(2e6)
    assert bench.spice_number("13.445") == pytest.approx(13.445)
    for garbled in ("", "n5", "1.2.3", "abc"):
        with pytest.raises(bench.BenchError):
            bench.spice_number(garbled)


TOP_TEXT = """* top
llag lag_a lag_coil 5.328n
rlag lag_coil lag_b 8.034
cw_lag_a lag_a vss 10f  ; wire
"""


def test_element_values():
    values = bench.element_values(TOP_TEXT, ("llag", "rlag", "cw_lag_a"))
    assert values == pytest.approx({"llag": 5.328e-9, "rlag": 8.034, "cw_lag_a": 1e-14})


PACKAGE_TEXT = """.subckt package supply board vdd vss ground=45p
lsup supply vdd 1n
lgnd vss board {ground}
.ends package
"""


def test_element_value_from_a_parameter_default():
    assert bench.element_values(PACKAGE_TEXT, ("lsup", "lgnd")) \
        == pytest.approx({"lsup": 1e-9, "lgnd": 45e-12})
    with pytest.raises(bench.BenchError):
        bench.element_values(PACKAGE_TEXT.replace(" ground=45p", ""), ("lgnd",))


def test_element_values_missing_twice_or_garbled():
    with pytest.raises(bench.BenchError):
        bench.element_values(TOP_TEXT, ("llag", "llead"))
    with pytest.raises(bench.BenchError):
        bench.element_values(TOP_TEXT + "llag a b 1n\n", ("llag",))
    with pytest.raises(bench.BenchError):
        bench.element_values(TOP_TEXT.replace("8.034", "eight"), ("rlag",))


def test_read_values():
    text = "Circuit: x\nlag_gate_up = 0.81\nnoise = 1e-9\nother line\n"
    assert bench.read_values(text, ("lag_gate_up", "noise")) == {"lag_gate_up": 0.81,
                                                                 "noise": 1e-9}


@pytest.mark.parametrize("text", ["lag_gate_up = 0.81\n",
                                  "lag_gate_up = 0.81\nnoise = $&density\n",
                                  "lag_gate_up = 0.81\nnoise = nan\n",
                                  "lag_gate_up = 0.81\nnoise = 1\nnoise = 2\n"])
def test_read_values_missing_or_garbled(text):
    with pytest.raises(bench.BenchError):
        bench.read_values(text, ("lag_gate_up", "noise"))


BIAS_LOG = """Circuit: * GWAPS bias currents
ib_lag = 2.497e-04
ib_lead = 2.503e-04
ib_det = 1.002e-05
ib_cmp = 2.004e-05
"""


def test_bias_currents():
    currents = bench.bias_currents(BIAS_LOG)
    assert currents["ib_lead"] == pytest.approx(250.3e-6)
    assert currents["ib_lag"] == pytest.approx(249.7e-6)


def test_bias_currents_missing_or_reversed():
    with pytest.raises(bench.BenchError):
        bench.bias_currents(BIAS_LOG.replace("ib_det = 1.002e-05\n", ""))
    with pytest.raises(bench.BenchError):
        bench.bias_currents(BIAS_LOG.replace("ib_lead = 2.503e-04", "ib_lead = -2.503e-04"))


# lead amplifier's fingers

EXTRACTED_SLICES = (CASES / "lead_slices_extracted.spice").read_text()


def test_on_fingers_from_the_extraction():
    fingers = bench.on_fingers(EXTRACTED_SLICES, slices=3)
    assert list(fingers) == [340 + 6, 355, 365, 376]


def test_schematic_names_count_alike():
    lines = bench.subcircuit((CASES / "lead_slices.sp").read_text(), "lead_test")
    counts = bench.finger_counts(lines, "gate", ["mid", "midh", "mid0", "mid1", "mid2"])
    assert counts == {"mid": 340, "midh": 6, "mid0": 9, "mid1": 10, "mid2": 11}


def test_on_fingers_of_the_core_grow_by_each_slice():
    fingers = bench.on_fingers((CELLS / "core.sp").read_text())
    assert len(fingers) == 16
    assert np.all(np.diff(fingers) > 0)


def test_fingers_multiply_nf_by_m():
    lines = ["X1 mid gate vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 m=3",
             "X2 vss gate mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=5 mult=5"]
    assert bench.finger_counts(lines, "gate", ["mid"]) == {"mid": 11}


@pytest.mark.parametrize("edit", [("m=10 ", "m=ten "), ("m=10 mult=10", ""),
                                  ("m=11 ", "m=0 "), ("m=9 ", "m=9 m=9 "),
                                  ("mid_lead2 gate", "mid_lead5 gate"),
                                  ("X30 mid_leadh gate_lead", "X30 mid_leadh gate_lag"),
                                  (".subckt core", ".subckt core_test"),
                                  (".ends core", "* end")])
def test_on_fingers_missing_or_garbled(edit):
    with pytest.raises(bench.BenchError):
        bench.on_fingers(EXTRACTED_SLICES.replace(*edit), slices=3)


def test_on_fingers_slice_missing_or_core_twice():
    with pytest.raises(bench.BenchError):
        bench.on_fingers(EXTRACTED_SLICES, slices=4)
    core = EXTRACTED_SLICES[EXTRACTED_SLICES.index(".subckt core"):]
    with pytest.raises(bench.BenchError):
        bench.on_fingers(EXTRACTED_SLICES + core, slices=3)


# decks

def subcircuit_ports(path, name):
    text = path.read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE)
    return match.group(1).split()


def instance_nodes(deck, instance):
    line = next(line for line in deck.splitlines() if line.startswith(instance + " "))
    return line.split()[1:-1]


@pytest.mark.parametrize("deck", [
    bench.bias_deck("header.spice", "cells.spice", 1.8, {"rlag": 8.0, "rlead": 13.0}),
    bench.core_deck("header.spice", "cells.spice", 1.8,
                    dict.fromkeys(bench.BIAS_NAMES, 1e-4))])
def test_decks_place_the_core_and_dac_with_every_port(deck):
    for instance, cell in (("xcore", "core"), ("xdac", "trim_dac")):
        nodes = instance_nodes(deck, instance)
        assert len(nodes) == len(subcircuit_ports(CELLS / f"{cell}.sp", cell))
    assert instance_nodes(deck, "xcore")[9:26] == instance_nodes(deck, "xdac")[16:33]


def test_transistor_deck_places_the_package():
    deck = bench.transistor_deck("header.spice", "cells.spice", 1.8)
    assert "xpackage board_supply 0 vdd vss package" in deck
    assert instance_nodes(deck, "xchip")[-2:] == ["vdd", "vss"]


def test_transistor_deck_runs_every_code_in_both_states():
    deck = bench.transistor_deck("header.spice", "cells.spice", 1.8)
    files = re.findall(r"^wrdata (\S+) s_2_1$", deck, re.MULTILINE)
    assert sorted(files) == sorted(f"transistor_{state}{code}.txt" for code in range(16)
                                   for state in ("lag", "lead"))
    assert deck.count("sp lin 3 2.3e+09 2.5e+09") == 32
    assert bench.HELD_OUT == (1, 2, 3, 4, 5, 6, 7, 9, 10, 11, 12, 13, 14)


@pytest.mark.parametrize("celsius, dtemp", [(27.0, "-10.1500"), (-40.0, "56.8500")])
def test_noise_deck_holds_the_source_at_290_k_in_both_states(celsius, dtemp):
    deck = bench.transistor_noise_deck("header.spice", "cells.spice", 1.8, celsius + 273.15)
    assert f"rsource tone rf_in 50 dtemp={dtemp}" in deck
    assert "rload rf_out 0 50 noisy=0" in deck
    assert re.findall(r"alterparam lag_level=(\d)", deck) == ["1", "0"]
    assert 'echo "transistor_nf_lag_db = $&nf"' in deck
    assert 'echo "transistor_nf_lead_db = $&nf"' in deck
    assert "option sparse" in deck and "klu" not in deck


def test_core_deck_measures_the_decoupling_once():
    deck = bench.core_deck("header.spice", "cells.spice", 1.8,
                           dict.fromkeys(bench.BIAS_NAMES, 1e-4))
    assert deck.count("wrdata core_decoupling.txt i(vpdec)") == 1
    assert "xdecoupling decoupling_top 0 decoupling" in deck
    assert deck.count("wrdata core_damper.txt i(vpdamp)") == 1
    assert "xdamper damper_top 0 output_damper" in deck


def column_file(path, frequency):
    rows = [" ".join(f"{f} {-(k + 1) * 1e-3} {k * 1e-4}" for k in range(len(bench.ROWS)))
            for f in frequency]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_column(tmp_path):
    grid = np.linspace(bench.FIT_START, bench.FIT_STOP, bench.FIT_POINTS)
    frequency, rows = bench.read_column(column_file(tmp_path / "column.txt", grid))
    assert rows["rf_in"][0] == pytest.approx(1e-3)
    assert rows["detector"][0] == pytest.approx(6e-3 - 5e-4j)


def test_read_column_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_column(column_file(tmp_path / "grid.txt", np.linspace(1e9, 2e9, 9)))
    grid = np.linspace(bench.FIT_START, bench.FIT_STOP, bench.FIT_POINTS)
    garbled = column_file(tmp_path / "garbled.txt", grid)
    garbled.write_text(garbled.read_text().replace(" ", " x", 1))
    with pytest.raises(measure.MeasureError):
        bench.read_column(garbled)


def test_lead_network_fit_recovers_its_elements():
    frequency = np.linspace(bench.FIT_START, bench.FIT_STOP, bench.FIT_POINTS)
    omega = 2 * np.pi * frequency
    c_1, c_m, load_g, c_d = 2.3e-12, 20e-15, 10e-3, 0.15e-12
    drain = load_g + 1j * omega * c_d
    admittance = 1j * omega * c_m + 1j * omega * c_1 * drain / (1j * omega * c_1 + drain)
    fitted_c_1, fitted_c_m = bench.fit_lead_network(frequency, admittance, load_g)
    assert fitted_c_1 == pytest.approx(c_1, rel=1e-6)
    assert fitted_c_m == pytest.approx(c_m, rel=1e-4)
    at_f0 = admittance[frequency == model.F0][0]
    assert bench.lead_drain(at_f0, c_1, c_m) == pytest.approx(load_g + 1j * bench.OMEGA * c_d)


def decoupling_file(path, capacitance, resistance, grid=None):
    grid = np.linspace(bench.FIT_START, bench.FIT_STOP, bench.FIT_POINTS) if grid is None else grid
    current = -1 / (resistance + 1 / (2j * np.pi * grid * capacitance))
    path.write_text("".join(f"{f} {i.real} {i.imag}\n" for f, i in zip(grid, current)))
    return path


def test_decoupling(tmp_path):
    capacitance, resistance = bench.decoupling(decoupling_file(tmp_path / "c.txt", 80e-12, 0.1))
    assert capacitance == pytest.approx(80e-12, rel=1e-9)
    assert resistance == pytest.approx(0.1, rel=1e-6)
    assert bench.decoupling(decoupling_file(tmp_path / "c.txt", 80e-12, 0.0))[1] == 0.0


def test_decoupling_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.decoupling(decoupling_file(tmp_path / "c.txt", -1e-9, 0.1))
    with pytest.raises(bench.BenchError):
        bench.decoupling(decoupling_file(tmp_path / "c.txt", 80e-12, -0.1))
    with pytest.raises(bench.BenchError):
        bench.decoupling(decoupling_file(tmp_path / "c.txt", 80e-12, 0.1,
                                         np.linspace(1e9, 2e9, bench.FIT_POINTS)))
    garbled = decoupling_file(tmp_path / "c.txt", 80e-12, 0.1)
    garbled.write_text(garbled.read_text().replace(" ", " x", 1))
    with pytest.raises(measure.MeasureError):
        bench.decoupling(garbled)


def test_damper(tmp_path):
    # 92 ohm and 0.12 pF read back as their admittance at F0
    path = decoupling_file(tmp_path / "d.txt", 0.12e-12, 92.0)
    expected = 1 / (92.0 + 1 / (1j * bench.OMEGA * 0.12e-12))
    assert bench.damper(path) == pytest.approx(expected, rel=1e-9)


def test_damper_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.damper(decoupling_file(tmp_path / "d.txt", 0.12e-12, -92.0))
    with pytest.raises(bench.BenchError):
        bench.damper(decoupling_file(tmp_path / "d.txt", 0.12e-12, 92.0,
                                     np.linspace(1e9, 2e9, bench.FIT_POINTS)))


def test_gain_error_both_orders():
    assert bench.gain_error_db([0.5, -1.2], [0.52, -1.1]) == pytest.approx(0.1)
    assert bench.gain_error_db([-1.2, 0.5], [-1.1, 0.52]) == pytest.approx(0.1)
    assert bench.gain_error_db([1.0], [1.25]) == pytest.approx(0.25)
    with pytest.raises(bench.BenchError):
        bench.gain_error_db([], [])
    with pytest.raises(bench.BenchError):
        bench.gain_error_db([0.5, 0.6], [0.5])
    with pytest.raises(measure.MeasureError):
        bench.gain_error_db([0.5, math.nan], [0.5, 0.6])


def test_phase_error_both_orders_and_wrap():
    assert bench.phase_error_deg([88.0, 90.0], [89.0, 93.0]) == pytest.approx(3.0)
    assert bench.phase_error_deg([90.0, 88.0], [93.0, 89.0]) == pytest.approx(3.0)
    assert bench.phase_error_deg([179.0], [-179.0]) == pytest.approx(2.0)
    with pytest.raises(bench.BenchError):
        bench.phase_error_deg([], [])
    with pytest.raises(bench.BenchError):
        bench.phase_error_deg([90.0, 91.0], [90.0])


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_ngspice("* broken\nx1 a 0 nosuch\n.control\nop\n.endc\n.end\n", tmp_path,
                          "broken")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
