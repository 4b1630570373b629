import csv
import subprocess
from pathlib import Path

import numpy as np

from jabtile import analysis

OUT = Path("build/test_bench/read_snm")


def butterfly(bench):
    found = sorted((OUT / "spec" / bench).glob("tt*/butterfly.txt"))
    assert len(found) == 1, f"expected one butterfly of {bench} in {OUT}, found {found}"
    return found[0]


def printed(row):
    with (OUT / "spec" / "values.csv").open() as handle:
        values = [float(line["value"]) for line in csv.DictReader(handle) if line["row"] == row]
    assert values, f"no values of {row}"
    return values


def test_read_butterfly_against_hold_at_tt():
    """The read butterfly differs from the hold butterfly only by MDR's gate current on QB.

    With QB forced, MDR plays no part, so the first curves match. On the second curve, MDR's gate
    passes at most 11.1 pA (QB low, RBL at VDD) into an inverter whose output conductance is at least
    7.95 uS, so QB moves by at most 1.4 uV, and the square by no more than QB moves.
    """
    result = subprocess.run(["signoff", "sim", "-j", "2", "signoff/array8x8.toml", "snm", "read_snm",
                             "--corner", "tt", "--at", "temp=25", "--out", str(OUT)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    # printed figures, 0.01 mV steps
    hold = min(printed("hold_snm"))
    for read in printed("read_snm"):
        assert hold - 0.01 <= read <= hold

    hold_curves = analysis.read_columns(butterfly("snm"))
    read_curves = analysis.read_columns(butterfly("read_snm"))
    hold_squares = analysis.butterflies(butterfly("snm"))
    read_squares = analysis.butterflies(butterfly("read_snm"))
    assert sorted(read_squares) == ["high_vdd", "high_vss", "low_vdd", "low_vss"]

    for wbl in ("low", "high"):
        shift = {}
        for rbl in ("vss", "vdd"):
            case = f"{wbl}_{rbl}"
            first = read_curves[f"first_{case}"] - hold_curves[f"first_{wbl}"]
            assert np.abs(first).max() < 1e-6
            shift[rbl] = np.abs(read_curves[f"second_{case}"] - hold_curves[f"second_{wbl}"]).max()
            # MDR's gate leaks out of a high QB in hold and not in read, and with the pull-downs at
            # 1 um the lobe with QB high is the smaller one, so the square may move either way.
            assert abs(hold_squares[wbl] - read_squares[case]) <= shift[rbl]

        # RBL at VDD lifts QB more than RBL at VSS
        assert 1e-7 < shift["vss"] < shift["vdd"] < 1.4e-6
