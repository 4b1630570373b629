import klayout.db as db
import pytest

from jabtile import devices, netlists, prims, rules, sizes
from jabtile.cells import pr9t, rowdrv
from test_pr9t import device_lines


@pytest.fixture(scope="module")
def drawn():
    return rowdrv.draw()


@pytest.fixture(scope="module")
def bitcell():
    return pr9t.draw()


def labels(drawn):
    """Port name to its metal, from the texts of the top cell that sit on that metal."""
    layout, cell = drawn.layout, drawn.cell
    found = {}
    for metal in ("metal1", "metal2", "metal3"):
        shapes = db.Region(cell.shapes(prims.layer(layout, metal)))
        for shape in cell.shapes(prims.layer(layout, f"{metal}.text")).each():
            point = shape.text.trans.disp
            if shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))):
                found[shape.text.string] = metal
    return found


def line_faults(drawn, bitcell):
    """Outputs that do not leave the right edge on second metal at pr9t's row-line heights."""
    right = prims.boxes(drawn.cell, "boundary")[0].right
    metal2 = db.Region(drawn.cell.begin_shapes_rec(prims.layer(drawn.layout, "metal2"))).merged()
    faults = []
    for name in rowdrv.OUTPUTS:
        row = bitcell.ports[name][0][1]
        (metal, box), = drawn.ports[name]
        edge = db.Region(db.Box(right - 1, row.bottom, right, row.top))
        at_edge = [p.bbox() for p in metal2.interacting(edge).each()]
        if metal != "metal2" or (box.bottom, box.top, box.right) != (row.bottom, row.top, right):
            faults.append(f"{name} port {metal} {box}")
        elif len(at_edge) != 1 or (at_edge[0].bottom, at_edge[0].top) != (row.bottom, row.top):
            faults.append(f"{name} at the edge {at_edge}")
    return faults


def outline_faults(drawn, bitcell):
    """Shapes of the driver above or below pr9t's outline."""
    outline = prims.boxes(bitcell.cell, "boundary")[0]
    box = drawn.cell.bbox()
    return [] if outline.bottom <= box.bottom and box.top <= outline.top else [f"{box} outside {outline}"]


def test_drawn_netlist_equals_the_rendered_schematic(drawn):
    schematic = netlists.render("rowdrv").splitlines()
    assert device_lines(drawn.netlist) == device_lines(schematic)
    assert [line for line in schematic if line.startswith(".subckt")] == [drawn.netlist[0]]
    assert len(device_lines(drawn.netlist)) == 48


def test_the_boost_capacitor_is_an_nmos_with_both_channel_ends_on_kick(drawn):
    line, = [line for line in drawn.netlist if line.startswith("XCB ")]
    assert line.split()[1:6] == ["KICK", "WL", "KICK", "VSS", "sg13_lv_nmos"]
    size = sizes.load("rowdrv")["CB"]
    assert f"w={size.w_um:g}u l={size.l_um:g}u ng=1" in line


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    found = labels(drawn)
    assert sorted(found) == sorted(rowdrv.PORTS)
    assert {found[name] for name in rowdrv.INPUTS + rowdrv.OUTPUTS} == {"metal2"}
    assert found["VDD"] == found["VSS"] == "metal1"
    for metal in ("metal1", "metal2", "metal3"):
        for shape in drawn.cell.shapes(prims.layer(drawn.layout, f"{metal}.pin")).each():
            assert not shape.is_text() or shape.text.string in found


def test_outputs_leave_the_right_edge_on_the_row_lines(drawn, bitcell):
    assert line_faults(drawn, bitcell) == []
    for name in rowdrv.OUTPUTS:
        (_, box), = drawn.ports[name]
        assert box.height() == 200


def test_inputs_reach_the_left_edge(drawn):
    for name in rowdrv.INPUTS:
        (metal, box), = drawn.ports[name]
        assert metal == "metal2" and box.left == 0


def test_rails_are_the_bitcells(drawn, bitcell):
    right = prims.boxes(drawn.cell, "boundary")[0].right
    for name in ("VDD", "VSS"):
        (metal, box), = drawn.ports[name]
        row = bitcell.ports[name][0][1]
        assert metal == "metal1" and (box.left, box.bottom, box.right, box.top) == (0, row.bottom, right, row.top)


def test_outline_within_the_bitcells_height(drawn, bitcell):
    assert outline_faults(drawn, bitcell) == []
    outline = prims.boxes(drawn.cell, "boundary")[0]
    reference = prims.boxes(bitcell.cell, "boundary")[0]
    assert (outline.bottom, outline.top) == (reference.bottom, reference.top)


def test_line_check_sees_a_line_5_nm_off_or_short(bitcell):
    for name, change in (("WL", db.Vector(0, 5)), ("VVSS", db.Vector(0, -5)), ("WLPU", db.Vector(-5, 0))):
        shifted = rowdrv.draw()
        metal2 = prims.layer(shifted.layout, "metal2")
        (_, box), = shifted.ports[name]
        moved = box.moved(change)
        shapes = shifted.cell.shapes(metal2)
        for shape in list(shapes.each()):
            if shape.is_box() and shape.box == box:
                shapes.erase(shape)
        shapes.insert(moved)
        shifted.ports[name] = [("metal2", moved)]
        assert [fault.split()[0] for fault in line_faults(shifted, bitcell)] == [name]


def test_outline_check_sees_a_shape_5_nm_out(bitcell):
    outline = prims.boxes(bitcell.cell, "boundary")[0]
    for bottom in (outline.top - 100, outline.bottom - 5):
        grown = rowdrv.draw()
        prims.rect(grown.cell, "metal3", 1000, bottom, 1200, bottom + 105)
        assert len(outline_faults(grown, bitcell)) == 1


def test_the_mirrored_pair_keeps_each_rows_lines_apart():
    numbered = rowdrv.INPUTS + rowdrv.OUTPUTS
    pair = prims.mirror(rowdrv.draw(), "VDD", "rowdrv2", numbered=numbered)
    metal2 = db.Region(pair.cell.begin_shapes_rec(prims.layer(pair.layout, "metal2"))).merged()
    for name in numbered:
        (_, first), = pair.ports[f"{name}0"]
        (_, second), = pair.ports[f"{name}1"]
        touching = metal2.interacting(db.Region(first))
        assert not touching.interacting(db.Region(second)), name
    assert len(pair.ports["VDD"]) == 1
    assert len(device_lines(pair.netlist)) == 96


def test_a_size_table_without_the_boost_capacitor_is_refused():
    size_of = sizes.load("rowdrv")
    del size_of["CB"]
    with pytest.raises(rules.RuleError, match="lacks CB"):
        rowdrv.draw(size_of)


def test_a_three_finger_word_line_pull_up_is_refused(tmp_path):
    size_of = sizes.load("rowdrv")
    size_of["MP"] = rules.check("sg13_lv_pmos", 2.1, 0.13, 3)
    library = tmp_path / "devices.gds"
    devices.build(devices.design_items() + [size_of["MP"]], library)
    with pytest.raises(rules.RuleError, match="4 contact columns for 3 nets"):
        rowdrv.draw(size_of, library=library)


def test_a_single_finger_word_line_pull_up_is_refused(tmp_path):
    size_of = sizes.load("rowdrv")
    size_of["MP"] = rules.check("sg13_lv_pmos", 2.0, 0.13, 1)
    library = tmp_path / "devices.gds"
    devices.build(devices.design_items() + [size_of["MP"]], library)
    with pytest.raises(rules.RuleError) as caught:
        rowdrv.draw(size_of, library=library)
    assert str(caught.value) == ("rowdrv: MP of W 2 um in 1 finger is not drawn; its PU_N pad needs a second "
                                 "finger, clear of MN's gate under the first")


@pytest.mark.xfail(strict=True, raises=ValueError,
                   reason="a single KICK_P finger whose gate end passes KICK_N's stops the generator with an empty "
                          "gate-poly box instead of a drawing or a one-line refusal")
def test_a_single_finger_kick_pull_up_is_drawn_or_refused_in_one_line(tmp_path, bitcell):
    size_of = sizes.load("rowdrv")
    # KICK_P 1 um wider than KICK_N, the two together 0.8 um short of the room between pr9t's rails, so
    # that their gate ends overlap by 0.22 um whatever the sizes file holds
    vss, vdd = (bitcell.ports[rail][0][1] for rail in ("VSS", "VDD"))
    kick_n = (vdd.bottom - vss.top - 1800) // 2 // prims.GRID * prims.GRID
    size_of["KICK_P"] = rules.check("sg13_lv_pmos", (kick_n + 1000) / 1000, 0.13, 1)
    size_of["KICK_N"] = rules.check("sg13_lv_nmos", kick_n / 1000, 0.13, 1)
    library = tmp_path / "devices.gds"
    devices.build(devices.design_items() + [size_of["KICK_P"], size_of["KICK_N"]], library)
    try:
        rowdrv.draw(size_of, library=library)
    except rules.RuleError as error:
        assert "KICK_P" in str(error)
