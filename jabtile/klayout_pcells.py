# Runs inside `klayout -zz -r`: places the SG13_dev PCells listed in spec_path into out_path.
import json

import pya

spec = json.loads(open(spec_path).read())  # noqa: F821 (given with -rd)
keep = {entry["name"] for entry in spec}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev library not found; KLAYOUT_PATH must name the kit's libs.tech/klayout")

for entry in spec:
    variant = layout.create_cell(entry["pcell"], "SG13_dev", entry["params"])
    if variant is None:
        raise SystemExit(f"PCell {entry['pcell']} could not be placed")

    # static copy under our own name, so that the GDS names the size
    static = layout.create_cell(entry["name"])
    static.copy_tree(variant)
    if static.bbox().empty():
        raise SystemExit(f"PCell {entry['pcell']} drew nothing for {entry['params']}")

for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in keep]:
    if layout.is_valid_cell_index(index):
        layout.delete_cell(index)

layout.write(out_path)  # noqa: F821 (given with -rd)
