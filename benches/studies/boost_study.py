#!/usr/bin/env python3
"""Boost study of rowdrv: CB's length on the extracted row, a 16-column row, and MP's drain junction.

Run from the project's root as `python3 benches/studies/boost_study.py -j 3`. Each run is built in its
own copy of the committed tree under build/boost_study/, the results are kept in
build/boost_study/results/, and the tables replace the boost study's section of doc/write_study.rst,
between `.. begin boost study` and `.. end boost study`. `--report` rewrites that section from the kept
results without simulating.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import rst_section
from checkout import arguments as study_arguments, checkout, one_thread

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "build" / "boost_study"
RESULTS = STUDY / "results"
OUT = ROOT / "doc" / "write_study.rst"
CONFIG = "signoff/array8x8.toml"

WIDTH = 1.00
LENGTHS = (0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
NOMINAL = 0.40
COLD, HOT = -40, 125
COLUMNS = 16
MAX_JOBS = 3

# WR is high from 1.75 ns to 4.25 ns in the write bench, the window of its droop_mv
WINDOW = (1.75e-9, 4.25e-9)
DROOP_AGREEMENT_MV = 1.0

FIGURES = ("wl_boost", "droop_mv", "max_gate_v", "write0_mv", "write1_mv", "trip_margin_mv")
SEARCHED = ("write0_mv", "write1_mv", "trip_margin_mv")
ROWS = (0, 1)
WAVEFORMS = "junction.txt"
PARTS = ("sweep", "columns", "junction")


class StudyError(Exception):
    pass


def limit(row, bound, configs=(ROOT / CONFIG, ROOT / "signoff" / "array8x8.limits.toml")):
    """A row's min or max, from the sign-off configuration or the limits file that it includes."""
    found = []
    for path in configs:
        try:
            specs = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"{path}: {error}") from None
        found += [spec[bound] for spec in specs if spec.get("name") == row and bound in spec]
    if len(found) != 1:
        raise StudyError(f"found {len(found)} values of {bound} for the row {row}, not one")
    return float(found[0])


def set_boost_capacitor(text, width, length):
    """The sizes file with CB drawn at width by length um."""
    pattern = re.compile(r'^CB = \{device = "sg13_lv_nmos", w = [0-9.]+, l = [0-9.]+\}$', re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise StudyError(f"the sizes file needs one CB line of the form '{pattern.pattern}', found {len(found)}")
    return pattern.sub(f'CB = {{device = "sg13_lv_nmos", w = {width:.2f}, l = {length:.2f}}}', text)


def supply(deck):
    """VDD of one run, from the parameter that signoff writes into its deck, before and after the bench."""
    found = re.findall(r"^\.param vdd=(\S+)\s*$", deck, re.MULTILINE)
    try:
        values = {float(value) for value in found}
    except ValueError:
        raise StudyError(f"vdd is not a number: {found}") from None
    if len(values) != 1:
        raise StudyError(f"the run's deck sets vdd to {sorted(values) or 'nothing'}, not to one value")
    return values.pop()


def measured(log, name):
    """One value per row of a measure that ngspice prints as 'NAME0 = value' and 'NAME1 = value'."""
    values = []
    for row in ROWS:
        found = re.findall(rf"^{name}{row}\s+=\s+(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise StudyError(f"the log gives {len(found)} values of {name}{row}, not one")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise StudyError(f"{name}{row} is not a number: {found[0]}") from None
    return values


def figures(log, searched, vdd):
    """The write bench's figures from one run's log, each as [row at 0, row at 1].

    A run that stopped on the bench's own error gives {"error": its message}, with the boost and the
    droop from the bench's held, peak and end measures, which ngspice prints before the bench checks
    the write.
    """
    errors = re.findall(r"^error: (.+)$", log, re.MULTILINE)
    if errors:
        held, peak, end = measured(log, "held"), measured(log, "peak"), measured(log, "end")
        return {"error": errors[0].strip(), "wl_boost": [value / vdd for value in held],
                "droop_mv": [1000 * (high - low) for high, low in zip(peak, end)]}
    names = FIGURES if searched else tuple(name for name in FIGURES if name not in SEARCHED)
    found = {}
    for name in names:
        printed = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(printed) != len(ROWS):
            raise StudyError(f"the log gives {len(printed)} values of {name}, not one for each of the two rows")
        try:
            found[name] = [float(value) for value in printed]
        except ValueError:
            raise StudyError(f"{name} is not a number: {printed}") from None
        if not all(math.isfinite(value) for value in found[name]):
            raise StudyError(f"{name} is not finite: {printed}")
    return found


def waveforms(text):
    """Columns of an ngspice wrdata table with one time scale and a header line, by name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise StudyError("the waveform table has no data")
    header, rows = lines[0], lines[1:]
    if len(set(header)) != len(header):
        raise StudyError(f"the waveform table repeats a column name: {header}")
    if any(len(row) != len(header) for row in rows):
        raise StudyError("a row of the waveform table is not as long as its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise StudyError("the waveform table holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise StudyError("the waveform table holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def integral(time, value, start, stop):
    """Trapezoidal integral of a sampled value from start to stop."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def droop_share(time, wl, junction, channel, pulldown, window=WINDOW):
    """MP's drain junction current and its share of WL's droop over the write pulse.

    WL's capacitance is taken as the charge that leaves WL through MP and MN from its peak to the
    end of the pulse over the droop, so the junction's share is the droop scaled by its part of that
    charge. Currents are positive out of WL.
    """
    start, stop = window
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise StudyError("time does not rise through the waveform")
    if time[0] > start or time[-1] < stop:
        raise StudyError(f"the waveform does not cover {start:g} s to {stop:g} s")
    inside = np.flatnonzero((time >= start) & (time <= stop))
    peak = inside[np.argmax(wl[inside])]
    strongest = inside[np.argmax(junction[inside])]
    droop = float(wl[peak] - np.interp(stop, time, wl))
    if droop <= 0:
        raise StudyError("WL does not fall after its peak, so the droop has no share to give")
    junction_charge = integral(time, junction, time[peak], stop)
    out_charge = integral(time, channel + junction + pulldown, time[peak], stop)
    if out_charge <= 0:
        raise StudyError("no charge leaves WL through MP and MN after its peak")
    return {
        "junction_max_a": float(junction[strongest]),
        "junction_at_s": float(time[strongest]),
        "peak_at_s": float(time[peak]),
        "droop_mv": 1000 * droop,
        "junction_c": junction_charge,
        "channel_c": integral(time, channel, time[peak], stop),
        "pulldown_c": integral(time, pulldown, time[peak], stop),
        "capacitance_f": out_charge / droop,
        "junction_droop_mv": 1000 * droop * junction_charge / out_charge,
    }


def device(row, name):
    kind = "pmos" if name == "mp" else "nmos"
    return f"@n.xd{row}.x{name}.nsg13_lv_{kind}"


def junction_deck(text):
    """The write bench with MP's junction, MP's channel and MN's drain current written out after the transient.

    MP's source and body are both VDD, so the sum of PSP's ijs and ijd is its drain junction's
    current whichever way PSP orients the device.
    """
    saved = [f"{device(row, 'mp')}[{part}]" for row in ROWS for part in ("ijs", "ijd", "ibe", "ids")]
    saved += [f"{device(row, 'mn')}[ide]" for row in ROWS]
    setup = ["set noaskquit", "set num_threads=1", f"save all {' '.join(saved)}", "set wr_singlescale",
             "set wr_vecnames"]
    after = ["  tran 20p 8n"]
    columns = []
    for row in ROWS:
        mp, mn = device(row, "mp"), device(row, "mn")
        after += [f"  let junction{row} = {mp}[ijs] + {mp}[ijd]",
                  f"  let bulk{row} = {mp}[ibe]",
                  f"  let channel{row} = {mp}[ids]",
                  f"  let pulldown{row} = {mn}[ide]"]
        columns += [f"v(wl{row})", f"junction{row}", f"bulk{row}", f"channel{row}", f"pulldown{row}"]
    after.append(f"  wrdata {WAVEFORMS} {' '.join(columns)}")
    for anchor, lines in (("set noaskquit\n", setup), ("  tran 20p 8n\n", after)):
        if text.count(anchor) != 1:
            raise StudyError(f"the write bench needs one line '{anchor.strip()}', found {text.count(anchor)}")
        text = text.replace(anchor, "\n".join(lines) + "\n")
    return text


def junction_figures(table, deck_droop):
    """droop_share() for each row of a waveform table, checked against the bench's own droop_mv."""
    columns = waveforms(table)
    result = []
    for row in ROWS:
        names = ["time", f"v(wl{row})", f"junction{row}", f"bulk{row}", f"channel{row}", f"pulldown{row}"]
        missing = [name for name in names if name not in columns]
        if missing:
            raise StudyError(f"the waveform table has no {', '.join(missing)}")
        time = columns["time"]
        share = droop_share(time, columns[f"v(wl{row})"], columns[f"junction{row}"], columns[f"channel{row}"],
                            columns[f"pulldown{row}"])
        if abs(share["droop_mv"] - deck_droop[row]) > DROOP_AGREEMENT_MV:
            raise StudyError(f"row at {row}: droop {share['droop_mv']:.2f} mV from the waveform against "
                             f"{deck_droop[row]:.2f} mV from the bench")
        inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
        share["bulk_max_a"] = float(np.max(columns[f"bulk{row}"][inside]))
        result.append(share)
    return result


def leaves_margin(sweep, boost_min, gate_max):
    """Lengths whose boost at ss -40 C (row at 0) is above boost_min and whose gate voltage at ff -40 C
    (row at 1) is below gate_max. A run that did not write leaves no margin."""
    chosen = []
    for length, corners in sorted(sweep.items(), key=lambda item: float(item[0])):
        ss, ff = corners.get("ss"), corners.get("ff")
        if ss is None or ff is None:
            raise StudyError(f"L {length} um lacks a corner")
        if "error" in ss or "error" in ff:
            continue
        if ss["wl_boost"][0] > boost_min and ff["max_gate_v"][1] < gate_max:
            chosen.append(float(length))
    return chosen


# runs

def run(command, tree, log):
    env = dict(os.environ, PYTHONPATH=str(tree), OMP_NUM_THREADS="1", PDK="ihp-sg13g2",
               PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run(command, cwd=tree, env=env, capture_output=True, text=True, timeout=7200)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    return result.returncode


def copy_tree(name, base):
    tree = checkout(ROOT, base, STUDY / name)
    one_thread(tree / CONFIG)
    return tree


def build(tree, *targets):
    if run(["make", *targets], tree, tree / "build" / "make.out") != 0:
        raise StudyError(f"make {' '.join(targets)} failed in {tree}; see {tree / 'build' / 'make.out'}")


def simulate(tree, name, corner, temp, search, schematic=False):
    """One signoff sim of the write bench at one corner, temperature and search setting, as its log."""
    out = tree / "build" / "runs" / name
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "write", "--corner", corner, "--at", f"temp={temp}",
               "--at", f"search={search}", "-j", "1", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    run(command, tree, out.with_suffix(".out"))
    logs = sorted(out.glob("spec/write/*/run.log"))
    if len(logs) != 1:
        raise StudyError(f"{out} holds {len(logs)} runs of the write bench, not one; see {out.with_suffix('.out')}")
    return logs[0]


def read_run(log, searched):
    vdd = supply(log.with_name("run.sp").read_text())
    return figures(log.read_text(), searched, vdd) | {"vdd": vdd, "log": str(log.relative_to(ROOT))}


def commit():
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def sweep_part(base, length):
    tree = copy_tree(f"L{length:.2f}", base)
    sizes = tree / "jabtile" / "sizes.toml"
    sizes.write_text(set_boost_capacitor(sizes.read_text(), WIDTH, length))
    build(tree, "layouts", "netlists", "extracted")
    corners = {}
    for corner in ("ss", "ff"):
        corners[corner] = read_run(simulate(tree, corner, corner, COLD, 1), searched=True)
    return {"length": length, "corners": corners}


def columns_part(base):
    tree = copy_tree(f"columns{COLUMNS}", base)
    if run([sys.executable, "benches/write_deck.py", "--columns", str(COLUMNS)], tree,
           tree / "build" / "write_deck.out") != 0:
        raise StudyError(f"write_deck.py --columns {COLUMNS} failed in {tree}")
    build(tree, "layouts", "netlists", "extracted")
    runs = {}
    for corner, search in (("ss", 0), ("ss", 1), ("ff", 0)):
        log = simulate(tree, f"{corner}_search{search}", corner, COLD, search)
        runs[f"{corner} {search}"] = read_run(log, searched=bool(search))
    return {"columns": COLUMNS, "runs": runs}


def junction_part(base):
    tree = copy_tree("junction", base)
    deck = tree / "benches" / "write.sp"
    deck.write_text(junction_deck(deck.read_text()))
    build(tree, "netlists")
    corners = {}
    for corner in ("ss", "ff"):
        log = simulate(tree, corner, corner, HOT, 0, schematic=True)
        found = read_run(log, searched=False)
        if "error" in found:
            raise StudyError(f"{corner} {HOT} C: {found['error']}")
        table = log.with_name(WAVEFORMS)
        if not table.is_file():
            raise StudyError(f"{table} is missing; see {log}")
        corners[corner] = found | {"rows": junction_figures(table.read_text(), found["droop_mv"])}
    return {"corners": corners}


def run_part(base, part):
    kind, *argument = part
    if kind == "sweep":
        result = sweep_part(base, *argument)
        name = f"sweep_L{argument[0]:.2f}"
    elif kind == "columns":
        result, name = columns_part(base), "columns"
    else:
        result, name = junction_part(base), "junction"
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}.json").write_text(json.dumps(result | {"commit": base}, indent=1))
    print(f"boost study: {name} done", flush=True)


# report

def table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(x).ljust(w) for x, w in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def cells(found, fields):
    return [f"{value:{form}}" if name in found else "no write" for name, form in fields for value in
            found.get(name, [None, None])]


def load(name):
    path = RESULTS / f"{name}.json"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run the study before --report")
    return json.loads(path.read_text())


def paragraph(*sentences):
    """Sentences filled to 100 columns, never breaking inside an inline literal."""
    text = re.sub(r"``[^`]+``", lambda match: match.group(0).replace(" ", "\0"), " ".join(sentences))
    return textwrap.fill(text, width=100, break_on_hyphens=False).replace("\0", " ")


def quoted(errors):
    return ", ".join(f"\"{error}\"" for error in errors)


def report():
    sweep = {f"{length:.2f}": load(f"sweep_L{length:.2f}") for length in LENGTHS}
    columns, junction = load("columns"), load("junction")
    commits = {result["commit"] for result in [*sweep.values(), columns, junction]}
    if len(commits) != 1:
        raise StudyError(f"the kept results come from {len(commits)} commits; rerun the study")
    base = commits.pop()[:7]
    cold = {corner: sweep[f"{NOMINAL:.2f}"]["corners"][corner]["vdd"] for corner in ("ss", "ff")}
    hot = {corner: found["vdd"] for corner, found in junction["corners"].items()}

    # CB sweep
    fields = [("wl_boost", ".3f"), ("trip_margin_mv", ".0f"), ("max_gate_v", ".3f"), ("droop_mv", ".1f")]
    sweep_rows = [[length, corner, *cells(result["corners"][corner], fields)]
                  for length, result in sweep.items() for corner in ("ss", "ff")]
    boost_min, gate_max = limit("wl_boost", "min"), limit("write_gate_voltage", "max")
    trip_min = limit("write_trip", "min")
    chosen = leaves_margin({length: result["corners"] for length, result in sweep.items()}, boost_min, gate_max)
    if chosen:
        verdict = [f"CB lengths of {', '.join(f'{length:.2f}' for length in chosen)} um leave both margins."]
        tripping = [length for length in chosen
                    if min(sweep[f"{length:.2f}"]["corners"]["ss"]["trip_margin_mv"]) >= trip_min]
        verdict.append(f"Of these, {', '.join(f'{length:.2f}' for length in tripping) or 'none'} also hold"
                       f" the write_trip row's {trip_min:.0f} mV at ss -40 °C in both rows.")
    else:
        verdict = ["No CB length of the sweep leaves both margins."]
    errors = sorted({found["error"] for result in sweep.values() for found in result["corners"].values()
                     if "error" in found})

    # 16 columns
    short = [("wl_boost", ".3f"), ("max_gate_v", ".3f"), ("droop_mv", ".1f")]
    trip = [("trip_margin_mv", ".0f")]
    nominal = sweep[f"{NOMINAL:.2f}"]["corners"]
    column_rows = [["10", corner, "1", *cells(nominal[corner], short), *cells(nominal[corner], trip)]
                   for corner in ("ss", "ff")]
    for key, found in columns["runs"].items():
        corner, search = key.split()
        column_rows.append([str(columns["columns"]), corner, search, *cells(found, short),
                            *(cells(found, trip) if search == "1" else ["", ""])])
    stopped = {key: found["error"] for key, found in columns["runs"].items() if "error" in found}

    # MP's junction
    junction_rows = []
    for corner, found in junction["corners"].items():
        for row, share in zip(ROWS, found["rows"]):
            junction_rows.append([corner, str(row), f"{found['wl_boost'][row]:.3f}", f"{found['max_gate_v'][row]:.3f}",
                                  f"{1e9 * share['junction_max_a']:.2f}", f"{1e9 * share['bulk_max_a']:.2f}",
                                  f"{1e15 * share['junction_c']:.4f}", f"{1e15 * share['channel_c']:.2f}",
                                  f"{1e15 * share['capacitance_f']:.1f}", f"{found['droop_mv'][row]:.1f}",
                                  f"{share['junction_droop_mv']:.3f}"])
    shares = [share for found in junction["corners"].values() for share in found["rows"]]
    largest_current = max(share["junction_max_a"] for share in shares)
    largest_droop = max(share["junction_droop_mv"] for share in shares)

    blocks = [
        f".. Generated by benches/studies/boost_study.py on copies of commit {base}; rerun it rather than editing "
        "this section.",
        "Boost capacitor\n---------------",
        paragraph("The row driver ``rowdrv`` pulls WL to VDD through MP, releases it and kicks it above VDD",
                  "through CB, an sg13_lv_nmos whose gate is WL and whose source and drain are KICK.",
                  f"We swept CB's length at a width of {WIDTH:.2f} um. Each length was built in its own copy of",
                  f"commit {base} under ``build/boost_study/`` with the CB line of ``jabtile/sizes.toml`` changed,",
                  "by ``make layouts netlists extracted``. The write bench then ran through ``signoff sim`` on",
                  f"the extracted netlists at ss ({cold['ss']:.2f} V) and ff ({cold['ff']:.2f} V), both at {COLD} °C,",
                  "with the trip search on.",
                  "Rerun it with ``python3 benches/studies/boost_study.py -j 3`` from the project's root, or",
                  "rewrite this section from the results kept in ``build/boost_study/results/`` with ``--report``."),
        paragraph("Boost is the lowest WL level over VDD in the last nanosecond of the write pulse, as in the",
                  "wl_boost row, trip the smaller of the write-0 and write-1 trip margins,",
                  "gate the largest voltage between the gate and a channel terminal of any device in the driver",
                  "and the row, and droop the fall of WL from its peak to the end of the write pulse. Columns 0",
                  "and 1 are the row at 0 and the row at 1."),
        table(["CB L um", "Corner", "Boost 0", "Boost 1", "Trip mV 0", "Trip mV 1", "Gate V 0", "Gate V 1",
               "Droop mV 0", "Droop mV 1"], sweep_rows),
        paragraph(f"The boost must stay above {boost_min:.2f} at ss -40 °C for the row at 0, and the gate",
                  f"voltage below {gate_max:.2f} V at ff -40 °C for the row at 1.", *verdict),
    ]
    if errors:
        blocks.append(paragraph(
            "\"no write\" marks a figure that the run did not reach, because the bench stopped at its first",
            f"error ({quoted(errors)}). The boost and droop of such a run come from the bench's held, peak and",
            "end measures of WL in the write pulse, which ngspice prints before the bench checks the write."))
    blocks += [
        "Longer word line\n~~~~~~~~~~~~~~~~",
        paragraph(f"The next release drives {COLUMNS} columns from one driver. This copy of commit {base} has CB",
                  f"at L {NOMINAL:.2f} um and its write bench generated by ``benches/write_deck.py --columns",
                  f"{COLUMNS}``, which keeps a dummy at each end and the two searched cells at the far end. The",
                  f"10-column lines are the L {NOMINAL:.2f} um runs above."),
        table(["Columns", "Corner", "Search", "Boost 0", "Boost 1", "Gate V 0", "Gate V 1", "Droop mV 0",
               "Droop mV 1", "Trip mV 0", "Trip mV 1"], column_rows),
    ]
    if stopped:
        runs = " and ".join(f"{key.split()[0]} -40 °C with search={key.split()[1]}" for key in stopped)
        blocks.append(paragraph(f"The {COLUMNS}-column bench stopped at {runs} on its first error",
                                f"({quoted(sorted(set(stopped.values())))}), so the boost and droop of those",
                                "runs come from the held, peak and end measures as above."))
    blocks += [
        "MP's drain junction\n~~~~~~~~~~~~~~~~~~~",
        paragraph("While WL is above VDD, MP's drain is above its n-well and the junction conducts forward.",
                  f"This copy of commit {base} adds to the write bench the PSP figures of MP and MN. MP's drain",
                  "junction current is ``ijs`` plus ``ijd``, since MP's source and well are both VDD and PSP",
                  "names the two junctions after the ends it treats as source and drain. ``ibe`` is MP's bulk",
                  "current, ``ids`` its channel current and MN's ``ide`` its drain current. It ran on the",
                  f"schematic at ss ({hot['ss']:.2f} V) and ff ({hot['ff']:.2f} V) at {HOT} °C with search=0.",
                  "We take WL's capacitance",
                  "as the charge that leaves WL through MP and MN from its peak to the end of the write pulse",
                  "over the droop, so the junction's share of the droop is the droop scaled by its part of that",
                  "charge. Currents are in nA and charges in fC. The schematic has no wiring on WL, so its",
                  "boost and gate voltage run well above those of the extracted row."),
        table(["Corner", "Row", "Boost", "Gate V", "Junction peak", "ibe peak", "Junction charge",
               "MP channel charge", "WL cap fF", "Droop mV", "Junction share mV"], junction_rows),
        paragraph(f"The junction carries at most {1e9 * largest_current:.1f} nA and takes at most",
                  f"{largest_droop:.2f} mV of the droop. The rest of the charge leaves through MP's channel,",
                  "whose gate is held at VDD while its drain is above it."),
    ]
    OUT.write_text(rst_section.replace(OUT.read_text(), "boost study", "\n\n".join(blocks)))
    print(f"wrote {OUT}")


def main():
    _, arguments = study_arguments("boost study of the row driver", PARTS, MAX_JOBS, "the section")

    try:
        if not arguments.report:
            chosen = arguments.parts or PARTS
            parts = [("columns",)] if "columns" in chosen else []
            parts += [("junction",)] if "junction" in chosen else []
            parts += [("sweep", length) for length in LENGTHS] if "sweep" in chosen else []
            base = commit()
            with ThreadPoolExecutor(arguments.jobs) as pool:
                for done in [pool.submit(run_part, base, part) for part in parts]:
                    done.result()
        report()
    except StudyError as error:
        raise SystemExit(f"boost study: {error}")


if __name__ == "__main__":
    main()
