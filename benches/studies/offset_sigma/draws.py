"""Prints the kit's drawn delvto of every device of a sense_amp variant, for one seed."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from run_offset import header, spiceinit  # noqa: E402


def draws(netlist, seed, corner="ff"):
    text = Path(netlist).read_text()
    names = re.findall(r"(?m)^X(\w+) .* (sg13_lv_[np]mos) ", text)
    probes = " ".join(f"@n.xdut.x{name.lower()}.n{model}[delvto]" for name, model in names)
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        spiceinit(folder)
        (folder / "cells.spice").write_text(text)
        (folder / "probe.sp").write_text(
            f"* draws\n{header(corner, seed)}\n.include cells.spice\n"
            "Vdd vdd 0 {vdd}\nXdut rbl ref 0 0 dout vdd 0 sense_amp\nVr rbl 0 0.2\nVf ref 0 0.2\n"
            f".control\nop\nprint {probes}\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    found = dict(re.findall(r"@n\.xdut\.x(\w+)\.n\w+\[delvto\]\s*=\s*(\S+)", done.stdout))
    return {name: float(found.get(name.lower(), "nan")) for name, _ in names}


if __name__ == "__main__":
    seed = int(sys.argv[1])
    tables = [draws(path, seed) for path in sys.argv[2:]]
    for name in tables[0]:
        print(f"{name:10}", *(f"{1000 * table.get(name, float('nan')):8.3f}" for table in tables))
