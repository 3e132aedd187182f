#!/usr/bin/env python3
"""GWAPS calibration bench: start-up, self-calibration and S-parameters with the held code."""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path.cwd()
VVP = ROOT / "build" / "rtl" / "cal_sar_cosim.vvp"
TOP = ROOT / "cells" / "gwaps.sp"
IO = ROOT / "rtl" / "cal_sar_io.sp"

TONE_HZ = 2.4e9
TONE_DBM = -15.0
SUPPLY_MIN = 1.62
RAMP_S = 100e-9
CLOCK_S = 40e-9

# Time steps
# The trapezoidal rule runs the circuit's reactances fast by a step-dependent amount (2.418 GHz
# at 20 ps, 2.476 GHz at 40 ps). At 40 ps the tt run saw the lag 0.2 dB quieter and the lead
# 0.05 dB louder than the S-parameters, enough to hold a code three steps low, and the phase
# step would read over a degree high. So the run takes 40 ps at most, and a pacing tone holds
# it to 20 ps or less from 5 ns ahead of each measurement window and for the 60 ns before each
# decision of the search, which covers the detector's settling.
COARSE_STEP_S = 40e-12
STEP_S = 20e-12
FINE_LEAD_S = 5e-9
DECISION_LEAD_S = 60e-9

PACE_HZ = 12e9

# The search's decisions, in clock edges of the SAR (rtl/cal_sar.sv): it starts at edge 20,
# ten cycles a step for four steps, auto-zero opens at cycle 5 and the latch fires at cycle 9.
SEARCH_START_EDGE = 20
STEP_CYCLES = 10
STEPS = 4
AZ_OPEN_CYCLE = 5
LATCH_CYCLE = 9

# After ready the state is lag; sel_lead then moves it to lead. Each window holds 96 cycles of
# the tone and starts 50 ns after the last change, which is five gate time constants.
READY_BY_S = 2.47e-6
LAG_WINDOW = (2.52e-6, 2.56e-6)
SELECT_AT_S = 2.57e-6
LEAD_WINDOW = (2.63e-6, 2.67e-6)
STOP_S = LEAD_WINDOW[1] + 1e-9

THERMOMETER = [f"t{k}" for k in range(15)]
LOGIC_OUT = ["lag_on", "lead_on"] + THERMOMETER + ["half", "az", "latch", "ready"]

TRAN_VECTORS = ["v(vsrc)", "i(vsup)", "v(rf_src)", "v(rf_out)", "v(lag_on)", "v(lead_on)",
                "v(az)", "v(latch)", "v(ready)", "v(xchip.ib_lead)"]


def source_amplitude():
    """Open-circuit amplitude of a 50 ohm source that makes TONE_DBM available."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (TONE_DBM / 10))


def chip(vdd, supply):
    """The circuit shared by both decks, with identical device order, so one mismatch draw.

    Every bench source refers to node 0, the board's ground, and the chip's vss sits behind the
    package's ground inductance.
    """
    t_ports = " ".join(THERMOMETER)
    d_ports = " ".join(f"d_{name}" for name in LOGIC_OUT)
    return f"""
.include {TOP}
.include {IO}

* supply and ground through the package
vsup vsrc 0 {supply}
xpackage vsrc 0 vdd vss package

xchip rf_in rf_out lag_on lead_on {t_ports} half az latch decision vdd vss gwaps
xio clk rst_n sel_lead decision d_clk d_rst_n d_sel_lead d_decision {d_ports}
+ lag_on lead_on {t_ports} half az latch ready vdd vss cal_sar_io
cready ready 0 100f
"""


def decision_times():
    """Clock edges at which auto-zero opens and the latch fires during the search."""
    times = []
    for step in range(STEPS):
        first = SEARCH_START_EDGE + step * STEP_CYCLES
        times += [(first + AZ_OPEN_CYCLE) * CLOCK_S, (first + LATCH_CYCLE) * CLOCK_S]
    return times


def fine_spans():
    """Spans held to STEP_S: before each decision, and across each measurement window."""
    spans = [(edge - DECISION_LEAD_S, edge + FINE_LEAD_S) for edge in decision_times()]
    return spans + [(start - FINE_LEAD_S, stop) for start, stop in (LAG_WINDOW, LEAD_WINDOW)]


def directed_edges(t, v, level, rising):
    """Crossings of `level` in one direction, in time order."""
    return [time for time in measure.edge_times(t, v, level)
            if (np.interp(time + 1e-12, t, v) > level) == rising]


def fine_envelope():
    """PWL points of a 0/1 envelope that is 1 over every fine span, with 1 ns ramps."""
    points = ["0 0"]
    for start, stop in sorted(fine_spans()):
        points += [f"{start - 1e-9:.6e} 0", f"{start:.6e} 1", f"{stop:.6e} 1", f"{stop + 1e-9:.6e} 0"]
    return "\n".join("+ " + " ".join(points[k:k + 4]) for k in range(0, len(points), 4))


def tran_deck(header, netlist, vdd, data):
    cross = RAMP_S * SUPPLY_MIN / vdd
    d_ports = " ".join(f"d_{name}" for name in LOGIC_OUT)
    return f"""* GWAPS calibration transient
.include {header}
.include {netlist}
{chip(vdd, f"dc 0 pwl(0 0 {RAMP_S} {vdd})")}
* bench sources: 50 ohm tone, clock and pins through their drivers' resistance
vrf rf_src 0 dc 0 sin(0 {source_amplitude():.6f} {TONE_HZ})
rrf rf_src rf_in 50
rload rf_out 0 50
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {CLOCK_S / 2 - 1e-9} {CLOCK_S})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {cross} 0 {cross + 1e-9} {vdd})
rrst rst_src rst_n 1k
vsel sel_src 0 pwl(0 0 {SELECT_AT_S} 0 {SELECT_AT_S + 1e-9} {vdd})
rsel sel_src sel_lead 1k

* step control
* A 12 GHz tone on a spare capacitor, on only over the fine spans, makes the truncation-error
* control take steps under 20 ps there; at 8 GHz they reached 25 ps. A grid of breakpoints
* would do it too, but ngspice restarts at first order after each one, four steps per 20 ps.
venvelope envelope 0 pwl(
{fine_envelope()})
bpace pace 0 v = v(envelope) * sin(2 * pi * {PACE_HZ} * time)
cpace pace 0 1p

* logic
* One threshold, because ivlng takes an unknown input between two thresholds as an extra
* clock edge.
abridge_in [d_clk d_rst_n d_sel_lead d_decision] [q_clk q_rst_n q_sel_lead q_decision] to_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
asar [q_clk q_rst_n q_sel_lead q_decision] [{" ".join(f"q_{n}" for n in LOGIC_OUT)}] null sar
.model sar d_cosim simulation="ivlng" sim_args=["{VVP}"]
abridge_out [{" ".join(f"q_{n}" for n in LOGIC_OUT)}] [{d_ports}] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.save {" ".join(TRAN_VECTORS)} {" ".join(f"v({n})" for n in THERMOMETER)}
.control
set num_threads=1

* With XSPICE devices present ngspice cuts trtol from 7 to 1, which holds every step near 20 ps
* whatever the maximum. xtrtol puts the default back. KLU gives the same waveforms as the
* default solver here in four fifths of the time.
set xtrtol=7
option klu
tran {STEP_S} {STOP_S} 0 {COARSE_STEP_S}
set wr_singlescale
wrdata {data} {" ".join(TRAN_VECTORS)}
{"".join(f"meas tran {n}_end find v({n}) at={LEAD_WINDOW[1]}{chr(10)}" for n in THERMOMETER)}
.endc
.end
"""


def sp_deck(header, netlist, vdd, data_prefix, code, half_on):
    """S-parameters of both states at one code, with the logic replaced by static levels."""
    levels = {name: 0.0 for name in LOGIC_OUT}
    for k in range(code):
        levels[f"t{k}"] = vdd
    levels["half"] = vdd if half_on else 0.0
    levels["ready"] = vdd
    sources = "\n".join(
        f"vd_{name} d_{name} 0 {{{name}_level}}" for name in LOGIC_OUT)
    params = " ".join(f"{name}_level={levels[name]}" for name in LOGIC_OUT)
    runs = []
    for state in ("lag", "lead"):
        on, off = ("lag_on", "lead_on") if state == "lag" else ("lead_on", "lag_on")
        runs.append(f"alterparam {on}_level={vdd}\nalterparam {off}_level=0\nreset\n"
                    f"sp lin 21 2.3g 2.5g\n"
                    f"wrdata {data_prefix}_{state}.txt s_1_1 s_2_1 s_1_2 s_2_2\n"
                    f"op\nprint v(xchip.ib_lead)\n")
    return f"""* GWAPS S-parameters at code {code}
.include {header}
.include {netlist}
.param {params}
{chip(vdd, f"dc {vdd}")}
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
vclk clk 0 0
vrst rst_n 0 {vdd}
vsel sel_lead 0 0
{sources}
.control
set num_threads=1
{"".join(runs)}
.endc
.end
"""


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent, timeout=3600)
    text = Path(log_path).read_text(errors="replace")
    failed = measure.log_failures(text)
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {deck_path} ({failed[:1]}), see {log_path}")
    return text


def parse_meas(text, name):
    """Value of a measure printed as `name = value` in an ngspice log."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            try:
                return float(fields[2])
            except ValueError:
                raise measure.MeasureError(f"measure {name} printed {fields[2]!r}")
    raise measure.MeasureError(f"measure {name} did not run")


def sparams(path):
    frequency, (s11, s21, s12, s22) = measure.read_wrdata(path, 4)
    return frequency, s11, s21, s22


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not VVP.exists():
        raise RuntimeError(f"{VVP} is missing; run make rtl first")

    # transient
    tran = work / "calibration_tran.sp"
    tran_data = work / "calibration_tran.txt"
    tran.write_text(tran_deck(header, netlist, vdd, tran_data))
    log = run_ngspice(tran, work / "calibration_tran.log")
    t, (vsrc, isup, rf_src, rf_out, lag_on, lead_on, az, latch, ready, ib_lead) = \
        measure.read_wrdata(tran_data, len(TRAN_VECTORS), single_scale=True)

    cross = measure.crossing_time(t, vsrc, SUPPLY_MIN * (1 - 1e-6))
    ready_at = measure.crossing_time(t, ready, vdd / 2, after=cross)
    print(f"supply_cross_ns = {cross * 1e9:.3f}")
    print(f"cal_time_us = {(ready_at - cross) * 1e6:.4f}")
    if ready_at > READY_BY_S:
        raise RuntimeError(f"ready rose at {ready_at * 1e6:.3f} us, after the windows start")

    code = measure.thermometer_code([parse_meas(log, f"{n}_end") for n in THERMOMETER], vdd)
    print(f"held_code = {code}")

    # each decision of the search must have run at the fine step
    after = t > cross
    edges = directed_edges(t[after], az[after], vdd / 2, rising=False)[:STEPS]
    edges += directed_edges(t[after], latch[after], vdd / 2, rising=True)[:STEPS]
    if len(edges) != 2 * STEPS:
        raise RuntimeError(f"found {len(edges)} decision edges of the search, not {2 * STEPS}")
    for edge in edges:
        if measure.largest_step(t, edge - DECISION_LEAD_S + FINE_LEAD_S, edge) > STEP_S * (1 + 1e-6):
            raise RuntimeError(f"the decision at {edge * 1e9:.1f} ns ran at a coarse step")

    leads = measure.az_lead_times(t[after], az[after], lag_on[after], lead_on[after], vdd / 2)
    print(f"az_lead_ns = {measure.worst_of(leads, min) * 1e9:.3f}")

    phasors = {}
    powers = {}
    for state, window in (("lag", LAG_WINDOW), ("lead", LEAD_WINDOW)):
        step = measure.largest_step(t, *window)
        if step > STEP_S * (1 + 1e-6):
            raise RuntimeError(f"{state} window ran at a {step * 1e12:.1f} ps step")
        out = measure.tone_phasor(t, rf_out, TONE_HZ, *window)
        reference = measure.tone_phasor(t, rf_src, TONE_HZ, *window)
        phasors[state] = out / reference
        powers[state] = measure.window_mean(t, vsrc * -isup, *window)
    print(f"phase_step_deg = {measure.phase_step_deg(phasors['lead'], phasors['lag']):.3f}")
    print(f"power_mw = {measure.worst_of(powers.values(), max) * 1e3:.3f}")
    lead_bias_tran = measure.window_mean(t, ib_lead, *LEAD_WINDOW)

    # S-parameters, held code and code 8 before calibration
    results = {}
    for label, sp_code, half_on in (("held", code, True), ("uncal", 8, False)):
        deck = work / f"calibration_sp_{label}.sp"
        prefix = work / f"calibration_sp_{label}"
        deck.write_text(sp_deck(header, netlist, vdd, prefix, sp_code, half_on))
        text = run_ngspice(deck, work / f"calibration_sp_{label}.log")
        results[label] = {state: sparams(f"{prefix}_{state}.txt") for state in ("lag", "lead")}
        if label == "held":
            lead_bias_sp = [float(line.split("=")[1]) for line in text.splitlines()
                            if line.strip().startswith("v(xchip.ib_lead) =")]
            if len(lead_bias_sp) != 2:
                raise measure.MeasureError("lead bias was not printed in both states")

    held = results["held"]
    s21 = {state: measure.at_frequency(held[state][0], held[state][2], TONE_HZ)
           for state in held}
    print(f"phase_diff_deg = {measure.phase_step_deg(s21['lead'], s21['lag']):.3f}")
    print(f"s21_lag_min_db = {measure.band_worst([held['lag'][2]], min):.3f}")
    print(f"s21_lead_min_db = {measure.band_worst([held['lead'][2]], min):.3f}")
    print(f"s11_max_db = {measure.band_worst([held[s][1] for s in held], max):.3f}")
    print(f"s22_max_db = {measure.band_worst([held[s][3] for s in held], max):.3f}")
    print(f"gain_mismatch_cal_db = {abs(float(measure.db(s21['lead']) - measure.db(s21['lag']))):.3f}")
    uncal = results["uncal"]
    u21 = {state: measure.at_frequency(uncal[state][0], uncal[state][2], TONE_HZ)
           for state in uncal}
    print(f"gain_mismatch_uncal_db = {abs(float(measure.db(u21['lead']) - measure.db(u21['lag']))):.3f}")

    # Both decks list the random devices in the same order; the lead replica's operating point
    # shows that they drew alike.
    print(f"draw_difference_mv = {abs(lead_bias_tran - lead_bias_sp[1]) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
