"""The pulsed PMOS sense amplifier sense_amp: two device rows on either side of a routing channel."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import devices, prims, rules, sizes
from ..prims import COLUMN, PAD, VIA, VIA_END, rect, square

PORTS = ["RBL", "REF", "ISO", "SAE", "DOUT", "VDD", "VSS"]
INPUTS = ["RBL", "REF", "ISO", "SAE"]
OUTPUTS = ["DOUT"]

# name, size key, drain, gate, source, as in the template
NMOS_ROW = [
    ("ISO_R", "ISO", "RBL", "ISO", "INR"),
    ("ISO_F", "ISO", "REF", "ISO", "INF"),
    ("LOAD_R", "LOAD", "XR", "XF", "VSS"),
    ("RESET_R", "RESET", "XR", "SAE_N", "VSS"),
    ("RESET_F", "RESET", "XF", "SAE_N", "VSS"),
    ("LOAD_F", "LOAD", "XF", "XR", "VSS"),
    ("SAE_N", "SAE_N", "SAE_N", "SAE", "VSS"),
    ("BUF_RN", "LATCH_N", "XR_N", "XR", "VSS"),
    ("BUF_FN", "LATCH_N", "XF_N", "XF", "VSS"),
    ("OUT_NA", "LATCH_N", "DOUT", "XF_N", "OUT_M"),
    ("OUT_NB", "LATCH_N", "OUT_M", "DOUT_N", "VSS"),
    ("OUTN_NA", "LATCH_N", "DOUT_N", "XR_N", "OUTN_M"),
    ("OUTN_NB", "LATCH_N", "OUTN_M", "DOUT", "VSS"),
]
PMOS_ROW = [
    ("SAE_P", "SAE_P", "SAE_N", "SAE", "VDD"),
    ("TAIL", "TAIL", "TAIL", "SAE_N", "VDD"),
    ("BUF_RP", "LATCH_P", "XR_N", "XR", "VDD"),
    ("BUF_FP", "LATCH_P", "XF_N", "XF", "VDD"),
    ("OUT_PA", "LATCH_P", "DOUT", "XF_N", "VDD"),
    ("OUT_PB", "LATCH_P", "DOUT", "DOUT_N", "VDD"),
    ("OUTN_PA", "LATCH_P", "DOUT_N", "XR_N", "VDD"),
    ("OUTN_PB", "LATCH_P", "DOUT_N", "DOUT", "VDD"),
]
# the pair's ports on the template's nets; A is the RBL side
PAIR_NETS = {"GA": "INR", "GB": "INF", "DA": "XR", "DB": "XF", "S": "TAIL", "VDD": "VDD"}
PAIR_KEYS = ("PAIR_R", "PAIR_F", "DUMMY")
SIZE_KEYS = sorted({key for _, key, *_ in NMOS_ROW + PMOS_ROW} | set(PAIR_KEYS))
SUPPLIES = ("VDD", "VSS")

MARGIN = 240                 # outline past the rails, as pr9t
PSD_TO_NGATE = 300           # pSD.j
PSD_AROUND_PMOS = 300        # as the PCell draws it
PSD_TO_NTAP = 30             # pSD.d1
NWELL_AROUND_PMOS = 310      # NW.c
POLY_TO_ACTIV = 70
TRACK_PITCH = 410            # third-metal tracks
TRACK = 200
CHANNEL_CLEARANCE = 450      # the lowest top-row via above the highest track, so every column meets M2.d
STACK_PAD = 720              # second and third metal under a via3, 0.144 um2
TRACK_SPACE = 300
KEEP_OUT = 240               # first metal beside the guard ring
TAP_PITCH = 6000
TAP_CLEARANCE = 1000         # the n-well tie under the VDD rail stops short of the guard ring
VDD_RAIL = 520               # as tall as pr9t's


@dataclass
class _Terminal:
    """A column from a device down to its net's track on second metal (top row) or up on fourth (bottom row)."""
    net: str
    x: int
    top: bool
    end: int                 # a bottom column's via, or the far end of a top column's second metal


@dataclass
class _Row:
    placed: list = field(default_factory=list)      # name, size, drawn, strip nets, gate net
    terminals: list = field(default_factory=list)
    strips: list = field(default_factory=list)      # strip nets, strips
    activ: list = field(default_factory=list)
    implants: list = field(default_factory=list)
    right: int = 0


def _device_row(cell, entries, size_of, library, x0, edge, bottom_row):
    """Single devices left to right, each with its gate column on its left.

    An NMOS row stands on `edge` with its gate pads above it, a PMOS row hangs from `edge` with its pads
    below. A supply strip runs to its rail on first metal; every other strip and the gate get a column.
    """
    row = _Row()
    layout = cell.layout()
    cursor = x0
    slots = []
    for name, key, drain, gate, source in entries:
        size = size_of[key]
        drawn = prims.device(size.device, size.w_um, size.l_um, size.fingers, layout=layout, library=library)
        strips = sorted((box for _, box in drawn.ports["S"] + drawn.ports["D"]), key=lambda box: box.left)
        activ = drawn.ports["activ"][0][1]
        x_gate = cursor + PAD // 2
        dx = x_gate + COLUMN - prims.centre(strips[0])
        dy = edge - activ.bottom if bottom_row else edge - activ.top
        trans = db.Trans(dx, dy)
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        strips = [box.transformed(trans) for box in strips]
        # the supply on the first strip; a channel is symmetric
        nets = [source, drain] if size.fingers == 1 else [source, drain, source]
        if size.fingers == 1 and drain in SUPPLIES:
            nets.reverse()
        row.placed.append((name, size, drawn, nets, gate))
        row.activ.append(activ.transformed(trans))
        row.implants += [box.transformed(trans) for box in prims.boxes(drawn.cell, "psd")]
        slots.append((x_gate, strips, [box.transformed(trans) for _, box in drawn.ports["G"]], nets, gate))
        cursor = prims.centre(strips[-1]) + COLUMN - PAD // 2
    row.right = cursor

    if bottom_row:
        y_pad = max(box.top for box in row.activ) + POLY_TO_ACTIV + PAD // 2
    else:
        y_pad = min(box.bottom for box in row.activ) - POLY_TO_ACTIV - PAD // 2
    for x_gate, strips, gates, nets, gate_net in slots:
        for gate in gates:
            if bottom_row:
                rect(cell, "gatpoly", gate.left, gate.top, gate.right, y_pad)
            else:
                rect(cell, "gatpoly", gate.left, y_pad, gate.right, gate.bottom)
        rect(cell, "gatpoly", x_gate - PAD // 2, y_pad - PAD // 2, gates[-1].right, y_pad + PAD // 2)
        prims.poly_pad(cell, x_gate, y_pad)
        square(cell, "via1", x_gate, y_pad, VIA)
        row.terminals.append(_Terminal(gate_net, x_gate, not bottom_row, y_pad if bottom_row else y_pad + VIA_END))
        for net, strip in zip(nets, strips):
            if net in SUPPLIES:
                continue
            cx, cy = prims.strip_via(cell, strip)
            row.terminals.append(_Terminal(net, cx, not bottom_row, cy if bottom_row else cy + VIA_END))
        row.strips.append((nets, strips))
    return row


def _supply_strips(cell, row, rail_edge, bottom_row):
    for nets, strips in row.strips:
        for net, strip in zip(nets, strips):
            if net in SUPPLIES:
                if bottom_row:
                    rect(cell, "metal1", strip.left, rail_edge, strip.right, strip.bottom)
                else:
                    rect(cell, "metal1", strip.left, strip.top, strip.right, rail_edge)


def _implant_between(cell, row):
    """pSD across the gap between neighbours, which is narrower than pSD.b allows."""
    for left, right in zip(row.implants, row.implants[1:]):
        if right.left > left.right:
            rect(cell, "psd", left.right, max(left.bottom, right.bottom), right.left, min(left.top, right.top))


def _tracks(spans):
    """Left-edge packing of the nets' spans onto tracks, lowest track first; net to track index."""
    ends, track_of = [], {}
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        low, high = spans[net]
        index = next((i for i, end in enumerate(ends) if low >= end + TRACK_SPACE), len(ends))
        if index == len(ends):
            ends.append(high)
        ends[index] = high
        track_of[net] = index
    return track_of


def _stack(cell, x, y):
    """Second and third metal pads with vias up from a via1 at (x, y) to a fourth-metal column."""
    for metal in ("metal2", "metal3"):
        rect(cell, metal, x - TRACK // 2, y - STACK_PAD // 2, x + TRACK // 2, y + STACK_PAD // 2)
    square(cell, "via2", x, y, VIA)
    square(cell, "via3", x, y, VIA)


def _spans(terminals, right_edge):
    spans = {}
    for terminal in terminals:
        low, high = spans.get(terminal.net, (terminal.x, terminal.x))
        spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    out = {}
    for net, (low, high) in spans.items():
        low, high = low - VIA_END, high + VIA_END
        if net in INPUTS:
            low = 0
        if net in OUTPUTS:
            high = right_edge
        out[net] = (low, max(high, low + prims.M2_MIN_LENGTH))
    return out


def _sizes(size_of):
    missing = [key for key in SIZE_KEYS if key not in size_of]
    if missing:
        raise rules.RuleError(f"sense_amp: sizes.toml [sense_amp] lacks {', '.join(missing)}")
    pair_sizes = [size_of[key] for key in PAIR_KEYS]
    for key, size in zip(PAIR_KEYS, pair_sizes):
        if size.fingers != 1:
            raise rules.RuleError(f"sense_amp: {key} has {size.fingers} fingers; the pair draws one finger a device")
    if len({(size.device, size.l_nm) for size in pair_sizes}) != 1:
        raise rules.RuleError("sense_amp: PAIR_R, PAIR_F and DUMMY must share device and L")


def draw(size_of=None, layout=None, library=devices.DEVICES_GDS, ring="nwell"):
    """Draw sense_amp from the sizes file; returns a prims.Drawn with its ports and the drawn netlist."""
    size_of = size_of or sizes.load("sense_amp")
    _sizes(size_of)
    layout = layout or prims.new_layout()
    cell = layout.create_cell("sense_amp")

    # the input pair in its guard ring, drawn in a cell of its own and placed in the top row
    a, b, dummy = (size_of[key] for key in PAIR_KEYS)
    pair = prims.pair(a.device, 2 * a.w_um, a.l_um, dummies=1, ring=ring, w_b=2 * b.w_um, dummy_w=dummy.w_um,
                      rail="VDD", name="sense_amp_pair", prefixes=("PAIR_R", "PAIR_F"), layout=layout,
                      library=library)

    # The top row is drawn in a cell of its own with the VDD rail's lower edge at y = 0, and moved up once
    # the channel's height is known.
    upper = layout.create_cell("sense_amp_top_row")
    rail_port = max((box for _, box in pair.ports["VDD"]), key=lambda box: box.top)
    core = db.Region(pair.cell.begin_shapes_rec(prims.layer(layout, "activ")))
    core += db.Region(pair.cell.begin_shapes_rec(prims.layer(layout, "metal1")))
    # the ring's top side, or without a ring the dummies' gate pads, inside the VDD rail
    pair_at = db.Trans(MARGIN + prims.WELL_AROUND_RING - core.bbox().left, prims.RING_METAL - rail_port.top)
    upper.insert(db.CellInstArray(pair.cell.cell_index(), pair_at))
    pair_box = core.bbox().transformed(pair_at)

    vdd_height = VDD_RAIL
    pmos_edge = -PSD_TO_NTAP - PSD_AROUND_PMOS
    top_row = _device_row(upper, PMOS_ROW, size_of, library, pair_box.right + KEEP_OUT, pmos_edge, False)
    _supply_strips(upper, top_row, 0, False)
    _implant_between(upper, top_row)
    pair_terminals = []
    for port, shapes in pair.ports.items():
        if port != "VDD":
            box = shapes[0][1].transformed(pair_at)
            pair_terminals.append(_Terminal(PAIR_NETS[port], prims.centre(box), True, box.bottom))

    # bottom row over the VSS rail
    ptap = prims.tap("ptap", layout, library)
    ptap_activ = prims.boxes(ptap.cell, "activ")[0]
    ptap_psd = prims.boxes(ptap.cell, "psd")[0]
    vss_bottom = MARGIN
    vss_top = vss_bottom + ptap_activ.height()
    nmos_edge = vss_top + (ptap_psd.top - ptap_activ.top) + PSD_TO_NGATE

    bottom_row = _device_row(cell, NMOS_ROW, size_of, library, MARGIN, nmos_edge, True)
    _supply_strips(cell, bottom_row, vss_top, True)
    terminals = bottom_row.terminals + top_row.terminals + pair_terminals
    right_edge = max(bottom_row.right, top_row.right) + MARGIN
    spans = _spans(terminals, right_edge)
    track_of = _tracks(spans)

    # The channel starts where a top-row column ending under the lowest track clears the bottom row's
    # stacks, and the top row moves up to clear the highest track.
    first_track = max(t.end for t in bottom_row.terminals) + STACK_PAD // 2 + prims.M2_SPACE + VIA_END
    last_track = first_track + max(track_of.values()) * TRACK_PITCH
    lowest_top = min(t.end for t in top_row.terminals + pair_terminals)
    rise = last_track + CHANNEL_CLEARANCE + VIA_END - lowest_top
    cell.insert(db.CellInstArray(upper.cell_index(), db.Trans(0, rise)))
    track_y = {net: first_track + index * TRACK_PITCH for net, index in track_of.items()}

    terminals = bottom_row.terminals + [
        _Terminal(t.net, t.x, True, t.end + rise) for t in top_row.terminals + pair_terminals]
    lines = {}
    for net, (low, high) in spans.items():
        y = track_y[net]
        lines[net] = rect(cell, "metal3", low, y - TRACK // 2, high, y + TRACK // 2)
    # the top row comes down on second metal, the bottom row up on fourth, so their columns never meet
    for terminal in terminals:
        y = track_y[terminal.net]
        if terminal.top:
            rect(cell, "metal2", terminal.x - TRACK // 2, y - VIA_END, terminal.x + TRACK // 2, terminal.end)
            square(cell, "via2", terminal.x, y, VIA)
        else:
            _stack(cell, terminal.x, terminal.end)
            rect(cell, "metal4", terminal.x - TRACK // 2, terminal.end - VIA_END, terminal.x + TRACK // 2,
                 y + VIA_END)
            square(cell, "via3", terminal.x, y, VIA)

    # rails, ties, wells and outline
    vdd_bottom = rise
    vdd_top = vdd_bottom + vdd_height
    top = vdd_top + MARGIN
    vss_rail = rect(cell, "metal1", 0, vss_bottom, right_edge, vss_top)
    vdd_rail = rect(cell, "metal1", 0, vdd_bottom, right_edge, vdd_top)
    for x in range(MARGIN, right_edge - ptap_activ.width() - MARGIN + 1, TAP_PITCH):
        at = db.Trans(x - ptap_activ.left, vss_bottom - ptap_activ.bottom)
        cell.insert(db.CellInstArray(ptap.cell.cell_index(), at))
    prims.tap_strip(cell, "nwell", pair_box.right + TAP_CLEARANCE, right_edge - MARGIN,
                    (vdd_bottom + vdd_top) // 2)
    pmos_bottom = min(box.bottom for box in top_row.activ) + rise
    rect(cell, "nwell", 0, pmos_bottom - NWELL_AROUND_PMOS, right_edge, top)
    rect(cell, "boundary", 0, 0, right_edge, top)

    cell.flatten(1, True)
    port_shapes = {name: ("metal3", lines[name]) for name in INPUTS + OUTPUTS}
    port_shapes["VDD"] = ("metal1", vdd_rail)
    port_shapes["VSS"] = ("metal1", vss_rail)
    for name in PORTS:
        metal, box = port_shapes[name]
        prims.label(cell, metal, name, box)

    netlist = _netlist(bottom_row, top_row, pair)
    ports = {name: [port_shapes[name]] for name in PORTS}
    return prims.Drawn(layout, cell, ports, netlist)


def _netlist(bottom_row, top_row, pair):
    """The devices as drawn; compared with the rendered schematic in a test."""
    lines = [f".subckt sense_amp {' '.join(PORTS)}"]
    for row in (bottom_row, top_row):
        for name, size, drawn, nets, gate in row.placed:
            body = "VSS" if size.pcell == "nmos" else "VDD"
            lines.append(drawn.netlist[0].format(name=name, d=nets[1], g=gate, s=nets[0], b=body))
    for line in pair.netlist[1:-1]:
        instance, *words = line.split()
        terminals = [PAIR_NETS.get(word, word) for word in words[:4]]
        lines.append(" ".join([instance, *terminals, *words[4:]]))
    lines.append(".ends sense_amp")
    return lines


def main(argv=None):
    """`python3 -m jabtile.cells.sense_amp` writes build/sense_amp.gds."""
    args = sys.argv[1:] if argv is None else argv
    if args:
        print(f"sense_amp: takes no arguments, not {' '.join(args)}", file=sys.stderr)
        return 2
    try:
        drawn = draw()
    except rules.RuleError as error:
        print(error, file=sys.stderr)
        return 2
    out = Path("build") / "sense_amp.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    drawn.layout.write(str(out))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
