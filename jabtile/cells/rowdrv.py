"""The row driver rowdrv, drawn on the rails and row lines of pr9t."""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import devices, prims, rules, sizes
from ..prims import CONT, VIA, rect, square
from . import pr9t

PORTS = ["SEL", "WR", "PG", "RD", "WL", "WLPU", "WLPD", "VVSS", "VDD", "VSS"]
INPUTS = ["SEL", "WR", "PG", "RD"]
OUTPUTS = ["WL", "WLPU", "WLPD", "VVSS"]
SIZE_KEYS = ["NAND_N", "NAND_P", "NOR_N", "NOR_P", "EN_N", "EN_P", "DELAY_N", "DELAY_P", "KICK_N", "KICK_P",
             "MP", "MN", "CB", "WLPU_N", "WLPU_P", "VVSS_N", "VVSS_P"]

SPACE_ACTIV = 210
SPACE_M1 = 180
SPACE_M2 = 210
SPACE_POLY = 180
POLY_PAD = CONT + 2 * 70       # contacted poly, 70 nm around the contact
POLY_BAR = 150                 # poly joining a second PMOS finger to the first
LINE = 200                     # second-metal line
BAR = 210                      # first-metal bar that may carry a via
PAD_W = 430                    # first-metal pad of BAR height, 0.09 um2 (M1.d)
PAD_OVERHANG = 100             # an input pad reaches past its contact column towards the left
SERIES_STRIP = 600             # contact strip of a series node, 0.096 um2
SQUARE = 300                   # square first-metal pad, 0.09 um2
VIA_END = VIA // 2 + 50        # a line's end past a via's centre (V1.c1, M2.c1)
M2_MIN_LENGTH = 720            # 0.144 um2 at LINE width (M2.d)
STRIP_INSET = 70               # a PCell contact strip inside its activ
PSD_TO_NGATE = 300             # pSD.j
PSD_AROUND_PMOS = 300          # as the PCell draws it
PSD_TO_NTAP = 30               # pSD.d1
NWELL_ENCLOSURE = 310
TRACK_PITCH = 450
TAP_PITCH = 6000
MARGIN = 500                   # left edge to the first stage, room for the input lines


@dataclass
class _Chain:
    """Devices of one row of a stage, sharing contact columns, with the net of each column."""
    names: list
    keys: list
    nets: list
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    placed: list = field(default_factory=list)
    activ: db.Box = None


@dataclass
class _Stage:
    name: str
    nmos: _Chain
    pmos: _Chain
    gate_nets: dict


def _nand(name, a, b, y):
    return _Stage(name,
                  _Chain([f"{name}_NB", f"{name}_NA"], ["NAND_N", "NAND_N"], ["VSS", f"{name}_M", y]),
                  _Chain([f"{name}_PB", f"{name}_PA"], ["NAND_P", "NAND_P"], ["VDD", y, "VDD"]),
                  {f"{name}_NB": b, f"{name}_NA": a, f"{name}_PB": b, f"{name}_PA": a})


def _inv(name, a, y, key, fingers=1):
    return _Stage(name,
                  _Chain([f"{name}_N"], [f"{key}_N"], ["VSS", y]),
                  _Chain([f"{name}_P"], [f"{key}_P"], [y if column % 2 else "VDD" for column in range(fingers + 1)]),
                  {f"{name}_N": a, f"{name}_P": a})


def _stacked(name, a, y, kind, depth, key):
    """An inverter whose NMOS (kind "N") or PMOS (kind "P") is a stack of `depth`, output on the stack's last column."""
    rail, single, single_rail = ("VSS", "P", "VDD") if kind == "N" else ("VDD", "N", "VSS")
    letters = "ABC"[:depth][::-1]
    stack = _Chain([f"{name}_{kind}{letter}" for letter in letters], [f"{key}_{kind}"] * depth,
                   [rail] + [f"{name}_M{index}" for index in range(depth - 1, 0, -1)] + [y])
    other = _Chain([f"{name}_{single}"], [f"{key}_{single}"], [single_rail, y])
    nmos, pmos = (stack, other) if kind == "N" else (other, stack)
    return _Stage(name, nmos, pmos, {device: a for device in stack.names + other.names})


def _nor():
    return _Stage("NOR",
                  _Chain(["NOR_NA", "NOR_NB"], ["NOR_N", "NOR_N"], ["VSS", "PD", "VSS"]),
                  _Chain(["NOR_PA", "NOR_PB"], ["NOR_P", "NOR_P"], ["VDD", "NOR_M", "PD"]),
                  {"NOR_NA": "EN", "NOR_NB": "KICK", "NOR_PA": "EN", "NOR_PB": "KICK"})


def _stages(size_of):
    """The logic of the template, left to right, inputs first."""
    return [
        _nand("PGT", "SEL", "PG", "WLPD"),
        _inv("WLPU", "WLPD", "WLPU", "WLPU"),
        _nand("RSL", "SEL", "RD", "VVSS_N"),
        _inv("VVSS", "VVSS_N", "VVSS", "VVSS", size_of["VVSS_P"].fingers),
        _nand("WEN", "SEL", "WR", "EN_N"),
        _inv("EN", "EN_N", "EN", "EN"),
        _stacked("D1", "EN", "C1", "N", 3, "DELAY"),
        _stacked("D2", "C1", "C2", "P", 2, "DELAY"),
        _stacked("D3", "C2", "C3", "N", 3, "DELAY"),
        _inv("D4", "C3", "C4", "EN"),
        _nand("REL", "EN", "C3", "PU_N"),
        _nand("KCK", "EN", "C4", "KICK_N"),
        _inv("KICK", "KICK_N", "KICK", "KICK", size_of["KICK_P"].fingers),
        _nor(),
    ]


def _centre(box):
    return (box.left + box.right) // 2


def _centre_y(box):
    return (box.bottom + box.top) // 2


def _poly_pad(cell, gate, cx, cy):
    """A contacted poly pad centred at (cx, cy), joined to the gate by poly."""
    half = POLY_PAD // 2
    rect(cell, "gatpoly", min(cx - half, gate.left), cy - half, max(cx + half, gate.right), cy + half)
    if cy - half > gate.top:
        rect(cell, "gatpoly", gate.left, gate.top, gate.right, cy - half)
    elif cy + half < gate.bottom:
        rect(cell, "gatpoly", gate.left, cy + half, gate.right, gate.bottom)
    square(cell, "cont", cx, cy, CONT)


def _via_pad(cell, cx, cy):
    """First metal around a via on a vertical strip, with its ends along the strip."""
    rect(cell, "metal1", cx - BAR // 2, cy - VIA_END, cx + BAR // 2, cy + VIA_END)


def _bar(cell, x1, x2, y):
    return rect(cell, "metal1", min(x1, x2), y - BAR // 2, max(x1, x2), y + BAR // 2)


def _spine(cell, lower, upper):
    """First metal from an NMOS contact column up to the PMOS one above it."""
    rect(cell, "metal1", lower.left, lower.top, lower.right, upper.bottom)


class _Router:
    """Second-metal lines: each net's line spans its vias on one track."""

    def __init__(self):
        self.vias = {}

    def add(self, net, x, y):
        self.vias.setdefault((net, y), []).append(x)

    def draw(self, cell, right):
        """Inputs start at the left edge and outputs end at the right edge."""
        lines = {}
        for (net, y), xs in self.vias.items():
            if net in lines:
                raise rules.RuleError(f"rowdrv: {net} has vias on two tracks")
            x1, x2 = min(xs) - VIA_END, max(xs) + VIA_END
            if net in INPUTS:
                x1 = 0
            if net in OUTPUTS:
                x2 = right
            x2 = max(x2, x1 + M2_MIN_LENGTH)
            lines[net] = rect(cell, "metal2", x1, y - LINE // 2, x2, y + LINE // 2)
            for x in xs:
                square(cell, "via1", x, y, VIA)
        return lines


class _Driver:
    """Places the stages and the word-line stage on the rails of pr9t, then wires them."""

    def __init__(self, cell, size_of, library, frame):
        self.cell = cell
        self.size_of = size_of
        self.library = library
        self.router = _Router()
        self.vss, self.vdd = frame["VSS"], frame["VDD"]

        # NMOS activ up from the tie's pSD under VSS, PMOS activ down from the tie under VDD
        ptap = prims.tap("ptap", cell.layout(), library)
        ptap_psd = prims.boxes(ptap.cell, "psd")[0]
        ptap_activ = prims.boxes(ptap.cell, "activ")[0]
        self.nmos_edge = self.vss.top + (ptap_psd.top - ptap_activ.top) + PSD_TO_NGATE
        self.pmos_edge = self.vdd.bottom - PSD_TO_NTAP - PSD_AROUND_PMOS

        # four second-metal tracks between the WLPD and VVSS lines
        low = frame["WLPD"].top + SPACE_M2 + LINE // 2
        high = frame["VVSS"].bottom - SPACE_M2 - LINE // 2
        middle = (low + high) // 2
        self.tracks = [middle + (2 * index - 3) * TRACK_PITCH // 2 for index in range(4)]
        if self.tracks[0] < low or self.tracks[-1] > high:
            raise rules.RuleError("rowdrv: four second-metal tracks do not fit between WLPD and VVSS")
        self.lines = {name: _centre_y(frame[name]) for name in OUTPUTS}

        self.stages = {}
        x = MARGIN
        for stage in _stages(size_of):
            self._place(stage.nmos, x, self.nmos_edge, True)
            self._place(stage.pmos, x, self.pmos_edge, False)
            self.stages[stage.name] = stage
            x = max(stage.nmos.activ.right, stage.pmos.activ.right) + SPACE_ACTIV
        self.mn = _Chain(["MN"], ["MN"], ["VSS", "WL"])
        self.mp = _Chain(["MP"], ["MP"], ["VDD", "WL", "VDD"][:size_of["MP"].fingers + 1])
        self._place(self.mn, x, self.nmos_edge, True)
        self._place(self.mp, x, self.pmos_edge, False)

        # Stage links run as low as the poly bars of the two-finger PMOS devices allow. In a taller bitcell
        # the PMOS row rises and the tracks stay, so a link never comes closer than M1.b under the top track's pads.
        bar_bottom = min(chain.gates[0].bottom for chain in self.pmos_chains()) - POLY_BAR
        self.link_y = min(bar_bottom - SPACE_POLY - POLY_PAD // 2, self.tracks[3] - SQUARE // 2 - SPACE_M1 - BAR // 2)

    def pmos_chains(self):
        return [stage.pmos for stage in self.stages.values()] + [self.mp]

    def _place(self, chain, x, edge, bottom):
        """Place a chain from x with its activ's bottom (NMOS) or top (PMOS) on `edge`."""
        for name, key in zip(chain.names, chain.keys):
            size = self.size_of[key]
            drawn = prims.device(size.device, size.w_um, size.l_um, size.fingers, layout=self.cell.layout(),
                                 library=self.library)
            activ = drawn.ports["activ"][0][1]
            trans = db.Trans(x - activ.left, edge - activ.bottom if bottom else edge - activ.top)
            self.cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
            chain.placed.append((name, size, drawn, trans))
            strips = sorted((box.transformed(trans) for _, box in drawn.ports["S"] + drawn.ports["D"]),
                            key=lambda box: box.left)
            if chain.columns and strips[0] != chain.columns[-1]:
                raise rules.RuleError(f"rowdrv: {name} does not share its contact column")
            chain.columns += strips[1:] if chain.columns else strips
            chain.gates += [box.transformed(trans) for _, box in drawn.ports["G"]]
            here = activ.transformed(trans)
            chain.activ = here if chain.activ is None else chain.activ + here
            # the next device starts under this one's last contact column
            x = strips[-1].left - STRIP_INSET
        if len(chain.columns) != len(chain.nets):
            raise rules.RuleError(f"rowdrv: {'/'.join(chain.names)} has {len(chain.columns)} contact columns "
                                  f"for {len(chain.nets)} nets")

    # pads and joins

    def pad_span(self, chain):
        """First-metal x range of an input pad over a chain's first contact column."""
        first, second = chain.columns[0], chain.columns[1]
        left = first.left - PAD_OVERHANG
        if left + PAD_W > second.left - SPACE_M1:
            raise rules.RuleError(f"rowdrv: no room for the input pad of {chain.names[0]}")
        return left, left + PAD_W

    def left_pad(self, chain, gate, y, net=None):
        """Input pad left of a gate; with a net, a via up to that net's track."""
        left, right = self.pad_span(chain)
        box = rect(self.cell, "metal1", left, y - BAR // 2, right, y + BAR // 2)
        cx = (left + right) // 2
        _poly_pad(self.cell, gate, cx, y)
        if net is not None:
            self.router.add(net, cx, y)
        return box

    def right_pad(self, column, gate, y, net):
        """Square input pad right of a gate, clear of the contact column left of that gate."""
        left = column.right + SPACE_M1
        cx = left + SQUARE // 2
        box = rect(self.cell, "metal1", left, y - SQUARE // 2, left + SQUARE, y + SQUARE // 2)
        _poly_pad(self.cell, gate, cx, y)
        self.router.add(net, cx, y)
        return box

    def second_finger(self, chain):
        """Tie the further PMOS fingers to the first by a poly bar under the PMOS row."""
        first, second = chain.gates[0], chain.gates[-1]
        rect(self.cell, "gatpoly", first.left, first.bottom - POLY_BAR, second.right, first.bottom)

    def tie_nmos(self, chain):
        """Tie an NMOS stack's gates by a poly bar over the NMOS row."""
        first, last = chain.gates[0], chain.gates[-1]
        rect(self.cell, "gatpoly", first.left, first.top, last.right, first.top + POLY_BAR)

    def link(self, from_box, chain, y):
        _bar(self.cell, from_box.left, self.pad_span(chain)[0], y)

    def supplies(self, chains):
        for chain in chains:
            for net, box in zip(chain.nets, chain.columns):
                if net == "VSS":
                    rect(self.cell, "metal1", box.left, self.vss.top, box.right, box.bottom)
                elif net == "VDD":
                    rect(self.cell, "metal1", box.left, box.top, box.right, self.vdd.bottom)

    # stages

    def nand(self, stage, a, b, jog, out_via=None):
        """Output from the NMOS third column through a jog to the PMOS middle column.

        a and b are the tracks of the inputs; out_via puts a via on the jog up to the output's track.
        """
        n, p = stage.nmos, stage.pmos
        out = n.columns[2]
        rect(self.cell, "metal1", out.left, out.top, out.right, jog + BAR // 2)
        _bar(self.cell, p.columns[1].left, out.right, jog)
        rect(self.cell, "metal1", p.columns[1].left, jog, p.columns[1].right, p.columns[1].bottom)
        # the series node reaches the first-metal minimum area
        series = n.columns[1]
        rect(self.cell, "metal1", series.left, series.bottom, series.right, series.bottom + SERIES_STRIP)
        self.left_pad(n, n.gates[0], b, stage.gate_nets[n.names[0]])
        self.right_pad(p.columns[1], n.gates[1], a, stage.gate_nets[n.names[1]])
        if out_via is not None:
            self.router.add(n.nets[2], (p.columns[1].left + out.right) // 2, out_via)

    def inverter(self, stage, pad_y, vias=()):
        """Output spine on the second contact column, with vias up to the tracks in `vias`."""
        n, p = stage.nmos, stage.pmos
        out = n.columns[1]
        _spine(self.cell, out, p.columns[1])
        self.left_pad(n, n.gates[0], pad_y)
        if len(p.gates) > 1:
            self.second_finger(p)
        # The via pads widen the spine to the right only, away from the stage's input pad.
        cx = out.left + BAR // 2
        for y in vias:
            _via_pad(self.cell, cx, y)
            self.router.add(n.nets[1], cx, y)
            # a via pad close to the link would leave a notch beside the spine
            low, high = sorted((y, pad_y))
            if high - low - VIA_END - BAR // 2 < SPACE_M1:
                rect(self.cell, "metal1", out.left, low, out.left + BAR, high)
        # the PMOS's further drain columns meet the output's tracks through vias of their own
        for column in p.columns[3::2]:
            for y in vias:
                _via_pad(self.cell, _centre(column), y)
                self.router.add(n.nets[1], _centre(column), y)
        return out

    def stacked(self, stage, pad_y, vias=()):
        """Output from the stack's last column through a jog at pad_y to the single device's output column."""
        n, p = stage.nmos, stage.pmos
        stack_n = len(n.columns) > 2
        # series nodes reach the first-metal minimum area, and one poly bar joins the stack's gates
        if stack_n:
            low, high = n.columns[-1], p.columns[1]
            for series in n.columns[1:-1]:
                rect(self.cell, "metal1", series.left, series.bottom, series.right, series.bottom + SERIES_STRIP)
            self.tie_nmos(n)
        else:
            low, high = n.columns[1], p.columns[-1]
            for series in p.columns[1:-1]:
                rect(self.cell, "metal1", series.left, series.top - SERIES_STRIP, series.right, series.top)
            self.second_finger(p)
        rect(self.cell, "metal1", low.left, low.top, low.right, pad_y + BAR // 2)
        _bar(self.cell, min(low.left, high.left), max(low.right, high.right), pad_y)
        rect(self.cell, "metal1", high.left, pad_y - BAR // 2, high.right, high.bottom)
        self.left_pad(n, n.gates[0], pad_y)
        out = low if stack_n else high
        cx = out.left + BAR // 2
        for y in vias:
            _via_pad(self.cell, cx, y)
            self.router.add(n.nets[-1], cx, y)
        return out

    def nor(self, stage, a, b, out_y):
        """Output from the NMOS middle column up to the PMOS third column."""
        n, p = stage.nmos, stage.pmos
        rect(self.cell, "metal1", n.columns[1].left, n.columns[1].top, n.columns[1].right, out_y + BAR // 2)
        rect(self.cell, "metal1", p.columns[2].left, out_y, p.columns[2].right, p.columns[2].bottom)
        # the series node reaches the first-metal minimum area
        series = p.columns[1]
        rect(self.cell, "metal1", series.left, min(series.bottom, series.top - SERIES_STRIP), series.right, series.top)
        self.left_pad(n, n.gates[0], a, stage.gate_nets[n.names[0]])
        self.right_pad(p.columns[1], n.gates[1], b, stage.gate_nets[n.names[1]])
        return n.columns[1]

    def word_line(self, pd_from, pd_y, pu_y, kick_y):
        """MN under MP on the word-line spine, and the boost capacitor CB right of them."""
        cell, mn, mp = self.cell, self.mn, self.mp
        wl = mn.columns[1]
        _spine(cell, wl, mp.columns[1])
        _via_pad(cell, _centre(wl), self.lines["WL"])
        self.router.add("WL", _centre(wl), self.lines["WL"])

        # PD onto MN's gate, left of the spine
        box = self.left_pad(mn, mn.gates[0], pd_y)
        _bar(cell, pd_from.left, box.right, pd_y)

        # PU_N onto MP: its last finger runs down to a pad right of the spine
        pu_pad = self.right_pad(wl, mp.gates[-1], pu_y, "PU_N")
        if len(mp.gates) == 2:
            self.second_finger(mp)

        # CB's activ is held clear of the PU_N pad by its via pads, which stand out of the strips
        cb = _Chain(["CB"], ["CB"], ["KICK", "KICK"])
        self._place(cb, pu_pad.right + SPACE_M1 - STRIP_INSET + (BAR - CONT) // 2, self.nmos_edge, True)
        for box in cb.columns:
            # a narrow CB ends below the KICK line, so its strip is carried up to the pad
            if not box.bottom < kick_y < box.top:
                rect(cell, "metal1", box.left, min(box.bottom, kick_y), box.right, max(box.top, kick_y))
            _via_pad(cell, _centre(box), kick_y)
            self.router.add("KICK", _centre(box), kick_y)

        # CB's gate on WL through a bar above the PU_N pad
        gate = cb.gates[0]
        y = pu_pad.top + SPACE_M1 + BAR // 2
        _poly_pad(cell, gate, _centre(gate), y)
        _bar(cell, wl.left, _centre(gate) + PAD_W // 2, y)
        return cb

    def wire(self):
        """Every connection of the template; returns the chains drawn, in netlist order."""
        t0, t1, t2, t3 = self.tracks
        s = self.stages
        link = self.link_y

        for name, b in (("PGT", t0), ("RSL", t1), ("WEN", t2)):
            self.nand(s[name], t3, b, link)
        out = s["PGT"].nmos.columns[2]
        _via_pad(self.cell, _centre(out), self.lines["WLPD"])
        self.router.add("WLPD", _centre(out), self.lines["WLPD"])

        # each NAND above drives the inverter beside it
        for nand, inverter, vias in (("PGT", "WLPU", [self.lines["WLPU"]]),
                                     ("RSL", "VVSS", [self.lines["VVSS"]]),
                                     ("WEN", "EN", [t2])):
            self.link(s[nand].pmos.columns[1], s[inverter].nmos, link)
            previous = self.inverter(s[inverter], link, vias)

        # delay chain
        for name, vias in (("D1", []), ("D2", []), ("D3", [t0])):
            self.link(previous, s[name].nmos, link)
            previous = self.stacked(s[name], link, vias)
        self.link(previous, s["D4"].nmos, link)
        self.inverter(s["D4"], link, [t3])

        # release, kick and the pull-down gate
        self.nand(s["REL"], t2, t0, t1, out_via=t1)
        kick_link = t2 - SQUARE // 2 - SPACE_M1 - BAR // 2
        self.nand(s["KCK"], t2, t3, kick_link)
        self.link(s["KCK"].pmos.columns[1], s["KICK"].nmos, kick_link)
        self.inverter(s["KICK"], kick_link, [t0])
        pd_from = self.nor(s["NOR"], t2, t0, link)

        cb = self.word_line(pd_from, link, t1, t0)
        chains = [chain for stage in s.values() for chain in (stage.nmos, stage.pmos)] + [self.mn, self.mp, cb]
        self.supplies(chains)
        for stage in s.values():
            for ngate, pgate in zip(stage.nmos.gates, stage.pmos.gates):
                if (ngate.left, ngate.right) != (pgate.left, pgate.right):
                    raise rules.RuleError(f"rowdrv: the gates of {stage.name} do not line up")
                rect(self.cell, "gatpoly", ngate.left, ngate.top, ngate.right, pgate.bottom)
        return chains

    def gate_nets(self):
        nets = {name: net for stage in self.stages.values() for name, net in stage.gate_nets.items()}
        nets.update({"MN": "PD", "MP": "PU_N", "CB": "WL"})
        return nets


def draw(size_of=None, layout=None, library=devices.DEVICES_GDS):
    """Draw rowdrv from the sizes file; returns a prims.Drawn with ports and the drawn netlist."""
    size_of = size_of or sizes.load("rowdrv")
    missing = set(SIZE_KEYS) - set(size_of)
    if missing:
        raise rules.RuleError(f"sizes.toml [rowdrv] lacks {', '.join(sorted(missing))}")
    # MN's gate and its PD pad lie under MP's first finger, so PU_N can only reach MP through a second one.
    if size_of["MP"].fingers < 2:
        raise rules.RuleError(f"rowdrv: MP of W {size_of['MP'].w_um:g} um in 1 finger is not drawn; its PU_N pad "
                              "needs a second finger, clear of MN's gate under the first")

    # pr9t's rails, row lines and height
    bitcell = pr9t.draw(library=library)
    frame = {name: bitcell.ports[name][0][1] for name in OUTPUTS + ["VDD", "VSS"]}
    outline = prims.boxes(bitcell.cell, "boundary")[0]

    layout = layout or prims.new_layout()
    cell = layout.create_cell("rowdrv")
    driver = _Driver(cell, size_of, library, frame)
    chains = driver.wire()
    activ = [chain.activ for chain in chains]
    right = max(box.right for box in activ) + SPACE_ACTIV
    lines = driver.router.draw(cell, right)

    # ties under the rails
    ptap = prims.tap("ptap", layout, library)
    ntap = prims.tap("ntap", layout, library)
    ptap_activ = prims.boxes(ptap.cell, "activ")[0]
    ntap_activ = prims.boxes(ntap.cell, "activ")[0]
    vss, vdd = frame["VSS"], frame["VDD"]
    for x in range(MARGIN, right - ptap_activ.width(), TAP_PITCH):
        cell.insert(db.CellInstArray(ptap.cell.cell_index(),
                                     db.Trans(x - ptap_activ.left, vss.bottom - ptap_activ.bottom)))
        cell.insert(db.CellInstArray(ntap.cell.cell_index(),
                                     db.Trans(x - ntap_activ.left, vdd.bottom - ntap_activ.bottom)))

    # rails, one n-well over the PMOS row and the ties, outline
    vss_rail = rect(cell, "metal1", 0, vss.bottom, right, vss.top)
    vdd_rail = rect(cell, "metal1", 0, vdd.bottom, right, vdd.top)
    pmos_bottom = min(chain.activ.bottom for chain in driver.pmos_chains())
    rect(cell, "nwell", 0, pmos_bottom - NWELL_ENCLOSURE, right, outline.top)

    port_shapes = {name: ("metal2", lines[name]) for name in INPUTS + OUTPUTS}
    port_shapes["VDD"] = ("metal1", vdd_rail)
    port_shapes["VSS"] = ("metal1", vss_rail)
    ports = prims.labelled(cell, port_shapes, PORTS)
    rect(cell, "boundary", 0, outline.bottom, right, outline.top)
    return prims.Drawn(layout, cell, ports, _netlist(chains, driver.gate_nets()))


def _netlist(chains, gate_nets):
    """The devices as drawn, from the chain nets; compared with the rendered schematic in a test."""
    lines = [f".subckt rowdrv {' '.join(PORTS)}"]
    for chain in chains:
        column = 0
        for name, size, drawn, _ in chain.placed:
            nets = chain.nets[column:column + size.fingers + 1]
            sources, drains = nets[0::2], nets[1::2]
            if len(set(sources)) != 1 or len(set(drains)) != 1:
                raise rules.RuleError(f"rowdrv: the fingers of {name} do not share their nets")
            body = "VSS" if size.pcell == "nmos" else "VDD"
            lines.append(drawn.netlist[0].format(name=name, d=drains[0], g=gate_nets[name], s=sources[0],
                                                 b=body))
            column += size.fingers
    lines.append(".ends rowdrv")
    return lines


def main(out="build/rowdrv.gds"):
    return prims.draw_and_write(draw, out)


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
