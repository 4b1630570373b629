import klayout.db as db

from jabtile import devices, netlists, prims, rules, sizes
from jabtile.cells import pr9t


def device_lines(lines):
    """Device lines with drain and source in a fixed order, since a MOS channel is symmetric."""
    devices = []
    for line in lines:
        if line.upper().startswith("X"):
            name, drain, gate, source, body, *rest = line.split()
            devices.append((name, *sorted((drain, source)), gate, body, *rest))
    return sorted(devices)


def test_drawn_netlist_equals_the_rendered_schematic():
    drawn = pr9t.draw()
    schematic = netlists.render("pr9t").splitlines()
    assert device_lines(drawn.netlist) == device_lines(schematic)
    header = [line for line in schematic if line.startswith(".subckt")]
    assert header == [drawn.netlist[0]]


def test_inverters_identical_and_balancer_equal_to_access():
    size = sizes.load("pr9t")
    assert size["PU1"] == size["PU2"]
    assert size["PD1"] == size["PD2"]
    assert (size["MAD"].w_nm, size["MAD"].l_nm, size["MAD"].fingers) == \
        (size["AC1"].w_nm, size["AC1"].l_nm, size["AC1"].fingers)


def test_every_port_is_labelled_on_metal_in_the_top_cell():
    drawn = pr9t.draw()
    layout, cell = drawn.layout, drawn.cell
    found = {}
    for metal in ("metal1", "metal2", "metal3"):
        pins = prims.layer(layout, f"{metal}.pin")
        texts = prims.layer(layout, f"{metal}.text")
        shapes = db.Region(cell.shapes(prims.layer(layout, metal)))
        for shape in cell.shapes(texts).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))), \
                    shape.text.string
                found[shape.text.string] = metal
        assert all(not s.is_text() or s.text.string in found for s in cell.shapes(pins).each())
    assert sorted(found) == sorted(pr9t.PORTS)


def test_the_layout_follows_the_sizes_file(tmp_path):
    size_of = sizes.load("pr9t")
    size_of["MDR"] = rules.check("sg13_lv_pmos", 0.5, 0.13)
    library = tmp_path / "devices.gds"
    devices.build(list({s.name: s for s in size_of.values()}.values()) + [devices.NTAP, devices.PTAP], library)
    drawn = pr9t.draw(size_of=size_of, library=library)
    assert drawn.layout.has_cell("pmos_w500_l130_f1")
    assert [line for line in drawn.netlist if line.startswith("XMDR")] == \
        ["XMDR RBL QB VVSS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1"]
