"""The array tiler: columns, replica and dummy columns, row drivers and decoder on one row pitch."""

import sys
from pathlib import Path

import klayout.db as db

from . import devices, prims, rules
from .prims import VIA, rect, square

BITCELLS = ("pr9t",)
SENSES = ("pulsed-pmos",)
ROWS = 8
COLUMNS = 8
PAIRS = ROWS // 2
ROW_LINES = ("WL", "WLPU", "WLPD", "VVSS")
DRIVER_INPUTS = ("WR", "RD", "PG")
PORTS = (["ADDR0", "ADDR1", "ADDR2"] + [f"DIN{bit}" for bit in range(COLUMNS)]
         + [f"DOUT{bit}" for bit in range(COLUMNS)] + ["PRE", "RD", "WR", "PG", "SEN", "VDD", "VSS"])

LINE = 200                     # second- to fourth-metal line
VIA_END = VIA // 2 + 50        # a line's end past a via's centre
PAD = 2 * VIA_END + 450        # third-metal pad from a second-via to a third-via, 0.148 um2
# Vias of neighbouring tracks sit this far apart: Magic reads two second-vias 0.22 um apart, as two
# tracks 0.41 um apart would put them, as one contact and shorts the tracks.
STAGGER = 1000
GAP = 300                      # metal of the strips to a neighbour's edge
M1_WIDTH = 210                 # first-metal tie of a dummy row line, 10 nm around the via
TIE_PITCH = 500
M2_PAD = 720                   # second-metal pad of LINE height, 0.144 um2
STRAP_PITCH = 600

# Dummy rows keep their gates on, WLPU and VVSS low and WLPD high, with WL high on a write bitline tied
# to VSS. Left to itself, a dummy cell of the operating point sat at its metastable point with both
# inverters half on, 18 uA a cell at ff; with WL high it can only hold 0.
DUMMY_LEVEL = {"WL": "VDD", "WLPU": "VSS", "WLPD": "VDD", "VVSS": "VSS"}


def check(cell, rows, cols, sense):
    """Refuse, in one line, an array that jabtile does not draw."""
    if cell not in BITCELLS:
        raise rules.RuleError(f"--cell {cell!r} is not a bitcell that the array takes ({', '.join(BITCELLS)})")
    if sense not in SENSES:
        raise rules.RuleError(f"--sense {sense!r} is not a sense scheme that the array takes ({', '.join(SENSES)})")
    if (rows, cols) != (ROWS, COLUMNS):
        raise rules.RuleError(f"--rows {rows} --cols {cols}: only the 8x8 array is drawn")


def _adopt(layout, drawn, name):
    """Copy a drawn cell with its subcells into the array's layout, without its labels."""
    cell = layout.create_cell(name)
    cell.copy_tree(drawn.cell)
    prims.unlabel(cell)
    return cell


def _outline(drawn):
    return prims.boxes(drawn.cell, "boundary")[0]


class _Frame:
    """The pr9t rails and row lines that every row-pitch part shares, and the rows' places."""

    def __init__(self, bitcell, y0, step):
        self.lines = {name: bitcell.ports[name][0][1] for name in ROW_LINES}
        self.vdd = bitcell.ports["VDD"][0][1]
        self.vss = bitcell.ports["VSS"][0][1]
        self.y0 = y0
        self.step = step

    def row(self, row, x=0):
        """Row 2p shifted up p pair steps, row 2p+1 that row mirrored about its VDD rail."""
        pair, odd = divmod(row, 2)
        y = self.y0 + pair * self.step
        return db.Trans(db.Trans.M0, x, y + 2 * self.vdd.center().y) if odd else db.Trans(x, y)

    def track(self, name, row):
        return self.lines[name].transformed(self.row(row)).center().y

    def rails(self, cell, x1, x2):
        for row in range(ROWS):
            for rail in (self.vdd, self.vss):
                box = rail.transformed(self.row(row))
                rect(cell, "metal1", x1, box.bottom, x2, box.top)


def _up(cell, x, y, forward):
    """Second metal to fourth at (x, y): a second-via, a third-metal pad, a third-via `forward` along it."""
    x3 = x + forward * (PAD - 2 * VIA_END)
    square(cell, "via2", x, y, VIA)
    rect(cell, "metal3", min(x, x3) - VIA_END, y - LINE // 2, max(x, x3) + VIA_END, y + LINE // 2)
    square(cell, "via3", x3, y, VIA)
    return x3


def _bridge(cell, frame, start, end):
    """The drivers' row lines over the left dummy column on fourth metal, from `start` to `end`."""
    for row in range(ROWS):
        tracks = sorted(frame.track(name, row) for name in ROW_LINES)
        for index, y in enumerate(tracks):
            offset = (index % 2) * STAGGER
            near = start + GAP + VIA_END + offset
            far = end - GAP - VIA_END - offset
            rect(cell, "metal2", start, y - LINE // 2, near + VIA_END, y + LINE // 2)
            rect(cell, "metal2", far - VIA_END, y - LINE // 2, end, y + LINE // 2)
            left = _up(cell, near, y, 1)
            right = _up(cell, far, y, -1)
            rect(cell, "metal4", left - VIA_END, y - LINE // 2, right + VIA_END, y + LINE // 2)


def _bridge_width():
    return 2 * GAP + 2 * VIA_END + STAGGER + PAD


def _ties(cell, frame, edge, direction):
    """A dummy column's row lines tied to the rails, in a strip that starts at the column's `edge`.

    WLPU and VVSS meet on second metal and share one tie to VSS; WL and WLPD go to VDD.
    """
    x_shared, x_wlpd, x_wl = (edge + direction * (GAP + M1_WIDTH // 2 + index * TIE_PITCH) for index in range(3))
    for row in range(ROWS):
        vdd, vss = frame.vdd.transformed(frame.row(row)), frame.vss.transformed(frame.row(row))
        y = {name: frame.track(name, row) for name in ROW_LINES}
        for name, x in (("WLPU", x_shared), ("VVSS", x_shared), ("WLPD", x_wlpd), ("WL", x_wl)):
            reach = x + direction * VIA_END
            rect(cell, "metal2", min(edge, reach), y[name] - LINE // 2, max(edge, reach), y[name] + LINE // 2)
        low, high = sorted((y["WLPU"], y["VVSS"]))
        rect(cell, "metal2", x_shared - LINE // 2, low, x_shared + LINE // 2, high)
        for name, x, rail in (("VVSS", x_shared, vss), ("WLPD", x_wlpd, vdd), ("WL", x_wl, vdd)):
            square(cell, "via1", x, y[name], VIA)
            rail_y = rail.center().y
            bottom, top = sorted((y[name], rail_y))
            rect(cell, "metal1", x - M1_WIDTH // 2, bottom - VIA_END, x + M1_WIDTH // 2, top + VIA_END)


def _bitline_tie(cell, frame, wbl, x):
    """A dummy column's WBL down to row 0's VSS rail: a second-via, a second-metal pad and a first-via."""
    vss = frame.vss.transformed(frame.row(0))
    centre_x, y = x + wbl.center().x, vss.center().y
    square(cell, "via2", centre_x, y, VIA)
    rect(cell, "metal2", centre_x - VIA_END, y - LINE // 2, centre_x - VIA_END + M2_PAD, y + LINE // 2)
    square(cell, "via1", centre_x, y, VIA)


def _tie_width():
    return 2 * GAP + M1_WIDTH + 2 * TIE_PITCH


def _netlist():
    """The array as placed, in the schematic's terms; a test compares it with the rendered schematic."""
    lines = [f".subckt array8x8 {' '.join(PORTS)}",
             "XDECODER ADDR0 ADDR1 ADDR2 " + " ".join(f"SEL{row}" for row in range(ROWS)) + " VDD VSS decoder"]
    row_nets = " ".join(f"{name}{row}" for row in range(ROWS) for name in ROW_LINES)
    for row in range(ROWS):
        lines.append(f"XROW{row} SEL{row} WR PG RD " + " ".join(f"{name}{row}" for name in ROW_LINES)
                     + " VDD VSS rowdrv")
    for column in range(COLUMNS):
        lines.append(f"XCOLUMN{column} {row_nets} PRE PG DIN{column} ISO SAE DOUT{column} VDD VSS column8")
    lines.append("XREPLICA SEN ISO SAE VDD VSS replica")
    tied = " ".join(DUMMY_LEVEL[name] for _ in range(2) for name in ROW_LINES)
    for side in ("LEFT", "RIGHT"):
        for pair in range(PAIRS):
            lines.append(f"XDUMMY_{side}{pair} VSS DUMMY_{side}_RBL {tied} VDD VSS pr9t2")
    lines.append(".ends array8x8")
    return lines


def array(cell="pr9t", rows=ROWS, cols=COLUMNS, sense="pulsed-pmos", library=devices.DEVICES_GDS):
    """Draw array8x8; returns a prims.Drawn with its ports and the netlist of what was placed."""
    check(cell, rows, cols, sense)
    from .cells import column8, decoder, pr9t, pr9t2, replica, rowdrv

    bitcell = pr9t.draw(library=library)
    parts = {"column8": column8.draw(library=library), "replica": replica.draw(library=library),
             "rowdrv": rowdrv.draw(library=library), "pr9t2": pr9t2.draw(library=library),
             "decoder": decoder.draw(library=library)}
    column = parts["column8"]
    outlines = {name: _outline(drawn) for name, drawn in parts.items()}
    layout = prims.new_layout()
    top = layout.create_cell("array8x8")
    cells = {name: _adopt(layout, drawn, f"array8x8_{name}") for name, drawn in parts.items()}

    # the column's first row in the pr9t frame, and the pairs at column8's step
    frame = _Frame(bitcell, column.ports["WL0"][0][1].center().y - bitcell.ports["WL"][0][1].center().y,
                   pr9t2.step(parts["pr9t2"]))
    pitch = outlines["column8"].width()
    dummy_width = outlines["pr9t2"].width()

    # left to right: decoder, driver straps, drivers, bridge vias, ties, left dummy, bridge vias, columns,
    # replica, right dummy, ties
    decoder_x = -outlines["decoder"].left
    straps_x = outlines["decoder"].width()
    driver_x = straps_x + 2 * GAP + len(DRIVER_INPUTS) * STRAP_PITCH - outlines["rowdrv"].left
    bridge_x = driver_x + outlines["rowdrv"].right
    dummy_left_x = bridge_x + _bridge_width() + _tie_width()
    columns_x = dummy_left_x + dummy_width + _bridge_width()
    replica_x = columns_x + COLUMNS * pitch
    dummy_right_x = replica_x + outlines["replica"].width()
    right = dummy_right_x + dummy_width + _tie_width()

    def place(name, trans):
        top.insert(db.CellInstArray(cells[name].cell_index(), trans))

    place("decoder", db.Trans(decoder_x, frame.y0))
    for row in range(ROWS):
        place("rowdrv", frame.row(row, driver_x))
    for pair in range(PAIRS):
        for side_x in (dummy_left_x, dummy_right_x):
            place("pr9t2", db.Trans(side_x - outlines["pr9t2"].left, frame.y0 + pair * frame.step))
    for index in range(COLUMNS):
        place("column8", db.Trans(columns_x + index * pitch, 0))
    place("replica", db.Trans(replica_x, 0))

    # rails through every strip
    frame.rails(top, straps_x, driver_x)
    frame.rails(top, bridge_x, dummy_left_x)
    frame.rails(top, dummy_left_x + dummy_width, columns_x)
    frame.rails(top, dummy_right_x + dummy_width, right)

    # row lines: decoder to drivers, drivers over the left dummy, dummies tied off
    driver_ports = parts["rowdrv"].ports
    for row in range(ROWS):
        box = driver_ports["SEL"][0][1].transformed(frame.row(row, driver_x))
        rect(top, "metal2", straps_x, box.bottom, box.left, box.top)
    _bridge(top, frame, bridge_x, columns_x)
    _ties(top, frame, dummy_left_x, -1)
    _ties(top, frame, dummy_right_x + dummy_width, 1)
    for side_x in (dummy_left_x, dummy_right_x):
        _bitline_tie(top, frame, parts["pr9t2"].ports["WBL"][0][1], side_x)

    # driver strobes: one third-metal strap each across the rows, and PG on to the columns' bus
    port_shapes = {}
    for index, name in enumerate(DRIVER_INPUTS):
        strap = straps_x + GAP + STRAP_PITCH // 2 + index * STRAP_PITCH
        stubs = [driver_ports[name][0][1].transformed(frame.row(row, driver_x)) for row in range(ROWS)]
        for box in stubs:
            rect(top, "metal2", strap - VIA_END, box.bottom, box.left + LINE, box.top)
            square(top, "via2", strap, box.center().y, VIA)
        low = min(box.center().y for box in stubs) - VIA_END
        high = max(box.center().y for box in stubs) + VIA_END
        if name == "PG":
            bus = column.ports["PG"][0][1]
            low = bus.bottom
            rect(top, "metal3", strap - LINE // 2, bus.bottom, columns_x, bus.top)
        port_shapes[name] = ("metal3", rect(top, "metal3", strap - LINE // 2, low, strap + LINE // 2, high))

    # PRE's bus out to the left of the columns
    pre = column.ports["PRE"][0][1]
    port_shapes["PRE"] = ("metal3", rect(top, "metal3", straps_x, pre.bottom, columns_x, pre.top))

    # ports on copies of the parts' own shapes
    def copy(name, part, x, y, own=None):
        metal, box = parts[part].ports[own or name][0]
        port_shapes[name] = (metal, rect(top, metal, *_edges(box.moved(x, y))))

    for bit in range(COLUMNS):
        copy(f"DIN{bit}", "column8", columns_x + bit * pitch, 0, "DIN")
        copy(f"DOUT{bit}", "column8", columns_x + bit * pitch, 0, "DOUT")
    for bit in range(3):
        copy(f"ADDR{bit}", "decoder", decoder_x, frame.y0)
    copy("SEN", "replica", replica_x, 0)
    copy("VDD", "column8", columns_x, 0)
    copy("VSS", "column8", columns_x, 0)

    ports = prims.labelled(top, port_shapes, PORTS)
    bottom = min(0, outlines["decoder"].bottom + frame.y0)
    rect(top, "boundary", 0, bottom, right, max(outlines["column8"].top, outlines["decoder"].top + frame.y0))
    return prims.Drawn(layout, top, ports, _netlist())


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def main(argv=None, out="build/array8x8.gds"):
    """`python3 -m jabtile.tiler` writes build/array8x8.gds."""
    args = sys.argv[1:] if argv is None else argv
    if args:
        print(f"tiler: takes no arguments, not {' '.join(args)}", file=sys.stderr)
        return 2
    return prims.draw_and_write(array, Path(out))


if __name__ == "__main__":
    sys.exit(main())
