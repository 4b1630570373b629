"""The mirrored pair pr9t2: two pr9t rows sharing the VDD rail, its n-well and its tie."""

import sys

from .. import devices, prims, rules, sizes
from . import pr9t

ROW_PORTS = ["WL", "WLPU", "WLPD", "VVSS"]
PORTS = ["WBL", "RBL", "WL0", "WLPU0", "WLPD0", "VVSS0", "WL1", "WLPU1", "WLPD1", "VVSS1", "VDD", "VSS"]


def draw(size_of=None, layout=None, library=devices.DEVICES_GDS):
    """Row 0 as pr9t draws it and row 1 mirrored above it about the VDD rail."""
    single = pr9t.draw("pr9t", size_of=size_of or sizes.load("pr9t"), layout=layout, library=library)
    return prims.mirror(single, "VDD", "pr9t2", numbered=ROW_PORTS, order=PORTS)


def step(pair):
    """The pitch of drawn pairs up a column, from the pair's lower VSS rail to its upper one.

    A pair placed this far above another shares its lower VSS rail and that rail's ties with the other's
    upper one. The rails stand twice the distance from pr9t's VSS rail to its VDD rail apart.
    """
    rails = sorted((box for _, box in pair.ports.get("VSS", [])), key=lambda box: box.bottom)
    if len(rails) != 2:
        count = len(rails)
        raise rules.RuleError(f"{pair.cell.name} has {count} VSS rail{'' if count == 1 else 's'}, not the two "
                              "of a mirrored pair")
    low, high = rails
    if (low.left, low.right, low.height()) != (high.left, high.right, high.height()):
        raise rules.RuleError(f"{pair.cell.name}: the two VSS rails differ, {low} and {high}")
    return high.bottom - low.bottom


def main(out="build/pr9t2.gds"):
    print(f"wrote {prims.write_gds(draw(), out)}")


if __name__ == "__main__":
    main(*sys.argv[1:])
