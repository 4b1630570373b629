"""The column column8: four pr9t2 beside their reference strip, over the column's foot and sense amplifier."""

import sys
from pathlib import Path

import klayout.db as db

from .. import devices, prims, rules, sizes
from ..prims import GAP, PAD, PAD_RISE, VIA, VIA_END, rect, square
from . import pr9t, pr9t2, sense_amp

ROWS = 8
PAIRS = ROWS // 2
ROW_LINES = ("WL", "WLPU", "WLPD", "VVSS")
PORTS = ([f"{line}{row}" for row in range(ROWS) for line in ROW_LINES]
         + ["PRE", "PG", "DIN", "ISO", "SAE", "DOUT", "VDD", "VSS"])
SIZE_KEYS = ("PRE", "CREF", "NAND_N", "NAND_P", "INV_N", "INV_P")
SUPPLIES = ("VDD", "VSS")

LANE = sense_amp.LANE
LANE_WIDTH = sense_amp.LANE_WIDTH
EDGE_RAIL = sense_amp.EDGE_RAIL
RAIL = sense_amp.RAIL
TAP_INSET = sense_amp.TAP_INSET
TAP = prims.RING_ACTIV
M1_SPACE = 180
M2_SPACE = 210
NWELL_TO_NACTIV = 310
NWELL_AROUND_NTAP = 240
NWELL_TO_PTAP = 240
NWELL_AROUND_PMOS = 310
STRIP_FROM_ACTIV = 70
M1_WIDE_SPACE = 220
PSD_PAST_STRIPS = 180
PSD_TO_NTAP = 30
STACK_PAD = 720              # second or third metal under a via, 0.144 um2
STRAP_HEIGHT = 430           # a strip widened for a via, 0.09 um2
REFERENCE_FROM_EDGE = sense_amp.REFERENCE_FROM_EDGE

# The VDD strap on fourth metal runs this far left of RBL's lane; the VSS strap stands on the
# amplifier's shield lane.
VDD_FROM_RBL = 700
AMP_STRAP_CLEARANCE = sense_amp.STRAP_X + 100 + 210
# the foot's lanes and the right ends of its devices' activ, from the axis
FOOT_LANES = {"DIN": -1200, "PG": -790, "NAND_M": -380, "WBL_N": 30, "WBL": 440}
DRIVER_RIGHT = -800
CREF_RIGHT = 2500


def reference_strip(layout, mdr, library, bitcell, width):
    """The strip beside one pr9t row: a reference device drawn as MDR is, its gate on VSS, its source on
    the row's VVSS and its drain up to REF on third metal, with the row's lines and rails carried across."""
    cell = layout.create_cell("column8_reference")
    outline = prims.boxes(bitcell.cell, "boundary")[0]
    drawn = prims.device(mdr.device, mdr.w_um, mdr.l_um, 1, layout=layout, library=library)

    # at MDR's height in the bitcell
    (placed,) = [inst for inst in bitcell.cell.each_inst() if inst.cell.name == drawn.cell.name]
    activ = drawn.ports["activ"][0][1]
    trans = db.Trans(REFERENCE_FROM_EDGE - activ.left, placed.trans.disp.y)
    cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    activ = activ.transformed(trans)
    source, drain = sorted((box.transformed(trans) for _, box in drawn.ports["S"] + drawn.ports["D"]),
                           key=lambda box: box.left)
    gate = drawn.ports["G"][0][1].transformed(trans)

    # source up to VVSS
    (_, vvss), = bitcell.ports["VVSS"]
    vvss_y = prims.centre_y(vvss)
    rect(cell, "metal1", source.left, source.top, source.right, vvss_y)
    square(cell, "metal1", prims.centre(source), vvss_y, PAD)
    square(cell, "via1", prims.centre(source), vvss_y, VIA)

    # drain up to REF, as MDR's drain goes up to RBL
    cx, cy = prims.centre(drain), prims.centre_y(drain)
    rect(cell, "metal1", cx - 105, cy - STRAP_HEIGHT // 2, cx + 105, cy + STRAP_HEIGHT // 2)
    square(cell, "via1", cx, cy, VIA)
    rect(cell, "metal2", cx - 240, cy - 150, cx + 240, cy + 150)
    square(cell, "via2", cx, cy, VIA)
    ref = rect(cell, "metal3", cx - 100, outline.bottom, cx + 100, outline.top)

    # gate down to a pad under the activ, and on first metal to the VSS rail
    (_, vss), = bitcell.ports["VSS"]
    pad_y = activ.bottom - prims.POLY_TO_ACTIV - PAD // 2
    gx = prims.centre(gate) // prims.GRID * prims.GRID
    rect(cell, "gatpoly", gx - PAD // 2, pad_y, gx + PAD // 2, gate.bottom)
    prims.poly_pad(cell, gx, pad_y)
    strap = rect(cell, "metal1", gx - PAD // 2, vss.top, gx + PAD // 2, pad_y + PAD // 2)

    # one implant from MDR's to the reference device's, whose gap is narrower than pSD.b allows
    implant = db.Region(drawn.cell.begin_shapes_rec(prims.layer(layout, "psd"))).bbox().transformed(trans)
    rect(cell, "psd", -REFERENCE_FROM_EDGE, implant.bottom, implant.left, implant.top)

    # the row's lines, rails and n-well across the strip
    shapes = {}
    for port in ROW_LINES + SUPPLIES:
        (metal, box), = bitcell.ports[port]
        shapes[port] = (metal, rect(cell, metal, 0, box.bottom, width, box.top))
    well = db.Region(bitcell.cell.begin_shapes_rec(prims.layer(layout, "nwell"))).bbox()
    rect(cell, "nwell", 0, well.bottom, width, well.top)
    rect(cell, "boundary", 0, outline.bottom, width, outline.top)
    shapes["REF"] = ("metal3", ref)
    ports = {name: [shape] for name, shape in shapes.items()}
    names = list(ROW_LINES) + ["REF", "VDD", "VSS"]
    netlist = [f".subckt column8_reference {' '.join(names)}",
               drawn.netlist[0].format(name="REF", d="REF", g="VSS", s="VVSS", b="VDD"), ".ends column8_reference"]
    return prims.Drawn(layout, cell, {name: ports[name] for name in names}, netlist, {"GATE_STRAP": [("metal1", strap)]})


class _Foot:
    """The devices between the sense amplifier and the bitcells, with the lanes and jogs that join them."""

    def __init__(self, layout, size_of, library, pitch, lines):
        self.cell = layout.create_cell("column8_foot")
        self.size_of = size_of
        self.library = library
        self.pitch = pitch
        self.lines = lines
        self.spans = {}
        self.netlist = []

    def reach(self, net, x, y):
        low, high = self.spans.get((net, x), (y, y))
        self.spans[(net, x)] = (min(low, y), max(high, y))

    def device(self, name, key, right, bottom, nets, gate, pad_x, gap="up", tail="inner", supply_side=0):
        """One turned device: its strips to their lanes or out to a supply rail, its gate to a pad in a gap.

        `nets` gives each strip, bottom first, as a net and the x of its lane; a supply strip runs out to
        the rail on the side `supply_side` (0 for the left edge, the pitch for the right)."""
        size = self.size_of[key]
        placed = prims.turned(self.cell, size, right, bottom, self.library)
        for bar, (net, x) in zip(placed.bars, nets):
            if net in SUPPLIES:
                rect(self.cell, "metal1", min(supply_side, bar.left), bar.bottom, max(supply_side, bar.right), bar.top)
            else:
                self.reach(net, x, prims.bar_to(self.cell, bar, x))
        pad_y = placed.activ.top + PAD_RISE if gap == "up" else placed.activ.bottom - GAP + PAD_RISE
        prims.gate_to(self.cell, placed, tail, pad_x, pad_y)
        self.reach(gate, pad_x, pad_y)
        body = "VSS" if size.pcell == "nmos" else "VDD"
        self.netlist.append(placed.drawn.netlist[0].format(name=name, d=nets[1][0], g=gate, s=nets[0][0], b=body))
        placed.pad_y = pad_y
        return placed

    def draw(self, top_rail):
        """Everything from the sense amplifier's top rail `top_rail` (at y = 0 and below) upwards."""
        cell, pitch, lines = self.cell, self.pitch, self.lines
        axis = pitch // 2
        rbl_x, ref_x = lines["RBL"], lines["REF"]
        pre = self.size_of["PRE"]

        # pre-discharge on both bitlines, their gates on PRE at the axis
        left = self.device("PRE_R", "PRE", rbl_x + pre.w_nm - 250, TAP + 50,
                           (("VSS", None), ("RBL", rbl_x)), "PRE", axis)
        right = self.device("PRE_F", "PRE", pitch - rbl_x + 250, TAP + 50,
                            (("VSS", None), ("REF", ref_x)), "PRE", axis, tail="outer", supply_side=pitch)
        for placed in (left, right):
            strip = placed.bars[0]
            rect(cell, "metal1", strip.left, top_rail.top, strip.right, strip.bottom)

        # write driver: WBL follows DIN while PG is high and rests low otherwise
        lanes = {net: axis + offset for net, offset in FOOT_LANES.items()}
        driver, cref_right = axis + DRIVER_RIGHT, axis + CREF_RIGHT
        y = left.activ.top + GAP
        first = self.device("NAND_N1", "NAND_N", driver, y, (("VSS", None), ("NAND_M", lanes["NAND_M"])),
                            "DIN", lanes["DIN"])
        second = self.device("NAND_N2", "NAND_N", driver, first.activ.top + GAP,
                             (("NAND_M", lanes["NAND_M"]), ("WBL_N", lanes["WBL_N"])), "PG", lanes["PG"])
        inverter = self.device("INV_N", "INV_N", driver, second.activ.top + GAP,
                               (("VSS", None), ("WBL", lanes["WBL"])), "WBL_N", lanes["WBL_N"])
        nmos_top = inverter.pad_y + PAD // 2

        # VDD rail with its n-well tie
        vdd_bottom = max(nmos_top + M1_SPACE,
                         inverter.activ.top + NWELL_TO_NACTIV + NWELL_AROUND_NTAP - (RAIL - TAP) // 2)
        vdd_top = vdd_bottom + RAIL
        ntap_top = vdd_top - (RAIL - TAP) // 2
        vdd_rail = rect(cell, "metal1", 0, vdd_bottom, pitch, vdd_top)
        prims.tap_strip(cell, "nwell", TAP_INSET, pitch - TAP_INSET, (vdd_bottom + vdd_top) // 2)

        # the PMOS half of the driver, and REF's load beside its first device
        y = max(vdd_top + M1_WIDE_SPACE - STRIP_FROM_ACTIV, ntap_top + PSD_TO_NTAP + PSD_PAST_STRIPS)
        pull_up = self.device("NAND_P1", "NAND_P", driver, y, (("VDD", None), ("WBL_N", lanes["WBL_N"])),
                              "DIN", lanes["DIN"])
        load = self.device("CREF", "CREF", cref_right, y, (("VDD", None), ("VDD", None)), "REF", ref_x,
                           supply_side=pitch)
        y = max(pull_up.activ.top, load.activ.top) + GAP
        second_up = self.device("NAND_P2", "NAND_P", driver, y, (("VDD", None), ("WBL_N", lanes["WBL_N"])),
                                "PG", lanes["PG"])
        inverter_up = self.device("INV_P", "INV_P", driver, second_up.activ.top + GAP,
                                  (("VDD", None), ("WBL", lanes["WBL"])), "WBL_N", lanes["WBL_N"])
        pmos = (pull_up, load, second_up, inverter_up)
        implant = db.Box()
        for placed in pmos:
            for box in placed.psd:
                implant += box
        rect(cell, "psd", implant.left, implant.bottom, implant.right, implant.top)

        # The n-well stops short of the bitcells' lowest substrate ties, and the last pad of their rail.
        well_top = inverter_up.activ.top + NWELL_AROUND_PMOS
        top = max(well_top + NWELL_TO_PTAP - lines["tie_bottom"],
                  inverter_up.pad_y + PAD // 2 + M1_SPACE - lines["rail_bottom"])
        rect(cell, "nwell", 0, vdd_bottom + (RAIL - TAP) // 2 - NWELL_AROUND_NTAP, pitch, well_top)

        # WBL, RBL and REF step onto third metal over the top devices and rise to the bitcells' lines
        jog_wbl = prims.centre_y(inverter_up.activ)
        jog_bitlines = jog_wbl + LANE
        self.reach("WBL", lanes["WBL"], jog_wbl)
        self.reach("RBL", rbl_x, jog_bitlines)
        self.reach("REF", ref_x, jog_bitlines)
        self.reach("RBL", rbl_x, VIA_END)
        self.reach("REF", ref_x, VIA_END)
        for net, x, y, to in (("WBL", lanes["WBL"], jog_wbl, lines["WBL_CELL"]),
                              ("RBL", rbl_x, jog_bitlines, lines["RBL_CELL"]),
                              ("REF", ref_x, jog_bitlines, lines["REF_CELL"])):
            low, high = min(x, to), max(x, to)
            rect(cell, "metal3", low - VIA_END, y - 100, high + VIA_END, y + 100)
            square(cell, "via2", x, y, VIA)
            rect(cell, "metal3", to - 100, y - 100, to + 100, top)

        # PRE and PG on third metal across the column
        buses = {}
        for name, y, x in (("PRE", left.pad_y, axis), ("PG", second.pad_y, lanes["PG"])):
            buses[name] = rect(cell, "metal3", 0, y - 100, pitch, y + 100)
            square(cell, "via2", x, y, VIA)
            self.reach(name, x, y)

        # DIN down to the column's bottom edge on fourth metal, over the sense amplifier
        x, din_y = lanes["DIN"], first.pad_y
        rect(cell, "metal3", x - 100, din_y - STACK_PAD // 2, x + 100, din_y + STACK_PAD // 2)
        square(cell, "via2", x, din_y, VIA)
        square(cell, "via3", x, din_y, VIA)

        self._lanes()

        # supply rails down both sides
        for x1, x2 in ((0, EDGE_RAIL), (pitch - EDGE_RAIL, pitch)):
            rect(cell, "metal1", x1, 0, x2, nmos_top)
            rect(cell, "metal1", x1, vdd_top, x2, inverter_up.activ.top)
        rect(cell, "boundary", 0, 0, pitch, top)
        self.height = top
        self.buses = buses
        self.vdd_rail = vdd_rail
        self.din_y = din_y
        self.din_x = lanes["DIN"]

    def _lanes(self):
        by_x = {}
        for (net, x), (low, high) in self.spans.items():
            low, high = low - VIA_END, high + VIA_END
            if high - low < prims.M2_MIN_LENGTH:
                middle = (low + high) // 2
                low, high = middle - prims.M2_MIN_LENGTH // 2, middle + prims.M2_MIN_LENGTH // 2
            rect(self.cell, "metal2", x - LANE_WIDTH // 2, low, x + LANE_WIDTH // 2, high)
            by_x.setdefault(x, []).append((low, high, net))
        for x, pieces in by_x.items():
            pieces.sort()
            for (_, high, net), (low, _, other) in zip(pieces, pieces[1:]):
                if low - high < M2_SPACE:
                    raise rules.RuleError(f"column8: {net} and {other} come too close on the foot's lane "
                                          f"at {x / 1000:g} um")


def _sizes(size_of):
    missing = [key for key in SIZE_KEYS if key not in size_of]
    if missing:
        raise rules.RuleError(f"column8: sizes.toml [column8] lacks {', '.join(missing)}")
    for key in SIZE_KEYS:
        if size_of[key].fingers != 1:
            raise rules.RuleError(f"column8: {key} has {size_of[key].fingers} fingers; every device is drawn "
                                  "as one finger")


def _stack(cell, x, y, second="across", third="across"):
    """Vias from first metal at (x, y) up to fourth, with second- and third-metal pads laid across the
    column or up it; `second` None keeps a second-metal line already there."""
    if second is not None:
        square(cell, "via1", x, y, VIA)
        _pad(cell, "metal2", x, y, second)
    square(cell, "via2", x, y, VIA)
    _pad(cell, "metal3", x, y, third)
    square(cell, "via3", x, y, VIA)


def _pad(cell, metal, x, y, direction):
    if direction == "across":
        rect(cell, metal, x - STACK_PAD // 2, y - 100, x + STACK_PAD // 2, y + 100)
    else:
        rect(cell, metal, x - 100, y - STACK_PAD // 2, x + 100, y + STACK_PAD // 2)


def draw(size_of=None, layout=None, library=devices.DEVICES_GDS):
    """Draw column8 at the pitch of pr9t2 and its reference strip; returns a prims.Drawn."""
    size_of = size_of or sizes.load("column8")
    _sizes(size_of)
    bitcell_sizes = sizes.load("pr9t")
    layout = layout or prims.new_layout()

    # the bitcell's own drawing gives the strip its heights; it goes in a layout of its own
    bitcell = pr9t.draw(size_of=bitcell_sizes, library=library)
    pair = pr9t2.draw(size_of=bitcell_sizes, layout=layout, library=library)
    pair_outline = prims.boxes(pair.cell, "boundary")[0]
    pitch = sense_amp.column_pitch(library)
    single = reference_strip(layout, bitcell_sizes["MDR"], library, bitcell, pitch - pair_outline.width())
    strip = prims.mirror(single, "VDD", "column8_reference2", numbered=ROW_LINES)
    amp = sense_amp.draw(layout=layout, library=library, ring="nwell", pitch=pitch)
    for drawn in (pair, strip, amp):
        prims.unlabel(drawn.cell)
    cell = layout.create_cell("column8")

    # the sense amplifier at the bottom, the foot over it
    amp_top = prims.boxes(amp.cell, "boundary")[0].top
    (_, rbl_port), (_, ref_port) = amp.ports["RBL"][0], amp.ports["REF"][0]
    (_, ref_line), = strip.ports["REF"]
    ties = [box for box in prims.boxes(pair.cell, "activ") if box.bottom < pair_outline.bottom + 2 * RAIL]
    lines = {"RBL": prims.centre(rbl_port), "REF": prims.centre(ref_port),
             "WBL_CELL": prims.centre(pair.ports["WBL"][0][1]), "RBL_CELL": prims.centre(pair.ports["RBL"][0][1]),
             "REF_CELL": pair_outline.width() + prims.centre(ref_line),
             "tie_bottom": min(box.bottom for box in ties) - pair_outline.bottom,
             "rail_bottom": min(box.bottom for _, box in pair.ports["VSS"]) - pair_outline.bottom}
    (_, amp_rail), = amp.places["TOP_RAIL"]
    foot = _Foot(layout, size_of, library, pitch, lines)
    foot.draw(amp_rail.moved(0, -amp_top))
    cell.insert(db.CellInstArray(amp.cell.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(foot.cell.cell_index(), db.Trans(0, amp_top)))

    # four bitcell pairs with their strips, stepped so that neighbours share a VSS rail
    step = pr9t2.step(pair)
    base = amp_top + foot.height - pair_outline.bottom
    for index in range(PAIRS):
        y = base + index * step
        cell.insert(db.CellInstArray(pair.cell.cell_index(), db.Trans(0, y)))
        cell.insert(db.CellInstArray(strip.cell.cell_index(), db.Trans(pair_outline.width(), y)))
    top = base + (PAIRS - 1) * step + pair_outline.top

    # VSS on fourth metal from the sense amplifier's shield lane at its top rail through every pair's rails
    (_, shield), = amp.places["SHIELD"]
    vss_strap = prims.centre(shield)
    vdd_strap = lines["RBL"] - VDD_FROM_RBL
    if vdd_strap - 100 < AMP_STRAP_CLEARANCE:
        raise rules.RuleError(f"column8: at a pitch of {pitch / 1000:g} um the VDD strap meets the amplifier's VSS strap")
    pair_vss = sorted({base + index * step + prims.centre_y(box) for index in range(PAIRS)
                       for _, box in pair.ports["VSS"]})
    amp_vss = prims.centre_y(amp_rail)
    rect(cell, "metal4", vss_strap - 100, amp_vss - VIA_END, vss_strap + 100, pair_vss[-1] + VIA_END)
    _stack(cell, vss_strap, amp_vss, second=None)
    for y in pair_vss:
        _stack(cell, vss_strap, y)

    # VDD on fourth metal from the sense amplifier's ring strap through the foot's rail and every pair's
    straps = [box for _, box in amp.places["VDD_STRAP"] if box.left == 0]
    if len(straps) != 1:
        raise rules.RuleError("column8: the sense amplifier has no ring strap on its left side to take VDD from")
    ring_strap = straps[0]
    pair_vdd = [base + index * step + prims.centre_y(pair.ports["VDD"][0][1]) for index in range(PAIRS)]
    foot_vdd = amp_top + prims.centre_y(foot.vdd_rail)
    ring_y = prims.centre_y(ring_strap)
    rect(cell, "metal4", vdd_strap - 100, ring_y - VIA_END, vdd_strap + 100, pair_vdd[-1] + VIA_END)
    for y in (ring_y, foot_vdd):
        _stack(cell, vdd_strap, y)
    for y in pair_vdd:
        _stack(cell, vdd_strap, y, third="up")

    # DIN from the foot's driver down to the bottom edge
    din_top = amp_top + foot.din_y
    din = rect(cell, "metal4", foot.din_x - 100, 0, foot.din_x + 100, din_top + VIA_END)
    rect(cell, "boundary", 0, 0, pitch, top)

    port_shapes = {}
    for index in range(PAIRS):
        y = base + index * step
        for line in ROW_LINES:
            for row in (0, 1):
                (metal, box), = pair.ports[f"{line}{row}"]
                port_shapes[f"{line}{2 * index + row}"] = (metal, db.Box(0, box.bottom + y, pitch, box.top + y))
    port_shapes["PRE"] = ("metal3", foot.buses["PRE"].moved(0, amp_top))
    port_shapes["PG"] = ("metal3", foot.buses["PG"].moved(0, amp_top))
    port_shapes["DIN"] = ("metal4", din)
    for name in ("ISO", "SAE", "DOUT", "VSS"):
        port_shapes[name] = amp.ports[name][0]
    port_shapes["VDD"] = ("metal1", foot.vdd_rail.moved(0, amp_top))
    ports = prims.labelled(cell, port_shapes, PORTS)
    prims.prune(layout, cell)
    return prims.Drawn(layout, cell, ports, _netlist(foot, bitcell_sizes["MDR"]))


def _netlist(foot, mdr):
    """The drawn column as instances and the foot's devices; compared with the rendered schematic in a test."""
    lines = [f".subckt column8 {' '.join(PORTS)}"]
    for index in range(PAIRS):
        nets = ["WBL", "RBL"]
        for row in (2 * index, 2 * index + 1):
            nets += [f"{line}{row}" for line in ROW_LINES]
        lines.append(f"XCELLS{index} {' '.join(nets)} VDD VSS pr9t2")
    for row in range(ROWS):
        lines.append(f"XREF{row} REF VSS VVSS{row} VDD {mdr.device} w={mdr.w_um:g}u l={mdr.l_um:g}u ng=1 m=1")
    lines += foot.netlist
    lines.append("XSENSE RBL REF ISO SAE DOUT VDD VSS sense_amp")
    lines.append(".ends column8")
    return lines


PAIR_PORTS = ([f"{line}{row}" for row in range(ROWS) for line in ROW_LINES]
              + ["PRE", "PG", "DIN0", "DIN1", "ISO", "SAE", "DOUT0", "DOUT1", "VDD", "VSS"])


def draw_pair(size_of=None, library=devices.DEVICES_GDS):
    """Two columns side by side as the array abuts them, so that the kit's deck sees their junction."""
    column = draw(size_of, library=library)
    layout = column.layout
    prims.unlabel(column.cell)
    pitch = prims.boxes(column.cell, "boundary")[0].width()
    cell = layout.create_cell("column8_pair")
    for index in range(2):
        cell.insert(db.CellInstArray(column.cell.cell_index(), db.Trans(index * pitch, 0)))
    outline = prims.boxes(column.cell, "boundary")[0]
    rect(cell, "boundary", 0, outline.bottom, 2 * pitch, outline.top)

    port_shapes = {}
    for name in PAIR_PORTS:
        own = name[:-1] if name[:-1] in ("DIN", "DOUT") else name
        shift = pitch if name.endswith("1") and own != name else 0
        port_shapes[name] = tuple(column.ports[own][0][:1]) + (column.ports[own][0][1].moved(shift, 0),)
    ports = prims.labelled(cell, port_shapes, PAIR_PORTS)
    return prims.Drawn(layout, cell, ports, [f".subckt column8_pair {' '.join(PAIR_PORTS)}", ".ends column8_pair"])


def main(argv=None):
    """`python3 -m jabtile.cells.column8 [pair]` writes build/column8.gds, or build/column8_pair.gds."""
    args = sys.argv[1:] if argv is None else argv
    if args not in ([], ["pair"]):
        print(f"column8: takes no argument but pair, not {' '.join(args)}", file=sys.stderr)
        return 2
    name = "column8_pair" if args else "column8"
    return prims.draw_and_write(draw_pair if args else draw, Path("build") / f"{name}.gds")


if __name__ == "__main__":
    sys.exit(main())
