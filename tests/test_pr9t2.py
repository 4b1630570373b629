import klayout.db as db
import pytest

from jabtile import netlists, prims, rules
from jabtile.cells import pr9t, pr9t2
from test_pr9t import device_lines


def test_drawn_netlist_equals_the_rendered_schematic():
    drawn = pr9t2.draw()
    schematic = netlists.render("pr9t2").splitlines()
    assert device_lines(drawn.netlist) == device_lines(schematic)
    assert [line for line in schematic if line.startswith(".subckt")] == [drawn.netlist[0]]
    assert len(device_lines(drawn.netlist)) == 18


def test_ports_in_the_schematic_order_and_labelled():
    drawn = pr9t2.draw()
    assert list(drawn.ports) == pr9t2.PORTS
    texts = set()
    for metal in ("metal1", "metal2", "metal3"):
        for shape in drawn.cell.shapes(prims.layer(drawn.layout, f"{metal}.text")).each():
            texts.add(shape.text.string)
    assert texts == set(pr9t2.PORTS)


def test_the_pair_shares_one_vdd_rail_and_its_tie():
    drawn = pr9t2.draw()
    assert len(drawn.ports["VDD"]) == 1
    assert len(drawn.ports["VSS"]) == 2
    for line in ("WBL", "RBL"):
        (metal, box), = drawn.ports[line]
        assert metal == "metal3" and box.height() == drawn.cell.bbox().height()
    ties = [inst.cell.name for inst in drawn.cell.each_inst() if inst.cell.name.startswith(("ntap", "ptap"))]
    positions = {(inst.cell.name, inst.trans.disp.y) for inst in drawn.cell.each_inst()
                 if inst.cell.name.startswith("ntap")}
    assert len(positions) == 1 and ties.count("ptap1_w1000_l300") == 2


def test_stacked_pairs_share_the_vss_rails():
    drawn = pr9t2.draw()
    low, high = sorted(drawn.ports["VSS"], key=lambda shape: shape[1].bottom)
    pitch = high[1].bottom - low[1].bottom
    assert low[1].moved(db.Vector(0, pitch)) == high[1]
    assert pitch < drawn.cell.bbox().height()


def test_mirror_refuses_an_unknown_rail_and_a_wrong_port_order():
    with pytest.raises(rules.RuleError, match="no port VDDX"):
        prims.mirror(pr9t.draw(), "VDDX", "pair")
    with pytest.raises(rules.RuleError, match="does not name the ports"):
        prims.mirror(pr9t.draw(), "VDD", "pair", numbered=pr9t2.ROW_PORTS, order=pr9t2.PORTS[:-1])
