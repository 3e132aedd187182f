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

TONE_HZ = 2.4e9
BAND_EDGES_HZ = (2.3e9, 2.5e9)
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

PACE_HZ = 7.5e9

# The search's decisions, in clock edges of the SAR (rtl/cal_sar.sv): it starts at edge 20,
# ten cycles a step for four steps, auto-zero opens at cycle 4 and the latch fires at cycle 9.
SEARCH_START_EDGE = 20
STEP_CYCLES = 10
STEPS = 4
AZ_OPEN_CYCLE = 4
LATCH_CYCLE = 9

# After ready the state is lag; sel_lead then moves it to lead. Each window holds 96 cycles of
# the tone and starts 50 ns after the last change, which is five gate time constants. The run
# stays at the fine step from sel_lead on, for the switching time.
READY_BY_S = 2.47e-6
LAG_WINDOW = (2.52e-6, 2.56e-6)
SELECT_AT_S = 2.57e-6
LEAD_WINDOW = (2.63e-6, 2.67e-6)
STOP_S = LEAD_WINDOW[1] + 1e-9
SETTLED_DEG = 1.0

THERMOMETER = [f"t{k}" for k in range(15)]
LOGIC_OUT = ["lag_on", "lead_on"] + THERMOMETER + ["half", "az", "latch", "ready"]
INVERTED = THERMOMETER + ["half"]

# inside the top level of the transient
TRAN_VECTORS = ["v(vsrc)", "i(vsup)", "v(rf_src)", "v(rf_out)", "v(xgwaps.lag_on)",
                "v(xgwaps.lead_on)", "v(xgwaps.az)", "v(xgwaps.latch)", "v(ready)",
                "v(xgwaps.xanalog.ib_lead)", "v(sel_lead)"] + [
                    f"v(xgwaps.{name})" for name in THERMOMETER]

WIDE_SWEEP = "dec 50 0.1g 20g"


def source_amplitude():
    """Open-circuit amplitude of a 50 ohm source that makes TONE_DBM available."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (TONE_DBM / 10))


def logic_net(name):
    """Net that the logic drives for one of its outputs; the trim lines leave it inverted."""
    return f"d_{name}_n" if name in INVERTED else f"d_{name}"


def package(supply):
    """Supply and package, shared by both decks.

    Every bench source refers to node 0, the board's ground, and the chip's vss sits behind the
    package's ground inductance.
    """
    return f"""
.include {TOP}

* supply and ground through the package
vsup vsrc 0 {supply}
xpackage vsrc 0 vdd vss package
"""


def top_level(vdd):
    """The transient places the whole chip with its pins."""
    return f"""{package(f"dc 0 pwl(0 0 {RAMP_S} {vdd})")}
xgwaps rf_in rf_out vdd vss clk rst_n sel_lead ready gwaps supply={vdd}
cready ready 0 100f
"""


def analog_and_drivers(vdd):
    """The analog blocks and driver cells of the top level, in its order, so a mismatch sample
    draws alike in both decks; the S-parameter deck sets the logic's outputs."""
    t_ports = " ".join(THERMOMETER)
    d_ports = " ".join(logic_net(name) for name in LOGIC_OUT)
    return f"""{package(f"dc {vdd}")}
xanalog rf_in rf_out lag_on lead_on {t_ports} half az latch decision vdd vss gwaps_analog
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
    return spans + [(LAG_WINDOW[0] - FINE_LEAD_S, LAG_WINDOW[1]),
                    (SELECT_AT_S - FINE_LEAD_S, LEAD_WINDOW[1])]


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
    return f"""* GWAPS calibration transient
.include {header}
.include {netlist}
{top_level(vdd)}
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
* Two 7.5 GHz tones in quadrature on spare capacitors, on only over the fine spans, make the
* truncation-error control take steps of 16 to 19 ps there. One tone alone gives steps that
* swing by half over its cycle, so it had to run at 12 GHz and took 11 ps steps. A grid of
* breakpoints would do it too, but ngspice restarts at first order after each one.
venvelope envelope 0 pwl(
{fine_envelope()})
bpace pace 0 v = v(envelope) * sin(2 * pi * {PACE_HZ} * time)
cpace pace 0 1p
bquadrature quadrature 0 v = v(envelope) * cos(2 * pi * {PACE_HZ} * time)
cquadrature quadrature 0 1p

.save {" ".join(TRAN_VECTORS)}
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
{"".join(f"meas tran {n}_end find v(xgwaps.{n}) at={LEAD_WINDOW[1]}{chr(10)}" for n in THERMOMETER)}
.endc
.end
"""


# Cascode-gate inductance
# The extraction has no inductance. The bypass capacitor reaches the vcas pin (where the trim
# DAC joins) over a 32 um riser of 3 um metal 4, about 20 pH, and the pin reaches the two
# amplifiers' cascode gates over up to 64 um of 0.8 um metal 4 bar and the arrays' own gate
# straps, about 80 pH. The stability runs put both in, because the gate inductance lowers the
# lead state's stability factor.
RISER_L = 20e-12
GATE_L = 80e-12
DRAINS = ("lag_a", "drain_lead")


def with_cascode_gate_inductance(netlist, riser=RISER_L, gates=GATE_L):
    """The netlist text with the cascode-gate path's inductance in subcircuit core.

    The bypass is the one MIM capacitor from vcas to vss, and the amplifiers' cascodes are the
    two transistors gated by vcas with lag_a or drain_lead as drain or source.
    """
    lines = netlist.splitlines()
    inside, bypass, cascodes = False, [], []
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) >= 4 and words[1:4] == ["vcas", "vss", "sky130_fd_pr__cap_mim_m3_1"]:
            bypass.append(index)
        elif inside and len(words) >= 6 and "fet" in words[5] and words[2] == "vcas" \
                and {words[1], words[3]} & set(DRAINS):
            cascodes.append(index)
    if len(bypass) != 1:
        raise measure.MeasureError(f"found {len(bypass)} cascode-gate bypass capacitors in core, not 1")
    if len(cascodes) != len(DRAINS):
        raise measure.MeasureError(f"found {len(cascodes)} amplifier cascodes in core, not {len(DRAINS)}")
    for index, node in [(bypass[0], 1)] + [(index, 2) for index in cascodes]:
        words = lines[index].split()
        words[node] = "vcas_bypass" if node == 1 else "vcas_gates"
        lines[index] = " ".join(words)
    lines.insert(bypass[0] + 1, f"lcascode_riser vcas vcas_bypass {riser:.4g}")
    lines.insert(bypass[0] + 2, f"lcascode_gates vcas vcas_gates {gates:.4g}")
    return "\n".join(lines) + "\n"


def sp_deck(header, netlist, vdd, points):
    """S-parameters of both states at several codes in one run, with the logic replaced by
    static levels, so that every point sees the same mismatch draw.

    points holds (code, half_on, band_file, wide_file) with file names ending before _STATE.txt;
    each point is swept over the band, and from 0.1 to 20 GHz where wide_file is given.
    """
    def levels(code, half_on, state):
        values = {name: 0.0 for name in LOGIC_OUT}
        for k in range(code):
            values[f"t{k}"] = vdd
        values["half"] = vdd if half_on else 0.0
        values["ready"] = vdd
        values[f"{state}_on"] = vdd
        for name in INVERTED:
            values[name] = vdd - values[name]
        return values

    sources = "\n".join(
        f"vd_{name} {logic_net(name)} 0 {{{name}_level}}" for name in LOGIC_OUT)
    first = levels(*points[0][:2], "lag")
    params = " ".join(f"{name}_level={first[name]}" for name in LOGIC_OUT)
    runs = []
    for code, half_on, band_file, wide_file in points:
        for state in ("lag", "lead"):
            runs += [f"alterparam {name}_level={value}"
                     for name, value in levels(code, half_on, state).items()]
            runs += ["reset", "sp lin 21 2.3g 2.5g",
                     f"wrdata {band_file}_{state}.txt s_1_1 s_2_1 s_1_2 s_2_2"]
            if wide_file is not None:
                runs += [f"sp {WIDE_SWEEP}",
                         f"wrdata {wide_file}_{state}.txt s_1_1 s_2_1 s_1_2 s_2_2"]
            runs += ["op", "let lead_bias = v(xanalog.ib_lead)",
                     f'echo "lead_bias_{Path(band_file).name}_{state} = $&lead_bias"']
    return f"""* GWAPS S-parameters at codes {", ".join(str(point[0]) for point in points)}
.include {header}
.include {netlist}
.param {params}
{analog_and_drivers(vdd)}
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
vclk clk 0 0
vrst rst_n 0 {vdd}
vsel sel_lead 0 0
{sources}
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def sp_points(work, held, wide=True):
    """Points of the extracted netlist: the held code, with its wide sweep where asked, its
    neighbours, and code 8 without the half slice as before calibration."""
    codes = [code for code in (held - 1, held, held + 1) if 0 <= code <= 15]
    points = [(code, True,
               work / ("calibration_sp_held" if code == held else f"calibration_sp_code{code}"),
               work / "calibration_sp_wide" if code == held and wide else None)
              for code in codes]
    return points + [(8, False, work / "calibration_sp_uncalibrated", None)]


def stability_points(work, held):
    """Points of the netlist with the cascode-gate inductance: the held code and codes 0, 8 and
    15, each with its wide sweep."""
    return [(code, True, work / f"calibration_sp_inductive_code{code}",
             work / f"calibration_sp_inductive_wide_code{code}")
            for code in sorted({held, 0, 8, 15})]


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

    # The top level finds the SAR's logic at build/rtl below the folder that ngspice runs in.
    logic = work / VVP.relative_to(ROOT)
    logic.parent.mkdir(parents=True, exist_ok=True)
    logic.unlink(missing_ok=True)
    logic.symlink_to(VVP)

    # transient
    tran = work / "calibration_tran.sp"
    tran_data = work / "calibration_tran.txt"
    tran.write_text(tran_deck(header, netlist, vdd, tran_data))
    log = run_ngspice(tran, work / "calibration_tran.log")
    t, columns = measure.read_wrdata(tran_data, len(TRAN_VECTORS), single_scale=True)

    # points closer than the printed precision read as equal times, and the first is kept
    kept = np.concatenate(([True], np.diff(t) > 0))
    t, columns = t[kept], [column[kept] for column in columns]
    vsrc, isup, rf_src, rf_out, lag_on, lead_on, az, latch, ready, ib_lead, sel_lead = columns[:11]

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
    select = measure.crossing_time(t, sel_lead, vdd / 2, after=READY_BY_S)
    switch = measure.phase_settling_time(t, rf_out, rf_src, TONE_HZ, select, LEAD_WINDOW[1],
                                         SETTLED_DEG)
    print(f"switch_time_ns = {switch * 1e9:.3f}")
    lead_bias_tran = measure.window_mean(t, ib_lead, *LEAD_WINDOW)

    # S-parameters, held code, its neighbours and code 8 before calibration
    # A mismatch sample skips the wide sweeps and the inductive runs, because no sample row
    # judges stability and they would add over a minute of CPU to each of the five samples.
    sampling = bool(os.environ.get("SIGNOFF_SEED"))
    points = sp_points(work, code, wide=not sampling)
    deck = work / "calibration_sp.sp"
    deck.write_text(sp_deck(header, netlist, vdd, points))
    text = run_ngspice(deck, work / "calibration_sp.log")
    band = {}
    for sp_code, half_on, band_file, _ in points:
        label = sp_code if half_on else "uncalibrated"
        band[label] = {state: sparams(f"{band_file}_{state}.txt") for state in ("lag", "lead")}
    lead_bias_sp = parse_meas(text, "lead_bias_calibration_sp_held_lead")

    held = band[code]
    s21 = {state: measure.at_frequency(held[state][0], held[state][2], TONE_HZ)
           for state in held}
    print(f"phase_diff_deg = {measure.phase_step_deg(s21['lead'], s21['lag']):.3f}")
    print(f"s21_lag_min_db = {measure.band_worst([held['lag'][2]], min):.3f}")
    print(f"s21_lead_min_db = {measure.band_worst([held['lead'][2]], min):.3f}")
    print(f"s11_max_db = {measure.band_worst([held[s][1] for s in held], max):.3f}")
    print(f"s22_max_db = {measure.band_worst([held[s][3] for s in held], max):.3f}")
    difference = np.degrees(np.angle(held["lead"][2] / held["lag"][2]))
    print(f"phase_rms_error_deg = {measure.rms_phase_error_deg(difference):.3f}")

    # for the integrator: band edges, group delay and reverse isolation with the held code
    for frequency in BAND_EDGES_HZ:
        label = f"{frequency / 1e9:.1f}".replace(".", "p")
        edge = {state: measure.at_frequency(held[state][0], held[state][2], frequency)
                for state in held}
        print(f"phase_diff_{label}ghz_deg = {measure.phase_step_deg(edge['lead'], edge['lag']):.3f}")
    for frequency in (BAND_EDGES_HZ[0], TONE_HZ, BAND_EDGES_HZ[1]):
        label = f"{frequency / 1e9:.1f}".replace(".", "p")
        edge = {state: measure.at_frequency(held[state][0], held[state][2], frequency)
                for state in held}
        balance = float(measure.db(edge["lead"]) - measure.db(edge["lag"]))
        print(f"balance_{label}ghz_db = {balance:.3f}")
    for state in held:
        delay = measure.group_delay(held[state][0], held[state][2], TONE_HZ)
        print(f"group_delay_{state}_ps = {delay * 1e12:.1f}")
    s12 = [measure.read_wrdata(f"{work / 'calibration_sp_held'}_{state}.txt", 4)[1][2]
           for state in held]
    print(f"s12_max_db = {measure.band_worst(s12, max):.2f}")

    # stability, both states: the held code as extracted, and the held code and codes 0, 8 and
    # 15 with the cascode gates' inductance
    if not sampling:
        inductive = stability_points(work, code)
        inductive_netlist = work / "cells_cascode_inductance.spice"
        inductive_netlist.write_text(with_cascode_gate_inductance(Path(netlist).read_text()))
        inductive_deck = work / "calibration_sp_inductive.sp"
        inductive_deck.write_text(sp_deck(header, inductive_netlist, vdd, inductive))
        run_ngspice(inductive_deck, work / "calibration_sp_inductive.log")
        mu = {}
        for _, _, _, wide_file in points + inductive:
            if wide_file is not None:
                for state in ("lag", "lead"):
                    parameters = measure.read_wrdata(f"{wide_file}_{state}.txt", 4)[1]
                    mu[wide_file.name, state] = float(np.min(measure.stability_mu(*parameters)))
        for (name, state), value in sorted(mu.items()):
            print(f"  mu {name} {state}: {value:.4f}")
        print(f"mu_min = {measure.worst_of(mu.values(), min):.4f}")

    # gain mismatch at the held code, and whether a neighbouring code would have been better
    mismatch = {}
    for label, states in band.items():
        gains = {state: measure.at_frequency(states[state][0], states[state][2], TONE_HZ)
                 for state in states}
        mismatch[label] = float(measure.db(gains["lead"]) - measure.db(gains["lag"]))
    print(f"gain_mismatch_cal_db = {abs(mismatch[code]):.3f}")
    print(f"gain_mismatch_uncal_db = {abs(mismatch['uncalibrated']):.3f}")
    neighbours = {label: value for label, value in mismatch.items() if label != "uncalibrated"}
    print(f"held_code_excess_db = {measure.held_code_excess_db(neighbours, code):.3f}")

    # Both decks list the random devices in the same order; the lead replica's operating point
    # shows that they drew alike.
    print(f"draw_difference_mv = {abs(lead_bias_tran - lead_bias_sp) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
