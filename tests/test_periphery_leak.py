import io
import sys
from pathlib import Path

import pytest

from jabtile import netlists, sizing
from jabtile.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "studies")]

import periphery_leak  # noqa: E402
import rowdrv_leak  # noqa: E402

VDD = 1.2
SHUNT_PA = sizing.PSP_GMIN * VDD * 1e12
PORTS = " ".join(periphery_leak.COLUMN_PORTS)
# one device in each block of the column, each passing its own current from a high net
NETLIST = f"""\
.subckt cell WBL VSS
XAC Q VSS WBL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends cell
.subckt amp DOUT VDD VSS
XTAIL_R TAIL VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XOUT_NA DOUT XN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends amp
.subckt column8 {PORTS}
XCELLS0 WBL VSS cell
XREF0 REF VSS VVSS0 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XPRE_R RBL PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSENSE DOUT VDD VSS amp
.ends column8
"""
PARTS_PA = {"cells": 3.0, "reference strip": 2.0, "foot": 5.0, "sense amplifier": 11.0, "output latch": 7.0}
# the off devices with the supply across them also carry PSP's fixed shunt
SHUNTS = {"cells": 1, "sense amplifier": 1, "output latch": 1}


def probes(instance, name, model, **values):
    quantities = dict.fromkeys(sizing.QUANTITIES, "0")
    quantities["sdint"] = "1"
    quantities.update({key: str(value * 1e-12) for key, value in values.items()})
    return {sizing.probe(instance, name, model, key).lower(): value for key, value in quantities.items()}


def found(supply_pa=None):
    """ngspice's printout for NETLIST with the cells and DOUT held high."""
    values = {"v(vdd)": str(VDD), "v(dout)": str(VDD), "v(xdut.xcells0.q)": str(VDD), "v(xdut.wbl)": "1e-9",
              "v(xdut.rbl)": "1e-9", "v(xdut.ref)": "1e-9", "v(xdut.xsense.tail)": "1e-9",
              "v(xdut.xsense.xn)": "1e-9"}
    parts = PARTS_PA
    # PSP gives a PMOS's currents with an NMOS's signs
    values.update(probes("xdut.xcells0", "AC", "sg13_lv_nmos", ide=parts["cells"], ise=-parts["cells"]))
    values.update(probes("xdut", "REF0", "sg13_lv_pmos", ibe=-parts["reference strip"]))
    values.update(probes("xdut", "PRE_R", "sg13_lv_nmos", ige=parts["foot"], igs=parts["foot"], ise=-parts["foot"]))
    values.update(probes("xdut.xsense", "TAIL_R", "sg13_lv_pmos", ide=parts["sense amplifier"],
                         ise=-parts["sense amplifier"], ids=parts["sense amplifier"]))
    values.update(probes("xdut.xsense", "OUT_NA", "sg13_lv_nmos", ide=parts["output latch"],
                         ise=-parts["output latch"]))
    total = sum(parts.values()) + SHUNT_PA * sum(SHUNTS.values()) if supply_pa is None else supply_pa
    values["i(vdd)"] = str(-total * 1e-12)
    return values


def split(values=None):
    devices = rowdrv_leak.flat_devices(NETLIST, "column8", periphery_leak.COLUMN_PORTS)
    bias = periphery_leak.column_bias(1, 1, False)
    return rowdrv_leak.shares(found() if values is None else values, devices, VDD, "test", bias.node)


def test_the_parts_are_grouped_by_block_through_the_instances():
    parts, total = split()
    blocks = periphery_leak.by_block(parts, periphery_leak.COLUMN_BLOCKS)
    for block, expected in PARTS_PA.items():
        assert blocks[block] * 1e12 == pytest.approx(expected + SHUNT_PA * SHUNTS.get(block, 0), abs=1e-6)
    assert total == pytest.approx(sum(blocks.values()))
    paths = [share.device.path for share in parts]
    assert paths == ["XCELLS0.AC", "REF0", "PRE_R", "XSENSE.TAIL_R", "XSENSE.OUT_NA"]
    assert periphery_leak.periphery(parts) == parts[1:]


def test_every_device_of_the_rendered_templates_falls_in_a_block():
    text = "\n".join(netlists.render(cell) for cell in ("pr9t2", "sense_amp", "column8"))
    devices = rowdrv_leak.flat_devices(text, "column8", periphery_leak.COLUMN_PORTS)
    counted = {}
    for device in devices:
        block = periphery_leak.block_of(device, periphery_leak.COLUMN_BLOCKS)
        counted[block] = counted.get(block, 0) + 1
    assert counted == {"cells": 72, "reference strip": 8, "foot": 9, "sense amplifier": 22, "output latch": 8}
    replica = rowdrv_leak.flat_devices(netlists.render("replica"), "replica", periphery_leak.REPLICA_PORTS)
    assert {periphery_leak.block_of(device, periphery_leak.REPLICA_BLOCKS) for device in replica} == {
        name for name, _ in periphery_leak.REPLICA_BLOCKS}


def test_a_device_outside_every_block_is_refused():
    text = NETLIST.replace("XSENSE DOUT", "XSPARE RBL PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nXSENSE DOUT")
    devices = rowdrv_leak.flat_devices(text, "column8", periphery_leak.COLUMN_PORTS)
    with pytest.raises(SizingError, match="SPARE is in no block"):
        [periphery_leak.block_of(device, periphery_leak.COLUMN_BLOCKS) for device in devices]


def test_a_supply_just_past_the_agreement_fails_and_one_just_inside_passes():
    summed = sum(PARTS_PA.values()) + SHUNT_PA * sum(SHUNTS.values())
    for factor in (1 + 0.9 * rowdrv_leak.AGREEMENT, 1 - 0.9 * rowdrv_leak.AGREEMENT):
        split(found(summed * factor))
    for factor in (1 + 1.1 * rowdrv_leak.AGREEMENT, 1 - 1.1 * rowdrv_leak.AGREEMENT):
        with pytest.raises(SizingError, match="add up to"):
            split(found(summed * factor))


def test_a_nested_device_missing_from_the_printout_fails():
    values = {key: value for key, value in found().items() if ".xsense.xout_na." not in key}
    with pytest.raises(SizingError, match="OUT_NA printed nothing"):
        split(values)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XSENSE DOUT VDD VSS amp", "XSENSE DOUT VDD VSS amplifier"), "neither a device"),
    (lambda text: text.replace("XSENSE DOUT VDD VSS amp", "XSENSE DOUT VDD amp"), "joins 2 nets"),
    (lambda text: text.replace(".ends cell\n", ""), "inside .subckt cell"),
    (lambda text: text.replace(".ends column8\n", ""), "column8 has no .ends"),
    (lambda text: text.replace("XOUT_NA DOUT", "XLOOP DOUT VDD VSS amp\nXOUT_NA DOUT"), "deeper than"),
    (lambda text: text.replace("w=0.5u l=0.13u", "w=0.5u"), "no w and l"),
    (lambda text: text.replace(" DOUT VDD VSS\nXCELLS0", " DOUT VDD\nXCELLS0"), "no .subckt column8"),
])
def test_a_garbled_netlist_fails(change, message):
    with pytest.raises(SizingError, match=message):
        rowdrv_leak.flat_devices(change(NETLIST), "column8", periphery_leak.COLUMN_PORTS)


def test_a_missing_netlist_fails_before_any_run(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        periphery_leak.study(tmp_path / "netlists", tmp_path / "extracted", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def settled_values(held_a):
    bias = periphery_leak.pair_bias(1)
    values = {"v(xdut.qb0)": "0.001", "v(xdut.qb1)": "0.001", "i(vheld0)": str(held_a), "i(vheld1)": "1e-12"}
    return bias, values


def test_a_held_node_just_past_its_limit_fails_and_one_just_inside_passes():
    limit = periphery_leak.HELD_LIMIT_A
    for held in (0.99 * limit, -0.99 * limit):
        periphery_leak.settled(settled_values(held)[1], settled_values(held)[0], VDD, "test")
    for held in (1.01 * limit, -1.01 * limit):
        with pytest.raises(SizingError, match="holds xdut.q0 carries"):
            periphery_leak.settled(settled_values(held)[1], settled_values(held)[0], VDD, "test")


def test_a_node_that_did_not_follow_or_was_not_printed_fails():
    bias, values = settled_values(1e-12)
    values["v(xdut.qb1)"] = str(0.51 * VDD)
    with pytest.raises(SizingError, match="xdut.qb1 is at .* not low"):
        periphery_leak.settled(values, bias, VDD, "test")
    values["v(xdut.qb1)"] = str(0.49 * VDD)
    periphery_leak.settled(values, bias, VDD, "test")
    del values["v(xdut.qb1)"]
    with pytest.raises(SizingError, match="printed no v\\(xdut.qb1\\)"):
        periphery_leak.settled(values, bias, VDD, "test")


def test_the_largest_part_is_picked_in_either_order():
    parts, _ = split()
    for order in (parts, parts[::-1]):
        assert [share.device.path for share in periphery_leak.largest(order, 2)] == ["XSENSE.TAIL_R",
                                                                                       "XSENSE.OUT_NA"]
        assert periphery_leak.by_block(order, periphery_leak.COLUMN_BLOCKS) == pytest.approx(
            periphery_leak.by_block(parts, periphery_leak.COLUMN_BLOCKS))
    with pytest.raises(SizingError, match="no part"):
        periphery_leak.largest([], 1)


def test_the_device_report_puts_the_largest_nested_part_first_in_either_order():
    parts, total = split()
    for order in (parts, parts[::-1]):
        out = io.StringIO()
        rowdrv_leak.report({"tt": (order, total, None)}, out)
        assert [line.split()[0] for line in out.getvalue().splitlines()[1:3]] == ["XSENSE.TAIL_R", "XSENSE.OUT_NA"]


def test_the_deck_holds_each_node_on_its_rail_and_runs_on_one_thread():
    where = sizing.corner("tt")
    lines = periphery_leak.deck(["column8.spice"], periphery_leak.column_bias(1, 0, False), where).splitlines()
    assert "Vheld0 dout 0 0" in lines and "Vheld1 vdd xdut.xcells0.q0 0" in lines
    xdut = next(line for line in lines if line.startswith("Xdut ")).split()
    assert xdut[1:5] == ["0", "0", "vdd", "0"] and xdut[-9:-1] == ["vdd", "0", "0", "vdd", "0", "dout", "vdd", "0"]
    assert lines.index(sizing.ONE_THREAD) < lines.index("op")
    assert periphery_leak.WORKERS <= 2
