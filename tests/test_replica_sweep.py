import json
import sys
from dataclasses import asdict
from pathlib import Path

import pytest

from jabtile import rules, sizes, sizing
from jabtile.sizing import Corner, Read, Window

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "studies")]

import replica_sweep  # noqa: E402
from replica_sweep import Run, StudyError  # noqa: E402

WINDOW = Window(147e-12, 345e-12, "read 1, others at 1, differential", "read 1, others at 0, common mode")
TT = Corner("tt_25", "tt", 1.2, 25.0)
CORNERS = ["tt_25"]
JUST = 1e-15
NEED = 0.0706
ACCESS = 2e-9
SS = Corner("ss_-40", "ss", 1.08, -40.0)


def read(value, others, iso_s=260e-12, rbl=None, ref=0.10, dout_s=1.05e-9):
    return Read(value=value, others=others, pre_rbl=-0.016, pre_ref=-0.008, start_rbl=-0.016, start_ref=-0.010,
                iso_s=iso_s, rbl=(0.22 if value else -0.02) if rbl is None else rbl, ref=ref, dout_s=dout_s)


def record(runs=None):
    if runs is None:
        runs = [{"corner": "tt_25", "read": asdict(read(value, others)), "sae_s": 140e-12, "select_edge_s": 177e-12,
                 "iso_edge_s": 160e-12, "cpu_s": 3.0} for value, others in replica_sweep.CASES]
    return {"variant": "chosen", "runs": runs}


# sizes

def test_a_variant_replaces_only_its_entries():
    table = sizes.load("replica")
    size_of = replica_sweep.replica_sizes({"CLINE": replica_sweep.pmos(0.45, 0.5)}, table)
    assert size_of["CLINE"] == rules.check("sg13_lv_pmos", 0.45, 0.5)
    assert {k: v for k, v in size_of.items() if k not in ("CLINE", "MDR")} == \
        {k: v for k, v in table.items() if k != "CLINE"}
    assert size_of["MDR"] == sizes.load("pr9t")["MDR"]


def test_a_variant_cannot_name_an_entry_the_table_lacks():
    with pytest.raises(StudyError, match="MDR"):
        replica_sweep.replica_sizes({"MDR": replica_sweep.pmos(0.3, 0.4)}, sizes.load("replica"))


def test_the_chosen_variant_renders_the_table():
    assert replica_sweep.replica("chosen")[0] == replica_sweep.netlists.render("replica")


# window check

@pytest.mark.parametrize("iso_s, place", [
    (WINDOW.start_s - JUST, "early"),
    (WINDOW.start_s + JUST, "inside"),
    (WINDOW.end_s - JUST, "inside"),
    (WINDOW.end_s + JUST, "late"),
])
def test_iso_is_placed_against_each_edge_of_the_window(iso_s, place):
    assert replica_sweep.placement(iso_s, WINDOW) == place


# tables

def run(*args, sae_s=140e-12, **kwargs):
    return Run(read(*args, **kwargs), sae_s, 177e-12, 160e-12)


def test_a_corner_row_gives_the_worst_of_its_reads():
    runs = [run(1, 1, rbl=0.22, ref=0.10, dout_s=1.04e-9),
            run(1, 0, rbl=0.23, ref=0.10, dout_s=1.05e-9, sae_s=141e-12),
            run(0, 1, rbl=-0.02, ref=0.098, dout_s=1.17e-9)]
    row, faults = replica_sweep.corner_row(TT, WINDOW, runs, NEED, ACCESS)
    assert faults == set()
    assert row == ["tt 25 °C", "147 to 345", "260", "yes", "140 to 141", "1170", "118.0", "165.0", "kept"]


def test_a_corner_row_names_a_late_fall_and_a_failed_read():
    runs = [run(1, 1), run(1, 0, iso_s=350e-12), run(0, 1, dout_s=None)]
    row, faults = replica_sweep.corner_row(TT, WINDOW, runs, NEED, ACCESS)
    assert faults == {"window"}
    assert row[2:6] == ["260 to 350", "late", "140", "failed"]


def test_a_corner_row_names_the_margin_that_falls_short():
    runs = [run(1, 1, rbl=0.17, ref=0.10), run(1, 0, rbl=0.45, ref=0.20), run(0, 1)]
    row, faults = replica_sweep.corner_row(TT, WINDOW, runs, NEED, ACCESS)
    assert faults == {"margins"}
    assert row[-1] == "differential, common mode"


def test_access_is_judged_at_ss_only():
    late = [run(1, 1, dout_s=2.1e-9), run(1, 0), run(0, 1)]
    assert replica_sweep.corner_row(TT, WINDOW, late, NEED, ACCESS)[1] == set()
    assert replica_sweep.corner_row(SS, WINDOW, late, NEED, ACCESS)[1] == {"access"}
    failed = [run(1, 1, dout_s=None), run(1, 0), run(0, 1)]
    assert replica_sweep.corner_row(SS, WINDOW, failed, NEED, ACCESS)[1] == {"access"}


def test_a_variant_table_lists_the_corners_that_fail():
    runs = replica_sweep.checked(record(), CORNERS)
    runs["ss_-40"] = [run(1, 1, iso_s=100e-12), run(1, 0), run(0, 1)]
    text, failing = replica_sweep.variant_table([TT, SS], {"tt_25": WINDOW, "ss_-40": WINDOW}, runs, NEED, ACCESS)
    assert failing == {"window": ["ss -40 °C"], "margins": [], "access": []}
    lines = text.splitlines()
    assert lines[1].split("  ")[0] == "Corner"
    assert lines[3].startswith("tt 25 °C") and "early" in lines[4]
    assert replica_sweep.verdict_words(failing, ACCESS).startswith("ISO falls outside the window at ss -40 °C.")


def test_the_differential_is_compared_with_the_read_study_at_the_same_time():
    study = [read(1, 1, iso_s=200e-12, rbl=0.20, ref=0.10), read(1, 1, iso_s=300e-12, rbl=0.30, ref=0.10),
             read(1, 0, iso_s=200e-12, rbl=0.50, ref=0.10), read(1, 0, iso_s=300e-12, rbl=0.50, ref=0.10)]
    here = run(1, 1, iso_s=250e-12, rbl=0.22, ref=0.10)
    assert replica_sweep.study_gap(study, here) == pytest.approx(-0.03)
    with pytest.raises(StudyError, match="around ISO 350 ps"):
        replica_sweep.study_gap(study, run(1, 1, iso_s=350e-12))


# kept results

def test_kept_runs_come_back_in_the_order_of_the_cases():
    runs = replica_sweep.checked(record(), CORNERS)["tt_25"]
    assert [r.read.case for r in runs] == list(replica_sweep.CASES)
    assert runs[0] == Run(read(1, 1), 140e-12, 177e-12, 160e-12)


def test_a_missing_case_fails():
    with pytest.raises(StudyError, match="lack read 0, others at 1 at tt_25"):
        replica_sweep.checked(record(record()["runs"][:2]), CORNERS)


def test_a_missing_corner_fails():
    with pytest.raises(StudyError, match="at ff_-40"):
        replica_sweep.checked(record(), CORNERS + ["ff_-40"])


@pytest.mark.parametrize("spoil", [
    lambda run: run.pop("sae_s"),
    lambda run: run.pop("iso_edge_s"),
    lambda run: run.update(cpu_s="3 s"),
    lambda run: run["read"].update(iso_s="260p"),
    lambda run: run["read"].update(rbl=None),
    lambda run: run["read"].update(ref=float("nan")),
    lambda run: run["read"].update(level=0.1),
    lambda run: run.update(sae_s=True),
])
def test_a_garbled_run_fails(spoil):
    garbled = record()
    spoil(garbled["runs"][0])
    with pytest.raises(StudyError):
        replica_sweep.checked(garbled, CORNERS)


def test_a_run_kept_twice_fails():
    twice = record()
    twice["runs"].append(twice["runs"][0])
    with pytest.raises(StudyError, match="twice"):
        replica_sweep.checked(twice, CORNERS)


def test_results_without_runs_fail():
    with pytest.raises(StudyError, match="no runs"):
        replica_sweep.checked({"variant": "chosen"}, CORNERS)


def test_a_kept_file_that_is_not_json_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(replica_sweep, "RESULTS", tmp_path)
    (tmp_path / "chosen.json").write_text(json.dumps(record())[:-40])
    with pytest.raises(StudyError, match="chosen.json"):
        replica_sweep.kept("chosen")
    with pytest.raises(StudyError, match="missing"):
        replica_sweep.kept("A")


# deck

def test_the_deck_runs_one_thread_with_klu_and_the_other_columns_load():
    deck = replica_sweep.deck(TT, "* column\n", "* row driver\n", "* replica\n", 0, 1)
    lines = [line.strip() for line in deck.splitlines()]
    control = lines[lines.index(".control"):]
    assert sizing.ONE_THREAD in control[:next(i for i, line in enumerate(control) if line.startswith("tran"))]
    assert ".options klu" in lines
    assert {"Ciso iso 0 1.68e-14", "Csae sae 0 6.24e-14", "Cselect vvss7 0 1.92e-14"} <= set(lines)
