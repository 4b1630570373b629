import numpy as np
import pytest

from jabtile import analysis


def inverter(low, high, points=None):
    """A piecewise-linear inverter on a 1 V supply: 1 below `low`, 0 above `high`, a straight line between."""
    sweep = np.union1d(np.linspace(0, 1, points or 3), [low, high])
    return np.column_stack([sweep, np.interp(sweep, [0, low, high, 1], [1, 1, 0, 0])])


def test_equal_inverters_by_hand():
    # The square runs from (0, 0.6) on the first curve to (0.4, 1) on the second.
    curve = inverter(0.4, 0.6)
    assert analysis.snm(curve, curve) == pytest.approx(0.4)


def test_dense_sweep_gives_the_same_square():
    curve = inverter(0.4, 0.6, points=1001)
    assert analysis.snm(curve, curve) == pytest.approx(0.4)


def test_just_under_250_mv():
    # With 1 below x and 0 above 1 - x, the square's side is x.
    curve = inverter(0.249, 0.751)
    assert analysis.snm(curve, curve) == pytest.approx(0.249)
    assert analysis.snm(curve, curve) < 0.250


@pytest.mark.parametrize("order", ["first weaker", "second weaker"])
def test_unequal_lobes_take_the_smaller(order):
    # Worked by hand on the 45 degree lines: the lobes are 5/12 and 19/60.
    early, late = inverter(0.4, 0.6), inverter(0.5, 0.7)
    pair = (early, late) if order == "first weaker" else (late, early)
    assert analysis.snm(*pair) == pytest.approx(19 / 60)


def test_one_lobe_gives_zero():
    sweep = np.linspace(0, 1, 11)
    weak = np.column_stack([sweep, 0.7 - 0.4 * sweep])
    assert analysis.snm(weak, weak) == 0.0


def test_missing_curve_fails():
    with pytest.raises(ValueError, match="missing"):
        analysis.snm(inverter(0.4, 0.6), None)


@pytest.mark.parametrize("damage", ["nan", "rising output", "shuffled input", "one column", "two points"])
def test_garbled_curve_fails(damage):
    curve = inverter(0.4, 0.6, points=101)
    if damage == "nan":
        curve[50, 1] = np.nan
    elif damage == "rising output":
        curve[40:45, 1] += 0.05
    elif damage == "shuffled input":
        curve = curve[::-1]
    elif damage == "one column":
        curve = curve[:, 1]
    else:
        curve = curve[:2]
    with pytest.raises(ValueError):
        analysis.snm(curve, inverter(0.4, 0.6))


def write_butterfly(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")


def test_butterfly_file_gives_each_case(tmp_path):
    curve = inverter(0.4, 0.6, points=101)
    path = tmp_path / "butterfly.txt"
    write_butterfly(path, ["v-sweep", "first_low", "second_low"], np.column_stack([curve, curve[:, 1]]))
    assert analysis.butterflies(path) == {"low": pytest.approx(0.4)}
    assert analysis.main(["snm", str(path)]) == 0


@pytest.mark.parametrize("text", ["", "v-sweep first_low second_low\n0 1 1\n0.5 0.5\n",
                                  "v-sweep first_low second_low\n0 1 nan?\n", "v-sweep first_low\n0 1\n1 0\n"])
def test_garbled_butterfly_file_fails(tmp_path, text, capsys):
    path = tmp_path / "butterfly.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        analysis.butterflies(path)
    assert analysis.main(["snm", str(path)]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_missing_butterfly_file_fails(tmp_path):
    with pytest.raises(ValueError):
        analysis.butterflies(tmp_path / "absent.txt")


@pytest.mark.parametrize("order", ["weaker first", "weaker second"])
def test_every_case_is_printed_under_the_figure_name(tmp_path, capsys, order):
    # signoff judges every printed value, so the post step prints each case and picks none.
    sweep = np.linspace(0, 1, 101)
    strong = np.interp(sweep, *inverter(0.4, 0.6).T)
    weak = np.interp(sweep, *inverter(0.3, 0.7).T)
    cases = (("weak", weak), ("strong", strong)) if order == "weaker first" else (("strong", strong), ("weak", weak))
    names = ["v-sweep"] + [f"{side}_{case}" for case, _ in cases for side in ("first", "second")]
    columns = [sweep] + [curve for _, curve in cases for _ in range(2)]
    path = tmp_path / "butterfly.txt"
    write_butterfly(path, names, np.column_stack(columns))
    assert analysis.main(["snm", "--figure", "read_mv", str(path)]) == 0
    expected = {"weak": "read_mv = 300.00", "strong": "read_mv = 400.00"}
    assert capsys.readouterr().out.splitlines() == [expected[case] for case, _ in cases]


@pytest.mark.parametrize("figure", ["", "read mv", "Read_mv", "1_mv", "read_mv=1"])
def test_garbled_figure_name_fails(tmp_path, capsys, figure):
    curve = inverter(0.4, 0.6, points=101)
    path = tmp_path / "butterfly.txt"
    write_butterfly(path, ["v-sweep", "first_low", "second_low"], np.column_stack([curve, curve[:, 1]]))
    assert analysis.main(["snm", "--figure", figure, str(path)]) == 1
    assert capsys.readouterr().out.startswith("error:")
