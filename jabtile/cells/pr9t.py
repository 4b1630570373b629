"""The PR9T bitcell: two shared-diffusion device rows, taps, and ports on metal."""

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
SPACE_ACTIV = 210
SPACE_CONT = 180
POLY_ENCLOSURE = 70
PAD_W = 320           # first-metal pad under a via, 0.09 um2 (M1.d)
PAD_H = 290
STRAP_H = 430         # a 210 nm contact strap with a via, 0.09 um2
TRACK = 410           # second-metal pitch
NWELL_ENCLOSURE = 310


def _centre(box):
    return (box.left + box.right) // 2


def _centre_y(box):
    return (box.bottom + box.top) // 2


class _Row:
    """A diffusion chain placed with its activ centred on y.

    Neighbours of equal width share one contact column. Where the width changes, the wider device
    moves out by a contact pitch, so that the narrower gate's end cap keeps clear of the wider activ
    (Gat.d), and the two contact columns are joined by activ and first metal.
    """

    def __init__(self, cell, size_of, names, x0, y, library):
        self.placed = {}
        self.columns = []
        self.gates = {}
        previous = None
        for name in names:
            drawn = prims.device(size_of[name].device, size_of[name].w_um, size_of[name].l_um,
                                 size_of[name].fingers, layout=cell.layout(), library=library)
            source = drawn.ports["S"][0][1]
            drain = drawn.ports["D"][0][1]
            activ = drawn.ports["activ"][0][1]
            if previous is None:
                x = x0
            else:
                shared = self.columns[-1]
                x = shared.left - source.left
                if size_of[name].w_nm != size_of[previous].w_nm:
                    x += CONT + SPACE_CONT
            trans = db.Trans(x, y - (activ.bottom + activ.top) // 2)
            cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
            self.placed[name] = (drawn, trans)
            here = source.transformed(trans)
            if previous is None:
                self.columns.append(here)
            elif here != self.columns[-1]:
                self._join(cell, self.columns[-1], here, min(size_of[name].w_nm, size_of[previous].w_nm), y)
            self.columns.append(drain.transformed(trans))
            self.gates[name] = drawn.ports["G"][0][1].transformed(trans)
            previous = name
        self.bottom = min(d.ports["activ"][0][1].transformed(t).bottom for d, t in self.placed.values())
        self.top = max(d.ports["activ"][0][1].transformed(t).top for d, t in self.placed.values())
        self.right = max(d.ports["activ"][0][1].transformed(t).right for d, t in self.placed.values())

    def _join(self, cell, left, right, width, y):
        rect(cell, "activ", left.right, y - width // 2, right.left, y + width // 2)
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
    rect(cell, "metal1", cx - 105, box.bottom, cx + 105, max(box.top, box.bottom + STRAP_H))
    square(cell, "via1", cx, cy, VIA)


def draw(size_of=None, layout=None, library=devices.DEVICES_GDS):
    """Draw pr9t from the sizes file; returns a prims.Drawn with ports and the drawn netlist."""
    size_of = size_of or sizes.load("pr9t")
    missing = set(GATES) - set(size_of)
    if missing:
        raise rules.RuleError(f"sizes.toml [pr9t] lacks {', '.join(sorted(missing))}")
    layout = layout or prims.new_layout()
    cell = layout.create_cell("pr9t")

    # NMOS row at y = 0
    nrow = _Row(cell, size_of, NMOS_CHAIN, 0, 0, library)
    col = nrow.columns
    q, qb, vss = col[1], col[4], col[3]

    # cross-coupling tracks between the rows
    track_b = nrow.top + 250 + CONT // 2
    track_a = track_b + 440
    prow_bottom = track_a + CONT // 2 + 50 + SPACE_M1

    # PMOS chain over the NMOS devices PD1, PGN, PD2, then MDR beside it
    probe = prims.device(size_of["PU1"].device, size_of["PU1"].w_um, size_of["PU1"].l_um,
                         size_of["PU1"].fingers, layout=layout, library=library)
    half_p = max(size_of[n].w_nm for n in PMOS_CHAIN + ["MDR"]) // 2
    y_p = prow_bottom + half_p
    x_p = nrow.gates["PD1"].left - probe.ports["G"][0][1].left
    prow = _Row(cell, size_of, PMOS_CHAIN, x_p, y_p, library)
    mdr = prims.device(size_of["MDR"].device, size_of["MDR"].w_um, size_of["MDR"].l_um,
                       size_of["MDR"].fingers, layout=layout, library=library)
    x_mdr = max(prow.right + SPACE_ACTIV, prow.columns[-1].right + SPACE_M1 - mdr.ports["S"][0][1].left)
    mrow = _Row(cell, size_of, ["MDR"], x_mdr, y_p, library)
    pcol = prow.columns
    p_top = max(prow.top, mrow.top)
    p_bottom = min(prow.bottom, mrow.bottom)

    # shared gates of the two inverters
    for n_name, p_name in (("PD1", "PU1"), ("PD2", "PU2")):
        ng, pg = nrow.gates[n_name], prow.gates[p_name]
        if (ng.left, ng.right) != (pg.left, pg.right):
            raise rules.RuleError(f"pr9t layout: {n_name} and {p_name} gates do not line up")
        rect(cell, "gatpoly", ng.left, ng.top, ng.right, pg.bottom)

    # Q and QB straps between the rows
    for n_box, p_box in ((q, pcol[0]), (qb, pcol[3])):
        rect(cell, "metal1", p_box.left, n_box.top, p_box.right, p_box.bottom)

    # track B: Q to the gate of PD2/PU2, pad held clear of the QB strap
    half_pad = CONT // 2 + 50
    g = nrow.gates["PD2"]
    cx = qb.left - SPACE_M1 - CONT // 2
    _poly_pad(cell, g, cx, track_b)
    rect(cell, "metal1", q.left, track_b - half_pad, cx + CONT // 2, track_b + half_pad)

    # track A: QB to the gates of PD1/PU1 and MDR, pad held clear of the Q strap
    g = nrow.gates["PD1"]
    cx_left = q.right + SPACE_M1 + CONT // 2
    _poly_pad(cell, g, cx_left, track_a)
    mg = mrow.gates["MDR"]
    cx_right = _centre(mg)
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
    for name, (metal, box) in port_shapes.items():
        prims.label(cell, metal, name, box)
    rect(cell, "boundary", left, bottom, right, top)

    netlist = _netlist(size_of, nrow, prow, mrow)
    ports = {name: [shape] for name, shape in port_shapes.items()}
    return prims.Drawn(layout, cell, ports, netlist)


def _netlist(size_of, nrow, prow, mrow):
    """The devices as drawn, from the chain nets; compared with the rendered schematic in a test."""
    lines = [f".subckt pr9t {' '.join(PORTS)}"]
    for row, nets in ((nrow, NMOS_NETS), (prow, PMOS_NETS)):
        for index, name in enumerate(row.placed):
            drawn = row.placed[name][0]
            body = "VSS" if size_of[name].pcell == "nmos" else "VDD"
            lines.append(drawn.netlist[0].format(name=name, d=nets[index], g=GATES[name], s=nets[index + 1],
                                                 b=body))
    drawn = mrow.placed["MDR"][0]
    lines.append(drawn.netlist[0].format(name="MDR", d="RBL", g="QB", s="VVSS", b="VDD"))
    lines.append(".ends pr9t")
    return lines


def main(out="build/pr9t.gds"):
    drawn = draw()
    drawn.layout.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
