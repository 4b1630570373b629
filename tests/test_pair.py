import klayout.db as db
import pytest

from jabtile import devices, prims, rules

PMOS, NMOS = "sg13_lv_pmos", "sg13_lv_nmos"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """The finger sizes of these tests that the design does not use."""
    path = tmp_path_factory.mktemp("pair") / "devices.gds"
    items = [rules.check(PMOS, 0.25, 0.13), rules.check(PMOS, 0.5, 0.13), rules.check(NMOS, 0.5, 0.13),
             rules.check(NMOS, 1.0, 0.13, 2)]
    devices.build(items, path)
    return path


def region(drawn, name):
    return db.Region(drawn.cell.begin_shapes_rec(prims.layer(drawn.layout, name))).merged()


def gates(drawn):
    """Gate areas left to right as (x centre, height)."""
    found = (region(drawn, "gatpoly") & region(drawn, "activ")).each()
    return sorted((box.center().x, box.height()) for box in (polygon.bbox() for polygon in found))


def enclosing_hole(loop, inside):
    """True where one polygon of `loop` has a hole that holds all of `inside`."""
    for polygon in loop.each():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (inside - hole).is_empty():
                return True
    return False


def test_fingers_stand_a_b_b_a_between_dummies():
    drawn = prims.pair(PMOS, 1.0, 0.13, dummies=1)
    names = [line.split()[0] for line in drawn.netlist[1:-1]]
    assert names == ["XMAA", "XMBA", "XMBB", "XMAB", "XDUMMY_L", "XDUMMY_R"]
    assert drawn.netlist[0] == ".subckt pair GA GB DA DB S VDD"
    assert drawn.netlist[1].split()[1:6] == ["DA", "GA", "S", "VDD", PMOS]
    assert drawn.netlist[5].split()[1:5] == ["S", "VDD", "S", "VDD"]
    assert all("w=0.5u l=0.13u ng=1" in line for line in drawn.netlist[1:-1])
    assert sorted(drawn.ports) == ["DA", "DB", "GA", "GB", "S", "VDD"]


def test_the_four_fingers_share_one_diffusion_and_the_dummies_their_own():
    drawn = prims.pair(PMOS, 1.0, 0.13, dummies=1)
    activ = region(drawn, "activ")
    middle = db.Region([db.Box(x - 1, -1, x + 1, 1) for x, _ in gates(drawn)[1:5]])
    assert activ.interacting(middle).count() == 1
    assert activ.count() == 3


@pytest.mark.parametrize("w_a, w_b", [(0.5, 1.0), (1.0, 0.5)])
def test_unequal_sides_keep_a_common_centroid(library, w_a, w_b):
    drawn = prims.pair(PMOS, w_a, 0.13, dummies=1, ring="nwell", w_b=w_b, dummy_w=0.5, library=library)
    found = gates(drawn)
    side_a, side_b = [found[1], found[4]], [found[2], found[3]]
    assert {height for _, height in side_a} == {w_a * 500}
    assert {height for _, height in side_b} == {w_b * 500}
    assert sum(x for x, _ in side_a) == sum(x for x, _ in side_b)
    assert "w=0.25u" in drawn.netlist[1 if w_a < w_b else 2]


def test_the_nwell_ring_closes_round_the_pair_on_its_tap_and_metal():
    drawn = prims.pair(PMOS, 1.0, 0.13, dummies=1, ring="nwell")
    tap = (region(drawn, "activ") & region(drawn, "nwell")) - region(drawn, "psd") - region(drawn, "gatpoly")
    assert enclosing_hole((tap & region(drawn, "metal1")).merged(), region(drawn, "gatpoly") & region(drawn, "activ"))
    ring = [box for _, box in drawn.ports["VDD"]]
    assert len(ring) == 4
    # every port leaves under the ring on second metal
    bottom = min(box.bottom for box in ring)
    for name in ("GA", "GB", "DA", "DB", "S"):
        (metal, box), = drawn.ports[name]
        assert metal == "metal2" and box.bottom <= bottom


def test_the_substrate_ring_closes_round_an_nmos_pair(library):
    drawn = prims.pair(NMOS, 1.0, 0.13, dummies=2, ring="substrate", library=library)
    tap = region(drawn, "activ") & region(drawn, "psd")
    assert enclosing_hole((tap & region(drawn, "metal1")).merged(), region(drawn, "gatpoly") & region(drawn, "activ"))
    assert region(drawn, "nwell").is_empty()
    dummies = [line for line in drawn.netlist if line.startswith("XDUMMY")]
    assert len(dummies) == 2 and all(line.split()[1:5] == ["S", "VSS", "S", "VSS"] and "w=1u l=0.13u ng=2" in line
                                     for line in dummies)


def test_without_dummies_or_ring():
    drawn = prims.pair(PMOS, 1.0, 0.13, dummies=0)
    assert len(drawn.netlist) == 6
    assert len(gates(drawn)) == 4
    assert [box for _, box in drawn.ports["VDD"]] == []


@pytest.mark.parametrize("args, words", [
    ((PMOS, 1.0, 0.13, -1), "dummies -1 is negative"),
    ((PMOS, 1.0, 0.13, 1, "moat"), "'moat' is not a guard ring kind"),
    ((PMOS, 1.0, 0.13, 1, "substrate"), "substrate ring does not suit a pmos pair"),
    ((NMOS, 1.0, 0.13, 1, "nwell"), "nwell ring does not suit a nmos pair"),
    (("nokit", 1.0, 0.13), "nokit"),
    ((PMOS, 0.31, 0.13), "155 nm"),
    ((PMOS, 0.3, 0.125), "L 0.125 um"),
])
def test_bad_pairs_are_refused(args, words):
    with pytest.raises(rules.RuleError, match=words):
        prims.pair(*args)


def test_a_ring_round_nothing_or_of_no_kind_is_refused():
    layout = prims.new_layout()
    with pytest.raises(rules.RuleError, match="nothing to put a guard ring around"):
        prims.guard_ring(layout.create_cell("empty"), "nwell")
    drawn = prims.pair(PMOS, 1.0, 0.13)
    with pytest.raises(rules.RuleError, match="'pwell' is not a guard ring kind"):
        prims.guard_ring(drawn.cell, "pwell")


# split style

def test_split_fingers_stand_a_b_a_b_on_two_diffusions_between_dummies():
    drawn = prims.pair(PMOS, 2.0, 0.13, dummies=1, ring="nwell", style="split")
    names = [line.split()[0] for line in drawn.netlist[1:-1]]
    assert names == ["XMAA", "XMBA", "XMAB", "XMBB", "XDUMMY_L", "XDUMMY_R"]
    assert all(line.split()[1:5] == ["VDD"] * 4 for line in drawn.netlist[5:7])
    fingers = [x for x, _ in gates(drawn)]
    assert len(fingers) == 6 and fingers[1] < 0 < fingers[3]
    inner = region(drawn, "activ").interacting(db.Region([db.Box(x - 1, -1, x + 1, 1) for x in fingers[1:5]]))
    assert inner.count() == 2
    for port in ("GA", "GB", "DA", "DB", "S"):
        (_, left), (_, right) = drawn.ports[port]
        assert left.right < 0 < right.left


def test_the_split_pair_is_its_own_mirror_with_a_and_b_swapped():
    drawn = prims.pair(PMOS, 2.0, 0.13, dummies=1, ring="nwell", style="split")
    flip = db.Trans(db.Trans.M90, 0, 0)
    for name in ("activ", "gatpoly", "cont", "psd", "nwell", "metal1", "via1", "metal2"):
        shapes = region(drawn, name)
        assert (shapes ^ shapes.transformed(flip)).is_empty(), name
    for own, other in (("GA", "GB"), ("DA", "DB"), ("S", "S")):
        assert drawn.ports[own][0][1].transformed(flip) == drawn.ports[other][1][1]


def test_the_split_inner_gates_leave_room_on_the_axis():
    drawn = prims.pair(PMOS, 2.0, 0.13, dummies=1, style="split")
    assert drawn.ports["GB"][0][1].center().x == -prims.SPLIT_AXIS
    assert drawn.ports["GA"][1][1].center().x == prims.SPLIT_AXIS


def test_a_split_pair_of_unequal_sides_keeps_each_side_on_both_diffusions(library):
    drawn = prims.pair(PMOS, 0.5, 0.13, dummies=1, ring="nwell", w_b=1.0, dummy_w=0.5, style="split",
                       library=library)
    lines = {line.split()[0]: line for line in drawn.netlist[1:-1]}
    assert "w=0.25u" in lines["XMAA"] and "w=0.25u" in lines["XMAB"]
    assert "w=0.5u" in lines["XMBA"] and "w=0.5u" in lines["XMBB"]
    tap = (region(drawn, "activ") & region(drawn, "nwell")) - region(drawn, "psd") - region(drawn, "gatpoly")
    assert enclosing_hole((tap & region(drawn, "metal1")).merged(), region(drawn, "gatpoly") & region(drawn, "activ"))


def test_an_unknown_style_is_refused():
    with pytest.raises(rules.RuleError, match="'diagonal' is not a pair style"):
        prims.pair(PMOS, 1.0, 0.13, style="diagonal")
