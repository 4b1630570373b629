"""Spread of the held gates' difference after ISO falls, against the offset, for runs of one draw."""

import csv
import statistics
import sys
from pathlib import Path

for folder in sys.argv[1:]:
    with open(Path(folder) / "values.csv") as table:
        rows = list(csv.DictReader(table))
    held = [1000 * (float(row["inr_before"]) - float(row["inf_before"])) for row in rows]
    offset = [float(row["offset_mv"]) for row in rows]
    print(f"{Path(folder).name:32} held difference sigma {statistics.stdev(held):5.2f} mV, "
          f"offset sigma {statistics.stdev(offset):5.2f} mV, correlation {statistics.correlation(held, offset):+.2f}")
