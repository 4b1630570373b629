import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jabtile import rules, sizes, sizing

LEAK_LOG = Path("build") / "signoff" / "array8x8.sim.leak" / "spec" / "leak" / "tt_temp_25" / "run.log"


def mdr(l):
    return rules.check("sg13_lv_pmos", 0.3, l)


def tt_25():
    return [where for where in sizing.points() if where.name == "tt" and where.temp == 25][0]


@pytest.fixture(scope="module")
def standby_tt(request):
    """The four standby states at tt, 25 C, and the log of hold 1 with WBL low."""
    monkeypatch = pytest.MonkeyPatch()
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    request.addfinalizer(monkeypatch.undo)
    given = sizing.as_given(sizes.load("pr9t"))
    results = sizing.run_all(sizing.standby_jobs(given, [tt_25()]))
    log = (sizing.RUNS / "standby" / "tt_25_hold1_wbl_low" / "run.log").read_text()
    return given, results, log


def test_a_candidate_just_below_the_required_current_is_refused():
    required = 7.0e-6
    chosen, refused = sizing.choose({mdr(1.0): required * 1.001, mdr(1.005): required * 0.999}, required)
    assert chosen == mdr(1.0)
    assert refused == mdr(1.005)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_weakest_passing_candidate_in_either_order(reverse):
    currents = [(mdr(0.5), 14e-6), (mdr(0.9), 8.7e-6), (mdr(1.0), 7.9e-6), (mdr(1.1), 7.3e-6)]
    chosen, refused = sizing.choose(dict(currents[::-1] if reverse else currents), 7.5e-6)
    assert chosen == mdr(1.0)
    assert refused == mdr(1.1)


def test_no_passing_candidate_fails():
    with pytest.raises(sizing.SizingError, match="no MDR candidate reaches"):
        sizing.choose({mdr(1.0): 7.0e-6}, 7.5e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_target_beyond_every_candidate_takes_the_strongest_in_either_order(reverse):
    currents = [(mdr(0.5), 10.6e-6), (mdr(0.9), 6.3e-6), (mdr(1.06), 5.3e-6)]
    found = dict(currents[::-1] if reverse else currents)
    assert sizing.pick(found, 10.6e-6 * 1.001) == (mdr(0.5), None, False)
    assert sizing.pick(found, 10.6e-6) == (mdr(0.5), mdr(0.9), True)
    assert sizing.pick(found, 6.0e-6) == (mdr(0.9), mdr(1.06), True)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_ratio_in_either_order(reverse):
    for ratios, worst in (([("a", 0.97), ("b", 1.04), ("c", 0.99)], "b"),
                          ([("a", 0.95), ("b", 1.04), ("c", 0.99)], "a")):
        assert sizing.worst_ratio(dict(ratios[::-1] if reverse else ratios)) == worst


@pytest.mark.parametrize("ratios", [{}, {"a": 0.0}, {"a": float("nan")}])
def test_a_missing_ratio_fails(ratios):
    with pytest.raises(sizing.SizingError):
        sizing.worst_ratio(ratios)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_largest_standby_current_in_either_order(reverse):
    currents = [((1, False), 2.0e-12), ((0, True), 2.1e-12), ((0, False), 1.9e-12)]
    assert sizing.largest(dict(currents[::-1] if reverse else currents)) == (0, True)


def test_a_complete_standby_log_reads(standby_tt):
    given, _, log = standby_tt
    devices, supply, sources = sizing.read_standby(log, 1, False, given, "hold 1")
    assert set(devices) == set(sizing.DEVICES)
    assert devices["PU1"].channel is None and devices["PD1"].channel > 0
    assert supply == pytest.approx(sources, rel=sizing.SUPPLY_AGREEMENT)


@pytest.mark.parametrize("damage", ["device", "garbled", "error", "short", "empty"])
def test_a_damaged_standby_log_fails(standby_tt, damage):
    given, _, log = standby_tt
    lines = log.splitlines()
    if damage == "device":
        lines = [line for line in lines if ".xmad." not in line]
    elif damage == "garbled":
        lines = [line.replace("e-", "x-") if "xpd1.nsg13_lv_nmos[ids]" in line else line for line in lines]
    elif damage == "error":
        lines.insert(len(lines) // 2, "Error: no such vector i(vdd)")
    elif damage == "short":
        lines = lines[:len(lines) // 2]
    else:
        lines = []
    with pytest.raises(sizing.SizingError) as raised:
        sizing.read_standby("\n".join(lines), 1, False, given, "hold 1")
    assert "\n" not in str(raised.value)


@pytest.mark.parametrize("text", ["nan", "0.4x", ""])
def test_a_value_that_is_not_a_number_fails(text):
    with pytest.raises(sizing.SizingError):
        sizing.number(sizing.parse_values(f"i(vrbl0) = {text}\n"), "i(vrbl0)")


def test_a_failing_deck_fails():
    with pytest.raises(sizing.SizingError):
        sizing.simulate(sizing.RUNS / "test" / "failing", "* failing\nXdut a b nocell\n.op\n.end\n")


def test_the_supply_current_agrees_with_the_leak_bench(standby_tt):
    """hold1_pa and hold0_pa print WBL low first and WBL high second."""
    _, results, _ = standby_tt
    LEAK_LOG.unlink(missing_ok=True)
    subprocess.run(["signoff", "sim", "signoff/array8x8.toml", "leak", "--corner", "tt", "--schematic"],
                   capture_output=True, check=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"^(hold[01]_pa) = (\S+)$", LEAK_LOG.read_text(), re.M):
        figures.setdefault(name, []).append(float(value))
    ours = {(r.value, r.wbl_high): r.supply * 1e12 for r in results}
    leak = {(1, False): figures["hold1_pa"][0], (0, False): figures["hold0_pa"][0],
            (1, True): figures["hold1_pa"][1], (0, True): figures["hold0_pa"][1]}
    for state, value in leak.items():
        assert ours[state] == pytest.approx(value, rel=0.02)


def test_the_read_current_agrees_with_c_dv_dt():
    """MDR charges 1 pF from VSS; between 10 and 30 mV its current is C dV / dt."""
    given = sizing.as_given(sizes.load("pr9t"))
    where = tt_25()
    current = sizing.read_current(where, given, [given["MDR"]], "test")[0]
    deck = "\n".join([
        sizing.header("pr9t read current into 1 pF", where.process, where.temp, where.vdd),
        sizing.subcircuit(given),
        "Xdut zero rbl zero zero wlpd vvss vdd 0 pr9t",
        "Vdd vdd 0 {vdd}", "Vvvss vvss 0 {vdd}", "Vwlpd wlpd 0 {vdd}", "Vzero zero 0 0",
        "Cload rbl 0 1p",
        ".nodeset v(xdut.q)={vdd} v(xdut.qb)=0",
        ".ic v(rbl)=0",
        ".control", "set num_threads=1", "tran 1p 6n",
        "meas tran t_from when v(rbl)=0.01 rise=1",
        "meas tran t_to when v(rbl)=0.03 rise=1",
        ".endc", ".end",
    ]) + "\n"
    found = sizing.parse_values(sizing.simulate(sizing.RUNS / "test" / "charge_1p", deck))
    by_hand = 1e-12 * 0.02 / (sizing.number(found, "t_to") - sizing.number(found, "t_from"))
    assert current == pytest.approx(by_hand, rel=0.10)


def test_the_column_takes_the_candidate_length_on_every_read_and_reference_device(tmp_path):
    given = sizing.as_given(sizes.load("pr9t"))
    text = sizing.column_netlist(mdr(1.02), given)
    assert sum(" l=1.02u" in line for line in text.splitlines()) == 2 * sizing.ROWS
    drawn = f"w={given['MDR'].w_um:g}u l={given['MDR'].l_um:g}u"
    stale = tmp_path / "column8.spice"
    stale.write_text(sizing.COLUMN.read_text().replace(drawn, "w=0.3u l=0.9u", 1))
    with pytest.raises(sizing.SizingError, match="run `make`"):
        sizing.column_netlist(mdr(1.02), given, stale)
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.column_netlist(mdr(1.02), given, tmp_path / "none.spice")


def test_the_columns_rbl_rises_at_mdrs_current_over_its_load():
    """A second figure for the load: RBL's slope while reading 1 against I / C, tt at 25 C."""
    given = sizing.as_given(sizes.load("pr9t"))
    where = tt_25()
    column = sizing.column_netlist(given["MDR"], given)
    rbl, _ = sizing.column_load(where, column)
    folder = sizing.RUNS / "test" / "column_slope"
    columns, _ = sizing.column_run(folder, sizing.column_deck(where, column, "read", 0, 1),
                                   sizing.READ_PROBES.values())
    slope = sizing.slope(columns, 0.1, 0.3, str(folder))
    current = sizing.read_current(where, given, [given["MDR"]], "slope", 0.2)[0]
    assert slope == pytest.approx(current / rbl, rel=0.10)


def window(start, end):
    return sizing.Window(start, end, "read 1, others at 1, differential", "read 1, others at 0, common mode")


def test_the_access_target_scales_the_current_by_the_two_ratios():
    """ff opens at 200 ps and closes at 450; ss opens at 600 ps and ISO may fall until 2 - 1.4 = 0.6 ns."""
    target = sizing.access_target(5e-6, 600e-12, 1.4e-9, window(200e-12, 450e-12), 2e-9)
    assert target == pytest.approx(5e-6 * 2.25 / 1.0)
    assert sizing.access_target(5e-6, 300e-12, 1.4e-9, window(200e-12, 450e-12)) == pytest.approx(5e-6 * 1.125)


@pytest.mark.parametrize("sense, fast", [(2.0e-9, (200e-12, 450e-12)), (2.1e-9, (200e-12, 450e-12)),
                                         (1.4e-9, (450e-12, 200e-12)), (1.4e-9, (0.0, 450e-12))])
def test_an_access_target_without_room_or_with_a_backward_window_fails(sense, fast):
    with pytest.raises(sizing.SizingError):
        sizing.access_target(5e-6, 600e-12, sense, window(*fast))


def reads_at(moment, douts):
    return [sizing.Read(value, others, 0.0, 0.0, 0.0, 0.0, moment, 0.1, 0.05, 0.1, 0.05, dout)
            for (value, others), dout in zip(sizing.CASES, douts)]


def test_dout_is_interpolated_between_iso_times_and_takes_the_latest_read():
    reads = reads_at(500e-12, [1.90e-9, 2.00e-9, 1.70e-9, 1.80e-9]) + \
        reads_at(600e-12, [2.04e-9, 1.95e-9, 1.80e-9, 1.85e-9])
    assert sizing.dout_at(reads, 550e-12) == pytest.approx(2.02e-9)
    assert sizing.dout_at(reads, 600e-12) == pytest.approx(2.04e-9)
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.dout_at(reads, 650e-12)
    failed = reads_at(500e-12, [1.9e-9, None, 1.7e-9, 1.8e-9]) + reads_at(600e-12, [2.0e-9] * 4)
    with pytest.raises(sizing.SizingError, match="did not give"):
        sizing.dout_at(failed, 550e-12)


def test_the_iso_grid_reaches_past_both_edges():
    assert sizing.iso_grid(214e-12, 450e-12) == pytest.approx([150e-12 + 50e-12 * k for k in range(9)])
    assert sizing.iso_grid(586e-12, 586e-12) == pytest.approx([500e-12, 550e-12, 600e-12, 650e-12])
    with pytest.raises(sizing.SizingError):
        sizing.iso_grid(5e-9, 5e-9)


def test_a_window_at_the_end_of_its_samples_is_refused():
    assert sizing.inside(window(1e-10, 2e-10), "ff") == window(1e-10, 2e-10)
    for found in (None, sizing.Window(1e-10, 2e-10, "the first ISO time sampled", "x"),
                  sizing.Window(1e-10, 2e-10, "x", "the last ISO time sampled")):
        with pytest.raises(sizing.SizingError):
            sizing.inside(found, "ff")


def test_the_need_is_the_offset_and_the_swing_rows_minimum(tmp_path):
    assert sizing.need() == pytest.approx(0.0706)
    limits = tmp_path / "limits.toml"
    limits.write_text(sizing.LIMITS.read_text().replace("min = 50\nunit = \"mV\"\nsamples = 40", "min = 60\nunit = \"mV\"\nsamples = 40", 1))
    with pytest.raises(sizing.SizingError, match="minimums"):
        sizing.need(limits)
    limits.write_text("[[spec]]\nname = \"read_access\"\n")
    with pytest.raises(sizing.SizingError, match="not one"):
        sizing.access_s(limits)
    assert sizing.access_s() == pytest.approx(2e-9)


def test_sizes_snap_to_the_rules():
    assert sizing.snap("sg13_lv_nmos", 0.3012, 0.1301) == rules.check("sg13_lv_nmos", 0.3, 0.13)
    assert sizing.snap("sg13_lv_nmos", 0.2249, 1.0176) == rules.check("sg13_lv_nmos", 0.22, 1.02)
    assert sizing.snap("sg13_lv_pmos", 0.1, 0.1) == rules.check("sg13_lv_pmos", 0.15, 0.13)


def test_unequal_inverters_are_refused():
    given = sizes.load("pr9t")
    given["PU2"] = rules.check("sg13_lv_pmos", 0.4, 0.13)
    with pytest.raises(sizing.SizingError, match="PU2 and PU1 differ"):
        sizing.as_given(given)


SIZES = """# Device sizes in um.

[pr9t]
PU1 = {device = "sg13_lv_pmos", w = 0.30, l = 0.13}

# the wide variant
[pr9t_wide]
PU1 = {device = "sg13_lv_pmos", w = 0.60, l = 0.13}   # kept as written
"""


def test_rewriting_keeps_the_other_tables(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES)
    chosen = sizing.as_given(sizes.load("pr9t"))
    chosen["MDR"] = mdr(1.205)
    sizing.write_sizes(chosen, path)
    sizing.write_sizes(chosen, path)
    text = path.read_text()
    assert text.splitlines()[0] == sizing.BANNER
    assert text.count(sizing.BANNER) == 1
    assert text.endswith(SIZES[SIZES.index("# the wide variant"):])
    assert 'MDR = {device = "sg13_lv_pmos", w = 0.30, l = 1.205}' in text
    assert sizes.load("pr9t", path) == chosen


def test_another_cell_gets_one_line_and_writes_nothing(capsys):
    before = sizes.SIZES.read_text()
    assert sizing.main(["pr9t_wide"]) != 0
    assert sizing.main([]) != 0
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 2 and "pr9t_wide" in error
    assert sizes.SIZES.read_text() == before


def second_checkout(tmp_path):
    """A checkout holding what the sizing reads and none of the package, which stays the installed one."""
    copy = tmp_path / "second"
    for part in ("pyproject.toml", "jabtile/sizes.toml", "signoff/array8x8.limits.toml", "build/extracted/column8.spice"):
        (copy / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(part, copy / part)
    return copy.resolve()


def stamps(folder):
    return {path.relative_to(folder): (path.stat().st_ino, path.stat().st_mtime_ns)
            for path in folder.rglob("*") if path.is_file()}


def test_the_command_writes_the_sizes_file_of_the_checkout_it_runs_in(tmp_path):
    copy = second_checkout(tmp_path)
    python = [sys.executable, "-P"]
    installed = Path(subprocess.run([*python, "-c", "from jabtile import sizes; print(sizes.SIZES)"], cwd=copy,
                                    capture_output=True, text=True, check=True).stdout.strip())
    assert installed.resolve() != copy / sizing.SIZES
    installed_text, installed_stamp = installed.read_bytes(), installed.stat()
    before = stamps(copy)

    result = subprocess.run([*python, "-m", "jabtile.cli", "size", "pr9t"], cwd=copy, capture_output=True,
                            text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == f"wrote {copy / sizing.SIZES}"

    after = stamps(copy)
    changed = {path for path in after if before.get(path) != after[path]}
    assert set(before) <= set(after)
    assert sizing.SIZES in changed
    assert all(path == sizing.SIZES or path.parts[:2] == sizing.RUNS.parts for path in changed)
    assert (copy / sizing.SIZES).read_text().splitlines()[0] == sizing.BANNER
    assert installed.read_bytes() == installed_text
    assert (installed.stat().st_ino, installed.stat().st_mtime_ns) == \
        (installed_stamp.st_ino, installed_stamp.st_mtime_ns)


def test_an_output_elsewhere_starts_from_the_checkouts_file(tmp_path, monkeypatch):
    copy = second_checkout(tmp_path)
    monkeypatch.chdir(copy)
    output = tmp_path / "trial" / "sizes.toml"
    source, path = sizing.sizes_files(output)
    assert (source.resolve(), path) == (copy / sizing.SIZES, output)
    before = source.read_text()
    chosen = sizing.as_given(sizes.load("pr9t", source))
    chosen["MDR"] = mdr(1.205)
    sizing.write_sizes(chosen, path, source=source)
    assert source.read_text() == before
    assert sizes.load("pr9t", output) == chosen
    assert sizes.load("rowdrv", output) == sizes.load("rowdrv", source)
    assert output.stat().st_mode == source.stat().st_mode


def test_a_bad_output_or_a_folder_that_is_no_checkout_gets_one_line(tmp_path, monkeypatch, capsys):
    copy = second_checkout(tmp_path)
    monkeypatch.chdir(copy)
    before = stamps(copy)
    assert sizing.main(["pr9t", "-o", "sizes.txt"]) != 0
    monkeypatch.chdir(copy / "build")
    assert sizing.main(["pr9t"]) != 0
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 2
    assert "-o sizes.txt does not end in .toml" in error[0]
    assert f"{copy / 'build'} is not the root of a jabtile checkout" in error[1]
    assert stamps(copy) == before
