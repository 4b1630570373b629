"""Size rules shared by the command line, the primitives and the sizing code."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# device name to the SG13_dev PCell that draws it
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

W_MIN_NM, W_MAX_NM = 150, 10000
L_MIN_NM, L_MAX_NM = 130, 10000
GRID_NM = 5
CONTACTED_FINGER_NM = 300
NARROW_FINGER_STEP_NM = 10


class RuleError(ValueError):
    """A size, device name or set-up that the rules refuse; str() is the one line shown."""


@dataclass(frozen=True)
class Size:
    device: str
    w_nm: int
    l_nm: int
    fingers: int

    @property
    def pcell(self):
        return PCELLS[self.device]

    @property
    def finger_nm(self):
        return self.w_nm // self.fingers

    @property
    def name(self):
        return f"{self.pcell}_w{self.w_nm}_l{self.l_nm}_f{self.fingers}"

    @property
    def w_um(self):
        return self.w_nm / 1000

    @property
    def l_um(self):
        return self.l_nm / 1000


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise RuleError(f"PDK_ROOT={root} has no {KIT} kit")
    return kit


def kit_devices():
    """Device subcircuits that the kit's ngspice model library defines."""
    lib = pdk_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mod.lib"
    if not lib.is_file():
        raise RuleError(f"the kit's model library {lib} is missing")
    return set(re.findall(r"^\.subckt\s+(\S+)", lib.read_text(), re.M | re.I))


def _to_nm(value_um, what):
    try:
        um = float(value_um)
    except (TypeError, ValueError):
        raise RuleError(f"{what} {value_um!r} is not a number of um") from None
    nm = um * 1000
    whole = round(nm)
    # a size between grid points is refused rather than rounded
    if abs(nm - whole) > 1e-6 or whole % GRID_NM:
        raise RuleError(f"{what} {um:g} um is off the {GRID_NM} nm grid")
    return whole


def check(device, w, l, fingers=1):
    """Return the Size for a device of W and L in um, or raise RuleError."""
    if device not in PCELLS:
        raise RuleError(f"device {device!r} is not one jabtile draws ({', '.join(sorted(PCELLS))})")
    if device not in kit_devices():
        raise RuleError(f"device {device!r} is not in the {KIT} model library")
    try:
        fingers = int(fingers)
    except (TypeError, ValueError):
        raise RuleError(f"fingers {fingers!r} is not a whole number") from None
    if fingers < 1:
        raise RuleError(f"fingers {fingers} is less than 1")
    w_nm = _to_nm(w, "W")
    l_nm = _to_nm(l, "L")
    if not W_MIN_NM <= w_nm <= W_MAX_NM:
        raise RuleError(f"W {w_nm / 1000:g} um is outside {W_MIN_NM / 1000:g} to {W_MAX_NM / 1000:g} um")
    if not L_MIN_NM <= l_nm <= L_MAX_NM:
        raise RuleError(f"L {l_nm / 1000:g} um is outside {L_MIN_NM / 1000:g} to {L_MAX_NM / 1000:g} um")
    if w_nm % (fingers * GRID_NM):
        raise RuleError(f"W {w_nm / 1000:g} um in {fingers} fingers gives fingers of {w_nm / fingers:.4g} nm, "
                        f"off the {GRID_NM} nm grid")
    finger = w_nm // fingers
    if finger < W_MIN_NM:
        raise RuleError(f"W {w_nm / 1000:g} um in {fingers} fingers gives {finger} nm, under {W_MIN_NM} nm")
    # the PCell drops the contacts of such a finger and KLayout goes on
    if finger < CONTACTED_FINGER_NM and finger % NARROW_FINGER_STEP_NM:
        raise RuleError(
            f"a finger of {finger} nm is under {CONTACTED_FINGER_NM} nm and no multiple of "
            f"{NARROW_FINGER_STEP_NM} nm; the kit's PCell would draw it without contacts")
    return Size(device, w_nm, l_nm, fingers)
