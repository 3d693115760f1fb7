# Kit PCell export for KLayout batch mode

import json
import os

import pya

ly = pya.Layout()
ly.dbu = 0.001
device = ly.create_cell(os.environ["PCELL_KIND"], "SG13_dev", json.loads(os.environ["PCELL_PARAMS"]))
top = ly.create_cell(os.environ["PCELL_NAME"])
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)

options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
ly.write(os.environ["PCELL_OUT"], options)
