# klayout -zz -r draw/hbt_pair.py -rd pitch=6.21 -rd axis=y -rd out=pair.gds
import sys

import pya

if pya.Library.library_by_name("SG13_dev") is None:
    print("hbt_pair.py: the kit's SG13_dev library is not loaded (KLAYOUT_PATH)", file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("hbt_pair")
hbt = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
pitch = float(globals()["pitch"])
for step in range(2):
    offset = step * pitch
    place = pya.DTrans(0, offset) if globals().get("axis", "y") == "y" else pya.DTrans(offset, 0)
    top.insert(pya.DCellInstArray(hbt.cell_index(), place))
layout.write(globals()["out"])
