# Layout drawing helpers
import os
import sys

KIT = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout'
sys.path[:0] = [KIT + '/python', KIT + '/python/pycell4klayout-api/source/python']
import klayout.db as db  # noqa: E402

# Alias the module, because the PCell library imports pya
sys.modules['pya'] = db
import sg13g2_pycell_lib  # noqa: E402,F401

# Layers, drawing datatype 0
GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5 = 5, 8, 10, 30, 50, 67
TOPMETAL1, TOPMETAL2, THICKOX, PSD, NWELL = 126, 134, 44, 14, 31
LAYER_NAMES = {GATPOLY: 'GatPoly', METAL1: 'Metal1', METAL2: 'Metal2', METAL3: 'Metal3', METAL4: 'Metal4',
               METAL5: 'Metal5', TOPMETAL1: 'TopMetal1', TOPMETAL2: 'TopMetal2'}

# npn13G2 geometry, from the centre of its first emitter
COLLECTOR_Y = 1.13
BASE_Y = -1.14
NPN_TOP = 3.78
NPN_BOTTOM = -3.33
FINGER_PITCH = 1.85

# MIM spacing and port depth
MIM_GAP = 4.0
PLATE_MARGIN = 0.6
PIN_DEPTH = 3.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
made = {}


def pcell(name, **params):
    # Make each variant once, one PCell at a time, sizes as strings such as '2u'
    key = (name, tuple(sorted(params.items())))
    if key not in made:
        cell = layout.create_cell(name, 'SG13_dev', params)
        if cell is None:
            sys.exit(f'PCell {name} {params} was not made')
        made[key] = cell
    return made[key]


def um(value):
    return f'{value:g}u'


def resistor(size, kind='rppd', **params):
    return pcell(kind, w=um(size[0]), l=um(size[1]), **params)


def stripe_length(size, bends):
    # Cut a bent resistor's stripes so that its length, bends included, is the schematic's.
    # The PCell counts each bend as 2 w / kappa + ps of length.
    bend = 2 * (size[0] + 0.006) / 1.85 + 0.18
    return snap((size[1] - bends * bend) / (bends + 1))


def snap(value):
    # Round to the kit's 5 nm drawing grid
    return round(value / 0.005) * 0.005


def place(parent, cell, x, y, rotation=0):
    # Rotation counts quarter turns, counter-clockwise
    parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))


def box(parent, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    parent.shapes(layout.layer(layer, 0)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(parent, layer, x1, x2, y, width):
    box(parent, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(parent, layer, x, y1, y2, width):
    box(parent, layer, x - width / 2, y1, x + width / 2, y2)


def via(parent, bottom, top, x, y, columns=1, rows=1, top_vias=None, top2_vias=(1, 1)):
    # Draw a via stack between two layers, centred on x, y. The PCell counts its
    # TopVia1 and TopVia2 apart from the lower vias, so those arrays are given again.
    params = dict(b_layer=LAYER_NAMES[bottom], t_layer=LAYER_NAMES[top], vn_columns=columns, vn_rows=rows)
    if top in (TOPMETAL1, TOPMETAL2):
        params['vt1_columns'], params['vt1_rows'] = top_vias or (columns, rows)
    if top == TOPMETAL2:
        params['vt2_columns'], params['vt2_rows'] = top2_vias
    place(parent, pcell('via_stack', **params), x, y)


def extent(cell, layer):
    # Return the bounding box of one drawn layer of a PCell, in its own coordinates
    return cell.dbbox_per_layer(layout.layer(layer, 0))


def heads(cell):
    # Return the Metal1 heads of a resistor PCell, bottom first, as boxes in its own coordinates
    region = db.Region(cell.begin_shapes_rec(layout.layer(METAL1, 0))).merged()
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each()), key=lambda b: (b.bottom, b.left))


def mim(parent, size, left, top):
    # Place a square cap_cmim by the top-left corner of its bottom plate, return both plates' boxes
    cell = pcell('cmim', w=um(size), l=um(size))
    x, y = left + PLATE_MARGIN, top - PLATE_MARGIN - size
    place(parent, cell, x, y)
    return extent(cell, METAL5).moved(x, y), extent(cell, TOPMETAL1).moved(x, y)


def join(parent, first, second):
    # Bridge the bottom plates and the top plates of two neighbouring MIM units
    (plate, upper), (next_plate, next_upper) = first, second
    if next_plate.left > plate.right:
        box(parent, METAL5, plate.right - 1, max(plate.bottom, next_plate.bottom), next_plate.left + 1,
            min(plate.top, next_plate.top))
        box(parent, TOPMETAL1, upper.right - 1, max(upper.bottom, next_upper.bottom) + 2, next_upper.left + 1,
            min(upper.top, next_upper.top) - 2)
    else:
        box(parent, METAL5, max(plate.left, next_plate.left), plate.bottom + 1, min(plate.right, next_plate.right),
            next_plate.top - 1)
        box(parent, TOPMETAL1, max(upper.left, next_upper.left) + 2, upper.bottom + 1,
            min(upper.right, next_upper.right) - 2, next_upper.top - 1)


def mim_array(parent, size, units, left, top, across=False):
    # Place MIM units down a column, or across a row, each joined to the one before
    array = []
    for _ in range(units):
        array.append(mim(parent, size, left, top))
        if len(array) > 1:
            join(parent, array[-2], array[-1])
        plate = array[-1][0]
        left, top = (plate.right + MIM_GAP, top) if across else (left, plate.bottom - MIM_GAP)
    return array


def centre(box_or_pair):
    return (box_or_pair[0] + box_or_pair[1]) / 2
