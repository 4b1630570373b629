import csv
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jabtile import cli

README = Path("README.md")


def command(line):
    return cli.sim_command(cli.parser().parse_args(cli._joined_values(shlex.split(line))))


def test_bench_maps_every_option_onto_signoff_sim():
    assert command("bench snm --corner ss --temp -40,125 --netlist schematic --mc 40 --seed 7") == [
        "signoff", "sim", "signoff/array8x8.toml", "snm", "--corner", "ss", "--at", "temp=-40,125",
        "--schematic", "--samples", "40", "--seed", "7"]


def test_bench_defaults_leave_each_row_its_own_corners():
    assert command("bench leak") == ["signoff", "sim", "signoff/array8x8.toml", "leak"]
    assert command("bench leak --corner all --netlist extracted") == ["signoff", "sim", "signoff/array8x8.toml",
                                                                      "leak"]


@pytest.mark.parametrize("line", ["bench leak --netlist drawn", "bench leak --mc many", "bench"])
def test_bad_bench_options_are_refused(line):
    with pytest.raises(cli.rules.RuleError):
        command(line)


def test_every_readme_command_parses():
    lines = [line.strip() for line in README.read_text().splitlines() if line.startswith("    jabtile ")]
    assert len(lines) >= 4
    for line in lines:
        cli.parser().parse_args(cli._joined_values(shlex.split(line)[1:]))


def sim(*args, out):
    result = subprocess.run(["signoff", "sim", "signoff/array8x8.toml", *args, "--out", out],
                            capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


def rows(out):
    """Values of signoff's values.csv by row, for a run at one point."""
    with (Path(out) / "spec" / "values.csv").open() as handle:
        found = {}
        for row in csv.DictReader(handle):
            found.setdefault(row["row"], []).append(float(row["value"]))
        return found


def test_leak_ratio_agrees_with_the_transient_at_tt():
    """The .op ratio and the 200 ns transient average agree within 2 % on the extracted cell."""
    out = "build/test_bench/leak"
    sim("leak", "--corner", "tt", "--at", "temp=25", out=out)
    found = rows(out)
    op, tran = found["cell_ratio"], found["cell_ratio_tran"]
    assert len(op) == len(tran) == 2
    for a, b in zip(op, tran):
        assert abs(a - b) / a <= 0.02


def test_a_write_without_the_boost_is_an_error(tmp_path):
    """With CB left out of a copy, WL stops at VDD and ss at -40 C does not write a 1 even from the rail."""
    for part in ("jabtile", "benches", "signoff"):
        shutil.copytree(part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(Path("tests/cases/no_boost.patch").resolve())], cwd=tmp_path,
                   check=True, capture_output=True)
    env = dict(os.environ, PYTHONPATH=str(tmp_path))
    subprocess.run([sys.executable, "-m", "jabtile.netlists"], cwd=tmp_path, env=env, check=True,
                   capture_output=True)
    assert "XCB" not in (tmp_path / "build" / "netlists" / "rowdrv.spice").read_text()
    result = subprocess.run(["signoff", "sim", "signoff/array8x8.toml", "write", "--corner", "ss", "--at",
                             "temp=-40", "--schematic"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=600)
    assert "row write_trip, not measured" in result.stdout, result.stdout + result.stderr
    log = next(tmp_path.glob("build/signoff/*/spec/write/ss_temp_*/run.log")).read_text()
    assert "not written to 1 with WBL at VDD" in log
    assert "trip_margin_mv =" not in log


def test_the_boost_is_the_settled_level_not_the_peak():
    """wl_boost is the lowest WL in the last nanosecond of the pulse over VDD, below the kick's peak."""
    out = "build/test_bench/write_boost"
    sim("write", "--corner", "ss", "--at", "temp=-40", "--at", "search=0", out=out)
    log = next(Path(out).glob("spec/write/ss_*/run.log")).read_text()

    def measured(name):
        return [float(value) for value in re.findall(rf"^{name}\s+=\s+(\S+)", log, re.MULTILINE)]

    peak, end, held = measured("peak0") + measured("peak1"), measured("end0") + measured("end1"), \
        measured("held0") + measured("held1")
    boost = measured("wl_boost")
    assert len(peak) == len(end) == len(held) == len(boost) == 2
    for row in (0, 1):
        assert boost[row] == pytest.approx(held[row] / 1.08, rel=1e-4)
        assert held[row] <= end[row] + 1e-6
        # the overshoot of the kick, about 28 mV at ss, -40 C
        assert 0.01 < peak[row] - held[row] < 0.06
