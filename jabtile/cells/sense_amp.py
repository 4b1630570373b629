"""The pulsed PMOS sense amplifier sense_amp, drawn one column pitch wide as a half and its mirror."""

import sys
from dataclasses import dataclass

import klayout.db as db

from .. import devices, prims, rules, sizes
from . import pr9t
from ..prims import GAP, PAD, PAD_RISE, POLY, STRIP_PAD, TAIL_FROM_ACTIV, VIA, VIA_END, rect, square

PORTS = ["RBL", "REF", "ISO", "SAE", "DOUT", "VDD", "VSS"]
INPUTS = ["RBL", "REF", "ISO", "SAE"]
OUTPUTS = ["DOUT"]

# A column is the mirrored bitcell pair beside the reference strip, which holds for each row one
# reference device drawn as MDR is, its activ this far from the pair and its n-well inside the strip.
# The column is never narrower than the pitch at which the amplifier's lanes and the column's supply
# straps fit, and a strip wider than its device takes up the rest.
REFERENCE_FROM_EDGE = 150
MIN_PITCH = 6800


@dataclass(frozen=True)
class Slot:
    """One device of the RBL half, turned so that its gate runs across the cell.

    `lower` and `upper` are the nets of its two contact strips, bottom first. Its gate leaves at the
    `tail` end of the poly ("inner", toward the axis, or "outer") for a pad in the gap above or below
    (`gap`). `inner` is the activ's inner end, measured from the axis.
    """
    name: str
    key: str
    lower: str
    upper: str
    gate: str
    gap: str = "up"
    tail: str = "inner"
    inner: int = 320


# bottom to top; the template names each device's drain, gate and source, and a channel is symmetric
NMOS_SLOTS = [
    Slot("OUTN_NB", "LATCH_N", "VSS", "OUTN_M", "DOUT"),
    Slot("OUTN_NA", "LATCH_N", "OUTN_M", "DOUT_N", "XR_N"),
    Slot("BUF_RN", "LATCH_N", "VSS", "XR_N", "XR"),
    Slot("SAE_N_R", "SAE_N", "VSS", "SAE_N", "SAE"),
    Slot("RESET_R", "RESET", "VSS", "XR", "SAE_N"),
    Slot("LOAD_R", "LOAD", "VSS", "XR", "XF"),
]
PMOS_SLOTS = [
    Slot("OUTN_PB", "LATCH_P", "VDD", "DOUT_N", "DOUT"),
    Slot("OUTN_PA", "LATCH_P", "VDD", "DOUT_N", "XR_N"),
    Slot("BUF_RP", "LATCH_P", "VDD", "XR_N", "XR"),
    # SAE's tail leaves outward, since TAIL_R's gate comes down into the same gap at the inner end
    Slot("SAE_P_R", "SAE_P", "VDD", "SAE_N", "SAE", tail="outer"),
    Slot("TAIL_R", "TAIL", "VDD", "TAIL", "SAE_N", gap="down"),
]
# The isolation device stands under the shield lane, between the held gate's lane and the bitline's,
# so that neither strip passes under the other's lane.
ISO_SLOT = Slot("ISO_R", "ISO", "INR", "RBL", "ISO", inner=1490)

MIRRORED = {"OUTN_NB": "OUT_NB", "OUTN_NA": "OUT_NA", "SAE_N_R": "SAE_N_F", "BUF_RN": "BUF_FN",
            "RESET_R": "RESET_F", "LOAD_R": "LOAD_F", "ISO_R": "ISO_F", "OUTN_PB": "OUT_PB",
            "OUTN_PA": "OUT_PA", "BUF_RP": "BUF_FP", "SAE_P_R": "SAE_P_F", "TAIL_R": "TAIL_F"}
SWAP = {"XR": "XF", "INR": "INF", "RBL": "REF", "XR_N": "XF_N", "DOUT_N": "DOUT", "OUTN_M": "OUT_M"}
SWAP.update({other: own for own, other in list(SWAP.items())})
DRAIN_GATE_SOURCE = {
    "OUTN_NB": ("OUTN_M", "DOUT", "VSS"), "OUTN_NA": ("DOUT_N", "XR_N", "OUTN_M"),
    "BUF_RN": ("XR_N", "XR", "VSS"), "SAE_N_R": ("SAE_N", "SAE", "VSS"), "RESET_R": ("XR", "SAE_N", "VSS"),
    "LOAD_R": ("XR", "XF", "VSS"), "OUTN_PB": ("DOUT_N", "DOUT", "VDD"), "OUTN_PA": ("DOUT_N", "XR_N", "VDD"),
    "BUF_RP": ("XR_N", "XR", "VDD"), "SAE_P_R": ("SAE_N", "SAE", "VDD"), "TAIL_R": ("TAIL", "SAE_N", "VDD"),
    "ISO_R": ("RBL", "ISO", "INR"),
}

# Second-metal lanes of the RBL half, counted out from the axis. Lane 0 is the axis itself and carries
# the nets that both halves share. SHIELD is a VSS lane between the bitline and the held gate; inside
# the ring a VDD lane stands between the held gate and the latch node.
LANE_OF = {"TAIL": 0, "SAE_N": 0, "ISO": 0, "XR": 1, "XR_N": 2, "DOUT_N": 3, "INR": 3, "XF": 4,
           "OUTN_M": 4, "SHIELD": 4, "DOUT": 5, "RBL": 5, "SAE": 6}
SHARED = ("TAIL", "SAE_N", "ISO")
SCREEN_LANE = 2
SUPPLIES = ("VDD", "VSS")
PAIR_KEYS = ("PAIR_R", "PAIR_F", "DUMMY")
SIZE_KEYS = sorted({slot.key for slot in NMOS_SLOTS + PMOS_SLOTS + [ISO_SLOT]} | set(PAIR_KEYS))

LANE = 410                   # second-metal pitch
LANE_WIDTH = 200
EDGE_RAIL = 260              # each half's share of the supply rail on the cell's side
RAIL = 520                   # the horizontal rails, as tall as pr9t's
TAP_INSET = 250             # NW.e for the n-well tie
M1_SPACE = 180
M2_SPACE = 210
M3_SPACE = 210
PSD_TO_NGATE = 300           # pSD.j
PSD_TO_NTAP = 30             # pSD.d1
NWELL_TO_NACTIV = 310
NWELL_AROUND_NTAP = 240
NWELL_AROUND_PMOS = 310
# The fourth-metal VSS straps stand in from each side by half the space that V3.b and M4.b need, and
# their pads run to the side, so that the next column's merge with them.
STRAP_X = 205
STRAP_PAD = (0, 750)
STRIP_FROM_ACTIV = 70        # a strip's edge inside its activ
M1_WIDE_SPACE = 220          # M1.e, beside a wide rail
PSD_PAST_STRIPS = 180        # a turned PMOS device's implant past its activ


def lane_x(axis, net):
    return axis - LANE_OF[net] * LANE


@dataclass
class _Placed:
    slot: Slot
    size: rules.Size
    device: prims.Turned

    @property
    def activ(self):
        return self.device.activ

    @property
    def bars(self):
        return self.device.bars


def _place(cell, slot, size, library, axis, bottom):
    """The slot's device turned a quarter, its activ's lower edge at `bottom`."""
    return _Placed(slot, size, prims.turned(cell, size, axis - slot.inner, bottom, library))


class _Lanes:
    """The points each half net must reach on its lane, and the second metal drawn from them."""

    def __init__(self, axis):
        self.axis = axis
        self.points = {}

    def reach(self, net, y):
        self.points.setdefault(net, []).append(y)

    def span(self, net):
        ys = self.points[net]
        low, high = min(ys) - VIA_END, max(ys) + VIA_END
        if high - low < prims.M2_MIN_LENGTH:
            middle = (low + high) // 2
            low, high = middle - prims.M2_MIN_LENGTH // 2, middle + prims.M2_MIN_LENGTH // 2
        return low, high

    def draw(self, cell):
        by_lane = {}
        boxes = {}
        for net in self.points:
            low, high = self.span(net)
            x = lane_x(self.axis, net)
            # a lane on the axis is drawn up to it, and the mirror adds the other half
            right = self.axis if LANE_OF[net] == 0 else x + LANE_WIDTH // 2
            boxes[net] = rect(cell, "metal2", x - LANE_WIDTH // 2, low, right, high)
            by_lane.setdefault(LANE_OF[net], []).append((low, high, net))
        for lane, spans in by_lane.items():
            spans.sort()
            for (_, high, net), (low, _, other) in zip(spans, spans[1:]):
                if low - high < M2_SPACE:
                    raise rules.RuleError(f"sense_amp: {net} and {other} come too close on lane {lane}")
        return boxes


def _sizes(size_of):
    missing = [key for key in SIZE_KEYS if key not in size_of]
    if missing:
        raise rules.RuleError(f"sense_amp: sizes.toml [sense_amp] lacks {', '.join(missing)}")
    pair_sizes = [size_of[key] for key in PAIR_KEYS]
    for key in SIZE_KEYS:
        if size_of[key].fingers != 1:
            raise rules.RuleError(f"sense_amp: {key} has {size_of[key].fingers} fingers; "
                                  "every device is drawn as one finger")
    if len({(size.device, size.l_nm) for size in pair_sizes}) != 1:
        raise rules.RuleError("sense_amp: PAIR_R, PAIR_F and DUMMY must share device and L")


def _pair(layout, size_of, library, ring, reach):
    """The input pair across the axis at x = 0, with a dummy at each end.

    The fingers run across the cell, and each of the two diffusions reads D_A, A, S, B, D_B from the
    bottom, A being RBL's side. A half turn about the pair's centre with A and B swapped leaves the pair
    as it is, wiring included, so the two latch nodes and the two held gates see equal capacitance. The
    price is that A's and B's centroids lie one finger pitch apart. A's gates leave to the left for pads
    in the gaps below the diffusions, B's to the right for pads in the gaps above them.
    """
    a, b, dummy = (size_of[key] for key in PAIR_KEYS)
    kind = a.device
    cell = layout.create_cell("sense_amp_pair")
    row = layout.create_cell("sense_amp_pair_row")
    columns, gates, placed = prims._one_diffusion(row, kind, [a, b], 0, library)
    row_activ = db.Region(row.begin_shapes_rec(prims.layer(layout, "activ"))).bbox()
    dummy_drawn = prims.device(kind, dummy.w_um, dummy.l_um, 1, layout=layout, library=library)
    dummy_activ = dummy_drawn.ports["activ"][0][1]
    dummy_strips = sorted((box for _, box in dummy_drawn.ports["S"] + dummy_drawn.ports["D"]),
                          key=lambda box: box.left)

    def turned(box, trans):
        return box.transformed(trans)

    # dummy, gap, lower diffusion, gap, upper diffusion, gap, dummy
    low_dummy = db.Trans(db.Trans.R90, dummy_activ.height() // 2, 0)
    y = dummy_activ.width() + GAP
    lower = db.Trans(db.Trans.R90, 0, y - row_activ.left)
    y += row_activ.width() + GAP
    upper = db.Trans(db.Trans.R90, 0, y - row_activ.left)
    y += row_activ.width() + GAP
    high_dummy = db.Trans(db.Trans.R90, dummy_activ.height() // 2, y)
    for trans in (lower, upper):
        cell.insert(db.CellInstArray(row.cell_index(), trans))
    for trans in (low_dummy, high_dummy):
        cell.insert(db.CellInstArray(dummy_drawn.cell.cell_index(), trans))
    rect(cell, "psd", *prims._edges(db.Region(cell.begin_shapes_rec(prims.layer(layout, "psd"))).bbox()))

    # drains and the source onto their lanes: XR left of the axis, XF right of it, TAIL on it
    points = {"XR": [], "XF": [], "TAIL": [], "INR": [], "INF": []}
    for trans in (lower, upper):
        for net, column in zip(("XR", "TAIL", "XF"), columns):
            x = {"XR": -LANE, "TAIL": 0, "XF": LANE}[net]
            points[net].append(prims.bar_to(cell, turned(column, trans), x))

    # A's gates to pads left of the axis below each diffusion, B's to pads right of it above each one
    lower_activ, upper_activ = turned(row_activ, lower), turned(row_activ, upper)
    low_dummy_activ, high_dummy_activ = turned(dummy_activ, low_dummy), turned(dummy_activ, high_dummy)
    gap_low = low_dummy_activ.top + PAD_RISE
    gap_middle = lower_activ.top + PAD_RISE
    gap_high = upper_activ.top + PAD_RISE
    gate_lane = LANE_OF["INR"] * LANE
    for trans, gate_a, gate_b in ((lower, gates[0], gates[1]), (upper, gates[0], gates[1])):
        gate_a, gate_b = turned(gate_a, trans), turned(gate_b, trans)
        a_activ = turned(placed[0][2], trans)
        b_activ = turned(placed[1][2], trans)
        pad_a, pad_b = (gap_low, gap_middle) if trans is lower else (gap_middle, gap_high)
        x1 = a_activ.left - TAIL_FROM_ACTIV - POLY
        rect(cell, "gatpoly", x1, pad_a - POLY // 2, x1 + POLY, gate_a.top)
        rect(cell, "gatpoly", min(x1, -gate_lane), pad_a - PAD // 2, max(x1 + POLY, -gate_lane), pad_a + PAD // 2)
        x2 = b_activ.right + TAIL_FROM_ACTIV
        rect(cell, "gatpoly", x2, gate_b.bottom, x2 + POLY, pad_b + POLY // 2)
        rect(cell, "gatpoly", min(x2, gate_lane), pad_b - PAD // 2, max(x2 + POLY, gate_lane), pad_b + PAD // 2)
    for x, pad_y, net in ((-gate_lane, gap_low, "INR"), (-gate_lane, gap_middle, "INR"),
                          (gate_lane, gap_middle, "INF"), (gate_lane, gap_high, "INF")):
        prims.poly_pad(cell, x, pad_y)
        square(cell, "via1", x, pad_y, VIA)
        points[net].append(pad_y)

    # Each dummy's gate runs past its activ's end to a pad, the lower one's to the left and the upper
    # one's to the right, so that the pair keeps its half-turn symmetry.
    ties = []
    for trans, side in ((low_dummy, -1), (high_dummy, 1)):
        activ = turned(dummy_activ, trans)
        gate = turned(dummy_drawn.ports["G"][0][1], trans)
        strips = [turned(box, trans) for box in dummy_strips]
        gate_y = prims.centre_y(gate)
        end = activ.left - prims.ENDCAP if side < 0 else activ.right + prims.ENDCAP
        pad_x = end - PAD // 2 if side < 0 else end + PAD // 2
        rect(cell, "gatpoly", min(end, pad_x), gate.bottom, max(end, pad_x), gate.top)
        ties.append((side, prims.poly_pad(cell, pad_x, gate_y), strips))

    ring_ports = prims.guard_ring(cell, ring) if ring else None
    if ring_ports:
        # VDD lanes between the held gates' lanes and the drains', from the ring's bottom to its top
        bottom, top = (prims.centre_y(box) for _, box in ring_ports[:2])
        for x in (-SCREEN_LANE * LANE, SCREEN_LANE * LANE):
            rect(cell, "metal2", x - LANE_WIDTH // 2, bottom - VIA_END, x + LANE_WIDTH // 2, top + VIA_END)
            for y in (bottom, top):
                square(cell, "via1", x, y, VIA)
        left, right = ring_ports[2][1], ring_ports[3][1]
        for side, pad, strips in ties:
            # the pad goes out to its side of the ring and the strips to the other side
            if side < 0:
                rect(cell, "metal1", left.left, pad.bottom, pad.right, pad.top)
                for strip in strips:
                    rect(cell, "metal1", strip.left, strip.bottom, right.right, strip.top)
            else:
                rect(cell, "metal1", pad.left, pad.bottom, right.right, pad.top)
                for strip in strips:
                    rect(cell, "metal1", left.left, strip.bottom, strip.right, strip.top)
    else:
        # without the ring each dummy's ties run out to the VDD rail on the cell's side
        for side, pad, strips in ties:
            low = min(strip.bottom for strip in strips)
            high = max(strip.top for strip in strips)
            left = min(box.left for box in strips + [pad])
            right = max(box.right for box in strips + [pad])
            rect(cell, "metal1", -reach if side < 0 else left, low, reach if side > 0 else right, high)

    netlist = []
    for suffix in "AB":
        for prefix, (d, g), (_, drawn, _) in zip(("PAIR_R", "PAIR_F"), (("XR", "INR"), ("XF", "INF")), placed):
            netlist.append(drawn.netlist[0].format(name=f"{prefix}{suffix}", d=d, g=g, s="TAIL", b="VDD"))
    for side in "LR":
        netlist.append(dummy_drawn.netlist[0].format(name=f"DUMMY_{side}", d="VDD", g="VDD", s="VDD", b="VDD"))
    return cell, points, ring_ports, netlist


def reference_strip(mdr, library=devices.DEVICES_GDS):
    """Width of the reference strip for a reference device of MDR's size."""
    drawn = prims.device(mdr.device, mdr.w_um, mdr.l_um, 1, library=library)
    return REFERENCE_FROM_EDGE + drawn.ports["activ"][0][1].width() + NWELL_AROUND_PMOS


def column_pitch(library=devices.DEVICES_GDS):
    """The mirrored bitcell pair's width and its reference strip's, from the [pr9t] sizes, or MIN_PITCH."""
    bitcell = pr9t.draw(library=library)
    needed = prims.boxes(bitcell.cell, "boundary")[0].width() + reference_strip(sizes.load("pr9t")["MDR"], library)
    return max(needed, MIN_PITCH)


def draw(size_of=None, layout=None, library=devices.DEVICES_GDS, ring="nwell", pitch=None):
    """Draw sense_amp one column pitch wide; returns a prims.Drawn with its ports and the drawn netlist."""
    pitch = pitch or column_pitch(library)
    size_of = size_of or sizes.load("sense_amp")
    _sizes(size_of)
    layout = layout or prims.new_layout()
    cell = layout.create_cell("sense_amp")
    half = layout.create_cell("sense_amp_half")
    axis = pitch // 2
    outermost = lane_x(axis, max(LANE_OF, key=LANE_OF.get))
    if outermost - STRIP_PAD[0] // 2 < EDGE_RAIL + M1_SPACE:
        raise rules.RuleError(f"sense_amp: a pitch of {pitch / 1000:g} um leaves no room for "
                              f"{max(LANE_OF.values())} lanes a side")
    lanes = _Lanes(axis)
    placed = []

    def slot_row(slots, bottom):
        """Devices of one well, bottom first, each with its strips and gate on their lanes."""
        rows = []
        for slot in slots:
            device = _place(half, slot, size_of[slot.key], library, axis, bottom)
            rows.append(device)
            bottom = device.activ.top + GAP
        for index, device in enumerate(rows):
            for bar, net in zip(device.bars, (device.slot.lower, device.slot.upper)):
                if net in SUPPLIES:
                    rect(half, "metal1", 0, bar.bottom, bar.right, bar.top)
                else:
                    lanes.reach(net, prims.bar_to(half, bar, lane_x(axis, net)))
                    if net in SHARED:
                        rect(half, "metal1", bar.left, bar.bottom, axis, bar.top)
            if device.slot.gap == "up":
                pad_y = device.activ.top + PAD_RISE
            else:
                pad_y = device.activ.bottom - GAP + PAD_RISE
            prims.gate_to(half, device.device, device.slot.tail, lane_x(axis, device.slot.gate), pad_y)
            lanes.reach(device.slot.gate, pad_y)
            device.pad_y = pad_y
        placed.extend(rows)
        return rows

    # bottom rail with its substrate ties, then the NMOS devices
    ptap_psd = RAIL // 2 + prims.RING_ACTIV // 2 + prims.PSD_AROUND_RING
    nmos = slot_row(NMOS_SLOTS, ptap_psd + PSD_TO_NGATE)
    nmos_top = max(device.pad_y for device in nmos) + PAD // 2

    # VDD rail with its n-well tie, then the PMOS devices
    vdd_bottom = max(nmos_top + M1_SPACE,
                     nmos[-1].activ.top + NWELL_TO_NACTIV + NWELL_AROUND_NTAP - (RAIL - prims.RING_ACTIV) // 2)
    vdd_top = vdd_bottom + RAIL
    ntap_top = vdd_top - (RAIL - prims.RING_ACTIV) // 2
    # the lowest strips clear the wide rail (M1.e), and the implant the tie
    pmos_bottom = max(vdd_top + M1_WIDE_SPACE - STRIP_FROM_ACTIV, ntap_top + PSD_TO_NTAP + PSD_PAST_STRIPS)
    pmos = slot_row(PMOS_SLOTS, pmos_bottom)
    psd = [box for device in pmos for box in device.device.psd]
    psd_box = db.Box()
    for box in psd:
        psd_box += box
    rect(half, "psd", psd_box.left, psd_box.bottom, axis, psd_box.top)

    # the pair in its ring, clear of the tail's implant and strips
    pair, pair_points, ring_ports, pair_netlist = _pair(layout, size_of, library, ring, axis)
    pair_box = db.Region(pair.begin_shapes_rec(prims.layer(layout, "activ"))).bbox()
    pair_y = pmos[-1].activ.top + prims.ACTIV_SPACE - pair_box.bottom
    if ring_ports is None:
        pair_y += prims.RING_ACTIV + prims.ACTIV_SPACE
    cell.insert(db.CellInstArray(pair.cell_index(), db.Trans(axis, pair_y)))
    # a lane and its mirror reach the vias of both sides, so that the two stay equal
    for net in ("XR", "TAIL", "INR"):
        for y in pair_points[net] + pair_points.get(SWAP.get(net), []):
            lanes.reach(net, y + pair_y)
    pair_well = db.Region(pair.begin_shapes_rec(prims.layer(layout, "nwell"))).bbox().moved(0, pair_y)
    pair_top = max(pair_well.top, pair_box.top + pair_y + NWELL_TO_NACTIV)

    # the isolation device above the ring, and the top rail with its ties
    iso, = slot_row([ISO_SLOT], pair_top + NWELL_TO_NACTIV)
    top_bottom = iso.pad_y + PAD // 2 + M1_SPACE + 100
    top = top_bottom + RAIL
    top_rail_y = (top_bottom + top) // 2

    # RBL leaves at the top edge, the shield runs from the top rail down past the held gate's strip,
    # and DOUT leaves at the bottom edge
    lanes.reach("RBL", top - VIA_END)
    inr_bar = prims.centre_y(iso.bars[0])
    lanes.reach("SHIELD", top_rail_y)
    lanes.reach("SHIELD", inr_bar - LANE)
    square(half, "via1", lane_x(axis, "SHIELD"), top_rail_y, VIA)
    lanes.reach("DOUT", VIA_END)

    # the cross-coupled nets cross the axis on third metal, each pair of jumpers at two heights
    load = nmos[-1]
    cross_xr = (load.activ.bottom + 300, load.activ.bottom + 300 + LANE)
    cross_dout = (prims.centre_y(nmos[2].activ), prims.centre_y(nmos[3].activ))
    for net in ("XR", "XF"):
        for y in cross_xr:
            lanes.reach(net, y)
    for net in ("DOUT", "DOUT_N"):
        for y in cross_dout:
            lanes.reach(net, y)
    boxes = lanes.draw(half)

    # the two halves
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, pitch, 0)))

    def mirror_x(x):
        return 2 * axis - x

    def jumper(x1, x2, y):
        low, high = min(x1, x2), max(x1, x2)
        box = rect(cell, "metal3", low - VIA_END, y - prims.M2_LINE // 2, high + VIA_END, y + prims.M2_LINE // 2)
        for x in (x1, x2):
            square(cell, "via2", x, y, VIA)
        return box

    # XF's gate lane to the other half's XF, and the mirror of that; likewise for DOUT
    jumper(lane_x(axis, "XF"), mirror_x(lane_x(axis, "XR")), cross_xr[0])
    jumper(mirror_x(lane_x(axis, "XF")), lane_x(axis, "XR"), cross_xr[1])
    jumper(lane_x(axis, "DOUT"), mirror_x(lane_x(axis, "DOUT_N")), cross_dout[0])
    jumper(mirror_x(lane_x(axis, "DOUT")), lane_x(axis, "DOUT_N"), cross_dout[1])

    # the strobes cross the whole cell on third metal
    sae_y = pmos[3].pad_y
    buses = {}
    for name, y, x in (("ISO", iso.pad_y, axis), ("SAE", sae_y, lane_x(axis, "SAE"))):
        buses[name] = rect(cell, "metal3", 0, y - prims.M2_LINE // 2, pitch, y + prims.M2_LINE // 2)
        for at in {x, mirror_x(x)}:
            square(cell, "via2", at, y, VIA)
    if any(abs(y - sae_y) < LANE for y in cross_xr + cross_dout):
        raise rules.RuleError("sense_amp: a jumper comes too close to SAE")

    # rails, ties and wells
    vss_rail = rect(cell, "metal1", 0, 0, pitch, RAIL)
    vdd_rail = rect(cell, "metal1", 0, vdd_bottom, pitch, vdd_top)
    top_rail = rect(cell, "metal1", 0, top_bottom, pitch, top)
    for y in (RAIL // 2, top_rail_y):
        prims.tap_strip(cell, "substrate", TAP_INSET, pitch - TAP_INSET, y)
    prims.tap_strip(cell, "nwell", TAP_INSET, pitch - TAP_INSET, (vdd_bottom + vdd_top) // 2)
    ntap_bottom = (vdd_bottom + vdd_top) // 2 - prims.RING_ACTIV // 2
    rect(cell, "nwell", 0, ntap_bottom - NWELL_AROUND_NTAP, pitch, pair_well.top)

    # supply rails down both sides: VSS beside the NMOS devices, VDD beside the PMOS devices and the ring
    for x1, x2 in ((0, EDGE_RAIL), (pitch - EDGE_RAIL, pitch)):
        rect(cell, "metal1", x1, RAIL, x2, nmos_top)
        rect(cell, "metal1", x1, vdd_top, x2, pair_box.top + pair_y)
    straps = []
    if ring_ports:
        left_side = ring_ports[2][1].moved(axis, pair_y)
        right_side = ring_ports[3][1].moved(axis, pair_y)
        middle = prims.centre_y(left_side)
        straps.append(rect(cell, "metal1", 0, middle - RAIL // 2, left_side.right, middle + RAIL // 2))
        straps.append(rect(cell, "metal1", right_side.left, middle - RAIL // 2, pitch, middle + RAIL // 2))

    # VSS straps on fourth metal join the top rail to the bottom one
    for x in (STRAP_X, pitch - STRAP_X):
        rect(cell, "metal4", x - prims.M2_LINE // 2, RAIL // 2 - VIA_END, x + prims.M2_LINE // 2, top_rail_y + VIA_END)
        for y in (RAIL // 2, top_rail_y):
            square(cell, "via1", x, y, VIA)
            x1, x2 = STRAP_PAD if x < axis else (pitch - STRAP_PAD[1], pitch - STRAP_PAD[0])
            for metal in ("metal2", "metal3"):
                rect(cell, metal, x1, y - prims.M2_LINE // 2, x2, y + prims.M2_LINE // 2)
            square(cell, "via2", x, y, VIA)
            square(cell, "via3", x, y, VIA)
    rect(cell, "boundary", 0, 0, pitch, top)

    # the halves go flat into the top cell, and the pair stays a cell of its own
    for instance in list(cell.each_inst()):
        if instance.cell_index == half.cell_index():
            instance.flatten(1)
    half.delete()
    rbl = boxes["RBL"]
    port_shapes = {
        "RBL": ("metal2", rbl),
        "REF": ("metal2", db.Box(mirror_x(rbl.right), rbl.bottom, mirror_x(rbl.left), rbl.top)),
        "ISO": ("metal3", buses["ISO"]),
        "SAE": ("metal3", buses["SAE"]),
        "DOUT": ("metal2", boxes["DOUT"]),
        "VDD": ("metal1", vdd_rail),
        "VSS": ("metal1", vss_rail),
    }
    ports = prims.labelled(cell, port_shapes, PORTS)
    places = {"VDD_STRAP": [("metal1", box) for box in straps], "TOP_RAIL": [("metal1", top_rail)],
              "SHIELD": [("metal2", boxes["SHIELD"])]}
    return prims.Drawn(layout, cell, ports, _netlist(placed, pair_netlist), places)


def _netlist(placed, pair_netlist):
    """The devices as drawn, each half device with its mirror; compared with the rendered schematic in a test."""
    lines = [f".subckt sense_amp {' '.join(PORTS)}"]
    for device in placed:
        name = device.slot.name
        body = "VSS" if device.size.pcell == "nmos" else "VDD"
        drain, gate, source = DRAIN_GATE_SOURCE[name]
        if {drain, source} != {device.slot.lower, device.slot.upper}:
            raise rules.RuleError(f"sense_amp: {name}'s strips are not its drain and source")
        line = device.device.drawn.netlist[0]
        lines.append(line.format(name=name, d=drain, g=gate, s=source, b=body))
        swapped = [SWAP.get(net, net) for net in (drain, gate, source)]
        lines.append(line.format(name=MIRRORED[name], d=swapped[0], g=swapped[1], s=swapped[2], b=body))
    lines += pair_netlist
    lines.append(".ends sense_amp")
    return lines


def main(argv=None):
    """`python3 -m jabtile.cells.sense_amp` writes build/sense_amp.gds."""
    return prims.cell_main("sense_amp", draw, argv)


if __name__ == "__main__":
    sys.exit(main())
