"""The array standby bench: its generated deck, the spread arithmetic, and the cells' part against the cell bench."""

import importlib.util
import math
import re
from pathlib import Path

import pytest

from jabtile import analysis, rules

import spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"

_spec = importlib.util.spec_from_file_location("array_leak_deck", ROOT / "benches" / "array_leak_deck.py")
generator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generator)

# amperes of a made-up run, the periphery at 9.6 nA in every case
CURRENTS = {
    "array_ones_low": 12.2e-9, "cells_ones_low": 2.6e-9,
    "array_zeros_low": 12.4e-9, "cells_zeros_low": 2.8e-9,
    "array_ones_high": 12.7e-9, "cells_ones_high": 2.7e-9,
    "array_zeros_high": 12.5e-9, "cells_zeros_high": 2.5e-9,
    "array_ones_dout0": 12.15e-9, "cells_ones_dout0": 2.6e-9,
    "hold_ones_high": 100.5e-6, "hold_zeros_high": 100.4e-6,
}


def write_run(folder, currents=CURRENTS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "standby.txt").write_text("".join(f"{name} = {value:.12e}\n" for name, value in currents.items()))
    return folder


def figures(folder):
    found = {}
    for name, value in analysis.standby_figures(folder):
        found.setdefault(name, []).append(value)
    return found


# the deck

def test_the_committed_deck_is_the_generators_output():
    assert (ROOT / "benches" / "array_leak.sp").read_text() == generator.deck()


def test_every_cell_of_the_array_and_of_its_copies_is_held_and_checked_in_every_case():
    text = generator.deck()
    held = re.findall(r"^Vq\S+ (\S+\.q[01]) 0 \{stored\*vdd\}$", text, re.M)
    # Q of 64 cells in the array and of 64 copies
    assert len(held) == len(set(held)) == 128
    assert sum(node.startswith("xdut.xcolumn") for node in held) == 64
    for node in held:
        assert len(re.findall(rf"v\({re.escape(node[:-3])}\.qb{node[-1]}\) [gl]t half", text)) == len(generator.CASES)
    assert len(re.findall(r"^Vdout\d dout\d 0 \{dout\*vdd\}$", text, re.M)) == 8


def test_each_case_counts_the_sources_at_vdd_and_no_others():
    blocks = re.split(r"(?m)^\* (\w+): cells at", generator.deck())[1:]
    cases = blocks[0::2]
    assert cases == list(generator.CASES)
    for case, block in zip(cases, blocks[1::2]):
        stored, dout, wbl = generator.CASES[case]
        if case != cases[0]:
            level = {1: "$&supply", 0: "0"}
            assert len(re.findall(rf"^alter vq\w+ dc = {re.escape(level[stored])}$", block, re.M)) == 128
            assert len(re.findall(rf"^alter vdout\d dc = {re.escape(level[dout])}$", block, re.M)) == 8
            assert len(re.findall(rf"^alter vwbl\d dc = {re.escape(level[wbl])}$", block, re.M)) == 8
            assert f"alter vwrite dc = {level[wbl]}\n" in block
            assert f"alter rhold = {1 if wbl else generator.OPEN_OHMS}\nop\n" in block
            assert "reset" not in block and "alterparam" not in block
        array = re.search(rf"^let array_{case} = (.*)$", block, re.M)[1]
        cells = re.search(rf"^let cells_{case} = (.*)$", block, re.M)[1]
        assert array.count("i(vqcell") == 64 * stored and cells.count("i(vqcopy") == 64 * stored
        assert array.count("i(vdout") == 8 * dout
        assert ("i(vwrite)" in array) == ("i(vwbl0)" in cells) == bool(wbl)
        assert cells.count("i(vwlpd") == 8 and "i(vhold)" not in array
        assert (f"print hold_{case}" in block) == bool(wbl)
        assert f"(v(xdut.xcolumn7.wbl) {'gt' if wbl else 'lt'} half)" in block


def test_the_first_case_runs_on_the_decks_own_parameters():
    stored, dout, wbl = generator.CASES["ones_low"]
    assert f".param stored={stored} dout={dout} wbl={wbl} hold_ohms={generator.OPEN_OHMS}" in generator.deck()
    assert generator.deck().count("print array_ones_low > standby.txt") == 1


# the spread

def test_spread_by_hand():
    assert analysis.spread_pct(1.1e-9, 1.0e-9) == pytest.approx(200 * 0.1 / 2.1)


@pytest.mark.parametrize("ratio, over", [(1.1052, False), (1.1053, True)])
def test_spread_just_inside_and_just_past_ten_percent(ratio, over):
    assert (analysis.spread_pct(ratio * 1e-9, 1e-9) > 10) == over
    assert (analysis.spread_pct(1e-9, ratio * 1e-9) > 10) == over


@pytest.mark.parametrize("first, second", [(0.0, 1e-9), (1e-9, -1e-9), (math.nan, 1e-9), (1e-9, math.inf)])
def test_a_current_that_does_not_flow_into_the_array_is_refused(first, second):
    with pytest.raises(ValueError, match="does not flow into the array"):
        analysis.spread_pct(first, second)


def test_figures_of_a_run(tmp_path):
    found = figures(write_run(tmp_path))
    assert found["spread_pct"] == pytest.approx([200 * 0.2 / 24.6, 200 * 0.2 / 25.2])
    assert found["cells_spread_pct"] == pytest.approx([200 * 0.2 / 5.4, 200 * 0.2 / 5.2])
    assert found["cells_ones_low_pa"] == pytest.approx([2600])
    for case in ("ones_low", "zeros_low"):
        assert found[f"periphery_{case}_pa"] == pytest.approx([9600])
    assert found["periphery_ones_high_pa"] == pytest.approx([10000])
    assert found["dout_diff_pa"] == pytest.approx([50])
    assert found["hold_zeros_high_ua"] == pytest.approx([100.4])


def test_the_spread_is_the_same_whichever_pattern_leaks_more(tmp_path):
    swapped = dict(CURRENTS)
    for kind in ("array", "cells"):
        for level in ("low", "high"):
            swapped[f"{kind}_ones_{level}"], swapped[f"{kind}_zeros_{level}"] = \
                CURRENTS[f"{kind}_zeros_{level}"], CURRENTS[f"{kind}_ones_{level}"]
    swapped["array_ones_dout0"] = swapped["array_ones_low"] - 50e-12
    plain, turned = figures(write_run(tmp_path / "plain")), figures(write_run(tmp_path / "swapped", swapped))
    assert turned["spread_pct"] == pytest.approx(plain["spread_pct"])
    assert turned["cells_spread_pct"] == pytest.approx(plain["cells_spread_pct"])
    assert turned["cells_ones_low_pa"] == pytest.approx([2800])


@pytest.mark.parametrize("change, words", [
    (lambda c: c.pop("cells_zeros_high"), "lacks cells_zeros_high"),
    (lambda c: c.pop("hold_ones_high"), "lacks hold_ones_high"),
    (lambda c: c.update(array_zeros_low=math.nan), "not finite"),
    (lambda c: c.update(cells_ones_high=12.8e-9), "not below the array's"),
    (lambda c: c.update(array_ones_low=-12.2e-9), "does not flow into the array"),
])
def test_a_missing_or_wrong_current_fails(tmp_path, change, words):
    currents = dict(CURRENTS)
    change(currents)
    with pytest.raises(ValueError, match=words):
        analysis.standby_figures(write_run(tmp_path, currents))


@pytest.mark.parametrize("periphery, settled", [(49.9, True), (50.1, False)])
def test_a_periphery_past_fifty_times_the_cells_is_a_latch_between_its_states(tmp_path, periphery, settled):
    currents = dict(CURRENTS, array_zeros_high=(1 + periphery) * CURRENTS["cells_zeros_high"])
    if settled:
        assert figures(write_run(tmp_path, currents))["periphery_zeros_high_pa"] == pytest.approx([periphery * 2500])
    else:
        with pytest.raises(ValueError, match="zeros_high: the periphery draws 50.1 times"):
            analysis.standby_figures(write_run(tmp_path, currents))


@pytest.mark.parametrize("change, words", [
    (lambda text: text + "array_ones_low = 1.2e-08\n", "given twice"),
    (lambda text: text + "cells_all_low = 1e-9\n", "garbled line"),
    (lambda text: text.replace("array_zeros_low = ", "array zeros_low "), "garbled line"),
    (lambda text: re.sub(r"hold_ones_high = \S+", "hold_ones_high = many", text), "not a number"),
])
def test_a_garbled_file_fails(tmp_path, change, words):
    path = write_run(tmp_path) / "standby.txt"
    path.write_text(change(path.read_text()))
    with pytest.raises(ValueError, match=words):
        analysis.standby_figures(tmp_path)


def test_the_command_prints_the_figures_or_one_error(tmp_path, capsys):
    folder = write_run(tmp_path)
    assert analysis.main(["standby", str(folder)]) == 0
    printed = capsys.readouterr().out
    assert len(re.findall(r"^spread_pct = \S+$", printed, re.M)) == 2
    (folder / "standby.txt").unlink()
    assert analysis.main(["standby", str(folder)]) == 1
    assert capsys.readouterr().out.startswith("error:")


# the cells' part against 64 cells of the cell bench, on the extracted cells at tt, 25 C

def _ngspice(folder, deck):
    return spice.run(folder, deck)


def _header(cell):
    models = rules.pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return f"* at tt\n.lib {models} mos_tt\n.temp 25\n.param vdd=1.2\n.include {EXTRACTED / f'{cell}.spice'}\n"


@pytest.mark.skipif(not all((EXTRACTED / f"{cell}.spice").is_file() for cell in ("pr9t", "pr9t2")),
                    reason="build/extracted/pr9t.spice or pr9t2.spice is missing; make extracted builds them")
def test_the_cells_part_is_sixty_four_cells_of_the_cell_bench(tmp_path):
    """The copies' supply, summed as the bench sums it, holds 64 times one extracted cell's standby current.

    The copies run here without the array, whose five cases take minutes on the extraction; they
    have sources of their own in the bench too.
    """
    (tmp_path / "array").mkdir()
    _ngspice(tmp_path / "array", _header("pr9t2") + generator.deck(("ones_low", "zeros_low"), array=False)
             .split("\n", 1)[1])
    cells = {match[0]: float(match[1]) for match in
             re.findall(r"^cells_(\w+) = (\S+)$", (tmp_path / "array" / "standby.txt").read_text(), re.M)}
    # the operating point of the cell bench alone, without its transient
    deck = (ROOT / "benches" / "leak.sp").read_text().split("\n", 1)[1]
    deck = deck[:deck.index("* second estimate")] + ".endc\n\n.end\n"
    (tmp_path / "cell").mkdir()
    log = _ngspice(tmp_path / "cell", _header("pr9t") + deck)
    # the WBL-low pair comes first
    hold = dict(re.findall(r"^hold([10])_pa = (\S+)$", log, re.M)[:2])
    hold1, hold0 = float(hold["1"]), float(hold["0"])
    assert 1e12 * cells["ones_low"] == pytest.approx(64 * hold1, rel=0.1)
    assert 1e12 * cells["zeros_low"] == pytest.approx(64 * hold0, rel=0.1)
