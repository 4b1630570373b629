"""Figures that the benches leave to Python: the largest-square SNM, the read bench's margins and the standby spread."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

# an output may rise this much between sweep points and still count as falling
RISE_TOLERANCE_V = 1e-4
CORNER_FRACTION = 0.01


def _curve(points, name):
    """A transfer curve as an (N, 2) float array of input and output volts, checked."""
    if points is None:
        raise ValueError(f"the {name} curve is missing")
    try:
        curve = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"the {name} curve is not numeric") from None
    if curve.ndim != 2 or curve.shape[1] != 2:
        raise ValueError(f"the {name} curve must be input and output columns, not shape {curve.shape}")
    if len(curve) < 3:
        raise ValueError(f"the {name} curve has {len(curve)} points, too few to form a lobe")
    if not np.all(np.isfinite(curve)):
        raise ValueError(f"the {name} curve holds a value that is not finite")
    if np.any(np.diff(curve[:, 0]) <= 0):
        raise ValueError(f"the {name} curve's input does not rise at every point")
    if np.any(np.diff(curve[:, 1]) > RISE_TOLERANCE_V):
        raise ValueError(f"the {name} curve's output rises; an inverter's must fall")
    return curve


def snm(first, second):
    """Side of the largest square in the smaller lobe of a butterfly, in volts.

    `first` is the transfer curve of the inverter that drives Q (input QB, output Q) and
    `second` that of the inverter that drives QB (input Q, output QB), each an (N, 2) array of
    input and output. A butterfly with only one lobe gives 0.
    """
    first = _curve(first, "first")
    second = _curve(second, "second")

    # Both curves in the plane x = Q, y = QB, each parametrised by u = x - y.
    # The second curve is (Q, f2(Q)); the first, mirrored, is (f1(QB), QB).
    u_second = second[:, 0] - second[:, 1]
    x_second = second[:, 0]
    u_first = (first[:, 1] - first[:, 0])[::-1]
    x_first = first[:, 1][::-1]
    for u, name in ((u_second, "second"), (u_first, "first")):
        if np.any(np.diff(u) <= 0):
            raise ValueError(f"the {name} curve folds back on a 45 degree line")

    low = max(u_second[0], u_first[0])
    high = min(u_second[-1], u_first[-1])
    if low >= high:
        raise ValueError("the two curves do not cover a common part of the butterfly")

    # A square with one corner on each curve has its diagonal on a line u = const, and its side
    # is the distance in x between the curves there. Between the curves' own points that
    # distance is linear in u, so its extremes lie at the points.
    u = np.union1d(u_second, u_first)
    u = u[(u >= low) & (u <= high)]
    u = np.union1d(u, [low, high])
    side = np.interp(u, u_second, x_second) - np.interp(u, u_first, x_first)

    # A lobe lies between two points where the curves meet. At either end of the common part
    # they must come within CORNER_FRACTION of the sweep, or the region there is open and not a lobe.
    meets = CORNER_FRACTION * (second[-1, 0] - second[0, 0])
    sign = np.sign(side)
    starts = np.concatenate([[0], np.flatnonzero(np.diff(sign)) + 1])
    stops = np.concatenate([starts[1:], [len(side)]])
    largest = {1.0: 0.0, -1.0: 0.0}
    for start, stop in zip(starts, stops):
        closed = (start > 0 or abs(side[0]) <= meets) and (stop < len(side) or abs(side[-1]) <= meets)
        if sign[start] != 0 and closed:
            largest[sign[start]] = max(largest[sign[start]], abs(side[start:stop]).max())
    return float(min(largest.values()))


def read_columns(path):
    """The named columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    if len(set(names)) != len(names):
        raise ValueError(f"{path} names a column twice")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has rows of another length than its {len(names)} names")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def butterflies(path):
    """Hold SNM in volts for each case of a butterfly file: columns first_CASE and second_CASE against the sweep."""
    columns = read_columns(path)
    sweep = next(iter(columns.values()))
    cases = [name[len("first_"):] for name in columns if name.startswith("first_")]
    if not cases:
        raise ValueError(f"{path} has no first_ column")
    results = {}
    for case in cases:
        if f"second_{case}" not in columns:
            raise ValueError(f"{path} has first_{case} but no second_{case}")
        first = np.column_stack([sweep, columns[f"first_{case}"]])
        second = np.column_stack([sweep, columns[f"second_{case}"]])
        results[case] = snm(first, second)
    return results


# read bench

READS = ("11", "10", "01", "00")
READ_COLUMNS = {"iso": "v(iso)", "rbl": "v(xcol.rbl)", "ref": "v(xcol.ref)", "select": "v(vvss7)",
                "dout": "v(dout)", "sae": "v(sae)"}
# DOUT must end this close to the rail of the value read
DOUT_RAIL_FRACTION = 0.1


def _keyed(path, keys):
    """The lines of a small `key value ...` file written by the read bench's echo, as (key, fields)."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    for fields in lines:
        if fields[0] not in keys:
            raise ValueError(f"{path}: unknown line {' '.join(fields)!r}")
    return lines


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def crossing(time, values, level, rising, last=False, after=None, what="the waveform"):
    """Time at which `values` crosses `level` going up (rising) or down, interpolated; the first or the last."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    above = values >= level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if after is not None:
        steps = steps[time[steps + 1] > after]
    if not len(steps):
        raise ValueError(f"{what} never {'rises' if rising else 'falls'} through {level:g} V")
    i = steps[-1] if last else steps[0]
    return float(time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))


def at_time(time, values, moment):
    return float(np.interp(moment, time, values))


def sampled_read(columns, supply, value):
    """One read's levels at ISO's fall and its access time from the selected VVSS at 50 % to valid DOUT."""
    missing = [name for name in READ_COLUMNS.values() if name not in columns]
    if missing:
        raise ValueError(f"the read has no column {', '.join(missing)}")
    time = next(iter(columns.values()))
    wave = {key: columns[name] for key, name in READ_COLUMNS.items()}
    half = 0.5 * supply
    iso = crossing(time, wave["iso"], half, rising=False, what="ISO")
    rbl, ref = at_time(time, wave["rbl"], iso), at_time(time, wave["ref"], iso)
    end = float(wave["dout"][-1])
    if (value == 1 and end < (1 - DOUT_RAIL_FRACTION) * supply) or (value == 0 and end > DOUT_RAIL_FRACTION * supply):
        raise ValueError(f"reading {value} left DOUT at {end:.3f} V")
    select = crossing(time, wave["select"], half, rising=True, what="the selected VVSS")
    valid = crossing(time, wave["dout"], half, rising=bool(value), last=True, what="DOUT")
    return {"iso_s": iso - select, "rbl": rbl, "ref": ref, "differential": rbl - ref if value else ref - rbl,
            "common_mode": 0.5 * (rbl + ref), "access_s": valid - select, "valid_s": valid}


def search_offset(lines, where="the search"):
    """The offset RBL - REF from the bench's search: both ends decided and opposite, then a bisection."""
    steps = []
    for fields in lines:
        if fields[0] != "step":
            continue
        if len(fields) != 4 or fields[2] not in ("0", "1") or fields[3] not in ("0", "1"):
            raise ValueError(f"{where}: garbled step {' '.join(fields)!r}")
        steps.append((_number(fields[1], where), fields[2] == "1", fields[3] == "1"))
    if len(steps) < 3:
        raise ValueError(f"{where} holds {len(steps)} steps; it needs both ends and a bisection")
    (low, low_decided, low_above), (high, high_decided, high_above) = steps[:2]
    if not (low_decided and high_decided):
        raise ValueError(f"{where}: the latch did not decide at an end of the search")
    if low >= high or low_above or not high_above:
        raise ValueError(f"{where}: the ends do not bracket the offset")
    for diff, _, above in steps[2:]:
        if not math.isclose(diff, 0.5 * (low + high), rel_tol=1e-4, abs_tol=1e-7):
            raise ValueError(f"{where}: step at {diff:g} V is not the middle of {low:g} to {high:g} V")
        if above:
            high = diff
        else:
            low = diff
    return 0.5 * (low + high)


def read_currents(lines, where="the currents"):
    found = {}
    for fields in lines:
        if fields[0] == "current":
            if len(fields) != 3 or fields[1] not in ("10", "01"):
                raise ValueError(f"{where}: garbled line {' '.join(fields)!r}")
            found[fields[1]] = _number(fields[2], where)
    if set(found) != {"10", "01"}:
        raise ValueError(f"{where} lacks the read current or the leakage")
    read, leakage = found["10"], -found["01"]
    if read <= 0:
        raise ValueError(f"{where}: the read current {read:g} A does not flow from the selected cell into RBL")
    return read, leakage


def read_figures(folder):
    """Every figure of one run of benches/read.sp, from the files it wrote in `folder`."""
    folder = Path(folder)
    keys = ("supply", "read_start", "tick")
    meta = dict((fields[0], fields[1:]) for fields in _keyed(folder / "read_meta.txt", keys))
    for key in keys:
        if key not in meta or len(meta[key]) != 1:
            raise ValueError(f"{folder / 'read_meta.txt'} gives no {key.replace('_', ' ')}")
    supply = _number(meta["supply"][0], "the supply")
    # SEN falls and DOUT is due two ticks after RD and SEN rise
    due = _number(meta["read_start"][0], "the read's start") + 2 * _number(meta["tick"][0], "the tick")
    reads = {case: sampled_read(read_columns(folder / f"read_{case}.txt"), supply, int(case[0])) for case in READS}
    offset = search_offset(_keyed(folder / "search.txt", ("level", "observe", "step")), str(folder / "search.txt"))
    read, leakage = read_currents(_keyed(folder / "currents.txt", ("level", "current")), str(folder / "currents.txt"))
    figures = {
        "margin0_mv": 1000 * min(reads[c]["differential"] + offset for c in ("01", "00")),
        "margin1_mv": 1000 * min(reads[c]["differential"] - offset for c in ("11", "10")),
        "offset_mv": 1000 * offset,
        "offset_neg_mv": -1000 * offset,
        "common_mode_mv": 1000 * max(r["common_mode"] for r in reads.values()),
        "access_ns": 1e9 * max(r["access_s"] for r in reads.values()),
        "tick3_slack_ns": 1e9 * (due - max(r["valid_s"] for r in reads.values())),
        "read_current_ua": 1e6 * read,
    }
    # When cold, the seven cells' leakage can be smaller than what else flows onto RBL, and RBL then
    # gains current with them at 1. The ratio has no meaning there, so neither figure is given.
    if leakage > 0:
        figures["dynamic_range"] = read / leakage
        figures["leakage_pa"] = 1e12 * leakage
    for case, found in reads.items():
        figures[f"differential_{case}_mv"] = 1000 * found["differential"]
        figures[f"common_mode_{case}_mv"] = 1000 * found["common_mode"]
        figures[f"access_{case}_ns"] = 1e9 * found["access_s"]
        figures[f"iso_{case}_ps"] = 1e12 * found["iso_s"]
    return figures


# the array standby bench's cases: pattern pairs for the spread, and the DOUT pair
STANDBY_CASES = ("ones_low", "zeros_low", "ones_high", "zeros_high", "ones_dout0")
STANDBY_SPREADS = (("ones_low", "zeros_low"), ("ones_high", "zeros_high"))
STANDBY_HOLDS = ("ones_high", "zeros_high")
# On the extracted array the periphery leaks 2.0 to 5.0 times what the 64 cells leak at every
# corner and temperature of array_spread_corners. A latch that the operating point leaves at its
# metastable point draws microamperes, as the floating dummy cells once did at ff.
CROWBAR_RATIO = 50


def spread_pct(first, second):
    """Difference of two supply currents over their mean, in percent, whichever is larger."""
    for value in (first, second):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"a supply current of {value:g} A does not flow into the array")
    return 200 * abs(first - second) / (first + second)


def standby_currents(path):
    """{(kind, case): amperes} from the `KIND_CASE = value` lines that benches/array_leak.sp prints."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    found = {}
    for line in lines:
        match = re.fullmatch(r"(array|cells|hold)_(\w+?)\s*=\s*(\S+)", line)
        if not match or match[2] not in STANDBY_CASES:
            raise ValueError(f"{path}: garbled line {line!r}")
        key = (match[1], match[2])
        if key in found:
            raise ValueError(f"{path}: {match[1]}_{match[2]} is given twice")
        found[key] = _number(match[3], str(path))
    needed = [(kind, case) for case in STANDBY_CASES for kind in ("array", "cells")]
    needed += [("hold", case) for case in STANDBY_HOLDS]
    missing = [f"{kind}_{case}" for kind, case in needed if (kind, case) not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return found


def standby_figures(folder):
    """The array standby bench's figures as (name, value) pairs, in the order printed."""
    currents = standby_currents(Path(folder) / "standby.txt")
    figures = []
    for case in STANDBY_CASES[:4]:
        array, cells = currents["array", case], currents["cells", case]
        if array <= 0 or cells <= 0:
            raise ValueError(f"{case}: a supply current does not flow into the array ({array:g} A, cells {cells:g} A)")
        if cells >= array:
            raise ValueError(f"{case}: the cells' part {cells:g} A is not below the array's {array:g} A")
        if array - cells > CROWBAR_RATIO * cells:
            raise ValueError(f"{case}: the periphery draws {(array - cells) / cells:.3g} times the cells' "
                             f"{cells:g} A, so a latch sits between its states")
        figures += [(f"array_{case}_pa", 1e12 * array), (f"cells_{case}_pa", 1e12 * cells),
                    (f"periphery_{case}_pa", 1e12 * (array - cells))]
    for first, second in STANDBY_SPREADS:
        figures.append(("spread_pct", spread_pct(currents["array", first], currents["array", second])))
    for first, second in STANDBY_SPREADS:
        figures.append(("cells_spread_pct", spread_pct(currents["cells", first], currents["cells", second])))
    # DOUT at all-1 less DOUT at all-0, the cells at 1 in both
    figures.append(("dout_diff_pa", 1e12 * (currents["array", "ones_low"] - currents["array", "ones_dout0"])))
    figures += [(f"hold_{case}_ua", 1e6 * currents["hold", case]) for case in STANDBY_HOLDS]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jabtile.analysis")
    commands = parser.add_subparsers(dest="command", required=True)
    square = commands.add_parser("snm", help="print the largest square in mV for each butterfly in wrdata files")
    square.add_argument("--figure", default="hold_mv", help="name the values are printed under (default hold_mv)")
    square.add_argument("files", nargs="+")
    margins = commands.add_parser("read", help="print the read bench's figures from the files of one run")
    margins.add_argument("folder")
    standby = commands.add_parser("standby", help="print the array standby bench's figures from the files of one run")
    standby.add_argument("folder")
    args = parser.parse_args(argv)

    if args.command == "standby":
        try:
            figures = standby_figures(args.folder)
        except ValueError as error:
            print(f"error: {error}")
            return 1
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        return 0

    if args.command == "read":
        try:
            figures = read_figures(args.folder)
        except ValueError as error:
            print(f"error: {error}")
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

    try:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", args.figure):
            raise ValueError(f"figure name {args.figure!r} is not lower case letters, digits and underscores")
        for path in args.files:
            for value in butterflies(path).values():
                if not math.isfinite(value):
                    raise ValueError(f"{path} gave a square of {value}")
                print(f"{args.figure} = {value * 1000:.2f}")
    except ValueError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
