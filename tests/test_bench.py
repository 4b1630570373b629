import csv
import re
import shlex
import subprocess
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


def test_write_search_without_a_trip_is_an_error():
    """With WL only at VDD, ss at -40 C does not write a 1 even from the rail, so no margin may be printed."""
    out = "build/test_bench/write_at_vdd"
    text = sim("write", "--corner", "ss", "--at", "temp=-40", "--at", "wl_boost=1.0", "--schematic", out=out)
    assert re.search(r"row write_trip, not measured", text), text
    log = next(Path(out).glob("spec/write/*/run.log")).read_text()
    assert "not written to 1 with WBL at VDD" in log
    assert "trip_margin_mv =" not in log


def test_write_margin_at_the_planned_boost():
    out = "build/test_bench/write_planned"
    sim("write", "--corner", "ss", "--at", "temp=-40", "--schematic", out=out)
    found = rows(out)
    margin = found["write_trip"]
    assert len(margin) == 1 and 150 < margin[0] < 1080
