"""The PCell device layer: one `klayout -zz -r` run draws every device size into build/devices.gds."""

import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import rules, sizes

BUILD = Path("build")
DEVICES_GDS = BUILD / "devices.gds"
SCRIPT = Path(__file__).with_name("klayout_pcells.py")
CELLS = ("pr9t", "pr9t_wide", "rowdrv", "sense_amp", "column8", "replica", "decoder")


@dataclass(frozen=True)
class Tap:
    """A well or substrate tie from the ntap1 or ptap1 PCell, W and L in nm."""
    pcell: str
    w_nm: int
    l_nm: int

    @property
    def name(self):
        return f"{self.pcell}_w{self.w_nm}_l{self.l_nm}"


# ntap1 draws nBuLay, which must be 1 um wide (NBL.a)
NTAP = Tap("ntap1", 1000, 520)
PTAP = Tap("ptap1", 1000, 300)


def _params(item):
    if isinstance(item, Tap):
        return {"w": f"{item.w_nm / 1000:g}u", "l": f"{item.l_nm / 1000:g}u"}
    return {"w": f"{item.w_nm / 1000:g}u", "l": f"{item.l_nm / 1000:g}u", "ng": str(item.fingers),
            "model": item.device}


def design_items():
    """Every device size and tap that the drawn cells use."""
    items = {}
    for cell in CELLS:
        for size in sizes.load(cell).values():
            items[size.name] = size
    for tap in (NTAP, PTAP):
        items[tap.name] = tap
    return list(items.values())


def klayout_path():
    path = rules.pdk_root() / "libs.tech" / "klayout"
    if not (path / "python" / "sg13g2_pycell_lib").is_dir():
        raise rules.RuleError(f"the kit has no KLayout PCell library under {path}")
    return path


def klayout_binary():
    binary = shutil.which("klayout")
    if binary is None:
        raise rules.RuleError("KLayout (the klayout program) is not on PATH; the kit's PCells run only inside it")
    return binary


def build(items, out=DEVICES_GDS):
    """Draw the given sizes with the kit's PCells into the GDS file `out`."""
    kit = klayout_path()
    binary = klayout_binary()
    out = Path(out)
    spec = [{"name": item.name, "pcell": item.pcell, "params": _params(item)} for item in items]
    with tempfile.TemporaryDirectory(prefix="jabtile-devices-") as work:
        # The kit's PCell library writes preprocessed modules under the temporary folder by fixed
        # names, so parallel runs (fault builds) race on them unless each has a folder of its own.
        env = dict(os.environ, KLAYOUT_PATH=str(kit), KLAYOUT_HOME=str(Path(work) / "home"), TMPDIR=str(work))
        spec_path = Path(work) / "spec.json"
        spec_path.write_text(json.dumps(spec))
        partial = Path(work) / "devices.gds"
        result = subprocess.run(
            [binary, "-zz", "-r", str(SCRIPT), "-rd", f"spec_path={spec_path}", "-rd", f"out_path={partial}"],
            env=env, capture_output=True, text=True, timeout=300)
        if result.returncode != 0 or not partial.is_file():
            tail = (result.stderr or result.stdout).strip().splitlines()[-1:] or ["no output"]
            raise rules.RuleError(f"klayout could not draw the devices: {tail[0]}")
        out.parent.mkdir(parents=True, exist_ok=True)
        shutil.move(partial, out)
    return out


def main():
    out = build(design_items())
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
