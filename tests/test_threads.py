import sys
import tomllib
from pathlib import Path

from jabtile import rules, sizes, sizing

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "studies")]

import boost_study  # noqa: E402
import checkout  # noqa: E402

ONE_THREAD = "set num_threads=1"


def control(deck):
    """The lines of a deck's control section up to its first analysis."""
    lines = [line.strip() for line in deck.splitlines()]
    start = lines.index(".control")
    analysis = next(i for i in range(start, len(lines)) if lines[i].split()[:1] in (["op"], ["tran"]))
    return lines[start:analysis]


def test_signoff_runs_ngspice_on_one_thread():
    config = tomllib.loads((ROOT / "signoff" / "array8x8.toml").read_text())
    assert ONE_THREAD in config["spice"]["init"]


def test_every_sizing_deck_sets_one_thread_before_its_analysis():
    given = sizing.as_given(sizes.load("pr9t"))
    where = sizing.corner("tt")
    decks = [sizing.standby_deck(where, 1, False, given), sizing.read_deck(where, given, [given["MDR"]]),
             sizing.column_deck(where, "", "charge"), sizing.column_deck(where, "", "read", 1)]
    assert sizing.ONE_THREAD == ONE_THREAD
    for deck in decks:
        assert ONE_THREAD in control(deck)


def test_a_sizing_run_starts_ngspice_on_one_thread():
    folder = sizing.RUNS / "test" / "one_thread"
    sizing.simulate(folder, "* one thread\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")
    kit = (rules.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    assert (folder / ".spiceinit").read_text() == f"{kit.rstrip()}\n{ONE_THREAD}\n"


def test_every_study_deck_sets_one_thread_before_its_analysis():
    junction = boost_study.junction_deck((ROOT / "benches" / "write.sp").read_text())
    assert ONE_THREAD in control(junction)
    assert ONE_THREAD in control((ROOT / "benches" / "studies" / "dout_leak.sp").read_text())


def test_a_study_copy_of_an_older_configuration_gets_the_init_line(tmp_path):
    config = tmp_path / "array8x8.toml"
    config.write_text('[library]\ncells = ["pr9t"]\n\n[[fault]]\nname = "wide"\n')
    checkout.one_thread(config)
    checkout.one_thread(config)
    table = tomllib.loads(config.read_text())
    assert table["spice"]["init"] == [ONE_THREAD]
    assert table["fault"] == [{"name": "wide"}]
