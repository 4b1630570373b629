"""The pulsed PMOS sense amplifier sense_amp, drawn as a half and its mirror about the input pair's axis."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import devices, prims, rules, sizes
from ..prims import COLUMN, PAD, VIA, VIA_END, rect, square

PORTS = ["RBL", "REF", "ISO", "SAE", "DOUT", "VDD", "VSS"]
INPUTS = ["RBL", "REF", "ISO", "SAE"]
OUTPUTS = ["DOUT"]

# The RBL half, outer end first; the REF half is its mirror with every net and name swapped.
# name, size key, drain, gate, source, as in the template
NMOS_ROW = [
    ("OUTN_NB", "LATCH_N", "OUTN_M", "DOUT", "VSS"),
    ("OUTN_NA", "LATCH_N", "DOUT_N", "XR_N", "OUTN_M"),
    ("SAE_N_R", "SAE_N", "SAE_N", "SAE", "VSS"),
    ("BUF_RN", "LATCH_N", "XR_N", "XR", "VSS"),
    ("RESET_R", "RESET", "XR", "SAE_N", "VSS"),
    ("LOAD_R", "LOAD", "XR", "XF", "VSS"),
    ("ISO_R", "ISO", "RBL", "ISO", "INR"),
]
PMOS_ROW = [
    ("OUTN_PB", "LATCH_P", "DOUT_N", "DOUT", "VDD"),
    ("OUTN_PA", "LATCH_P", "DOUT_N", "XR_N", "VDD"),
    ("BUF_RP", "LATCH_P", "XR_N", "XR", "VDD"),
    ("SAE_P_R", "SAE_P", "SAE_N", "SAE", "VDD"),
    ("TAIL_R", "TAIL", "TAIL", "SAE_N", "VDD"),
]
MIRRORED = {"OUTN_NB": "OUT_NB", "OUTN_NA": "OUT_NA", "SAE_N_R": "SAE_N_F", "BUF_RN": "BUF_FN",
            "RESET_R": "RESET_F", "LOAD_R": "LOAD_F", "ISO_R": "ISO_F", "OUTN_PB": "OUT_PB",
            "OUTN_PA": "OUT_PA", "BUF_RP": "BUF_FP", "SAE_P_R": "SAE_P_F", "TAIL_R": "TAIL_F"}
SWAP = {"XR": "XF", "INR": "INF", "RBL": "REF", "XR_N": "XF_N", "DOUT_N": "DOUT", "OUTN_M": "OUT_M"}
SWAP.update({other: own for own, other in list(SWAP.items())})
# Nets of both halves, on tracks that meet at the axis, lowest first. Each pair of CROSSED swaps
# tracks there; a shared net lies between two pairs so that their crossings keep apart. The held
# gates INR and INF lie on top, beside ISO, which is still while the latch decides.
AXIS_TRACKS = ["XR", "XF", "TAIL", "DOUT_N", "DOUT", "SAE_N", "SAE", "ISO", "INR", "INF"]
# (net on the quiet track, net on the other), as named left of the axis
CROSSED = [("XR", "XF"), ("DOUT_N", "DOUT"), ("INF", "INR")]
# reach the cell's edges; DOUT_N's mirror is the output DOUT
EDGE_NETS = ("ISO", "SAE", "DOUT_N")
# the pair's ports on the template's nets; A is the RBL side
PAIR_NETS = {"GA": "INR", "GB": "INF", "DA": "XR", "DB": "XF", "S": "TAIL"}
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
# A crossing is mirrored about the axis on one of its two tracks and keeps its unequal part on the
# other, quiet one. The mirrored track's left net steps onto the quiet track on second metal JOG left
# of the axis. The quiet track's left net rises to fourth metal JOG + CROSS left of the axis and comes
# down onto the mirrored track JOG right of it.
JOG = 250
CROSS = prims.SPLIT_AXIS - JOG
CROSS_CLEARANCE = prims.SPLIT_AXIS + COLUMN     # the bottom row's fourth-metal columns from the axis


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


def _tracks(spans, fixed=()):
    """Net to track index, lowest first. The nets of `fixed` take a track each in that order; the rest
    pack left to right onto the first track where they keep TRACK_SPACE from what is there."""
    taken = [[spans[net]] for net in fixed]
    track_of = {net: index for index, net in enumerate(fixed)}
    for net in sorted((net for net in spans if net not in track_of), key=lambda net: (spans[net][0], net)):
        low, high = spans[net]
        index = next((i for i, used in enumerate(taken)
                      if all(low >= end + TRACK_SPACE or high + TRACK_SPACE <= start for start, end in used)),
                     len(taken))
        if index == len(taken):
            taken.append([])
        taken[index].append((low, high))
        track_of[net] = index
    return track_of


def _stack(cell, x, y):
    """Second and third metal pads with vias up from a via1 at (x, y) to a fourth-metal column."""
    for metal in ("metal2", "metal3"):
        rect(cell, metal, x - TRACK // 2, y - STACK_PAD // 2, x + TRACK // 2, y + STACK_PAD // 2)
    square(cell, "via2", x, y, VIA)
    square(cell, "via3", x, y, VIA)


def _spans(terminals, axis):
    """Each half net's extent on its track, left of the axis: its terminals, the axis for the nets that
    meet there, and the left edge for EDGE_NETS."""
    spans = {}
    for terminal in terminals:
        low, high = spans.get(terminal.net, (terminal.x, terminal.x))
        spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    out = {}
    for net, (low, high) in spans.items():
        low, high = low - VIA_END, high + VIA_END
        if net in EDGE_NETS:
            low = 0
        if net in AXIS_TRACKS:
            high = axis
        if net in {quiet for quiet, _ in CROSSED}:
            # its left piece stops short of the crossing and still needs the third metal's least area
            low = min(low, axis - JOG - CROSS + VIA_END - prims.M2_MIN_LENGTH)
        out[net] = (low, max(high, low + prims.M2_MIN_LENGTH))
    return out


def _track_boxes(spans, track_y, axis):
    """Third-metal boxes of every track as (net, box), left pieces and right pieces."""
    quiet = {net for net, _ in CROSSED}
    mirrored = {net for _, net in CROSSED}
    boxes = []
    for net, (low, high) in spans.items():
        y = track_y[net]
        mirror = 2 * axis - low
        if net in mirrored:
            parts = [(net, low, axis - JOG + VIA_END), (SWAP[net], axis + JOG - VIA_END, mirror)]
        elif net in quiet:
            parts = [(net, low, axis - JOG - CROSS + VIA_END), (SWAP[net], axis - JOG - VIA_END, mirror)]
        elif net in AXIS_TRACKS:
            parts = [(net, low, mirror)]
        else:
            parts = [(net, low, high), (SWAP.get(net, net), 2 * axis - high, mirror)]
        boxes += [(name, db.Box(x1, y - TRACK // 2, x2, y + TRACK // 2)) for name, x1, x2 in parts]
    return boxes


def _crossings(cell, track_y, axis):
    """Each pair of CROSSED swaps tracks at the axis, as JOG and CROSS describe."""
    for quiet, mirrored in CROSSED:
        y_quiet, y_mirrored = track_y[quiet], track_y[mirrored]
        if abs(y_quiet - y_mirrored) != TRACK_PITCH:
            raise rules.RuleError(f"sense_amp: {quiet} and {mirrored} must lie on neighbouring tracks to cross")
        low, high = min(y_quiet, y_mirrored), max(y_quiet, y_mirrored)

        # the mirrored track's left net up or down to the quiet track
        step = axis - JOG
        for y in (low, high):
            square(cell, "via2", step, y, VIA)
        bottom = low - VIA_END
        rect(cell, "metal2", step - TRACK // 2, bottom, step + TRACK // 2,
             max(high + VIA_END, bottom + prims.M2_MIN_LENGTH))

        # the quiet track's left net over it on fourth metal
        start, land = axis - JOG - CROSS, axis + JOG
        square(cell, "via3", start, y_quiet, VIA)
        square(cell, "via3", land, y_mirrored, VIA)
        rect(cell, "metal4", start - VIA_END, y_quiet - TRACK // 2, land + TRACK // 2, y_quiet + TRACK // 2)
        rect(cell, "metal4", land - TRACK // 2, low - (VIA_END if y_mirrored == low else TRACK // 2),
             land + TRACK // 2, high + (VIA_END if y_mirrored == high else TRACK // 2))


def _check_columns(left, right, axis):
    """Every column meets its piece of track: none stands inside a crossing."""
    quiet = {net for net, _ in CROSSED}
    mirrored = {net for _, net in CROSSED}
    for terminal in left:
        limit = axis - JOG - CROSS if terminal.net in quiet else axis - JOG if terminal.net in mirrored else None
        if limit is not None and terminal.x > limit:
            raise rules.RuleError(f"sense_amp: a column of {terminal.net} stands inside its crossing")
    for terminal in right:
        if terminal.net in mirrored and terminal.x < axis + JOG:
            raise rules.RuleError(f"sense_amp: a column of {SWAP[terminal.net]} stands inside its crossing")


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

    # the input pair in its guard ring, split about its own axis at x = 0
    a, b, dummy = (size_of[key] for key in PAIR_KEYS)
    pair = prims.pair(a.device, 2 * a.w_um, a.l_um, dummies=1, ring=ring, w_b=2 * b.w_um, dummy_w=dummy.w_um,
                      rail="VDD", name="sense_amp_pair", prefixes=("PAIR_R", "PAIR_F"), layout=layout,
                      library=library, style="split")
    rail_port = max((box for _, box in pair.ports["VDD"]), key=lambda box: box.top)
    core = db.Region(pair.cell.begin_shapes_rec(prims.layer(layout, "activ")))
    core += db.Region(pair.cell.begin_shapes_rec(prims.layer(layout, "metal1")))
    core = core.bbox()
    pair_y = prims.RING_METAL - rail_port.top

    # Both halves of each row are drawn in a cell of their own and placed with their mirror. The top
    # row's cell has the VDD rail's lower edge at y = 0 and moves up once the channel's height is known.
    upper = layout.create_cell("sense_amp_top_half")
    lower = layout.create_cell("sense_amp_bottom_half")
    pmos_edge = -PSD_TO_NTAP - PSD_AROUND_PMOS
    top_row = _device_row(upper, PMOS_ROW, size_of, library, MARGIN, pmos_edge, False)
    _supply_strips(upper, top_row, 0, False)
    _implant_between(upper, top_row)

    ptap = prims.tap("ptap", layout, library)
    ptap_activ = prims.boxes(ptap.cell, "activ")[0]
    ptap_psd = prims.boxes(ptap.cell, "psd")[0]
    vss_bottom = MARGIN
    vss_top = vss_bottom + ptap_activ.height()
    nmos_edge = vss_top + (ptap_psd.top - ptap_activ.top) + PSD_TO_NGATE
    bottom_row = _device_row(lower, NMOS_ROW, size_of, library, MARGIN, nmos_edge, True)
    _supply_strips(lower, bottom_row, vss_top, True)

    # the axis clears the top row by the ring's keep-out and the bottom row's columns by the crossings
    axis = max(top_row.right + KEEP_OUT - core.left,
               max(t.x for t in bottom_row.terminals) + CROSS_CLEARANCE)
    right_edge = 2 * axis
    # The rows' columns are drawn with their mirrors, the pair's where they stand. A column right of
    # the axis is known by its half net, the net that its mirror would carry.
    rows = bottom_row.terminals + top_row.terminals
    pair_left, pair_right = [], []
    for port, net in PAIR_NETS.items():
        (_, left), (_, right) = pair.ports[port]
        pair_left.append(_Terminal(net, axis + prims.centre(left), True, left.bottom + pair_y))
        pair_right.append(_Terminal(net, axis + prims.centre(right), True, right.bottom + pair_y))
    pair_right = [_Terminal(SWAP.get(t.net, t.net), t.x, t.top, t.end) for t in pair_right]
    _check_columns(rows + pair_left, pair_right, axis)
    half = rows + pair_left + [_Terminal(t.net, 2 * axis - t.x, t.top, t.end) for t in pair_right]

    spans = _spans(half, axis)
    present = [net for net in AXIS_TRACKS if net in spans]
    if present != AXIS_TRACKS:
        raise rules.RuleError(f"sense_amp: no columns reach {', '.join(sorted(set(AXIS_TRACKS) - set(present)))}")
    track_of = _tracks(spans, AXIS_TRACKS)

    # The channel starts where a top-row column ending under the lowest track clears the bottom row's
    # stacks, and the top row moves up to clear the highest track.
    first_track = max(t.end for t in bottom_row.terminals) + STACK_PAD // 2 + prims.M2_SPACE + VIA_END
    last_track = first_track + max(track_of.values()) * TRACK_PITCH
    lowest_top = min(t.end for t in half if t.top)
    rise = last_track + CHANNEL_CLEARANCE + VIA_END - lowest_top
    track_y = {net: first_track + index * TRACK_PITCH for net, index in track_of.items()}

    middle = layout.create_cell("sense_amp_middle")
    middle.insert(db.CellInstArray(pair.cell.cell_index(), db.Trans(axis, pair_y)))
    for row, dy in ((upper, rise), (lower, 0), (middle, rise)):
        cell.insert(db.CellInstArray(row.cell_index(), db.Trans(0, dy)))
        if row is not middle:
            cell.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Trans.M90, right_edge, dy)))

    # tracks, crossings, and each column with its mirror
    lines = {}
    for net, box in _track_boxes(spans, track_y, axis):
        lines[net] = box
        cell.shapes(prims.layer(layout, "metal3")).insert(box)
    _crossings(cell, track_y, axis)
    drawn = [(t, (t.x, 2 * axis - t.x)) for t in rows] + [(t, (t.x,)) for t in pair_left + pair_right]
    for terminal, places in drawn:
        y = track_y[terminal.net]
        end = terminal.end + (rise if terminal.top else 0)
        for x in places:
            if terminal.top:
                rect(cell, "metal2", x - TRACK // 2, y - VIA_END, x + TRACK // 2, end)
                square(cell, "via2", x, y, VIA)
            else:
                _stack(cell, x, end)
                rect(cell, "metal4", x - TRACK // 2, end - VIA_END, x + TRACK // 2, y + VIA_END)
                square(cell, "via3", x, y, VIA)

    # rails, ties, wells and outline
    vdd_bottom = rise
    vdd_top = vdd_bottom + VDD_RAIL
    top = vdd_top + MARGIN
    vss_rail = rect(cell, "metal1", 0, vss_bottom, right_edge, vss_top)
    vdd_rail = rect(cell, "metal1", 0, vdd_bottom, right_edge, vdd_top)
    for x in range(MARGIN, axis - ptap_activ.width() - MARGIN + 1, TAP_PITCH):
        at = db.Trans(x - ptap_activ.left, vss_bottom - ptap_activ.bottom)
        lower.insert(db.CellInstArray(ptap.cell.cell_index(), at))
    prims.tap_strip(upper, "nwell", MARGIN, axis + core.left - TAP_CLEARANCE, VDD_RAIL // 2)
    pmos_bottom = min(box.bottom for box in top_row.activ) + rise
    rect(cell, "nwell", 0, pmos_bottom - NWELL_AROUND_PMOS, right_edge, top)
    rect(cell, "boundary", 0, 0, right_edge, top)

    cell.flatten(1, True)
    port_shapes = {name: ("metal3", lines[name]) for name in INPUTS + OUTPUTS}
    port_shapes["VDD"] = ("metal1", vdd_rail)
    port_shapes["VSS"] = ("metal1", vss_rail)
    ports = prims.labelled(cell, port_shapes, PORTS)
    return prims.Drawn(layout, cell, ports, _netlist(bottom_row, top_row, pair))


def _netlist(bottom_row, top_row, pair):
    """The devices as drawn, each half device with its mirror; compared with the rendered schematic in a test."""
    lines = [f".subckt sense_amp {' '.join(PORTS)}"]
    for row in (bottom_row, top_row):
        for name, size, drawn, nets, gate in row.placed:
            body = "VSS" if size.pcell == "nmos" else "VDD"
            lines.append(drawn.netlist[0].format(name=name, d=nets[1], g=gate, s=nets[0], b=body))
            swapped = [SWAP.get(net, net) for net in (nets[1], gate, nets[0])]
            lines.append(drawn.netlist[0].format(name=MIRRORED[name], d=swapped[0], g=swapped[1], s=swapped[2],
                                                 b=body))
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
    print(f"wrote {prims.write_gds(drawn, Path('build') / 'sense_amp.gds')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
