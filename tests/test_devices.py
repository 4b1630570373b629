import pytest

from jabtile import devices, prims, rules, sizes


def test_every_design_size_is_in_the_library():
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(devices.DEVICES_GDS))
    names = {cell.name for cell in layout.each_cell()}
    for item in devices.design_items():
        assert item.name in names


def test_device_ports():
    drawn = prims.device("sg13_lv_nmos", 0.3, 0.13)
    (_, source), (_, drain), (_, gate) = drawn.ports["S"][0], drawn.ports["D"][0], drawn.ports["G"][0]
    assert source.right < gate.left < gate.right < drawn.ports["D"][0][1].left
    assert gate.width() == 130
    assert drawn.netlist == ["X{name} {d} {g} {s} {b} sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1"]
    assert drain.height() >= 300


def test_size_missing_from_the_library():
    with pytest.raises(rules.RuleError, match="has no cell"):
        prims.device("sg13_lv_nmos", 0.45, 0.13)


def test_garbled_library(tmp_path):
    garbled = tmp_path / "devices.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    with pytest.raises(rules.RuleError, match="not a readable GDS"):
        prims.device("sg13_lv_nmos", 0.3, 0.13, library=garbled)


def test_missing_library(tmp_path):
    with pytest.raises(rules.RuleError, match="is missing"):
        prims.device("sg13_lv_nmos", 0.3, 0.13, library=tmp_path / "none.gds")


def test_sizes_file_refuses_a_bad_size(tmp_path):
    bad = tmp_path / "sizes.toml"
    bad.write_text('[pr9t]\nAC1 = {device = "sg13_lv_nmos", w = 0.155, l = 0.13}\n')
    with pytest.raises(rules.RuleError, match="pr9t.AC1"):
        sizes.load("pr9t", bad)
