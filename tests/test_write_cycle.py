import re
import subprocess
from pathlib import Path

import pytest

OUT = Path("build/test_bench/write_cycle")
TICK_PS = 1250


def sim(config, out, misses=False):
    result = subprocess.run(["signoff", "sim", "-j", "2", str(config), "write_cycle", "--corner", "tt",
                             "--at", "temp=25", "--out", str(out)], capture_output=True, text=True, timeout=600)
    if misses:
        assert "row write_cycle, missed" in result.stdout, result.stdout + result.stderr
    else:
        assert result.returncode == 0, result.stdout + result.stderr
    # values.csv keeps one value of each row a run when they agree, so the figures come from the log
    log, = (out / "spec" / "write_cycle").glob("tt_*/run.log")
    found = {}
    for name, value in re.findall(r"^(errors|release_ps) = (\S+)$", log.read_text(), re.MULTILINE):
        found.setdefault(name, []).append(float(value))
    return found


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
    so moving the enable from WR to PG moves WBL's fall by one tick and leaves WL's alone."""
    committed, bugged = figures
    moved = committed["release_ps"][0] - bugged["release_ps"][0]
    assert moved == pytest.approx(TICK_PS, abs=40)
