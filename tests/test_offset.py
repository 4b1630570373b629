import re
import shutil
import subprocess
from pathlib import Path

import pytest


def sim(*args, root=Path("."), out="build/test_offset"):
    result = subprocess.run(["signoff", "sim", "signoff/array8x8.toml", "offset", "--corner", "tt", "--schematic",
                             "--samples", "0", *args, "--out", out], cwd=root, capture_output=True, text=True,
                            timeout=600)
    return result.stdout + result.stderr, Path(root) / out


def offsets(text, shift):
    """offset_mv of the run at one shift, from the line that signoff sim prints for each run."""
    return [float(value) for value in re.findall(rf"^offset tt shift={re.escape(shift)}: .*\boffset_mv=(\S+?),",
                                                 text, re.M)]


@pytest.fixture(scope="module")
def shifted():
    """One run of the bench with mismatch off and a series source of 0, +20, +50 and -50 mV in RBL."""
    text, folder = sim("--at", "shift=0,0.02,0.05,-0.05", out="build/test_offset/shifted")
    return text, folder


def test_twenty_millivolts_in_rbl_move_the_offset_by_twenty(shifted):
    """RBL 20 mV higher reads as 1 sooner, so the differential at the turn falls by 20 mV."""
    text, _ = shifted
    (plain,), (moved,) = offsets(text, "0.0"), offsets(text, "0.02")
    assert moved - plain == pytest.approx(-20, abs=2)


def test_both_signs_are_found(shifted):
    text, _ = shifted
    (plus,), (minus,) = offsets(text, "0.05"), offsets(text, "-0.05")
    assert plus == pytest.approx(-50, abs=2)
    assert minus == pytest.approx(50, abs=2)


def test_each_row_takes_the_worse_sign_in_either_order():
    """With RBL 50 mV high or low and two mismatch samples, each row's worst is at the opposite shift."""
    result = subprocess.run(["signoff", "sim", "signoff/array8x8.toml", "offset", "--corner", "tt", "--schematic",
                             "--samples", "2", "--at", "shift=0.05,-0.05", "--out", "build/test_offset/signs"],
                            capture_output=True, text=True, timeout=600)
    rows = {line.split(",")[0]: line for line in result.stdout.splitlines() if line.startswith("row ")}
    assert "shift=-0.05" in rows["row sense_offset"], result.stdout
    assert "shift=0.05" in rows["row sense_offset_negated"], result.stdout


def test_an_offset_past_the_search_is_an_error():
    text, folder = sim("--at", "shift=0.25", out="build/test_offset/past")
    assert "outside the search" in text
    log = next(folder.glob("spec/offset/*/run.log")).read_text()
    assert "outside the search" in log
    assert "offset_mv =" not in log


@pytest.mark.parametrize("printed", ["", "echo offset_mv = 1.5.5\n"])
def test_a_missing_or_garbled_offset_fails(tmp_path, printed):
    for part in ("benches", "signoff", "build/netlists"):
        shutil.copytree(part, tmp_path / part)
    deck = tmp_path / "benches" / "offset.sp"
    text = deck.read_text()
    assert "echo offset_mv = $&offset\n" in text
    deck.write_text(text.replace("echo offset_mv = $&offset\n", printed))
    result = subprocess.run(["signoff", "sim", "signoff/array8x8.toml", "offset", "--corner", "tt", "--schematic",
                             "--samples", "2", "--out", "build/test_offset"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    line = next(line for line in result.stdout.splitlines() if line.startswith("row sense_offset,"))
    assert "not measured" in line, result.stdout
