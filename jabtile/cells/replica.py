"""The replica column replica: a replica bitline loaded as RBL is, with its detector and the SAE buffer."""

import sys
from dataclasses import dataclass

import klayout.db as db

from .. import devices, prims, rules, sizes
from ..prims import GAP, PAD, PAD_RISE, POLY, TAIL_FROM_ACTIV, VIA, VIA_END, rect, square
from . import column8, pr9t, sense_amp

PORTS = ["SEN", "ISO", "SAE", "VDD", "VSS"]
ROWS = column8.ROWS
SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Slot:
    """One device of the foot, with its drain, gate and source as the template names them."""
    name: str
    key: str
    drain: str
    gate: str
    source: str


def _inverter(name, a, y):
    return [Slot(f"{name}_N", f"{name}_N", y, a, "VSS"), Slot(f"{name}_P", f"{name}_P", y, a, "VDD")]


SLOTS = {slot.name: slot for slot in [
    *_inverter("ARM", "SEN", "SEN_N"),
    *_inverter("SELECT", "SEN_N", "RSEL"),
    Slot("RESET", "RESET", "RBLR", "SEN_N", "VSS"),
    Slot("REPLICA_A", "REPLICA", "RBLR", "VSS", "RSEL"),
    Slot("REPLICA_B", "REPLICA", "RBLR", "VSS", "RSEL"),
    Slot("CLINE", "CLINE", "VDD", "RBLR", "VDD"),
    *_inverter("DETECT", "RBLR", "ISO"),
    *_inverter("DRIVE1", "ISO", "SAE_1"),
    *_inverter("DRIVE2", "SAE_1", "SAE_2"),
    *_inverter("DRIVE3", "SAE_2", "SAE"),
]}
SIZE_KEYS = sorted({slot.key for slot in SLOTS.values()})

# The foot's four bands are those of column8: NMOS over the amplifier's bottom rail, PMOS over its VDD
# rail, NMOS over its top rail and PMOS over the foot's VDD rail. Each stack lists its devices bottom
# first, on the left (the line's devices) or the right (the buffer), from the band's floor or its ceiling.
BAND_KINDS = ("nmos", "pmos", "nmos", "pmos")
STACKS = [
    (0, "left", "floor", ("ARM_N", "SELECT_N")),
    (0, "right", "floor", ("DRIVE1_N", "DRIVE2_N", "DRIVE3_N")),
    (1, "left", "floor", ("ARM_P", "SELECT_P")),
    (1, "left", "ceiling", ("CLINE", "DETECT_P")),
    (1, "right", "floor", ("DRIVE1_P", "DRIVE2_P", "DRIVE3_P")),
    (2, "left", "floor", ("RESET", "DETECT_N")),
    (3, "left", "floor", ("REPLICA_A", "REPLICA_B")),
]

# Second-metal lanes in lane pitches from the axis. RBLR takes lane 5 on the left, RBL's own lane in
# the amplifier and the foot; SEN and the replica devices' VSS share a lane at different heights. The
# VDD strap stands on lane 5 on the right.
LANE = sense_amp.LANE
LANE_WIDTH = sense_amp.LANE_WIDTH
LEFT_LANES = {"RBLR": 5, "SEN_N": 4, "RSEL": 3, "SEN": 2, "VSS": 2, "ISO": 1}
RIGHT_LANES = {"ISO": 1, "SAE_1": 2, "SAE_2": 3, "SAE": 4}
VDD_LANE = 5
LEFT_END = 400               # the left devices' activ ends this far left of the axis

EDGE_RAIL = sense_amp.EDGE_RAIL
TAP_INSET = sense_amp.TAP_INSET
STRAP_X = sense_amp.STRAP_X
STRAP_PAD = sense_amp.STRAP_PAD
STACK_PAD = column8.STACK_PAD
STRAP_HEIGHT = column8.STRAP_HEIGHT
M1_SPACE = 180
M1_WIDE_SPACE = 220
M2_SPACE = 210
POLY_SPACE = 180
NWELL_TO_NACTIV = 310
NWELL_AROUND_PMOS = 310
PSD_TO_NGATE = 300
PSD_TO_NTAP = 30
PSD_PAST_STRIPS = 180
STRIP_FROM_ACTIV = 70


@dataclass
class _Column:
    """What the replica takes from column8 as drawn, so that it abuts the column's right edge."""
    pitch: int
    height: int
    rails: list              # (net, box) of the amplifier's and the foot's rails, bottom first
    edge: db.Region          # the column's first metal along its right side, moved to x = 0
    wells: list              # (bottom, top) of the column's n-well at its right side
    iso: db.Box
    sae: db.Box
    pairs: list              # y of each pr9t2
    rbl_lane: int            # RBL's second-metal lane in the amplifier and the foot
    rbl_line: int            # RBL's third-metal line over the bitcells
    jog: int                 # the height at which RBL steps from the lane to the line


def _column(library):
    pitch = sense_amp.column_pitch(library)
    column = column8.draw(library=library)
    amp = sense_amp.draw(library=library, ring="nwell", pitch=pitch)
    outline = prims.boxes(column.cell, "boundary")[0]
    if outline.width() != pitch:
        raise rules.RuleError(f"replica: column8 is {outline.width() / 1000:g} um wide, not the pitch "
                              f"{pitch / 1000:g} um")
    layout = column.layout

    def right_side(name):
        region = db.Region(column.cell.begin_shapes_rec(prims.layer(layout, name)))
        return (region & db.Region(db.Box(pitch - EDGE_RAIL, 0, pitch, outline.top))).merged()

    edge = right_side("metal1").moved(EDGE_RAIL - pitch, 0)
    wells = sorted((box.bottom, box.top) for box in (polygon.bbox() for polygon in right_side("nwell").each()))

    (_, bottom_rail), = amp.ports["VSS"]
    (_, amp_vdd), = amp.ports["VDD"]
    (_, top_rail), = amp.places["TOP_RAIL"]
    (_, foot_vdd), = column.ports["VDD"]
    rails = [("VSS", bottom_rail), ("VDD", amp_vdd), ("VSS", top_rail), ("VDD", foot_vdd)]

    rbl_lane = prims.centre(amp.ports["RBL"][0][1])
    if rbl_lane != pitch // 2 - LEFT_LANES["RBLR"] * LANE:
        raise rules.RuleError("replica: the amplifier's RBL no longer stands on lane 5")
    rbl_line = prims.centre(pr9t.draw(library=library).ports["RBL"][0][1])

    # RBL's step from its lane to its line, in the foot
    foot = [inst for inst in column.cell.each_inst() if inst.cell.name == "column8_foot"]
    low, high = min(rbl_lane, rbl_line) - VIA_END, max(rbl_lane, rbl_line) + VIA_END
    steps = [shape.box for inst in foot for shape in inst.cell.shapes(prims.layer(layout, "metal3")).each()
             if shape.box.left == low and shape.box.right == high]
    if len(foot) != 1 or len(steps) != 1:
        raise rules.RuleError("replica: column8's foot has no single step of RBL onto third metal")
    jog = prims.centre_y(steps[0]) + foot[0].trans.disp.y

    pairs = sorted(inst.trans.disp.y for inst in column.cell.each_inst() if inst.cell.name == "pr9t2")
    return _Column(pitch, outline.height(), rails, edge, wells, column.ports["ISO"][0][1],
                   column.ports["SAE"][0][1], pairs, rbl_lane, rbl_line, jog)


def load_row(layout, mdr, library, bitcell, width):
    """One row of the line: a load device drawn as MDR is and where it is, its gate on the VDD rail, its
    source on the VSS rail and its drain up to RBLR on third metal, with the row's rails, taps and n-well."""
    cell = layout.create_cell("replica_load")
    outline = prims.boxes(bitcell.cell, "boundary")[0]
    if outline.left != 0:
        raise rules.RuleError(f"replica: the bitcell's outline starts at x = {outline.left / 1000:g} um, not 0")
    drawn = prims.device(mdr.device, mdr.w_um, mdr.l_um, 1, layout=layout, library=library)

    # at MDR's place, the rightmost device of its size in the bitcell
    placed = max((inst for inst in bitcell.cell.each_inst() if inst.cell.name == drawn.cell.name),
                 key=lambda inst: inst.trans.disp.x)
    trans = db.Trans(placed.trans.disp.x, placed.trans.disp.y)
    cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    activ = drawn.ports["activ"][0][1].transformed(trans)
    source, drain = sorted((box.transformed(trans) for _, box in drawn.ports["S"] + drawn.ports["D"]),
                           key=lambda box: box.left)
    gate = drawn.ports["G"][0][1].transformed(trans)

    # drain up to RBLR, as MDR's drain goes up to RBL
    cx, cy = prims.centre(drain), prims.centre_y(drain)
    strap = rect(cell, "metal1", cx - 105, min(drain.bottom, cy - STRAP_HEIGHT // 2), cx + 105,
                 max(drain.top, cy + STRAP_HEIGHT // 2))
    square(cell, "via1", cx, cy, VIA)
    rect(cell, "metal2", cx - 240, cy - 150, cx + 240, cy + 150)
    square(cell, "via2", cx, cy, VIA)
    line = rect(cell, "metal3", cx - 100, outline.bottom, cx + 100, outline.top)

    # gate up to a pad clear of both strips, and on first metal to the VDD rail
    (_, vdd), = bitcell.ports["VDD"]
    (_, vss), = bitcell.ports["VSS"]
    if not vss.top < activ.bottom < activ.top < vdd.bottom:
        raise rules.RuleError("replica: MDR does not stand between the bitcell's VSS and VDD rails")
    pad_y = max(activ.top, strap.top) + M1_SPACE + PAD // 2
    if pad_y + PAD // 2 > vdd.bottom:
        raise rules.RuleError("replica: the load's gate pad does not fit under the VDD rail")
    gx = prims.centre(gate) // prims.GRID * prims.GRID
    rect(cell, "gatpoly", gx - PAD // 2, gate.top, gx + PAD // 2, pad_y)
    prims.poly_pad(cell, gx, pad_y)
    rect(cell, "metal1", gx - PAD // 2, pad_y, gx + PAD // 2, vdd.bottom)

    # source down to the VSS rail
    rect(cell, "metal1", source.left, vss.top, source.right, source.bottom)

    # the row's rails with their ties, and its n-well, across the whole pitch
    shapes = {}
    for port, kind in (("VDD", "nwell"), ("VSS", "substrate")):
        (metal, box), = bitcell.ports[port]
        shapes[port] = (metal, rect(cell, metal, 0, box.bottom, width, box.top))
        prims.tap_strip(cell, kind, TAP_INSET, width - TAP_INSET, prims.centre_y(box))
    well = db.Region(bitcell.cell.begin_shapes_rec(prims.layer(bitcell.layout, "nwell"))).bbox()
    rect(cell, "nwell", 0, well.bottom, width, well.top)
    rect(cell, "boundary", 0, outline.bottom, width, outline.top)
    shapes["RBLR"] = ("metal3", line)

    names = ["RBLR", "VDD", "VSS"]
    netlist = [f".subckt replica_load {' '.join(names)}",
               drawn.netlist[0].format(name="LOAD", d="RBLR", g="VDD", s="VSS", b="VDD"), ".ends replica_load"]
    return prims.Drawn(layout, cell, {name: [shapes[name]] for name in names}, netlist)


def _turned(cell, size, right, bottom, library):
    """A device turned a quarter, as prims.turned draws one, of one finger or more; returns it and its gates."""
    if size.fingers == 1:
        placed = prims.turned(cell, size, right, bottom, library)
        return placed, [placed.drawn.ports["G"][0][1].transformed(db.Trans(db.Trans.R90, right, bottom))]
    drawn = prims.device(size.device, size.w_um, size.l_um, size.fingers, layout=cell.layout(), library=library)
    trans = db.Trans(db.Trans.R90, right, bottom)
    cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    bars = sorted((box.transformed(trans) for _, box in drawn.ports["S"] + drawn.ports["D"]),
                  key=lambda box: box.bottom)
    gates = sorted((box.transformed(trans) for _, box in drawn.ports["G"]), key=lambda box: box.bottom)
    placed = prims.Turned(size, drawn, drawn.ports["activ"][0][1].transformed(trans), bars,
                          [box.transformed(trans) for box in prims.boxes(drawn.cell, "psd")], gates[0].bottom)
    return placed, gates


def _height(size, library, layout):
    """A turned device's activ from bottom to top."""
    drawn = prims.device(size.device, size.w_um, size.l_um, size.fingers, layout=layout, library=library)
    return drawn.ports["activ"][0][1].width()


class _Foot:
    """The replica's devices below the bitcells, placed in column8's bands and wired on second-metal lanes."""

    def __init__(self, cell, size_of, library, frame):
        self.cell = cell
        self.size_of = size_of
        self.library = library
        self.frame = frame
        self.pitch = frame.pitch
        axis = frame.pitch // 2
        self.lanes = {"left": {net: axis - index * LANE for net, index in LEFT_LANES.items()},
                      "right": {net: axis + index * LANE for net, index in RIGHT_LANES.items()}}
        self.spans = {}
        self.netlist = []
        self.placed = {}
        self.occupied = {}

    def reach(self, net, x, y):
        low, high = self.spans.get((net, x), (y, y))
        self.spans[(net, x)] = (min(low, y), max(high, y))

    def bands(self, ceiling_rail):
        """Each band's lowest activ bottom and highest activ top, from the rails and the n-well."""
        frame = self.frame
        tops = [rail.bottom for _, rail in frame.rails[1:]] + [ceiling_rail]
        out = []
        for (net, rail), kind, next_rail in zip(frame.rails, BAND_KINDS, tops):
            tie = prims.centre_y(rail) + prims.RING_ACTIV // 2
            padded = next_rail - M1_SPACE - PAD_RISE - PAD // 2
            if kind == "nmos":
                floor = tie + prims.PSD_AROUND_RING + PSD_TO_NGATE
                well = min(bottom for bottom, _ in frame.wells if bottom > rail.top)
                ceiling = min(padded, well - NWELL_TO_NACTIV)
            else:
                floor = max(rail.top + M1_WIDE_SPACE - STRIP_FROM_ACTIV, tie + PSD_TO_NTAP + PSD_PAST_STRIPS)
                well = next(top for bottom, top in frame.wells if bottom < rail.bottom < top)
                ceiling = min(padded, well - NWELL_AROUND_PMOS)
            out.append((floor, ceiling))
        return out

    def device(self, slot, side, right, bottom):
        """One turned device: its strips to their lanes or out to the supply rail on its side, and its gate
        to a pad in the gap above it."""
        size = self.size_of[slot.key]
        lanes = self.lanes[side]
        placed, gates = _turned(self.cell, size, right, bottom, self.library)
        nets = [slot.source if index % 2 == 0 else slot.drain for index in range(len(placed.bars))]
        edge = 0 if side == "left" else self.pitch
        for bar, net in zip(placed.bars, nets):
            if net in SUPPLIES:
                rect(self.cell, "metal1", min(edge, bar.left), bar.bottom, max(edge, bar.right), bar.top)
            else:
                self.reach(net, lanes[net], prims.bar_to(self.cell, bar, lanes[net]))
        pad_y = placed.activ.top + PAD_RISE
        tail = "inner" if side == "left" else "outer"
        prims.gate_to(self.cell, placed, tail, lanes[slot.gate], pad_y)
        self.reach(slot.gate, lanes[slot.gate], pad_y)

        # the gate's tail joins every finger
        if len(gates) > 1:
            if tail == "inner":
                x1 = placed.activ.right + TAIL_FROM_ACTIV
            else:
                x1 = placed.activ.left - TAIL_FROM_ACTIV - POLY
            rect(self.cell, "gatpoly", x1, gates[0].bottom, x1 + POLY, gates[-1].top)

        body = "VSS" if size.pcell == "nmos" else "VDD"
        self.netlist.append(placed.drawn.netlist[0].format(name=slot.name, d=slot.drain, g=slot.gate,
                                                           s=slot.source, b=body))
        placed.pad_y = pad_y
        self.placed[slot.name] = placed
        return placed

    def stack(self, band, side, anchor, names, floor, ceiling):
        """Devices one above the other, a gap apart, from the band's floor or down from its ceiling."""
        axis = self.pitch // 2
        right = axis - LEFT_END if side == "left" else self.pitch - EDGE_RAIL - M1_WIDE_SPACE
        # the left devices' tails and pads, and the right ones' first metal and poly, must clear each other
        left_reach = axis - LEFT_END + TAIL_FROM_ACTIV + POLY
        for name in names:
            size = self.size_of[SLOTS[name].key]
            if size.pcell != BAND_KINDS[band]:
                raise rules.RuleError(f"replica: {name} is a {size.pcell} device and its band holds "
                                      f"{BAND_KINDS[band]}")
            if side == "left":
                fits = right - size.finger_nm >= EDGE_RAIL + M1_WIDE_SPACE
            else:
                fits = right - size.finger_nm - prims.ENDCAP >= left_reach + POLY_SPACE
            if not fits:
                raise rules.RuleError(f"replica: {name} is {size.finger_nm / 1000:g} um wide a finger, too wide "
                                      f"for the {side} half of the foot")

        heights = [_height(self.size_of[SLOTS[name].key], self.library, self.cell.layout()) for name in names]
        total = sum(heights) + GAP * (len(names) - 1)
        bottom = floor if anchor == "floor" else ceiling - total
        if bottom < floor or bottom + total > ceiling:
            raise rules.RuleError(f"replica: {', '.join(names)} need {total / 1000:g} um and their band leaves "
                                  f"{(ceiling - floor) / 1000:g} um")
        for low, high, others in self.occupied.get((band, side), []):
            if bottom < high + GAP and low < bottom + total + GAP:
                raise rules.RuleError(f"replica: {', '.join(names)} and {', '.join(others)} overlap in their band")
        self.occupied.setdefault((band, side), []).append((bottom, bottom + total, names))

        for name, height in zip(names, heights):
            self.device(SLOTS[name], side, right, bottom)
            bottom += height + GAP

    def draw_lanes(self):
        """Each net's second metal from its lowest via to its highest; returns the lanes by net and x."""
        by_x = {}
        boxes = {}
        for (net, x), (low, high) in self.spans.items():
            low, high = low - VIA_END, high + VIA_END
            if high - low < prims.M2_MIN_LENGTH:
                middle = (low + high) // 2
                low, high = middle - prims.M2_MIN_LENGTH // 2, middle + prims.M2_MIN_LENGTH // 2
            boxes[(net, x)] = rect(self.cell, "metal2", x - LANE_WIDTH // 2, low, x + LANE_WIDTH // 2, high)
            by_x.setdefault(x, []).append((low, high, net))
        for x, pieces in by_x.items():
            pieces.sort()
            for (_, high, net), (low, _, other) in zip(pieces, pieces[1:]):
                if low - high < M2_SPACE:
                    raise rules.RuleError(f"replica: {net} and {other} come too close on the lane at {x / 1000:g} um")
        return boxes


def _stack(cell, x, y, pad):
    """Vias from first metal at (x, y) up to fourth, with second- and third-metal pads `pad` (x1, x2) across
    the cell, or up it when `pad` is None."""
    square(cell, "via1", x, y, VIA)
    for metal in ("metal2", "metal3"):
        if pad is None:
            rect(cell, metal, x - 100, y - STACK_PAD // 2, x + 100, y + STACK_PAD // 2)
        else:
            rect(cell, metal, pad[0], y - 100, pad[1], y + 100)
    square(cell, "via2", x, y, VIA)
    square(cell, "via3", x, y, VIA)


def _sizes(size_of):
    missing = [key for key in SIZE_KEYS if key not in size_of]
    if missing:
        raise rules.RuleError(f"replica: sizes.toml [replica] lacks {', '.join(missing)}")
    unknown = sorted(set(size_of) - set(SIZE_KEYS))
    if unknown:
        raise rules.RuleError(f"replica: sizes.toml [replica] sizes {', '.join(unknown)}, which the replica lacks")


def draw(size_of=None, layout=None, library=devices.DEVICES_GDS):
    """Draw the replica column at column8's pitch and height; returns a prims.Drawn."""
    size_of = size_of or sizes.load("replica")
    _sizes(size_of)
    bitcell_sizes = sizes.load("pr9t")
    frame = _column(library)
    pitch = frame.pitch
    layout = layout or prims.new_layout()

    # a load device a row, each pair of rows where column8 has its pr9t2
    bitcell = pr9t.draw(size_of=bitcell_sizes, library=library)
    single = load_row(layout, bitcell_sizes["MDR"], library, bitcell, pitch)
    pair = prims.mirror(single, "VDD", "replica_load2")
    prims.unlabel(pair.cell)
    cell = layout.create_cell("replica")
    for y in frame.pairs:
        cell.insert(db.CellInstArray(pair.cell.cell_index(), db.Trans(0, y)))
    pair_outline = prims.boxes(pair.cell, "boundary")[0]
    rows_bottom = frame.pairs[0] + pair_outline.bottom
    row_vss = sorted({y + prims.centre_y(box) for y in frame.pairs for _, box in pair.ports["VSS"]})
    row_vdd = sorted({y + prims.centre_y(box) for y in frame.pairs for _, box in pair.ports["VDD"]})
    first_rail = frame.pairs[0] + min(box.bottom for _, box in pair.ports["VSS"])

    # the foot's devices in column8's bands
    foot = _Foot(cell, size_of, library, frame)
    bands = foot.bands(first_rail)
    for band, side, anchor, names in STACKS:
        foot.stack(band, side, anchor, names, *bands[band])

    # one implant over each PMOS band, since the devices' own leave gaps narrower than pSD.b
    for band, kind in enumerate(BAND_KINDS):
        if kind != "pmos":
            continue
        implant = db.Box()
        for band_of, _, _, names in STACKS:
            if band_of == band:
                for name in names:
                    for box in foot.placed[name].psd:
                        implant += box
        if not implant.empty():
            rect(cell, "psd", implant.left, implant.bottom, implant.right, implant.top)

    # rails with their ties, n-well bands and the supply rails down both sides, all where column8 has them
    for net, rail in frame.rails:
        rect(cell, "metal1", 0, rail.bottom, pitch, rail.top)
        prims.tap_strip(cell, "nwell" if net == "VDD" else "substrate", TAP_INSET, pitch - TAP_INSET,
                        prims.centre_y(rail))
    for bottom, top in frame.wells:
        rect(cell, "nwell", 0, bottom, pitch, top)
    metal1 = prims.layer(layout, "metal1")
    cell.shapes(metal1).insert(frame.edge)
    cell.shapes(metal1).insert(frame.edge.moved(pitch - EDGE_RAIL, 0))

    # RBLR: RBL's lane from the line's lowest device to RBL's step, then RBL's line over the rows
    lanes = foot.lanes["left"]
    rbl_x, line_x = frame.rbl_lane, frame.rbl_line
    foot.reach("RBLR", rbl_x, frame.jog)
    square(cell, "via2", rbl_x, frame.jog, VIA)
    rect(cell, "metal3", min(rbl_x, line_x) - VIA_END, frame.jog - 100, max(rbl_x, line_x) + VIA_END,
         frame.jog + 100)
    rect(cell, "metal3", line_x - 100, frame.jog - 100, line_x + 100, rows_bottom)

    # ISO and SAE across the whole pitch at column8's heights, from the detector and the last buffer
    iso = rect(cell, "metal3", 0, frame.iso.bottom, pitch, frame.iso.top)
    sae = rect(cell, "metal3", 0, frame.sae.bottom, pitch, frame.sae.top)
    for x, bus, net in ((lanes["ISO"], iso, "ISO"), (foot.lanes["right"]["ISO"], iso, "ISO"),
                        (foot.lanes["right"]["SAE"], sae, "SAE")):
        y = prims.centre_y(bus)
        square(cell, "via2", x, y, VIA)
        foot.reach(net, x, y)

    # the replica devices' gates take VSS from the amplifier's top rail
    (_, top_rail) = frame.rails[2]
    top_rail_y = prims.centre_y(top_rail)
    square(cell, "via1", lanes["VSS"], top_rail_y, VIA)
    foot.reach("VSS", lanes["VSS"], top_rail_y)

    # SEN comes up from the bottom edge
    foot.reach("SEN", lanes["SEN"], VIA_END)
    drawn_lanes = foot.draw_lanes()

    # VSS on fourth metal down both sides, as in the amplifier. Only the left strap goes on through the
    # rows' VSS rails, since a column to the right has its WBL line on third metal 50 nm inside its edge.
    amp_vss = [prims.centre_y(rail) for net, rail in frame.rails if net == "VSS"]
    for x, pad, rails in ((STRAP_X, STRAP_PAD, amp_vss + row_vss),
                          (pitch - STRAP_X, (pitch - STRAP_PAD[1], pitch - STRAP_PAD[0]), amp_vss)):
        rect(cell, "metal4", x - 100, rails[0] - VIA_END, x + 100, rails[-1] + VIA_END)
        for y in rails:
            _stack(cell, x, y, pad)

    # A quiet VSS line on third metal where a column to the right would have its WBL. The last
    # column's REF then sees the same neighbour as every other column's, and not RBLR rising.
    (_, wbl), = bitcell.ports["WBL"]
    rect(cell, "metal3", wbl.left, rows_bottom, wbl.right, frame.height)

    # VDD on fourth metal from the amplifier's VDD rail through the foot's and every pair's
    vdd = [prims.centre_y(rail) for net, rail in frame.rails if net == "VDD"] + row_vdd
    vdd_x = pitch // 2 + VDD_LANE * LANE
    rect(cell, "metal4", vdd_x - 100, vdd[0] - VIA_END, vdd_x + 100, vdd[-1] + VIA_END)
    for y in vdd:
        _stack(cell, vdd_x, y, None)
    rect(cell, "boundary", 0, 0, pitch, frame.height)

    port_shapes = {
        "SEN": ("metal2", drawn_lanes[("SEN", lanes["SEN"])]),
        "ISO": ("metal3", iso),
        "SAE": ("metal3", sae),
        "VDD": ("metal1", frame.rails[3][1]),
        "VSS": ("metal1", frame.rails[0][1]),
    }
    ports = prims.labelled(cell, port_shapes, PORTS)
    prims.prune(layout, cell)
    return prims.Drawn(layout, cell, ports, _netlist(foot, bitcell_sizes["MDR"]))


def _netlist(foot, mdr):
    """The drawn replica, the foot's devices and a load a row; compared with the rendered schematic in a test."""
    lines = [f".subckt replica {' '.join(PORTS)}"]
    lines += foot.netlist
    for row in range(ROWS):
        lines.append(f"XLOAD{row} RBLR VDD VSS VDD {mdr.device} w={mdr.w_um:g}u l={mdr.l_um:g}u ng=1 m=1")
    lines.append(".ends replica")
    return lines


def main(argv=None):
    """`python3 -m jabtile.cells.replica` writes build/replica.gds."""
    return prims.cell_main("replica", draw, argv)


if __name__ == "__main__":
    sys.exit(main())
