#!/usr/bin/env python3
"""Write study of pr9t: write margin, hold SNM, standby ratio and layout for each sizing attempt.

Run from the project's root as `python3 benches/studies/write_study.py`. Each attempt is built in
its own copy of commit 0e74c21 under build/study/, the last commit whose write bench drove WL from a
source at wl_boost times VDD. Later write benches drive WL through the row driver and need its sizes,
so the attempts are not built on the current tree. The tables replace the write study's section of
doc/write_study.rst, between `.. begin write study` and `.. end write study`.
"""

import csv
import json
import os
import subprocess
import sys
from pathlib import Path

import rst_section
from checkout import checkout, one_thread

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "build" / "study"
OUT = ROOT / "doc" / "write_study.rst"
CONFIG = "signoff/array8x8.toml"
BASE = "0e74c21e8af5d41abf6a4c28748acfbca19e1c6b"
BOOSTS = "1.10,1.125,1.15,1.175,1.20"
TEMPS = "-40,25,125"
JOBS = str(min(3, os.cpu_count() or 2))

# widths in um, all at L 0.13 um: inverter pull-up and pull-down, power gates, AC1 and MAD, MDR
ATTEMPTS = {
    "A": {"PU": 0.30, "PD": 0.30, "PGP": 0.30, "PGN": 0.30, "AC": 0.30, "MDR": 0.30},
    "B": {"PU": 0.30, "PD": 0.60, "PGP": 0.30, "PGN": 0.30, "AC": 0.40, "MDR": 0.30},
    "C": {"PU": 0.30, "PD": 0.40, "PGP": 0.30, "PGN": 0.40, "AC": 0.40, "MDR": 0.30},
    "D": {"PU": 0.30, "PD": 0.50, "PGP": 0.30, "PGN": 0.50, "AC": 0.50, "MDR": 0.30},
    "E": {"PU": 0.30, "PD": 0.60, "PGP": 0.30, "PGN": 0.60, "AC": 0.60, "MDR": 0.30},
}


def sizes_toml(w):
    devices = [("PU1", "pmos", w["PU"]), ("PGP", "pmos", w["PGP"]), ("PD1", "nmos", w["PD"]),
               ("PGN", "nmos", w["PGN"]), ("PU2", "pmos", w["PU"]), ("PD2", "nmos", w["PD"]),
               ("AC1", "nmos", w["AC"]), ("MAD", "nmos", w["AC"]), ("MDR", "pmos", w["MDR"])]
    lines = ["[pr9t]"]
    lines += [f'{name} = {{device = "sg13_lv_{kind}", w = {width:.2f}, l = 0.13}}' for name, kind, width in devices]
    return "\n".join(lines) + "\n"


def run(command, cwd):
    env = dict(os.environ, PYTHONPATH=str(cwd), OMP_NUM_THREADS="1")
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=3600)
    return result.returncode, result.stdout + result.stderr


def values(folder):
    """Rows of signoff's values.csv as (row, where, value)."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"write study: {path} is missing")
    with path.open() as handle:
        return [(r["row"], r["where"], float(r["value"])) for r in csv.DictReader(handle)]


def attempt(name, widths):
    tree = checkout(ROOT, BASE, STUDY / name)
    one_thread(tree / CONFIG)
    (tree / "jabtile" / "sizes.toml").write_text(sizes_toml(widths))

    result = {"widths": widths}
    built = all(run([sys.executable, "-m", module], tree)[0] == 0
                for module in ("jabtile.netlists", "jabtile.devices", "jabtile.cells.pr9t"))
    result["layout"] = "not drawn"
    if built:
        code, _ = run(["signoff", "run", CONFIG, "--only", "drc,lvs"], tree)
        report = json.loads((tree / "build" / "signoff" / "array8x8" / "report.json").read_text())
        checks = report["checks"]
        clean = all(checks[c]["status"] == "pass" for c in ("drc", "lvs"))
        area = report["figures"].get("pr9t.area_um2")
        result["layout"] = f"{area:.2f}" if clean and area else "not clean"

    runs = {
        "leak": ["leak", "--at", f"temp={TEMPS}"],
        "snm": ["snm", "--at", f"temp={TEMPS}"],
        "write": ["write", "--corner", "ss,sf,fs,ff", "--at", f"temp={TEMPS}", "--at", f"wl_boost={BOOSTS}"],
    }
    for bench, arguments in runs.items():
        folder = tree / "build" / "runs" / bench
        code, log = run(["signoff", "sim", CONFIG, *arguments, "--schematic", "-j", JOBS, "--out", str(folder)], tree)
        (tree / "build" / f"{bench}.out").write_text(log)
        result[bench] = values(folder)
    return result


def table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(str(x).ljust(w) for x, w in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def where(text):
    """'ss temp=-40.0 wl_boost=1.1' as ('ss', -40.0, 1.1)."""
    corner, *pairs = text.split()
    found = dict(pair.split("=") for pair in pairs)
    return corner, float(found.get("temp", "nan")), float(found.get("wl_boost", "nan"))


def report(results):
    corners = ["tt", "ss", "ff", "sf", "fs"]
    sizing, snm_rows, write_rows = [], [], []
    for name, result in results.items():
        w = result["widths"]
        ratios = [v for row, _, v in result["leak"] if row == "cell_ratio"]
        sizing.append([name, f"{w['PU']:.2f}", f"{w['PGP']:.2f}", f"{w['PD']:.2f}", f"{w['PGN']:.2f}",
                       f"{w['AC']:.2f}", f"{w['MDR']:.2f}", result["layout"],
                       f"{min(ratios):.3f} to {max(ratios):.3f}" if ratios else "no value"])
        snm = {}
        for row, place, value in result["snm"]:
            if row == "hold_snm":
                corner, temp, _ = where(place)
                snm[corner] = min(snm.get(corner, value), value)
        snm_rows.append([name] + [f"{snm[c]:.0f}" if c in snm else "no value" for c in corners])
        margin, gate = {}, {}
        for row, place, value in result["write"]:
            corner, temp, boost = where(place)
            if row == "write_trip":
                margin[(boost, corner, temp)] = min(margin.get((boost, corner, temp), value), value)
            if row == "write_gate_voltage":
                gate[boost] = max(gate.get(boost, value), value)
        for boost in sorted({float(b) for b in BOOSTS.split(",")}):
            cells = []
            for corner in ("ss", "sf", "fs"):
                for temp in (-40.0, 25.0, 125.0):
                    value = margin.get((boost, corner, temp))
                    cells.append(f"{value:.0f}" if value is not None else "no write")
            write_rows.append([name, f"{boost:g}", *cells, f"{gate[boost]:.3f}" if boost in gate else "no value"])

    text = [
        f".. Generated by benches/studies/write_study.py on copies of commit {BASE[:7]}; rerun it rather than editing this section.",
        "",
        "Bitcell attempts",
        "----------------",
        "",
        "Every figure here is from ``signoff sim`` on the schematic of ``pr9t``, run by",
        f"``python3 benches/studies/write_study.py`` on copies of commit {BASE[:7]} with each attempt's sizes.",
        "That commit is the last whose write bench drove WL from a source at ``wl_boost`` times VDD.",
        "Widths are in um at L 0.13 um. Area is signoff's ``pr9t.area_um2`` where DRC and LVS pass.",
        "",
        table(["Attempt", "PU1, PU2", "PGP", "PD1, PD2", "PGN", "AC1, MAD", "MDR", "Area um2", "cell_ratio"], sizing),
        "",
        "Hold SNM in mV, the smallest over WBL low and high at -40, 25 and 125 °C.",
        "",
        table(["Attempt", *corners], snm_rows),
        "",
        "Write trip margin in mV. \"no write\" means the bench stopped because the cell was not written",
        "with WBL at the written rail. The last column is the largest ``write.max_gate_v`` at ss, sf, fs",
        "and ff over the three temperatures.",
        "",
        table(["Attempt", "wl_boost", "ss -40", "ss 25", "ss 125", "sf -40", "sf 25", "sf 125",
               "fs -40", "fs 25", "fs 125", "Max gate V"], write_rows),
        "",
    ]
    OUT.write_text(rst_section.replace(OUT.read_text(), "write study", "\n".join(text)))


def main():
    chosen = sys.argv[1:] or list(ATTEMPTS)
    unknown = [name for name in chosen if name not in ATTEMPTS]
    if unknown:
        raise SystemExit(f"write study: no attempt {', '.join(unknown)}")
    results = {name: attempt(name, ATTEMPTS[name]) for name in chosen}
    report(results)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
