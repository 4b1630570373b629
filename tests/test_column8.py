from types import SimpleNamespace

import klayout.db as db
import pytest

from jabtile import devices, netlists, prims, rules, sizes
from jabtile.cells import column8, pr9t, pr9t2, sense_amp
from test_pr9t import device_lines


@pytest.fixture(scope="module")
def drawn():
    return column8.draw()


def mad_line(size, w_um):
    return f'MAD = {{device = "{size.device}", w = {w_um:.2f}, l = {size.l_um:.2f}}}'


@pytest.fixture
def wide_balancer(tmp_path, monkeypatch):
    """pr9t with MAD at twice AC1's width, as the array's balancer fault draws it: a sizes file and a device
    library of its own, and the loader without its AC1 and MAD rule.

    Returns the library, the present pr9t and its pair step, and the rise, how far MAD's activ stands out of
    the present NMOS row above and below.
    """
    present = sizes.load("pr9t")
    wide_nm = 2 * present["AC1"].w_nm
    rise = (wide_nm - max(present[name].w_nm for name in pr9t.NMOS_CHAIN)) // 2
    assert rise > 0, f"MAD at {wide_nm} nm is no wider than the present NMOS row"
    taller = SimpleNamespace(bitcell=pr9t.draw(), step=pr9t2.step(pr9t2.draw()), rise=rise)

    narrow = mad_line(present["MAD"], present["MAD"].w_um)
    text = sizes.SIZES.read_text()
    assert text.count(narrow) == 1
    table = tmp_path / "sizes.toml"
    table.write_text(text.replace(narrow, mad_line(present["MAD"], wide_nm / 1000)))
    monkeypatch.setattr(sizes, "SIZES", table)
    monkeypatch.setattr(sizes, "MATCHED", tuple(rule for rule in sizes.MATCHED if rule[1] != "MAD"))
    assert sizes.load("pr9t")["MAD"].w_nm == wide_nm

    # the build's device library has no MAD of this width
    taller.library = devices.build(devices.design_items(), tmp_path / "devices.gds")
    return taller


def rail_heights(bitcell):
    """Centre heights of pr9t's VSS and VDD rails."""
    return [prims.centre_y(bitcell.ports[rail][0][1]) for rail in ("VSS", "VDD")]


def pair_heights(cell):
    return sorted(instance.trans.disp.y for instance in cell.each_inst() if instance.cell.name == "pr9t2")


def outline(drawn):
    return prims.boxes(drawn.cell, "boundary")[0]


def test_drawn_netlist_equals_the_rendered_schematic(drawn):
    schematic = netlists.render("column8").splitlines()
    assert device_lines(drawn.netlist) == device_lines(schematic)
    assert [line for line in schematic if line.startswith(".subckt")] == [drawn.netlist[0]]
    # four bitcell pairs, eight references, the foot's nine devices and the sense amplifier
    assert len(device_lines(drawn.netlist)) == 4 + 8 + 9 + 1


def test_every_reference_device_is_mdr(drawn):
    mdr = sizes.load("pr9t")["MDR"]
    references = [line.split() for line in drawn.netlist if line.startswith("XREF")]
    assert len(references) == column8.ROWS
    for row, words in enumerate(references):
        assert words[1:5] == ["REF", "VSS", f"VVSS{row}", "VDD"]
        assert words[5:8] == [mdr.device, f"w={mdr.w_um:g}u", f"l={mdr.l_um:g}u"]


def test_the_column_is_one_pitch_wide_and_one_top_cell(drawn):
    pair = pr9t2.draw()
    pair_width = prims.boxes(pair.cell, "boundary")[0].width()
    strip = sense_amp.reference_strip(sizes.load("pr9t")["MDR"])
    assert outline(drawn).width() == max(pair_width + strip, sense_amp.MIN_PITCH) == sense_amp.column_pitch()
    assert [cell.name for cell in drawn.layout.top_cells()] == ["column8"]


def port_labels(drawn):
    """Port name to the metal under its text, for texts of the top cell over metal anywhere below it."""
    found = {}
    for metal in ("metal1", "metal2", "metal3", "metal4"):
        shapes = db.Region(drawn.cell.begin_shapes_rec(prims.layer(drawn.layout, metal)))
        for shape in drawn.cell.shapes(prims.layer(drawn.layout, f"{metal}.text")).each():
            point = shape.text.trans.disp
            if shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))):
                found[shape.text.string] = metal
    return found


def test_every_port_is_labelled_in_the_top_cell_and_no_other_name(drawn):
    found = port_labels(drawn)
    assert sorted(found) == sorted(column8.PORTS)
    assert {found[f"{line}{row}"] for line in column8.ROW_LINES for row in range(column8.ROWS)} == {"metal2"}
    assert found["DIN"] == "metal4"
    for index in drawn.layout.each_cell_bottom_up():
        child = drawn.layout.cell(index)
        if child.name != "column8":
            assert not port_labels(prims.Drawn(drawn.layout, child)), child.name


def test_row_lines_and_strobes_reach_both_sides(drawn):
    box = outline(drawn)
    for name in [f"{line}{row}" for line in column8.ROW_LINES for row in range(column8.ROWS)] + ["PRE", "PG",
                                                                                                   "ISO", "SAE"]:
        (_, shape), = drawn.ports[name]
        assert (shape.left, shape.right) == (0, box.right), name


def test_din_and_dout_leave_at_the_bottom_edge(drawn):
    for name in ("DIN", "DOUT"):
        (_, shape), = drawn.ports[name]
        assert shape.bottom == 0, name


def test_the_pair_is_two_columns_side_by_side():
    pair = column8.draw_pair()
    assert outline(pair).width() == 2 * sense_amp.column_pitch()
    schematic = netlists.render("column8_pair").splitlines()
    assert len([line for line in schematic if line.startswith("XCOLUMN")]) == 2
    assert schematic[1].split()[2:] == column8.PAIR_PORTS


def test_a_size_table_without_the_load_is_refused():
    size_of = sizes.load("column8")
    del size_of["CREF"]
    with pytest.raises(rules.RuleError, match="lacks CREF"):
        column8.draw(size_of)


def test_a_device_of_two_fingers_is_refused():
    size_of = sizes.load("column8")
    size_of["INV_P"] = rules.check("sg13_lv_pmos", 1.2, 0.13, 2)
    with pytest.raises(rules.RuleError, match="INV_P has 2 fingers"):
        column8.draw(size_of)


def test_main_takes_pair_or_nothing(capsys):
    assert column8.main(["triple"]) == 2
    assert capsys.readouterr().err.strip() == "column8: takes no argument but pair, not triple"


def test_pairs_stand_at_the_step_of_the_drawn_pair(drawn):
    # the pair mirrors about pr9t's VDD rail, so its VSS rails stand twice the VSS to VDD distance apart
    vss, vdd = rail_heights(pr9t.draw())
    step = pr9t2.step(pr9t2.draw())
    assert step == 2 * (vdd - vss)
    heights = pair_heights(drawn.cell)
    assert [b - a for a, b in zip(heights, heights[1:])] == [step] * 3


def test_the_step_follows_a_taller_bitcell(wide_balancer):
    # MAD's activ stands out of the present NMOS row by the rise on each side of its centre line, so the VSS
    # rail moves that far down, the VDD rail as far up, and the pair's two VSS rails four rises further apart
    library, rise = wide_balancer.library, wide_balancer.rise
    vss, vdd = rail_heights(wide_balancer.bitcell)
    assert rail_heights(pr9t.draw(library=library)) == [vss - rise, vdd + rise]
    step = pr9t2.step(pr9t2.draw(library=library))
    assert step == wide_balancer.step + 4 * rise
    column = column8.draw(library=library)
    heights = pair_heights(column.cell)
    assert [b - a for a, b in zip(heights, heights[1:])] == [step] * 3


def test_the_step_is_the_same_whichever_rail_comes_first():
    vss, vdd = rail_heights(pr9t.draw())
    pair = pr9t2.draw()
    reversed_rails = prims.Drawn(pair.layout, pair.cell, dict(pair.ports, VSS=pair.ports["VSS"][::-1]))
    assert pr9t2.step(reversed_rails) == pr9t2.step(pair) == 2 * (vdd - vss)


def test_the_step_refuses_a_cell_without_two_equal_vss_rails():
    with pytest.raises(rules.RuleError, match="pr9t has 1 VSS rail, not the two of a mirrored pair"):
        pr9t2.step(pr9t.draw())
    pair = pr9t2.draw()
    (metal, low), (_, high) = sorted(pair.ports["VSS"], key=lambda shape: shape[1].bottom)
    shorter = prims.Drawn(pair.layout, pair.cell, dict(pair.ports, VSS=[(metal, low), (metal, high.enlarged(0, -5))]))
    with pytest.raises(rules.RuleError, match="the two VSS rails differ"):
        pr9t2.step(shorter)
    with pytest.raises(rules.RuleError, match="pr9t2 has 0 VSS rails"):
        pr9t2.step(prims.Drawn(pair.layout, pair.cell, {name: shapes for name, shapes in pair.ports.items()
                                                        if name != "VSS"}))
