#!/usr/bin/env python3
"""Read window of the extracted column8: the bitlines at ISO's fall against ISO's time, by corner.

Run from the project's root after `make` as `python3 benches/studies/read_study.py -j 3`. Every
ngspice run has a folder of its own under build/read_study/, the results are kept in
build/read_study/results/, and doc/read_study.rst is written from them. `--report` rewrites it from
the kept results without simulating.
"""

import csv
import hashlib
import json
import statistics
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# the tree's own package, whichever checkout the installed one points at
sys.path.insert(0, str(ROOT))

from jabtile import sizes, sizing  # noqa: E402
from checkout import arguments as study_arguments  # noqa: E402
from jabtile.sizing import CASES, CM_MAX_V, ISO_TIMES_S, Corner, Read, SizingError  # noqa: E402

STUDY = Path("build") / "read_study"
RESULTS = STUDY / "results"
OUT = Path("doc") / "read_study.rst"
CONFIG = Path("signoff") / "array8x8.toml"
COMMAND = "python3 benches/studies/read_study.py -j 3"
MAX_JOBS = 3

POINTS = (("ss", -40.0), ("ss", 125.0), ("ff", -40.0), ("tt", 25.0))
# the C-only extraction is compared at the fastest corner, where the wiring's resistance weighs most
C_ONLY_POINT = ("ff", -40.0)
# the hand check of RBL's slope runs at tt, from 0.1 to 0.3 V, with MDR's current at the middle level
SLOPE_POINT = ("tt", 25.0)
SLOPE_FROM_V, SLOPE_TO_V = 0.1, 0.3
SLOPE_AGREEMENT = 0.15

PARTS = ("load", "held", "sweep", "c_only", "current")


class StudyError(Exception):
    pass


def point(process, temp):
    """The corner of the limits file for a process, at another temperature."""
    found = [c for c in sizing.corners() if c.process == process]
    if len(found) != 1:
        raise StudyError(f"the limits file has {len(found)} corners of process {process}")
    return Corner(f"{process}_{temp:g}", process, found[0].vdd, temp)


def name(where):
    return f"{where.process} {where.temp:g} °C"


# runs

def netlist(variant):
    """One extraction, checked against sizes.toml, and its digest."""
    size_of = sizing.as_given(sizes.load("pr9t"))
    source = sizing.COLUMN if variant == "rc" else STUDY / "c_only" / "extracted" / "column8.spice"
    text = sizing.column_netlist(size_of["MDR"], size_of, source)
    return text, hashlib.sha1(text.encode()).hexdigest()[:12]


def stored(value, others):
    return [value if row == sizing.SELECTED_ROW else others for row in range(sizing.ROWS)]


def load_run(variant, where, text):
    folder = STUDY / variant / "load" / where.name
    columns, cpu = sizing.column_run(folder, sizing.column_deck(where, text, "charge"),
                                     sizing.CHARGE_PROBES.values())
    rbl, ref = sizing.load(columns, str(folder))
    return {"corner": where.name, "rbl_f": rbl, "ref_f": ref, "cpu_s": cpu}


def read_run(variant, where, text, value, others, iso_s=None):
    """One read; with iso_s None ISO stays high, otherwise ISO falls then and SAE follows."""
    tag = "held" if iso_s is None else f"iso{iso_s * 1e12:04.0f}"
    folder = STUDY / variant / where.name / f"read{value}_others{others}" / tag
    if iso_s is None:
        deck = sizing.column_deck(where, text, "read", others, value)
        span = sizing.SELECT_S + sizing.HELD_SPAN_S
    else:
        sae = sizing.SAE_DELAY_S[where.process]
        span = sizing.SELECT_S + iso_s + sae + sizing.LATCH_SPAN_S[where.process]
        deck = sizing.column_deck(where, text, "read", others, value, iso_s, sae, span)
    columns, cpu = sizing.column_run(folder, deck, sizing.READ_PROBES.values())
    read = sizing.read_from(columns, where.vdd, value, others, stored(value, others), str(folder))
    found = {"corner": where.name, "read": asdict(read), "cpu_s": cpu, "span_s": span}
    if iso_s is None:
        found["held"] = [[r.iso_s, r.rbl, r.ref]
                         for r in sizing.held_reads(columns, where.vdd, value, others, ISO_TIMES_S, str(folder))]
        if value == 1:
            found["slope_v_per_s"] = sizing.slope(columns, SLOPE_FROM_V, SLOPE_TO_V, str(folder))
    return found


def current_run(where):
    size_of = sizing.as_given(sizes.load("pr9t"))
    level = 0.5 * (SLOPE_FROM_V + SLOPE_TO_V)
    current = sizing.read_current(where, size_of, [size_of["MDR"]], "slope", level, STUDY / "current")[0]
    return {"corner": where.name, "rbl_v": level, "current_a": current}


def c_only_extraction():
    """column8 extracted with capacitance only, from a copy of the configuration, into the study's folder."""
    folder = STUDY / "c_only"
    text = CONFIG.read_text()
    entry = '[[cell]]\nname = "column8"\nparasitics = "rc"\n'
    if text.count(entry) != 1:
        raise StudyError(f"{CONFIG} needs one entry {entry!r} to copy with C only")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "array8x8.toml"
    copy.write_text(text.replace(entry, entry.replace('"rc"', '"c"')))
    command = ["signoff", "extract", str(copy), "column8", "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    (folder / "extract.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"{' '.join(command)} failed; see {folder / 'extract.out'}")


def jobs_of(part):
    """(function, arguments) for every run of one part; each loop runs over a fixed list."""
    points = [point(*p) for p in POINTS]
    if part == "c_only":
        c_only_extraction()
        text, _ = netlist("c")
        where = point(*C_ONLY_POINT)
        return [(read_run, ("c", where, text, value, others, iso)) for value, others in CASES for iso in ISO_TIMES_S]
    if part == "current":
        return [(current_run, (point(*SLOPE_POINT),))]
    text, _ = netlist("rc")
    if part == "load":
        return [(load_run, ("rc", where, text)) for where in points]
    if part == "held":
        return [(read_run, ("rc", where, text, value, others)) for where in points for value, others in CASES]
    return [(read_run, ("rc", where, text, value, others, iso)) for where in points
            for value, others in CASES for iso in ISO_TIMES_S]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True, check=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def run_part(part, jobs):
    work = jobs_of(part)
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in work]
        results = [future.result() for future in futures]
    mdr = sizes.load("pr9t")["MDR"]
    record = {"part": part, "netlist": netlist("c" if part == "c_only" else "rc")[1], "commit": commit(),
              "mdr": {"w_um": mdr.w_um, "l_um": mdr.l_um}, "runs": results}
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{part}.json").write_text(json.dumps(record, indent=1))
    print(f"read study: {part} done, {len(results)} runs", flush=True)


# report

def kept(part):
    path = RESULTS / f"{part}.json"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run the study before --report")
    return json.loads(path.read_text())


def reads_of(record):
    """The kept reads by corner name."""
    found = {}
    for entry in record["runs"]:
        found.setdefault(entry["corner"], []).append(Read(**entry["read"]))
    return found


def table(head, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(str(x).ljust(w) for x, w in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def paragraph(*sentences):
    """Sentences filled to 100 columns, never breaking inside an inline literal."""
    pieces = " ".join(sentences).replace(" %", "\0%").split("``")
    marked = [piece.replace(" ", "\0") if index % 2 else piece for index, piece in enumerate(pieces)]
    return textwrap.fill("``".join(marked), width=100, break_on_hyphens=False).replace("\0", " ")


def ps(seconds):
    return f"{seconds * 1e12:.0f}"


def mv(volts):
    text = f"{volts * 1e3:.1f}"
    return "0.0" if text == "-0.0" else text


def spread(values):
    return f"{mv(min(values))} to {mv(max(values))}"


def ps_key(moment):
    return round(moment * 1e12)


def window_row(where, reads, need):
    """A corner's window: its edges, what sets them, DOUT with ISO at the opening, and any read that failed."""
    window = sizing.read_window(reads, need, CM_MAX_V)
    if window is None:
        return window, [name(where), f"{where.vdd:.2f}", "none", "", "", "", "", "", ""]
    opens = ("≤ " if "first ISO" in window.start_limit else "") + ps(window.start_s)
    closes = ("≥ " if "last ISO" in window.end_limit else "") + ps(window.end_s)
    width = ("≥ " if "ISO time sampled" in window.start_limit + window.end_limit else "") + ps(window.width_s)
    try:
        dout = ps(sizing.dout_at(reads, window.start_s))
    except SizingError:
        dout = "a read failed"
    failed = [(moment, read) for moment, group in sizing.by_iso_time(reads) for read in group
              if window.start_s <= moment <= window.end_s and read.dout_s is None]
    first = {}
    for moment, read in failed:
        first.setdefault(read.value, moment)
    failures = ", ".join(f"read {value} from {ps(moment)} ps" for value, moment in sorted(first.items()))
    return window, [name(where), f"{where.vdd:.2f}", opens, closes, width, window.start_limit, window.end_limit,
                    dout, failures or "none"]


def sweep_rows(reads):
    rows = []
    for moment, group in sizing.by_iso_time(reads):
        by_case = {read.case: read for read in group}
        worst = {value: min(r.differential for r in group if r.value == value) for value in (0, 1)}
        ratios = [r.ratio for r in group if r.value == 1 and r.ratio is not None]
        dout = sizing.latest_dout(group)
        rows.append([ps(moment), *(f"{mv(by_case[case].rbl)} / {mv(by_case[case].ref)}" for case in CASES),
                     mv(worst[0]), mv(worst[1]), mv(max(r.common_mode for r in group)),
                     f"{min(ratios):.3f}" if ratios else "", "failed" if dout is None else ps(dout)])
    return rows


def held_rows(held, sweep, points):
    """The gap between the differential at ISO's fall and the held transient's at that time, by corner and
    value, and the gaps of all corners by value."""
    rows, every = [], {0: [], 1: []}
    for where in points:
        real = {(r.case, ps_key(r.iso_s)): r for r in sweep[where.name]}
        gaps = {0: [], 1: []}
        for entry in held["runs"]:
            if entry["corner"] != where.name:
                continue
            read = Read(**entry["read"])
            for moment, rbl, ref in entry["held"]:
                found = real.get((read.case, ps_key(moment)))
                if found is None:
                    raise StudyError(f"the sweep has no {sizing.case_name(read.case)} at ISO {ps(moment)} ps")
                differential = rbl - ref if read.value else ref - rbl
                gaps[read.value].append(found.differential - differential)
        rows.append([name(where), spread(gaps[0]), spread(gaps[1])])
        for value in (0, 1):
            every[value] += gaps[value]
    return rows, every


def start_rows(held, points):
    rows = []
    for where in points:
        reads = [Read(**e["read"]) for e in held["runs"] if e["corner"] == where.name]
        if not reads:
            raise StudyError(f"the held runs hold nothing at {name(where)}")
        rows.append([name(where), *(spread([getattr(r, field) for r in reads])
                                    for field in ("pre_rbl", "pre_ref", "start_rbl", "start_ref"))])
    return rows


def cpu_row(label, runs):
    cpu = [e["cpu_s"] for e in runs]
    span = [e["span_s"] for e in runs]
    return [label, f"{min(span) * 1e9:.2f} to {max(span) * 1e9:.2f}", f"{statistics.median(cpu):.2f}",
            f"{min(cpu):.2f} to {max(cpu):.2f}"]


def window_words(window):
    return "empty" if window is None else f"{ps(window.start_s)} to {ps(window.end_s)} ps"


def report():
    need = sizing.need()
    points = [point(*p) for p in POINTS]
    loads, held, sweep, c_only, current = (kept(part) for part in PARTS)
    if len({held["netlist"], sweep["netlist"], loads["netlist"]}) != 1:
        raise StudyError("the kept load, held and sweep results come from different extractions; rerun them")
    mdr = sweep["mdr"]
    sweep_reads = reads_of(sweep)
    windows, window_rows = {}, []
    for where in points:
        if where.name not in sweep_reads:
            raise StudyError(f"the sweep holds no reads at {name(where)}")
        windows[where.name], row = window_row(where, sweep_reads[where.name], need)
        window_rows.append(row)

    # RBL's slope by hand
    tt = point(*SLOPE_POINT)
    slopes = [e["slope_v_per_s"] for e in held["runs"] if e["corner"] == tt.name and "slope_v_per_s" in e]
    rbl_load = [e["rbl_f"] for e in loads["runs"] if e["corner"] == tt.name]
    if not slopes or len(rbl_load) != 1:
        raise StudyError(f"the kept runs hold no slope or no load at {name(tt)}")
    by_hand = current["runs"][0]["current_a"] / rbl_load[0]
    for measured in slopes:
        if abs(measured / by_hand - 1) > SLOPE_AGREEMENT:
            raise StudyError(f"RBL rises at {measured * 1e-9:.3f} V/ns at {name(tt)} against "
                             f"{by_hand * 1e-9:.3f} V/ns from MDR's current over RBL's load")

    # RC against C only
    c_where = point(*C_ONLY_POINT)
    c_reads = reads_of(c_only)[c_where.name]
    rc = {(r.case, ps_key(r.iso_s)): r for r in sweep_reads[c_where.name]}
    rc_window = windows[c_where.name]
    gaps, inside = {0: [], 1: []}, {0: [], 1: []}
    for read in c_reads:
        gap = read.differential - rc[(read.case, ps_key(read.iso_s))].differential
        gaps[read.value].append(gap)
        if rc_window is not None and rc_window.start_s <= read.iso_s <= rc_window.end_s:
            inside[read.value].append(gap)
    if not inside[0] or not inside[1]:
        raise StudyError(f"no ISO time of the sweep lies inside the RC window at {name(c_where)}")
    c_window = sizing.read_window(c_reads, need, CM_MAX_V)

    gap_rows, held_gaps = held_rows(held, sweep_reads, points)
    cpu_rows = [cpu_row(name(where), [e for e in sweep["runs"] if e["corner"] == where.name]) for where in points]
    cpu_rows.append(cpu_row(f"{name(c_where)}, C only", c_only["runs"]))
    cpu_rows += [cpu_row(f"{name(where)}, ISO held", [e for e in held["runs"] if e["corner"] == where.name])
                 for where in points]
    load_rows = [[name(where), f"{e['rbl_f'] * 1e15:.2f}", f"{e['ref_f'] * 1e15:.2f}", f"{e['ref_f'] / e['rbl_f']:.3f}"]
                 for where in points for e in loads["runs"] if e["corner"] == where.name]
    sweep_head = ["ISO (ps)", "0, 0 (mV)", "0, 1 (mV)", "1, 0 (mV)", "1, 1 (mV)", "Least 0 (mV)", "Least 1 (mV)",
                  "CM (mV)", "REF / RBL", "DOUT (ps)"]

    blocks = [
        f".. Generated by ``{COMMAND}`` from the results in ``build/read_study/results/``; rerun it rather "
        "than editing this file.",
        "Read window of the extracted column\n===================================",
        paragraph(
            "The column ``column8`` reads one of its eight ``pr9t`` cells onto RBL while the selected row's",
            "reference device charges REF at half that rate. The sense amplifier samples both lines through its",
            "isolation devices while ISO is high and holds them when ISO falls, and SAE then fires the latch.",
            "This study finds at each corner the range of times for ISO's fall in which both reads keep the",
            "differential that the swing rows need and a common mode that the input pair can take.",
            f"Its figures come from ``{COMMAND}`` on ``build/extracted/column8.spice`` (Magic's RC extraction,",
            f"digest {sweep['netlist']}) at commit {sweep['commit']}, with MDR and the references at",
            f"W {mdr['w_um']:g} um, L {mdr['l_um']:g} um."),
        "Method\n------",
        paragraph(
            "Every run holds WL and WLPU low and WLPD high in all rows, and WR and DIN low. PRE falls at",
            f"{sizing.PRE_FALL_S * 1e9:g} ns and the selected row's VVSS rises one tick of the read cycle later,",
            f"at {sizing.SELECT_S * 1e9:g} ns, both with edges of {sizing.EDGE_S * 1e12:.0f} ps. We read row",
            f"{sizing.SELECTED_ROW}, the farthest from the sense amplifier, with the seven other cells all at 0 or",
            f"all at 1. ISO falls in the same edge time {ps(ISO_TIMES_S[0])} to {ps(ISO_TIMES_S[-1])} ps after",
            f"the selected VVSS passes 50 %, in steps of {ps(sizing.ISO_STEP_S)} ps, and SAE rises",
            f"{ps(sizing.SAE_DELAY_S['ss'])} ps later at ss, {ps(sizing.SAE_DELAY_S['tt'])} ps at tt and",
            f"{ps(sizing.SAE_DELAY_S['ff'])} ps at ff, as the buffer chain would fire it. Every time is taken at",
            "a signal's 50 % point and counted from the selected VVSS at 50 %. The models are the kit's sections",
            "of ``cornerMOSlv.lib`` without mismatch, at the supply of each corner in",
            "``signoff/array8x8.limits.toml``. Each ngspice run has one thread and a folder of its own, and",
            "three run at a time."),
        paragraph(
            "A single transient with ISO held high gives the lines at every candidate time up to the start of",
            "ISO's edge, since nothing before it depends on when ISO falls. It does not give them at ISO's fall.",
            "While ISO falls, the isolation devices release their channel charge onto both lines, and RBL, with",
            "half REF's capacitance, drops about twice as far. The table compares the differential at ISO's fall",
            "in each ISO time's own run with the held transient's at the same time. It costs read 1 up to",
            f"{mv(-min(held_gaps[1]))} mV and gives read 0 up to {mv(max(held_gaps[0]))} mV, so every ISO time",
            "has its own transient."),
        table(["Corner", "Own run less held, read 0 (mV)", "Read 1 (mV)"], gap_rows),
        paragraph(
            "A read keeps its margin when the differential in the direction of the value read, REF less RBL",
            f"reading 0 and RBL less REF reading 1, is at least {mv(need)} mV at ISO's fall and the two lines'",
            f"common mode is at most {CM_MAX_V:.1f} V. The differential is the three-sigma offset of the",
            f"``sense_offset`` rows, {mv(sizing.OFFSET_V)} mV at ff, plus the swing rows' minimum. The window",
            "holds every ISO time at which all four reads keep their margins. Between two sampled times each",
            "margin is taken as linear."),
        "Window\n------",
        paragraph(
            "DOUT is the latest of the four reads with ISO at the window's opening, interpolated between the",
            "two sampled times around it, and counted from the selected VVSS at 50 %. DOUT is valid where it last",
            "crosses half the supply toward the value read. The last column names any read inside the window",
            "that did not give its value on DOUT by the end of its run. A window that reaches the first or",
            "last sampled time may reach further."),
        table(["Corner", "VDD (V)", "Opens (ps)", "Closes (ps)", "Width (ps)", "Opening set by", "Closing set by",
               "DOUT (ps)", "Failed reads in the window"], window_rows),
        "Levels before the read\n----------------------",
        paragraph(
            "PRE's fall pulls both lines below VSS through the pre-discharge devices' gate overlap, and REF,",
            "with twice RBL's capacitance, moves about half as far. The selected VVSS then kicks both lines",
            "through the selected cell's MDR and the selected reference. The ranges are over the four reads,",
            "at PRE's 50 % point and at the selected VVSS's."),
        table(["Corner", "RBL at PRE's fall (mV)", "REF (mV)", "RBL at the read's start (mV)", "REF (mV)"],
              start_rows(held, points)),
        "Load and slope\n--------------",
        paragraph(
            f"The lines' capacitance comes from {sizing.CHARGE_A * 1e6:g} uA into each with PRE low, ISO",
            f"high and every row unselected, four cells at 1 and four at 0, from {sizing.CHARGE_FROM_V:g} to",
            f"{sizing.CHARGE_TO_V:g} V."),
        table(["Corner", "RBL (fF)", "REF (fF)", "REF over RBL"], load_rows),
        paragraph(
            f"As a check by hand, MDR's current at {name(tt)} with RBL at {current['runs'][0]['rbl_v']:g} V,",
            f"{current['runs'][0]['current_a'] * 1e6:.3f} uA from ``.op`` of the cell, over RBL's load there",
            f"gives {by_hand * 1e-9:.3f} V/ns. With ISO held high, reading 1 raises RBL from {SLOPE_FROM_V:g} to",
            f"{SLOPE_TO_V:g} V at {' and '.join(f'{s * 1e-9:.3f}' for s in slopes)} V/ns, with the seven others",
            f"at 0 and at 1. The study stops if they differ by more than {SLOPE_AGREEMENT:.0%}."),
        "RC against C only\n-----------------",
        paragraph(
            f"At {name(c_where)} the sweep ran again on ``column8`` extracted with capacitance only, by",
            "``signoff extract`` on a copy of ``signoff/array8x8.toml`` whose column8 entry has",
            f"``parasitics = \"c\"`` (digest {c_only['netlist']}). At the ISO times inside the RC window, with",
            f"both patterns of the other cells, the C-only differential less the RC one runs from",
            f"{spread(inside[0])} mV reading 0 and from {spread(inside[1])} mV reading 1. Over the whole sweep it",
            f"runs from {spread(gaps[0])} mV and from {spread(gaps[1])} mV, the largest gaps where the lines",
            f"have passed the window. The C-only window is {window_words(c_window)}, against",
            f"{window_words(rc_window)} with RC."),
        "Processor time\n--------------",
        paragraph(
            "Each read is one transient at one thread, from the start to SAE's rise plus",
            f"{sizing.LATCH_SPAN_S['ss'] * 1e9:g} ns at ss and {sizing.LATCH_SPAN_S['tt'] * 1e9:g} ns elsewhere.",
            "The times are the ngspice process's own processor time, user and system, with three runs at a",
            f"time. A transient with ISO held ends {sizing.HELD_SPAN_S * 1e9:g} ns after the selected VVSS."),
        table(["Runs", "Simulated (ns)", "Median (s)", "Range (s)"], cpu_rows),
        "Sweep by corner\n---------------",
        paragraph(
            "Each row is one ISO time. A column headed a, b holds RBL / REF at ISO's fall reading a with the",
            "seven other cells at b. The least differentials and the largest common mode are over the other",
            "cells' two patterns, the ratio is the least REF over RBL reading 1, and DOUT is the latest of the",
            "four reads, or failed where one of them did not give its value."),
    ]
    for where in points:
        title = f"{name(where)}, {where.vdd:.2f} V"
        blocks += [f"{title}\n{'~' * len(title)}", table(sweep_head, sweep_rows(sweep_reads[where.name]))]
    OUT.write_text("\n\n".join(blocks) + "\n")
    write_csv(sweep_reads, c_reads, c_where)
    print(f"wrote {OUT}")


def write_csv(sweep_reads, c_reads, c_where):
    """Every read's figures, for plots."""
    path = STUDY / "reads.csv"
    rows = [("rc", corner, r) for corner, reads in sweep_reads.items() for r in reads]
    rows += [("c", c_where.name, r) for r in c_reads]
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["extraction", "corner", "value", "others", "iso_ps", "rbl_mv", "ref_mv", "differential_mv",
                         "common_mode_mv", "ratio", "held_inr_mv", "held_inf_mv", "dout_ps"])
        for extraction, corner, r in rows:
            writer.writerow([extraction, corner, r.value, r.others, ps(r.iso_s), mv(r.rbl), mv(r.ref),
                             mv(r.differential), mv(r.common_mode), "" if r.ratio is None else f"{r.ratio:.4f}",
                             mv(r.held_inr), mv(r.held_inf), "" if r.dout_s is None else ps(r.dout_s)])


def main():
    parser, arguments = study_arguments("read window of the extracted column", PARTS, MAX_JOBS, "the document")
    if Path.cwd().resolve() != ROOT:
        parser.error(f"run it from the project's root, {ROOT}")
    try:
        if not arguments.report:
            for part in arguments.parts or PARTS:
                run_part(part, arguments.jobs)
        report()
    except (StudyError, SizingError) as error:
        raise SystemExit(f"read study: {error}")


if __name__ == "__main__":
    main()
