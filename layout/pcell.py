# KLayout PCell to GDS
# Run as: klayout -zz -r layout/pcell.py -rd cell=NAME -rd params=JSON -rd out=FILE
# with KLAYOUT_PATH pointing at the kit's klayout folder.
import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcell: the kit's SG13_dev library did not load; set KLAYOUT_PATH")

layout = pya.Layout()
layout.technology_name = "sg13g2"

# place the device with string parameters, as the kit's forms give them
values = {key: str(value) for key, value in json.loads(params).items()}
declaration = library.layout().pcell_declaration(cell)
if declaration is None:
    raise SystemExit(f"pcell: no PCell {cell} in SG13_dev")
variant = layout.create_cell(cell, "SG13_dev", values)
if variant is None:
    raise SystemExit(f"pcell: {cell} {values} was not made")

# flatten into one named cell so that gdstk reads plain geometry
top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
top.write(out)
