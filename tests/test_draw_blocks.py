import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import draw_detector  # noqa: E402
import draw_trim_dac  # noqa: E402
from magic_kit import read_subckt  # noqa: E402


@pytest.fixture(scope="module", autouse=True)
def magic_present():
    # The drawings probe the kit's generators, so a missing Magic must fail here, not skip.
    assert shutil.which("magic"), "magic is not on the path"


@pytest.fixture(scope="module")
def dac():
    ports, devices = read_subckt(draw_trim_dac.SCHEMATIC, "trim_dac")
    block = draw_trim_dac.TrimDac(ports, devices)
    return ports, block, block.draw()


@pytest.fixture(scope="module")
def detector():
    ports, devices = read_subckt(draw_detector.SCHEMATIC, "detector")
    block = draw_detector.Detector(devices)
    return ports, block, block.draw()


def labels(drawing):
    return {net: (x, y) for net, _, x, y in drawing.labels}


def test_dac_outputs_in_slice_order_on_the_core_edge(dac):
    ports, block, drawing = dac
    found = labels(drawing)
    outputs = [net for net in ports if net.startswith("cg")]
    assert outputs == [f"cg{i}" for i in range(15)] + ["cghalf"]
    xs = [found[net][0] for net in outputs]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)
    ys = {found[net][1] for net in outputs}
    assert len(ys) == 1
    top = max(y1 for shapes in drawing.paint.values() for _, _, _, y1 in shapes)
    assert ys.pop() >= top - 500


def test_dac_each_line_runs_straight_from_its_input(dac):
    ports, block, drawing = dac
    found = labels(drawing)
    inputs = [net for net in ports if net.startswith("t") or net == "half"]
    for net, output in zip(inputs, [f"cg{i}" for i in range(15)] + ["cghalf"]):
        assert found[net][0] == found[output][0]
        assert found[net][1] < found[output][1]


def test_dac_every_port_labelled_once(dac):
    ports, block, drawing = dac
    assert sorted(net for net, *_ in drawing.labels) == sorted(ports)


def test_detector_followers_alike(detector):
    ports, block, drawing = detector
    placed = {name: (variant, x, y) for variant, name, x, y in drawing.instances}
    nfets = [placed[name] for name in ("xmtop", "xmdet")]
    assert nfets[0][0] == nfets[1][0]
    assert nfets[0][2] == nfets[1][2] == placed["xmref"][2]
    assert placed["xcdet"][0] == placed["xcref"][0] and placed["xcdet"][2] == placed["xcref"][2]
    assert placed["xcin"][0] == placed["xcinref"][0] and placed["xcin"][2] == placed["xcinref"][2]
    assert len(block.pockets) == 2


def test_detector_every_port_labelled_once(detector):
    ports, block, drawing = detector
    assert sorted(net for net, *_ in drawing.labels) == sorted(ports)


def test_missing_subcircuit_stops(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        read_subckt(empty, "trim_dac")
