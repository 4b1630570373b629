import io
import sys
from pathlib import Path

import pytest

from jabtile import sizing
from jabtile.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "studies")]

import rowdrv_leak  # noqa: E402

VDD = 1.2
HEADER = ".subckt rowdrv SEL WR PG RD WL WLPU WLPD VVSS VDD VSS"
# an off PMOS from VDD onto A, held low by an on NMOS whose gate is on WLPD
NETLIST = "\n".join([
    HEADER,
    "XP A WLPD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1",
    "XN A WLPD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
    ".ends rowdrv",
])
PMOS_PA = 10.0
GATE_PA = 1.0


def probes(name, model, **values):
    quantities = dict.fromkeys(sizing.QUANTITIES, "0")
    quantities["sdint"] = "1"
    quantities.update({key: str(value) for key, value in values.items()})
    return {sizing.probe("xdut", name, model, key).lower(): value for key, value in quantities.items()}


def found(supply_pa=None):
    """ngspice's printout for NETLIST: the PMOS passes PMOS_PA, the NMOS's gate GATE_PA."""
    values = {"v(vdd)": str(VDD), "v(wlpd)": str(VDD), "v(xdut.a)": "1e-9"}
    # PSP gives a PMOS's ide and ise with an NMOS's signs
    values.update(probes("P", "sg13_lv_pmos", ide=PMOS_PA * 1e-12, ise=-PMOS_PA * 1e-12, ids=PMOS_PA * 1e-12))
    values.update(probes("N", "sg13_lv_nmos", ige=GATE_PA * 1e-12, igs=GATE_PA * 1e-12, ise=-GATE_PA * 1e-12))
    total = PMOS_PA + GATE_PA + 1e-15 * VDD * 1e12 if supply_pa is None else supply_pa
    values["i(vdd)"] = str(-total * 1e-12)
    return values


def test_each_device_carries_its_own_part_of_the_supply():
    devices = rowdrv_leak.schematic_devices(NETLIST)
    split, total = rowdrv_leak.shares(found(), devices, VDD, "test")
    parts = {share.device.name: share for share in split}
    assert parts["P"].supply * 1e12 == pytest.approx(PMOS_PA + 1e-15 * VDD * 1e12)
    assert parts["N"].supply * 1e12 == pytest.approx(GATE_PA)
    assert not parts["P"].conducting and parts["N"].conducting
    assert parts["P"].channel * 1e12 == pytest.approx(PMOS_PA) and parts["N"].channel == 0
    assert total == pytest.approx(sum(share.supply for share in split))
    assert (parts["P"].device.w_um, parts["P"].device.l_um) == (2.0, 0.13)


def test_a_supply_just_past_the_agreement_fails_and_one_just_inside_passes():
    devices = rowdrv_leak.schematic_devices(NETLIST)
    summed = PMOS_PA + GATE_PA + 1e-15 * VDD * 1e12
    for factor in (1 + 0.9 * rowdrv_leak.AGREEMENT, 1 - 0.9 * rowdrv_leak.AGREEMENT):
        rowdrv_leak.shares(found(summed * factor), devices, VDD, "test")
    for factor in (1 + 1.1 * rowdrv_leak.AGREEMENT, 1 - 1.1 * rowdrv_leak.AGREEMENT):
        with pytest.raises(SizingError, match="add up to"):
            rowdrv_leak.shares(found(summed * factor), devices, VDD, "test")


def test_a_supply_that_delivers_nothing_fails():
    devices = rowdrv_leak.schematic_devices(NETLIST)
    with pytest.raises(SizingError, match="delivers"):
        rowdrv_leak.shares(found(0.0), devices, VDD, "test")


def test_a_missing_or_garbled_printout_fails():
    devices = rowdrv_leak.schematic_devices(NETLIST)
    values = found()
    del values["v(xdut.a)"]
    with pytest.raises(SizingError, match="v\\(xdut.a\\)"):
        rowdrv_leak.shares(values, devices, VDD, "test")
    values = found()
    values["i(vdd)"] = "nan"
    with pytest.raises(SizingError, match="i\\(vdd\\)"):
        rowdrv_leak.shares(values, devices, VDD, "test")
    with pytest.raises(SizingError, match="VDD is at"):
        rowdrv_leak.shares(found(), devices, 1.08, "test")


def test_a_netlist_without_the_cell_or_its_devices_is_refused():
    with pytest.raises(SizingError, match="no .subckt rowdrv"):
        rowdrv_leak.schematic_devices(NETLIST.replace("rowdrv", "other"))
    with pytest.raises(SizingError, match="no .subckt rowdrv"):
        rowdrv_leak.schematic_devices(NETLIST.replace(" VSS\n", "\n", 1))
    with pytest.raises(SizingError, match="no device"):
        rowdrv_leak.schematic_devices(f"{HEADER}\n.ends rowdrv\n")
    with pytest.raises(SizingError, match="no w and l"):
        rowdrv_leak.schematic_devices(NETLIST.replace("l=0.13u ng=2", "ng=2"))


def test_the_report_puts_the_largest_part_first_in_either_order():
    devices = rowdrv_leak.schematic_devices(NETLIST)
    split, total = rowdrv_leak.shares(found(), devices, VDD, "test")
    for order in (split, split[::-1]):
        out = io.StringIO()
        rowdrv_leak.report({"tt": (order, total, 0.9 * total)}, out)
        lines = out.getvalue().splitlines()
        assert [line.split()[0] for line in lines[1:3]] == ["P", "N"]
        assert lines[-1].split() == ["ratio", "0.9"]


def test_a_missing_netlist_fails_before_any_run(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        rowdrv_leak.study(tmp_path / "rowdrv.spice", None, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()
