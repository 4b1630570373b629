"""Runs a bench deck in ngspice on the schematic or the extracted netlist, outside signoff."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import rules

LIMITS = Path("signoff") / "array8x8.limits.toml"
BENCHES = Path("benches")
RUNS = Path("build") / "bench"
NETLISTS = {"schematic": Path("build") / "netlists", "extracted": Path("build") / "extracted"}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")


class BenchError(RuntimeError):
    """A run that gave no usable figures; str() is the one line shown."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in table.get("corner", [])]
    if not found:
        raise BenchError(f"{path} names no corner")
    return found


def parse_figures(text):
    """Every `name = number` line of an ngspice log, as name to a list of floats in print order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        words = rest.split()
        # ngspice's own measure lines carry more words after the value and are not figures
        if len(words) > 1:
            continue
        if not words:
            raise BenchError(f"figure {name} has no value")
        value = words[0]
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"figure {name} has the value {value!r}, which is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"figure {name} is {value}")
        figures.setdefault(name, []).append(number)
    return figures


def _deck(bench, corner, temp, netlist, params):
    deck = BENCHES / f"{bench}.sp"
    if not deck.is_file():
        raise BenchError(f"no bench deck {deck}")
    lines = deck.read_text().splitlines()
    for name, value in params.items():
        found = [i for i, line in enumerate(lines) if re.match(rf"\.param\s+{re.escape(name)}\s*=", line, re.I)]
        if not found:
            raise BenchError(f"{deck} has no .param {name} to set")
        for index in found:
            lines[index] = f".param {name}={value:g}"
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck} does not begin with a title line")
    models = rules.pdk_root() / "libs.tech" / "ngspice" / "models"
    header = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {netlist.resolve()}",
    ]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def run(bench, corner, temp=None, netlist="extracted", cell="pr9t", params=None):
    """Run one bench at one corner and temperature; returns the figures it printed."""
    if netlist not in NETLISTS:
        raise BenchError(f"netlist {netlist!r} is neither schematic nor extracted")
    source = NETLISTS[netlist] / f"{cell}.spice"
    if not source.is_file():
        raise BenchError(f"{source} is missing; run `make`")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    temp = corner.temp if temp is None else temp
    tag = "".join(f"_{name}_{value:g}" for name, value in sorted((params or {}).items()))
    folder = RUNS / bench / netlist / f"{corner.name}_{temp:g}{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(rules.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(_deck(bench, corner, temp, source, params or {}))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(rules.pdk_root().parent), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=1800)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench} at {corner.name} {temp:g} C ran out of time") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{bench} at {corner.name} {temp:g} C: ngspice exited {result.returncode}; see {folder}/run.log")
    if re.search(r"^\s*error", log, re.M | re.I):
        raise BenchError(f"{bench} at {corner.name} {temp:g} C: ngspice reported an error; see {folder}/run.log")
    figures = parse_figures(log)
    if not figures:
        raise BenchError(f"{bench} at {corner.name} {temp:g} C printed no figure; see {folder}/run.log")
    return figures


def worst_disagreement(first, second):
    """The largest relative difference between two equally long lists of figures, taken pairwise."""
    if not first or len(first) != len(second):
        raise BenchError(f"cannot compare {len(first)} values with {len(second)}")
    worst = 0.0
    for a, b in zip(first, second):
        if a == 0 or b == 0:
            raise BenchError("a figure of zero cannot be compared as a ratio")
        worst = max(worst, abs(a - b) / abs(a))
    return worst
