# Device cells from the PDK's own PCells, run by KLayout: klayout -zz -r layout_pcells.py
# with PCELL_SPEC (JSON list of [cell, pcell, {parameter: value}]) and PCELL_OUT set.

import json
import os

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("layout_pcells: the SG13_dev PCell library is not loaded (KLAYOUT_PATH)")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("devices")

with open(os.environ["PCELL_SPEC"]) as handle:
    spec = json.load(handle)

# one PCell at a time, as the PDK's PCells want
for name, pcell, parameters in spec:
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"layout_pcells: {pcell} {parameters} gave no cell")
    static = layout.create_cell("device_" + name)
    static.copy_tree(variant)
    top.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))

layout.write(os.environ["PCELL_OUT"])
