"""The jabtile command line."""

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

from . import bench, devices, netlists, prims, rules


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        # one line naming the bad argument, as every other refusal
        raise rules.RuleError(message)


def _write_gds(drawn, out):
    """Write to a temporary file first, so that a failure leaves nothing at `out`."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, partial = tempfile.mkstemp(suffix=".gds", dir=out.parent)
    os.close(handle)
    try:
        drawn.layout.write(partial)
        shutil.move(partial, out)
    finally:
        if os.path.exists(partial):
            os.remove(partial)
    return out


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
    print(f"wrote {_write_gds(drawn, args.o)}")


def _cell(args):
    if args.name != "pr9t":
        raise rules.RuleError(f"cell {args.name!r} is not drawn by jabtile yet (pr9t is)")
    from .cells import pr9t

    drawn = pr9t.draw()
    print(f"wrote {_write_gds(drawn, args.o)}")


def _bench(args):
    every = bench.corners()
    chosen = every if args.corner == "all" else [c for c in every if c.name == args.corner]
    if not chosen:
        raise rules.RuleError(f"--corner {args.corner} is none of {', '.join(c.name for c in every)}, all")
    temps = [float(t) for t in args.temp.split(",")] if args.temp else [None]
    for corner in chosen:
        for temp in temps:
            figures = bench.run(args.name, corner, temp, args.netlist)
            shown = corner.temp if temp is None else temp
            for name, values in figures.items():
                print(f"{args.name}.{name} {corner.name} {shown:g} C = {' '.join(f'{v:.6g}' for v in values)}")


def _signoff(args):
    config = Path("signoff") / f"{Path(args.folder).name}.toml"
    if not config.is_file():
        raise rules.RuleError(f"no signoff configuration {config} for {args.folder}")
    binary = shutil.which("signoff")
    if binary is None:
        raise rules.RuleError("signoff is not on PATH")
    os.execv(binary, ["signoff", "run", str(config)])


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

    cell = commands.add_parser("cell", help="draw a library cell")
    cell.add_argument("name")
    cell.add_argument("-o", type=Path, required=True)
    cell.set_defaults(run=_cell)

    run = commands.add_parser("bench", help="run a bench deck in ngspice")
    run.add_argument("name", help="a deck of benches/, such as leak")
    run.add_argument("--corner", default="tt", help="a corner of the limits file, or all")
    run.add_argument("--temp", help="temperatures in C, separated by commas (default: the corner's)")
    run.add_argument("--netlist", default="extracted", choices=sorted(bench.NETLISTS))
    run.set_defaults(run=_bench)

    render = commands.add_parser("netlists", help="render the schematics into build/netlists")
    render.set_defaults(run=_netlists)

    sign = commands.add_parser("signoff", help="hand over to signoff run")
    sign.add_argument("folder", help="build/NAME, for signoff/NAME.toml")
    sign.set_defaults(run=_signoff)
    return top


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        args.run(args)
    except (rules.RuleError, bench.BenchError) as error:
        print(f"jabtile: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
