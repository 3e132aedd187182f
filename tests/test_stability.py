import pytest

import stability

FLAT = """.subckt comparator vdet vref az latch ib_cmp decision vdd vss
X40 outn xpreamp_az_b xpreamp_gp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X47 xpreamp_gn xpreamp_az_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X99 xpreamp_gn xpreamp_az_d outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X107 outn xpreamp_az_d xpreamp_gp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X5 outn xpreamp_gp xpreamp_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5
Cw1 outn outp 1e-15
.ends
"""

HIERARCHICAL = """.subckt comparator vdet vref az latch ib_cmp decision vdd vss
xpreamp vdet vref az ib_cmp outp outn outn outp vdd vss comparator_preamp
xlatch outp outn latch decision vdd vss comparator_latch
.ends
"""


def body(text):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt comparator_open")))
    return lines[start], lines[start + 1:lines.index(".ends comparator_open")]


def test_the_extraction_is_cut_at_the_four_switches():
    header, lines = body(stability.open_comparator(FLAT))
    assert header.split()[-4:] == ["outp", "outn", "loopp", "loopn"]
    assert lines[0].startswith("X40 loopp xpreamp_az_b xpreamp_gp")
    assert lines[1].startswith("X47 xpreamp_gn xpreamp_az_b loopn")
    assert lines[2].startswith("X99 xpreamp_gn xpreamp_az_d loopn")
    assert lines[3].startswith("X107 loopp xpreamp_az_d xpreamp_gp")
    # the input device and the wiring keep the outputs
    assert lines[4].startswith("X5 outn xpreamp_gp") and lines[5] == "Cw1 outn outp 1e-15"


def test_the_original_comparator_stays():
    text = stability.open_comparator(FLAT)
    assert text.startswith(FLAT.splitlines()[0]) and "X40 outn xpreamp_az_b" in text


def test_the_schematic_is_cut_at_the_preamp_ports():
    _, lines = body(stability.open_comparator(HIERARCHICAL))
    assert lines[0] == "xpreamp vdet vref az ib_cmp outp outn loopp loopn vdd vss comparator_preamp"
    assert lines[1].startswith("xlatch outp outn")


@pytest.mark.parametrize("netlist", [
    FLAT.replace("X47 xpreamp_gn xpreamp_az_b outp", "X47 xpreamp_gn xpreamp_az_b vdd"),
    HIERARCHICAL.replace("outp outn outn outp", "outp outn outp outn"),
    FLAT.replace(".subckt comparator ", ".subckt comparator_copy "),
    FLAT + FLAT,
    FLAT.replace(".ends", ""),
    FLAT.replace("decision vdd vss", "decision outp vdd vss", 1)])
def test_a_loop_that_cannot_be_cut_fails(netlist):
    with pytest.raises(stability.NetlistError):
        stability.open_comparator(netlist)
