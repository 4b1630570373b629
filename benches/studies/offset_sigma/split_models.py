"""Writes build/offset_sigma/pair_split.lib, the kit's sg13_lv_pmos with only its threshold or only its current factor and size mismatch."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from run_offset import MODELS  # noqa: E402

LIBRARY = Path("build/offset_sigma/pair_split.lib")


def replace(pattern, new, body):
    body, count = re.subn(pattern, new, body)
    if not count:
        raise SystemExit(f"split_models: no {pattern!r} in the kit's sg13_lv_pmos")
    return body


def variant(head, body, name, keep):
    if keep == "vt":
        body = replace(r"w='agauss\(w, [^']*'", "w=w", body)
        body = replace(r"l='agauss\(l, [^']*'", "l=l", body)
        body = replace(r"factuo='agauss\([^']*'", "factuo=1", body)
    else:
        body = replace(r"delvto='agauss\([^']*'", "delvto=0", body)
    head = head.replace(".subckt sg13_lv_pmos", f".subckt {name}")
    head = head.replace(".include sg13g2_moslv_parm.lib", f".include {MODELS}/sg13g2_moslv_parm.lib")
    return head + body.rstrip() + "\n.ends\n"


def main():
    text = (MODELS / "sg13g2_moslv_mod_mismatch.lib").read_text()
    card = re.search(r"(?s)\.subckt sg13_lv_pmos d g s b\n.*?\n\.ends", text)
    rf_branch = "\n.else\n    .if (as <= 1e-50)"
    if not card or ".if (rfmode == 0)" not in card[0] or rf_branch not in card[0]:
        raise SystemExit(f"split_models: {MODELS} has no sg13_lv_pmos card of the expected shape")

    # the rfmode 0 branches only
    head, rest = card[0].split(".if (rfmode == 0)", 1)
    body = rest.split(rf_branch, 1)[0]
    text = "* the kit's sg13_lv_pmos with one part of its mismatch\n"
    text += variant(head, body, "sg13_lv_pmos_vt", "vt") + "\n" + variant(head, body, "sg13_lv_pmos_beta", "beta")
    LIBRARY.parent.mkdir(parents=True, exist_ok=True)
    LIBRARY.write_text(text)

    # pair-only netlists with the pair on one part of its mismatch
    netlists = Path("build/offset_sigma/netlists")
    include = f".include {LIBRARY.resolve()}\n"
    for source in ("devices_only", "extracted_ordered", "ground_gate_iso"):
        original = (netlists / f"{source}.pair.spice").read_text()
        for part in ("vt", "beta"):
            changed, count = re.subn(r"(?m)^(XPAIR_\w+ .*) sg13_lv_pmos ", rf"\1 sg13_lv_pmos_{part} ", original)
            if count != 4:
                raise SystemExit(f"split_models: {source}.pair.spice has {count} pair fingers, not 4")
            (netlists / f"{source}.pair_{part}.spice").write_text(include + changed)


if __name__ == "__main__":
    main()
