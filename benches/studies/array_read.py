#!/usr/bin/env python3
"""Row 7 of the whole extracted array read in every column, against the read bench's one column.

Run from the project's root after `make` as `python3 benches/studies/array_read.py`.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT)]

from jabtile import rules, sizing  # noqa: E402

ARRAY = Path("build") / "extracted" / "array8x8.spice"
CONFIG = Path("signoff") / "array8x8.toml"
RUNS = Path("build") / "array_read"
CORNERS = {"fs": (1.08, 25.0), "ss": (1.08, 125.0)}
COLUMNS = 8
PAIRS = 4
WORKERS = 2
TICK0_S, TICK1_S = 0.3e-9, 1.55e-9
# the read bench's runs in the order of its reads
BENCH_CASES = ("11", "10", "01", "00")
LIBRARIES = ("cornerMOSlv.lib mos_{process}", "cornerMOShv.lib mos_{process}", "cornerRES.lib res_typ",
             "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_{diode}")
# the kit's diode corners are typical and the two extremes only, as signoff picks them
DIODES = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}


class StudyError(RuntimeError):
    pass


def array_deck(process, vdd, temp, value, netlist):
    """Row 7 read with every cell of the array at `value`, from ideal 40 ps edges as the read bench has."""
    models = rules.pdk_root() / "libs.tech" / "ngspice" / "models"
    lines = [f"* array read at {process}, {vdd} V, {temp:g} C, every cell at {value}"]
    lines += [f".lib {models / library.format(process=process, diode=DIODES[process])}" for library in LIBRARIES]
    lines += [f".temp {temp}", f".param vdd={vdd}", f".include {netlist.resolve()}", ".options klu",
              "Vdd vdd 0 {vdd}", "Va0 a0 0 {vdd}", "Va1 a1 0 {vdd}", "Va2 a2 0 {vdd}", "Vwr wr 0 0", "Vpg pg 0 0",
              f"Vpre pre 0 pwl(0 {{vdd}} {TICK0_S - 20e-12:g} {{vdd}} {TICK0_S + 20e-12:g} 0)",
              f"Vrd rd 0 pwl(0 0 {TICK1_S - 20e-12:g} 0 {TICK1_S + 20e-12:g} {{vdd}})",
              f"Vsen sen 0 pwl(0 0 {TICK1_S - 20e-12:g} 0 {TICK1_S + 20e-12:g} {{vdd}})"]
    for bit in range(COLUMNS):
        lines += [f"Vdin{bit} din{bit} 0 0", f"Cdout{bit} dout{bit} 0 5f"]
    lines.append("Xarray a0 a1 a2 " + " ".join(f"din{bit}" for bit in range(COLUMNS)) + " "
                 + " ".join(f"dout{bit}" for bit in range(COLUMNS)) + " pre rd wr pg sen vdd 0 array8x8")
    for column in range(COLUMNS):
        for pair in range(PAIRS):
            for row in range(2):
                cell = f"xarray.xcolumn{column}_xcells{pair}"
                lines.append(f".ic v({cell}_q{row})={{vdd*{value}}} v({cell}_qb{row})={{vdd*{1 - value}}}")
    lines += [".control", "tran 5p 3.2n", f"meas tran iso_fall when v(xarray.iso)={vdd / 2} fall=1"]
    for column in range(COLUMNS):
        for line in ("rbl", "ref"):
            lines.append(f"meas tran {line}{column} find v(xarray.xcolumn{column}_{line}) "
                         f"when v(xarray.iso)={vdd / 2} fall=1")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures(log, names):
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s+=\s+(\S+)", log, re.MULTILINE)
        if len(values) != 1:
            raise StudyError(f"{name}: {len(values)} values in the log")
        found[name] = float(values[0])
    return found


def array_read(process, value, netlist, runs):
    vdd, temp = CORNERS[process]
    log = sizing.simulate(runs / f"array_{process}_{value}", array_deck(process, vdd, temp, value, netlist))
    names = ["iso_fall"] + [f"{line}{column}" for column in range(COLUMNS) for line in ("rbl", "ref")]
    found = measures(log, names)
    return found["iso_fall"], [found[f"rbl{column}"] - found[f"ref{column}"] for column in range(COLUMNS)]


def weakest(columns, value):
    """The column with the least differential for read 1, and the least negative one for read 0."""
    return min(range(len(columns)), key=lambda column: columns[column] if value else -columns[column])


def replica_config(runs, parasitics):
    """A copy of the configuration whose replica is extracted with `parasitics`."""
    text = CONFIG.read_text()
    old = '[[cell]]\nname = "replica"\nparasitics = "rc"'
    if text.count(old) != 1:
        raise StudyError("the configuration has no single resistive replica entry")
    runs.mkdir(parents=True, exist_ok=True)
    config = runs / f"replica_{parasitics}.toml"
    config.write_text(text.replace(old, f'[[cell]]\nname = "replica"\nparasitics = "{parasitics}"'))
    return config


def bench_read(process, config, out):
    vdd, temp = CORNERS[process]
    result = subprocess.run(["signoff", "sim", "-j", "1", str(config), "read", "--corner", process,
                             "--at", f"temp={temp:g}", "--samples", "0", "--out", str(out)],
                            capture_output=True, text=True, timeout=3600)
    if result.returncode not in (0, 1):
        raise StudyError(f"signoff sim failed: {result.stdout[-500:]}{result.stderr[-500:]}")
    # the bench's other rows add runs at other supplies, so the nominal run is picked by its folder
    log = out / "spec" / "read" / f"{process}_temp_{temp:.1f}" / "run.log"
    if not log.exists():
        raise StudyError(f"{log} is missing")
    text = log.read_text()
    rbl = [float(value) for value in re.findall(r"^rbl_at_iso\s+=\s+(\S+)", text, re.MULTILINE)]
    ref = [float(value) for value in re.findall(r"^ref_at_iso\s+=\s+(\S+)", text, re.MULTILINE)]
    iso = [float(value) for value in re.findall(r"^iso_fall\s+=\s+(\S+)", text, re.MULTILINE)]
    if not len(rbl) == len(ref) == len(iso) == len(BENCH_CASES):
        raise StudyError(f"{log}: the bench printed {len(rbl)} reads")
    reads = dict(zip(BENCH_CASES, zip(iso, rbl, ref)))
    return {value: (reads[case][0], reads[case][1] - reads[case][2]) for value, case in ((1, "11"), (0, "00"))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(CORNERS)
    runs = RUNS.resolve()
    if not ARRAY.exists():
        raise SystemExit(f"array_read: {ARRAY} is missing; run `make` first")

    jobs = [(array_read, (process, value, ARRAY, runs)) for process in corners for value in (1, 0)]
    configs = {parasitics: replica_config(runs, parasitics) for parasitics in ("rc", "c")}
    jobs += [(bench_read, (process, configs[parasitics], runs / f"bench_{process}_{parasitics}"))
             for process in corners for parasitics in configs]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(function, *args) for function, args in jobs]
        results = [future.result() for future in futures]

    arrays, benches = results[:2 * len(corners)], results[2 * len(corners):]
    print("read 1 and read 0: RBL less REF at ISO's fall without mismatch (mV), and ISO's fall (ns)")
    for index, process in enumerate(corners):
        for value_index, value in enumerate((1, 0)):
            iso, columns = arrays[2 * index + value_index]
            rc, c = benches[2 * index][value], benches[2 * index + 1][value]
            row = " ".join(f"{1e3 * d:7.2f}" for d in columns)
            print(f"{process} read {value}: array columns 0 to 7 {row}, ISO {1e9 * iso:.4f}")
            print(f"{process} read {value}: bench, replica rc {1e3 * rc[1]:7.2f}, ISO {1e9 * rc[0]:.4f}; "
                  f"replica c {1e3 * c[1]:7.2f}, ISO {1e9 * c[0]:.4f}")
            column = weakest(columns, value)
            print(f"{process} read {value}: column 7 less the bench with the replica as the array has it "
                  f"{1e3 * (columns[7] - c[1]):+.2f} mV; weakest column {column}, "
                  f"{1e3 * (columns[column] - c[1]):+.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
