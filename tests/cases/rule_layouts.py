"""Small layouts with known answers for meas/layout_rules.py, drawn into a GDS on request.

Coordinates are in um. A case is a list of (layer, datatype, x1, y1, x2, y2) boxes.
"""

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}


def tie(x1, y1, x2, y2, contact=True):
    """A substrate tie: p+ Activ, with a contact at its centre unless told otherwise."""
    boxes = [(*ACTIV, x1, y1, x2, y2), (*PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]
    if contact:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        boxes.append((*CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    return boxes


def n_active(x1, y1, x2, y2):
    """N+ Activ: Activ with no pSD over it."""
    return [(*ACTIV, x1, y1, x2, y2)]


def write(path, boxes, top="case"):
    """Draw the boxes into a one-cell GDS at path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, datatype, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path
