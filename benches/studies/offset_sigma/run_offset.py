"""Offset bench over a fixed set of mismatch samples, on any variant of the sense amplifier."""

import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"
CORNERS = {"tt": (1.20, 25), "ss": (1.08, 125), "ff": (1.32, -40), "sf": (1.08, 25), "fs": (1.08, 25)}
FIGURES = ["offset_mv", "kick_iso_rbl_mv", "kick_iso_ref_mv", "kick_sae_rbl_mv", "kick_sae_ref_mv", "hold_rbl_pct", "hold_ref_pct",
           "inr_before", "inf_before"]


def header(corner, seed):
    """The same model sections, seed and parameters as signoff's own runs of the offset rows."""
    vdd, temp = CORNERS[corner]
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{corner}_mismatch",
             f".lib {MODELS}/cornerMOShv.lib mos_{corner}_mismatch",
             f".lib {MODELS}/cornerRES.lib res_typ_mismatch",
             f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch",
             f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch",
             f".lib {MODELS}/cornerDIO.lib dio_{corner if corner in ('ss', 'ff') else 'tt'}",
             f".include {MODELS}/sg13g2_bondpad.lib",
             f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(Path(OSDI).glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_body(bench):
    lines = Path(bench).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def run_sample(folder, netlist, body, corner, seed, common, init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(Path(netlist).read_text())
    deck = folder / "run.sp"
    # The last .param wins, so the common mode follows the bench's own default.
    deck.write_text(f"* offset study at {corner}, sample {seed}\n{header(corner, seed)}\n.include cells.spice\n{body}\n"
                    f".param cm={common}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    found = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", done.stdout)
        found[name] = float(match[1]) if match else float("nan")
    return seed, found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--name")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--common", default="0.2")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--first", type=int, default=1, help="seed of the first sample")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--bench", default="benches/offset.sp")
    parser.add_argument("--out", default="build/offset_sigma/runs")
    args = parser.parse_args()
    if not MODELS.is_dir():
        raise SystemExit(f"run_offset: no ngspice models at {MODELS}, set PDK_ROOT")
    name = args.name or Path(args.netlist).name.removesuffix(".spice")
    folder = (Path(args.out) / f"{name}.{args.corner}.{args.first}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    body = deck_body(args.bench)

    seeds = range(args.first, args.first + args.samples)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run_sample, folder / f"sample_{seed}", args.netlist, body, args.corner, seed, args.common, folder)
                for seed in seeds]
        results = sorted(job.result() for job in jobs)

    with open(folder / "values.csv", "w") as table:
        table.write("seed," + ",".join(FIGURES) + "\n")
        for seed, found in results:
            table.write(f"{seed}," + ",".join(f"{found[name]:g}" for name in FIGURES) + "\n")
    offsets = [found["offset_mv"] for _, found in results]
    failed = sum(value != value for value in offsets)
    offsets = [value for value in offsets if value == value]
    sigma, mean = statistics.stdev(offsets), statistics.mean(offsets)
    line = f"{name} {args.corner} seeds {seeds.start}..{seeds.stop - 1}: sigma {sigma:.2f} mV, mean {mean:.2f} mV, {len(offsets)} samples"
    line += f", {failed} failed" * bool(failed)
    print(line)
    with open(Path(args.out).parent / "summary.txt", "a") as summary:
        summary.write(line + "\n")


if __name__ == "__main__":
    main()
