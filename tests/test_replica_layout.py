import subprocess
import sys

import klayout.db as db
import pytest

from jabtile import netlists, prims, rules, sizes
from jabtile.cells import column8, pr9t2, replica, sense_amp
from test_column8 import port_labels
from test_pr9t import device_lines


@pytest.fixture(scope="module")
def drawn():
    return replica.draw()


@pytest.fixture(scope="module")
def column():
    return column8.draw()


def outline(drawn):
    return prims.boxes(drawn.cell, "boundary")[0]


def test_drawn_netlist_equals_the_rendered_schematic(drawn):
    schematic = netlists.render("replica").splitlines()
    assert device_lines(drawn.netlist) == device_lines(schematic)
    assert [line for line in schematic if line.startswith(".subckt")] == [drawn.netlist[0]]
    # six inverters, the reset, two replica devices, the line's load and a load a row
    assert len(device_lines(drawn.netlist)) == 12 + 1 + 2 + 1 + 8


def test_every_load_is_mdr(drawn):
    mdr = sizes.load("pr9t")["MDR"]
    loads = [line.split() for line in drawn.netlist if line.startswith("XLOAD")]
    assert len(loads) == replica.ROWS
    for words in loads:
        assert words[1:5] == ["RBLR", "VDD", "VSS", "VDD"]
        assert words[5:8] == [mdr.device, f"w={mdr.w_um:g}u", f"l={mdr.l_um:g}u"]


def test_the_outline_is_one_pitch_and_the_column_s_height(drawn, column):
    assert outline(drawn).width() == sense_amp.column_pitch()
    assert outline(drawn).height() == outline(column).height()
    assert [cell.name for cell in drawn.layout.top_cells()] == ["replica"]


def test_iso_and_sae_cross_the_cell_at_the_column_s_heights(drawn, column):
    for name in ("ISO", "SAE"):
        (metal, box), = drawn.ports[name]
        (column_metal, column_box), = column.ports[name]
        assert metal == column_metal == "metal3"
        assert (box.bottom, box.top) == (column_box.bottom, column_box.top), name
        assert (box.left, box.right) == (0, outline(drawn).right), name


def test_the_edge_rails_and_wells_meet_the_column_s(drawn, column):
    pitch = outline(drawn).width()
    for name in ("metal1", "nwell"):
        mine = db.Region(drawn.cell.begin_shapes_rec(prims.layer(drawn.layout, name)))
        theirs = db.Region(column.cell.begin_shapes_rec(prims.layer(column.layout, name)))
        left = (mine & db.Region(db.Box(0, 0, 1, outline(drawn).top))).merged()
        right = (theirs & db.Region(db.Box(pitch - 1, 0, pitch, outline(column).top))).merged()
        assert (left ^ right.moved(-(pitch - 1), 0)).is_empty(), name


def test_every_port_is_labelled_in_the_top_cell_and_no_other_name(drawn):
    found = port_labels(drawn)
    assert sorted(found) == sorted(replica.PORTS)
    assert found["SEN"] == "metal2"
    (_, sen), = drawn.ports["SEN"]
    assert sen.bottom == 0
    for index in drawn.layout.each_cell_bottom_up():
        child = drawn.layout.cell(index)
        if child.name != "replica":
            assert not port_labels(prims.Drawn(drawn.layout, child)), child.name


def test_the_line_runs_on_rbl_s_metal_and_lane_over_the_rows(drawn, column):
    pair = pr9t2.draw()
    (_, rbl), = pair.ports["RBL"]
    bottom = min(inst.trans.disp.y for inst in column.cell.each_inst() if inst.cell.name == "pr9t2")
    rows = db.Box(rbl.left, bottom + prims.boxes(pair.cell, "boundary")[0].bottom, rbl.right, outline(column).top)
    line = db.Region(drawn.cell.begin_shapes_rec(prims.layer(drawn.layout, "metal3")))
    assert (db.Region(rows) - line).is_empty()


def test_a_size_table_without_the_detector_is_refused():
    size_of = sizes.load("replica")
    del size_of["DETECT_N"]
    with pytest.raises(rules.RuleError, match="lacks DETECT_N"):
        replica.draw(size_of)


def test_a_device_too_wide_for_its_half_is_refused():
    size_of = sizes.load("replica")
    size_of["RESET"] = rules.check("sg13_lv_nmos", 3.0, 0.13)
    with pytest.raises(rules.RuleError, match="RESET is 3 um wide a finger"):
        replica.draw(size_of)


def test_main_takes_no_argument(capsys):
    assert replica.main(["pair"]) == 2
    assert capsys.readouterr().err.strip() == "replica: takes no arguments, not pair"


def test_the_command_line_draws_it_and_refuses_a_bad_output(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jabtile.cli", "cell", "replica", "-o",
                             str(tmp_path / "replica.gds")], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "replica.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["replica"]

    result = subprocess.run([sys.executable, "-m", "jabtile.cli", "cell", "replica", "-o",
                             str(tmp_path / "replica.oas")], capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "does not end in .gds" in result.stderr.strip().splitlines()[-1]
    assert not (tmp_path / "replica.oas").exists()
