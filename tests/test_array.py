"""The tiler and `jabtile array`: refusals, the drawn array's netlist and its edges."""

import subprocess
import sys
from pathlib import Path

import pytest

from jabtile import devices, netlists, prims, rules, sizes, tiler
from jabtile.cells import pr9t, pr9t2, rowdrv
from test_column8 import pair_heights, wide_balancer  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]


def jabtile(args, cwd):
    return subprocess.run([sys.executable, "-m", "jabtile.cli", *args], cwd=cwd, capture_output=True, text=True,
                          timeout=300)


@pytest.mark.parametrize("args, words", [
    (["--rows", "16"], "only the 8x8 array"),
    (["--cols", "4"], "only the 8x8 array"),
    (["--rows", "8.5"], "--rows '8.5' is not a whole number"),
    (["--cols", "eight"], "--cols 'eight' is not a whole number"),
    (["--cell", "nocell"], "--cell 'nocell'"),
    (["--cell", "pr9t_wide"], "--cell 'pr9t_wide'"),
    (["--sense", "latch"], "--sense 'latch'"),
    (["-o", "array.oas"], "does not end in .gds"),
])
def test_refusals_write_nothing(tmp_path, args, words):
    result = jabtile(["array", *args, "-o", "out/array8x8.gds"] if "-o" not in args else ["array", *args],
                     tmp_path)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], result.stderr
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cell, rows, cols, sense", [
    ("pr9t", 8, 16, "pulsed-pmos"), ("pr9t", 16, 8, "pulsed-pmos"), ("nocell", 8, 8, "pulsed-pmos"),
    ("pr9t", 8, 8, "nosense"),
])
def test_check_refuses(cell, rows, cols, sense):
    with pytest.raises(rules.RuleError):
        tiler.check(cell, rows, cols, sense)


@pytest.fixture(scope="module")
def drawn():
    return tiler.array()


def _devices(lines):
    return sorted(line.split()[0] + " " + " ".join(line.split()[1:]) for line in lines
                  if line.startswith("X"))


def test_placed_netlist_equals_the_schematic(drawn):
    rendered = [line for line in netlists.render("array8x8").splitlines()
                if line and not line.startswith("*")]
    assert rendered[0] == drawn.netlist[0]
    assert _devices(rendered) == _devices(drawn.netlist)


def test_every_port_is_labelled_once(drawn):
    labels = {}
    for name in prims.LAYERS:
        if name.endswith(".text"):
            for shape in drawn.cell.shapes(prims.layer(drawn.layout, name)).each():
                labels.setdefault(shape.text.string, 0)
                labels[shape.text.string] += 1
    assert sorted(labels) == sorted(tiler.PORTS)
    assert set(labels.values()) == {1}


def test_parts_are_placed(drawn):
    counts = {}
    for instance in drawn.cell.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
    assert counts == {"array8x8_column8": 8, "array8x8_replica": 1, "array8x8_rowdrv": 8,
                      "array8x8_pr9t2": 8, "array8x8_decoder": 1}


def pair_rows(drawn):
    """Heights of the left dummy column's pairs and of the leftmost column's, in the array."""
    placed = {}
    for instance in drawn.cell.each_inst():
        placed.setdefault(instance.cell.name, []).append(instance)
    left = min(instance.trans.disp.x for instance in placed["array8x8_pr9t2"])
    dummies = sorted(instance.trans.disp.y for instance in placed["array8x8_pr9t2"] if instance.trans.disp.x == left)
    column = min(placed["array8x8_column8"], key=lambda instance: instance.trans.disp.x)
    return dummies, [column.trans.disp.y + y for y in pair_heights(column.cell)]


def test_dummy_pairs_stand_at_the_columns_pair_step(drawn):
    dummies, column = pair_rows(drawn)
    assert dummies == column
    assert [b - a for a, b in zip(dummies, dummies[1:])] == [pr9t2.step(pr9t2.draw())] * 3


def test_dummy_pairs_follow_a_taller_bitcell(wide_balancer):
    # MAD at twice AC1's width sets pr9t's rails two rises further apart, and the pairs twice that
    wide = tiler.array(library=wide_balancer.library)
    dummies, column = pair_rows(wide)
    assert dummies == column
    assert [b - a for a, b in zip(dummies, dummies[1:])] == [wide_balancer.step + 4 * wide_balancer.rise] * 3


def test_the_array_is_written(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jabtile.cli", "array", "--cell", "pr9t", "--rows", "8",
                             "--cols", "8", "--sense", "pulsed-pmos", "-o", str(tmp_path / "array8x8.gds")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(tmp_path / "array8x8.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["array8x8"]


def taller_frame(rise):
    """pr9t's rails and row lines with the lower half moved `rise` nm down and the upper half `rise` nm up,
    as a wider NMOS row about the cell's centre line moves them. A negative rise stands for a narrower row."""
    bitcell = pr9t.draw()
    shifts = {"VSS": -rise, "WL": -rise, "WLPD": -rise, "VVSS": rise, "WLPU": rise, "VDD": rise}
    return {name: bitcell.ports[name][0][1].moved(0, shift) for name, shift in shifts.items()}


@pytest.mark.parametrize("rise, link", [(-350, 600), (-20, 930), (-15, 930), (0, 930), (100, 930)])
def test_row_driver_links_keep_m1b_under_the_top_track_in_a_taller_bitcell(rise, link):
    # Links follow the PMOS row up until their bar stands M1.b under the 0.3 um pads on the top track
    # at 1.365 um, 1.365 - 0.15 - 0.18 - 0.105 = 0.93 um. In the present cell they would follow it to
    # 0.95 um, so the track holds them. Pull-downs at 0.3 um drew the rails 350 nm closer in, where the
    # links stand at 0.6 um, and MAD at 1.2 um raises the PMOS row by 100 nm.
    layout = prims.new_layout()
    driver = rowdrv._Driver(layout.create_cell("rowdrv"), sizes.load("rowdrv"), devices.DEVICES_GDS,
                            taller_frame(rise))
    assert driver.tracks[3] == 1365
    assert driver.link_y == link
