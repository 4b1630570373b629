"""The row decoder: ADDR[2:0] to the eight row selects, one NAND3 and inverter a row on the rails of pr9t."""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import devices, prims, rules, sizes
from ..prims import CONT, VIA, VIA_END, rect, square
from . import pr9t, pr9t2, rowdrv

ROWS = 8
BITS = 3
PORTS = [f"ADDR{bit}" for bit in range(BITS)] + [f"SEL{row}" for row in range(ROWS)] + ["VDD", "VSS"]
SIZE_KEYS = ["INV_N", "INV_P", "NAND_N", "NAND_P", "DRIVE_N", "DRIVE_P"]

SPACE_ACTIV = 210
SPACE_M1 = 180
M2_SPACE = 210
PAD = 300                    # contacted poly and its first-metal square, 0.09 um2
BAR = 210                    # first-metal bar
LINE = 200                   # second- and third-metal lines
LINE_PITCH = 410
M2_MIN_LENGTH = 720          # 0.144 um2 at LINE width (M2.d)
VIA_STEP = M2_MIN_LENGTH - 2 * VIA_END   # via1 to via2 along a minimum second-metal piece
POLY_BAR = 150               # poly joining a second PMOS finger to the first
PSD_TO_NGATE = 300           # pSD.j
PSD_TO_NTAP = 30             # pSD.d1
PSD_AROUND_PMOS = 300        # as the PCell draws it above and below
NWELL_AROUND_PMOS = 310
NWELL_TO_NACTIV = 310
NWELL_SPACE = 620            # NW.b
EDGE_CLEAR = 300             # nothing but rails, wells and SEL this close to the right edge
LEFT = 400                   # left edge to the first activ
TAP_X = 500
STRIP_AREA = 90000           # M1.d, nm2


@dataclass
class _Chain:
    """Devices of one row of a stage sharing contact columns, with the net of each column."""
    names: list
    keys: list
    nets: list
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    placed: list = field(default_factory=list)
    activ: db.Box = None
    psd: list = field(default_factory=list)


def _centre(box):
    return (box.left + box.right) // 2


def _centre_y(box):
    return (box.bottom + box.top) // 2


def _place(cell, chain, size_of, library, x, edge, bottom):
    """Place a chain from x with its activ's bottom (NMOS) or top (PMOS) on `edge`."""
    for name, key in zip(chain.names, chain.keys):
        size = size_of[key]
        drawn = prims.device(size.device, size.w_um, size.l_um, size.fingers, layout=cell.layout(),
                             library=library)
        activ = drawn.ports["activ"][0][1]
        trans = db.Trans(x - activ.left, edge - activ.bottom if bottom else edge - activ.top)
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        chain.placed.append((name, size, drawn, trans))
        strips = sorted((box.transformed(trans) for _, box in drawn.ports["S"] + drawn.ports["D"]),
                        key=lambda box: box.left)
        if chain.columns and strips[0] != chain.columns[-1]:
            raise rules.RuleError(f"decoder: {name} does not share its contact column")
        chain.columns += strips[1:] if chain.columns else strips
        chain.gates += [box.transformed(trans) for _, box in drawn.ports["G"]]
        here = activ.transformed(trans)
        chain.activ = here if chain.activ is None else chain.activ + here
        chain.psd += [box.transformed(trans) for box in prims.boxes(drawn.cell, "psd")]
        # the next device starts under this one's last contact column
        x = strips[-1].left - (strips[0].left - here.left)
    if len(chain.columns) != len(chain.nets):
        raise rules.RuleError(f"decoder: {'/'.join(chain.names)} has {len(chain.columns)} contact columns "
                              f"for {len(chain.nets)} nets")
    return chain


def _poly_pad(cell, gate, cx, cy):
    """A contacted poly pad centred at (cx, cy) on a gate's run, with its first-metal square."""
    half = PAD // 2
    rect(cell, "gatpoly", min(cx - half, gate.left), cy - half, max(cx + half, gate.right), cy + half)
    square(cell, "cont", cx, cy, CONT)
    return square(cell, "metal1", cx, cy, PAD)


def _via_on(cell, column, cy):
    """A via up from a contact column, on first metal widened away from the gate on its left; returns
    the via's x."""
    cx = column.left + BAR // 2
    rect(cell, "metal1", column.left, cy - VIA_END, column.left + BAR, cy + VIA_END)
    square(cell, "via1", cx, cy, VIA)
    return cx


def _riser(cell, cx, y1, direction=1):
    """Via1 at y1 and via2 one minimum second-metal piece along; returns the via2's height."""
    y2 = y1 + direction * VIA_STEP
    square(cell, "via1", cx, y1, VIA)
    rect(cell, "metal2", cx - LINE // 2, min(y1, y2) - VIA_END, cx + LINE // 2, max(y1, y2) + VIA_END)
    square(cell, "via2", cx, y2, VIA)
    return y2


def _join_gates(cell, nmos, pmos, name):
    """Poly from each NMOS gate up to the PMOS gate above it, as wide as both share."""
    for ngate, pgate in zip(nmos.gates, pmos.gates):
        left, right = max(ngate.left, pgate.left), min(ngate.right, pgate.right)
        if right - left < min(ngate.width(), pgate.width()):
            raise rules.RuleError(f"decoder: the gates of {name} do not line up")
        rect(cell, "gatpoly", left, ngate.top, right, pgate.bottom)


def _supplies(cell, chains, vss, vdd):
    for chain in chains:
        for net, box in zip(chain.nets, chain.columns):
            if net == "VSS":
                rect(cell, "metal1", box.left, vss.top, box.right, box.bottom)
            elif net == "VDD":
                rect(cell, "metal1", box.left, box.top, box.right, vdd.bottom)


def _implant(cell, chains):
    """One pSD over neighbouring PMOS chains whose implants would stand closer than pSD.b."""
    boxes = sorted((box for chain in chains for box in chain.psd), key=lambda box: box.left)
    for left, right in zip(boxes, boxes[1:]):
        if left.right < right.left:
            rect(cell, "psd", left.right, max(left.bottom, right.bottom), right.left, min(left.top, right.top))


def _frame(library):
    """pr9t's rails and outline, the pitch of pr9t2 up a column, rowdrv's SEL line, which sets SEL's
    track, and the bottom of rowdrv's n-well band, which the decoder's meets at the right edge."""
    bitcell = pr9t.draw(library=library)
    frame = {name: bitcell.ports[name][0][1] for name in ("VDD", "VSS")}
    frame["outline"] = prims.boxes(bitcell.cell, "boundary")[0]
    frame["step"] = pr9t2.step(pr9t2.draw(library=library))
    driver = rowdrv.draw(library=library)
    frame["SEL"] = driver.ports["SEL"][0][1]
    wells = prims.boxes(driver.cell, "nwell")
    if len(wells) != 1:
        raise rules.RuleError(f"decoder: rowdrv has {len(wells)} n-wells, not one band")
    frame["nwell"] = wells[0].bottom
    return frame


class _Edges:
    """Where the stages of a row stand between the rails, as rowdrv places them."""

    def __init__(self, layout, frame, library):
        ptap = prims.tap("ptap", layout, library)
        ptap_psd = prims.boxes(ptap.cell, "psd")[0]
        ptap_activ = prims.boxes(ptap.cell, "activ")[0]
        self.vss, self.vdd = frame["VSS"], frame["VDD"]
        self.nmos = self.vss.top + (ptap_psd.top - ptap_activ.top) + PSD_TO_NGATE
        self.pmos = self.vdd.bottom - PSD_TO_NTAP - PSD_AROUND_PMOS


def _inputs(layout, size_of, library, edges):
    """The three address inverters, side by side, each under its two address lines.

    Returns the cell, the chains and the x of each bit's true and complement line. The input pad stands
    left of the gate, clear of the output column on the right, so the true line stands over the pad and
    the complement line over the output column.
    """
    cell = layout.create_cell("decoder_inputs")
    chains, lines = [], []
    x = LEFT
    for bit in range(BITS):
        name = f"ADDR{bit}"
        nmos = _place(cell, _Chain([f"{name}_N"], ["INV_N"], ["VSS", f"{name}_N"]), size_of, library, x,
                      edges.nmos, True)
        pmos = _place(cell, _Chain([f"{name}_P"], ["INV_P"], ["VDD", f"{name}_N"]), size_of, library, x,
                      edges.pmos, False)
        _join_gates(cell, nmos, pmos, name)
        out = nmos.columns[1]
        rect(cell, "metal1", min(out.left, pmos.columns[1].left), out.top, max(out.right, pmos.columns[1].right),
             pmos.columns[1].bottom)
        gate = nmos.gates[0]
        pad_x = out.left - SPACE_M1 - PAD // 2
        levels = _input_levels(nmos, pmos)
        _poly_pad(cell, gate, pad_x, levels[0])
        lines.append((pad_x, _via_on(cell, out, levels[1])))
        chains += [nmos, pmos]
        x = max(nmos.activ.right, pmos.activ.right) + SPACE_ACTIV
    _supplies(cell, chains, edges.vss, edges.vdd)
    _implant(cell, [chain for chain in chains if chain.psd])
    xs = sorted(x for pair in lines for x in pair)
    if any(b - a < LINE_PITCH for a, b in zip(xs, xs[1:])):
        raise rules.RuleError("decoder: two address lines stand closer than the third-metal pitch")
    return cell, chains, lines


def _input_levels(nmos, pmos):
    """Heights of an address inverter's input pad and output via.

    The pad stands low in the gap. The output's via stands one riser and a pad higher on the output
    column, because Magic reads two vias whose gap is V1.b as one contact, and the two risers are only a
    line pitch apart.
    """
    low = nmos.activ.top + SPACE_M1 + PAD // 2
    high = low + VIA_STEP + PAD
    if low + PAD // 2 + SPACE_M1 > pmos.activ.bottom or high + VIA_END > pmos.activ.top:
        raise rules.RuleError("decoder: INV_N and INV_P leave no room for the inverters' pads and risers")
    return low, high


@dataclass
class _Body:
    """A row's devices and fixed wiring, with where the address stubs and SEL meet it."""
    cell: db.Cell
    chains: list
    pads: list               # (x, y) of the gate pads of A, B and C
    sel: db.Box
    right: int


def _body(layout, size_of, library, frame, edges, least_right):
    """NAND3 and the SEL inverter of one row, drawn once for all eight rows, with the right edge at
    least at `least_right`."""
    cell = layout.create_cell("decoder_row")
    names = [f"NAND_N{gate}" for gate in "ABC"]
    nand_n = _place(cell, _Chain(names, ["NAND_N"] * 3, ["Y", "MA", "MB", "VSS"]), size_of, library, LEFT,
                    edges.nmos, True)
    nand_p = _place(cell, _Chain([f"NAND_P{gate}" for gate in "ABC"], ["NAND_P"] * 3, ["Y", "VDD", "Y", "VDD"]),
                    size_of, library, LEFT, edges.pmos, False)
    _join_gates(cell, nand_n, nand_p, "NAND")

    # Y leaves the NMOS row by a jog to the left, so that its spine keeps clear of A's pad, and joins
    # the PMOS drains on a bar under the PMOS row, clear of its VDD columns
    y_top = nand_p.activ.bottom - SPACE_M1
    first = nand_n.columns[0]
    spine_left = first.left - BAR
    rect(cell, "metal1", spine_left, first.top - BAR, first.right, first.top)
    rect(cell, "metal1", spine_left, first.top - BAR, first.left, y_top)
    for column in (nand_p.columns[0], nand_p.columns[2]):
        rect(cell, "metal1", column.left, y_top - BAR, column.right, column.bottom)

    # the series nodes reach the first-metal minimum area upwards, on the grid
    for column in nand_n.columns[1:3]:
        if column.width() * column.height() < STRIP_AREA:
            top = column.bottom + -(-STRIP_AREA // (column.width() * prims.GRID)) * prims.GRID
            rect(cell, "metal1", column.left, column.top, column.right, top)

    # B on a pad under the Y bar, A and C one second-metal pitch lower. A's and C's stubs run to lines
    # on either side and share their height, and C's may pass under the start of SEL; _stubs() checks both.
    # In a taller bitcell the Y bar follows the VDD rail up, and SEL's track, which rowdrv sets between
    # WLPD and VVSS, need not rise as far, so the pads stand no higher than lets C's stub pass M2.b under SEL.
    pads = []
    upper = min(y_top - BAR - SPACE_M1 - PAD // 2, frame["SEL"].bottom - M2_SPACE - LINE // 2 + LINE_PITCH)
    for gate, cy in zip(nand_n.gates, (upper - LINE_PITCH, upper, upper - LINE_PITCH)):
        _poly_pad(cell, gate, _centre(gate), cy)
        square(cell, "via1", _centre(gate), cy, VIA)
        pads.append((_centre(gate), cy))
    lowest = min(cy for _, cy in pads) - PAD // 2
    reach = max([nand_n.activ.top] + [column.top for column in nand_n.columns])
    if lowest - reach < SPACE_M1:
        raise rules.RuleError(f"decoder: NAND_N of W {size_of['NAND_N'].w_um:g} um and NAND_P of W "
                              f"{size_of['NAND_P'].w_um:g} um leave no room for the three input pads")

    # the SEL inverter, one jog lane right of the NAND
    jog_left = max(nand_n.columns[-1].right, nand_p.columns[-1].right) + SPACE_M1
    x = jog_left + BAR + SPACE_M1 - (nand_n.columns[0].left - nand_n.activ.left)
    x = max(x, max(nand_n.activ.right, nand_p.activ.right) + SPACE_ACTIV)
    drive_n = _place(cell, _Chain(["DRIVE_N"], ["DRIVE_N"], ["VSS", "SEL"]), size_of, library, x, edges.nmos, True)
    fingers = size_of["DRIVE_P"].fingers
    if fingers > 2:
        raise rules.RuleError(f"decoder: DRIVE_P in {fingers} fingers is not drawn; one or two are")
    drive_p = _place(cell, _Chain(["DRIVE_P"], ["DRIVE_P"], ["VDD", "SEL", "VDD"][:fingers + 1]), size_of, library,
                     x, edges.pmos, False)
    for chain in (nand_n, drive_n):
        if chain.activ.top + NWELL_TO_NACTIV > frame["nwell"]:
            raise rules.RuleError(f"decoder: {chain.keys[0]} of W {size_of[chain.keys[0]].w_um:g} um reaches "
                                  "the n-well")
    for chain in (nand_p, drive_p):
        if chain.activ.bottom - NWELL_AROUND_PMOS < frame["nwell"]:
            size = size_of[chain.keys[0]]
            raise rules.RuleError(f"decoder: {chain.keys[0]} of W {size.w_um:g} um in {size.fingers} "
                                  f"finger{'s' if size.fingers > 1 else ''} reaches below the n-well")
    _join_gates(cell, drive_n, drive_p, "DRIVE")
    if fingers == 2:
        first, second = drive_p.gates
        rect(cell, "gatpoly", first.left, first.bottom - POLY_BAR, second.right, first.bottom)

    # output spine, and the via up to SEL's track on DRIVE_P's output column or, for a narrow DRIVE_P, on
    # the spine below it
    out_n, out_p = drive_n.columns[1], drive_p.columns[1]
    spine = rect(cell, "metal1", min(out_n.left, out_p.left), out_n.top, max(out_n.right, out_p.right),
                 out_p.bottom)
    sel_y = _centre_y(frame["SEL"])
    if not spine.bottom < sel_y < out_p.top:
        raise rules.RuleError("decoder: SEL's track does not cross the SEL inverter's output")
    sel_x = _via_on(cell, out_p if sel_y > out_p.bottom else spine, sel_y)

    # DRIVE's input pad left of its gate, and Y down to it between the stages
    gate = drive_n.gates[0]
    pad_x = min(out_n.left, out_p.left) - SPACE_M1 - PAD // 2
    pad_y = drive_p.activ.bottom - SPACE_M1 - PAD // 2
    if pad_y - PAD // 2 - drive_n.activ.top < SPACE_M1:
        raise rules.RuleError(f"decoder: DRIVE_N of W {size_of['DRIVE_N'].w_um:g} um leaves no room for its "
                              "input pad")
    _poly_pad(cell, gate, pad_x, pad_y)
    jog_right = jog_left + BAR
    if drive_n.columns[0].left - jog_right < SPACE_M1:
        raise rules.RuleError("decoder: no room for Y between the NAND and the SEL inverter")
    rect(cell, "metal1", spine_left, y_top - BAR, jog_right, y_top)
    rect(cell, "metal1", jog_left, pad_y - BAR // 2, jog_right, y_top)
    rect(cell, "metal1", jog_left, pad_y - BAR // 2, pad_x, pad_y + BAR // 2)

    chains = [nand_n, nand_p, drive_n, drive_p]
    _supplies(cell, chains, edges.vss, edges.vdd)
    _implant(cell, [nand_p, drive_p])

    # the PCell's own n-well round DRIVE_P stays inside, so that the band meets the edge straight
    right = max(drive_n.activ.right, drive_p.activ.right) + EDGE_CLEAR
    right = max([right, least_right] + [box.right for box in prims.boxes(cell, "nwell")])
    sel = rect(cell, "metal2", sel_x - VIA_END, frame["SEL"].bottom, right, frame["SEL"].top)
    return _Body(cell, chains, pads, sel, right)


def _stub_span(pad, line_x):
    """The x extent of the second metal from a gate pad to an address line, lengthened past the pad
    where it is shorter than M2.d allows."""
    x = pad[0]
    left, right = min(x, line_x) - VIA_END, max(x, line_x) + VIA_END
    if right - left < M2_MIN_LENGTH:
        if line_x <= x:
            right = left + M2_MIN_LENGTH
        else:
            left = right - M2_MIN_LENGTH
    return left, right


def _stubs(cell, pads, line_xs, row, sel):
    """Second metal from each gate pad to its address line, with the via up to the line."""
    spans = [(_stub_span(pad, x), pad[1]) for pad, x in zip(pads, line_xs)]
    for index, ((left, right), y) in enumerate(spans):
        box = db.Box(left, y - LINE // 2, right, y + LINE // 2)
        for (other_left, other_right), other_y in spans[index + 1:]:
            apart = max(other_left - right, left - other_right)
            if other_y == y and apart < M2_SPACE:
                raise rules.RuleError(f"decoder: two address stubs of row {row} share a height "
                                      f"{apart} nm apart")
        if box.enlarged(M2_SPACE - 1, M2_SPACE - 1).overlaps(sel):
            raise rules.RuleError(f"decoder: an address stub of row {row} comes within M2.b of SEL")
        rect(cell, "metal2", *_edges(box))
    for (_, y), x in zip(spans, line_xs):
        square(cell, "via2", x, y, VIA)


def line_name(bit, row):
    """The address line that gate `bit` of row `row` takes: the true line where the row's bit is 1."""
    return f"ADDR{bit}" if (row >> bit) & 1 else f"ADDR{bit}_N"


def row_trans(row, vdd, step):
    """Row 2p as drawn and row 2p+1 mirrored about the centre of the VDD rail `vdd`, pair p `step` higher."""
    pair, odd = divmod(row, 2)
    if odd:
        return db.Trans(db.Trans.M0, 0, 2 * _centre_y(vdd) + pair * step)
    return db.Trans(0, pair * step)


def draw(size_of=None, layout=None, library=devices.DEVICES_GDS):
    """Draw the decoder from the sizes file; returns a prims.Drawn with ports and the drawn netlist."""
    size_of = size_of or sizes.load("decoder")
    missing = set(SIZE_KEYS) - set(size_of)
    if missing:
        raise rules.RuleError(f"sizes.toml [decoder] lacks {', '.join(sorted(missing))}")
    for key in SIZE_KEYS:
        if key != "DRIVE_P" and size_of[key].fingers != 1:
            raise rules.RuleError(f"decoder: {key} in {size_of[key].fingers} fingers is not drawn; one is")

    frame = _frame(library)
    vss, vdd, outline, step = frame["VSS"], frame["VDD"], frame["outline"], frame["step"]
    layout = layout or prims.new_layout()
    edges = _Edges(layout, frame, library)

    # The cell is as wide as the row or the address inverters need. Their n-well stops NW.b short of the
    # right edge, and the VSS strap stands a line pitch right of the last address line.
    inputs, input_chains, lines = _inputs(layout, size_of, library, edges)
    pmos_right = max(chain.activ.right for chain in input_chains if chain.psd) + NWELL_AROUND_PMOS
    strap_right = max(x for pair in lines for x in pair) + LINE_PITCH + LINE // 2 + EDGE_CLEAR
    body = _body(layout, size_of, library, frame, edges, max(pmos_right + NWELL_SPACE, strap_right))
    right = body.right
    line_x = {}
    for bit, (true_x, complement_x) in enumerate(lines):
        line_x[f"ADDR{bit}"], line_x[f"ADDR{bit}_N"] = true_x, complement_x

    # rows: the body and each row's three stubs, in the row's own frame
    top = layout.create_cell("decoder")
    for row in range(ROWS):
        cell = layout.create_cell(f"decoder_row{row}")
        cell.insert(db.CellInstArray(body.cell.cell_index(), db.Trans()))
        _stubs(cell, body.pads, [line_x[line_name(bit, row)] for bit in range(BITS)], row, body.sel)
        _rails(cell, vss, vdd, 0, right)
        rect(cell, "nwell", 0, frame["nwell"], right, outline.top)
        top.insert(db.CellInstArray(cell.cell_index(), row_trans(row, vdd, step)))

    # the address inverters mirrored about row 0's VSS rail, their n-well clear of the right edge
    input_trans = db.Trans(db.Trans.M0, 0, 2 * _centre_y(vss))
    inner = right - NWELL_SPACE
    _rails(inputs, vss, vdd, 0, right, vdd_right=inner)
    rect(inputs, "nwell", 0, frame["nwell"], inner, outline.top)
    top.insert(db.CellInstArray(inputs.cell_index(), input_trans))
    bottom = outline.transformed(input_trans).bottom
    height = outline.transformed(row_trans(ROWS - 1, vdd, step)).top

    # risers from each inverter's pad and output up to its lines
    complement_from = {}
    for bit, chains in enumerate(zip(input_chains[0::2], input_chains[1::2])):
        true_x, complement_x = lines[bit]
        low, high = _input_levels(*chains)
        _riser(inputs, true_x, low)
        complement_from[bit] = input_trans * db.Point(complement_x, _riser(inputs, complement_x, high))

    # address lines on third metal: true lines from the bottom edge, complements from their inverter
    port_shapes = {}
    for bit in range(BITS):
        true_x, complement_x = lines[bit]
        rect(top, "metal3", true_x - LINE // 2, bottom, true_x + LINE // 2, height)
        start = complement_from[bit].y - VIA_END
        rect(top, "metal3", complement_x - LINE // 2, start, complement_x + LINE // 2, height)
        pin = db.Box(true_x - LINE // 2, bottom, true_x + LINE // 2, outline.bottom)
        port_shapes[f"ADDR{bit}"] = ("metal3", pin)

    # ties and supply straps, once on every rail
    vss_rails = sorted({_centre_y(vss.transformed(row_trans(row, vdd, step))) for row in range(ROWS)})
    vdd_rails = sorted({_centre_y(vdd.transformed(row_trans(row, vdd, step))) for row in range(ROWS)}
                       | {_centre_y(vdd.transformed(input_trans))})
    _straps(top, body, list(line_x.values()), vss_rails, vdd_rails)
    _ties(top, layout, library, vss_rails, vdd_rails)

    for row in range(ROWS):
        port_shapes[f"SEL{row}"] = ("metal2", body.sel.transformed(row_trans(row, vdd, step)))
    port_shapes["VDD"] = ("metal1", db.Box(0, vdd.bottom, right, vdd.top))
    port_shapes["VSS"] = ("metal1", db.Box(0, vss.bottom, right, vss.top))
    for metal, box in port_shapes.values():
        rect(top, metal, *_edges(box))
    ports = prims.labelled(top, port_shapes, PORTS)
    rect(top, "boundary", 0, bottom, right, height)
    return prims.Drawn(layout, top, ports, _netlist(body, input_chains))


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def _rails(cell, vss, vdd, left, right, vdd_right=None):
    rect(cell, "metal1", left, vss.bottom, right, vss.top)
    rect(cell, "metal1", left, vdd.bottom, vdd_right or right, vdd.top)


def _straps(top, body, line_xs, vss_rails, vdd_rails):
    """Third-metal straps that join every VDD rail and every VSS rail inside the cell.

    VDD's stands left of the address lines, since the address inverters' VDD rail stops short of the
    right edge, and VSS's right of them.
    """
    vdd_x = min(line_xs) - LINE_PITCH
    vss_x = max(line_xs) + LINE_PITCH
    if vdd_x - LINE // 2 < 0:
        raise rules.RuleError("decoder: no room for the VDD strap left of the address lines")
    if vss_x + LINE // 2 > body.right - EDGE_CLEAR:
        raise rules.RuleError("decoder: the VSS strap reaches the right edge")
    for x, rails in ((vdd_x, vdd_rails), (vss_x, vss_rails)):
        # each via2 steps toward the middle of the cell, so the topmost rail's steps down
        tops = []
        for index, y in enumerate(rails):
            direction = -1 if index == len(rails) - 1 else 1
            tops.append(_riser(top, x, y, direction))
            square(top, "via1", x, y, VIA)
        rect(top, "metal3", x - LINE // 2, min(tops) - VIA_END, x + LINE // 2, max(tops) + VIA_END)


def _ties(top, layout, library, vss_rails, vdd_rails):
    ptap = prims.tap("ptap", layout, library)
    ntap = prims.tap("ntap", layout, library)
    ptap_activ = prims.boxes(ptap.cell, "activ")[0]
    ntap_activ = prims.boxes(ntap.cell, "activ")[0]
    for y in vss_rails:
        top.insert(db.CellInstArray(ptap.cell.cell_index(),
                                    db.Trans(TAP_X - ptap_activ.left, y - _centre_y(ptap_activ))))
    for y in vdd_rails:
        top.insert(db.CellInstArray(ntap.cell.cell_index(),
                                    db.Trans(TAP_X - ntap_activ.left, y - _centre_y(ntap_activ))))


def _netlist(body, input_chains):
    """The devices as drawn, with each row's nets; compared with the rendered schematic in a test."""
    lines = [f".subckt decoder {' '.join(PORTS)}"]

    def add(chain, gate_of, net_of, name_of):
        column = 0
        for name, size, drawn, _ in chain.placed:
            nets = [net_of(net) for net in chain.nets[column:column + size.fingers + 1]]
            sources, drains = nets[0::2], nets[1::2]
            if len(set(sources)) != 1 or len(set(drains)) != 1:
                raise rules.RuleError(f"decoder: the fingers of {name} do not share their nets")
            body_net = "VSS" if size.pcell == "nmos" else "VDD"
            lines.append(drawn.netlist[0].format(name=name_of(name), d=drains[0], g=gate_of(name),
                                                 s=sources[0], b=body_net))
            column += size.fingers

    for nmos, pmos in zip(input_chains[0::2], input_chains[1::2]):
        for chain in (nmos, pmos):
            add(chain, lambda name: name[:-2], lambda net: net, lambda name: name)

    for row in range(ROWS):
        nets = {"Y": f"SEL{row}_N", "SEL": f"SEL{row}", "MA": f"NAND{row}_MA", "MB": f"NAND{row}_MB"}
        gates = {f"NAND_{kind}{gate}": line_name(bit, row) for bit, gate in enumerate("ABC") for kind in "NP"}
        gates.update({"DRIVE_N": f"SEL{row}_N", "DRIVE_P": f"SEL{row}_N"})
        names = {f"NAND_{kind}{gate}": f"NAND{row}_{kind}{gate}" for gate in "ABC" for kind in "NP"}
        names.update({"DRIVE_N": f"SEL{row}_N", "DRIVE_P": f"SEL{row}_P"})
        for chain in body.chains:
            add(chain, gates.get, lambda net: nets.get(net, net), names.get)
    lines.append(".ends decoder")
    return lines


def main(argv=None):
    """`python3 -m jabtile.cells.decoder` writes build/decoder.gds."""
    return prims.cell_main("decoder", draw, argv)


if __name__ == "__main__":
    sys.exit(main())
