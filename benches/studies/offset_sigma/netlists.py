"""Variants of the sense amplifier's schematic and extraction for the offset study."""

import argparse
import re
from pathlib import Path

GROUPS = {
    "pair": ["PAIR_RA", "PAIR_RB", "PAIR_FA", "PAIR_FB"],
    "load": ["LOAD_R", "LOAD_F"],
    "reset": ["RESET_R", "RESET_F"],
    "iso": ["ISO_R", "ISO_F"],
    "tail": ["TAIL_R", "TAIL_F", "SAE_P_R", "SAE_P_F", "SAE_N_R", "SAE_N_F"],
    "latch": ["BUF_RP", "BUF_RN", "BUF_FP", "BUF_FN", "OUT_PA", "OUT_PB", "OUT_NA", "OUT_NB",
              "OUTN_PA", "OUTN_PB", "OUTN_NA", "OUTN_NB", "DUMMY_L", "DUMMY_R"],
}
SUPPLIES = {"vdd", "vss"}


def base(net):
    return net.split("__")[0].lower()


def cards(path):
    """The cards of a subcircuit file, continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def device(card):
    words = card.split()
    return {"name": words[0][1:], "nets": words[1:5], "model": words[5], "params": words[6:]}


def parameter(item, key):
    return next(word.split("=")[1] for word in item["params"] if word.startswith(key + "="))


def read_schematic(path):
    return [device(card) for card in cards(path) if card[0] in "Xx"]


def read_extraction(path):
    found = {"devices": [], "resistors": [], "capacitors": []}
    for card in cards(path):
        if card.startswith("X"):
            found["devices"].append(device(card))
        elif card.startswith("R"):
            found["resistors"].append(card.split()[:4])
        elif card.startswith("C"):
            found["capacitors"].append(card.split()[:4])
    return found


def match(schematic, extracted):
    """Each schematic device with the extracted device of the same model, size, gate and channel nets.

    Parallel fingers (the pair's A and B, the two dummies) are equivalent in the schematic, so
    among those the first free one is taken.
    """
    free = list(extracted)
    pairs = []
    for item in schematic:
        d, g, s, _ = (net.lower() for net in item["nets"])
        for other in free:
            od, og, os_, _ = (base(net) for net in other["nets"])
            same = (other["model"] == item["model"] and og == g and {od, os_} == {d, s}
                    and parameter(other, "w") == parameter(item, "w") and parameter(other, "l") == parameter(item, "l"))
            if same:
                pairs.append((item, other))
                free.remove(other)
                break
        else:
            raise SystemExit(f"no extracted device for {item['name']}")
    if free:
        raise SystemExit(f"extracted devices left over: {[item['name'] for item in free]}")
    return pairs


AREAS = ("as", "ad", "ps", "pd", "pre_layout")


def without_areas(params):
    return [word for word in params if word.split("=")[0] not in AREAS]


def kit_areas(params):
    """The areas and perimeters that the kit's card computes for one finger, written out."""
    w = float(next(word for word in params if word.startswith("w=")).split("=")[1].rstrip("u"))
    area, perimeter = w * 0.34, 2 * (w + 0.34)
    return params + [f"as={area:.6g}p", f"ad={area:.6g}p", f"ps={perimeter:.6g}u", f"pd={perimeter:.6g}u"]


def mismatch_only(names):
    return lambda name: "" if names is None or name in names else " mm_ok=0"


def write(path, title, devices, resistors=(), capacitors=(), extra=(), keep=None):
    """A sense_amp subcircuit. keep names the devices that keep their mismatch; None keeps all."""
    switch = mismatch_only(keep)
    lines = [f"* {title}", ".subckt sense_amp RBL REF ISO SAE DOUT VDD VSS"]
    lines += [f"X{name} {' '.join(nets)} {model} {' '.join(params)}{switch(name)}" for name, nets, model, params in devices]
    lines += [" ".join(card) for card in resistors]
    lines += [" ".join(card) for card in capacitors]
    lines += list(extra)
    lines.append(".ends sense_amp")
    Path(path).write_text("\n".join(lines) + "\n")


def ground_caps(capacitors):
    """Total capacitance of each net's wiring, couplings counted on both nets."""
    totals = {}
    for _, a, b, value in capacitors:
        for net in (base(a), base(b)):
            totals[net] = totals.get(net, 0.0) + float(value)
    return totals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default="build/netlists/sense_amp.spice")
    parser.add_argument("--extracted", default="build/extracted/sense_amp.spice")
    parser.add_argument("--out", default="build/offset_sigma/netlists")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    schematic = read_schematic(args.schematic)
    extraction = read_extraction(args.extracted)
    pairs = match(schematic, extraction["devices"])
    resistors, capacitors = extraction["resistors"], extraction["capacitors"]

    # Device lines stand in the schematic's order. The kit draws a device's mismatch from its place
    # in the netlist and from the branch of its model card, and a device given its areas takes
    # another branch than one without, so a family of variants shares one draw only if each device
    # has its areas given, or not given, alike in all of them.
    as_drawn = [(item["name"], other["nets"], other["model"], other["params"]) for item, other in pairs]
    as_schematic = [(item["name"], item["nets"], item["model"], item["params"]) for item in schematic]
    # The extraction gives the dummies no source area, which sends them to the kit's own formula.
    schematic_areas = [(name, nets, model, params if name.startswith("DUMMY") else kit_areas(params))
                       for name, nets, model, params in as_schematic]
    merged = [(name, [base(net) for net in nets], model, params) for name, nets, model, params in as_drawn]
    drawn_kit = [(name, nets, model, without_areas(params)) for name, nets, model, params in as_drawn]
    merged_kit = [(name, nets, model, without_areas(params)) for name, nets, model, params in merged]

    # wiring capacitors with every net's pieces joined, couplings within one net dropped
    joined = [[name, base(a), base(b), value] for name, a, b, value in capacitors if base(a) != base(b)]

    # couplings between two signal nets, and the same capacitance put to the supplies at both ends
    coupling = [card for card in capacitors if base(card[1]) not in SUPPLIES and base(card[2]) not in SUPPLIES]
    to_supply = [card for card in capacitors if card not in coupling]
    grounded = []
    for name, a, b, value in coupling:
        grounded += [[f"{name}a", a, "VSS", value], [f"{name}b", b, "VSS", value]]

    # one class of couplings at a time put to the supplies, the rest of the extraction kept
    classes = {
        "ground_node_node": [("xf", "xr")],
        "ground_gate_node": [("inr", "xr"), ("inf", "xf"), ("inr", "xf"), ("inf", "xr")],
        "ground_gate_iso": [("inr", "iso"), ("inf", "iso")],
        "ground_gate_bitline": [("inr", "rbl"), ("inf", "ref"), ("inr", "ref"), ("inf", "rbl")],
        "ground_gate_gate": [("inf", "inr")],
        "ground_node_tail": [("tail", "xr"), ("tail", "xf")],
    }
    partly = {}
    for variant, nets in classes.items():
        chosen = {tuple(sorted(pair)) for pair in nets}
        kept, moved = [], []
        for name, a, b, value in capacitors:
            if tuple(sorted((base(a), base(b)))) in chosen:
                moved += [[f"{name}a", a, "VSS", value], [f"{name}b", b, "VSS", value]]
            else:
                kept.append([name, a, b, value])
        partly[variant] = (as_drawn, resistors, kept + moved, [])

    totals = ground_caps(joined)
    lumped_all = [f"Clump_{net} {net} VSS {value:.6g}" for net, value in sorted(totals.items()) if net not in SUPPLIES]
    lumped_four = [f"Clump_{net} {net} VSS {totals[net]:.6g}" for net in ("xr", "xf", "inr", "inf")]

    # the held gates' couplings to ISO alone, lumped onto the schematic's nets
    couplings = {}
    for name, a, b, value in joined:
        key = tuple(sorted((a, b)))
        couplings[key] = couplings.get(key, 0.0) + float(value)
    to_iso = [f"Ciso_{gate} {gate} iso {couplings[tuple(sorted((gate, 'iso')))]:.6g}" for gate in ("inr", "inf")]

    lumped_less_iso = [f"Clump_{net} {net} VSS {totals[net] - couplings.get((net, 'iso'), 0.0):.6g}"
                       for net in ("xr", "xf", "inr", "inf")]

    variants = {
        # drawn areas, one draw
        "schematic_areas": (schematic_areas, [], [], []),
        "devices_only": (merged, [], [], []),
        "lumped_four": (merged, [], [], lumped_four),
        "lumped_all": (merged, [], [], lumped_all),
        "c_only": (merged, [], joined, []),
        "iso_coupled": (merged, [], [], to_iso),
        "lumped_four_iso": (merged, [], [], lumped_less_iso + to_iso),
        "r_only": (as_drawn, resistors, [], []),
        "no_coupling": (as_drawn, resistors, to_supply, []),
        "coupling_grounded": (as_drawn, resistors, to_supply + grounded, []),
        "extracted_ordered": (as_drawn, resistors, capacitors, []),
        # the kit's own areas, the schematic's draw
        "schematic": (as_schematic, [], [], []),
        "devices_only_kit": (merged_kit, [], [], []),
        "c_only_kit": (merged_kit, [], joined, []),
        "extracted_kit": (drawn_kit, resistors, capacitors, []),
    }
    variants |= partly
    for name, (devices, rs, cs, extra) in variants.items():
        write(out / f"{name}.spice", name, devices, rs, cs, extra)
        for group, members in GROUPS.items():
            write(out / f"{name}.{group}.spice", f"{name}, mismatch on {group} only", devices, rs, cs, extra, members)

    with open(out / "totals.txt", "w") as report:
        for net, value in sorted(totals.items()):
            report.write(f"{net} {value * 1e15:.3f} fF\n")
        for item, other in pairs:
            report.write(f"{item['name']} X{other['name']}\n")


if __name__ == "__main__":
    main()
