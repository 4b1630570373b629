"""The read bench's column 7 against its neighbours in the array's extraction."""

import re
from pathlib import Path

import pytest

ARRAY = Path("build/extracted/array8x8.spice")
COLUMN = Path("build/extracted/column8.spice")
BENCH = Path("benches/read.sp")
COLUMNS = 8


def couplings(text, net):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, first, second, value = line.split()[:4]
            if net in (first, second):
                other = second if first == net else first
                found[other] = found.get(other, 0.0) + float(value)
    if not found:
        raise ValueError(f"no capacitance on {net}")
    return found


def bench_capacitance(name, text=None):
    text = BENCH.read_text() if text is None else text
    values = re.findall(rf"^{name} \S+ \S+ (\S+)f$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{name}: {len(values)} lines in the bench")
    return float(values[0]) * 1e-15


def test_the_bench_carries_column_7s_coupling_to_rblr():
    found = couplings(ARRAY.read_text(), "xcolumn7_ref")
    assert bench_capacitance("Cneighbour") == pytest.approx(found["xreplica_rblr"], rel=0.05)


def test_the_bench_carries_the_shields_load_beyond_the_columns_own():
    """The replica's VSS line loads column 7's REF as the next column's WBL loads the others'. The
    column's own extraction already holds part of REF's load on the supplies, so the bench adds the rest."""
    array = couplings(ARRAY.read_text(), "xcolumn7_ref")
    column = couplings(COLUMN.read_text(), "ref")
    added = array["VSS"] + array["VDD"] - column["VSS"] - column["VDD"]
    assert bench_capacitance("Cshield") == pytest.approx(added, rel=0.05)


def test_column_7s_ref_is_loaded_like_the_others():
    text = ARRAY.read_text()
    quiet = []
    for column in range(COLUMNS):
        found = couplings(text, f"xcolumn{column}_ref")
        neighbour = found.get(f"xcolumn{column + 1}_wbl", 0.0)
        quiet.append(found["VSS"] + found["VDD"] + neighbour)
    assert max(quiet) - min(quiet) < 0.05 * max(quiet)


def test_no_other_column_sees_the_replica():
    text = ARRAY.read_text()
    for column in range(7):
        assert not [net for net in couplings(text, f"xcolumn{column}_ref") if net.startswith("xreplica_")]


@pytest.mark.parametrize("text", ["", "Cneighbour xcol.ref xreplica.rblr 0.54\n",
                                  "Cneighbour a b 0.54f\nCneighbour a b 0.5f\n"])
def test_a_missing_or_garbled_capacitor_fails(text):
    with pytest.raises(ValueError):
        bench_capacitance("Cneighbour", text)


def test_a_net_without_capacitance_fails():
    with pytest.raises(ValueError):
        couplings("C1 a b 1e-15\n", "xcolumn7_ref")
