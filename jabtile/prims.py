"""klayout.db primitives on the SG13_dev device cells of build/devices.gds."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import devices, rules

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1.pin": (8, 2),
    "metal1.text": (8, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2.pin": (10, 2),
    "metal2.text": (10, 25),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3.pin": (30, 2),
    "metal3.text": (30, 25),
    "nwell": (31, 0),
    "boundary": (189, 4),
}

CONT = 160
VIA = 190


@dataclass
class Drawn:
    """A drawn cell, its ports as (layer, box) lists and a SPICE netlist of what was drawn."""
    layout: db.Layout
    cell: db.Cell
    ports: dict = field(default_factory=dict)
    netlist: list = field(default_factory=list)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"empty {name} box ({x1}, {y1}; {x2}, {y2})")
    box = db.Box(x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def square(cell, name, cx, cy, size):
    half = size // 2
    return rect(cell, name, cx - half, cy - half, cx - half + size, cy - half + size)


def label(cell, metal, text, box):
    """A port: its shape on the pin layer and its name on the pin and text layers."""
    cell.shapes(layer(cell.layout(), f"{metal}.pin")).insert(box)
    where = db.Trans(box.center().x, box.center().y)
    cell.shapes(layer(cell.layout(), f"{metal}.pin")).insert(db.Text(text, where))
    cell.shapes(layer(cell.layout(), f"{metal}.text")).insert(db.Text(text, where))


_device_library = {}


def _devices_layout(path=devices.DEVICES_GDS):
    path = Path(path)
    if path not in _device_library:
        if not path.is_file():
            raise rules.RuleError(f"{path} is missing; run `make` to draw the devices")
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            raise rules.RuleError(f"{path} is not a readable GDS file: {str(error).splitlines()[0]}") from None
        _device_library[path] = source
    return _device_library[path]


def _import(layout, name, library=devices.DEVICES_GDS):
    """The device cell `name` of the device library inside `layout`, copied once."""
    if layout.has_cell(name):
        return layout.cell(name)
    source = _devices_layout(library)
    if not source.has_cell(name):
        raise rules.RuleError(f"{library} has no cell {name}; run `make` after changing sizes.toml")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def device(kind, w, l, fingers=1, layout=None, library=devices.DEVICES_GDS):
    """One PCell device of devices.gds; ports S, G, D (lists of boxes) and its netlist line."""
    size = rules.check(kind, w, l, fingers)
    layout = layout or new_layout()
    cell = _import(layout, size.name, library)
    metal = boxes(cell, "metal1")
    gates = boxes(cell, "gatpoly")
    if len(metal) != size.fingers + 1 or len(gates) != size.fingers:
        raise rules.RuleError(f"{size.name}: the PCell drew {len(metal)} contact strips and {len(gates)} gates")
    ports = {
        "S": [("metal1", box) for box in metal[0::2]],
        "D": [("metal1", box) for box in metal[1::2]],
        "G": [("gatpoly", box) for box in gates],
        "activ": [("activ", box) for box in boxes(cell, "activ")],
    }
    line = (f"X{{name}} {{d}} {{g}} {{s}} {{b}} {size.device} w={size.w_um:g}u l={size.l_um:g}u "
            f"ng={size.fingers} m=1")
    return Drawn(layout, cell, ports, [line])


def tap(kind, layout=None, library=devices.DEVICES_GDS):
    """A substrate (ptap1) or n-well (ntap1) tie of devices.gds; port T is its first metal."""
    spec = {"ptap": devices.PTAP, "ntap": devices.NTAP}[kind]
    layout = layout or new_layout()
    cell = _import(layout, spec.name, library)
    return Drawn(layout, cell, {"T": [("metal1", box) for box in boxes(cell, "metal1")]}, [])


def mirror(drawn, rail, name, numbered=(), order=None):
    """Two copies of a drawn cell, the second mirrored about the centre line of the port `rail`.

    Both copies share that rail and the taps under it. Ports named in `numbered` take the suffix 0 in
    the first copy and 1 in the mirrored one; every other port keeps its name, and where the two
    copies' shapes of a port touch, they become one shape. `order` fixes the port order of the netlist.
    """
    if rail not in drawn.ports:
        raise rules.RuleError(f"{drawn.cell.name} has no port {rail} to mirror about")
    metal, line = drawn.ports[rail][0]
    layout = drawn.layout
    if line.width() >= line.height():
        axis = line.center().y
        copies = [db.Trans(), db.Trans(db.Trans.M0, 0, 2 * axis)]
    else:
        axis = line.center().x
        copies = [db.Trans(), db.Trans(db.Trans.M90, 2 * axis, 0)]

    outline = db.Box()
    for trans in copies:
        outline += drawn.cell.bbox().transformed(trans)

    top = layout.create_cell(name)
    for trans in copies:
        top.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    top.flatten(1, True)
    _drop_doubles(top)

    # the copies' own labels and outlines go; the pair gets its own
    for layer_name in LAYERS:
        if layer_name.endswith((".pin", ".text")) or layer_name == "boundary":
            top.shapes(layer(layout, layer_name)).clear()

    ports = {}
    for port, shapes in drawn.ports.items():
        for index, trans in enumerate(copies):
            renamed = f"{port}{index}" if port in numbered else port
            for metal_name, box in shapes:
                ports.setdefault(renamed, []).append((metal_name, box.transformed(trans)))
    for port, shapes in ports.items():
        merged = []
        for metal_name in sorted({m for m, _ in shapes}):
            region = db.Region([box for m, box in shapes if m == metal_name]).merged()
            merged += [(metal_name, polygon.bbox()) for polygon in region.each()]
        ports[port] = merged
        for metal_name, box in merged:
            label(top, metal_name, port, box)

    if order is not None:
        if sorted(order) != sorted(ports):
            raise rules.RuleError(f"{name}: port order {' '.join(order)} does not name the ports "
                                  f"{' '.join(sorted(ports))}")
        ports = {port: ports[port] for port in order}

    rect(top, "boundary", outline.left, outline.bottom, outline.right, outline.top)

    netlist = _mirror_netlist(drawn.netlist, name, ports, numbered)
    return Drawn(layout, top, ports, netlist)


def _drop_doubles(cell):
    """Delete an instance whose drawing lands exactly on another's, such as a tie on the shared rail."""
    def drawing(inst):
        layout = cell.layout()
        return [db.Region(inst.cell.begin_shapes_rec(index)).transformed(inst.cplx_trans)
                for index in layout.layer_indexes()]

    kept = []
    for inst in list(cell.each_inst()):
        twin = next((k for k in kept if k.cell_index == inst.cell_index and k.bbox() == inst.bbox()), None)
        if twin is not None and all((a ^ b).is_empty() for a, b in zip(drawing(twin), drawing(inst))):
            inst.delete()
        else:
            kept.append(inst)


def _mirror_netlist(lines, name, ports, numbered):
    """Both copies' device lines, with numbered ports and inner nets suffixed by the copy."""
    header = lines[0].split()
    if header[0].lower() != ".subckt":
        raise rules.RuleError(f"a drawn netlist begins with {lines[0]!r}, not .subckt")
    shared = set(header[2:]) - set(numbered)
    out = [f".subckt {name} {' '.join(ports)}"]
    for index in (0, 1):
        def net(word):
            return word if word in shared else f"{word}{index}"
        for line in lines[1:-1]:
            instance, *nets_and_model = line.split()
            terminals, rest = nets_and_model[:4], nets_and_model[4:]
            out.append(" ".join([f"{instance}_{index}", *map(net, terminals), *rest]))
    out.append(f".ends {name}")
    return out
