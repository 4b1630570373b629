"""The mirrored pair pr9t2: two pr9t rows sharing the VDD rail, its n-well and its tie."""

import sys

from .. import devices, prims, sizes
from . import pr9t

ROW_PORTS = ["WL", "WLPU", "WLPD", "VVSS"]
PORTS = ["WBL", "RBL", "WL0", "WLPU0", "WLPD0", "VVSS0", "WL1", "WLPU1", "WLPD1", "VVSS1", "VDD", "VSS"]


def draw(size_of=None, layout=None, library=devices.DEVICES_GDS):
    """Row 0 as pr9t draws it and row 1 mirrored above it about the VDD rail."""
    single = pr9t.draw("pr9t", size_of=size_of or sizes.load("pr9t"), layout=layout, library=library)
    return prims.mirror(single, "VDD", "pr9t2", numbered=ROW_PORTS, order=PORTS)


def main(out="build/pr9t2.gds"):
    print(f"wrote {prims.write_gds(draw(), out)}")


if __name__ == "__main__":
    main(*sys.argv[1:])
