"""The jabtile command line."""

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

from . import devices, netlists, prims, rules

CONFIG = Path("signoff") / "array8x8.toml"


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        # one line naming the bad argument, as every other refusal
        raise rules.RuleError(message)


def _prim(args):
    size = rules.check(args.dev, args.w, args.l, args.fingers)
    if args.o.suffix != ".gds":
        raise rules.RuleError(f"-o {args.o} does not end in .gds")
    with tempfile.TemporaryDirectory(prefix="jabtile-prim-") as work:
        library = Path(work) / "devices.gds"
        devices.build([size], library)
        drawn = prims.device(args.dev, args.w, args.l, args.fingers, layout=None, library=library)
    top = drawn.layout.create_cell(f"{size.name}_top")
    top.insert(prims.db.CellInstArray(drawn.cell.cell_index(), prims.db.Trans()))
    print(f"wrote {prims.write_gds(drawn, args.o)}")


def _pair(args):
    ring = None if args.ring == "none" else args.ring
    finger = rules.check(args.dev, args.w, args.l, 2)
    try:
        dummies = int(args.dummies)
    except ValueError:
        raise rules.RuleError(f"--dummies {args.dummies!r} is not a whole number") from None
    if dummies < 0:
        raise rules.RuleError(f"--dummies {dummies} is negative")
    if ring is not None and ring not in prims.RING_KINDS:
        raise rules.RuleError(f"--ring {ring!r} is not a guard ring kind (nwell, substrate or none)")
    if args.o.suffix != ".gds":
        raise rules.RuleError(f"-o {args.o} does not end in .gds")
    single = rules.check(args.dev, finger.finger_nm / 1000, args.l)
    items = [single]
    if dummies:
        items.append(rules.check(args.dev, single.w_um * dummies, args.l, dummies))
    with tempfile.TemporaryDirectory(prefix="jabtile-prim-") as work:
        library = Path(work) / "devices.gds"
        devices.build(list({item.name: item for item in items}.values()), library)
        drawn = prims.pair(args.dev, args.w, args.l, dummies, ring, library=library)
    for port, shapes in drawn.ports.items():
        for metal, box in shapes:
            prims.label(drawn.cell, metal, port, box)
    print(f"wrote {prims.write_gds(drawn, args.o)}")


CELLS = ("pr9t", "sense_amp", "column8", "replica", "decoder")


def _cell(args):
    if args.name == "array8x8":
        raise rules.RuleError("array8x8 is drawn by `jabtile array`, not `jabtile cell`")
    if args.name not in CELLS:
        raise rules.RuleError(f"cell {args.name!r} is not drawn by jabtile yet ({', '.join(CELLS)} are)")
    if args.mirror and args.name != "pr9t":
        raise rules.RuleError(f"--mirror draws the mirrored pair of pr9t only, not of {args.name}")
    if args.o.suffix != ".gds":
        raise rules.RuleError(f"-o {args.o} does not end in .gds")
    if args.name == "column8":
        from .cells import column8
        drawn = column8.draw()
    elif args.name == "replica":
        from .cells import replica
        drawn = replica.draw()
    elif args.name == "sense_amp":
        from .cells import sense_amp
        drawn = sense_amp.draw()
    elif args.name == "decoder":
        from .cells import decoder
        drawn = decoder.draw()
    elif args.mirror:
        from .cells import pr9t2
        drawn = pr9t2.draw()
    else:
        from .cells import pr9t
        drawn = pr9t.draw()
    print(f"wrote {prims.write_gds(drawn, args.o)}")


def _whole(option, text):
    try:
        return int(text)
    except ValueError:
        raise rules.RuleError(f"{option} {text!r} is not a whole number") from None


def _array(args):
    from . import tiler

    rows, cols = _whole("--rows", args.rows), _whole("--cols", args.cols)
    tiler.check(args.cell, rows, cols, args.sense)
    if args.o.suffix != ".gds":
        raise rules.RuleError(f"-o {args.o} does not end in .gds")
    drawn = tiler.array(args.cell, rows, cols, args.sense)
    print(f"wrote {prims.write_gds(drawn, args.o)}")


def sim_command(args):
    """The `signoff sim` command line that `jabtile bench` hands over to."""
    command = ["signoff", "sim", str(CONFIG), args.name]
    if args.corner != "all":
        command += ["--corner", args.corner]
    if args.temp:
        command += ["--at", f"temp={args.temp}"]
    if args.netlist == "schematic":
        command.append("--schematic")
    if args.mc is not None:
        command += ["--samples", str(args.mc)]
    if args.seed is not None:
        command += ["--seed", str(args.seed)]
    return command


def _exec(command):
    binary = shutil.which(command[0])
    if binary is None:
        raise rules.RuleError(f"{command[0]} is not on PATH")
    os.execv(binary, command)


def _bench(args):
    if not CONFIG.is_file():
        raise rules.RuleError(f"no signoff configuration {CONFIG}; run jabtile from the project's root")
    _exec(sim_command(args))


def _size(args):
    from . import sizing

    status = sizing.main([args.cell] + (["-o", str(args.output)] if args.output else []))
    if status:
        sys.exit(status)


def _signoff(args):
    config = Path("signoff") / f"{Path(args.folder).name}.toml"
    if not config.is_file():
        raise rules.RuleError(f"no signoff configuration {config} for {args.folder}")
    _exec(["signoff", "run", str(config)])


def _netlists(args):
    for cell in netlists.CELLS:
        print(f"wrote {netlists.write(cell)}")


def parser():
    top = _Parser(prog="jabtile", description="Draw, simulate and sign off jabtile cells on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=_Parser)

    prim = commands.add_parser("prim", help="draw one primitive")
    kinds = prim.add_subparsers(dest="kind", required=True, parser_class=_Parser)
    device = kinds.add_parser("device", help="one PCell transistor")
    device.add_argument("--dev", required=True, help="sg13_lv_nmos or sg13_lv_pmos")
    device.add_argument("--w", required=True, help="total width in um")
    device.add_argument("--l", required=True, help="length in um")
    device.add_argument("--fingers", default="1")
    device.add_argument("-o", type=Path, required=True)
    device.set_defaults(run=_prim)
    matched = kinds.add_parser("pair", help="a common-centroid pair with dummies and a guard ring")
    matched.add_argument("--dev", required=True, help="sg13_lv_nmos or sg13_lv_pmos")
    matched.add_argument("--w", required=True, help="each device's total width in um, over two fingers")
    matched.add_argument("--l", required=True, help="length in um")
    matched.add_argument("--dummies", default="1", help="dummy fingers at each end")
    matched.add_argument("--ring", default="none", help="nwell, substrate or none")
    matched.add_argument("-o", type=Path, required=True)
    matched.set_defaults(run=_pair)

    cell = commands.add_parser("cell", help="draw a library cell")
    cell.add_argument("name")
    cell.add_argument("--mirror", action="store_true", help="draw the mirrored pair, pr9t2 for pr9t")
    cell.add_argument("-o", type=Path, required=True)
    cell.set_defaults(run=_cell)

    tile = commands.add_parser("array", help="draw the array with its decoder, drivers and dummy columns")
    tile.add_argument("--cell", default="pr9t", help="the bitcell, pr9t")
    tile.add_argument("--rows", default="8")
    tile.add_argument("--cols", default="8")
    tile.add_argument("--sense", default="pulsed-pmos", help="the sense scheme, pulsed-pmos")
    tile.add_argument("-o", type=Path, default=Path("build") / "array8x8.gds")
    tile.set_defaults(run=_array)

    run = commands.add_parser("bench", help="hand a bench over to signoff sim")
    run.add_argument("name", help="a bench of signoff/array8x8.toml, such as leak")
    run.add_argument("--corner", default="all", help="corners separated by commas, or all for each row's own")
    run.add_argument("--temp", help="temperatures in C, separated by commas (default: each row's)")
    run.add_argument("--netlist", default="extracted", choices=["extracted", "schematic"])
    run.add_argument("--mc", type=int, help="mismatch samples for the rows that have any")
    run.add_argument("--seed", type=int, help="another fixed draw of samples")
    run.set_defaults(run=_bench)

    size = commands.add_parser("size", help="size a cell from its leakage and read current")
    size.add_argument("cell", help="pr9t")
    size.add_argument("-o", "--output", type=Path,
                      help="the sizes file to write (default: jabtile/sizes.toml of the working folder's checkout)")
    size.set_defaults(run=_size)

    render = commands.add_parser("netlists", help="render the schematics into build/netlists")
    render.set_defaults(run=_netlists)

    sign = commands.add_parser("signoff", help="hand over to signoff run")
    sign.add_argument("folder", help="build/NAME, for signoff/NAME.toml")
    sign.set_defaults(run=_signoff)
    return top


def _joined_values(argv):
    """`--temp -40,25` as `--temp=-40,25`, since argparse takes a leading minus for an option."""
    out = []
    for word in argv:
        if out and out[-1] == "--temp" and word.startswith("-"):
            out[-1] = f"--temp={word}"
        else:
            out.append(word)
    return out


def main(argv=None):
    try:
        argv = sys.argv[1:] if argv is None else argv
        args = parser().parse_args(_joined_values(argv))
        args.run(args)
    except rules.RuleError as error:
        print(f"jabtile: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
