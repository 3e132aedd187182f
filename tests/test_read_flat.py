import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import magic_kit  # noqa: E402

NETLIST = """* two halves and a leaf device
.subckt top in out vdd vss
xleft in mid vdd vss half
xright mid out vdd vss half
xload out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; load
.ends

.subckt half a y vdd vss
xmn y inner vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmp y inner vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
xr a inner vss sky130_fd_pr__res_high_po_0p35 l=3
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    return path


def test_instances_expand_with_prefixed_names(netlist):
    ports, devices = magic_kit.read_flat(netlist, "top")
    assert ports == ["in", "out", "vdd", "vss"]
    assert sorted(devices) == ["xleft_xmn", "xleft_xmp", "xleft_xr", "xload",
                               "xright_xmn", "xright_xmp", "xright_xr"]
    # ports map to the nets of the level above, inner nets take the instance's name
    assert devices["xleft_xmn"].nets == ["mid", "xleft_inner", "vss", "vss"]
    assert devices["xright_xr"].nets == ["mid", "xright_inner", "vss"]
    assert devices["xright_xmp"].size("w") == 2.0
    assert devices["xright_xmp"].size("l") == 0.15
    assert devices["xload"].model == "sky130_fd_pr__cap_mim_m3_1"


def test_reader_returns_instances_as_devices(netlist):
    _, devices = magic_kit.read_subckt(netlist, "top")
    assert devices["xleft"].model == "half"
    assert devices["xleft"].nets == ["in", "mid", "vdd", "vss"]
    assert devices["xload"].nets == ["out", "vss"]


def test_a_leaf_reads_alike_either_way(netlist):
    flat = magic_kit.read_flat(netlist, "half")
    plain = magic_kit.read_subckt(netlist, "half")
    assert flat[0] == plain[0]
    assert {name: (d.nets, d.model, d.params) for name, d in flat[1].items()} == \
        {name: (d.nets, d.model, d.params) for name, d in plain[1].items()}


def test_missing_subcircuit_fails(netlist, tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(NETLIST.replace(".subckt half", ".subckt other"))
    with pytest.raises(SystemExit):
        magic_kit.read_flat(broken, "top")


def test_wrong_port_count_fails(netlist, tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(NETLIST.replace("xright mid out vdd vss half", "xright mid out vss half"))
    with pytest.raises(AssertionError):
        magic_kit.read_flat(broken, "top")
