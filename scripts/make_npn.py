# Generate one npn13G2 PCell as a flat cell
#
# Runs under $PYTHON_EXE or `klayout -zz -r`. NX and OUT come from the
# environment, for example NX=10 OUT=build/gds/npn13G2_nx10.gds.
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(kit)
sys.path.append(os.path.join(kit, "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

nx = int(os.environ.get("NX", "1"))
out = os.environ.get("OUT", "npn13G2_nx%d.gds" % nx)
name = "npn13G2_nx%d" % nx

# Make the PCell
layout = pya.Layout()
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    sys.exit("SG13_dev library not loaded")
top = layout.create_cell(name)
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx, "le": "0.9u", "we": "0.07u"})
if pcell is None:
    sys.exit("npn13G2 PCell not found in SG13_dev")
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))

# Flatten it under its own name
top.flatten(True)
for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
    layout.delete_cell(index)
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
layout.write(out)
print("wrote %s (%s)" % (out, name))
