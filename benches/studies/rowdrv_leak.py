#!/usr/bin/env python3
"""Standby supply current of rowdrv, extracted and schematic, with the schematic's split by device.

Run from the project's root after `make` as `python3 benches/studies/rowdrv_leak.py`. It runs `.op` at tt,
ss and ff of the limits file, each ngspice run in a folder of its own under build/rowdrv_leak/, three at
a time, and prints one table.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from jabtile import rules, sizing  # noqa: E402
from jabtile.sizing import SizingError  # noqa: E402

SCHEMATIC = Path("build") / "netlists" / "rowdrv.spice"
EXTRACTED = Path("build") / "extracted" / "rowdrv.spice"
RUNS = Path("build") / "rowdrv_leak"
CORNERS = ("tt", "ss", "ff")
PORTS = ("SEL", "WR", "PG", "RD", "WL", "WLPU", "WLPD", "VVSS", "VDD", "VSS")
STANDBY = ("SEL", "WR", "PG", "RD")
# the devices' shares must add up to the source's current
AGREEMENT = 1e-3
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)u\b")
# array8x8 holds column8, which holds sense_amp
DEPTH = 4


@dataclass(frozen=True)
class Device:
    """One device, with the path of the instance that holds it as the simulator names it."""
    name: str
    model: str
    terminals: dict
    w_um: float
    l_um: float
    instance: str = "xdut"

    @property
    def path(self):
        """The name through the top cell's instances, as XSENSE.OUT_PA."""
        return ".".join(self.instance.split(".")[1:] + [self.name]).upper()


@dataclass(frozen=True)
class Share:
    """A device's standby current in A: its part of the supply current, and its own leakage by kind."""
    device: Device
    conducting: bool
    supply: float
    channel: float
    gate: float
    junction: float


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, names in lower case."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise SizingError(f"the schematic has a .subckt inside .subckt {current} or without a name")
            current = words[1].lower()
            found[current] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise SizingError(f"the schematic's .subckt {current} has no .ends")
    return found


def flat_devices(text, cell, ports, instance="xdut"):
    """The devices of cell in a rendered schematic, through the subcircuits that it instantiates.

    A device inside an instance carries the instance's path. Its nets are named by that path too, as
    XSENSE.INR, except those that reach the instance's ports, which take the net outside.
    """
    cells = subcircuits(text)
    if cell not in cells or cells[cell][0] != list(ports):
        raise SizingError(f"the schematic has no .subckt {cell} with ports {' '.join(ports)}")
    found = _flatten(cells, cell, {port: port for port in ports}, "", instance, 0)
    if not found:
        raise SizingError(f"the schematic of {cell} holds no device")
    return found


def _flatten(cells, cell, outside, prefix, instance, depth):
    if depth > DEPTH:
        raise SizingError(f"the schematic nests subcircuits deeper than {DEPTH} at {instance}")

    def net(name):
        return outside.get(name.upper(), prefix + name.upper())

    found = []
    for line in cells[cell][1]:
        device = sizing.DEVICE_LINE.match(line)
        if device is not None:
            name, d, g, s, b, model = device.groups()
            size = dict(SIZE.findall(line))
            if set(size) != {"w", "l"}:
                raise SizingError(f"device {name} has no w and l in um: {line.strip()}")
            found.append(Device(name.upper(), model.lower(), {"D": net(d), "G": net(g), "S": net(s), "B": net(b)},
                                float(size["w"]), float(size["l"]), instance))
            continue
        words = line.split()
        child = words[-1].lower()
        if not words[0].upper().startswith("X") or child not in cells:
            raise SizingError(f"{cell}: {line.strip()} is neither a device nor an instance of a subcircuit "
                              "in the schematic")
        ports = [name.upper() for name in cells[child][0]]
        if len(words) - 2 != len(ports):
            raise SizingError(f"{cell}: {words[0]} joins {len(words) - 2} nets to {child}'s {len(ports)} ports")
        joined = {port: net(name) for port, name in zip(ports, words[1:-1])}
        found += _flatten(cells, child, joined, f"{prefix}{words[0].upper()}.", f"{instance}.{words[0].lower()}",
                          depth + 1)
    return found


def schematic_devices(text):
    """The devices of a rendered rowdrv schematic, in netlist order."""
    return flat_devices(text, "rowdrv", PORTS)


def node(net):
    if net == "VSS":
        return "0"
    return net.lower() if net in PORTS else f"xdut.{net.lower()}"


def deck(netlist, where, devices=()):
    """rowdrv in standby at one corner; with devices, every net's level and every device's PSP currents."""
    lines = [
        sizing.header(f"rowdrv standby at {where.name}, {where.temp:g} C", where.process, where.temp, where.vdd),
        f".include {Path(netlist).resolve()}",
        "Vdd vdd 0 {vdd}",
    ]
    lines += [f"V{port.lower()} {port.lower()} 0 0" for port in STANDBY]
    lines += [f"Xdut {' '.join(node(port) for port in PORTS)} rowdrv", ".control", sizing.ONE_THREAD, "op"]
    nets = sorted({net for device in devices for net in device.terminals.values()} - {"VSS"})
    if nets:
        lines.append(f"print {' '.join(f'v({node(net)})' for net in nets)}")
    for device in devices:
        lines += [f"print {sizing.probe('xdut', device.name, device.model, q)}" for q in sizing.QUANTITIES]
    lines += ["print i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_current(found, where):
    """The current that Vdd delivers, in A."""
    current = -sizing.number(found, "i(vdd)", where)
    if current <= 0:
        raise SizingError(f"{where}: the supply delivers {current:g} A in standby")
    return current


def shares(found, devices, vdd, where, node=node):
    """Each device's part of the supply current, and the supply current.

    In standby every net sits near a rail or inside an off stack, so what crosses from the nets above
    half the supply to the others is the supply current. A device's part is the sum of the currents
    into its terminals on those high nets. node gives the printed node of a net, "0" for ground.
    """
    volts = {"VSS": 0.0}
    for device in devices:
        for net in device.terminals.values():
            if net not in volts:
                volts[net] = 0.0 if node(net) == "0" else sizing.number(found, f"v({node(net)})", where)
    if abs(volts.get("VDD", 0.0) - vdd) > 1e-6:
        raise SizingError(f"{where}: VDD is at {volts.get('VDD')} V, not {vdd:g} V")
    high = {net for net, level in volts.items() if level > 0.5 * vdd}
    split = []
    for device in devices:
        values = sizing.device_values(found, device.model, device.name, where, device.instance)
        currents = sizing.terminal_currents(values, device.model, volts[device.terminals["D"]],
                                            volts[device.terminals["S"]])
        supply = sum(currents[key] for key, net in device.terminals.items() if net in high)
        conducting = (device.terminals["G"] in high) != device.model.endswith("pmos")
        leak = sizing.leakage(values, not conducting)
        split.append(Share(device, conducting, supply, leak.channel or 0.0, leak.gate, leak.junction))
    total = supply_current(found, where)
    summed = sum(share.supply for share in split)
    if abs(summed - total) > AGREEMENT * total:
        raise SizingError(f"{where}: the devices' shares add up to {summed * 1e12:.4g} pA and the supply "
                          f"delivers {total * 1e12:.4g} pA")
    return split, total


def run(netlist, where, devices, folder):
    log = sizing.simulate(folder, deck(netlist, where, devices))
    return sizing.parse_values(log, str(folder / "run.log"))


def study(schematic=SCHEMATIC, extracted=EXTRACTED, runs=RUNS, corners=CORNERS):
    """{corner: (shares, schematic's supply current, extraction's or None)}."""
    runs = Path(runs)
    for path in (schematic, extracted):
        if path is not None and not Path(path).is_file():
            raise SizingError(f"{path} is missing; run `make layouts netlists extracted`")
    devices = schematic_devices(Path(schematic).read_text())
    places = [sizing.corner(name) for name in corners]
    jobs = [(run, (schematic, where, devices, runs / f"schematic_{where.name}")) for where in places]
    if extracted is not None:
        jobs += [(run, (extracted, where, (), runs / f"extracted_{where.name}")) for where in places]
    logs = sizing.run_all(jobs)
    result = {}
    for index, where in enumerate(places):
        split, total = shares(logs[index], devices, where.vdd, f"schematic at {where.name}")
        pex = supply_current(logs[len(places) + index], f"extraction at {where.name}") if extracted else None
        result[where.name] = (split, total, pex)
    return result


def report(result, out=sys.stdout):
    """One line per device, largest part at the first corner first, then the totals."""
    names = list(result)
    first = {share.device.path: share for share in result[names[0]][0]}
    parts = {name: {share.device.path: share.supply for share in result[name][0]} for name in names}
    order = sorted(first, key=lambda device: -first[device].supply)
    width = max(len(name) for name in order)
    columns = " ".join(f"{name + ' (pA)':>11}" for name in names)
    print(f"{'device':{width}}  {'W/L (um)':11} {'state':5} {columns}  channel, gate, junction at {names[0]} (pA)",
          file=out)
    for name in order:
        share = first[name]
        size = f"{share.device.w_um:g}/{share.device.l_um:g}"
        values = " ".join(f"{parts[corner][name] * 1e12:11.3f}" for corner in names)
        print(f"{name:{width}}  {size:11} {'on' if share.conducting else 'off':5} {values}  "
              f"{share.channel * 1e12:.3f}, {share.gate * 1e12:.3f}, {share.junction * 1e12:.3f}", file=out)
    rows = [("schematic", [result[name][1] * 1e12 for name in names])]
    if all(result[name][2] is not None for name in names):
        rows += [("extracted", [result[name][2] * 1e12 for name in names]),
                 ("ratio", [result[name][2] / result[name][1] for name in names])]
    for label, values in rows:
        print(f"{label:{width}}  {'':11} {'':5} " + " ".join(f"{value:11.4g}" for value in values), file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC, help=f"default {SCHEMATIC}")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help=f"default {EXTRACTED}")
    parser.add_argument("--schematic-only", action="store_true", help="leave the extraction out")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"run folders (default {RUNS})")
    given = parser.parse_args(argv)
    try:
        result = study(given.schematic, None if given.schematic_only else given.extracted, given.runs)
    except (SizingError, rules.RuleError) as error:
        print(f"rowdrv_leak: {error}", file=sys.stderr)
        return 2
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
