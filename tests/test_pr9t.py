import shutil

import klayout.db as db
import pytest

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


NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def size_set(pu=(0.3, 0.13), pgp=(0.3, 0.13), pd=(0.3, 0.13), pgn=(0.3, 0.13), ac=(0.3, 0.13), mdr=(0.3, 0.13),
             fingers=1):
    """A symmetric size set from (W, L) pairs in um."""
    kinds = {"PU1": (PMOS, pu), "PGP": (PMOS, pgp), "PD1": (NMOS, pd), "PGN": (NMOS, pgn), "PU2": (PMOS, pu),
             "PD2": (NMOS, pd), "AC1": (NMOS, ac), "MAD": (NMOS, ac), "MDR": (PMOS, mdr)}
    return {name: rules.check(kind, w, l, fingers if name in ("PD1", "PD2") else 1)
            for name, (kind, (w, l)) in kinds.items()}


LEGAL = {
    "pgn_wider_than_pd": size_set(pgn=(0.6, 0.13)),
    "pu_wider_than_pd": size_set(pu=(0.6, 0.13)),
    "mdr_long": size_set(mdr=(0.3, 0.5)),
    "ac1_wider_than_pd": size_set(ac=(0.4, 0.13)),
    "pd_longer_than_pu": size_set(pd=(0.3, 0.2)),
    "pu_longer_than_pd": size_set(pu=(0.3, 0.5)),
    "pd_narrow_finger": size_set(pd=(0.15, 0.13)),
    # NMOS longer by exactly a contact pitch: one PMOS column splits by that much
    "split_at_pitch": size_set(pgn=(0.3, 0.47)),
    # 5 nm short of it: no column can split by 335 nm, so both chains stretch
    "split_under_pitch": size_set(pgn=(0.3, 0.465)),
}
TWO_FINGERS = size_set(pd=(0.6, 0.13), fingers=2)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    every = {}
    for size_of in [*LEGAL.values(), TWO_FINGERS, sizes.load("pr9t_wide")]:
        every.update({size.name: size for size in size_of.values()})
    return devices.build([*every.values(), devices.NTAP, devices.PTAP],
                         tmp_path_factory.mktemp("devices") / "devices.gds")


def contact_columns(drawn, y_low, y_high):
    """x of every contact column between two heights, left to right."""
    layout = drawn.layout
    contacts = db.Region(drawn.cell.begin_shapes_rec(prims.layer(layout, "cont")))
    band = contacts & db.Region(db.Box(drawn.cell.bbox().left, y_low, drawn.cell.bbox().right, y_high))
    return sorted({polygon.bbox().left for polygon in band.each()})


def check_drawn(drawn, size_of, name):
    schematic = netlists.render(name, size_of).splitlines()
    assert device_lines(drawn.netlist) == device_lines(schematic)
    assert [line for line in schematic if line.startswith(".subckt")] == [drawn.netlist[0]]
    layout, cell = drawn.layout, drawn.cell

    # no two contacts closer than Cnt.b
    contacts = db.Region(cell.begin_shapes_rec(prims.layer(layout, "cont")))
    assert contacts.space_check(180).count() == 0

    # nine channels, and only each inverter's two gates share a piece of poly
    poly = db.Region(cell.begin_shapes_rec(prims.layer(layout, "gatpoly"))).merged()
    channels = poly & db.Region(cell.begin_shapes_rec(prims.layer(layout, "activ"))).merged()
    assert channels.count() == 9
    shared = sorted(channels.interacting(db.Region(piece)).count() for piece in poly.each())
    assert [count for count in shared if count] == [1, 1, 1, 1, 1, 2, 2]


def gaps(size_of, library):
    layout = prims.new_layout()
    nchain = pr9t._Chain(layout, size_of, pr9t.NMOS_CHAIN, library)
    pchain = pr9t._Chain(layout, size_of, pr9t.PMOS_CHAIN, library)
    pr9t._line_up(nchain, pchain)
    assert nchain.gate("PD1").left - pchain.gate("PU1").left == nchain.gate("PD2").right - pchain.gate("PU2").right
    return nchain.gaps, pchain.gaps


def test_attempt_b_draws_as_pr9t_wide():
    size_of = sizes.load("pr9t_wide")
    assert (size_of["PD1"].w_nm, size_of["AC1"].w_nm, size_of["PU1"].w_nm) == (600, 400, 300)
    drawn = pr9t.draw("pr9t_wide")
    assert drawn.cell.name == "pr9t_wide"
    check_drawn(drawn, size_of, "pr9t_wide")


@pytest.mark.parametrize("name", sorted(LEGAL))
def test_legal_sets_draw(library, name):
    drawn = pr9t.draw("pr9t_wide", size_of=LEGAL[name], library=library)
    check_drawn(drawn, LEGAL[name], "pr9t_wide")


@pytest.mark.parametrize("name, nmos, pmos", [
    # NMOS longer: every NMOS joint steps, and the PMOS splits its VP column
    ("attempt_b", [340, 340, 340, 340], [680, 0]),
    # PMOS longer: the NMOS splits its VN column
    ("pu_longer_than_pd", [0, 740, 0, 0], [0, 0]),
    # a stepped joint takes any length
    ("pgn_wider_than_pd", [0, 340, 340, 0], [680, 0]),
    ("split_at_pitch", [0, 0, 0, 0], [340, 0]),
    ("split_under_pitch", [0, 340, 0, 0], [675, 0]),
])
def test_joints_stretch_as_little_as_the_rules_allow(library, name, nmos, pmos):
    size_of = sizes.load("pr9t_wide") if name == "attempt_b" else LEGAL[name]
    assert gaps(size_of, library) == (nmos, pmos)


def test_more_than_one_finger_is_refused_in_one_line(library):
    with pytest.raises(rules.RuleError) as caught:
        pr9t.draw("pr9t_wide", size_of=TWO_FINGERS, library=library)
    assert str(caught.value) == ("pr9t_wide sizes: PD1, PD2 has more than one finger; "
                                 "the pr9t generator draws single-finger devices only")


@pytest.mark.xfail(strict=True, raises=rules.RuleError,
                   reason="the generator draws single-finger devices only, though the size rules allow fingers")
def test_two_finger_inverters_draw(library):
    check_drawn(pr9t.draw("pr9t_wide", size_of=TWO_FINGERS, library=library), TWO_FINGERS, "pr9t_wide")


def test_the_command_writes_the_named_cell(tmp_path, monkeypatch, capsys):
    (tmp_path / "build").mkdir()
    shutil.copy(devices.DEVICES_GDS, tmp_path / "build" / "devices.gds")
    monkeypatch.chdir(tmp_path)
    assert pr9t.main(["pr9t_wide"]) == 0
    assert pr9t.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["wrote build/pr9t_wide.gds", "wrote build/pr9t.gds"]
    for name in ("pr9t", "pr9t_wide"):
        layout = db.Layout()
        layout.read(str(tmp_path / "build" / f"{name}.gds"))
        assert layout.top_cell().name == name
