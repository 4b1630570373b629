"""The read bench's analysis on drawn waveforms, and once against ngspice on the extracted column."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from jabtile import analysis, rules

import spice

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.2
HEAD = "time v(iso) v(xcol.rbl) v(xcol.ref) v(vvss7) v(dout) v(sae)"


def ramp(time, start, end, t0, t1):
    return np.interp(time, [t0, t1], [start, end])


def waves(value, rbl_slope=1.0e9, ref_slope=0.5e9, iso_s=0.5e-9, dout_s=1.0e-9, dout_end=None):
    """A read on a 10 ps grid: VVSS rises at 0.1 ns, the bitlines ramp from 0.1 ns and keep going
    after ISO falls, and DOUT moves to the value read."""
    time = np.arange(0, 2.0e-9 + 1e-15, 10e-12)
    select = ramp(time, 0, SUPPLY, 0.08e-9, 0.12e-9)
    rise = np.clip(time - 0.1e-9, 0, None)
    rbl = (rbl_slope if value else 0.0) * rise
    ref = ref_slope * rise
    iso = ramp(time, SUPPLY, 0, iso_s - 20e-12, iso_s + 20e-12)
    sae = ramp(time, 0, SUPPLY, iso_s + 80e-12, iso_s + 120e-12)
    end = SUPPLY * value if dout_end is None else dout_end
    dout = ramp(time, SUPPLY * (1 - value), end, dout_s - 20e-12, dout_s + 20e-12)
    return np.column_stack([time, iso, rbl, ref, select, dout, sae])


def write_waves(path, table):
    lines = [HEAD] + [" ".join(f"{x:.8e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def search_lines(offset, span=0.2, steps=8):
    """The step lines that the bench writes for a latch whose offset is `offset`."""
    lines = [f"step {-span} 1 0", f"step {span} 1 1"]
    low, high = -span, span
    for _ in range(steps):
        diff = 0.5 * (low + high)
        above = diff > offset
        lines.append(f"step {diff:.8g} 0 {int(above)}")
        high, low = (diff, low) if above else (high, diff)
    return lines


def run_folder(folder, reads=None, offset=0.0, currents=(1.0e-5, -1.0e-9), search=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "read_meta.txt").write_text(f"supply {SUPPLY}\nread_start 0.1E-09\ntick 0.5E-09\n")
    reads = reads or {}
    for case in analysis.READS:
        write_waves(folder / f"read_{case}.txt", reads.get(case, waves(int(case[0]))))
    lines = search if search is not None else search_lines(offset)
    (folder / "search.txt").write_text("level 0.1\nobserve 1e-09\n" + "\n".join(lines) + "\n")
    (folder / "currents.txt").write_text(f"level 0.2\ncurrent 10 {currents[0]:g}\ncurrent 01 {currents[1]:g}\n")
    return folder


def test_differential_is_taken_at_iso_fall(tmp_path):
    # RBL at 1 V/ns and REF at 0.5 V/ns from 0.1 ns; ISO falls at 0.5 ns, so the read-1
    # differential there is 0.2 V and the read-0 one 0.2 V, though both keep growing after it
    figures = analysis.read_figures(run_folder(tmp_path / "run"))
    assert figures["differential_11_mv"] == pytest.approx(200.0, abs=0.5)
    assert figures["differential_00_mv"] == pytest.approx(200.0, abs=0.5)
    assert figures["common_mode_11_mv"] == pytest.approx(300.0, abs=0.5)
    assert figures["common_mode_01_mv"] == pytest.approx(100.0, abs=0.5)


def test_access_from_selected_vvss_to_dout(tmp_path):
    figures = analysis.read_figures(run_folder(tmp_path / "run"))
    assert figures["access_ns"] == pytest.approx(0.9, abs=1e-3)


def test_offset_opposes_each_read(tmp_path):
    # an offset of +30 mV costs read 1 and helps read 0
    figures = analysis.read_figures(run_folder(tmp_path / "run", offset=0.030))
    assert figures["offset_mv"] == pytest.approx(30.0, abs=1.6)
    assert figures["offset_neg_mv"] == pytest.approx(-figures["offset_mv"])
    assert figures["margin1_mv"] == pytest.approx(200.0 - figures["offset_mv"], abs=0.5)
    assert figures["margin0_mv"] == pytest.approx(200.0 + figures["offset_mv"], abs=0.5)


@pytest.mark.parametrize("order", [("11", "10"), ("10", "11"), ("01", "00"), ("00", "01")])
def test_margin_takes_the_worse_pattern_in_either_order(tmp_path, order):
    weak, strong = order
    value = int(weak[0])
    reads = {weak: waves(value, rbl_slope=0.8e9 if value else 0.0, ref_slope=0.5e9 if value else 0.4e9),
             strong: waves(value)}
    figures = analysis.read_figures(run_folder(tmp_path / "run", reads=reads))
    name = f"margin{value}_mv"
    against = figures["offset_mv"] if value else -figures["offset_mv"]
    assert figures[name] == pytest.approx(figures[f"differential_{weak}_mv"] - against, abs=1e-6)
    assert figures[name] < figures[f"differential_{strong}_mv"] - 10


@pytest.mark.parametrize("slow", ["11", "00"])
def test_access_and_common_mode_take_the_greatest(tmp_path, slow):
    value = int(slow[0])
    reads = {slow: waves(value, dout_s=1.4e-9, rbl_slope=1.2e9, ref_slope=0.7e9 if value else 1.8e9)}
    figures = analysis.read_figures(run_folder(tmp_path / "run", reads=reads))
    assert figures["access_ns"] == pytest.approx(1.3, abs=1e-3)
    assert figures["common_mode_mv"] == pytest.approx(figures[f"common_mode_{slow}_mv"])


# DOUT is due two ticks after the read starts, at 1.1 ns here, and the latest read counts
@pytest.mark.parametrize("slow, dout_s, slack_ns", [("11", 1.08e-9, 0.02), ("00", 1.08e-9, 0.02),
                                                     ("10", 1.12e-9, -0.02), ("01", 1.12e-9, -0.02)])
def test_tick3_slack_takes_the_latest_read(tmp_path, slow, dout_s, slack_ns):
    figures = analysis.read_figures(run_folder(tmp_path / "run", reads={slow: waves(int(slow[0]), dout_s=dout_s)}))
    assert figures["tick3_slack_ns"] == pytest.approx(slack_ns, abs=1e-3)


@pytest.mark.parametrize("meta", ["supply 1.2\nread_start 0.1E-09\n", "supply 1.2\nread_start 0.1E-09\ntick x\n",
                                  "supply 1.2\nread_start 0.1E-09\ntick 0.5E-09 0.5E-09\n"])
def test_a_missing_or_garbled_tick_fails(tmp_path, meta):
    folder = run_folder(tmp_path / "run")
    (folder / "read_meta.txt").write_text(meta)
    with pytest.raises(ValueError):
        analysis.read_figures(folder)


# DOUT must end within 10 % of the rail of the value read; each case is just inside or just outside
@pytest.mark.parametrize("case, fraction, fails", [("10", 0.89, True), ("10", 0.91, False),
                                                    ("01", 0.11, True), ("01", 0.09, False)])
def test_dout_must_end_near_its_rail(tmp_path, case, fraction, fails):
    value = int(case[0])
    folder = run_folder(tmp_path / "run", reads={case: waves(value, dout_end=fraction * SUPPLY)})
    if fails:
        with pytest.raises(ValueError, match=f"reading {value} left DOUT"):
            analysis.read_figures(folder)
    else:
        analysis.read_figures(folder)


def test_read_without_dout_edge_fails(tmp_path):
    table = waves(1)
    table[:, 5] = SUPPLY
    with pytest.raises(ValueError, match="DOUT never rises"):
        analysis.read_figures(run_folder(tmp_path / "run", reads={"11": table}))


@pytest.mark.parametrize("lines, message", [
    (["step -0.2 0 0", "step 0.2 1 1", "step 0 0 1"], "did not decide"),
    (["step -0.2 1 0", "step 0.2 1 0", "step 0 0 0"], "do not bracket"),
    (["step -0.2 1 1", "step 0.2 1 1", "step 0 0 1"], "do not bracket"),
    (["step -0.2 1 0", "step 0.2 1 1", "step 0.05 0 1"], "not the middle"),
    (["step -0.2 1 0", "step 0.2 1 1"], "2 steps"),
    (["step -0.2 1 0", "step 0.2 1 1", "step zero 0 1"], "not a number"),
    (["step -0.2 1 0", "step 0.2 1 1", "step 0 maybe 1"], "garbled"),
])
def test_search_that_does_not_hold_fails(tmp_path, lines, message):
    with pytest.raises(ValueError, match=message):
        analysis.read_figures(run_folder(tmp_path / "run", search=lines))


def test_search_returns_the_middle_of_its_last_bracket():
    lines = [line.split() for line in search_lines(0.0123)]
    offset = analysis.search_offset(lines)
    assert abs(offset - 0.0123) <= 0.4 / 2 ** 8 / 2 + 1e-12


def test_read_current_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(ValueError, match="does not flow"):
        analysis.read_figures(run_folder(tmp_path / "run", currents=(-1e-6, -1e-9)))


def test_leakage_into_rbl_gives_no_dynamic_range(tmp_path):
    figures = analysis.read_figures(run_folder(tmp_path / "run", currents=(1e-6, 1e-15)))
    assert "dynamic_range" not in figures and "leakage_pa" not in figures
    assert figures["read_current_ua"] == pytest.approx(1.0)


def test_dynamic_range_is_read_over_leakage(tmp_path):
    figures = analysis.read_figures(run_folder(tmp_path / "run", currents=(2.0e-5, -4.0e-9)))
    assert figures["dynamic_range"] == pytest.approx(5000.0)


@pytest.mark.parametrize("damage", ["missing", "column", "garbled", "short"])
def test_missing_or_garbled_waveform_fails(tmp_path, damage):
    folder = run_folder(tmp_path / "run")
    path = folder / "read_01.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "column":
        path.write_text(path.read_text().replace("v(xcol.ref)", "v(xcol.rbl2)", 1))
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text(HEAD + "\n")
    with pytest.raises(ValueError):
        analysis.read_figures(folder)


def test_missing_search_or_currents_fail(tmp_path):
    folder = run_folder(tmp_path / "run")
    (folder / "currents.txt").unlink()
    with pytest.raises(ValueError, match="currents.txt"):
        analysis.read_figures(folder)
    folder = run_folder(tmp_path / "other")
    (folder / "search.txt").write_text("level 0.1\nwhatever 1\n")
    with pytest.raises(ValueError, match="unknown line"):
        analysis.read_figures(folder)


def test_command_line_prints_figures_and_fails_on_error(tmp_path, capsys):
    folder = run_folder(tmp_path / "run")
    assert analysis.main(["read", str(folder)]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^margin0_mv = ", printed, re.M)
    (folder / "read_11.txt").unlink()
    assert analysis.main(["read", str(folder)]) == 1
    assert capsys.readouterr().out.startswith("error:")


# one run of the bench on the extracted cells, against ngspice's own measures and a separate .op

EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("column8", "rowdrv", "replica")


def _ngspice(folder, deck):
    return spice.run(folder, deck)


def _header():
    models = rules.pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    cells = "\n".join(f".include {EXTRACTED / f'{cell}.spice'}" for cell in CELLS)
    return f"* read at tt\n.lib {models} mos_tt\n.temp 25\n.param vdd=1.2\n{cells}\n"


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    missing = [cell for cell in CELLS if not (EXTRACTED / f"{cell}.spice").is_file()]
    assert not missing, f"run make first; no extraction of {', '.join(missing)}"
    folder = tmp_path_factory.mktemp("read_bench")
    deck = (ROOT / "benches" / "read.sp").read_text().split("\n", 1)[1]
    log = _ngspice(folder, _header() + deck)
    return folder, log


def test_margin_against_ngspice_measures(bench_run):
    folder, log = bench_run
    figures = analysis.read_figures(folder)
    measured = {name: [float(v) for v in re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)]
                for name in ("rbl_at_iso", "ref_at_iso")}
    assert len(measured["rbl_at_iso"]) == 4 and len(measured["ref_at_iso"]) == 4
    # the reads run in the order 11, 10, 01, 00
    for index, case in enumerate(analysis.READS):
        rbl, ref = measured["rbl_at_iso"][index], measured["ref_at_iso"][index]
        hand = 1000 * (rbl - ref if case[0] == "1" else ref - rbl)
        assert figures[f"differential_{case}_mv"] == pytest.approx(hand, abs=0.5)
    steps = [line.split() for line in (folder / "search.txt").read_text().splitlines() if line.startswith("step")]
    low, high = -0.2, 0.2
    for _, diff, _, above in steps[2:]:
        low, high = (low, float(diff)) if above == "1" else (float(diff), high)
    offset_mv = 500 * (low + high)
    worst1 = min(figures["differential_11_mv"], figures["differential_10_mv"])
    worst0 = min(figures["differential_01_mv"], figures["differential_00_mv"])
    assert figures["margin1_mv"] == pytest.approx(worst1 - offset_mv, abs=1e-3)
    assert figures["margin0_mv"] == pytest.approx(worst0 + offset_mv, abs=1e-3)


OP_DECK = """
.options klu gmin=1e-15 abstol=1e-15
Vdd vdd 0 {{vdd}}
Vrbl rbl_source 0 {level}
Rhold rbl_source xcol.rbl 1
Vref ref_source 0 {level}
Rhold_ref ref_source xcol.ref 1
Xcol {rows} wl7 wlpu7 wlpd7 vvss7_column 0 0 0 vdd 0 dout vdd 0 column8
Vvvss_column vvss7 vvss7_column 0
{others}
Vsel sel 0 {{vdd}}
Vrd rd 0 {{vdd}}
Xrow sel 0 0 rd wl7 wlpu7 wlpd7 vvss7 vdd 0 rowdrv
{holds}
.control
op
print i(vrbl)
.endc
.end
"""

# the bench's stand-in for the seven other columns on VVSS
COPIES = "Fvvss_columns vvss7 0 Vvvss_column 7"


def _columns(rows, level, states):
    """Seven more extracted columns on the selected VVSS, their bitlines held at `level` and their
    cells in `states`, in place of the current copies."""
    lines = []
    for column in range(1, 8):
        lines += [f"Vrbl{column} rbl_source{column} 0 {level}", f"Rhold{column} rbl_source{column} xcol{column}.rbl 1",
                  f"Vref{column} ref_source{column} 0 {level}", f"Rhold_ref{column} ref_source{column} xcol{column}.ref 1",
                  f"Xcol{column} {rows} wl7 wlpu7 wlpd7 vvss7 0 0 0 vdd 0 dout{column} vdd 0 column8"]
        for row, bit in enumerate(states):
            lines += [f"Vq{column}_{row} xcol{column}.xcells{row // 2}_q{row % 2} 0 {1.2 * bit:g}",
                      f"Vqb{column}_{row} xcol{column}.xcells{row // 2}_qb{row % 2} 0 {1.2 * (1 - bit):g}"]
    return "\n".join(lines)


def _op_current(folder, level, selected, others, load="copies"):
    rows = " ".join(f"0 0 vdd 0" for _ in range(7))
    states = [selected if row == 7 else others for row in range(8)]
    q = [(f"xcol.xcells{row // 2}_q{row % 2}", f"xcol.xcells{row // 2}_qb{row % 2}", bit)
         for row, bit in enumerate(states)]
    # each cell's state held by sources on its two nodes, at the levels that it holds by itself
    holds = "\n".join(f"Vq{index} {qn} 0 {1.2 * bit:g}\nVqb{index} {qbn} 0 {1.2 * (1 - bit):g}"
                          for index, (qn, qbn, bit) in enumerate(q))
    deck = _header().replace(f".include {EXTRACTED / 'replica.spice'}\n", "") + OP_DECK.format(
        level=level, rows=rows, holds=holds, others={"copies": COPIES, "alone": "", "columns": _columns(rows, level, states)}[load])
    folder.mkdir(parents=True, exist_ok=True)
    log = _ngspice(folder, deck)
    found = re.findall(r"^i\(vrbl\)\s*=\s*(\S+)", log, re.M)
    assert len(found) == 1, log[-2000:]
    # positive where the column drives current into the held RBL
    return float(found[0])


def test_tick3_slack_against_ngspice_measures(bench_run):
    """Tick 3 less the latest of the four reads' DOUT crossings that ngspice's meas finds."""
    folder, log = bench_run
    figures = analysis.read_figures(folder)
    valid = [float(v) for v in re.findall(r"^dout_valid\s*=\s*(\S+)", log, re.M)]
    assert len(valid) == 4
    # tick 1 at 1.55 ns, ticks of 1.25 ns
    assert figures["tick3_slack_ns"] == pytest.approx(1e9 * (1.55e-9 + 2.5e-9 - max(valid)), abs=2e-3)


def test_dynamic_range_against_separate_op(bench_run, tmp_path):
    folder, _ = bench_run
    figures = analysis.read_figures(folder)
    level = float((folder / "currents.txt").read_text().split()[1])
    read = _op_current(tmp_path / "read", level, 1, 0)
    leakage = -_op_current(tmp_path / "leak", level, 0, 1)
    assert read > 0 and leakage > 0
    assert figures["read_current_ua"] == pytest.approx(1e6 * read, rel=0.05)
    assert figures["leakage_pa"] == pytest.approx(1e12 * leakage, rel=0.05)
    assert math.log10(figures["dynamic_range"]) == pytest.approx(math.log10(read / leakage), abs=0.1)


def test_seven_current_copies_stand_for_seven_columns(bench_run, tmp_path):
    """Seven more extracted columns reading 1 on the row driver's VVSS draw the read current down
    as the bench's current copies do, and by more than a tenth against one column alone."""
    folder, _ = bench_run
    level = float((folder / "currents.txt").read_text().split()[1])
    copies = _op_current(tmp_path / "copies", level, 1, 0)
    columns = _op_current(tmp_path / "columns", level, 1, 0, load="columns")
    assert copies == pytest.approx(columns, rel=0.01)
    alone = _op_current(tmp_path / "alone", level, 1, 0, load="alone")
    assert alone > 1.1 * columns
