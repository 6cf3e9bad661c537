# Small layouts for the rule script tests
import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def write(path, shapes, sub_shapes=(), sub_offset=(0.0, 0.0), top="top"):
    """Write shapes (layer, box in um) into top, and sub_shapes into a child cell placed at sub_offset"""
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell(top)
    for layer, box in shapes:
        top_cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    # Place a child cell to check that the script flattens
    if sub_shapes:
        child = layout.create_cell("child")
        for layer, box in sub_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top_cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*sub_offset))))

    layout.write(str(path))
    return path
