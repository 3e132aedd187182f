#!/usr/bin/env python3
"""GWAPS comparator preamp stability in its auto-zero loop, with the loop opened in the netlist."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from calibration import run_ngspice  # noqa: E402

ROOT = Path.cwd()
TOP = ROOT / "cells" / "gwaps.sp"

# The auto-zero switches join each preamp input gate to the opposite output. The open copy of
# the comparator takes the output side of those switches out to ports of their own, so the
# bench can inject between them and the outputs with every real load left in place.
OPEN_PORTS = ("outp", "outn", "loopp", "loopn")
LOOP = {"outn": "loopp", "outp": "loopn"}
GATES = ("gp", "gn")


class NetlistError(RuntimeError):
    pass


def subcircuit_lines(lines, name):
    """Index of the .subckt line of `name` and of its .ends; it must be defined once."""
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise NetlistError(f"subcircuit {name} is defined {len(starts)} times")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].split()[:1] == [".ends"]:
            return starts[0], end
    raise NetlistError(f"subcircuit {name} has no .ends")


def open_comparator(netlist):
    """A copy of subcircuit comparator named comparator_open, with ports outp outn loopp loopn
    added and its auto-zero loop cut between the switches and the outputs.

    The extraction is flat, so there the four switches are the transistors that join a gate net
    (..gp or ..gn) to outn or outp. The schematic keeps its preamp as an instance, whose loop
    ports are then moved instead.
    """
    lines = netlist.replace("\n+", " ").splitlines()
    start, end = subcircuit_lines(lines, "comparator")
    body = []
    cut = 0
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[-1] == "comparator_preamp":
            if len(words) != 12 or (words[7], words[8]) != ("outn", "outp"):
                raise NetlistError(f"the preamp's loop ports are not on outn and outp: {line}")
            words[7], words[8] = "loopp", "loopn"
            cut += 2
        elif len(words) >= 6 and words[0][0] in "Xx" and "fet" in words[5]:
            ends = (words[1], words[3])
            gate_side = [net for net in ends if net.endswith(GATES)]
            out_side = [net for net in ends if net in LOOP]
            if gate_side and out_side:
                side = 1 if words[1] in LOOP else 3
                words[side] = LOOP[words[side]]
                cut += 1
        body.append(" ".join(words))
    if cut not in (2, 4):
        raise NetlistError(f"cut the auto-zero loop in {cut} places, not 4 switches or 2 ports")
    ports = lines[start].split()[2:]
    if not {"outp", "outn"}.isdisjoint(ports) or "loopp" in ports:
        raise NetlistError("the comparator already has output or loop ports")
    header = " ".join([".subckt", "comparator_open"] + ports + list(OPEN_PORTS))
    return "\n".join(lines + [header] + body + [".ends comparator_open"]) + "\n"


def deck(header, netlist):
    return f"""* GWAPS comparator preamp stability in auto-zero
.include {header}
.include {netlist}
.include {TOP}
.param inject_v=1 inject_i=0 port_ac=0

* lag and lead replica inputs
.subckt reference_loads ib_lag ib_lead vdd vss
xmlag ib_lag ib_lag vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 nf=24 ad=2.9232 as=3.1668 pd=6.96 ps=9.22
xmlead ib_lead ib_lead vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 nf=24 ad=2.9232 as=3.1668 pd=6.96 ps=9.22
.ends

* supply and controls
vsup supply 0 {{vdd}}
xpackage supply 0 vdd vss package
xdecoupling vdd vss decoupling
vaz az 0 {{vdd}}
vlatch latch 0 0

* comparator for the operating point
xbias1 ib_lag1 ib_lead1 vdd vdd ib_det1 ib_cmp1 vdd vss bias_ref
xloads1 ib_lag1 ib_lead1 vdd vss reference_loads
rport1 rf1 0 25   ; the core's output and the 50 ohm port in parallel
xdet1 rf1 ib_det1 vdet1 vref1 vdd vss detector
xcmp vdet1 vref1 az latch ib_cmp1 decision vdd vss comparator
xbufdecision decision vss vss vdd vdd decision_logic sky130_fd_sc_hd__buf_2

* comparator with the loop opened
* Middlebrook's double injection at the preamp outputs (a voltage run, then a current run)
* gives the loop gain. Both halves are driven in antiphase, so this is the differential loop.
xbias2 ib_lag2 ib_lead2 vdd vdd ib_det2 ib_cmp2 vdd vss bias_ref
xloads2 ib_lag2 ib_lead2 vdd vss reference_loads
vport2 rf2_port 0 dc 0 ac {{port_ac}}
rport2 rf2_port rf2 25
xdet2 rf2 ib_det2 vdet2 vref2 vdd vss detector
xopen vdet2 vref2 az latch ib_cmp2 decision2 vdd vss outp outn loopp loopn comparator_open
xbufdecision2 decision2 vss vss vdd vdd decision_logic2 sky130_fd_sc_hd__buf_2
vprobep loopp outn dc 0 ac {{inject_v}}
vproben loopn outp dc 0 ac {{-inject_v}}
iprobep vss loopp dc 0 ac {{inject_i}}
iproben vss loopn dc 0 ac {{-inject_i}}

.control
set num_threads=1

* operating point
op
let out_v = v(xcmp.outp)
echo "preamp_out_v = $&out_v"

* loop gain by double injection
ac dec 40 1e3 1e10
let vforward = v(loopp)
let vreturn = v(outn)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 40 1e3 1e10
let iprobe = -i(vprobep)
let tv = -ac1.vreturn/ac1.vforward
let ti = -iprobe/(iprobe + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover_hz
let gain_dc = mag(loop[0])
let pm = 180 + crossover_deg
echo "preamp_gain = $&gain_dc"
let crossover_mhz = crossover_hz/1e6
echo "preamp_crossover_mhz = $&crossover_mhz"
echo "preamp_pm_deg = $&pm"

* detector load on rf_out
alterparam inject_i=0
alterparam port_ac=1
reset
ac lin 1 2.4e9 2.4e9
let admittance = -i(vport2) / v(rf2)
let load_ff = 1e15 * imag(admittance) / (2 * pi * frequency)
let load_kohm = 1e-3 / real(admittance)
echo "det_load_ff = $&load_ff"
echo "det_load_kohm = $&load_kohm"
.endc
.end
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    work = Path(os.environ["SIGNOFF_DIR"])
    opened = work / "cells_open_loop.spice"
    opened.write_text(open_comparator(netlist.read_text()))
    path = work / "stability.sp"
    path.write_text(deck(header, opened))
    text = run_ngspice(path, work / "stability.log")
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in (
                "preamp_out_v", "preamp_gain", "preamp_crossover_mhz", "preamp_pm_deg",
                "det_load_ff", "det_load_kohm"):
            print(line.strip())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, NetlistError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
