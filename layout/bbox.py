# klayout -b -rd gds=FILE -rd cell=NAME -r layout/bbox.py  -> JSON bbox (um) of the cell, and per layer
import json
import pya
ly = pya.Layout()
ly.read(gds)
c = ly.cell(cell)
b = c.dbbox()
print(json.dumps({"bbox": [b.left, b.bottom, b.right, b.top]}))
