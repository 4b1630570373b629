import pytest

from jabtile import bench

LOG = """
Circuit: * run at tt
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
ratio = 0.990498
ratio = 0.991317
a1l                 =  3.926900e-11 from=  2.000000e-08 to=  2.000000e-07
ratio_tran = 0.99081
"""


def test_figures_in_print_order():
    figures = bench.parse_figures(LOG)
    assert figures["ratio"] == [0.990498, 0.991317]
    assert figures["ratio_tran"] == [0.99081]
    assert "a1l" not in figures


@pytest.mark.parametrize("line", ["ratio = 0.99x", "ratio = nan", "ratio = inf", "ratio = "])
def test_garbled_figure_fails(line):
    with pytest.raises(bench.BenchError):
        figures = bench.parse_figures(line)
        assert figures["ratio"]


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(bench.BenchError, match="names no corner"):
        bench.corners(limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(bench.BenchError):
        bench.corners(limits)


def test_disagreement_just_past_two_percent():
    assert bench.worst_disagreement([1.0], [1.0199]) < 0.02
    assert bench.worst_disagreement([1.0], [1.0201]) > 0.02


def test_disagreement_picks_the_worst_pair_in_either_order():
    assert bench.worst_disagreement([1.0, 1.0], [1.01, 1.05]) == pytest.approx(0.05)
    assert bench.worst_disagreement([1.0, 1.0], [1.05, 1.01]) == pytest.approx(0.05)


@pytest.mark.parametrize("first, second", [([], []), ([1.0], [1.0, 1.0]), ([0.0], [1.0])])
def test_disagreement_refuses_missing_values(first, second):
    with pytest.raises(bench.BenchError):
        bench.worst_disagreement(first, second)


def test_missing_deck_fails():
    corner = bench.corners()[0]
    with pytest.raises(bench.BenchError, match="no bench deck"):
        bench.run("nodeck", corner)


def test_leak_ratio_agrees_with_the_transient_at_tt():
    """The .op ratio and the 200 ns transient average must agree within 2 % on the extracted cell."""
    tt = [c for c in bench.corners() if c.name == "tt"][0]
    figures = bench.run("leak", tt, netlist="extracted")
    assert len(figures["ratio"]) == 2
    assert bench.worst_disagreement(figures["ratio"], figures["ratio_tran"]) <= 0.02


def test_write_search_without_a_trip_is_an_error():
    """With WL only at VDD, ss at -40 C does not write a 1 even from the rail, so no margin may be printed."""
    ss = [c for c in bench.corners() if c.name == "ss"][0]
    with pytest.raises(bench.BenchError, match="ngspice exited"):
        bench.run("write", ss, temp=-40, netlist="schematic", params={"wl_boost": 1.0})
    log = (bench.RUNS / "write" / "schematic" / "ss_-40_wl_boost_1" / "run.log").read_text()
    assert "not written to 1 with WBL at VDD" in log
    assert "trip_margin_mv" not in log


def test_write_margin_at_the_planned_boost():
    ss = [c for c in bench.corners() if c.name == "ss"][0]
    figures = bench.run("write", ss, temp=-40, netlist="schematic", params={"wl_boost": 1.175})
    assert figures["trip_margin_mv"][0] == min(figures["write0_mv"][0], figures["write1_mv"][0])
    assert 0 < figures["trip_margin_mv"][0] < 1080
    assert figures["wl_boost"] == [pytest.approx(1.175, abs=1e-3)]


def test_unknown_parameter_fails():
    tt = [c for c in bench.corners() if c.name == "tt"][0]
    with pytest.raises(bench.BenchError, match="no .param wl_level"):
        bench.run("write", tt, netlist="schematic", params={"wl_level": 1.0})
