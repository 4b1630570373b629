#!/usr/bin/env python3
"""Replica timing: ISO's fall and SAE's rise against the read study's window, by variant and corner."""

import hashlib
import json
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
# the tree's own package, whichever checkout the installed one points at
sys.path.insert(0, str(ROOT))

from jabtile import netlists, rules, sizes, sizing  # noqa: E402
from checkout import arguments as study_arguments  # noqa: E402
from jabtile.sizing import CM_MAX_V, Read, SizingError  # noqa: E402
from read_study import POINTS, commit, mv, name, paragraph, point, ps, reads_of, table  # noqa: E402
from read_study import RESULTS as READ_RESULTS  # noqa: E402

STUDY = Path("build") / "replica_sweep"
RESULTS = STUDY / "results"
OUT = Path("doc") / "replica_sweep.rst"
ROW_DRIVER = Path("build") / "extracted" / "rowdrv.spice"
COMMAND = "python3 benches/studies/replica_sweep.py -j 3"
MAX_JOBS = 3

# read 1 with the others at 1 and at 0, read 0 with them at 1
CASES = ((1, 1), (1, 0), (0, 1))
# the run ends this long after the selected VVSS, past DOUT at ss with the slowest buffer
SPAN_S = 3.0e-9

# the other seven columns of the array, from benches/studies/column_load.sp at tt
ISO_LOAD_F = 16.8e-15
SAE_LOAD_F = 62.4e-15
SELECT_LOAD_F = 19.2e-15


class StudyError(Exception):
    pass


def pmos(w, l, fingers=1):
    return rules.check("sg13_lv_pmos", w, l, fingers)


def nmos(w, l, fingers=1):
    return rules.check("sg13_lv_nmos", w, l, fingers)


BALANCED_BUFFER = {"DRIVE1_N": nmos(0.5, 0.13), "DRIVE2_P": pmos(3.0, 0.13, 2), "DRIVE3_P": pmos(8.0, 0.13, 4),
                   "DRIVE3_N": nmos(4.0, 0.13)}

# name to (its design, the [replica] entries it replaces)
VARIANTS = {
    "A": ("Buffer with P twice as wide as N in every stage, large CLINE",
          {**BALANCED_BUFFER, "CLINE": pmos(1.0, 0.5)}),
    "B": ("A with CLINE at the minimum size", {**BALANCED_BUFFER, "CLINE": pmos(0.3, 0.13)}),
    "C": ("B with a stronger pull-down and a weaker pull-up in the detector",
          {**BALANCED_BUFFER, "CLINE": pmos(0.3, 0.13), "DETECT_P": pmos(0.3, 0.13), "DETECT_N": nmos(3.0, 0.13)}),
    "D": ("Buffer skewed toward SAE's rise, smaller CLINE", {"CLINE": pmos(0.45, 0.5)}),
    "E": ("D with a wider CLINE", {"CLINE": pmos(0.6, 0.5)}),
    "chosen": ("The table as it stands", {}),
}


# replica sizes

def replica_sizes(overrides, table=None, mdr=None):
    """The [replica] table with some of its entries replaced, and MDR from [pr9t] as the template needs."""
    size_of = dict(sizes.load("replica") if table is None else table)
    unknown = sorted(set(overrides) - set(size_of))
    if unknown:
        raise StudyError(f"{', '.join(unknown)} is no entry of the [replica] table")
    size_of.update(overrides)
    size_of["MDR"] = sizes.load("pr9t")["MDR"] if mdr is None else mdr
    return size_of


def replica(variant):
    """The replica schematic of one variant and its digest."""
    text = netlists.render("replica", replica_sizes(VARIANTS[variant][1]))
    return text, digest(text)


def digest(text):
    return hashlib.sha1(text.encode()).hexdigest()[:12]


def row_driver():
    if not ROW_DRIVER.is_file():
        raise StudyError(f"{ROW_DRIVER} is missing; run `make`")
    text = ROW_DRIVER.read_text()
    return text, digest(text)


def size_words(size):
    fingers = f" in {size.fingers} fingers" if size.fingers > 1 else ""
    return f"W {size.w_um:g} L {size.l_um:g}{fingers}"


def size_table(table):
    """The entries that any variant replaces, with the table's size and each variant's."""
    replaced = []
    for _, overrides in VARIANTS.values():
        replaced += [entry for entry in overrides if entry not in replaced]
    changed = {variant: overrides for variant, (_, overrides) in VARIANTS.items() if overrides}
    rows = [[entry, size_words(table[entry]),
             *(size_words(overrides[entry]) if entry in overrides else "" for overrides in changed.values())]
            for entry in replaced]
    return ["Entry", "Table", *changed], rows


# runs

def deck(where, column, driver, cell, value, others):
    """One read of row 7 through the extracted row driver, with ISO and SAE from the replica."""
    stored = [value if row == sizing.SELECTED_ROW else others for row in range(sizing.ROWS)]
    quiet = " ".join("0 0 vdd 0" for _ in range(sizing.SELECTED_ROW))
    held = [f"v({sizing.cell_node(row, 'q')})={'{vdd}' if bit else 0} "
            f"v({sizing.cell_node(row, 'qb')})={0 if bit else '{vdd}'}" for row, bit in enumerate(stored)]
    probes = list(sizing.READ_PROBES.values()) + [f"v({sizing.cell_node(row, 'q')})" for row in range(sizing.ROWS)]
    row = sizing.SELECTED_ROW
    lines = [
        f"* replica sweep, read {value} with the others at {others}, {where.process} {where.temp:g} C",
        f".lib {sizing.models()} mos_{where.process}",
        f".temp {where.temp:g}",
        f".param vdd={where.vdd:g}",
        ".options klu",
        column.rstrip(),
        driver.rstrip(),
        cell.rstrip(),
        "Vdd vdd 0 {vdd}",
        "Vsel sel 0 {vdd}",
        "Vwr wr 0 0",
        "Vpg pg 0 0",
        "Vdin din 0 0",
        sizing.edge("pre", "pre", sizing.PRE_FALL_S, False),
        sizing.edge("rd", "rd", sizing.SELECT_S, True),
        sizing.edge("sen", "sen", sizing.SELECT_S, True),
        f"Xrow sel wr pg rd wl{row} wlpu{row} wlpd{row} vvss{row} vdd 0 rowdrv",
        "Xrep sen iso sae vdd 0 replica",
        f"Xcol {quiet} wl{row} wlpu{row} wlpd{row} vvss{row} pre pg din iso sae dout vdd 0 column8",
        "* the other seven columns",
        f"Ciso iso 0 {ISO_LOAD_F:g}",
        f"Csae sae 0 {SAE_LOAD_F:g}",
        f"Cselect vvss{row} 0 {SELECT_LOAD_F:g}",
        f".ic {' '.join(held)}",
        # DOUT starts at the other value, so that the read gives it an edge
        f".ic v(dout)={0 if value else '{vdd}'} v(xcol.xsense_dout_n)={'{vdd}' if value else 0}",
        ".control",
        sizing.ONE_THREAD,
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {sizing.STEP_S:g} {sizing.SELECT_S + SPAN_S:.6g}",
        f"wrdata {sizing.WAVES} {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Run:
    """One read, SAE's rise after ISO's fall, and the 10 to 90 % edges of the selected VVSS and ISO, in s."""
    read: Read
    sae_s: float
    select_edge_s: float
    iso_edge_s: float


def edge_s(time, wave, vdd, rising, after=None, what="the waveform"):
    low = sizing.crossing(time, wave, 0.1 * vdd, rising, after, what=what)
    high = sizing.crossing(time, wave, 0.9 * vdd, rising, after, what=what)
    return abs(high - low)


def timing(columns, vdd, value, others, where="the read"):
    stored = [value if row == sizing.SELECTED_ROW else others for row in range(sizing.ROWS)]
    read = sizing.read_from(columns, vdd, value, others, stored, where)
    if read.iso_s is None:
        raise StudyError(f"{where}: ISO never fell")
    time = columns["time"]
    select_wave, iso_wave = columns[sizing.READ_PROBES["select"]], columns[sizing.READ_PROBES["iso"]]
    select = sizing.crossing(time, select_wave, vdd / 2, True, what=f"{where}: the selected VVSS")
    iso = select + read.iso_s
    sae = sizing.crossing(time, columns[sizing.READ_PROBES["sae"]], vdd / 2, True, iso, what=f"{where}: SAE")
    select_edge = edge_s(time, select_wave, vdd, True, what=f"{where}: the selected VVSS")
    # ISO's edge is sought from SEN's rise on, past any settling at the start of the run
    iso_edge = edge_s(time, iso_wave, vdd, False, sizing.SELECT_S - sizing.EDGE_S, f"{where}: ISO")
    return Run(read, sae - iso, select_edge, iso_edge)


def read_run(variant, where, column, driver, cell, value, others):
    folder = STUDY / variant / where.name / f"read{value}_others{others}"
    columns, cpu = sizing.column_run(folder, deck(where, column, driver, cell, value, others),
                                     sizing.READ_PROBES.values())
    run = timing(columns, where.vdd, value, others, str(folder))
    return {"corner": where.name, "read": asdict(run.read), "sae_s": run.sae_s,
            "select_edge_s": run.select_edge_s, "iso_edge_s": run.iso_edge_s, "cpu_s": cpu}


def run_variant(variant, column, driver, jobs):
    cell, cell_digest = replica(variant)
    work = [(variant, point(*p), column[0], driver[0], cell, value, others)
            for p in POINTS for value, others in CASES]
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(read_run, *arguments) for arguments in work]
        results = [future.result() for future in futures]
    record = {"variant": variant, "netlist": column[1], "rowdrv": driver[1], "replica": cell_digest,
              "commit": commit(), "runs": results}
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{variant}.json").write_text(json.dumps(record, indent=1))
    print(f"replica sweep: {variant} done, {len(results)} runs", flush=True)


# checks

def placement(iso_s, window):
    """Where ISO's fall lies against a read window: early, inside or late."""
    if iso_s < window.start_s:
        return "early"
    if iso_s > window.end_s:
        return "late"
    return "inside"


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} is {value!r}, not a number")
    return float(value)


def checked(record, corners):
    """The kept runs of one variant by corner name, in the order of CASES.

    Every corner must hold each case once, with ISO's fall, both lines there, SAE's rise and both edges.
    """
    variant = record.get("variant", "a variant") if isinstance(record, dict) else "a variant"
    runs = record.get("runs") if isinstance(record, dict) else None
    if not isinstance(runs, list):
        raise StudyError(f"the kept results of {variant} hold no runs")
    found = {}
    for entry in runs:
        try:
            read = Read(**entry["read"])
            corner = entry["corner"]
            times = [entry[field] for field in ("sae_s", "select_edge_s", "iso_edge_s")]
            cpu = entry["cpu_s"]
        except (KeyError, TypeError):
            raise StudyError(f"the kept results of {variant} hold a run that is not a read") from None
        where = f"{variant} at {corner}, {sizing.case_name(read.case)}"
        finite(cpu, f"{where}: cpu_s")
        for field in ("iso_s", "rbl", "ref"):
            finite(getattr(read, field), f"{where}: {field}")
        if read.dout_s is not None:
            finite(read.dout_s, f"{where}: dout_s")
        reads = found.setdefault(corner, {})
        if read.case in reads:
            raise StudyError(f"{where} appears twice")
        reads[read.case] = Run(read, *(finite(value, f"{where}: a time") for value in times))
    for corner in corners:
        missing = [sizing.case_name(case) for case in CASES if case not in found.get(corner, {})]
        if missing:
            raise StudyError(f"the kept results of {variant} lack {', '.join(missing)} at {corner}")
    return {corner: [found[corner][case] for case in CASES] for corner in corners}


# report

def kept(variant):
    path = RESULTS / f"{variant}.json"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run the study before --report")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def windows(points):
    """The read study's window at each corner, and its record."""
    path = READ_RESULTS / "sweep.json"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run benches/studies/read_study.py first")
    try:
        record = json.loads(path.read_text())
        reads = reads_of(record)
    except (json.JSONDecodeError, KeyError, TypeError):
        raise StudyError(f"{path} does not hold the read study's reads; rerun it") from None
    need = sizing.need()
    found = {}
    for where in points:
        if where.name not in reads:
            raise StudyError(f"the read study holds no reads at {name(where)}")
        found[where.name] = sizing.inside(sizing.read_window(reads[where.name], need, CM_MAX_V), name(where))
    return found, record


def read0_spread(record, found):
    """The largest change in read 0's differential between the others at 0 and at 1, up to each window's close."""
    pairs = {}
    for entry in record["runs"]:
        read = Read(**entry["read"])
        if read.value == 0 and read.iso_s <= found[entry["corner"]].end_s:
            pairs.setdefault((entry["corner"], round(read.iso_s * 1e12)), {})[read.others] = read.differential
    gaps = [abs(pair[0] - pair[1]) for pair in pairs.values() if len(pair) == 2]
    if not gaps:
        raise StudyError("the read study holds no read 0 with the others at both values")
    return max(gaps)


def span(values, format):
    low, high = format(min(values)), format(max(values))
    return low if low == high else f"{low} to {high}"


def margin_words(reads, need):
    short = []
    if min(r.differential for r in reads) < need:
        short.append("differential")
    if max(r.common_mode for r in reads) > CM_MAX_V:
        short.append("common mode")
    return ", ".join(short) or "kept"


def corner_row(where, window, runs, need, access_s):
    """One corner of a variant's table, and the checks that fail there: window, margins or access."""
    reads = [run.read for run in runs]
    places = {placement(read.iso_s, window) for read in reads}
    margins = margin_words(reads, need)
    douts = [read.dout_s for read in reads]
    faults = set()
    if places != {"inside"}:
        faults.add("window")
    if margins != "kept":
        faults.add("margins")
    if where.process == "ss" and (None in douts or max(douts) > access_s):
        faults.add("access")
    row = [name(where), f"{ps(window.start_s)} to {ps(window.end_s)}", span([r.iso_s for r in reads], ps),
           "yes" if places == {"inside"} else ", ".join(sorted(places - {"inside"})),
           span([run.sae_s for run in runs], ps), "failed" if None in douts else ps(max(douts)),
           mv(min(r.differential for r in reads)), mv(max(r.common_mode for r in reads)), margins]
    return row, faults


def variant_table(points, found, runs, need, access_s):
    """A variant's table, and the corners that fail each check."""
    rows, failing = [], {"window": [], "margins": [], "access": []}
    for where in points:
        row, faults = corner_row(where, found[where.name], runs[where.name], need, access_s)
        rows.append(row)
        for fault in faults:
            failing[fault].append(name(where))
    head = ["Corner", "Window (ps)", "ISO (ps)", "Inside", "SAE after ISO (ps)", "DOUT (ps)",
            "Least differential (mV)", "Highest common mode (mV)", "Margins"]
    return table(head, rows), failing


def listed(names):
    return f"{', '.join(names[:-1])} and {names[-1]}" if len(names) > 2 else " and ".join(names)


def verdict_words(failing, access_s):
    words = ["ISO falls inside the window at every corner." if not failing["window"] else
             f"ISO falls outside the window at {listed(failing['window'])}.",
             "Every read keeps its margins." if not failing["margins"] else
             f"The reads fall short of their margins at {listed(failing['margins'])}.",
             f"DOUT is valid within {access_s * 1e9:g} ns at both ss corners." if not failing["access"] else
             f"DOUT is valid later than {access_s * 1e9:g} ns at {listed(failing['access'])}."]
    return " ".join(words)


def study_gap(study_reads, run):
    """The differential here less the read study's for the same case at the same ISO time, interpolated."""
    sampled = sorted((r.iso_s, r.differential) for r in study_reads if r.case == run.read.case)
    if len(sampled) < 2 or not sampled[0][0] <= run.read.iso_s <= sampled[-1][0]:
        raise StudyError(f"the read study has no {sizing.case_name(run.read.case)} around ISO "
                         f"{ps(run.read.iso_s)} ps")
    times, differentials = zip(*sampled)
    return run.read.differential - float(np.interp(run.read.iso_s, times, differentials))


def report():
    points = [point(*p) for p in POINTS]
    found, read_record = windows(points)
    study_reads = reads_of(read_record)
    records = {variant: kept(variant) for variant in VARIANTS}
    columns = {(r["netlist"], r["rowdrv"]) for r in records.values()}
    if len(columns) != 1:
        raise StudyError("the kept variants come from different extractions; rerun them")
    column_digest, driver_digest = columns.pop()
    runs = {variant: checked(record, [where.name for where in points]) for variant, record in records.items()}
    every = [(where, run) for variant in VARIANTS for where in points for run in runs[variant][where.name]]
    cpu = [entry["cpu_s"] for record in records.values() for entry in record["runs"]]
    gaps = [study_gap(study_reads[where.name], run) for where, run in every]
    need = sizing.need()
    access_s = sizing.access_s()

    repeats = [variant for variant in VARIANTS
               if variant != "chosen" and records[variant]["replica"] == records["chosen"]["replica"]]
    design_rows = [[variant, what] for variant, (what, _) in VARIANTS.items()]
    size_head, size_rows = size_table(sizes.load("replica"))
    same = "" if not repeats else (f" Variant {' and '.join(repeats)} renders the same netlist as the table, so "
                                   "its runs repeat chosen's.")
    if read_record["netlist"] == column_digest:
        source = f"from the same extraction, at commit {read_record['commit']}"
    else:
        source = (f"from another extraction of the column (digest {read_record['netlist']}) at commit "
                  f"{read_record['commit']}, so they may differ a little from this column's")

    summaries, sections = [], []
    for variant in VARIANTS:
        text, failing = variant_table(points, found, runs[variant], need, access_s)
        summaries.append([variant, *(", ".join(failing[check]) or "none"
                                     for check in ("window", "margins", "access"))])
        title = f"Variant {variant}"
        sections += [f"{title}\n{'~' * len(title)}", paragraph(verdict_words(failing, access_s)), text]

    blocks = [
        f".. Generated by ``{COMMAND}`` from the results in ``build/replica_sweep/results/``; rerun it rather "
        "than editing this file.",
        "Replica timing of ISO and SAE\n=============================",
        paragraph(
            "The cell ``replica`` times the sense amplifier of ``column8``. SEN raises the replica's own read",
            "select, and two read devices of MDR's size, always on, charge the replica line RBLR. Eight read",
            "devices that stay off load RBLR as the cells load RBL, and the PMOS capacitor CLINE adds to that",
            "load. The detector inverter DETECT drops ISO once RBLR passes its threshold, and the three",
            "inverters DRIVE1 to DRIVE3 then raise SAE. ISO must fall inside the read window that",
            "``doc/read_study.rst`` finds at each corner. This study runs reads of the extracted column with",
            "six sets of replica sizes and compares ISO's fall with those windows. Its figures come from",
            f"``{COMMAND}`` on ``build/extracted/column8.spice`` (digest {column_digest}) and",
            f"``build/extracted/rowdrv.spice`` (digest {driver_digest}) at commit {records['chosen']['commit']}."),
        "Method\n------",
        paragraph(
            f"The extracted row driver ``rowdrv`` drives row {sizing.SELECTED_ROW}, the farthest from the sense",
            f"amplifier, with SEL high and WR and PG low. RD and SEN rise together at {sizing.SELECT_S * 1e9:g} ns",
            f"and PRE falls at {sizing.PRE_FALL_S * 1e9:g} ns, all with edges of {sizing.EDGE_S * 1e12:.0f} ps.",
            "The other rows hold WL and WLPU low, WLPD high and VVSS at VSS. The replica is the schematic",
            "rendered from ``jabtile/sizes.toml`` with the variant's sizes in place of the table's. Capacitors",
            f"of {ISO_LOAD_F * 1e15:g} fF on ISO, {SAE_LOAD_F * 1e15:g} fF on SAE and {SELECT_LOAD_F * 1e15:g} fF",
            "on the selected VVSS stand for the array's seven other columns, as"
            " ``benches/studies/column_load.sp`` measures them."),
        paragraph(
            "We read 1 with the seven other cells at 1 and at 0, and read 0 with them at 1. In the read study",
            f"the other cells change read 0's differential by at most {mv(read0_spread(read_record, found))} mV",
            "up to the window's closing, so read 0 with them at 0 is left out. ISO's fall and DOUT are counted",
            "from the selected VVSS at 50 %, and SAE's rise from ISO's fall, each at the signal's 50 % point.",
            "DOUT is valid where it last crosses half the supply toward the value read. The models are the",
            "kit's sections of ``cornerMOSlv.lib`` without mismatch, at the supply of each corner in",
            "``signoff/array8x8.limits.toml``. Each ngspice run has one thread and a folder of its own, at",
            "most three run at a time, and each took",
            f"{statistics.median(cpu):.0f} s of processor time at the median and {max(cpu):.0f} s at most."),
        paragraph(
            f"The windows come from the kept results of ``benches/studies/read_study.py``, {source}. A read",
            f"keeps its margins when its differential at ISO's fall is at least {mv(need)} mV and the lines'",
            f"common mode at most {CM_MAX_V:.1f} V. DOUT must be valid within {access_s * 1e9:g} ns of the",
            "selected VVSS at ss, at both temperatures, as the column's share of the read access."),
        "Variants\n--------",
        table(["Variant", "Design"], design_rows),
        paragraph("Each variant replaces some entries of the ``[replica]`` table of ``jabtile/sizes.toml``. The",
                  "second table gives those entries in um, with a blank where a variant keeps the table's size."
                  + same),
        table(size_head, size_rows),
        "Results\n-------",
        paragraph(
            f"The read study raises the selected VVSS and drops ISO in ideal edges of {sizing.EDGE_S * 1e12:.0f}",
            "ps from rail to rail, and SAE follows ISO by a fixed delay. Here the row driver raises VVSS in",
            f"{span([run.select_edge_s for _, run in every], ps)} ps from 10 to 90 %, and the replica drops ISO",
            f"in {span([run.iso_edge_s for _, run in every], ps)} ps from 90 to 10 %. At the same ISO time and",
            f"in the same read, the differential here less the read study's runs from {mv(min(gaps))} to",
            f"{mv(max(gaps))} mV." + (" ISO inside the window therefore does not by itself keep the margins,"
                                      " and the tables judge them from each read's own run." if min(gaps) < 0
                                      else "")),
        paragraph(
            "The summary names for each variant the corners at which ISO falls outside the window, those at",
            f"which a read falls short of its margins, and those at which DOUT is valid later than",
            f"{access_s * 1e9:g} ns. In the tables by variant, Inside says whether ISO falls early or late",
            "where it misses the window, and Margins names the figure that falls short. The least",
            "differential and the highest common mode are over the three reads, and DOUT is the latest of",
            "them."),
        table(["Variant", "ISO outside the window", "Short of the margins", f"DOUT past {access_s * 1e9:g} ns"],
              summaries),
        *sections,
    ]
    OUT.write_text("\n\n".join(blocks) + "\n")
    print(f"wrote {OUT}")


def main():
    parser, arguments = study_arguments("replica timing against the read window", list(VARIANTS), MAX_JOBS,
                                        "the document")
    if Path.cwd().resolve() != ROOT:
        parser.error(f"run it from the project's root, {ROOT}")
    try:
        if not arguments.report:
            # the column and the row driver are read once, so that every variant runs on the same extraction
            size_of = sizing.as_given(sizes.load("pr9t"))
            column_text = sizing.column_netlist(size_of["MDR"], size_of)
            column = column_text, digest(column_text)
            driver = row_driver()
            for variant in arguments.parts or VARIANTS:
                run_variant(variant, column, driver, arguments.jobs)
        report()
    except (StudyError, SizingError, rules.RuleError) as error:
        raise SystemExit(f"replica sweep: {error}")


if __name__ == "__main__":
    main()
