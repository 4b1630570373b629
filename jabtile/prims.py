"""klayout.db primitives on the SG13_dev device cells of build/devices.gds."""

import os
import shutil
import sys
import tempfile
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
    "via3": (49, 0),
    "metal4": (50, 0),
    "metal4.pin": (50, 2),
    "metal4.text": (50, 25),
    "nwell": (31, 0),
    "boundary": (189, 4),
}

CONT = 160
VIA = 190


@dataclass
class Drawn:
    """A drawn cell, its ports as (layer, box) lists and a SPICE netlist of what was drawn.

    `places` names shapes that are no ports but that the level above connects to, as (layer, box) lists.
    """
    layout: db.Layout
    cell: db.Cell
    ports: dict = field(default_factory=dict)
    netlist: list = field(default_factory=list)
    places: dict = field(default_factory=dict)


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


def labelled(cell, port_shapes, names):
    """Labels each named port's (metal, box) in the cell; returns the ports as a Drawn holds them."""
    for name in names:
        metal, box = port_shapes[name]
        label(cell, metal, name, box)
    return {name: [port_shapes[name]] for name in names}


def unlabel(cell):
    """Clear a cell's port labels, so that a cell placed inside another adds no names to it."""
    for name in LAYERS:
        if name.endswith((".pin", ".text")):
            cell.shapes(layer(cell.layout(), name)).clear()


def prune(layout, top):
    """Delete every top cell but `top`, with what only they used."""
    while True:
        others = [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]
        if not others:
            return
        for cell in others:
            layout.delete_cell(cell.cell_index())


def draw_and_write(draw, out):
    """A cell's command: draw it and write `out`, or print the one line of a refusal; returns the exit code."""
    try:
        drawn = draw()
    except rules.RuleError as error:
        print(error, file=sys.stderr)
        return 2
    print(f"wrote {write_gds(drawn, out)}")
    return 0


def cell_main(name, draw, argv=None):
    """`python3 -m jabtile.cells.NAME` for a cell that takes no arguments: writes build/NAME.gds."""
    args = sys.argv[1:] if argv is None else argv
    if args:
        print(f"{name}: takes no arguments, not {' '.join(args)}", file=sys.stderr)
        return 2
    return draw_and_write(draw, Path("build") / f"{name}.gds")


def write_gds(drawn, out):
    """Write to a temporary file first, so that a failure leaves nothing at `out`."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, partial = tempfile.mkstemp(suffix=".gds", dir=out.parent)
    os.close(handle)
    try:
        drawn.layout.write(partial)
        shutil.move(partial, out)
    finally:
        if os.path.exists(partial):
            os.remove(partial)
    return out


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


# matched pair and guard ring

RING_KINDS = {"nwell": "pmos", "substrate": "nmos"}
STYLES = ("centroid", "split")
SPLIT_AXIS = 750               # a split pair's inner gate columns from its axis, room for a crossing there
CONTACT_PITCH = CONT + 180     # a split contact column, as in pr9t
ACTIV_SPACE = 210
POLY_SPACE = 180
POLY_TO_ACTIV = 70
ENDCAP = 180                   # the PCell's gate end cap
PAD = 300                      # contacted poly and its first metal, 0.09 um2
LINE = 210                     # first-metal line
STRIP_PAD = (210, 430)         # first metal around a via on a contact strip, 0.09 um2
M2_LINE = 200
M2_SPACE = 210
VIA_END = VIA // 2 + 50        # a line's end past a via's centre (V1.c1, M2.c1)
M2_MIN_LENGTH = 720            # 0.144 um2 at M2_LINE (M2.d)
COLUMN = 440                   # second-metal columns of different nets
SPACE_M1 = 180
SPACE_M1_RING = 240            # beside the ring, which may merge with a wide rail
RING_ACTIV = 300
RING_METAL = 260
RING_CONT_PITCH = 360
WELL_AROUND_RING = 310
PSD_AROUND_RING = 30
PSD_TO_NGATE = 300             # pSD.j
NWELL_TO_PTAP = 240            # NW.f
GRID = 5


def centre(box):
    return (box.left + box.right) // 2


def centre_y(box):
    return (box.bottom + box.top) // 2


def poly_pad(cell, cx, cy):
    """Contacted poly with a first-metal square over it."""
    square(cell, "gatpoly", cx, cy, PAD)
    square(cell, "cont", cx, cy, CONT)
    return square(cell, "metal1", cx, cy, PAD)


def strip_via(cell, strip):
    """A via on a contact strip at its centre, inside a first-metal pad of minimum area."""
    cx, cy = centre(strip), centre_y(strip)
    width, height = STRIP_PAD
    rect(cell, "metal1", cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2)
    square(cell, "via1", cx, cy, VIA)
    return cx, cy


def _via_pad(cell, cx, cy):
    square(cell, "metal1", cx, cy, PAD)
    square(cell, "via1", cx, cy, VIA)


def _m2_down(cell, cx, top, bottom):
    """A second-metal column from a via at `top` down to `bottom`, at least M2.d long."""
    bottom = min(bottom, top + VIA_END - M2_MIN_LENGTH)
    return rect(cell, "metal2", cx - M2_LINE // 2, bottom, cx + M2_LINE // 2, top + VIA_END)


def _finger_sizes(kind, w, w_b, l, dummy_w):
    """Finger sizes of A, B and the dummies; w and w_b are each side's total over two fingers."""
    side_a = rules.check(kind, w, l, 2)
    side_b = rules.check(kind, w if w_b is None else w_b, l, 2)
    finger_a = rules.check(kind, side_a.finger_nm / 1000, l)
    finger_b = rules.check(kind, side_b.finger_nm / 1000, l)
    dummy = rules.check(kind, finger_a.w_um if dummy_w is None else dummy_w, l)
    return finger_a, finger_b, dummy


def guard_ring(cell, kind):
    """A closed tap ring around what `cell` holds: n-well tap ("nwell") or substrate tap ("substrate").

    The ring is drawn Activ with a row of contacts and first metal all round, as the PCell taps would
    need nBuLay. Returns the ring's port, its four first-metal sides (bottom, top, left, right).
    """
    if kind not in RING_KINDS:
        raise rules.RuleError(f"ring {kind!r} is not a guard ring kind ({', '.join(RING_KINDS)})")
    layout = cell.layout()

    def region(name):
        return db.Region(cell.begin_shapes_rec(layer(layout, name)))

    # clearance of the ring's Activ from each layer of the contents
    clear = [(region("activ"), ACTIV_SPACE), (region("gatpoly"), POLY_TO_ACTIV),
             (region("metal1"), SPACE_M1_RING + (RING_ACTIV - RING_METAL) // 2), (region("cont"), 180)]
    if kind == "nwell":
        # pSD.d1 from the p-diffusion's implant
        clear.append((region("psd"), 30))
    else:
        clear.append((region("gatpoly") & region("activ"), PSD_TO_NGATE + PSD_AROUND_RING))
        clear.append((region("nwell"), NWELL_TO_PTAP))
    inner = db.Box()
    for shapes, space in clear:
        if not shapes.is_empty():
            inner += shapes.bbox().enlarged(space, space)
    if inner.empty():
        raise rules.RuleError(f"{cell.name} holds nothing to put a guard ring around")

    outer = inner.enlarged(RING_ACTIV, RING_ACTIV)
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    inset = (RING_ACTIV - RING_METAL) // 2
    metal = {}
    for name, box in sides.items():
        rect(cell, "activ", box.left, box.bottom, box.right, box.top)
        if name in ("bottom", "top"):
            metal[name] = rect(cell, "metal1", outer.left + inset, box.bottom + inset, outer.right - inset,
                               box.top - inset)
        else:
            metal[name] = rect(cell, "metal1", box.left + inset, outer.bottom + inset, box.right - inset,
                               outer.top - inset)

    # contacts: the top and bottom rows run through the corners, the side rows between them
    half = RING_ACTIV // 2
    for y in (outer.bottom + half, outer.top - half):
        for x in _spread(outer.left + half, outer.right - half):
            square(cell, "cont", x, y, CONT)
    for x in (outer.left + half, outer.right - half):
        for y in _spread(outer.bottom + half + RING_CONT_PITCH, outer.top - half - RING_CONT_PITCH):
            square(cell, "cont", x, y, CONT)

    if kind == "nwell":
        rect(cell, "nwell", *_edges(outer.enlarged(WELL_AROUND_RING, WELL_AROUND_RING)))
    else:
        for box in sides.values():
            rect(cell, "psd", *_edges(box.enlarged(PSD_AROUND_RING, PSD_AROUND_RING)))
    return [("metal1", metal[name]) for name in ("bottom", "top", "left", "right")]


def tap_strip(cell, kind, x1, x2, y):
    """A straight tap of drawn Activ from x1 to x2 centred on y, with contacts and first metal.

    The PCell ntap1 draws nBuLay, which beside the nBuLay that the deck derives from a wide n-well
    breaks NBL.b; a drawn n-well tap has none.
    """
    if kind not in RING_KINDS:
        raise rules.RuleError(f"tap {kind!r} is not a tap kind ({', '.join(RING_KINDS)})")
    half = RING_ACTIV // 2
    box = rect(cell, "activ", x1, y - half, x2, y + half)
    inset = (RING_ACTIV - RING_METAL) // 2
    metal = rect(cell, "metal1", x1 + inset, y - half + inset, x2 - inset, y + half - inset)
    for x in _spread(x1 + half, x2 - half):
        square(cell, "cont", x, y, CONT)
    if kind == "substrate":
        rect(cell, "psd", *_edges(box.enlarged(PSD_AROUND_RING, PSD_AROUND_RING)))
    return metal


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def _spread(first, last):
    """Contact centres from first to last at no less than the ring's contact pitch."""
    if last < first:
        return []
    count = (last - first) // RING_CONT_PITCH + 1
    if count == 1:
        return [(first + last) // 2]
    step = (last - first) / (count - 1)
    return [first + round(index * step / GRID) * GRID for index in range(count)]


def _one_diffusion(cell, kind, order, x0, library):
    """Single fingers left to right on one diffusion centred on y = 0, each sharing a contact column with
    the next; the first column's left edge at x0. Returns the columns, the gates and (size, drawn, activ)."""
    pcell = rules.PCELLS[kind]
    columns, gates, placed = [], [], []
    previous = None
    for size in order:
        drawn = device(kind, size.w_um, size.l_um, 1, layout=cell.layout(), library=library)
        strips = sorted((box for _, box in drawn.ports["S"] + drawn.ports["D"]), key=lambda box: box.left)
        activ = drawn.ports["activ"][0][1]
        if previous is None:
            x = x0 - strips[0].left
        else:
            # a wider device moves out by a contact pitch, so that the narrower end cap clears its activ
            step = CONTACT_PITCH if size.w_nm != previous[0].w_nm else 0
            x = previous[1].left + step - strips[0].left
        trans = db.Trans(x, -centre_y(activ))
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        left, right = (box.transformed(trans) for box in strips)
        here = activ.transformed(trans)
        if previous is None:
            columns.append(left)
        elif left != previous[1]:
            _join(cell, previous[1], left, min(here.height(), previous[2].height()), pcell)
            columns[-1] = db.Box(previous[1].left, min(previous[1].bottom, left.bottom), left.right,
                                 max(previous[1].top, left.top))
            rect(cell, "metal1", *_edges(columns[-1]))
        columns.append(right)
        gates.append(drawn.ports["G"][0][1].transformed(trans))
        placed.append((size, drawn, here))
        previous = (size, right, here)
    return columns, gates, placed


def pair(kind, w, l, dummies=1, ring=None, w_b=None, dummy_w=None, rail=None, name="pair",
         prefixes=("MA", "MB"), layout=None, library=devices.DEVICES_GDS, style="centroid"):
    """A matched pair A and B, in common centroid (A B B A on one diffusion) or split for a mirrored layout.

    `w` is A's total width over its two fingers and `w_b` B's (A's when not given). `dummies` fingers stand
    on a diffusion of their own at each end, gates on `rail` (VDD for a PMOS pair, VSS for an NMOS one).
    `ring` is None, "nwell" or "substrate". Ports GA, GB, DA, DB and S leave downwards on second metal; the
    rail port is the ring, or without one the dummies' ties.

    `style` "split" draws A B and A B on two diffusions either side of x = 0, so that a layout mirrored
    about that axis with A and B swapped is the same layout. Each port then holds two columns, the left
    diffusion's first, and the caller joins them.
    """
    if style not in STYLES:
        raise rules.RuleError(f"style {style!r} is not a pair style ({', '.join(STYLES)})")
    if kind not in rules.PCELLS:
        rules.check(kind, w, l)
    pcell = rules.PCELLS[kind]
    try:
        dummies = int(dummies)
    except (TypeError, ValueError):
        raise rules.RuleError(f"dummies {dummies!r} is not a whole number") from None
    if dummies < 0:
        raise rules.RuleError(f"dummies {dummies} is negative")
    if ring is not None and ring not in RING_KINDS:
        raise rules.RuleError(f"ring {ring!r} is not a guard ring kind ({', '.join(RING_KINDS)})")
    if ring is not None and RING_KINDS[ring] != pcell:
        raise rules.RuleError(f"a {ring} ring does not suit a {pcell} pair")
    finger_a, finger_b, dummy = _finger_sizes(kind, w, w_b, l, dummy_w)
    rail = rail or ("VDD" if pcell == "pmos" else "VSS")

    layout = layout or new_layout()
    if style == "split":
        return _split_pair(kind, finger_a, finger_b, dummy, dummies, ring, rail, name, prefixes, layout, library)
    cell = layout.create_cell(name)

    # the common-centroid row, centred on y = 0
    columns, gates, placed = _one_diffusion(cell, kind, [finger_a, finger_b, finger_b, finger_a], 0, library)
    row_left = min(box.left for _, _, box in placed)
    row_right = max(box.right for _, _, box in placed)

    # dummies on diffusions of their own, one activ space from the row
    islands = []
    if dummies:
        size = rules.check(kind, dummy.w_um * dummies, l, dummies)
        drawn = device(kind, size.w_um, size.l_um, size.fingers, layout=layout, library=library)
        activ = drawn.ports["activ"][0][1]
        for side, edge in (("L", row_left - ACTIV_SPACE - activ.right), ("R", row_right + ACTIV_SPACE - activ.left)):
            trans = db.Trans(edge, -centre_y(activ))
            cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
            strips = sorted((box.transformed(trans) for _, box in drawn.ports["S"] + drawn.ports["D"]),
                            key=lambda box: box.left)
            islands.append((side, size, drawn, strips, [box.transformed(trans) for _, box in drawn.ports["G"]]))

    top = max([box.top for _, _, box in placed] + [g.top - ENDCAP for *_, gs in islands for g in gs])
    all_strips = columns + [box for *_, strips, _ in islands for box in strips]
    leftmost = min(centre(box) for box in all_strips)
    rightmost = max(centre(box) for box in all_strips)

    # drains: vias at the strip centres; A's two drains meet on second metal above the row
    y_bar = top + ENDCAP + POLY_SPACE + PAD // 2
    da_left, da_right, db_strip = columns[0], columns[4], columns[2]
    via_y = {}
    for strip in (da_left, da_right, db_strip):
        via_y[centre(strip)] = strip_via(cell, strip)[1]
    x_da, x_db = centre(da_left), centre(db_strip)
    rect(cell, "metal2", x_da - M2_LINE // 2, y_bar - M2_LINE // 2, centre(da_right) + M2_LINE // 2,
         y_bar + M2_LINE // 2)
    rect(cell, "metal2", centre(da_right) - M2_LINE // 2, via_y[centre(da_right)] - VIA_END,
         centre(da_right) + M2_LINE // 2, y_bar)

    # A's gates on a poly bar above the row, out to the left on first metal
    g0, g3 = centre(gates[0]), centre(gates[3])
    rect(cell, "gatpoly", g0 - PAD // 2, y_bar - PAD // 2, g3 + PAD // 2, y_bar + PAD // 2)
    for gate in (gates[0], gates[3]):
        rect(cell, "gatpoly", gate.left, gate.top, gate.right, y_bar)
    poly_pad(cell, g0, y_bar)
    x_ga = leftmost - COLUMN
    rect(cell, "metal1", x_ga, y_bar - LINE // 2, g0, y_bar + LINE // 2)
    _via_pad(cell, x_ga, y_bar)

    # the source: both inner columns and every dummy strip down to one first-metal bar
    pads_bottom = min(cy - STRIP_PAD[1] // 2 for cy in via_y.values())
    strips_bottom = min(box.bottom for box in (da_left, da_right, db_strip))
    s_top = min(pads_bottom, strips_bottom) - SPACE_M1
    s_bar = rect(cell, "metal1", leftmost - 80, s_top - LINE, rightmost + 80, s_top)
    for strip in [columns[1], columns[3]] + [box for *_, strips, _ in islands for box in strips]:
        rect(cell, "metal1", strip.left, s_top - LINE, strip.right, strip.bottom)
    x_s = centre(columns[1])
    square(cell, "via1", x_s, centre_y(s_bar), VIA)

    # B's gates on a poly bar under the source bar, out to the right on first metal
    y_gb = s_bar.bottom - SPACE_M1 - PAD // 2
    rect(cell, "gatpoly", gates[1].left, y_gb - PAD // 2, gates[2].right, y_gb + PAD // 2)
    for gate in (gates[1], gates[2]):
        rect(cell, "gatpoly", gate.left, y_gb, gate.right, gate.bottom)
    poly_pad(cell, x_db, y_gb)
    x_gb = rightmost + COLUMN
    rect(cell, "metal1", x_db, y_gb - LINE // 2, x_gb, y_gb + LINE // 2)
    _via_pad(cell, x_gb, y_gb)

    # dummy gates up to contacted pads above A's bar
    y_tie = y_bar + PAD // 2 + SPACE_M1 + PAD // 2
    tie_pads = []
    for _, _, _, _, dummy_gates in islands:
        first, last = centre(dummy_gates[0]), centre(dummy_gates[-1])
        for gate in dummy_gates:
            rect(cell, "gatpoly", gate.left, gate.top, gate.right, y_tie)
        rect(cell, "gatpoly", first - PAD // 2, y_tie - PAD // 2, last + PAD // 2, y_tie + PAD // 2)
        tie_pads.append(poly_pad(cell, (first + last) // 2, y_tie))

    contents_bottom = y_gb - PAD // 2
    ring_ports = guard_ring(cell, ring) if ring else None
    if ring_ports:
        ring_top = ring_ports[1][1]
        rail_shapes = ring_ports
        for pad in tie_pads:
            rect(cell, "metal1", pad.left, pad.top, pad.right, ring_top.bottom)
        port_bottom = ring_ports[0][1].bottom - (RING_ACTIV - RING_METAL) // 2
    else:
        rail_shapes = [("metal1", pad) for pad in tie_pads]
        port_bottom = contents_bottom

    ports = {
        "GA": [("metal2", _m2_down(cell, x_ga, y_bar, port_bottom))],
        "GB": [("metal2", _m2_down(cell, x_gb, y_gb, port_bottom))],
        "DA": [("metal2", _m2_down(cell, x_da, y_bar, port_bottom))],
        "DB": [("metal2", _m2_down(cell, x_db, via_y[x_db], port_bottom))],
        "S": [("metal2", _m2_down(cell, x_s, centre_y(s_bar), port_bottom))],
        rail: rail_shapes,
    }

    # the drawn netlist: each finger between its two columns
    nets = ["DA", "S", "DB", "S", "DA"]
    body = "VDD" if pcell == "pmos" else "VSS"
    names = [f"{prefixes[0]}A", f"{prefixes[1]}A", f"{prefixes[1]}B", f"{prefixes[0]}B"]
    lines = [f".subckt {name} GA GB DA DB S {rail}" if rail == body else
             f".subckt {name} GA GB DA DB S {rail} {body}"]
    for index, (size, drawn, _) in enumerate(placed):
        gate = "GA" if index in (0, 3) else "GB"
        lines.append(drawn.netlist[0].format(name=names[index], d=nets[index], g=gate, s=nets[index + 1], b=body))
    for side, size, drawn, _, _ in islands:
        lines.append(drawn.netlist[0].format(name=f"DUMMY_{side}", d="S", g=rail, s="S", b=body))
    lines.append(f".ends {name}")
    return Drawn(layout, cell, ports, lines)


def _join(cell, left, right, height, pcell):
    """Activ, and for a PMOS the implant, across a split contact column."""
    cy = (centre_y(left) + centre_y(right)) // 2
    rect(cell, "activ", left.right, cy - height // 2, right.left, cy + height // 2)
    if pcell == "pmos":
        # as tall as the shorter device's implant, so that it leaves no notch
        rect(cell, "psd", left.left, cy - height // 2 - 300, right.right, cy + height // 2 + 300)


def _split_pair(kind, finger_a, finger_b, dummy, dummies, ring, rail, name, prefixes, layout, library):
    """The split style of pair(): dummy, A B, A B, dummy, with the axis at x = 0."""
    pcell = rules.PCELLS[kind]
    body = "VDD" if pcell == "pmos" else "VSS"
    cell = layout.create_cell(name)

    # two diffusions A B; the right one's A pad stands where the left one's B pad is mirrored
    islands = []
    x0 = 0
    for _ in range(2):
        columns, gates, placed = _one_diffusion(cell, kind, [finger_a, finger_b], x0, library)
        pads = (centre(columns[0]) - COLUMN, centre(columns[2]) + COLUMN)
        islands.append((columns, gates, placed, pads))
        if len(islands) == 1:
            axis = pads[1] + SPLIT_AXIS
            x0 = 2 * axis - pads[1] + COLUMN - columns[0].width() // 2
    activs = [box for *_, placed, _ in islands for _, _, box in placed]

    # dummies clear the outer gate pads on first metal and the diffusions on activ
    ties = []
    if dummies:
        size = rules.check(kind, dummy.w_um * dummies, dummy.l_um, dummies)
        drawn = device(kind, size.w_um, size.l_um, size.fingers, layout=layout, library=library)
        activ = drawn.ports["activ"][0][1]
        strips = sorted((box for _, box in drawn.ports["S"] + drawn.ports["D"]), key=lambda box: box.left)
        outer_left, outer_right = islands[0][3][0], islands[1][3][1]
        left_x = min(outer_left - PAD // 2 - SPACE_M1 - strips[-1].right,
                     min(box.left for box in activs) - ACTIV_SPACE - activ.right)
        right_x = max(outer_right + PAD // 2 + SPACE_M1 - strips[0].left,
                      max(box.right for box in activs) + ACTIV_SPACE - activ.left)
        for side, x in (("L", left_x), ("R", right_x)):
            trans = db.Trans(x, -centre_y(activ))
            cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
            here = activ.transformed(trans)
            placed_strips = [box.transformed(trans) for box in strips]
            dummy_gates = [box.transformed(trans) for _, box in drawn.ports["G"]]
            activs.append(here)
            ties.append((side, drawn, here, placed_strips, dummy_gates))

    # one implant over all the diffusions, since the PCell's own leaves gaps narrower than pSD.b
    if pcell == "pmos":
        rect(cell, "psd", *_edges(db.Region(cell.begin_shapes_rec(layer(layout, "psd"))).bbox()))

    # gates down to pads under the diffusions, A's out to the left and B's to the right
    y_pad = min(box.bottom for box in activs) - POLY_TO_ACTIV - PAD // 2
    strip_y = {}
    for columns, gates, _, (x_ga, x_gb) in islands:
        for gate, x_pad in ((gates[0], x_ga), (gates[1], x_gb)):
            rect(cell, "gatpoly", gate.left, y_pad, gate.right, gate.bottom)
            rect(cell, "gatpoly", min(x_pad - PAD // 2, gate.left), y_pad - PAD // 2,
                 max(x_pad + PAD // 2, gate.right), y_pad + PAD // 2)
            poly_pad(cell, x_pad, y_pad)
            square(cell, "via1", x_pad, y_pad, VIA)
        for column in columns:
            strip_y[centre(column)] = strip_via(cell, column)[1]

    # each dummy's gates and channel ends on the rail, through first metal above it
    blobs = []
    for _, _, here, placed_strips, dummy_gates in ties:
        y_tie = here.top + POLY_TO_ACTIV + PAD // 2
        first, last = centre(dummy_gates[0]), centre(dummy_gates[-1])
        for gate in dummy_gates:
            rect(cell, "gatpoly", gate.left, gate.top, gate.right, y_tie)
        rect(cell, "gatpoly", first - PAD // 2, y_tie - PAD // 2, last + PAD // 2, y_tie + PAD // 2)
        poly_pad(cell, (first + last) // 2, y_tie)
        blobs.append(rect(cell, "metal1", placed_strips[0].left, here.top - LINE, placed_strips[-1].right,
                          y_tie + PAD // 2))

    ring_ports = guard_ring(cell, ring) if ring else None
    if ring_ports:
        ring_top = ring_ports[1][1]
        for blob in blobs:
            rect(cell, "metal1", blob.left, blob.top, blob.right, ring_top.bottom)
        rail_shapes = ring_ports
        port_bottom = ring_ports[0][1].bottom - (RING_ACTIV - RING_METAL) // 2
    else:
        rail_shapes = [("metal1", blob) for blob in blobs]
        port_bottom = y_pad - PAD // 2

    ports = {port: [] for port in ("GA", "GB", "DA", "DB", "S")}
    for columns, _, _, (x_ga, x_gb) in islands:
        ports["GA"].append(("metal2", _m2_down(cell, x_ga, y_pad, port_bottom)))
        ports["GB"].append(("metal2", _m2_down(cell, x_gb, y_pad, port_bottom)))
        for port, column in zip(("DA", "S", "DB"), columns):
            ports[port].append(("metal2", _m2_down(cell, centre(column), strip_y[centre(column)], port_bottom)))
    ports[rail] = rail_shapes

    # the axis to x = 0
    shift = db.Trans(-axis, 0)
    cell.transform(shift)
    ports = {port: [(metal, box.transformed(shift)) for metal, box in shapes] for port, shapes in ports.items()}

    lines = [f".subckt {name} GA GB DA DB S {rail}" if rail == body else
             f".subckt {name} GA GB DA DB S {rail} {body}"]
    for suffix, (_, _, placed, _) in zip("AB", islands):
        for prefix, (d, g), (_, drawn, _) in zip(prefixes, (("DA", "GA"), ("DB", "GB")), placed):
            lines.append(drawn.netlist[0].format(name=f"{prefix}{suffix}", d=d, g=g, s="S", b=body))
    for side, drawn, *_ in ties:
        lines.append(drawn.netlist[0].format(name=f"DUMMY_{side}", d=rail, g=rail, s=rail, b=body))
    lines.append(f".ends {name}")
    return Drawn(layout, cell, ports, lines)


# devices turned a quarter, so that the gate runs across the cell and the contact strips are bars

GAP = 570                    # activ to activ across a gap that holds gate pads
PAD_RISE = 285               # a gap's pads from the lower activ
POLY = 150                   # gate tails and runs
TAIL_FROM_ACTIV = 70
STRIP_PAD = (430, 210)       # first metal round a via on a bar, along and across


@dataclass
class Turned:
    """A single-finger device turned a quarter: its activ, its two strips bottom first, its implant."""
    size: rules.Size
    drawn: Drawn
    activ: db.Box
    bars: list
    psd: list
    gate_y: int              # the gate's lower edge
    pad_y: int = None        # its gate pad's height, once drawn


def turned(cell, size, right, bottom, library=devices.DEVICES_GDS):
    """One PCell device turned a quarter, its activ's right end at `right` and its lower edge at `bottom`."""
    drawn = device(size.device, size.w_um, size.l_um, 1, layout=cell.layout(), library=library)
    trans = db.Trans(db.Trans.R90, right, bottom)
    cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    strips = sorted((box for _, box in drawn.ports["S"] + drawn.ports["D"]), key=lambda box: box.left)
    gate = drawn.ports["G"][0][1].transformed(trans)
    return Turned(size, drawn, drawn.ports["activ"][0][1].transformed(trans),
                  [box.transformed(trans) for box in strips],
                  [box.transformed(trans) for box in boxes(drawn.cell, "psd")], gate.bottom)


def bar_to(cell, bar, x):
    """First metal from a bar to a via at x on its centre line; returns the via's height."""
    cy = centre_y(bar)
    along, across = STRIP_PAD
    rect(cell, "metal1", min(bar.left, x), bar.bottom, max(bar.right, x), bar.top)
    rect(cell, "metal1", x - along // 2, cy - across // 2, x + along // 2, cy + across // 2)
    square(cell, "via1", x, cy, VIA)
    return cy


def gate_to(cell, placed, tail, pad_x, pad_y):
    """A turned device's gate out at its `tail` end ("inner" for the right, "outer" for the left), along
    a gap to a contacted pad at (pad_x, pad_y) with a via up to second metal."""
    activ, size = placed.activ, placed.size
    if tail == "inner":
        x1 = activ.right + TAIL_FROM_ACTIV
    elif tail == "outer":
        x1 = activ.left - TAIL_FROM_ACTIV - POLY
    else:
        raise rules.RuleError(f"a gate's tail leaves at the inner or outer end, not {tail!r}")
    x2 = x1 + POLY
    gate_top = placed.gate_y + size.l_nm
    if pad_y > gate_top:
        rect(cell, "gatpoly", x1, placed.gate_y, x2, pad_y + POLY // 2)
    else:
        rect(cell, "gatpoly", x1, pad_y - POLY // 2, x2, gate_top)
    rect(cell, "gatpoly", min(x1, pad_x), pad_y - PAD // 2, max(x2, pad_x), pad_y + PAD // 2)
    poly_pad(cell, pad_x, pad_y)
    square(cell, "via1", pad_x, pad_y, VIA)

