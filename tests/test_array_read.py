import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "studies")]

import array_read  # noqa: E402


def test_the_deck_sets_every_cell_and_measures_every_column(tmp_path):
    netlist = tmp_path / "array8x8.spice"
    deck = array_read.array_deck("fs", 1.08, 25.0, 0, netlist)
    assert deck.count(".ic v(xarray.xcolumn") == 64
    assert "v(xarray.xcolumn7_xcells3_q1)={vdd*0}" in deck
    assert deck.count("when v(xarray.iso)=0.54 fall=1") == 17
    assert "mos_fs" in deck and ".temp 25.0" in deck


@pytest.mark.parametrize("log", ["", "rbl0 = 1\nrbl0 = 2\n", "rbl0 = garbled\n"])
def test_a_missing_repeated_or_garbled_measure_fails(log):
    with pytest.raises((array_read.StudyError, ValueError)):
        array_read.measures(log, ["rbl0"])


def test_measures_read_ngspice_lines():
    assert array_read.measures("rbl0                =  1.5e-01\n", ["rbl0"]) == {"rbl0": 0.15}


def test_a_configuration_without_the_resistive_replica_fails(tmp_path, monkeypatch):
    config = tmp_path / "signoff" / "array8x8.toml"
    config.parent.mkdir()
    config.write_text('[[cell]]\nname = "replica"\nparasitics = "c"\n')
    monkeypatch.chdir(tmp_path)
    with pytest.raises(array_read.StudyError):
        array_read.replica_config(tmp_path / "runs", "c")


@pytest.mark.parametrize("columns", [[0.080, 0.070], [0.070, 0.080]])
def test_the_weakest_read_1_has_the_least_differential(columns):
    assert array_read.weakest(columns, 1) == columns.index(0.070)


@pytest.mark.parametrize("columns", [[-0.090, -0.100], [-0.100, -0.090]])
def test_the_weakest_read_0_is_the_least_negative(columns):
    assert array_read.weakest(columns, 0) == columns.index(-0.090)
