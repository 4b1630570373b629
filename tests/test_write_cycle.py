import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

OUT = Path("build/test_bench/write_cycle")
TICK_PS = 1250


def run(config, out):
    return subprocess.run(["signoff", "sim", "-j", "2", str(config), "write_cycle", "--corner", "tt",
                           "--at", "temp=25", "--samples", "0", "--out", str(out)],
                          capture_output=True, text=True, timeout=600)


def sim(config, out, misses=False):
    result = run(config, out)
    if misses:
        assert "row write_cycle, missed" in result.stdout, result.stdout + result.stderr
    else:
        assert result.returncode == 0, result.stdout + result.stderr
    # values.csv keeps one value of each row a run when they agree, so the figures come from the log
    log, = (out / "spec" / "write_cycle").glob("tt_*/run.log")
    found = {}
    for name, value in re.findall(r"^(errors|release_ps|qb_fall_pct|wl_off|wbl_off) += +(\S+)$", log.read_text(),
                                  re.MULTILINE):
        found.setdefault(name, []).append(float(value))
    return found


def copy(name, edit):
    """A copy of the bench and of the configuration that points at it, with the bench's text edited."""
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "write_cycle.sp"
    deck.write_text(edit(Path("benches/write_cycle.sp").read_text()))
    config = folder / "array8x8.toml"
    text = Path("signoff/array8x8.toml").read_text()
    assert text.count('deck = "benches/write_cycle.sp"') == 1
    config.write_text(text.replace('deck = "benches/write_cycle.sp"', f'deck = "{deck.resolve()}"'))
    return config


@pytest.fixture(scope="module")
def figures():
    """The bench as committed, and a copy whose column takes its write enable from WR."""
    bugged = OUT / "bugged"
    (bugged / "benches").mkdir(parents=True, exist_ok=True)
    deck = bugged / "benches" / "write_cycle.sp"
    deck.write_text(Path("benches/write_cycle.sp").read_text())
    subprocess.run(["patch", "-p1", "-i", str(Path("tests/cases/write_driver_on_wr.patch").resolve())],
                   cwd=bugged, check=True, capture_output=True)
    config = OUT / "bugged.toml"
    text = Path("signoff/array8x8.toml").read_text()
    assert text.count('deck = "benches/write_cycle.sp"') == 1
    config.write_text(text.replace('deck = "benches/write_cycle.sp"', f'deck = "{deck}"'))
    return sim("signoff/array8x8.toml", OUT / "committed"), sim(config, OUT / "bugged_run", misses=True)


def test_the_committed_driver_writes_both_values_and_outlasts_the_word_line(figures):
    committed, _ = figures
    assert committed["errors"] == [0, 0]
    release, = committed["release_ps"]
    assert release > 0


def test_a_driver_on_wr_loses_the_written_one(figures):
    _, bugged = figures
    # writing 1, then writing 0
    assert bugged["errors"] == [1, 0]
    release, = bugged["release_ps"]
    assert release < 0


def test_the_release_moves_by_the_tick_between_wr_and_pg(figures):
    """PG falls one tick after WR, and the driver's delay from either is the same NAND and inverter,
    so moving the enable from WR to PG moves WBL's fall by one tick."""
    committed, bugged = figures
    moved = 1e12 * (committed["wbl_off"][0] - bugged["wbl_off"][0])
    assert moved == pytest.approx(TICK_PS, abs=40)

    # WL's own fall moves a little, since AC1's gate load follows the written cell's Q, which the
    # bugged copy leaves low.
    word_line = 1e12 * abs(committed["wl_off"][0] - bugged["wl_off"][0])
    assert word_line < 0.1 * TICK_PS
    release = committed["release_ps"][0] - bugged["release_ps"][0]
    assert release == pytest.approx(moved - 1e12 * (committed["wl_off"][0] - bugged["wl_off"][0]), abs=1)


def test_qb_fall_agrees_with_the_waveform():
    """The bench's figure against QB read from the written waveform where WL last falls through half."""
    waves = (OUT / "waves").resolve()
    waves.mkdir(parents=True, exist_ok=True)
    table = waves / "written.txt"
    table.unlink(missing_ok=True)
    probe = f"wrdata {table} v(wl7) v(xcol.xcells3_qb1)\n"

    def edit(text):
        text = text.replace("foreach value 1 0", "foreach value 1")
        assert text.count("  tran 20p $&stop\n") == 1
        return text.replace("  tran 20p $&stop\n", "  tran 20p $&stop\n  " + probe)

    found = sim(copy("probed", edit), OUT / "probed_run")
    data = np.loadtxt(table)
    time, wl, qb = data[:, 0], data[:, 1], data[:, 3]
    supply = 1.2
    above = wl > supply / 2
    last = np.nonzero(above[:-1] & ~above[1:])[0][-1]
    share = (wl[last] - supply / 2) / (wl[last] - wl[last + 1])
    level = qb[last] + share * (qb[last + 1] - qb[last])
    assert time[last] > 3e-9
    figure, = found["qb_fall_pct"]
    assert figure == pytest.approx(100 * (supply - level) / supply, abs=0.5)


def test_a_word_line_that_never_falls_voids_the_run():
    config = copy("held_wr", lambda text: text.replace(
        "Vwr wr 0 pwl(0 0 {start+tick-20p} 0 {start+tick+20p} {vdd} {start+3*tick-20p} {vdd} {start+3*tick+20p} 0)",
        "Vwr wr 0 pwl(0 0 {start+tick-20p} 0 {start+tick+20p} {vdd})"))
    result = run(config, OUT / "held_wr_run")
    assert result.returncode != 0
    assert "qb_fall_pct = " not in result.stdout
