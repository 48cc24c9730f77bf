# One IHP PCell variant written to its own GDS, for Magic to read with `gds readonly true`
#   klayout -zz -r pcell.py -rd device=isolbox -rd cell=box_a -rd out=box_a.gds -rd "params=l=14.77u w=8.68u"
import sys

import pya

library = pya.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration(device)

values = {}
for item in params.split():
    key, value = item.split("=", 1)
    values[key] = value
known = {p.name: p for p in declaration.get_parameters()}
unknown = set(values) - set(known)
# KLayout swallows SystemExit's message and exits with 0, so print the error and exit by number
if unknown:
    print(f"{device}: unknown parameters {sorted(unknown)}; known {sorted(known)}", file=sys.stderr)
    sys.exit(1)

# integer parameters (SVaricap's Nx) must reach the PCell as numbers
for key, value in values.items():
    if known[key].type == pya.PCellParameterDeclaration.TypeInt:
        values[key] = int(value)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(cell)
variant = layout.create_cell(device, "SG13_dev", values)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
# a PCell whose code fails only prints the traceback and leaves an empty cell
if top.bbox().empty():
    print(f"{device}: the PCell drew nothing for {params}", file=sys.stderr)
    sys.exit(1)
layout.write(out)
box = top.dbbox()
print(f"{cell}: {box.width():.3f} x {box.height():.3f} um at {box.left:.3f} {box.bottom:.3f}")
