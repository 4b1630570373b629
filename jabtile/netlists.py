"""Renders the schematics in build/netlists/ from jabtile/sizes.toml through the Jinja2 templates."""

from pathlib import Path

import jinja2

from . import sizes

TEMPLATES = Path(__file__).with_name("templates")
OUT = Path("build") / "netlists"
CELLS = ("pr9t", "pr9t_wide", "pr9t2", "rowdrv", "sense_amp", "column8", "column8_pair", "replica", "decoder",
         "array8x8")

# cells drawn from another cell's template with sizes of their own
TEMPLATE_OF = {"pr9t_wide": "pr9t"}
# cells drawn from another cell's sizes table
SIZES_OF = {"pr9t2": "pr9t", "column8_pair": "column8"}
# cells that only place other cells
SIZELESS = ("array8x8",)
# devices that a cell takes from another cell's table
BORROWED = {"column8": ("pr9t", ("MDR",)), "replica": ("pr9t", ("MDR",))}


def render(cell, size_of=None):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    template = environment.get_template(f"{TEMPLATE_OF.get(cell, cell)}.spice.j2")
    if size_of is None and cell in SIZELESS:
        size_of = {}
    elif size_of is None:
        size_of = sizes.load(SIZES_OF.get(cell, cell))
        if cell in BORROWED:
            table, names = BORROWED[cell]
            lender = sizes.load(table)
            size_of.update({name: lender[name] for name in names})
    return template.render(cell=cell, sizes=size_of)


def write(cell, out_dir=OUT):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.spice"
    path.write_text(render(cell))
    return path


def main():
    for cell in CELLS:
        print(f"wrote {write(cell)}")


if __name__ == "__main__":
    main()
