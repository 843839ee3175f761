# Kit PCell to GDS

import pya

# Read the device and its parameters from -rd options
params = dict(item.split("=", 1) for item in params.split(",")) if params else {}
layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(pcell, "SG13_dev", params)
if device is None:
    raise SystemExit(f"no PCell {pcell} in SG13_dev")

# Flatten the PCell into one named cell and write it
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out, pya.SaveLayoutOptions())
print(f"pcell: {name} = {pcell}({params}) -> {out}")
