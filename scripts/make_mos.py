# Generate one SG13_dev PCell as a flat cell
#
# Runs under $PYTHON_EXE. PCELL, NAME, OUT and PARAMS come from the
# environment, for example PCELL=nmos NAME=nmos_ng20 OUT=build/gds/nmos_ng20.gds
# PARAMS="w=100u l=0.13u ng=20".
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(kit)
sys.path.append(os.path.join(kit, "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

pcell_name = os.environ["PCELL"]
name = os.environ["NAME"]
out = os.environ["OUT"]
params = dict(item.split("=", 1) for item in os.environ.get("PARAMS", "").split())

# Make the PCell
layout = pya.Layout()
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    sys.exit("SG13_dev library not loaded")
top = layout.create_cell(name)
pcell = layout.create_cell(pcell_name, "SG13_dev", params)
if pcell is None:
    sys.exit("%s PCell not found in SG13_dev" % pcell_name)
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))

# Flatten it under its own name
top.flatten(True)
for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
    layout.delete_cell(index)
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
layout.write(out)
print("wrote %s (%s %s)" % (out, pcell_name, " ".join("%s=%s" % item for item in sorted(params.items()))))
