import numpy as np
import pytest

from jabtile import sizing
from jabtile.sizing import Read, SizingError

NEED = 0.0706
CM_MAX = 0.300
VDD = 1.2
CASES = ((0, 0), (0, 1), (1, 0), (1, 1))


def read(value, others, iso_s, rbl, ref, dout_s=1e-9):
    return Read(value, others, -0.016, -0.008, -0.02, -0.01, iso_s, rbl, ref, 0.1, 0.05, dout_s)


def balanced(iso_s, differential, common_mode=0.15, others=(0, 1)):
    """Reads of both values at one ISO time, each with the given differential and common mode."""
    found = []
    for value in (0, 1):
        for other in others:
            high, low = common_mode + differential / 2, common_mode - differential / 2
            rbl, ref = (high, low) if value else (low, high)
            found.append(read(value, other, iso_s, rbl, ref))
    return found


def ramp(times, differentials, common_modes=None):
    common_modes = common_modes or [0.15] * len(times)
    return [r for t, d, c in zip(times, differentials, common_modes) for r in balanced(t, d, c)]


# figures of one read

def test_the_differential_takes_the_direction_of_the_value_read():
    assert read(1, 0, 1e-10, 0.30, 0.16).differential == pytest.approx(0.14)
    assert read(0, 0, 1e-10, 0.30, 0.16).differential == pytest.approx(-0.14)
    assert read(0, 1, 1e-10, 0.01, 0.12).differential == pytest.approx(0.11)
    assert read(1, 1, 1e-10, 0.30, 0.16).common_mode == pytest.approx(0.23)


def test_the_ratio_is_the_lower_line_over_the_raised_one():
    assert read(1, 0, 1e-10, 0.30, 0.15).ratio == pytest.approx(0.5)
    assert read(0, 0, 1e-10, 0.01, 0.20).ratio == pytest.approx(0.05)
    assert read(1, 0, 1e-10, -0.01, 0.0).ratio is None


# window

def test_a_differential_just_short_of_the_need_closes_the_window():
    assert sizing.read_window(ramp([1e-10, 2e-10], [NEED + 1e-4, NEED + 1e-4]), NEED, CM_MAX) is not None
    assert sizing.read_window(ramp([1e-10, 2e-10], [NEED - 1e-4, NEED - 1e-4]), NEED, CM_MAX) is None


def test_a_common_mode_just_past_its_limit_closes_the_window():
    assert sizing.read_window(ramp([1e-10, 2e-10], [0.1, 0.1], [CM_MAX - 1e-4] * 2), NEED, CM_MAX) is not None
    assert sizing.read_window(ramp([1e-10, 2e-10], [0.1, 0.1], [CM_MAX + 1e-4] * 2), NEED, CM_MAX) is None


def test_the_edges_are_interpolated_where_the_margins_cross():
    # the differential reaches the need a quarter of the way from 100 to 200 ps, and the common mode
    # reaches its limit halfway from 300 to 400 ps
    times = [1e-10, 2e-10, 3e-10, 4e-10]
    differentials = [NEED - 0.01, NEED + 0.03, NEED + 0.05, NEED + 0.07]
    common_modes = [0.10, 0.20, 0.29, 0.31]
    window = sizing.read_window(ramp(times, differentials, common_modes), NEED, CM_MAX)
    assert window.start_s == pytest.approx(1.25e-10)
    assert window.end_s == pytest.approx(3.5e-10)
    assert window.width_s == pytest.approx(2.25e-10)
    assert window.start_limit.endswith("differential")
    assert window.end_limit.endswith("common mode")


@pytest.mark.parametrize("reverse", [False, True])
def test_the_window_opens_when_the_last_read_recovers(reverse):
    """Read 0 crosses the need at 125 ps and read 1 at 175 ps, listed in either order."""
    reads = []
    for t, zero, one in ((1e-10, NEED - 0.01, NEED - 0.03), (2e-10, NEED + 0.03, NEED + 0.01), (3e-10, 0.2, 0.2)):
        group = [r for r in balanced(t, zero) if r.value == 0] + [r for r in balanced(t, one) if r.value == 1]
        reads += group[::-1] if reverse else group
    window = sizing.read_window(reads, NEED, CM_MAX)
    assert window.start_s == pytest.approx(1.75e-10)
    assert window.start_limit.startswith("read 1")


@pytest.mark.parametrize("reverse", [False, True])
def test_the_window_closes_when_the_first_read_fails(reverse):
    """Others at 1 lose the common mode at 225 ps and others at 0 at 275 ps, listed in either order."""
    reads = []
    for t, at0, at1 in ((1e-10, 0.2, 0.2), (2e-10, 0.29, 0.29), (3e-10, 0.31, 0.33)):
        group = [read(v, o, t, *(((c + 0.05), (c - 0.05)) if v else ((c - 0.05), (c + 0.05))))
                 for v in (0, 1) for o, c in ((0, at0), (1, at1))]
        reads += group[::-1] if reverse else group
    window = sizing.read_window(reads, NEED, CM_MAX)
    assert window.end_s == pytest.approx(2.25e-10)
    assert window.end_limit.endswith("others at 1, common mode")


@pytest.mark.parametrize("reverse", [False, True])
def test_the_longest_of_two_windows_is_kept(reverse):
    short, long = [NEED + 0.01, NEED - 0.01], [NEED + 0.01, NEED + 0.01, NEED + 0.01, NEED - 0.01]
    shape = long + short if reverse else short + long
    times = [k * 1e-10 for k in range(1, len(shape) + 1)]
    window = sizing.read_window(ramp(times, shape), NEED, CM_MAX)
    if reverse:
        assert (window.start_s, window.end_s) == pytest.approx((1e-10, 3.5e-10))
    else:
        assert (window.start_s, window.end_s) == pytest.approx((2.5e-10, 5.5e-10))


def test_a_window_at_the_ends_of_the_sweep_says_so():
    window = sizing.read_window(ramp([1e-10, 2e-10], [0.1, 0.1]), NEED, CM_MAX)
    assert (window.start_s, window.end_s) == (1e-10, 2e-10)
    assert window.start_limit == "the first ISO time sampled"
    assert window.end_limit == "the last ISO time sampled"


@pytest.mark.parametrize("damage", ["missing case", "twice", "one value", "no levels", "one time"])
def test_an_incomplete_sweep_fails(damage):
    reads = ramp([1e-10, 2e-10, 3e-10], [0.1, 0.1, 0.1])
    if damage == "missing case":
        reads = reads[:-1]
    elif damage == "twice":
        reads = reads + reads[:1]
    elif damage == "one value":
        reads = [r for r in reads if r.value == 1]
    elif damage == "no levels":
        reads[2] = Read(0, 0, 0.0, 0.0, 0.0, 0.0)
    else:
        reads = reads[:4]
    with pytest.raises(SizingError):
        sizing.read_window(reads, NEED, CM_MAX)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_latest_dout_in_either_order(reverse):
    reads = [read(1, 0, 1e-10, 0.3, 0.15, 1.20e-9), read(0, 1, 1e-10, 0.0, 0.15, 1.45e-9),
             read(1, 1, 1e-10, 0.3, 0.15, 1.30e-9)]
    assert sizing.latest_dout(reads[::-1] if reverse else reads) == 1.45e-9
    assert sizing.latest_dout(reads + [read(0, 0, 1e-10, 0.0, 0.15, None)]) is None
    with pytest.raises(SizingError):
        sizing.latest_dout([])


# waveforms

def table(columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    return "\n".join([" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]) + "\n"


def read_waves(value=1, dout_final=None, flip_row=None):
    """A read with RBL and REF as ramps, ISO falling at 2.0 ns and SAE rising at 2.2 ns."""
    time = np.linspace(0, 4e-9, 801)

    def step(at, rising):
        level = np.clip((time - (at - 20e-12)) / 40e-12, 0, 1)
        return VDD * (level if rising else 1 - level)

    moving = np.clip(time - sizing.SELECT_S, 0, None)
    rbl = -0.02 + (0.5e9 if value else 0.0) * moving
    ref = -0.01 + 0.25e9 * moving
    final = VDD * value if dout_final is None else dout_final
    dout = np.where(time < 2.6e-9, VDD * (1 - value), final)
    columns = {"time": time, "v(xcol.rbl)": rbl, "v(xcol.ref)": ref, "v(xcol.xsense_inr)": rbl - 0.01,
               "v(xcol.xsense_inf)": ref - 0.01, "v(pre)": step(sizing.PRE_FALL_S, False),
               f"v(vvss{sizing.SELECTED_ROW})": step(sizing.SELECT_S, True), "v(iso)": step(2.0e-9, False),
               "v(sae)": step(2.2e-9, True), "v(dout)": dout}
    stored = [value if row == sizing.SELECTED_ROW else 0 for row in range(sizing.ROWS)]
    for row, bit in enumerate(stored):
        level = VDD * bit if row != flip_row else VDD * (1 - bit)
        columns[f"v({sizing.cell_node(row, 'q')})"] = np.full_like(time, level)
    return columns, stored


def test_a_read_is_taken_at_iso_and_sae():
    columns, stored = read_waves(1)
    found = sizing.read_from(sizing.waveforms(table(columns), sizing.READ_PROBES.values()), VDD, 1, 0, stored)
    iso = 2.0e-9 - sizing.SELECT_S
    assert found.iso_s == pytest.approx(iso, abs=1e-13)
    assert found.rbl == pytest.approx(-0.02 + 0.5e9 * iso, abs=1e-5)
    assert found.ref == pytest.approx(-0.01 + 0.25e9 * iso, abs=1e-5)
    assert found.start_rbl == pytest.approx(-0.02, abs=1e-6)
    assert found.dout_s == pytest.approx(2.6e-9 - sizing.SELECT_S, abs=6e-12)
    # the held gates are read as SAE passes a tenth of VDD, 16 ps before its 50 % point
    assert found.held_inr == pytest.approx(-0.03 + 0.5e9 * (2.184e-9 - sizing.SELECT_S), abs=1e-5)


def test_a_read_of_the_wrong_value_has_no_dout_time():
    columns, stored = read_waves(1, dout_final=0.0)
    assert sizing.read_from(columns, VDD, 1, 0, stored).dout_s is None


def test_a_cell_that_flips_fails_the_read():
    columns, stored = read_waves(0, flip_row=3)
    with pytest.raises(SizingError, match="row 3"):
        sizing.read_from(columns, VDD, 0, 0, stored)


def test_a_read_with_iso_held_has_no_sample():
    columns, stored = read_waves(1)
    columns["v(iso)"] = np.full_like(columns["time"], VDD)
    found = sizing.read_from(columns, VDD, 1, 0, stored)
    assert found.iso_s is None and found.dout_s is None


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "short row", "time", "empty"])
def test_a_damaged_waveform_table_fails(damage):
    columns, _ = read_waves(1)
    text = table(columns)
    lines = text.splitlines()
    if damage == "missing":
        text = table({name: values for name, values in columns.items() if name != "v(xcol.ref)"})
    elif damage == "garbled":
        lines[5] = lines[5].replace("e-", "x-", 1)
        text = "\n".join(lines)
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[1], "nan")
        text = "\n".join(lines)
    elif damage == "short row":
        lines[5] = " ".join(lines[5].split()[:-1])
        text = "\n".join(lines)
    elif damage == "time":
        lines[5], lines[6] = lines[6], lines[5]
        text = "\n".join(lines)
    else:
        text = ""
    with pytest.raises(SizingError):
        sizing.waveforms(text, sizing.READ_PROBES.values())


def test_a_crossing_is_interpolated_and_a_missing_one_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert sizing.crossing(time, values, 0.25, True) == pytest.approx(0.25)
    assert sizing.crossing(time, values, 0.25, True, last=True) == pytest.approx(2.25)
    assert sizing.crossing(time, values, 0.25, False) == pytest.approx(1.75)
    assert sizing.crossing(time, values, 0.25, True, after=1.0) == pytest.approx(2.25)
    with pytest.raises(SizingError):
        sizing.crossing(time, values, 1.5, True)


def test_the_load_is_the_charge_over_the_swing():
    """2 uA into 15 fF and 30 fF: 0.1 V takes 0.75 ns and 1.5 ns."""
    time = np.linspace(0, 2e-9, 401)
    columns = {"time": time, "v(rbl)": sizing.CHARGE_A / 15e-15 * time, "v(ref)": sizing.CHARGE_A / 30e-15 * time}
    rbl, ref = sizing.load(columns)
    assert rbl == pytest.approx(15e-15, rel=1e-6)
    assert ref == pytest.approx(30e-15, rel=1e-6)
    columns["v(ref)"] = np.zeros_like(time)
    with pytest.raises(SizingError, match="REF"):
        sizing.load(columns)
