import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "studies"), str(ROOT / "benches")]

import boost_study  # noqa: E402
import rst_section  # noqa: E402
import write_deck  # noqa: E402
from boost_study import StudyError  # noqa: E402

SIZES = '''[rowdrv]
MN = {device = "sg13_lv_nmos", w = 1.00, l = 0.13}
CB = {device = "sg13_lv_nmos", w = 1.00, l = 0.40}
WLPU_N = {device = "sg13_lv_nmos", w = 0.50, l = 0.13}
'''


def log(boost=(1.16, 1.17), gate=(1.27, 1.28), searched=True):
    lines = ["peak0               =  1.253183e+00 at=  2.780000e-09"]
    for row in (0, 1):
        lines += [f"wl_boost = {boost[row]}", f"droop_mv = {27.9 + row}", f"max_gate_v = {gate[row]}"]
    if searched:
        for row in (0, 1):
            lines += [f"write0_mv = {490 + row}", f"write1_mv = {300 + row}", f"trip_margin_mv = {300 + row}"]
    return "\n".join(lines) + "\n"


# sizes file

def test_boost_capacitor_length_is_replaced_and_nothing_else():
    text = boost_study.set_boost_capacitor(SIZES, 1.0, 0.25)
    assert 'CB = {device = "sg13_lv_nmos", w = 1.00, l = 0.25}' in text
    assert text.replace("l = 0.25}", "l = 0.40}") == SIZES


@pytest.mark.parametrize("text", ["", SIZES.replace("CB =", "CX ="), SIZES + SIZES.splitlines()[2] + "\n",
                                  SIZES.replace("w = 1.00, l = 0.40", "l = 0.40")])
def test_missing_doubled_or_garbled_boost_capacitor_fails(text):
    with pytest.raises(StudyError):
        boost_study.set_boost_capacitor(text, 1.0, 0.25)


# bench figures

def test_figures_keep_the_row_order():
    found = boost_study.figures(log(boost=(1.20, 1.10)), True, 1.08)
    assert found["wl_boost"] == [1.20, 1.10]
    found = boost_study.figures(log(boost=(1.10, 1.20)), True, 1.08)
    assert found["wl_boost"] == [1.10, 1.20]
    assert found["trip_margin_mv"] == [300, 301]


def test_a_single_transient_has_no_trip_figures():
    found = boost_study.figures(log(searched=False), False, 1.08)
    assert "trip_margin_mv" not in found and found["droop_mv"] == [27.9, 28.9]


STOPPED = """peak0               =  1.165768e+00 at=  2.780000e-09
end0                =  1.129093e+00
held0               =  1.128950e+00 at=  4.250000e-09
peak1               =  1.173282e+00 at=  2.780000e-09
end1                =  1.133664e+00
held1               =  1.133601e+00 at=  4.250000e-09
error: row at 0: the cell is not written to 1 with WBL at VDD
"""


def test_a_stopped_run_keeps_its_error_boost_and_droop():
    found = boost_study.figures(STOPPED, True, 1.08)
    assert found["error"] == "row at 0: the cell is not written to 1 with WBL at VDD"
    assert found["wl_boost"] == pytest.approx([1.128950 / 1.08, 1.133601 / 1.08])
    assert found["droop_mv"] == pytest.approx([36.675, 39.618])
    assert "max_gate_v" not in found


@pytest.mark.parametrize("text", [STOPPED.replace("end1 ", "end2 "), STOPPED.replace("1.165768e+00", "x"),
                                  STOPPED.replace("held1 ", "held2 "),
                                  STOPPED + "peak0 = 1.2\n"])
def test_a_stopped_run_without_its_measures_fails(text):
    with pytest.raises(StudyError):
        boost_study.figures(text, True, 1.08)


def test_supply_from_the_run_deck():
    assert boost_study.supply("* run at ss\n.param vdd=1.08\n.param search=0\n.endc\n.param vdd=1.08\n") == 1.08
    for deck in ("", ".param vdd=1.08\n.param vdd=1.32\n", ".param vdd=1.32\n.param vdd=1.08\n", ".param vdd=high\n"):
        with pytest.raises(StudyError):
            boost_study.supply(deck)


@pytest.mark.parametrize("text", ["", log(searched=False), log().replace("wl_boost = 1.17\n", ""),
                                  log().replace("max_gate_v = 1.27", "max_gate_v = 1.2.7"),
                                  log().replace("droop_mv = 27.9", "droop_mv = nan")])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(StudyError):
        boost_study.figures(text, True, 1.08)


# margins

def corners(ss_boost, ff_gate):
    return {"ss": {"wl_boost": list(ss_boost), "max_gate_v": [1.27, 1.28]},
            "ff": {"wl_boost": [1.2, 1.21], "max_gate_v": list(ff_gate)}}


def test_margin_just_past_each_limit():
    sweep = {"0.30": corners((1.10, 1.2), (1.5, 1.6)), "0.35": corners((1.1001, 1.2), (1.5, 1.6)),
             "0.40": corners((1.2, 1.2), (1.5, 1.65)), "0.45": corners((1.2, 1.2), (1.5, 1.6499))}
    assert boost_study.leaves_margin(sweep, 1.10, 1.65) == [0.35, 0.45]


def test_margin_reads_the_row_at_0_for_boost_and_the_row_at_1_for_gate():
    assert boost_study.leaves_margin({"0.40": corners((1.2, 1.0), (1.7, 1.6))}, 1.10, 1.65) == [0.40]
    assert boost_study.leaves_margin({"0.40": corners((1.0, 1.2), (1.6, 1.7))}, 1.10, 1.65) == []


def test_margin_skips_a_run_that_did_not_write_and_fails_on_a_missing_corner():
    stopped = {"ss": {"error": "not written", "wl_boost": [1.2, 1.2]}, "ff": corners((1.2, 1.2), (1.5, 1.5))["ff"]}
    assert boost_study.leaves_margin({"0.25": stopped}, 1.10, 1.65) == []
    with pytest.raises(StudyError):
        boost_study.leaves_margin({"0.25": {"ss": corners((1.2, 1.2), (1.5, 1.5))["ss"]}}, 1.10, 1.65)


# limits

def test_limits_come_from_the_configuration():
    assert boost_study.limit("wl_boost", "min") == 1.10
    assert boost_study.limit("write_gate_voltage", "max") == 1.65
    assert boost_study.limit("write_trip", "min") == 150


def test_a_missing_doubled_or_garbled_limit_fails(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text('[[spec]]\nname = "wl_boost"\nmin = 1.10\n')
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[spec]\nname = "wl_boost"\n')
    for configs, row in (((good,), "write_trip"), ((good, good), "wl_boost"), ((garbled,), "wl_boost"),
                         ((tmp_path / "none.toml",), "wl_boost")):
        with pytest.raises(StudyError):
            boost_study.limit(row, "min", configs)


# junction share

def wave(peak_at=2.5e-9):
    """WL rises to 1.5 V at peak_at and falls linearly to 1.4 V at 4.25 ns; 1 nA junction, 9 nA channel."""
    time = np.linspace(0, 8e-9, 801)
    wl = np.where(time < peak_at, 1.5 * time / peak_at, 1.5 - 0.1 * (time - peak_at) / (4.25e-9 - peak_at))
    return time, wl, np.full_like(time, 1e-9), np.full_like(time, 9e-9), np.zeros_like(time)


def test_junction_share_against_a_hand_calculation():
    share = boost_study.droop_share(*wave())
    # 1.75 ns of 10 nA carry 17.5 aC for a droop of 100 mV, so C = 175 fF and the junction's tenth is 10 mV
    assert share["droop_mv"] == pytest.approx(100, abs=1e-6)
    assert share["capacitance_f"] == pytest.approx(175e-15, rel=1e-6)
    assert share["junction_droop_mv"] == pytest.approx(10, rel=1e-6)
    assert share["junction_c"] == pytest.approx(1.75e-18, rel=1e-6)


@pytest.mark.parametrize("peak_at", [2.0e-9, 3.0e-9])
def test_junction_share_follows_the_peak_early_or_late(peak_at):
    time, wl, junction, channel, pulldown = wave(peak_at)
    junction = junction.copy()
    junction[(time > 2.2e-9) & (time < 2.3e-9)] = 5e-9
    junction[(time > 2.7e-9) & (time < 2.8e-9)] = 7e-9
    share = boost_study.droop_share(time, wl, junction, channel, pulldown)
    assert share["peak_at_s"] == pytest.approx(peak_at)
    assert share["junction_max_a"] == 7e-9
    assert share["junction_at_s"] == pytest.approx(2.71e-9)
    assert share["junction_c"] == pytest.approx(1e-9 * (4.25e-9 - peak_at) + (
        (5e-9 - 1e-9) * 0.09e-9 if peak_at < 2.2e-9 else 0) + (6e-9 * 0.09e-9 if peak_at < 2.7e-9 else 0), rel=0.03)


def test_junction_share_fails_without_a_droop_a_window_or_outgoing_charge():
    time, wl, junction, channel, pulldown = wave()
    with pytest.raises(StudyError):
        boost_study.droop_share(time, np.full_like(time, 1.5), junction, channel, pulldown)
    with pytest.raises(StudyError):
        boost_study.droop_share(time[:400], wl[:400], junction[:400], channel[:400], pulldown[:400])
    with pytest.raises(StudyError):
        boost_study.droop_share(time, wl, junction, -2 * channel, pulldown)
    with pytest.raises(StudyError):
        boost_study.droop_share(time[::-1], wl, junction, channel, pulldown)


def table(time, columns):
    header = " time " + " ".join(columns) + "\n"
    rows = [" ".join(f"{value:.8e}" for value in (t, *(column[index] for column in columns.values())))
            for index, t in enumerate(time)]
    return header + "\n".join(rows) + "\n"


def junction_table():
    time, wl, junction, channel, pulldown = wave()
    columns = {}
    for row in (0, 1):
        columns |= {f"v(wl{row})": wl,
                    f"junction{row}": junction * (row + 1), f"bulk{row}": junction * (row + 1),
                    f"channel{row}": channel, f"pulldown{row}": pulldown}
    return table(time, columns)


def test_junction_figures_of_both_rows():
    rows = boost_study.junction_figures(junction_table(), [100.0, 100.5])
    assert [row["junction_max_a"] for row in rows] == [1e-9, 2e-9]
    assert rows[1]["bulk_max_a"] == 2e-9


@pytest.mark.parametrize("change", ["droop", "column", "garbled", "short", "empty"])
def test_junction_figures_fail_on_a_bad_table(change):
    text, droop = junction_table(), [100.0, 100.0]
    if change == "droop":
        droop = [100.0, 101.1]
    elif change == "column":
        text = text.replace("pulldown1", "pulldown2")
    elif change == "garbled":
        text = text.replace("1.50000000e+00", "1.5.0", 1)
    elif change == "short":
        lines = text.splitlines()
        text = "\n".join(lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:])
    else:
        text = ""
    with pytest.raises(StudyError):
        boost_study.junction_figures(text, droop)


# bench copy

def test_junction_deck_adds_the_probes_once():
    deck = (ROOT / "benches" / "write.sp").read_text()
    text = boost_study.junction_deck(deck)
    assert text.count("save all @n.xd0.xmp.nsg13_lv_pmos[ijs]") == 1
    assert text.count("wrdata junction.txt v(wl0) junction0") == 1
    assert text.index("wrdata") > text.index("tran 20p 8n") > text.index("save all")
    assert "let junction1 = @n.xd1.xmp.nsg13_lv_pmos[ijs] + @n.xd1.xmp.nsg13_lv_pmos[ijd]" in text


@pytest.mark.parametrize("deck", ["", "set noaskquit\n", "set noaskquit\n  tran 20p 8n\n  tran 20p 8n\n"])
def test_junction_deck_fails_without_its_anchors(deck):
    with pytest.raises(StudyError):
        boost_study.junction_deck(deck)


# generated sections

def test_section_replaces_only_its_own_lines():
    text = "head\n.. begin a\nold\n.. end a\nmiddle\n.. begin b\nkept\n.. end b\n"
    assert rst_section.replace(text, "a", "new\n") == "head\n.. begin a\n\nnew\n\n.. end a\nmiddle\n.. begin b\nkept\n.. end b\n"


@pytest.mark.parametrize("text", ["", ".. begin a\n", ".. end a\n.. begin a\n", ".. begin a\n.. begin a\n.. end a\n",
                                  ".. begin ab\n.. end ab\n"])
def test_section_fails_on_missing_doubled_or_reversed_markers(text):
    with pytest.raises(rst_section.SectionError):
        rst_section.replace(text, "a", "new")


def test_committed_write_study_section_is_a_fixed_point():
    text = (ROOT / "doc" / "write_study.rst").read_text()
    start = text.index(".. begin write study\n") + len(".. begin write study\n")
    body = text[start:text.index(".. end write study")]
    assert rst_section.replace(text, "write study", body) == text


def test_paragraphs_never_break_an_inline_literal():
    text = boost_study.paragraph("word " * 18, "``python3 benches/studies/boost_study.py -j 3`` and more")
    assert "``python3 benches/studies/boost_study.py -j 3``" in text
    assert all(len(line) <= 100 for line in text.splitlines())


# write bench columns


def test_ten_columns_give_the_committed_write_bench():
    assert write_deck.deck() == (ROOT / "benches" / "write.sp").read_text()


def test_sixteen_columns_keep_the_dummies_at_the_ends_and_the_searched_cells_at_the_far_end():
    text = write_deck.deck(16)
    for row in (0, 1):
        singles = [line.split()[0] for line in text.splitlines() if line.startswith(f"XC{row}_") and
                   line.endswith(" pr9t")]
        pairs = [line.split()[0] for line in text.splitlines() if line.startswith(f"XC{row}_") and
                 line.endswith(" pr9t2")]
        assert singles == [f"XC{row}_13", f"XC{row}_14"]
        assert pairs == [f"XC{row}_{column}" for column in range(13)] + [f"XC{row}_15"]
    assert "Each row holds fourteen cells" in text
    assert "let wrote_one1 = (v(xc1_14.q)[last] gt half)" in text


@pytest.mark.parametrize("columns", ["3", "x", "-1"])
def test_a_bad_column_count_writes_nothing(columns):
    deck = ROOT / "benches" / "write.sp"
    before = deck.stat().st_mtime_ns
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "write_deck.py"), "--columns", columns],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "--columns" in result.stderr
    assert deck.stat().st_mtime_ns == before
