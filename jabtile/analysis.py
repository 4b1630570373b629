"""Figures that the benches leave to Python, starting with the largest-square hold SNM."""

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jabtile.analysis")
    commands = parser.add_subparsers(dest="command", required=True)
    square = commands.add_parser("snm", help="print the largest square in mV for each butterfly in wrdata files")
    square.add_argument("--figure", default="hold_mv", help="name the values are printed under (default hold_mv)")
    square.add_argument("files", nargs="+")
    args = parser.parse_args(argv)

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
