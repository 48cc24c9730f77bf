# One IHP PCell variant written to its own GDS, for Magic to read with `gds readonly true`
#   klayout -zz -r pcell.py -rd device=isolbox -rd cell=box_a -rd out=box_a.gds -rd "params=l=14.77u w=8.68u"
import pya

library = pya.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration(device)

values = {}
for item in params.split():
    key, value = item.split("=", 1)
    values[key] = value
known = {p.name for p in declaration.get_parameters()}
unknown = set(values) - known
if unknown:
    raise SystemExit(f"{device}: unknown parameters {sorted(unknown)}; known {sorted(known)}")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(cell)
variant = layout.create_cell(device, "SG13_dev", values)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
box = top.dbbox()
print(f"{cell}: {box.width():.3f} x {box.height():.3f} um at {box.left:.3f} {box.bottom:.3f}")
