#!/usr/bin/env python3
"""Standby supply current of column8 and replica at the array's standby levels, by device and block.

Run from the project's root after `make` as `python3 benches/studies/periphery_leak.py`.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).resolve().parent)]

import rowdrv_leak  # noqa: E402
from jabtile import rules, sizing  # noqa: E402
from jabtile.sizing import SizingError  # noqa: E402

NETLISTS = Path("build") / "netlists"
EXTRACTED = Path("build") / "extracted"
RUNS = Path("build") / "periphery_leak"
CORNERS = ("tt", "ss", "ff")
# two ngspice runs at a time, since CI shares the machine
WORKERS = 2
ROWS = 8
PAIRS = 4
COLUMNS = 8
DUMMY_PAIRS = 8
# a held node's source carries leakage, and more than this means that it fights the cell or the latch
HELD_LIMIT_A = 1e-6

COLUMN_PORTS = tuple([f"{line}{row}" for row in range(ROWS) for line in ("WL", "WLPU", "WLPD", "VVSS")]
                     + ["PRE", "PG", "DIN", "ISO", "SAE", "DOUT", "VDD", "VSS"])
REPLICA_PORTS = ("SEN", "ISO", "SAE", "VDD", "VSS")
PAIR_PORTS = ("WBL", "RBL", "WL0", "WLPU0", "WLPD0", "VVSS0", "WL1", "WLPU1", "WLPD1", "VVSS1", "VDD", "VSS")
DECODER_PORTS = ("ADDR0", "ADDR1", "ADDR2") + tuple(f"SEL{row}" for row in range(ROWS)) + ("VDD", "VSS")

# array_leak.sp ties PRE to the supply and RD, WR, PG, SEN and DIN to ground, and in standby the
# replica holds ISO high and SAE low
ROW_LEVELS = {f"{line}{row}": high for row in range(ROWS) for line, high in
              (("WL", False), ("WLPU", False), ("WLPD", True), ("VVSS", False))}
COLUMN_LEVELS = dict(ROW_LEVELS, PRE=True, PG=False, DIN=False, ISO=True, SAE=False)
REPLICA_LEVELS = {"SEN": False}
PAIR_LEVELS = {name: ROW_LEVELS[name] for name in PAIR_PORTS[2:10]} | {"WBL": False, "RBL": False}
# the array's dummy columns: gates on, the word line high on WBL at VSS, RBL left to itself
DUMMY_LEVELS = {"WBL": False, "WL0": True, "WLPU0": False, "WLPD0": True, "VVSS0": False,
                "WL1": True, "WLPU1": False, "WLPD1": True, "VVSS1": False}

# (cells, DOUT), the array bench's all-1 case first
CASES = ((1, 1), (0, 0), (1, 0), (0, 1))

# first match wins
COLUMN_BLOCKS = (
    ("cells", r"XCELLS\d+\..+"),
    ("reference strip", r"REF\d+"),
    ("output latch", r"XSENSE\.OUTN?_.+"),
    ("sense amplifier", r"XSENSE\..+"),
    ("foot", r"PRE_[RF]|CREF|NAND_[NP]\d|INV_[NP]"),
)
REPLICA_BLOCKS = (
    ("arm and select", r"ARM_[PN]|SELECT_[PN]|RESET"),
    ("replica line", r"REPLICA_[AB]|LOAD\d|CLINE"),
    ("detector and buffer", r"DETECT_[PN]|DRIVE\d_[PN]"),
)


@dataclass(frozen=True)
class Bias:
    """A cell in standby: ports tied to a rail, nodes held through sources, and levels that must follow."""
    cell: str
    ports: tuple
    levels: dict
    held: dict
    expected: dict

    def node(self, net):
        """The deck's node of one of the cell's nets, "0" for ground."""
        if net == "VSS" or self.levels.get(net) is False:
            return "0"
        if net == "VDD" or self.levels.get(net) is True:
            return "vdd"
        return net.lower() if net in self.ports else f"xdut.{net.lower()}"


def cell_node(pair, row, name, extracted):
    """A cell's Q or QB inside column8, as the schematic or the extraction names it."""
    return f"xdut.xcells{pair}{'_' if extracted else '.'}{name}{row}"


def column_bias(cells, dout, extracted):
    held = {cell_node(pair, row, "q", extracted): cells for pair in range(PAIRS) for row in range(2)}
    expected = {cell_node(pair, row, "qb", extracted): 1 - cells for pair in range(PAIRS) for row in range(2)}
    expected.update({f"xdut.xsense{'_' if extracted else '.'}dout_n": 1 - dout, "xdut.wbl": 0, "xdut.rbl": 0,
                     "xdut.ref": 0})
    return Bias("column8", COLUMN_PORTS, COLUMN_LEVELS, dict(held, dout=dout), expected)


def replica_bias():
    return Bias("replica", REPLICA_PORTS, REPLICA_LEVELS, {}, {"iso": 1, "sae": 0})


def pair_bias(cells):
    held = {f"xdut.q{row}": cells for row in range(2)}
    return Bias("pr9t2", PAIR_PORTS, PAIR_LEVELS, held, {f"xdut.qb{row}": 1 - cells for row in range(2)})


def dummy_bias():
    return Bias("pr9t2", PAIR_PORTS, DUMMY_LEVELS, {}, {"xdut.q0": 0, "xdut.q1": 0, "xdut.qb0": 1, "xdut.qb1": 1})


def rowdrv_bias(selected):
    levels = {"SEL": selected, "WR": False, "PG": False, "RD": False}
    return Bias("rowdrv", rowdrv_leak.PORTS, levels, {}, {"wl": 0, "wlpu": 0, "wlpd": 1, "vvss": 0})


def decoder_bias():
    """The address at 0, as the array bench holds it, so that SEL0 alone is high."""
    expected = {f"sel{row}": int(row == 0) for row in range(ROWS)}
    return Bias("decoder", DECODER_PORTS, {"ADDR0": False, "ADDR1": False, "ADDR2": False}, {}, expected)


def deck(netlists, bias, where, devices=()):
    """One .op in standby; with devices, every net's level and every device's PSP currents."""
    lines = [sizing.header(f"{bias.cell} standby at {where.name}, {where.temp:g} C", where.process, where.temp,
                           where.vdd)]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += ["Vdd vdd 0 {vdd}", f"Xdut {' '.join(bias.node(port) for port in bias.ports)} {bias.cell}"]
    # a held node hangs on its rail through a source of its own, so the supply current includes it
    sources = []
    for index, (node, high) in enumerate(sorted(bias.held.items())):
        sources.append(f"vheld{index}")
        lines.append(f"Vheld{index} vdd {node} 0" if high else f"Vheld{index} {node} 0 0")
    lines += [".control", sizing.ONE_THREAD, "op"]
    nodes = sorted({bias.node(net) for device in devices for net in device.terminals.values()}
                   | set(bias.expected) | set(bias.held) | {"vdd"})
    lines += [f"print v({node})" for node in nodes if node != "0"]
    for device in devices:
        lines += [f"print {sizing.probe(device.instance, device.name, device.model, q)}" for q in sizing.QUANTITIES]
    lines += [f"print i({source})" for source in sources]
    lines += ["print i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled(found, bias, vdd, where):
    """Refuse an operating point that left the standby state or holds a node against the circuit."""
    for node, high in sorted(bias.expected.items()):
        level = sizing.number(found, f"v({node})", where)
        if (level > 0.5 * vdd) != bool(high):
            raise SizingError(f"{where}: {node} is at {level:.4g} V, not {'high' if high else 'low'}")
    for index, node in enumerate(sorted(bias.held)):
        current = sizing.number(found, f"i(vheld{index})", where)
        if abs(current) > HELD_LIMIT_A:
            raise SizingError(f"{where}: the source that holds {node} carries {current:.3g} A")


def block_of(device, blocks):
    for name, pattern in blocks:
        if re.fullmatch(pattern, device.path):
            return name
    raise SizingError(f"device {device.path} is in no block")


def by_block(split, blocks):
    """{block: summed part in A}, in the order of blocks."""
    summed = {name: 0.0 for name, _ in blocks}
    for share in split:
        summed[block_of(share.device, blocks)] += share.supply
    return summed


def largest(split, count):
    """The count shares with the largest parts, largest first."""
    if not split:
        raise SizingError("there is no part to compare")
    return sorted(split, key=lambda share: -share.supply)[:count]


def run(netlists, bias, where, devices, folder):
    log = sizing.simulate(folder, deck(netlists, bias, where, devices))
    found = sizing.parse_values(log, str(folder / "run.log"))
    settled(found, bias, where.vdd, str(folder))
    return found


def run_all(jobs):
    """Run (function, arguments) jobs on WORKERS threads; the first failure, in job order, is raised."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


@dataclass
class Results:
    """One corner's currents in A.

    column holds the shares and the total of each of CASES, and column_extracted the total. pair_extracted
    is keyed by the stored value and rowdrv_extracted by SEL.
    """
    column: dict
    column_extracted: dict
    replica: tuple
    replica_extracted: float
    pair_extracted: dict
    dummy_extracted: float
    rowdrv_extracted: dict
    decoder_extracted: float


def study(netlists=NETLISTS, extracted=EXTRACTED, runs=RUNS, corners=CORNERS):
    """{corner name: Results}."""
    runs = Path(runs)
    column_files = [Path(netlists) / f"{cell}.spice" for cell in ("pr9t2", "sense_amp", "column8")]
    replica_file = Path(netlists) / "replica.spice"
    extractions = {cell: Path(extracted) / f"{cell}.spice" for cell in ("column8", "replica", "pr9t2", "rowdrv",
                                                                         "decoder")}
    for path in column_files + [replica_file] + list(extractions.values()):
        if not path.is_file():
            raise SizingError(f"{path} is missing; run `make`")
    column_devices = rowdrv_leak.flat_devices("\n".join(path.read_text() for path in column_files), "column8",
                                              COLUMN_PORTS)
    replica_devices = rowdrv_leak.flat_devices(replica_file.read_text(), "replica", REPLICA_PORTS)
    for devices, blocks in ((column_devices, COLUMN_BLOCKS), (replica_devices, REPLICA_BLOCKS)):
        for device in devices:
            block_of(device, blocks)

    places = [sizing.corner(name) for name in corners]
    jobs = []
    for where in places:
        folder = runs / where.name
        for cells, dout in CASES:
            case = f"cells{cells}_dout{dout}"
            jobs.append((run, (column_files, column_bias(cells, dout, False), where, column_devices,
                               folder / f"column_{case}")))
            jobs.append((run, ([extractions["column8"]], column_bias(cells, dout, True), where, (),
                               folder / f"column_extracted_{case}")))
        jobs.append((run, ([replica_file], replica_bias(), where, replica_devices, folder / "replica")))
        jobs.append((run, ([extractions["replica"]], replica_bias(), where, (), folder / "replica_extracted")))
        for cells in (0, 1):
            jobs.append((run, ([extractions["pr9t2"]], pair_bias(cells), where, (),
                               folder / f"pair_extracted_cells{cells}")))
        jobs.append((run, ([extractions["pr9t2"]], dummy_bias(), where, (), folder / "dummy_extracted")))
        for selected in (0, 1):
            jobs.append((run, ([extractions["rowdrv"]], rowdrv_bias(bool(selected)), where, (),
                               folder / f"rowdrv_extracted_sel{selected}")))
        jobs.append((run, ([extractions["decoder"]], decoder_bias(), where, (), folder / "decoder_extracted")))
    logs = iter(run_all(jobs))

    result = {}
    for where in places:
        column, column_extracted = {}, {}
        for cells, dout in CASES:
            bias = column_bias(cells, dout, False)
            column[cells, dout] = rowdrv_leak.shares(next(logs), column_devices, where.vdd,
                                                     f"column8 at {where.name}, {cells} {dout}", bias.node)
            column_extracted[cells, dout] = rowdrv_leak.supply_current(next(logs), f"extracted column8 at "
                                                                                   f"{where.name}")
        replica = rowdrv_leak.shares(next(logs), replica_devices, where.vdd, f"replica at {where.name}",
                                     replica_bias().node)
        replica_extracted = rowdrv_leak.supply_current(next(logs), f"extracted replica at {where.name}")
        pair = {cells: rowdrv_leak.supply_current(next(logs), f"extracted pr9t2 at {where.name}") for cells in (0, 1)}
        dummy = rowdrv_leak.supply_current(next(logs), f"extracted dummy pr9t2 at {where.name}")
        drivers = {selected: rowdrv_leak.supply_current(next(logs), f"extracted rowdrv at {where.name}")
                   for selected in (0, 1)}
        decoder = rowdrv_leak.supply_current(next(logs), f"extracted decoder at {where.name}")
        result[where.name] = Results(column, column_extracted, replica, replica_extracted, pair, dummy, drivers,
                                     decoder)
    return result


def periphery(split):
    """The column's shares outside its cells."""
    return [share for share in split if block_of(share.device, COLUMN_BLOCKS) != "cells"]


def table(title, rows, columns, out):
    width = max(len(label) for label, _ in rows)
    print(title, file=out)
    print(f"{'':{width}}  " + " ".join(f"{name:>12}" for name in columns), file=out)
    for label, values in rows:
        print(f"{label:{width}}  " + " ".join(f"{value:12.5g}" for value in values), file=out)
    print(file=out)


def column_periphery(corner, case=CASES[0]):
    """The column less its cells in A, on the schematic and on the extraction."""
    split, total = corner.column[case]
    return (total - by_block(split, COLUMN_BLOCKS)["cells"],
            corner.column_extracted[case] - PAIRS * corner.pair_extracted[case[0]])


def report(result, out=sys.stdout):
    names = list(result)
    first = CASES[0]
    for name in names:
        corner = result[name]
        parts = {case: by_block(split, COLUMN_BLOCKS) for case, (split, _) in corner.column.items()}
        rows = [(block, [parts[case][block] * 1e12 for case in CASES]) for block, _ in COLUMN_BLOCKS]
        rows += [
            ("periphery, schematic", [column_periphery(corner, case)[0] * 1e12 for case in CASES]),
            ("all, schematic", [corner.column[case][1] * 1e12 for case in CASES]),
            ("all, extraction", [corner.column_extracted[case] * 1e12 for case in CASES]),
            (f"cells, {PAIRS} extracted pr9t2", [PAIRS * corner.pair_extracted[case[0]] * 1e12 for case in CASES]),
            ("periphery, extraction", [column_periphery(corner, case)[1] * 1e12 for case in CASES]),
        ]
        table(f"column8 at {name} by block (pA), cells/DOUT", rows, [f"{cells}/{dout}" for cells, dout in CASES],
              out)

    print(f"column8 outside its cells by device, cells 1, DOUT 1; the extraction less {PAIRS} extracted pr9t2",
          file=out)
    outside = {name: periphery(result[name].column[first][0]) for name in names}
    rowdrv_leak.report({name: (outside[name], sum(share.supply for share in outside[name]),
                               column_periphery(result[name])[1]) for name in names}, out)
    print(file=out)

    print("replica by device", file=out)
    rowdrv_leak.report({name: (*result[name].replica, result[name].replica_extracted) for name in names}, out)
    print(file=out)
    rows = [(block, [by_block(result[name].replica[0], REPLICA_BLOCKS)[block] * 1e12 for name in names])
            for block, _ in REPLICA_BLOCKS]
    table("replica by block (pA)", rows, names, out)

    parts = array_periphery()
    rows = [(label, [value(result[name]) * 1e12 for name in names]) for label, value in parts]
    rows += [("all", [sum(value(result[name]) for _, value in parts) * 1e12 for name in names]),
             (f"{COLUMNS} columns less their cells, schematic",
              [COLUMNS * column_periphery(result[name])[0] * 1e12 for name in names]),
             ("replica, schematic", [result[name].replica[1] * 1e12 for name in names])]
    table("the array's periphery on the extraction, cells 1, DOUT 1, address 0 (pA)", rows, names, out)


def array_periphery():
    """(label, function of Results) for each part of the array outside its 64 cells."""
    return (
        (f"{COLUMNS} columns less their cells", lambda corner: COLUMNS * column_periphery(corner)[1]),
        ("replica", lambda corner: corner.replica_extracted),
        (f"{2 * DUMMY_PAIRS} dummy cells", lambda corner: DUMMY_PAIRS * corner.dummy_extracted),
        (f"{ROWS} row drivers, row 0 selected",
         lambda corner: (ROWS - 1) * corner.rowdrv_extracted[0] + corner.rowdrv_extracted[1]),
        ("decoder", lambda corner: corner.decoder_extracted),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"run folders (default {RUNS})")
    given = parser.parse_args(argv)
    try:
        result = study(runs=given.runs)
    except (SizingError, rules.RuleError) as error:
        print(f"periphery_leak: {error}", file=sys.stderr)
        return 2
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
