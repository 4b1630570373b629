import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jabtile import sizes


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


def test_an_offset_past_the_search_is_an_error():
    text, folder = sim("--at", "shift=0.25", out="build/test_offset/past")
    assert "outside the search" in text
    log = next(folder.glob("spec/offset/*/run.log")).read_text()
    assert "outside the search" in log
    assert "offset_mv =" not in log


# sg13_lv_pmos oxide, from the kit's toxo of 1.9704 nm
PMOS_OXIDE_FF_PER_UM2 = 3.9 * 8.854e-3 / 1.9704e-3


def held_gate_share(netlist, bitline, gate, pair_area_um2):
    """Bounds in % on the share of a bitline step that reaches its held gate, from the extracted wiring.

    The lower bound counts the pair's full oxide capacitance on the gate and the upper bound none of it.
    """
    coupling = wiring = 0.0
    for line in netlist.read_text().splitlines():
        if not line.startswith("Cw"):
            continue
        _, first, second, value = line.split()
        on_gate = [net.split("__")[0].lower() == gate for net in (first, second)]
        if all(on_gate) or not any(on_gate):
            continue
        other = second if on_gate[0] else first
        wiring += float(value)
        if other.split("__")[0] == bitline:
            coupling += float(value)
    if coupling == 0:
        raise ValueError(f"no wiring capacitance between {bitline} and {gate} in {netlist}")
    oxide = pair_area_um2 * PMOS_OXIDE_FF_PER_UM2 * 1e-15
    return 100 * coupling / (wiring + oxide), 100 * coupling / wiring


def figure(text, name):
    found = re.findall(rf"\b{name}=(\S+?)(?:,|$)", text, re.M)
    assert len(found) == 1, text
    return float(found[0])


def printed(*args, out):
    result = subprocess.run(["signoff", "sim", "signoff/array8x8.toml", "offset", "--corner", "tt", "--samples", "0",
                             *args, "--out", out], capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


def test_a_bitline_step_after_iso_reaches_the_held_gate_by_the_wiring_between_them():
    """On the schematic nothing couples, and on the extracted cell the share lies within the hand bounds."""
    extracted = printed(out="build/test_offset/hold")
    schematic = printed("--schematic", out="build/test_offset/hold_schematic")
    pair = sizes.load("sense_amp")["PAIR_R"]
    area = 2 * pair.w_um * pair.l_um
    netlist = Path("build/extracted/sense_amp.spice")
    for bitline, gate in (("RBL", "inr"), ("REF", "inf")):
        name = f"hold_{bitline.lower()}_pct"
        low, high = held_gate_share(netlist, bitline, gate, area)
        assert low < figure(extracted, name) < high, (bitline, low, figure(extracted, name), high)
        assert abs(figure(schematic, name)) < 1


def test_a_netlist_without_the_coupling_is_refused(tmp_path):
    netlist = tmp_path / "sense_amp.spice"
    netlist.write_text("Cw1 REF__label3xt0 inf__a_1_2n0 1e-15\nCw2 VSS inr__a_1_2n0 1e-15\n")
    with pytest.raises(ValueError, match="RBL and inr"):
        held_gate_share(netlist, "RBL", "inr", 0.52)
