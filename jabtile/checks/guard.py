"""Checks that the sense amplifier's input pair lies inside a closed n-well tap ring tied to VDD."""

import sys
from pathlib import Path

import klayout.db as db

from .. import prims


class GuardError(Exception):
    """A finding or an input the check cannot read; str() is the one line printed."""


DRAWN = ["activ", "gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4"]
# sd is diffusion outside the gates, so that a channel parts its two ends
JOINS = [("sd", "cont"), ("gatpoly", "cont"), ("cont", "metal1"), ("metal1", "via1"), ("via1", "metal2"),
         ("metal2", "via2"), ("via2", "metal3"), ("metal3", "via3"), ("via3", "metal4")]
TEXTS = {"metal1": "metal1.text", "metal2": "metal2.text", "metal3": "metal3.text"}
BITLINES = ("RBL", "REF")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"{path} is not a readable GDS file: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise GuardError(f"{path} has {len(tops)} top cells ({names}); the check needs one")
    return layout, tops[0]


class _Nets:
    """Connectivity from diffusion and poly up to fourth metal, with the names of the labels on metal."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        made = {name: self.l2n.make_layer(prims.layer(layout, name), name) for name in DRAWN}
        made["sd"] = made["activ"] - made["gatpoly"]
        self.l2n.register(made["sd"], "sd")
        for lower, upper in JOINS:
            self.l2n.connect(made[lower])
            self.l2n.connect(made[upper])
            self.l2n.connect(made[lower], made[upper])
        for metal, text in TEXTS.items():
            labels = self.l2n.make_text_layer(prims.layer(layout, text), text)
            self.l2n.connect(made[metal], labels)
        self.l2n.extract_netlist()
        self.layers = made
        self.dbu = layout.dbu

    def at(self, layer, polygon):
        """The net of `layer` under a point inside `polygon`, as a name; None where there is none."""
        piece = next(db.Region(polygon).decompose_trapezoids_to_region().each()).bbox().center()
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(piece.x * self.dbu, piece.y * self.dbu))
        return None if net is None else net.expanded_name()


def _pair(nets, regions):
    """The PMOS gates whose poly carries a level that an NMOS isolation device takes from RBL or REF."""
    gates = regions["gatpoly"] & regions["activ"]
    ngates = gates - regions["psd"] - regions["nwell"]
    pgates = gates & regions["psd"] & regions["nwell"]
    sd = (regions["activ"] - regions["gatpoly"]).merged()
    inputs = set()
    for gate in ngates.each():
        ends = sd.interacting(db.Region(gate).sized(1))
        names = [nets.at("sd", piece) for piece in ends.each()]
        if len(names) == 2 and any(name in BITLINES for name in names):
            inputs |= {name for name in names if name not in BITLINES}
    found = db.Region([gate for gate in pgates.each() if nets.at("gatpoly", gate) in inputs])
    if len(inputs) < 2 or found.is_empty():
        raise GuardError("no input pair found: no PMOS gate is on a net that an NMOS device passes RBL or REF to")
    return found, len(inputs)


def tied_ring(rings, cell):
    """The smallest of the closed rings, given as (polygon, net), that is on VDD; any one will do."""
    tied = [polygon for polygon, net in rings if net == "VDD"]
    if not tied:
        found = sorted({net or "no net" for _, net in rings})
        raise GuardError(f"the guard ring around the input pair of {cell} is on {', '.join(found)}, not VDD")
    return min(tied, key=lambda polygon: polygon.bbox().area())


def check(path):
    """Return the one line for a good layout, or raise GuardError."""
    layout, top = _read(path)
    regions = {name: db.Region(top.begin_shapes_rec(prims.layer(layout, name))).merged()
               for name in ["activ", "gatpoly", "psd", "nwell", "metal1"]}
    nets = _Nets(layout, top)
    gates, sides = _pair(nets, regions)
    devices = gates.count()

    # n-well tap diffusion with its first metal; a closed ring is a polygon with a hole
    taps = (regions["activ"] & regions["nwell"]) - regions["psd"] - regions["gatpoly"]
    loops = (taps & regions["metal1"]).merged()
    around = gates.bbox()
    rings = []
    for polygon in loops.each():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (gates - hole).is_empty():
                rings.append((polygon, hole))
    if not rings:
        partial = [polygon for polygon in loops.each() if polygon.bbox().contains(around.center())]
        if partial:
            raise GuardError(f"the guard ring around the input pair of {top.name} is open: its n-well tap and "
                             f"first metal do not close round the pair's {devices} devices")
        raise GuardError(f"no guard ring around the input pair of {top.name}: no n-well tap loop encloses "
                         f"the pair's {devices} devices")

    box = tied_ring([(polygon, nets.at("metal1", polygon)) for polygon, _ in rings], top.name).bbox()
    return (f"{top.name}: the input pair ({devices} devices on {sides} gate nets) lies inside a closed n-well "
            f"tap ring on VDD, {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um")


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("guard: give one GDS file", file=sys.stderr)
        return 2
    try:
        print(f"guard: {check(args[0])}")
    except GuardError as error:
        print(f"guard: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
