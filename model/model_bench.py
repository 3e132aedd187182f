#!/usr/bin/env python3
"""GWAPS model bench: the model built from block simulations, against the transistors' phase."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import gwaps_model as model  # noqa: E402
import measure  # noqa: E402

ROOT = Path.cwd()
TOP = ROOT / "cells" / "gwaps.sp"

# The block runs take the lead amplifier at these codes; the rest are held out.
CODES = (0, 8, 15)
ALL_CODES = tuple(range(16))
HELD_OUT = tuple(code for code in ALL_CODES if code not in CODES)
THERMOMETER = [f"t{k}" for k in range(15)]
CASCODE_GATES = [f"cg{k}" for k in range(15)] + ["cghalf"]
STEP = 0.02
FIT_POINTS = 9
FIT_START, FIT_STOP = 2.0e9, 2.8e9
OMEGA = 2 * math.pi * model.F0

# Band edges, where the model is compared with the transistors beyond the frequency of its fit
BAND_EDGES = (2.3e9, 2.5e9)

# Core ports in the order of the rows of every Y column, then the detector's input.
PORTS = ("rf_in", "lag_a", "lag_b", "lead_m", "rf_out")
ROWS = PORTS + ("detector",)

# Passive parts of the top level, read from the netlist text. The coils, wire loads and the
# package are plain elements there, outside every block, so no block simulation shows them.
TOP_ELEMENTS = ("llag", "rlag", "llead", "rlead", "lin", "rin", "cw_lag_a", "cw_lag_b", "cw_lead_m",
                "cw_rf_out", "lgnd", "rsup", "lsup")

# lead amplifier's input nets: base, trim slices mid_lead0.. and the half slice
LEAD_GATE = "gate_lead"
LEAD_BASE = "mid_lead"
LEAD_HALF = "mid_leadh"

BIAS_NAMES = ("ib_lag", "ib_lead", "ib_det", "ib_cmp")


class BenchError(RuntimeError):
    """A simulation failed or left out a value the model needs."""


# netlist and log text

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?([a-z]*)$")


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parameter_defaults(text):
    """Every name=value given on a .param or .subckt line, such as a package's ground=45p."""
    defaults = {}
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() in (".param", ".subckt"):
            for field in fields[1:]:
                if "=" in field:
                    key, value = field.split("=", 1)
                    defaults[key.lower()] = value
    return defaults


def element_values(text, names):
    """Value of each named two-terminal element, which must appear exactly once.

    A value in braces may name one parameter with a default in the same text.
    """
    defaults = parameter_defaults(text)
    found = {}
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if len(fields) >= 4 and fields[0].lower() in names:
            name = fields[0].lower()
            if name in found:
                raise BenchError(f"{name} appears twice")
            value = fields[3]
            if value.startswith("{") and value.endswith("}"):
                key = value[1:-1].strip().lower()
                if key not in defaults:
                    raise BenchError(f"{name} takes {value}, which has no default")
                value = defaults[key]
            found[name] = spice_number(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not in the netlist: {', '.join(missing)}")
    return found


def subcircuit(text, name):
    """Lines of one .subckt, continuations joined; it must be defined exactly once."""
    lines = text.replace("\n+", " ").splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise BenchError(f"subcircuit {name} is defined {len(starts)} times")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].lower().split()[:1] == [".ends"]:
            return lines[starts[0] + 1:index]
    raise BenchError(f"subcircuit {name} has no .ends")


def finger_counts(lines, gate, nets):
    """Fingers of the transistors gated by gate with drain or source on each of nets.

    A device has nf times m fingers, nf in the schematic and m in the merged extraction. Devices
    are counted by their nets, so the schematic and the extraction, whose devices carry Magic's
    names, give the same counts.
    """
    found = dict.fromkeys(nets, 0)
    for line in lines:
        fields = line.split(";")[0].split()
        if len(fields) < 5 or fields[0][0].lower() not in "xm" or fields[2] != gate:
            continue
        ends = [net for net in (fields[1], fields[3]) if net in found]
        if not ends:
            continue
        counts = [field.split("=", 1) for field in fields[5:]
                  if field.lower().startswith(("nf=", "m="))]
        keys = [key.lower() for key, _ in counts]
        if not counts or len(set(keys)) != len(keys) \
                or not all(value.isdigit() and int(value) >= 1 for _, value in counts):
            raise BenchError(f"{fields[0]} has no finger count")
        found[ends[0]] += math.prod(int(value) for _, value in counts)
    missing = [net for net, count in found.items() if count == 0]
    if missing:
        raise BenchError(f"no device on {', '.join(missing)}")
    return found


def on_fingers(text, cell="core", slices=len(THERMOMETER)):
    """Input fingers of the lead amplifier that are on at each code, half slice included."""
    names = [f"{LEAD_BASE}{k}" for k in range(slices)]
    counts = finger_counts(subcircuit(text, cell), LEAD_GATE, [LEAD_BASE, LEAD_HALF] + names)
    widths = [counts[name] for name in names]
    return counts[LEAD_BASE] + counts[LEAD_HALF] + np.concatenate([[0], np.cumsum(widths)])


def read_values(text, names):
    """Values echoed as 'name = number'; each must appear once and be finite."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in names:
            if fields[0] in values:
                raise BenchError(f"{fields[0]} was printed twice")
            try:
                value = float(fields[2])
            except ValueError:
                raise BenchError(f"{fields[0]} is not a number: {fields[2]!r}")
            if not math.isfinite(value):
                raise BenchError(f"{fields[0]} is not finite")
            values[fields[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return values


def run_ngspice(deck, work, name):
    deck_path = work / f"{name}.sp"
    log_path = work / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=work)
    text = log_path.read_text(errors="replace")
    failed = measure.log_failures(text)
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {deck_path} ({failed[:1]}), see {log_path}")
    return text


# decks

def controls():
    """State selects and trim lines at lag_level and code, through drivers' resistance.

    The half step is on, as after ready.
    """
    text = ["vlag lag_src 0 {lag_level * supply}", "rlag lag_src lag_on 1k",
            "vlead lead_src 0 {(1 - lag_level) * supply}", "rlead lead_src lead_on 1k"]
    for k in range(15):
        text += [f"vt{k} t{k}_src 0 {{code > {k} ? supply : 0}}", f"rt{k} t{k}_src t{k} 1k"]
    text += ["vhalf half_src 0 {supply}", "rhalf half_src half 1k",
             "raz az 0 1k", "rlatch latch 0 1k", "cdecision decision 0 5f"]
    return "\n".join(text)


def core_instance(vdd, ground):
    gates = " ".join(CASCODE_GATES)
    return (f"xcore rf_in rf_out lag_a lag_b lead_m ib_lag ib_lead lag_on lead_on vcas {gates} "
            f"{vdd} {ground} core")


def dac_instance(vdd):
    return f"xdac {' '.join(THERMOMETER)} half vcas {' '.join(CASCODE_GATES)} {vdd} 0 trim_dac"


def bias_deck(header, netlist, supply, top):
    """Every bias current at code 8, each block loaded by the one it feeds."""
    echoes = []
    for name in BIAS_NAMES:
        echoes += [f"let {name} = i(vmeter_{name[3:]})", f'echo "{name} = $&{name}"']
    return f"""* GWAPS bias currents
.include {header}
.include {netlist}
.param supply={supply} code=8 lag_level=1
vsup vdd 0 {{supply}}
{controls()}

xbias ib_lag_out ib_lead_out vdd vdd ib_det_out ib_cmp_out vdd 0 bias_ref
{dac_instance("vdd")}
vmeter_lag ib_lag_out ib_lag 0
vmeter_lead ib_lead_out ib_lead 0
vmeter_det ib_det_out ib_det 0
vmeter_cmp ib_cmp_out ib_cmp 0
{core_instance("vdd", "0")}
xdet rf_out ib_det vdet vref vdd 0 detector
xcmp vdet vref az latch ib_cmp decision vdd 0 comparator

* ports, and the coils' DC paths
rin rf_in 0 50
rout rf_out 0 50
rcoil_lag lag_a lag_b {top['rlag']:.6g}
rcoil_lead lead_m 0 {top['rlead']:.6g}

.control
set num_threads=1
op
{chr(10).join(echoes)}
.endc
.end
"""


def core_points():
    """Bias points of the core: the lag state at code 8, and the lead state at each code."""
    return [("lag", 1, 8, "lag")] + [(f"lead{code}", 0, code, "lead") for code in CODES]


def point_ports(point):
    """Ports driven at each point. lag_b and rf_out see only passive parts, so once is enough."""
    return PORTS if point == "lag" else ("rf_in", "lag_a", "lead_m")


def core_deck(header, netlist, supply, currents):
    """Y columns of the core at its ports, gm by a current step, and the drain noise.

    Every RF port is an AC short through its own source, so each run gives one column of the
    port admittance matrix. The drain and lag_b reach theirs through 1 mF, which leaves the DC
    levels of the circuit alone, and 1 H joins them at DC as the coil does. The trim DAC sets
    the slices' cascode gates. The top's decoupling sits alone beside them, driven in every AC
    run, and is written once.
    """
    def select(lag_level, code, port=None, step_lag=0.0, step_lead=0.0, c_port="1m"):
        settings = [f"lag_level={lag_level}", f"code={code}", f"step_lag={step_lag:.6e}",
                    f"step_lead={step_lead:.6e}", f"c_port={c_port}"]
        settings += [f"ac_{p}={int(p == port)}" for p in PORTS]
        return [f"alterparam {setting}" for setting in settings] + ["reset"]

    lines = []
    for point, lag_level, code, amplifier in core_points():
        step = STEP * currents[f"ib_{amplifier}"]
        for sign, label in ((1, "up"), (-1, "down")):
            lines += select(lag_level, code, **{f"step_{amplifier}": sign * step})
            lines += ["op", "let drawn = -i(vsup)",
                      f'echo "{point}_supply_{label} = $&drawn"',
                      f'echo "{point}_gate_{label} = $&v(ib_{amplifier})"']
        for port in point_ports(point):
            lines += select(lag_level, code, port)
            lines += [f"ac lin {FIT_POINTS} {FIT_START:.6g} {FIT_STOP:.6g}",
                      f"wrdata core_{point}_{port}.txt i(vpi) i(vpa) i(vpb) i(vpm) i(vpo) i(vpd)"]
            if (point, port) == ("lag", "rf_in"):
                lines.append("wrdata core_decoupling.txt i(vpdec)")
                lines.append("wrdata core_damper.txt i(vpdamp)")

    # The lag drain opened, with everything else as in the Y runs, gives its noise current.
    lines += select(1, 8, c_port="1e-18")
    lines += [f"noise v(lag_a) vpi lin 1 {model.F0:.6g} {model.F0:.6g}",
              "let density = onoise_spectrum", 'echo "lag_drain_noise = $&density"']

    return f"""* GWAPS core and detector at their ports
.include {header}
.include {netlist}
.include {TOP}
.param supply={supply} code=8 lag_level=1
.param i_lag={currents['ib_lag']:.6e} i_lead={currents['ib_lead']:.6e}
.param i_det={currents['ib_det']:.6e} i_cmp={currents['ib_cmp']:.6e}
.param step_lag=0 step_lead=0 c_port=1m
.param ac_rf_in=0 ac_lag_a=0 ac_lag_b=0 ac_lead_m=0 ac_rf_out=0

* The DAC, detector and comparator have their own supplies, so i(vsup) is the core's alone.
vsup vdd 0 {{supply}}
vfeed feed 0 {{supply}}
vsup_detector vdd_detector 0 {{supply}}
ilag feed ib_lag {{i_lag + step_lag}}
ilead feed ib_lead {{i_lead + step_lead}}
idet feed ib_det {{i_det}}
icmp feed ib_cmp {{i_cmp}}
{controls()}

* port sources
vpi rf_in 0 dc 0 ac {{ac_rf_in}}
vpo rf_out 0 dc 0 ac {{ac_rf_out}}
vpm lead_m 0 dc 0 ac {{ac_lead_m}}
vpa drive_a 0 dc 0 ac {{ac_lag_a}}
cpa drive_a lag_a {{c_port}}
vpb drive_b 0 dc 0 ac {{ac_lag_b}}
cpb drive_b lag_b 1m
lfeed lag_a lag_b 1
vpd det_in 0 dc 0 ac {{ac_rf_out}}

{core_instance("vdd", "0")}
{dac_instance("feed")}
xdet det_in ib_det vdet vref vdd_detector 0 detector
xcmp vdet vref az latch ib_cmp decision vdd_detector 0 comparator

vpdec decoupling_top 0 dc 0 ac 1
xdecoupling decoupling_top 0 decoupling
vpdamp damper_top 0 dc 0 ac 1
xdamper damper_top 0 output_damper

* KLU breaks .noise, so the default sparse solver is kept.
.control
set num_threads=1
option sparse
{chr(10).join(lines)}
.endc
.end
"""


def top_deck(title, header, netlist, supply, ports, runs, options=""):
    """The whole analog top behind the package, with the given port elements and control runs."""
    return f"""* {title}
.include {header}
.include {netlist}
.include {TOP}
.param supply={supply} code=8 lag_level=1

vsup board_supply 0 {{supply}}
xpackage board_supply 0 vdd vss package
{controls()}
{ports}

xchip rf_in rf_out lag_on lead_on {" ".join(THERMOMETER)} half az latch decision vdd vss gwaps_analog

{options}
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def transistor_deck(header, netlist, supply):
    """S21 of the whole top at the band edges and F0 at every code, both states, the half step on.

    The whole top's operating point fails dynamic gmin stepping at every code, and true gmin
    stepping then takes three times as long as source stepping alone, which lands on the same
    point, so gmin stepping is skipped.
    """
    runs = []
    for code in ALL_CODES:
        for state, level in (("lag", 1), ("lead", 0)):
            runs += [f"alterparam code={code}", f"alterparam lag_level={level}", "reset",
                     f"sp lin 3 {BAND_EDGES[0]:.6g} {BAND_EDGES[1]:.6g}",
                     f"wrdata transistor_{state}{code}.txt s_2_1"]
    ports = "vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50\nvp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50"
    return top_deck("GWAPS transistor S-parameters for the model comparison", header, netlist,
                    supply, ports, runs, options=".option gminsteps=0")


def transistor_noise_deck(header, netlist, supply, temperature):
    """Noise figure of the whole top at F0 and code 8 in both states, as the noise bench finds it.

    The source resistor sits at 290 K through dtemp, whatever the corner's temperature. KLU
    breaks .noise, so the default sparse solver is kept.
    """
    runs = []
    for state, level in (("lag", 1), ("lead", 0)):
        runs += [f"alterparam lag_level={level}", "reset",
                 f"noise v(rf_out) vsource lin 1 {model.F0:.6g} {model.F0:.6g} 1",
                 "let nf = 10 * log10(onoise_spectrum^2 / onoise_rsource^2)",
                 f'echo "transistor_nf_{state}_db = $&nf"']
    ports = (f"vsource tone 0 dc 0 ac 1\n"
             f"rsource tone rf_in 50 dtemp={model.T_SOURCE - temperature:.4f}\n"
             f"rload rf_out 0 50 noisy=0")
    return top_deck("GWAPS transistor noise figure for the model comparison", header, netlist,
                    supply, ports, ["option sparse"] + runs)


# extraction

def bias_currents(text):
    """The bias deck's currents, each of which must flow into its load."""
    currents = read_values(text, BIAS_NAMES)
    for name, value in currents.items():
        if value <= 0:
            raise BenchError(f"{name} does not flow into its load ({value:.3e} A)")
    return currents


def read_column(path):
    """One column of the port admittance matrix: current into each row's node per volt."""
    frequency, values = measure.read_wrdata(path, len(ROWS))
    if not np.allclose(frequency, np.linspace(FIT_START, FIT_STOP, FIT_POINTS), rtol=1e-9):
        raise BenchError(f"{path}: not the frequencies asked for")
    return frequency, {row: -np.asarray(value) for row, value in zip(ROWS, values)}


def at_f0(frequency, values):
    return complex(measure.at_frequency(frequency, values, model.F0))


def step_gm(values, point):
    current = values[f"{point}_supply_up"] - values[f"{point}_supply_down"]
    gate = values[f"{point}_gate_up"] - values[f"{point}_gate_down"]
    if gate <= 0 or current <= 0:
        raise BenchError(f"{point}: a current step moved the gate {gate} V, the drain {current} A")
    return current / gate


def fit_lead_network(frequency, admittance, load_g):
    """c_1 and c_m from lead_m's admittance over frequency with the lead amplifier off.

    admittance is lead_m's own admittance less c_2, so it is j w c_m in parallel with c_1 in
    series with the off drain (load_g + j w c_d). The drain's conductance must be given: without
    it a Norton transformation of the capacitors fits the data equally well at any c_m.
    """
    omega = 2 * math.pi * np.asarray(frequency)
    scale = np.array([1e-15, 1e-12, 1e-12])

    def residual(parameters):
        c_m, c_1, c_d = parameters * scale
        drain = load_g + 1j * omega * c_d
        fitted = 1j * omega * c_m + 1j * omega * c_1 * drain / (1j * omega * c_1 + drain)
        error = (fitted - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, [10.0, 2.0, 0.2])
    worst = float(np.max(np.abs(solution.fun)))
    if not solution.success or worst > 0.01:
        raise BenchError(f"the lead network fit is off by {worst:.2%}")
    c_m, c_1, _ = solution.x * scale
    if c_1 <= 0:
        raise BenchError("the lead network fit gave a negative series capacitor")
    return c_1, c_m


def lead_drain(admittance, c_1, c_m):
    """Drain admittance behind c_1, from lead_m's admittance less c_2 at F0."""
    series = admittance - 1j * OMEGA * c_m
    return 1j * OMEGA * c_1 * series / (1j * OMEGA * c_1 - series)


def decoupling(path):
    """Series capacitance and resistance of the top's decoupling at F0."""
    frequency, (current,) = measure.read_wrdata(path, 1)
    if not np.allclose(frequency, np.linspace(FIT_START, FIT_STOP, FIT_POINTS), rtol=1e-9):
        raise BenchError(f"{path}: not the frequencies asked for")
    impedance = -1 / at_f0(frequency, current)
    if impedance.real < -1e-6 * abs(impedance) or impedance.imag >= 0:
        raise BenchError(f"{path}: the decoupling is not a capacitor ({impedance:.4g} ohm)")
    return -1 / (OMEGA * impedance.imag), max(impedance.real, 0.0)


def damper(path):
    """Admittance of the top's output damper at F0."""
    frequency, (current,) = measure.read_wrdata(path, 1)
    if not np.allclose(frequency, np.linspace(FIT_START, FIT_STOP, FIT_POINTS), rtol=1e-9):
        raise BenchError(f"{path}: not the frequencies asked for")
    admittance = -at_f0(frequency, current)
    if admittance.real <= 0 or admittance.imag <= 0:
        raise BenchError(f"{path}: the damper is not a resistor and capacitor ({admittance:.4g} S)")
    return complex(admittance)


def behind_c_1(drain, c_1):
    """Turns a transfer seen at the shorted lead_m into the same transfer at the drain."""
    return (1j * OMEGA * c_1 + drain) / (1j * OMEGA * c_1)


def build_model(fingers, columns, values, top, temperature, decoupling_cr, damper_y=0j):
    """The model's elements from the block runs. columns[point][port] is (frequency, rows).

    fingers[code] is the lead amplifier's input width in fingers at each code, decoupling_cr
    the top's decoupling as a capacitance and its series resistance, and damper_y the output
    damper's admittance at F0.
    """
    def y(point, port, row):
        frequency, rows = columns[point][port]
        return at_f0(frequency, rows[row])

    # passive parts
    c_block = -y("lag", "lag_b", "rf_out").imag / OMEGA
    c_b = (y("lag", "lag_b", "lag_b") + y("lag", "lag_b", "rf_out")).imag / OMEGA + top["cw_lag_b"]
    c_2 = -y("lag", "lead_m", "rf_out").imag / OMEGA
    junction = sum(y("lag", "rf_out", row) for row in PORTS) + y("lag", "rf_out", "detector") \
        + 1j * OMEGA * top["cw_rf_out"] + damper_y

    # Lead amplifier off, and its network. The two drain loads are drawn alike, so the lag
    # drain's conductance with its amplifier off stands for the lead's.
    lag_off_y = y("lead8", "lag_a", "lag_a")
    frequency, rows = columns["lag"]["lead_m"]
    c_1, c_m = fit_lead_network(frequency, rows["lead_m"] + rows["rf_out"], lag_off_y.real)
    off = lead_drain(y("lag", "lead_m", "lead_m") + y("lag", "lead_m", "rf_out"), c_1, c_m)
    lead_off = model.Amplifier(0.0, 0.0, off.real, 0.0, off.imag / OMEGA,
                               y("lag", "lead_m", "rf_in") * behind_c_1(off, c_1))

    # lead amplifier on, at each code's width
    dividers, output_g, drain_c, gms, input_y, reverse = [], [], [], [], [], []
    for code in CODES:
        point = f"lead{code}"
        on = lead_drain(y(point, "lead_m", "lead_m") + y(point, "lead_m", "rf_out"), c_1, c_m)
        gms.append(step_gm(values, point))
        dividers.append(y(point, "rf_in", "lead_m") * behind_c_1(on, c_1) / gms[-1])
        output_g.append(on.real - lead_off.load_g)
        drain_c.append(on.imag / OMEGA)
        input_y.append(y(point, "rf_in", "rf_in"))
        reverse.append(y(point, "lead_m", "rf_in") * behind_c_1(on, c_1))
    widths = np.array([fingers[code] for code in CODES], float)
    law = model.WidthLaw.fit(widths, gms)
    lead = model.LeadAmplifier(widths, np.array(dividers), np.array(output_g), np.array(drain_c),
                               np.array(input_y), np.array(reverse), lead_off.load_g, law)

    # Lag drain: c_a is what the lag drain shows when off, less an off amplifier's own
    # capacitance, which we take from the lead amplifier for the same reason.
    c_a = lag_off_y.imag / OMEGA - lead_off.drain_c
    lag_off = model.Amplifier(0.0, 0.0, lag_off_y.real, 0.0, lead_off.drain_c,
                              y("lead8", "lag_a", "rf_in"))
    lag_on_y = y("lag", "lag_a", "lag_a")
    lag_gm = step_gm(values, "lag")
    lag_on = model.Amplifier(lag_gm, y("lag", "rf_in", "lag_a") / lag_gm, lag_off.load_g,
                             lag_on_y.real - lag_off.load_g, lag_on_y.imag / OMEGA - c_a,
                             y("lag", "lag_a", "rf_in"))

    # Effective gamma of the lag amplifier from its drain noise with the drain open.
    four_kt = 4 * model.BOLTZMANN * temperature
    noise_current = values["lag_drain_noise"] ** 2 * abs(lag_on_y) ** 2
    gamma = (noise_current - four_kt * lag_off.load_g) / (four_kt * lag_gm)
    if gamma <= 0:
        raise BenchError(f"the lag drain is quieter than its own load (gamma {gamma:.3f})")

    lag_network = model.LagNetwork(c_a + top["cw_lag_a"], top["llag"], top["rlag"], c_b, c_block)
    lead_network = model.LeadNetwork(c_1, c_m + top["cw_lead_m"], top["llead"], top["rlead"], c_2)
    return model.Gwaps(
        lag_input_y=y("lag", "rf_in", "rf_in"), lag_on=lag_on,
        lag_off=lag_off, lead_off=lead_off, lead=lead, on_fingers=np.asarray(fingers),
        lag_network=lag_network, lead_network=lead_network, junction_y=junction, gamma=gamma,
        ground_l=top["lgnd"], input_l=top["lin"], input_r=top["rin"],
        supply=model.Supply(*decoupling_cr, top["lsup"], top["rsup"]))


def core_value_names():
    names = ["lag_drain_noise"]
    for point, _, _, _ in core_points():
        names += [f"{point}_{kind}_{label}" for kind in ("supply", "gate")
                  for label in ("up", "down")]
    return names


def phase_error_deg(predicted, simulated):
    """Largest wrapped difference between two equally long lists of phases in degrees."""
    if not predicted or len(predicted) != len(simulated):
        raise BenchError("phases to compare are missing")
    errors = [abs(measure.wrap_degrees(p - s)) for p, s in zip(predicted, simulated)]
    return measure.worst_of(errors, max)


def gain_error_db(predicted, simulated):
    """Largest difference between two equally long lists of gains in dB."""
    if not predicted or len(predicted) != len(simulated):
        raise BenchError("gains to compare are missing")
    return measure.worst_of([abs(p - s) for p, s in zip(predicted, simulated)], max)


def transistor_s21(work, frequency=model.F0):
    s21 = {}
    for code in ALL_CODES:
        for state in ("lag", "lead"):
            points, (values,) = measure.read_wrdata(work / f"transistor_{state}{code}.txt", 1)
            s21[state, code] = complex(measure.at_frequency(points, values, frequency))
    return s21


# bench

def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set")


def main():
    header, netlist, work, supply, temperature = environment()
    top = element_values(TOP.read_text(), TOP_ELEMENTS)
    fingers = on_fingers(netlist.read_text())

    # The bias and the transistor runs are independent; the core needs the bias currents.
    with ThreadPoolExecutor(max_workers=2) as pool:
        bias_run = pool.submit(run_ngspice, bias_deck(header, netlist, supply, top), work,
                               "model_bias")
        transistor_run = pool.submit(run_ngspice, transistor_deck(header, netlist, supply), work,
                                     "model_transistors")
        currents = bias_currents(bias_run.result())
        core_log = run_ngspice(core_deck(header, netlist, supply, currents), work, "model_core")
        noise_log = run_ngspice(transistor_noise_deck(header, netlist, supply, temperature), work,
                                "model_transistor_noise")
        transistor_run.result()

    values = read_values(core_log, core_value_names())
    columns = {point: {port: read_column(work / f"core_{point}_{port}.txt")
                       for port in point_ports(point)}
               for point, _, _, _ in core_points()}
    gwaps = build_model(fingers, columns, values, top, temperature,
                        decoupling(work / "core_decoupling.txt"), damper(work / "core_damper.txt"))
    s21 = transistor_s21(work)

    # model and transistors at every code
    rows = gwaps.against_code(temperature)
    predicted = {code: (phase, lag, lead) for code, phase, lag, lead, _ in rows}
    simulated = {code: (measure.phase_step_deg(s21["lead", code], s21["lag", code]),
                        float(measure.db(s21["lag", code])), float(measure.db(s21["lead", code])))
                 for code in ALL_CODES}

    def compare(codes, column):
        return [predicted[code][column] for code in codes], \
            [simulated[code][column] for code in codes]

    def difference(codes):
        return [[table[code][2] - table[code][1] for code in codes]
                for table in (predicted, simulated)]

    figures = {}
    for code in CODES:
        figures[f"model_phase_code{code}_deg"] = predicted[code][0]
        figures[f"transistor_phase_code{code}_deg"] = simulated[code][0]
        figures[f"model_gain_lead_code{code}_db"] = predicted[code][2]
        figures[f"transistor_gain_lead_code{code}_db"] = simulated[code][2]
    figures["model_gain_lag_db"] = predicted[8][1]
    figures["transistor_gain_lag_db"] = simulated[8][1]
    model_nf = {state: gwaps.noise_figure_db(state, 8, temperature) for state in ("lag", "lead")}
    transistor_nf = read_values(noise_log, [f"transistor_nf_{state}_db" for state in model_nf])
    figures["model_nf_db"] = measure.worst_of(model_nf.values(), max)
    figures["transistor_nf_db"] = measure.worst_of(transistor_nf.values(), max)
    figures["nf_error_db"] = gain_error_db(
        list(model_nf.values()), [transistor_nf[f"transistor_nf_{state}_db"] for state in model_nf])
    figures["model_gamma"] = gwaps.gamma
    figures["model_gm_lag_ms"] = gwaps.lag_on.gm * 1e3
    figures["model_gm_lead_code8_ms"] = gwaps.lead.law(fingers[8]) * 1e3
    figures["model_gm_exponent"] = gwaps.lead.law.exponent
    figures["model_ib_lead_ua"] = currents["ib_lead"] * 1e6
    figures["model_lead_c1_pf"] = gwaps.lead_network.c_1 * 1e12
    figures["model_lead_drain_off_ff"] = gwaps.lead_off.drain_c * 1e15
    figures["model_decoupling_pf"] = gwaps.supply.decoupling_c * 1e12
    figures["phase_error_deg"] = phase_error_deg(*compare(ALL_CODES, 0))
    figures["held_out_phase_error_deg"] = phase_error_deg(*compare(HELD_OUT, 0))
    figures["held_out_lag_error_db"] = gain_error_db(*compare(HELD_OUT, 1))
    figures["held_out_lead_error_db"] = gain_error_db(*compare(HELD_OUT, 2))
    figures["held_out_gain_error_db"] = gain_error_db(*difference(HELD_OUT))
    figures["gain_error_db"] = gain_error_db(*difference(ALL_CODES))

    # differential phase at the band edges, held-out codes
    for frequency in BAND_EDGES:
        edge = transistor_s21(work, frequency)
        label = f"{frequency / 1e9:.1f}".replace(".", "p")
        model_phase = [gwaps.differential_phase_deg(code, frequency) for code in HELD_OUT]
        transistor_phase = [measure.phase_step_deg(edge["lead", code], edge["lag", code])
                            for code in HELD_OUT]
        figures[f"model_phase_{label}ghz_code8_deg"] = gwaps.differential_phase_deg(8, frequency)
        figures[f"transistor_phase_{label}ghz_code8_deg"] = measure.phase_step_deg(
            edge["lead", 8], edge["lag", 8])
        figures[f"band_phase_error_{label}ghz_deg"] = phase_error_deg(model_phase,
                                                                      transistor_phase)
    figures["band_phase_error_deg"] = max(figures[f"band_phase_error_{label}ghz_deg"]
                                          for label in ("2p3", "2p5"))

    with open(work / "model_against_code.csv", "w") as table:
        table.write("code,fingers,phase_deg,gain_lag_db,gain_lead_db,nf_lead_db,"
                    "transistor_phase_deg,transistor_gain_lag_db,transistor_gain_lead_db\n")
        for code, phase, gain_lag, gain_lead, nf in rows:
            transistor = ",".join(f"{value:.3f}" for value in simulated[code])
            table.write(f"{code},{fingers[code]},{phase:.3f},{gain_lag:.3f},{gain_lead:.3f},"
                        f"{nf:.3f},{transistor}\n")

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
