import subprocess
import sys

import klayout.db as db
import pytest

from jabtile import prims
from jabtile.cells import sense_amp
from jabtile.checks import guard


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    path = tmp_path_factory.mktemp("guard") / "sense_amp.gds"
    sense_amp.draw().layout.write(str(path))
    return path


def flat_copy(source):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    return layout, top


def ring_box(layout, top):
    """The closed n-well tap loop of the flattened cell."""
    region = {name: db.Region(top.shapes(prims.layer(layout, name))).merged()
              for name in ("activ", "nwell", "psd", "metal1")}
    loops = ((region["activ"] & region["nwell"]) - region["psd"]) & region["metal1"]
    boxes = [polygon.bbox() for polygon in loops.merged().each() if polygon.holes()]
    assert len(boxes) == 1
    return boxes[0]


def cut(source, out, layer_name, gap):
    """A copy whose ring has a cut `gap` nm wide across its left side on one layer."""
    layout, top = flat_copy(source)
    ring = ring_box(layout, top)
    y = ring.center().y
    index = prims.layer(layout, layer_name)
    shapes = db.Region(top.shapes(index)) - db.Region(db.Box(ring.left - 10, y, ring.left + 400, y + gap))
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)
    layout.write(str(out))
    return out


def run(path, capsys):
    code = guard.main([str(path)])
    captured = capsys.readouterr()
    lines = (captured.out + captured.err).strip().splitlines()
    assert len(lines) == 1, lines
    return code, lines[0]


def test_the_drawn_cell_passes(good, capsys):
    code, line = run(good, capsys)
    assert code == 0
    assert "4 devices" in line and "closed n-well tap ring on VDD" in line


def test_a_cell_drawn_without_the_ring_fails(tmp_path, capsys):
    path = tmp_path / "no_ring.gds"
    sense_amp.draw(ring=None).layout.write(str(path))
    code, line = run(path, capsys)
    assert code != 0 and "no guard ring" in line


@pytest.mark.parametrize("layer_name", ["activ", "metal1"])
def test_a_ring_cut_by_5_nm_on_one_side_fails(good, tmp_path, capsys, layer_name):
    code, line = run(cut(good, tmp_path / "cut.gds", layer_name, 5), capsys)
    assert code != 0 and "guard ring" in line and "is open" in line


def test_a_ring_on_another_net_fails(good, tmp_path, capsys):
    layout, top = flat_copy(good)
    for name in ("metal1.text", "metal1.pin"):
        shapes = top.shapes(prims.layer(layout, name))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == "VDD":
                shape.text = db.Text("VDDA", shape.text.trans)
    path = tmp_path / "vdda.gds"
    layout.write(str(path))
    code, line = run(path, capsys)
    assert code != 0 and "guard ring" in line and "on VDDA, not VDD" in line


def test_the_smallest_ring_on_vdd_is_taken_in_either_order():
    small, large = db.Polygon(db.Box(0, 0, 10, 10)), db.Polygon(db.Box(0, 0, 20, 20))
    for rings in ([(small, "VDD"), (large, "VDD")], [(large, "VDD"), (small, "VDD")]):
        assert guard.tied_ring(rings, "cell") == small
    for rings in ([(small, "$4"), (large, "VDD")], [(large, "VDD"), (small, "$4")]):
        assert guard.tied_ring(rings, "cell") == large
    with pytest.raises(guard.GuardError, match=r"is on \$4, no net, not VDD"):
        guard.tied_ring([(small, "$4"), (large, None)], "cell")


def test_a_cell_without_the_pair_fails(tmp_path, capsys):
    code, line = run("build/pr9t.gds", capsys)
    assert code != 0 and "no input pair" in line


def test_two_top_cells_fail(good, tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(good))
    layout.create_cell("stray")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, line = run(path, capsys)
    assert code != 0 and "2 top cells" in line


def test_a_missing_file_fails(tmp_path, capsys):
    code, line = run(tmp_path / "none.gds", capsys)
    assert code != 0 and "is missing" in line


def test_a_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    code, line = run(path, capsys)
    assert code != 0 and "not a readable GDS" in line


def test_the_module_runs_from_the_command_line(good):
    result = subprocess.run([sys.executable, "-m", "jabtile.checks.guard", str(good)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("guard: sense_amp: the input pair")
