"""Sample-by-sample comparison of two runs of the same draw."""

import csv
import statistics
import sys
from pathlib import Path


def offsets(folder):
    with open(Path(folder) / "values.csv") as table:
        return {int(row["seed"]): float(row["offset_mv"]) for row in csv.DictReader(table)}


first, second = offsets(sys.argv[1]), offsets(sys.argv[2])
seeds = sorted(set(first) & set(second))
x, y = [first[seed] for seed in seeds], [second[seed] for seed in seeds]
slope = statistics.covariance(x, y) / statistics.variance(x)
residual = statistics.stdev([b - slope * a for a, b in zip(x, y)])
print(f"{len(seeds)} samples: sigma {statistics.stdev(x):.2f} and {statistics.stdev(y):.2f} mV, "
      f"correlation {statistics.correlation(x, y):.3f}, slope {slope:.2f}, residual sigma {residual:.2f} mV, "
      f"sigma of the difference {statistics.stdev([b - a for a, b in zip(x, y)]):.2f} mV")
