import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import draw_bias_ref  # noqa: E402
from magic_kit import read_subckt  # noqa: E402


@pytest.fixture(scope="module")
def block():
    # The drawing probes the kit's generators, so a missing Magic must fail here, not skip.
    assert shutil.which("magic"), "magic is not on the path"
    ports, devices = read_subckt(draw_bias_ref.SCHEMATIC, "bias_ref")
    drawn = draw_bias_ref.BiasRef(ports, devices)
    return ports, drawn, drawn.draw()


def placed(drawing):
    return {name: (x, y) for _, name, x, y in drawing.instances}


def centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def test_every_port_labelled_once(block):
    ports, _, drawing = block
    assert sorted(net for net, *_ in drawing.labels) == sorted(ports)


def test_output_mirrors_share_one_centroid(block):
    _, _, drawing = block
    where = placed(drawing)
    centres = []
    for mirror, cascode in draw_bias_ref.OUTPUTS:
        units = [xy for name, xy in where.items() if name.startswith(f"{mirror}_") and name[len(mirror) + 1:].isdigit()]
        assert len(units) == draw_bias_ref.ARRAY_SIZE
        assert len({x for x, _ in units}) == len({y for _, y in units}) == draw_bias_ref.ARRAY_SIZE
        centres.append(centroid(units))
    assert all(abs(c[0] - centres[0][0]) < 1 and abs(c[1] - centres[0][1]) < 1 for c in centres)


def test_array_is_a_latin_square():
    size = draw_bias_ref.ARRAY_SIZE
    for row in range(size):
        assert sorted(draw_bias_ref.symbol(row, column) for column in range(size)) == list(range(size))
    for column in range(size):
        assert sorted(draw_bias_ref.symbol(row, column) for row in range(size)) == list(range(size))


def test_beta_multiplier_centred_between_dummies(block):
    _, _, drawing = block
    where = placed(drawing)
    copies = [where[f"xmn2{tag}"] for tag in "abcd"]
    assert abs(centroid(copies)[0] - where["xmn1"][0]) < 1
    dummies = sorted(x for name, (x, _) in where.items() if name.startswith("xmn1_dummy"))
    xs = [x for x, _ in copies]
    assert len(dummies) == 2 and dummies[0] < min(xs) and dummies[1] > max(xs)


def test_set_resistor_between_dummies(block):
    _, _, drawing = block
    where = placed(drawing)
    dummies = sorted(where[name][0] for name in ("xrset_dummy0", "xrset_dummy1"))
    assert dummies[0] < where["xrset"][0] < dummies[1]


def test_pfet_pair_common_centroid(block):
    _, _, drawing = block
    where = placed(drawing)
    first = centroid([where["xmp1_a"], where["xmp1_b"]])
    second = centroid([where["xmp2_a"], where["xmp2_b"]])
    assert abs(first[0] - second[0]) < 1 and first[1] == second[1]


def test_missing_subcircuit_stops(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        read_subckt(empty, "bias_ref")
