import klayout.db as db
import pytest

from jabtile import devices, netlists, prims, rules, sizes
from jabtile.cells import sense_amp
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
    assert {found[name] for name in sense_amp.INPUTS + sense_amp.OUTPUTS} == {"metal3"}
    assert found["VDD"] == found["VSS"] == "metal1"


def test_bitlines_stand_over_their_isolation_devices_and_the_strobes_cross_the_cell(drawn):
    outline = prims.boxes(drawn.cell, "boundary")[0]
    (_, rbl), (_, ref) = drawn.ports["RBL"][0], drawn.ports["REF"][0]
    assert rbl.right < outline.right // 2 < ref.left
    assert (rbl.left + ref.right, rbl.bottom) == (outline.right, ref.bottom)
    for name in ("ISO", "SAE"):
        (_, box), = drawn.ports[name]
        assert (box.left, box.right) == (0, outline.right)
    (_, box), = drawn.ports["DOUT"]
    assert box.right == outline.right and box.left == outline.right // 2 - sense_amp.JOG - prims.VIA_END


def test_every_device_has_its_mirror_with_the_nets_swapped(drawn):
    lines = {line.split()[0][1:]: line.split() for line in drawn.netlist[1:-1]}
    for name, mirror in sense_amp.MIRRORED.items():
        own, other = lines[name], lines[mirror]
        assert [sense_amp.SWAP.get(net, net) for net in own[1:5]] == other[1:5]
        assert own[5:] == other[5:]


def geometry(drawn, name):
    return db.Region(drawn.cell.begin_shapes_rec(prims.layer(drawn.layout, name))).merged()


def test_the_layout_is_its_own_mirror_outside_the_crossings(drawn):
    outline = prims.boxes(drawn.cell, "boundary")[0]
    axis = outline.right // 2
    reach = prims.SPLIT_AXIS + prims.VIA_END
    crossings = db.Region(db.Box(axis - reach, outline.bottom, axis + reach, outline.top))
    for name in ("activ", "gatpoly", "cont", "psd", "nwell", "metal1", "via1", "metal2", "via2", "metal3",
                 "via3", "metal4"):
        shapes = geometry(drawn, name)
        differ = shapes ^ shapes.transformed(db.Trans(db.Trans.M90, outline.right, 0))
        assert (differ - crossings).is_empty(), name


def test_each_crossing_pair_lies_on_neighbouring_tracks(drawn):
    outline = prims.boxes(drawn.cell, "boundary")[0]
    track_of = {net: index for index, net in enumerate(sense_amp.AXIS_TRACKS)}
    for quiet, mirrored in sense_amp.CROSSED:
        assert abs(track_of[quiet] - track_of[mirrored]) == 1
    # two crossings never share a track's neighbour, so their second-metal steps keep apart
    steps = geometry(drawn, "metal2") & db.Region(db.Box(outline.right // 2 - sense_amp.JOG - 100, 0,
                                                         outline.right // 2 - sense_amp.JOG + 100, outline.top))
    assert steps.count() == len(sense_amp.CROSSED)


def test_crossings_on_tracks_apart_are_refused():
    layout = prims.new_layout()
    cell = layout.create_cell("crossing")
    track_y = {net: index * sense_amp.TRACK_PITCH for index, net in enumerate(sense_amp.AXIS_TRACKS)}
    track_y["INF"] += sense_amp.TRACK_PITCH
    with pytest.raises(rules.RuleError, match="INF and INR must lie on neighbouring tracks"):
        sense_amp._crossings(cell, track_y, 20000)


@pytest.mark.parametrize("net, x, left", [("INF", 20000 - sense_amp.JOG - sense_amp.CROSS + 5, True),
                                          ("XF", 20000 - sense_amp.JOG + 5, True),
                                          ("INR", 20000 + sense_amp.JOG - 5, False)])
def test_a_column_inside_its_crossing_is_refused(net, x, left):
    terminal = sense_amp._Terminal(net, x, True, 0)
    with pytest.raises(rules.RuleError, match="inside its crossing"):
        sense_amp._check_columns([terminal] if left else [], [] if left else [terminal], 20000)


@pytest.mark.parametrize("net, x, left", [("INF", 20000 - sense_amp.JOG - sense_amp.CROSS, True),
                                          ("XF", 20000 - sense_amp.JOG, True),
                                          ("INR", 20000 + sense_amp.JOG, False), ("TAIL", 19990, True)])
def test_a_column_at_the_edge_of_its_crossing_is_taken(net, x, left):
    terminal = sense_amp._Terminal(net, x, True, 0)
    sense_amp._check_columns([terminal] if left else [], [] if left else [terminal], 20000)


def test_rails_run_the_whole_width_at_the_bottom_and_top(drawn):
    outline = prims.boxes(drawn.cell, "boundary")[0]
    (_, vss), (_, vdd) = drawn.ports["VSS"][0], drawn.ports["VDD"][0]
    assert (vss.left, vss.right, vdd.left, vdd.right) == (0, outline.right, 0, outline.right)
    assert vss.bottom - outline.bottom == outline.top - vdd.top == sense_amp.MARGIN


def test_the_pair_is_a_cell_of_its_own_inside_an_nwell_ring(drawn):
    children = {inst.cell.name for inst in drawn.cell.each_inst()}
    assert "sense_amp_pair" in children
    pair = drawn.layout.cell("sense_amp_pair")
    gates = (db.Region(pair.begin_shapes_rec(prims.layer(drawn.layout, "gatpoly")))
             & db.Region(pair.begin_shapes_rec(prims.layer(drawn.layout, "activ"))))
    # four pair fingers and a dummy at each end
    assert gates.merged().count() == 6


def test_tracks_pack_left_to_right_with_their_space():
    space = sense_amp.TRACK_SPACE
    spans = {"B": (1000, 2000), "A": (0, 1000 - space), "C": (500, 900)}
    assert sense_amp._tracks(spans) == {"A": 0, "B": 0, "C": 1}
    spans = {"A": (0, 1000 - space + 5), "B": (1000, 2000)}
    assert sense_amp._tracks(spans) == {"A": 0, "B": 1}
    spans = {"B": (0, 1000 - space + 5), "A": (1000, 2000)}
    assert sense_amp._tracks(spans) == {"B": 0, "A": 1}


def test_fixed_tracks_come_first_and_the_rest_pack_round_them():
    space = sense_amp.TRACK_SPACE
    spans = {"F": (1000, 5000), "G": (0, 5000), "A": (0, 1000 - space), "B": (0, 1000 - space + 5)}
    assert sense_amp._tracks(spans, ["F", "G"]) == {"F": 0, "G": 1, "A": 0, "B": 2}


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
