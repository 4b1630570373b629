import pytest

from jabtile import rules, sizes
from jabtile.cells import pr9t

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
MINIMUM = {
    "PU1": (PMOS, 0.3, 0.13), "PGP": (PMOS, 0.3, 0.13), "PD1": (NMOS, 0.3, 0.13), "PGN": (NMOS, 0.3, 0.13),
    "PU2": (PMOS, 0.3, 0.13), "PD2": (NMOS, 0.3, 0.13), "AC1": (NMOS, 0.3, 0.13), "MAD": (NMOS, 0.3, 0.13),
    "MDR": (PMOS, 0.3, 0.13),
}
INVERTERS = "the two inverters must be identical"
BALANCE = "MAD must equal AC1 to balance its leakage"


def table(cell="pr9t", fingers=None, **changes):
    """A sizes file with one table, the minimum set with some devices changed or dropped (None)."""
    entries = dict(MINIMUM, **changes)
    lines = [f"[{cell}]"]
    for name, entry in entries.items():
        if entry is None:
            continue
        device, w, l = entry
        extra = f", fingers = {fingers[name]}" if fingers and name in fingers else ""
        lines.append(f'{name} = {{device = "{device}", w = {w}, l = {l}{extra}}}')
    return "\n".join(lines) + "\n"


def refusal(tmp_path, text, cell="pr9t"):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(rules.RuleError) as caught:
        sizes.load(cell, path=path)
    message = str(caught.value)
    assert "\n" not in message
    assert list(tmp_path.iterdir()) == [path]
    return message, path


@pytest.mark.parametrize("changes, line", [
    ({"PD2": (NMOS, 0.6, 0.13)}, f"PD2 (W 0.6 um) differs from PD1 (W 0.3 um); {INVERTERS}"),
    ({"PD1": (NMOS, 0.6, 0.13)}, f"PD2 (W 0.3 um) differs from PD1 (W 0.6 um); {INVERTERS}"),
    ({"MAD": (NMOS, 0.4, 0.13)}, f"MAD (W 0.4 um) differs from AC1 (W 0.3 um); {BALANCE}"),
    ({"AC1": (NMOS, 0.4, 0.13)}, f"MAD (W 0.3 um) differs from AC1 (W 0.4 um); {BALANCE}"),
    ({"PU2": (PMOS, 0.3, 0.15)}, f"PU2 (L 0.15 um) differs from PU1 (L 0.13 um); {INVERTERS}"),
    ({"PU1": (PMOS, 0.305, 0.13)}, f"PU2 (W 0.3 um) differs from PU1 (W 0.305 um); {INVERTERS}"),
    ({"MAD": (PMOS, 0.3, 0.13)}, f"MAD (sg13_lv_pmos) differs from AC1 (sg13_lv_nmos); {BALANCE}"),
])
def test_broken_symmetry_is_refused_in_one_line(tmp_path, changes, line):
    message, path = refusal(tmp_path, table(**changes))
    assert message == f"{path} [pr9t]: {line}"


def test_unequal_fingers_are_refused(tmp_path):
    message, path = refusal(tmp_path, table(PD1=(NMOS, 0.6, 0.13), PD2=(NMOS, 0.6, 0.13), fingers={"PD2": 2}))
    assert message == f"{path} [pr9t]: PD2 (2 fingers) differs from PD1 (1 finger); {INVERTERS}"


def test_every_pr9t_table_is_checked(tmp_path):
    message, path = refusal(tmp_path, table("pr9t_trial", PD2=(NMOS, 0.6, 0.13)), "pr9t_trial")
    assert message.startswith(f"{path} [pr9t_trial]: PD2 (W 0.6 um) differs from PD1")


def test_a_table_missing_a_device(tmp_path):
    message, path = refusal(tmp_path, table(MAD=None))
    assert message == f"{path} [pr9t]: MAD is missing; a PR9T table sizes all of {' '.join(sizes.BITCELL)}"


def test_a_device_the_cell_does_not_have(tmp_path):
    message, path = refusal(tmp_path, table(PD3=(NMOS, 0.3, 0.13)))
    assert message.startswith(f"{path} [pr9t]: PD3 is no device of the PR9T cell")


@pytest.mark.parametrize("text, words", [
    ("[pr9t]\nPU1 = {device = \"sg13_lv_pmos\", w = 0.3\n", "sizes.toml: "),
    ("\x00\x01garbage", "sizes.toml: "),
    ("[pr9t]\nPU1 = 0.3\n", "pr9t.PU1 is not a table of device, w and l"),
    ("pr9t = 3\n", "pr9t is not a table"),
])
def test_a_garbled_file(tmp_path, text, words):
    message, _ = refusal(tmp_path, text)
    assert words in message


def test_a_missing_file(tmp_path):
    with pytest.raises(rules.RuleError, match="none.toml"):
        sizes.load("pr9t", path=tmp_path / "none.toml")


def test_the_symmetric_minimum_set_loads(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(table())
    assert sorted(sizes.load("pr9t", path=path)) == sorted(sizes.BITCELL)


def test_a_file_under_the_working_folder_is_named_from_it(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "jabtile" / "sizes.toml"
    path.parent.mkdir()
    path.write_text(table(PD2=(NMOS, 0.6, 0.13)))
    with pytest.raises(rules.RuleError) as caught:
        sizes.load("pr9t", path=path)
    assert str(caught.value) == f"jabtile/sizes.toml [pr9t]: PD2 (W 0.6 um) differs from PD1 (W 0.3 um); {INVERTERS}"


def test_both_project_tables_load():
    for cell in ("pr9t", "pr9t_wide"):
        assert sorted(sizes.load(cell)) == sorted(sizes.BITCELL)


@pytest.mark.parametrize("device, size", [("PD2", (NMOS, 0.6, 0.13)), ("MAD", (NMOS, 0.4, 0.13)),
                                          ("AC1", (NMOS, 0.4, 0.13)), ("PU1", (PMOS, 0.6, 0.13))])
def test_draw_refuses_a_broken_set_before_drawing(device, size):
    size_of = sizes.load("pr9t")
    size_of[device] = rules.check(*size)
    with pytest.raises(rules.RuleError, match=r"^pr9t sizes: .* differs from .*; ") as caught:
        pr9t.draw(size_of=size_of, library="no library is read before the refusal")
    assert "\n" not in str(caught.value)


def test_draw_refuses_a_set_missing_a_device():
    size_of = sizes.load("pr9t")
    del size_of["MDR"]
    with pytest.raises(rules.RuleError, match="^pr9t sizes: MDR is missing"):
        pr9t.draw(size_of=size_of)


def test_the_command_writes_nothing_for_a_cell_without_sizes(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert pr9t.main(["pr9t_none"]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "has no [pr9t_none] table" in lines[0]
    assert list(tmp_path.iterdir()) == []
