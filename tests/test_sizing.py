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


def test_the_extracted_cell_takes_the_candidate_length(tmp_path):
    given = sizing.as_given(sizes.load("pr9t"))
    text = sizing.extracted_cell(mdr(1.02), given)
    assert sum(" l=1.02u" in line for line in text.splitlines()) == 1
    stale = tmp_path / "pr9t.spice"
    stale.write_text(sizing.EXTRACTED.read_text().replace("w=0.3u l=0.13u", "w=0.4u l=0.13u", 1))
    with pytest.raises(sizing.SizingError, match="run `make`"):
        sizing.extracted_cell(mdr(1.02), given, stale)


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
    for part in ("pyproject.toml", "jabtile/sizes.toml", "signoff/array8x8.limits.toml", "build/extracted/pr9t.spice"):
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
