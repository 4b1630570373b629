"""The PR9T bitcell: two shared-diffusion device rows, taps, and ports on metal."""

import sys
from pathlib import Path

import klayout.db as db

from .. import devices, prims, rules, sizes
from ..prims import CONT, VIA, rect, square

PORTS = ["WBL", "RBL", "WL", "WLPU", "WLPD", "VVSS", "VDD", "VSS"]

# diffusion chains, left to right, with the net at each contact column
NMOS_CHAIN = ["AC1", "PD1", "PGN", "PD2", "MAD"]
NMOS_NETS = ["WBL", "Q", "VN", "VSS", "QB", "WBL"]
PMOS_CHAIN = ["PU1", "PGP", "PU2"]
PMOS_NETS = ["Q", "VP", "VDD", "QB"]
GATES = {"AC1": "WL", "PD1": "QB", "PGN": "WLPD", "PD2": "Q", "MAD": "VSS",
         "PU1": "QB", "PGP": "WLPU", "PU2": "Q", "MDR": "QB"}

SPACE_M1 = 180
SPACE_M1_WIDE = 220      # beside a first-metal line over 0.3 um wide and 1 um long (M1.e)
SPACE_ACTIV = 210
SPACE_CONT = 180
POLY_ENCLOSURE = 70
PAD_W = 320           # first-metal pad under a via, 0.09 um2 (M1.d)
PAD_H = 290
STRAP_H = 430         # a 210 nm contact strap with a via, 0.09 um2
TRACK = 410           # second-metal pitch
NWELL_ENCLOSURE = 310
CONTACT_PITCH = CONT + SPACE_CONT


def _centre(box):
    return (box.left + box.right) // 2


def _centre_y(box):
    return (box.bottom + box.top) // 2


class _Chain:
    """A chain of single-finger devices with the gap at each joint, before it is drawn.

    A gap runs from one device's drain strip to the next device's source strip. Neighbours of equal width
    share one contact column (gap 0). Where the width changes, the wider device moves out by at least a
    contact pitch, so that the narrower gate's end cap keeps clear of the wider activ (Gat.d), and the two
    contact columns are joined by activ and first metal. A shared column may be split in the same way, but
    never by less than a contact pitch, because two contacts closer than that break Cnt.b.
    """

    def __init__(self, layout, size_of, names, library):
        self.names = list(names)
        self.drawn = {name: prims.device(size_of[name].device, size_of[name].w_um, size_of[name].l_um,
                                         size_of[name].fingers, layout=layout, library=library)
                      for name in names}
        self.heights = {name: self.port(name, "activ").height() for name in names}
        self.steps = [size_of[a].w_nm != size_of[b].w_nm for a, b in zip(self.names, self.names[1:])]
        self.gaps = [CONTACT_PITCH if step else 0 for step in self.steps]

    def port(self, name, port):
        return self.drawn[name].ports[port][0][1]

    def origins(self):
        """The x of each device cell's origin, the first device's at 0."""
        xs = [0]
        for gap, before, after in zip(self.gaps, self.names, self.names[1:]):
            xs.append(xs[-1] + self.port(before, "D").left + gap - self.port(after, "S").left)
        return dict(zip(self.names, xs))

    def gate(self, name):
        return self.port(name, "G").transformed(db.Trans(self.origins()[name], 0))

    def space_m1(self):
        """First-metal space to the chain's columns, wider where a joined column makes a wide line."""
        for gap, before, after in zip(self.gaps, self.names, self.names[1:]):
            left, right = self.port(before, "D"), self.port(after, "S")
            if gap and gap + right.width() > 1000 and max(left.height(), right.height()) > 300:
                return SPACE_M1_WIDE
        return SPACE_M1

    def joints(self, first, last):
        """Indices of the joints between two devices; joint k follows device k."""
        return range(self.names.index(first), self.names.index(last))

    def lengthen(self, first, last, extra):
        """Lengthen the chain between two devices: at a step where there is one, else by splitting a column."""
        if extra == 0:
            return
        joints = self.joints(first, last)
        stepped = [k for k in joints if self.steps[k]]
        if not stepped and extra < CONTACT_PITCH:
            raise rules.RuleError(f"pr9t layout: a shared contact column cannot split by {extra} nm")
        self.gaps[stepped[0] if stepped else joints[0]] += extra


def _line_up(nchain, pchain):
    """Stretch both chains as little as possible, so that PD1 to PD2 spans PU1 to PU2.

    The spans run from the left edge of the first gate to the right edge of the second. PD1 and PU1 then
    share a left edge and PD2 and PU2 a right edge, so the shorter gate of each pair lies within the longer.
    """
    chains = ((nchain, "PD1", "PD2"), (pchain, "PU1", "PU2"))
    spans = [chain.gate(last).right - chain.gate(first).left for chain, first, last in chains]
    stepped = [any(chain.steps[k] for k in chain.joints(first, last)) for chain, first, last in chains]

    def reachable(extra, has_step):
        return extra == 0 or (extra > 0 and (has_step or extra >= CONTACT_PITCH))

    # the shortest common span starts one of the four ranges
    candidates = sorted({span + extra for span in spans for extra in (0, CONTACT_PITCH)})
    target = next(c for c in candidates
                  if all(reachable(c - span, has_step) for span, has_step in zip(spans, stepped)))
    for (chain, first, last), span in zip(chains, spans):
        chain.lengthen(first, last, target - span)


class _Row:
    """A chain drawn with its activ centred on y and its first device's origin at x0."""

    def __init__(self, cell, chain, x0, y):
        self.placed = {}
        self.columns = []
        self.gates = {}
        self.sources = {}
        self.drains = {}
        origins = chain.origins()
        for index, name in enumerate(chain.names):
            drawn = chain.drawn[name]
            activ = chain.port(name, "activ")
            trans = db.Trans(x0 + origins[name], y - _centre_y(activ))
            cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
            self.placed[name] = (drawn, trans)
            self.sources[name] = chain.port(name, "S").transformed(trans)
            self.drains[name] = chain.port(name, "D").transformed(trans)
            self.gates[name] = chain.port(name, "G").transformed(trans)
            if index == 0:
                self.columns.append(self.sources[name])
            elif chain.gaps[index - 1]:
                before = chain.names[index - 1]
                self._join(cell, self.columns[-1], self.sources[name],
                           min(chain.heights[name], chain.heights[before]), y)
                self._implant(cell, before, name)
            self.columns.append(self.drains[name])
        activs = [chain.port(name, "activ").transformed(self.placed[name][1]) for name in chain.names]
        self.bottom = min(box.bottom for box in activs)
        self.top = max(box.top for box in activs)
        self.right = max(box.right for box in activs)

    def _implant(self, cell, left, right):
        """Carry the PMOS implant across a joint.

        A stretched joint can open a gap between the two devices' pSD, and activ left without it in the
        n-well ties the join to the well. The implant is as tall as the shorter device's, so it leaves no notch.
        """
        found = []
        for name in (left, right):
            drawn, trans = self.placed[name]
            found += [box.transformed(trans) for box in prims.boxes(drawn.cell, "psd")]
        if not found:
            return
        if len(found) != 2:
            raise rules.RuleError(f"pr9t layout: {left} and {right} carry {len(found)} pSD shapes, not one each")
        bottom = max(box.bottom for box in found)
        top = min(box.top for box in found)
        rect(cell, "psd", found[0].left, bottom, found[1].right, top)

    def _join(self, cell, left, right, height, y):
        # as tall as the shorter activ, which under 0.3 um is the contact head, so that it leaves no notch
        rect(cell, "activ", left.right, y - height // 2, right.left, y + height // 2)
        joined = db.Box(left.left, min(left.bottom, right.bottom), right.right, max(left.top, right.top))
        rect(cell, "metal1", joined.left, joined.bottom, joined.right, joined.top)
        self.columns[-1] = joined


def _poly_pad(cell, gate, cx, cy):
    """A contacted gate pad centred at (cx, cy), joined to the gate by poly."""
    half = CONT // 2 + POLY_ENCLOSURE
    x1, x2 = min(cx - half, gate.left), max(cx + half, gate.right)
    rect(cell, "gatpoly", x1, cy - half, x2, cy + half)
    if cy < gate.bottom:
        rect(cell, "gatpoly", gate.left, cy, gate.right, gate.bottom)
    elif cy > gate.top:
        rect(cell, "gatpoly", gate.left, gate.top, gate.right, cy)
    square(cell, "cont", cx, cy, CONT)


def _via_pad(cell, cx, cy):
    """A first-metal pad with a via up to the second-metal line that passes over it."""
    rect(cell, "metal1", cx - PAD_W // 2, cy - PAD_H // 2, cx + PAD_W // 2, cy + PAD_H // 2)
    square(cell, "via1", cx, cy, VIA)


def _strap(cell, box, cy):
    """Widen a contact strip to take a via, keeping it 0.09 um2."""
    cx = _centre(box)
    bottom = min(box.bottom, cy - VIA // 2 - 50)
    rect(cell, "metal1", cx - 105, bottom, cx + 105, max(box.top, bottom + STRAP_H, cy + VIA // 2 + 50))
    square(cell, "via1", cx, cy, VIA)


def draw(name="pr9t", size_of=None, layout=None, library=devices.DEVICES_GDS):
    """Draw the bitcell `name` from its table of the sizes file, or from `size_of`.

    Returns a prims.Drawn with the ports and the drawn netlist.
    """
    if not sizes.is_bitcell(name):
        raise rules.RuleError(f"{name} is no PR9T cell; its name must be pr9t or begin with pr9t_")
    if size_of is None:
        size_of = sizes.load(name)
    else:
        sizes.check_bitcell(size_of, f"{name} sizes")
    fingered = [device for device in sizes.BITCELL if size_of[device].fingers != 1]
    if fingered:
        raise rules.RuleError(f"{name} sizes: {', '.join(fingered)} has more than one finger; "
                              f"the pr9t generator draws single-finger devices only")
    layout = layout or prims.new_layout()
    cell = layout.create_cell(name)

    # both chains, stretched so that the inverter gates line up
    nchain = _Chain(layout, size_of, NMOS_CHAIN, library)
    pchain = _Chain(layout, size_of, PMOS_CHAIN, library)
    mchain = _Chain(layout, size_of, ["MDR"], library)
    _line_up(nchain, pchain)

    # NMOS row at y = 0
    nrow = _Row(cell, nchain, 0, 0)
    col = nrow.columns
    vss = col[3]

    # cross-coupling tracks between the rows
    half_pad = CONT // 2 + 50
    track_b = nrow.top + max(200, nchain.space_m1()) + half_pad
    track_a = track_b + 440
    prow_bottom = track_a + half_pad + pchain.space_m1()

    # PMOS chain over the NMOS devices PD1, PGN, PD2, then MDR beside it
    half_p = max(chain.port(device, "activ").height() for chain in (pchain, mchain) for device in chain.names) // 2
    y_p = prow_bottom + half_p
    x_p = nrow.gates["PD1"].left - pchain.gate("PU1").left
    prow = _Row(cell, pchain, x_p, y_p)
    x_mdr = max(prow.right + SPACE_ACTIV, prow.columns[-1].right + SPACE_M1 - mchain.port("MDR", "S").left)
    mrow = _Row(cell, mchain, x_mdr, y_p)
    pcol = prow.columns
    p_top = max(prow.top, mrow.top)
    p_bottom = min(prow.bottom, mrow.bottom)

    # shared gates of the two inverters, joined at the width of the shorter gate
    for n_name, p_name in (("PD1", "PU1"), ("PD2", "PU2")):
        ng, pg = nrow.gates[n_name], prow.gates[p_name]
        inner = ng if ng.width() <= pg.width() else pg
        if not all(g.left <= inner.left and inner.right <= g.right for g in (ng, pg)):
            raise rules.RuleError(f"pr9t layout: {n_name} and {p_name} gates do not line up")
        rect(cell, "gatpoly", inner.left, ng.top, inner.right, pg.bottom)

    # Q and QB straps between the rows
    straps = []
    for n_box, p_box in ((nrow.sources["PD1"], prow.sources["PU1"]), (nrow.drains["PD2"], prow.drains["PU2"])):
        straps.append(rect(cell, "metal1", min(n_box.left, p_box.left), n_box.top,
                           max(n_box.right, p_box.right), p_box.bottom))
    q, qb = straps

    # track B: Q to the gate of PD2/PU2, pad held clear of the QB strap
    g = nrow.gates["PD2"]
    cx = qb.left - SPACE_M1 - CONT // 2
    _poly_pad(cell, g, cx, track_b)
    rect(cell, "metal1", q.left, track_b - half_pad, cx + CONT // 2, track_b + half_pad)

    # track A: QB to the gates of PD1/PU1 and MDR, pad held clear of the Q strap
    g = nrow.gates["PD1"]
    cx_left = q.right + SPACE_M1 + CONT // 2
    _poly_pad(cell, g, cx_left, track_a)
    # on the 5 nm grid, which a gate of odd length in 5 nm steps centres off
    mg = mrow.gates["MDR"]
    cx_right = _centre(mg) // prims.GRID * prims.GRID
    _poly_pad(cell, mg, cx_right, track_a)
    rect(cell, "metal1", cx_left - CONT // 2, track_a - half_pad, cx_right + CONT // 2 + 50, track_a + half_pad)

    # below the NMOS row: WLPD, WL, then the VSS rail
    level1 = nrow.bottom - SPACE_M1 - PAD_H // 2
    level2 = level1 - TRACK
    g = nrow.gates["PGN"]
    cx = vss.left - SPACE_M1 - PAD_W // 2
    _poly_pad(cell, g, vss.left - SPACE_M1 - CONT // 2, level1)
    _via_pad(cell, cx, level1)
    g = nrow.gates["AC1"]
    _poly_pad(cell, g, _centre(g), level2)
    _via_pad(cell, _centre(g), level2)
    g = nrow.gates["MAD"]
    _poly_pad(cell, g, _centre(g), level2)
    rail_top = level2 - PAD_H // 2 - SPACE_M1
    rect(cell, "metal1", _centre(g) - PAD_W // 2, rail_top, _centre(g) + PAD_W // 2, level2 + PAD_H // 2)
    rect(cell, "metal1", vss.left, rail_top, vss.right, vss.bottom)

    # above the PMOS row: VVSS, WLPU, then the VDD rail
    up1 = p_top + SPACE_M1 + PAD_H // 2
    up2 = up1 + TRACK
    vvss = mrow.columns[0]
    rect(cell, "metal1", vvss.left, vvss.top, vvss.right, up1)
    _via_pad(cell, _centre(vvss), up1)
    g = prow.gates["PGP"]
    vdd = pcol[2]
    cx = vdd.left - SPACE_M1 - PAD_W // 2
    _poly_pad(cell, g, vdd.left - SPACE_M1 - CONT // 2, up2)
    _via_pad(cell, cx, up2)
    rail_bottom = up2 + PAD_H // 2 + SPACE_M1
    rect(cell, "metal1", vdd.left, vdd.top, vdd.right, rail_bottom)

    # write bitline: both WBL contacts of the NMOS row on one second-metal strap
    y_n = (nrow.bottom + nrow.top) // 2
    left_wbl, right_wbl = col[0], col[5]
    for box in (left_wbl, right_wbl):
        _strap(cell, box, y_n)
    rect(cell, "metal2", _centre(left_wbl) - 145, y_n - 105, _centre(right_wbl) + 145, y_n + 105)
    square(cell, "via2", _centre(left_wbl), y_n, VIA)

    # read bitline: MDR's other contact straight up to third metal
    rbl = mrow.columns[1]
    _strap(cell, rbl, y_p)
    rect(cell, "metal2", _centre(rbl) - 240, y_p - 150, _centre(rbl) + 240, y_p + 150)
    square(cell, "via2", _centre(rbl), y_p, VIA)

    # the internal nodes VN and VP widened to the first-metal minimum area
    for box in (col[2], pcol[1]):
        rect(cell, "metal1", _centre(box) - 150, _centre_y(box) - 150, _centre(box) + 150, _centre_y(box) + 150)

    # taps under the rails
    ptap = prims.tap("ptap", layout, library)
    ntap = prims.tap("ntap", layout, library)
    pt = ptap.ports["T"][0][1]
    nt = ntap.ports["T"][0][1]
    # each rail is as tall as the tie's diffusion, which it covers
    ptap_activ = prims.boxes(ptap.cell, "activ")[0]
    ntap_activ = prims.boxes(ntap.cell, "activ")[0]
    vss_h, vdd_h = ptap_activ.height(), ntap_activ.height()
    ptap_at = db.Trans(_centre(vss) - _centre(pt), rail_top - ptap_activ.top)
    ntap_at = db.Trans(_centre(vdd) - _centre(nt), rail_bottom - ntap_activ.bottom)
    cell.insert(db.CellInstArray(ptap.cell.cell_index(), ptap_at))
    cell.insert(db.CellInstArray(ntap.cell.cell_index(), ntap_at))

    # cell outline from everything drawn so far, with rails along its width
    body = cell.bbox()
    left, right = body.left, body.right
    bottom = rail_top - vss_h - 240
    top = rail_bottom + vdd_h + 240
    vss_rail = rect(cell, "metal1", left, rail_top - vss_h, right, rail_top)
    vdd_rail = rect(cell, "metal1", left, rail_bottom, right, rail_bottom + vdd_h)

    # one n-well over the PMOS devices and the n-well tie
    nwell_shapes = db.Region(cell.begin_shapes_rec(prims.layer(layout, "nwell")))
    well = nwell_shapes.bbox()
    rect(cell, "nwell", min(well.left, left), min(well.bottom, p_bottom - NWELL_ENCLOSURE),
         max(well.right, right), max(well.top, top))

    # row lines on second metal, column lines on third
    def row_line(y):
        return rect(cell, "metal2", left, y - 100, right, y + 100)

    def column_line(x):
        return rect(cell, "metal3", x - 100, bottom, x + 100, top)

    port_shapes = {
        "WLPD": ("metal2", row_line(level1)),
        "WL": ("metal2", row_line(level2)),
        "VVSS": ("metal2", row_line(up1)),
        "WLPU": ("metal2", row_line(up2)),
        "WBL": ("metal3", column_line(_centre(left_wbl))),
        "RBL": ("metal3", column_line(_centre(rbl))),
        "VDD": ("metal1", vdd_rail),
        "VSS": ("metal1", vss_rail),
    }
    for port, (metal, box) in port_shapes.items():
        prims.label(cell, metal, port, box)
    rect(cell, "boundary", left, bottom, right, top)

    netlist = _netlist(name, size_of, nrow, prow, mrow)
    ports = {port: [shape] for port, shape in port_shapes.items()}
    return prims.Drawn(layout, cell, ports, netlist)


def _netlist(name, size_of, nrow, prow, mrow):
    """The devices as drawn, from the chain nets; compared with the rendered schematic in a test."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for row, nets in ((nrow, NMOS_NETS), (prow, PMOS_NETS)):
        for index, device in enumerate(row.placed):
            drawn = row.placed[device][0]
            body = "VSS" if size_of[device].pcell == "nmos" else "VDD"
            lines.append(drawn.netlist[0].format(name=device, d=nets[index], g=GATES[device], s=nets[index + 1],
                                                 b=body))
    drawn = mrow.placed["MDR"][0]
    lines.append(drawn.netlist[0].format(name="MDR", d="RBL", g="QB", s="VVSS", b="VDD"))
    lines.append(f".ends {name}")
    return lines


def main(argv=None):
    """`python3 -m jabtile.cells.pr9t [NAME]` writes build/NAME.gds, pr9t when no name is given."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) > 1:
        print(f"pr9t: give one cell name at most, not {' '.join(args)}", file=sys.stderr)
        return 2
    name = args[0] if args else "pr9t"
    try:
        drawn = draw(name)
    except rules.RuleError as error:
        print(f"pr9t: {error}", file=sys.stderr)
        return 2
    print(f"wrote {prims.write_gds(drawn, Path('build') / f'{name}.gds')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
