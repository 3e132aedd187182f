import math
from pathlib import Path

import numpy as np
import pytest

import measure


def uneven_grid(start, stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    grid = np.concatenate([[0.0], np.cumsum(steps)])
    return start + (stop - start) * grid / grid[-1]


# tone phasor

def test_tone_phasor_amplitude_and_phase():
    f = 2.4e9
    t = uneven_grid(0, 50e-9, 40000)
    v = 0.2 * np.cos(2 * math.pi * f * t + math.radians(30)) + 0.7
    phasor = measure.tone_phasor(t, v, f, 10e-9, 50e-9)
    assert abs(phasor) == pytest.approx(0.2, rel=0.01)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30, abs=0.5)


def test_tone_phasor_needs_whole_cycles():
    t = np.linspace(0, 50e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(t, np.zeros_like(t), 2.4e9, 10e-9, 10.2e-9)


def test_tone_phasor_window_outside_record():
    t = np.linspace(0, 20e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(t, np.zeros_like(t), 2.4e9, 10e-9, 50e-9)


# phase step

def test_phase_step_sign_and_order():
    lead = np.exp(1j * math.radians(100))
    lag = np.exp(1j * math.radians(10))
    assert measure.phase_step_deg(lead, lag) == pytest.approx(90)
    assert measure.phase_step_deg(lag, lead) == pytest.approx(-90)


def test_phase_step_wraps():
    lead = np.exp(1j * math.radians(170))
    lag = np.exp(1j * math.radians(-170))
    assert measure.phase_step_deg(lead, lag) == pytest.approx(-20)
    assert measure.wrap_degrees(-180) == 180
    assert measure.wrap_degrees(540) == 180


def test_phase_step_of_zero_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_step_deg(0j, 1 + 0j)


# phase settling

def stepped_tone(phase_deg, t, f=2.4e9):
    return 0.1 * np.cos(2 * math.pi * f * t + np.radians(phase_deg))


def test_phase_settling_step():
    f = 2.4e9
    t = uneven_grid(0, 60e-9, 60000)
    reference = 0.3 * np.cos(2 * math.pi * f * t)
    start = 10e-9
    signal = stepped_tone(np.where(t < start + 3e-9, -45.0, 45.0), t)

    # the step falls in period 7 after start, which ends 8 periods on
    settle = measure.phase_settling_time(t, signal, reference, f, start, 50e-9, 5.0)
    assert settle == pytest.approx(8 / f, rel=1e-6)
    assert measure.phase_settling_time(t, signal, reference, f, 14e-9, 50e-9, 5.0) == 0.0


def test_phase_settling_exponential():
    f = 2.4e9
    t = uneven_grid(0, 60e-9, 60000)
    reference = 0.3 * np.cos(2 * math.pi * f * t)
    start = 10e-9
    signal = stepped_tone(np.where(t < start, 90.0, 90.0 * np.exp(-(t - start) / 2e-9)), t)
    settle = measure.phase_settling_time(t, signal, reference, f, start, 50e-9, 1.0)
    assert settle == pytest.approx(2e-9 * math.log(90), abs=1 / f)


def test_phase_settling_never():
    f = 2.4e9
    t = uneven_grid(0, 60e-9, 60000)
    reference = 0.3 * np.cos(2 * math.pi * f * t)
    signal = 0.1 * np.cos(2 * math.pi * (f + 10e6) * t)
    with pytest.raises(measure.MeasureError):
        measure.phase_settling_time(t, signal, reference, f, 10e-9, 50e-9, 5.0)


def test_phase_settling_missing_span():
    f = 2.4e9
    t = uneven_grid(0, 30e-9, 30000)
    reference = 0.3 * np.cos(2 * math.pi * f * t)
    with pytest.raises(measure.MeasureError):
        measure.phase_settling_time(t, reference, reference, f, 10e-9, 50e-9, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_settling_time(t, reference, reference, f, 10e-9, 12e-9, 5.0)
    signal = reference.copy()
    signal[100] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.phase_settling_time(t, signal, reference, f, 0.0, 20e-9, 5.0)


# crossings and averages

def test_crossing_time_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossing_time(t, v, 1.0) == pytest.approx(0.5)
    assert measure.crossing_time(t, v, 1.0, rising=False) == pytest.approx(2.5)


def test_crossing_time_after():
    t = np.arange(6.0)
    v = np.array([0, 2, 0, 2, 0, 2], float)
    assert measure.crossing_time(t, v, 1.0, after=1.0) == pytest.approx(2.5)


def test_crossing_time_missing():
    t = np.arange(4.0)
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(t, np.zeros(4), 1.0)


def test_window_mean():
    t = np.linspace(0, 4, 401)
    assert measure.window_mean(t, 3 * t, 1.0, 3.0) == pytest.approx(6.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t, 3.0, 5.0)


# thermometer code

def test_thermometer_code():
    assert measure.thermometer_code([1.8] * 5 + [0.0] * 10, 1.8) == 5
    assert measure.thermometer_code([0.0] * 15, 1.8) == 0


def test_thermometer_bubble_fails():
    levels = [1.8] * 3 + [0.0] + [1.8] + [0.0] * 10
    with pytest.raises(measure.MeasureError):
        measure.thermometer_code(levels, 1.8)


def test_thermometer_middle_level_fails():
    with pytest.raises(measure.MeasureError):
        measure.thermometer_code([0.9] + [0.0] * 14, 1.8)


# auto-zero ahead of the state change

def steps(t, edges, start):
    level = np.full_like(t, start)
    for edge in edges:
        level = np.where(t >= edge, 1.0 - level, level)
    return level


def test_az_lead_times_both_orders():
    t = np.linspace(0, 500, 50001)
    lag_on = steps(t, [140, 310], 1.0)
    lead_on = steps(t, [140.5, 310.5], 0.0)
    short_last = steps(t, [60, 100, 260, 300], 0.0)
    leads = measure.az_lead_times(t, short_last, lag_on, lead_on, 0.5)
    assert leads == pytest.approx([40.0, 40.5, 10.0, 10.5], abs=0.02)
    short_first = steps(t, [60, 130, 220, 260], 0.0)
    leads = measure.az_lead_times(t, short_first, lead_on, lag_on, 0.5)
    assert leads == pytest.approx([10.0, 10.5, 50.0, 50.5], abs=0.02)
    assert measure.worst_of(leads, min) == pytest.approx(10.0, abs=0.02)


def test_az_lead_times_fall_after_change():
    t = np.linspace(0, 500, 50001)
    az = steps(t, [60, 140.1], 0.0)
    lag_on = steps(t, [140], 1.0)
    leads = measure.az_lead_times(t, az, lag_on, 1.0 - lag_on, 0.5)
    assert leads == pytest.approx([-0.1, -0.1], abs=0.02)
    high_from_start = steps(t, [140.1], 1.0)
    leads = measure.az_lead_times(t, high_from_start, lag_on, 1.0 - lag_on, 0.5)
    assert leads == pytest.approx([-0.1, -0.1], abs=0.02)


@pytest.mark.parametrize("garble", ["short", "nan", "no_change"])
def test_az_lead_times_garbled(garble):
    t = np.linspace(0, 500, 50001)
    az = steps(t, [60, 100], 0.0)
    lag_on = steps(t, [140], 1.0)
    if garble == "short":
        az = az[:-1]
    elif garble == "nan":
        az[200] = np.nan
    else:
        lag_on = np.ones_like(t)
    with pytest.raises(measure.MeasureError):
        measure.az_lead_times(t, az, lag_on, 1.0 - np.ones_like(t), 0.5)


# S-parameters

def test_band_worst_both_orders():
    high = np.array([1.0, 0.9, 0.8])
    low = np.array([0.5, 0.6, 0.7])
    assert measure.band_worst([high, low], min) == pytest.approx(20 * math.log10(0.5))
    assert measure.band_worst([low, high], min) == pytest.approx(20 * math.log10(0.5))
    assert measure.band_worst([low, high], max) == pytest.approx(0.0)
    assert measure.band_worst([high, low], max) == pytest.approx(0.0)


def test_db_of_amplitude():
    assert measure.db(0.5) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.db(0.0)


def test_at_frequency():
    frequency = np.array([2.3e9, 2.4e9, 2.5e9])
    values = np.array([1, 2, 3])
    assert measure.at_frequency(frequency, values, 2.4e9) == 2
    with pytest.raises(measure.MeasureError):
        measure.at_frequency(frequency, values, 2.45e9)


def test_stability_mu_attenuator_and_amplifier():
    # a matched attenuator of 6 dB gives 1 / |S21|^2, a matched amplifier 1 / |S12 S21|
    half = np.full(3, 0.5 + 0j)
    zero = np.zeros(3, complex)
    assert measure.stability_mu(zero, half, half, zero) == pytest.approx([4.0] * 3)
    assert measure.stability_mu(0j, 10.0, 0.05, 0j) == pytest.approx(2.0)
    assert measure.stability_mu(0j, 10.0, 0.2, 0j) == pytest.approx(0.5)


def test_stability_mu_unilateral():
    # with S12 = 0, mu is 1 / |S22|; dropping the conjugate or swapping ports gives other values
    assert measure.stability_mu(0.5j, 3.0, 0.0, 0.4) == pytest.approx(2.5)
    assert measure.stability_mu(0.4, 3.0, 0.0, 0.5j) == pytest.approx(2.0)


def test_stability_mu_garbled():
    with pytest.raises(measure.MeasureError):
        measure.stability_mu(0j, math.nan, 0.1, 0j)
    with pytest.raises(measure.MeasureError):
        measure.stability_mu(0j, 0j, 0j, 0j)


def test_rms_phase_error():
    # rms about the target, not the spread about the mean nor the mean deviation
    assert measure.rms_phase_error_deg([89.0, 93.0]) == pytest.approx(math.sqrt(5))
    assert measure.rms_phase_error_deg(np.array([93.0, 89.0])) == pytest.approx(math.sqrt(5))
    assert measure.rms_phase_error_deg([-268.0, 88.0]) == pytest.approx(2.0)
    assert measure.rms_phase_error_deg([44.0, 46.0], target=45.0) == pytest.approx(1.0)


@pytest.mark.parametrize("phases", [[], [90.0, math.nan], ["ninety"]])
def test_rms_phase_error_garbled(phases):
    with pytest.raises(measure.MeasureError):
        measure.rms_phase_error_deg(phases)


# ngspice files

def test_read_wrdata_complex(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text(" 2.4e9 0.5 -0.5 2.4e9 1.0 0.0\n 2.5e9 0.25 0.0 2.5e9 0.0 1.0\n")
    x, (a, b) = measure.read_wrdata(path, 2)
    assert list(x) == [2.4e9, 2.5e9]
    assert a[0] == 0.5 - 0.5j
    assert b[1] == 1j


def test_read_wrdata_single_scale(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("0 1 2\n1 3 4\n")
    x, (a, b) = measure.read_wrdata(path, 2, single_scale=True)
    assert list(b) == [2, 4]
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 3, single_scale=True)


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 2\n1 nan? 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)
    path.write_text("0 1 2\n1 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "none.txt", 2)


# picking a worst

def test_worst_of_both_orders():
    assert measure.worst_of([9.8, 10.25], max) == 10.25
    assert measure.worst_of([10.25, 9.8], max) == 10.25
    assert measure.worst_of([39.9, 41.2, 40.0], min) == 39.9
    assert measure.worst_of([41.2, 40.0, 39.9], min) == 39.9


@pytest.mark.parametrize("values", [[], [10.25, math.nan], [math.nan, 10.25], [math.inf, 1.0]])
def test_worst_of_empty_or_not_finite(values):
    with pytest.raises(measure.MeasureError):
        measure.worst_of(values, max)


def test_largest_step():
    t = np.array([0.0, 50.0, 100.0, 110.0, 120.0, 125.0, 175.0])
    assert measure.largest_step(t, 100.0, 125.0) == pytest.approx(10.0)
    assert measure.largest_step(t, 0.0, 175.0) == pytest.approx(50.0)
    with pytest.raises(measure.MeasureError):
        measure.largest_step(t, 126.0, 170.0)


# simulator log

def test_log_failures():
    cases = Path(__file__).resolve().parent / "cases"
    failed = measure.log_failures((cases / "ngspice_measure_error.log").read_text())
    assert len(failed) == 1 and "t2_end" in failed[0]
    assert measure.log_failures((cases / "ngspice_clean.log").read_text()) == []
    assert measure.log_failures("doAnalyses: TRAN:  Timestep too small\n"
                                "tran simulation(s) aborted\n") != []


# held code against its neighbours

def test_held_code_excess_is_negative_when_the_held_code_is_best():
    assert measure.held_code_excess_db({7: -0.30, 8: 0.05, 9: 0.28}, 8) == pytest.approx(-0.23)


def test_held_code_excess_takes_the_better_neighbour_in_either_order():
    assert measure.held_code_excess_db({7: -0.02, 8: 0.20, 9: 0.45}, 8) == pytest.approx(0.18)
    assert measure.held_code_excess_db({7: 0.45, 8: 0.20, 9: -0.02}, 8) == pytest.approx(0.18)


def test_held_code_excess_at_the_ends_of_the_range():
    assert measure.held_code_excess_db({14: 0.1, 15: -0.3}, 15) == pytest.approx(0.2)
    assert measure.held_code_excess_db({0: -0.4, 1: -0.1}, 0) == pytest.approx(0.3)


@pytest.mark.parametrize("mismatch", [{7: 0.1, 9: 0.2}, {8: 0.1}, {8: 0.1, 10: 0.2},
                                      {7: float("nan"), 8: 0.1, 9: 0.2}])
def test_held_code_excess_missing_or_garbled(mismatch):
    with pytest.raises(measure.MeasureError):
        measure.held_code_excess_db(mismatch, 8)


# group delay

def test_group_delay_of_a_pure_delay():
    f = np.linspace(2.3e9, 2.5e9, 21)
    assert measure.group_delay(f, np.exp(-2j * math.pi * f * 247e-12), 2.4e9) \
        == pytest.approx(247e-12, rel=1e-6)
    assert measure.group_delay(f, np.exp(+2j * math.pi * f * 116e-12), 2.4e9) \
        == pytest.approx(-116e-12, rel=1e-6)


@pytest.mark.parametrize("target", [2.3e9, 2.5e9, 2.45e9 + 1e6])
def test_group_delay_needs_an_inner_point(target):
    f = np.linspace(2.3e9, 2.5e9, 21)
    with pytest.raises(measure.MeasureError):
        measure.group_delay(f, np.exp(-2j * math.pi * f * 1e-10), target)


def test_group_delay_refuses_a_sweep_too_coarse_for_its_phase():
    f = np.linspace(2.3e9, 2.5e9, 3)
    with pytest.raises(measure.MeasureError):
        measure.group_delay(f, np.exp(-2j * math.pi * f * 1.5e-9), 2.4e9)
