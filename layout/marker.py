import sys

import klayout.db as db

path, cell_name, layer, datatype = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
x0, y0, x1, y1 = (float(value) for value in sys.argv[5:9])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(cell_name)
cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
layout.write(path)
