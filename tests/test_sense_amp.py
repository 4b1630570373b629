import klayout.db as db
import pytest

from jabtile import devices, netlists, prims, rules, sizes
from jabtile.cells import pr9t, sense_amp
from test_pr9t import device_lines
from test_rowdrv import labels


@pytest.fixture(scope="module")
def drawn():
    return sense_amp.draw()


@pytest.fixture(scope="module")
def half_side(tmp_path_factory):
    """PAIR_R at half its width, as the planted faults draw it, with its own device library."""
    size_of = sizes.load("sense_amp")
    size_of["PAIR_R"] = rules.check("sg13_lv_pmos", size_of["PAIR_R"].w_um / 2, size_of["PAIR_R"].l_um)
    library = tmp_path_factory.mktemp("half") / "devices.gds"
    devices.build(devices.design_items() + [size_of["PAIR_R"]], library)
    return size_of, sense_amp.draw(size_of, library=library)


def test_drawn_netlist_equals_the_rendered_schematic(drawn):
    schematic = netlists.render("sense_amp").splitlines()
    assert device_lines(drawn.netlist) == device_lines(schematic)
    assert [line for line in schematic if line.startswith(".subckt")] == [drawn.netlist[0]]
    assert len(device_lines(drawn.netlist)) == 30


def test_a_half_side_draws_and_follows_the_sizes(half_side):
    size_of, drawn = half_side
    schematic = netlists.render("sense_amp", size_of).splitlines()
    assert device_lines(drawn.netlist) == device_lines(schematic)
    half = f"w={size_of['PAIR_R'].w_um:g}u"
    assert sum(line.startswith("XPAIR_R") and half in line for line in drawn.netlist) == 2


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    found = labels(drawn)
    assert sorted(found) == sorted(sense_amp.PORTS)
    assert {found[name] for name in ("RBL", "REF", "DOUT")} == {"metal2"}
    assert found["ISO"] == found["SAE"] == "metal3"
    assert found["VDD"] == found["VSS"] == "metal1"


def outline(drawn):
    return prims.boxes(drawn.cell, "boundary")[0]


def test_the_cell_is_one_column_pitch_wide(drawn):
    bitcell = pr9t.draw()
    mdr = sizes.load("pr9t")["MDR"]
    strip = sense_amp.reference_strip(mdr)
    assert strip == sense_amp.REFERENCE_FROM_EDGE + mdr.l_nm + 680 + sense_amp.NWELL_AROUND_PMOS
    needed = prims.boxes(bitcell.cell, "boundary")[0].width() + strip
    assert outline(drawn).width() == sense_amp.column_pitch() == max(needed, sense_amp.MIN_PITCH)


def test_a_wider_pitch_draws_a_wider_cell_and_a_narrow_one_is_refused():
    pitch = sense_amp.column_pitch()
    wide = sense_amp.draw(pitch=pitch + 2 * sense_amp.LANE)
    assert outline(wide).width() == pitch + 2 * sense_amp.LANE
    with pytest.raises(rules.RuleError, match="a pitch of 5.6 um leaves no room for 6 lanes a side"):
        sense_amp.draw(pitch=5600)


def test_bitlines_enter_at_the_top_dout_leaves_at_the_bottom_and_the_strobes_cross_the_cell(drawn):
    box = outline(drawn)
    (_, rbl), (_, ref) = drawn.ports["RBL"][0], drawn.ports["REF"][0]
    assert rbl.right < box.right // 2 < ref.left
    assert (rbl.left + ref.right, rbl.top, ref.top) == (box.right, box.top, box.top)
    for name in ("ISO", "SAE"):
        (_, strobe), = drawn.ports[name]
        assert (strobe.left, strobe.right) == (0, box.right)
    (_, dout), = drawn.ports["DOUT"]
    assert dout.bottom == 0


def test_every_device_has_its_mirror_with_the_nets_swapped(drawn):
    lines = {line.split()[0][1:]: line.split() for line in drawn.netlist[1:-1]}
    for name, mirror in sense_amp.MIRRORED.items():
        own, other = lines[name], lines[mirror]
        assert [sense_amp.SWAP.get(net, net) for net in own[1:5]] == other[1:5]
        assert own[5:] == other[5:]


def geometry(cell, name):
    return db.Region(cell.begin_shapes_rec(prims.layer(cell.layout(), name))).merged()


LAYERS = ("activ", "gatpoly", "cont", "psd", "nwell", "metal1", "via1", "metal2", "via2", "metal3", "via3",
          "metal4")


def test_the_layout_is_its_own_mirror_outside_the_pair_and_the_jumpers(drawn):
    box = outline(drawn)
    ring = geometry(drawn.layout.cell("sense_amp_pair"), "activ").bbox()
    (pair,) = [inst for inst in drawn.cell.each_inst() if inst.cell.name == "sense_amp_pair"]
    others = db.Region(ring.transformed(pair.trans))
    jumpers = db.Region()
    for y in (*sense_amp_jumpers(drawn),):
        jumpers.insert(db.Box(0, y - 300, box.right, y + 300))
    for name in LAYERS:
        shapes = geometry(drawn.cell, name)
        differ = shapes ^ shapes.transformed(db.Trans(db.Trans.M90, box.right, 0))
        outside = others + jumpers if name in ("metal3", "via2") else others
        assert (differ - outside).is_empty(), name


def sense_amp_jumpers(drawn):
    """Heights of the third-metal pieces that stop short of both sides: the cross-coupling jumpers."""
    box = outline(drawn)
    return sorted({piece.center().y for piece in crossing_pieces(drawn)})


def crossing_pieces(drawn):
    box = outline(drawn)
    pieces = [piece.bbox() for piece in geometry(drawn.cell, "metal3").each()]
    return [piece for piece in pieces if 0 < piece.left < box.right // 2 < piece.right < box.right]


def test_four_jumpers_cross_the_axis_in_two_mirrored_pairs(drawn):
    box = outline(drawn)
    pieces = crossing_pieces(drawn)
    assert len(pieces) == 4
    spans = sorted((piece.left, piece.right) for piece in pieces)
    for left, right in spans:
        assert left < box.right // 2 < right
        assert (box.right - right, box.right - left) in spans


def test_the_pair_is_its_own_half_turn(drawn):
    pair = drawn.layout.cell("sense_amp_pair")
    centre = geometry(pair, "activ").bbox().center()
    turn = db.Trans(db.Trans.R180, 2 * centre.x, 2 * centre.y)
    for name in LAYERS[:8]:
        shapes = geometry(pair, name)
        assert (shapes ^ shapes.transformed(turn)).is_empty(), name


def test_rails_run_the_whole_width(drawn):
    box = outline(drawn)
    (_, vss), (_, vdd) = drawn.ports["VSS"][0], drawn.ports["VDD"][0]
    assert (vss.left, vss.right, vdd.left, vdd.right) == (0, box.right, 0, box.right)
    assert vss.bottom == 0 < vss.top < vdd.bottom


def test_the_pair_is_a_cell_of_its_own_inside_an_nwell_ring(drawn):
    children = {inst.cell.name for inst in drawn.cell.each_inst()}
    assert "sense_amp_pair" in children
    pair = drawn.layout.cell("sense_amp_pair")
    gates = geometry(pair, "gatpoly") & geometry(pair, "activ")
    # four pair fingers and a dummy at each end
    assert gates.merged().count() == 6


def test_two_nets_too_close_on_one_lane_are_refused():
    lanes = sense_amp._Lanes(10000)
    lanes.reach("DOUT_N", 0)
    lanes.reach("DOUT_N", 2000)
    lanes.reach("INR", 2000 + prims.VIA_END + sense_amp.M2_SPACE + prims.M2_MIN_LENGTH // 2 - 5)
    layout = prims.new_layout()
    cell = layout.create_cell("lanes")
    with pytest.raises(rules.RuleError, match="DOUT_N and INR come too close on lane 3"):
        lanes.draw(cell)


def test_two_nets_just_apart_on_one_lane_are_taken():
    lanes = sense_amp._Lanes(10000)
    lanes.reach("INR", 0)
    lanes.reach("INR", 2000)
    lanes.reach("DOUT_N", -prims.VIA_END - sense_amp.M2_SPACE - prims.M2_MIN_LENGTH // 2)
    layout = prims.new_layout()
    cell = layout.create_cell("lanes")
    boxes = lanes.draw(cell)
    assert boxes["INR"].bottom - boxes["DOUT_N"].top == sense_amp.M2_SPACE


def test_a_device_of_two_fingers_is_refused():
    size_of = sizes.load("sense_amp")
    size_of["LOAD"] = rules.check("sg13_lv_nmos", 2.0, 0.5, 2)
    with pytest.raises(rules.RuleError, match="LOAD has 2 fingers"):
        sense_amp.draw(size_of)


def test_a_size_table_without_the_dummy_is_refused():
    size_of = sizes.load("sense_amp")
    del size_of["DUMMY"]
    with pytest.raises(rules.RuleError, match="lacks DUMMY"):
        sense_amp.draw(size_of)


def test_a_pair_of_unequal_lengths_is_refused():
    size_of = sizes.load("sense_amp")
    size_of["DUMMY"] = rules.check("sg13_lv_pmos", 0.5, 0.26)
    with pytest.raises(rules.RuleError, match="must share device and L"):
        sense_amp.draw(size_of)


def test_main_writes_the_layout():
    """Run from the project's root, as make does."""
    assert sense_amp.main([]) == 0
    layout = db.Layout()
    layout.read("build/sense_amp.gds")
    assert layout.top_cell().name == "sense_amp"


def test_main_takes_no_arguments(capsys):
    assert sense_amp.main(["extra"]) == 2
    assert capsys.readouterr().err.strip() == "sense_amp: takes no arguments, not extra"


def test_the_guard_check_finds_the_half_side_pair(half_side, tmp_path):
    from jabtile.checks import guard
    path = tmp_path / "sense_amp.gds"
    half_side[1].layout.write(str(path))
    assert "4 devices" in guard.check(path)
