"""Writes pair_split.lib, the kit's sg13_lv_pmos with only its threshold or only its current factor and size mismatch."""

import re
from pathlib import Path

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def variant(head, body, name, keep):
    if keep == "vt":
        body = re.sub(r"w='agauss\(w, [^']*'", "w=w", body)
        body = re.sub(r"l='agauss\(l, [^']*'", "l=l", body)
        body = re.sub(r"factuo='agauss\([^']*'", "factuo=1", body)
    else:
        body = re.sub(r"delvto='agauss\([^']*'", "delvto=0", body)
    head = head.replace(".subckt sg13_lv_pmos", f".subckt {name}")
    head = head.replace(".include sg13g2_moslv_parm.lib", f".include {MODELS}/sg13g2_moslv_parm.lib")
    return head + body.rstrip() + "\n.ends\n"


def main():
    text = Path(f"{MODELS}/sg13g2_moslv_mod_mismatch.lib").read_text()
    card = re.search(r"(?s)\.subckt sg13_lv_pmos d g s b\n.*?\n\.ends", text)[0]

    # the rfmode 0 branches only
    head, rest = card.split(".if (rfmode == 0)", 1)
    body = rest.split("\n.else\n    .if (as <= 1e-50)", 1)[0]
    text = "* the kit's sg13_lv_pmos with one part of its mismatch\n"
    text += variant(head, body, "sg13_lv_pmos_vt", "vt") + "\n" + variant(head, body, "sg13_lv_pmos_beta", "beta")
    Path(__file__).with_name("pair_split.lib").write_text(text)

    # pair-only netlists with the pair on one part of its mismatch
    netlists = Path("build/offset_sigma/netlists")
    for source in ("devices_only", "extracted_ordered", "ground_gate_iso"):
        original = (netlists / f"{source}.pair.spice").read_text()
        for part in ("vt", "beta"):
            changed = re.sub(r"(?m)^(XPAIR_\w+ .*) sg13_lv_pmos ", rf"\1 sg13_lv_pmos_{part} ", original)
            include = f".include {Path(__file__).with_name('pair_split.lib').resolve()}\n"
            (netlists / f"{source}.pair_{part}.spice").write_text(include + changed)


if __name__ == "__main__":
    main()
