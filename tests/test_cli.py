import os
import subprocess
import sys

import pytest

GOOD = ["--dev", "sg13_lv_nmos", "--w", "0.3", "--l", "0.13"]


def jabtile(args, tmp_path, **env_changes):
    env = dict(os.environ)
    for key, value in env_changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run([sys.executable, "-m", "jabtile.cli", *args], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=300)


def refused(result, tmp_path, words):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], result.stderr
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("args, words", [
    (["--dev", "sg13_lv_nmos", "--w", "0.155", "--l", "0.13"], "155 nm"),
    (["--dev", "sg13_lv_nmos", "--w", "0.1525", "--l", "0.13"], "0.1525 um is off the 5 nm grid"),
    (["--dev", "sg13_lv_nmos", "--w", "0.5", "--l", "0.13", "--fingers", "3"], "in 3 fingers"),
    (["--dev", "sg13_lv_nmos", "--w", "0.3", "--l", "0.125"], "L 0.125 um"),
    (["--dev", "nokit", "--w", "0.3", "--l", "0.13"], "nokit"),
    (["--dev", "sg13_lv_nmos", "--w", "0.3"], "--l"),
])
def test_bad_arguments_write_nothing(tmp_path, args, words):
    refused(jabtile(["prim", "device", *args, "-o", "out/device.gds"], tmp_path), tmp_path, words)


def test_missing_pdk_root_writes_nothing(tmp_path):
    result = jabtile(["prim", "device", *GOOD, "-o", "device.gds"], tmp_path, PDK_ROOT=None)
    refused(result, tmp_path, "PDK_ROOT is not set")


def test_sizing_outside_a_checkout_writes_nothing(tmp_path):
    refused(jabtile(["size", "pr9t"], tmp_path), tmp_path, "is not the root of a jabtile checkout")


def test_missing_klayout_writes_nothing(tmp_path):
    path = os.pathsep.join(p for p in os.environ["PATH"].split(os.pathsep)
                           if not os.path.exists(os.path.join(p, "klayout")))
    result = jabtile(["prim", "device", *GOOD, "-o", "device.gds"], tmp_path, PATH=path)
    refused(result, tmp_path, "KLayout")


def test_device_is_drawn(tmp_path):
    result = jabtile(["prim", "device", "--dev", "sg13_lv_pmos", "--w", "1.0", "--l", "0.13", "--fingers", "2",
                      "-o", "pmos.gds"], tmp_path)
    assert result.returncode == 0, result.stderr
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(tmp_path / "pmos.gds"))
    gates = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(5, 0))).merged()
    assert gates.count() == 2


PAIR = ["--dev", "sg13_lv_pmos", "--w", "1.0", "--l", "0.13", "--dummies", "1", "--ring", "nwell"]


@pytest.mark.parametrize("change, words", [
    (("--dev", "nokit"), "nokit"),
    (("--w", "0.31"), "155 nm"),
    (("--dummies", "-1"), "--dummies -1 is negative"),
    (("--ring", "moat"), "--ring 'moat'"),
])
def test_bad_pairs_write_nothing(tmp_path, change, words):
    args = list(PAIR)
    args[args.index(change[0]) + 1] = change[1]
    refused(jabtile(["prim", "pair", *args, "-o", "out/pair.gds"], tmp_path), tmp_path, words)


def test_pair_is_drawn_with_its_ports_labelled(tmp_path):
    result = jabtile(["prim", "pair", *PAIR, "-o", "sa_pair.gds"], tmp_path)
    assert result.returncode == 0, result.stderr
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(tmp_path / "sa_pair.gds"))
    top = layout.top_cell()
    assert top.name == "pair"
    texts = {shape.text.string for shape in top.shapes(layout.layer(10, 25)).each()}
    assert texts == {"GA", "GB", "DA", "DB", "S"}
    assert {shape.text.string for shape in top.shapes(layout.layer(8, 25)).each()} == {"VDD"}
    gates = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) & db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    assert gates.merged().count() == 6


def test_unknown_command(tmp_path):
    refused(jabtile(["tile"], tmp_path), tmp_path, "tile")


def test_bench_hands_over_to_signoff_sim(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jabtile.cli", "bench", "leak", "--corner", "tt", "--temp",
                             "-40,25", "--netlist", "schematic"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "row cell_ratio, met on the schematic" in result.stdout
    assert result.stdout.rstrip().splitlines()[-1].startswith("Not a sign-off.")


def test_bench_with_an_unknown_corner():
    result = subprocess.run([sys.executable, "-m", "jabtile.cli", "bench", "leak", "--corner", "nocorner"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "nocorner" in result.stdout + result.stderr


def test_mirrored_pair_is_drawn(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jabtile.cli", "cell", "pr9t", "--mirror", "-o",
                             str(tmp_path / "pr9t2.gds")], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(tmp_path / "pr9t2.gds"))
    assert layout.top_cell().name == "pr9t2"


def test_the_array_is_not_a_cell_command(tmp_path):
    refused(jabtile(["cell", "array8x8", "-o", "array8x8.gds"], tmp_path), tmp_path, "jabtile array")


def test_cell_not_drawn(tmp_path):
    refused(jabtile(["cell", "nocell", "-o", "nocell.gds"], tmp_path), tmp_path, "nocell")


def test_the_column_is_drawn(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jabtile.cli", "cell", "column8", "-o",
                             str(tmp_path / "column8.gds")], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(tmp_path / "column8.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["column8"]


@pytest.mark.parametrize("args, words", [
    (["cell", "column8", "--mirror", "-o", "column8.gds"], "pr9t only, not of column8"),
    (["cell", "column8", "-o", "column8.oas"], "does not end in .gds"),
    (["cell", "column8"], "-o"),
])
def test_the_column_with_a_bad_argument(tmp_path, args, words):
    result = jabtile(args, tmp_path)
    assert result.returncode != 0
    assert words in result.stderr.strip().splitlines()[-1], result.stderr
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []
