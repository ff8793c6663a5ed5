# LNA core layout
import os
import sys

KIT = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout'
sys.path[:0] = [KIT + '/python', KIT + '/python/pycell4klayout-api/source/python']
import klayout.db as db  # noqa: E402

# Alias the module, because the PCell library imports pya
sys.modules['pya'] = db
import sg13g2_pycell_lib  # noqa: E402,F401

# MIM sizes (um), from netlist/lna_amp.sp, lna_mirror.sp and lna_dac.sp
CP_SIZE = 16.9
CIN_SIZE = 63.0
CIN_UNITS = 2
C2_SIZE = 12.25
CG_SIZE = 40.75
CG_SLOT = 41.0
CPK_SIZE = 23.5
CBY_SIZE = 66.55
COUT_SIZE = 63.10
COUT_UNITS = 2
CDEC_SIZE = 58.0
CDEC_UNITS = 2
CB0_SIZE = 26.0
CBIAS_SIZE = 36.0
CGATE_SIZE = 40.0

# Resistor sizes, width and length (um)
RLD = (4.0, 47.60)
RPK = (4.0, 3.20)
RFEED = (0.5, 15.0)
RSTACK = (0.5, 12.0)
RB2 = (0.5, 7.50)
RBLEED = (0.5, 100.0)
REB = (7.8, 0.5)
RB = (1.0, 10.0)
RB0_UNITS = 4
RGATE = (0.5, 288.0)
RGATE_BENDS = 5

# Other device sizes
Q2_FINGERS = 8

# Layers, drawing datatype 0, port text datatype 25
GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5 = 5, 8, 10, 30, 50, 67
TOPMETAL1, TOPMETAL2, THICKOX, PSD, NWELL = 126, 134, 44, 14, 31
PORT_TEXT = 25
LAYER_NAMES = {GATPOLY: 'GatPoly', METAL1: 'Metal1', METAL2: 'Metal2', METAL3: 'Metal3', METAL4: 'Metal4',
               METAL5: 'Metal5', TOPMETAL1: 'TopMetal1', TOPMETAL2: 'TopMetal2'}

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


# Transistor array. Every row is dummy, Q1 Q1 Q_B Q1 Q1 Q1 Q1 Q_B Q1 Q1,
# dummy. The row is symmetric, so Q1 and Q_B share its centre without
# mirroring, and each R_EB lies just above its Q_B, east of the emitter.
ROW_PATTERN = 'DAABAAAABAAD'
ARRAY_ROWS = 4
UNIT_PITCH = 6.7
ROW_PITCH = 10.5

# npn13G2 geometry, from the centre of its first emitter
COLLECTOR_Y = 1.13
BASE_Y = -1.14
NPN_TOP = 3.78
NPN_BOTTOM = -3.33
FINGER_PITCH = 1.85

# Row straps, buses and channel contents, from the row's centre line
B1_STRAP = (-2.2, -1.04)
BIAS_BUS = (2.85, 3.25)
BASE_BUS = (-3.5, -3.1)
REB_Y = 4.69
TAP_Y = 6.2
BOTTOM_TAP_Y = -4.3
TAP_HEIGHT = 0.5
E1_STRIP_UNITS = 4

# The c1 strap runs on Metal2 from C1_STRAP upwards, well clear of the emitter
# stacks and of the b1 strap, and crosses each Q_B on Metal1. Each piece is as
# wide as the collectors west of it need at code 15 (0.275 mA a unit) within the
# kit's DC limits of Metal1 and Metal2 (mA/um), and never under C1_WIDTH.
C1_STRAP = 3.1
C1_WIDTH = 0.6
Q1_UNIT_CURRENT = 0.275
METAL1_CURRENT, METAL2_CURRENT = 1.0, 2.0

# Floorplan. The gnd pin sits between e1 and c1 on the north edge, over a
# TopMetal1 sheet that runs down to the Cby plates. The DAC sits west of the
# array, with the mirror's trunks, the stack riser and the b1 trunk between.
GND_WIDTH = 28.0
LADDER_TOP = -15.0
MIM_GAP = 4.0
PLATE_MARGIN = 0.6
PIN_DEPTH = 3.0
DAC_EAST = -17.0
DAC_GND_Y = -6.0
STACK_RISER = (-15.6, -15.0)
VCC_ROUTE = (35.3, 36.5)


# Bias trim DAC and bias mirror passives

# Reference array, bottom row first, rows -1 to 3 and columns -1 to 13 with the
# outer ring as dummies. R reference diode, O always-on, A to D switched bits 0
# to 3, X dummy, M stack mirror diode, K stack sink. The core is point-symmetric
# about its centre, except for one always-on unit below the centre, whose twin
# above it is a dummy, because B = 17 is odd. The stack mirror is no part of the
# matched group, so it takes ring places next to the right buses.
ARRAY_PATTERN = ['XXXXXXXXXMKMKMX',
                 'XOCOXDOOODXOCOX',
                 'XODOBDRARDBODOX',
                 'XOCOXDOXODXOCOX',
                 'XXXXXXXXXXXXXXX']
FOLD_DIODES = (3, 10, 17, 24)
FOLD_FEED = 13
FOLD_UNITS = 28

NMOS_PITCH_X, NMOS_PITCH_Y = 5.2, 8.6
PMOS_PITCH = 3.2
SWITCH_PITCH = 1.6
TRACK = 0.5
WIRE = 0.24
BUS, BUS_PITCH = 0.4, 0.8
RB_PITCH = 2.4

# Strip and gate centres inside each PCell
NMOS_SOURCE, NMOS_DRAIN, NMOS_GATE = 0.15, 4.53, 2.34
PMOS_SOURCE, PMOS_DRAIN, PMOS_GATE = 0.15, 2.53, 1.34
SWITCH_SOURCE, SWITCH_DRAIN, SWITCH_GATE = 0.15, 0.66, 0.405

# Stripe length of the bent gate filter resistor. The PCell counts each bend
# as 2 w / kappa + ps of length, so the stripes are cut to give the schematic's
# l with the bends included.
BEND_LENGTH = 2 * (RGATE[0] + 0.006) / 1.85 + 0.18
FILTER_STRIPE = snap((RGATE[1] - RGATE_BENDS * BEND_LENGTH) / (RGATE_BENDS + 1))


def channel_track(k):
    # Channel tracks below a row: 0 gate, 1 gnd, 2 to 5 switch nodes, 6 iref or stack, 7 fold or kgate
    return -0.6 - TRACK * k


GATE_OF = {'R': 'iref', 'M': 'kgate', 'K': 'kgate'}
DRAIN_OF = {'R': 'iref', 'M': 'kgate', 'K': 'stack'}
TRACK_OF = {'gate': 0, 'gnd': 1, 'iref': 6, 'stack': 6, 'fold': 7, 'kgate': 7}


def draw_dac(parent):
    nmos_hv = pcell('nmosHV', w='4u', l='4u', ng=1)
    pmos_hv = pcell('pmosHV', w='20u', l='2u', ng=1)
    switch = pcell('nmos', w='4u', l='0.13u', ng=1)
    rb_cell = resistor(RB)
    pins = {}

    def land(x, y, layer, columns=1, rows=1):
        # Drop a via between a wire and the Metal3 bus at x, and stretch the bus to reach it
        via(parent, min(layer, METAL3), max(layer, METAL3), x, y, columns, rows)
        reach.setdefault(x, []).append(y)

    def gate_contact(x, y, poly_y1, poly_y2, width=0.3):
        box(parent, GATPOLY, x - width / 2, poly_y1, x + width / 2, poly_y2)
        via(parent, GATPOLY, METAL1, x, y)
        box(parent, METAL1, x - 0.25, y - 0.1, x + 0.25, y + 0.1)

    # Set out the floorplan, with the gate filter in a band below the array
    array_x, bottom_row_y = 13.5, CGATE_SIZE + 7.1
    cols, rows = range(-1, 14), range(-1, 4)

    def col_x(c):
        return array_x + (c + 1) * NMOS_PITCH_X

    def row_y(r):
        return bottom_row_y + (r + 1) * NMOS_PITCH_Y

    def track_y(r, track):
        return row_y(r) + channel_track(track)

    array_right = col_x(13) + 4.68
    left_bus = {net: array_x - 1.0 - BUS_PITCH * k for k, net in enumerate(('gnd', 'iref', 'gate', 'fold'))}
    right_bus = {net: array_right + 1.0 + BUS_PITCH * k for k, net in enumerate(('gnd', 'stack', 'kgate'))}
    left_switch_x = array_x - 5.0
    right_switch_x = array_right + 3.4

    # Collect the x of every drop onto a channel track, by channel, net and track,
    # and the height of every via onto a side bus
    taps = {}
    reach = {}
    switch_node = {}
    track_of = dict(TRACK_OF)

    def tap(channel, net, x, track=None):
        taps.setdefault((channel, net, track_of[net] if track is None else track), []).append(x)

    # Number the switched units and give each a switch on its own side
    switches = []
    counts = {}
    for r in range(3):
        line = ARRAY_PATTERN[r + 1][1:-1]
        for side in ('left', 'right'):
            units = [c for c, code in enumerate(line) if code in 'ABCD' and (c <= 6) == (side == 'left')]
            units.sort(key=lambda c: -c if side == 'left' else c)
            for index, c in enumerate(units):
                bit = 'ABCD'.index(line[c])
                counts[bit] = counts.get(bit, 0) + 1
                net = f's{bit}u{counts[bit]}'
                switch_node[(r, c)] = net
                track_of[net] = 2 + index
                switches.append((r, side, index, bit, net))

    # Place the hv NMOS units in one orientation, gates contacted below each
    for r in rows:
        for c in cols:
            x, y = col_x(c), row_y(r)
            code = ARRAY_PATTERN[r + 1][c + 1]
            place(parent, nmos_hv, x, y)
            gate_contact(x + NMOS_GATE, y - 0.6, y - 0.6, y - 0.18)
            gnd_y = y + channel_track(1)
            if code == 'X':
                # Tie the dummy's gate, drain and source to gnd
                box(parent, METAL1, x + 0.07, y - 0.68, x + 4.61, y - 0.52)
                box(parent, METAL1, x + 4.45, y - 0.68, x + 4.61, y)
                box(parent, METAL1, x + 0.07, gnd_y, x + 0.23, y)
                via(parent, METAL1, METAL2, x + NMOS_SOURCE, gnd_y)
                tap(r, 'gnd', x + NMOS_SOURCE)
                continue

            # Take the gate to track 0, or the reference diodes' down to the iref track
            gate = GATE_OF.get(code, 'gate')
            gate_track = TRACK_OF[gate] if gate == 'iref' else 0
            if gate_track:
                box(parent, METAL1, x + 2.26, track_y(r, gate_track), x + 2.42, y - 0.6)
            via(parent, METAL1, METAL2, x + NMOS_GATE, track_y(r, gate_track))
            tap(r, gate, x + NMOS_GATE, gate_track)

            # Drop the source into the channel below
            source = switch_node.get((r, c), 'gnd')
            source_y = track_y(r, track_of[source])
            box(parent, METAL1, x + 0.07, source_y, x + 0.23, y)
            via(parent, METAL1, METAL2, x + NMOS_SOURCE, source_y)
            tap(r, source, x + NMOS_SOURCE)

            # Lift the drain into the channel above
            drain = DRAIN_OF.get(code, 'fold')
            drain_y = track_y(r + 1, TRACK_OF[drain])
            box(parent, METAL1, x + 4.45, y + 4, x + 4.61, drain_y)
            via(parent, METAL1, METAL2, x + NMOS_DRAIN, drain_y)
            tap(r + 1, drain, x + NMOS_DRAIN)

    # Cover the array and its gate contacts with thick oxide
    box(parent, THICKOX, col_x(-1) - 0.27, row_y(-1) - 0.95, col_x(13) + 4.95, row_y(3) + 4.52)

    # Place the lv switches beside the channel of their unit
    left_count = 1 + max(index for _, side, index, _, _ in switches if side == 'left')
    right_count = 1 + max(index for _, side, index, _, _ in switches if side == 'right')
    left_trim = [left_switch_x - (left_count - 1) * SWITCH_PITCH - 0.9 - BUS_PITCH * b for b in range(4)]
    right_trim = [right_switch_x + (right_count - 1) * SWITCH_PITCH + 0.81 + 0.9 + BUS_PITCH * b for b in range(4)]
    trim_top = [0.0] * 4
    for r, side, index, bit, net in switches:
        if side == 'left':
            x = left_switch_x - index * SWITCH_PITCH
            trim_x = left_trim[bit]
        else:
            x = right_switch_x + index * SWITCH_PITCH
            trim_x = right_trim[bit]
        y = row_y(r) - 4.3
        place(parent, switch, x, y)
        via(parent, METAL1, METAL2, x + SWITCH_DRAIN, track_y(r, track_of[net]))
        tap(r, net, x + SWITCH_DRAIN)
        via(parent, METAL1, METAL2, x + SWITCH_SOURCE, track_y(r, 1))
        tap(r, 'gnd', x + SWITCH_SOURCE)

        # Stagger the gate stubs, so that each reaches its trim line at its own height
        gate_y = row_y(r) + 0.3 + 0.5 * index
        gate_contact(x + SWITCH_GATE, gate_y, y + 4.18, gate_y, 0.13)
        via(parent, METAL1, METAL2, x + SWITCH_GATE, gate_y)
        hwire(parent, METAL2, x + SWITCH_GATE, trim_x, gate_y, WIRE)
        via(parent, METAL2, METAL3, trim_x, gate_y)
        trim_top[bit] = max(trim_top[bit], gate_y + 0.3)

    # Join the side buses to every track of their net
    for bus in (left_bus, right_bus):
        for net, x in bus.items():
            for r, name, track in list(taps):
                if name == net:
                    tap(r, net, x, track)
                    land(x, track_y(r, track), METAL2)

    # Draw the channel tracks
    for (r, net, track), xs in taps.items():
        hwire(parent, METAL2, min(xs) - 0.145, max(xs) + 0.145, track_y(r, track), WIRE)

    # Tie the substrate below and above the array to both gnd buses
    ring_left, ring_right = 0.0, right_trim[3] + 1.0
    ring_y = (row_y(-1) - 2.5, row_y(3) + 4.9)
    ring = pcell('ptap1', w='1u', l=um(ring_right - ring_left - 0.6))
    for y in ring_y:
        place(parent, ring, ring_right - 0.3, y, rotation=1)
        box(parent, METAL1, ring_left, y + 0.1, ring_right, y + 0.9)
        for x in (left_bus['gnd'], right_bus['gnd']):
            land(x, y + 0.5, METAL1, 2, 2)

    # Run the trim lines along the bottom and up both sides to the switch gates
    for bit in range(4):
        y = ring_y[0] - 1.0 - 0.6 * bit
        hwire(parent, METAL4, 0.0, right_trim[bit] + 0.2, y, 0.3)
        for x in (left_trim[bit], right_trim[bit]):
            vwire(parent, METAL3, x, y - 0.15, trim_top[bit], 0.3)
            via(parent, METAL3, METAL4, x, y)
        pins[f'trim{bit}'] = (METAL4, (0.0, y - 0.15, 1.0, y + 0.15))

    # Place the PMOS fold row, dummies at both ends, diodes spread evenly and
    # the stack feed at the centre
    pmos_x, pmos_y = 0.62, row_y(3) + 10.0
    last = FOLD_UNITS + 1
    tap_y = pmos_y + 21.3
    bias_y = pmos_y - 1.0
    kgate_y = pmos_y + 0.6
    gate_xs = []
    for i in range(last + 1):
        x = pmos_x + i * PMOS_PITCH
        code = 'X' if i in (0, last) else 'D' if i - 1 in FOLD_DIODES else 'K' if i - 1 == FOLD_FEED else 'O'
        place(parent, pmos_hv, x, pmos_y)
        gate_contact(x + PMOS_GATE, pmos_y + 20.6, pmos_y + 20.18, pmos_y + 20.6)
        box(parent, METAL1, x + 0.07, pmos_y + 20, x + 0.23, tap_y + 0.5)
        if code == 'O':
            box(parent, METAL1, x + 2.45, bias_y, x + 2.61, pmos_y)
            via(parent, METAL1, METAL2, x + PMOS_DRAIN, bias_y, 1, 2)
        elif code == 'K':
            # Take kgate over the row on Metal4 to its bus
            via(parent, METAL1, METAL4, x + PMOS_DRAIN, kgate_y, 1, 3)
            hwire(parent, METAL4, x + PMOS_DRAIN - 0.1, right_bus['kgate'] + 0.1, kgate_y, 0.5)
            land(right_bus['kgate'], kgate_y, METAL4, 1, 2)
        else:
            # Diodes tie drain to gate, dummies tie gate and drain to the source
            start = x + 0.07 if code == 'X' else x + PMOS_GATE
            box(parent, METAL1, start, pmos_y + 20.52, x + 2.61, pmos_y + 20.68)
            box(parent, METAL1, x + 2.45, pmos_y + 20, x + 2.61, pmos_y + 20.68)
        if code != 'X':
            via(parent, METAL1, METAL2, x + PMOS_GATE, pmos_y + 20.6)
            gate_xs.append(x + PMOS_GATE)
    pmos_right = pmos_x + last * PMOS_PITCH
    box(parent, THICKOX, pmos_x - 0.62, pmos_y - 0.62, pmos_right + 3.3, pmos_y + 20.95)
    box(parent, PSD, pmos_x - 0.18, pmos_y - 0.4, pmos_right + 2.86, pmos_y + 20.4)
    low_tap_y = pmos_y - 3.0
    box(parent, NWELL, pmos_x - 0.62, low_tap_y - 0.24, pmos_right + 3.3, tap_y + 1.24)

    # Tie the well above and below the row, because a 20 um unit is as tall as the
    # latch-up reach of one tie (LU.a), each tie with its vcc strap
    well_tie = pcell('ntap1', w='1u', l=um(pmos_right + 2.68 - pmos_x))
    for y, width in ((tap_y, 0.8), (low_tap_y, 0.5)):
        place(parent, well_tie, pmos_right + 2.68, y, rotation=1)
        hwire(parent, METAL2, 0.0, pmos_right + 2.5, y + 0.5, width)
        via(parent, METAL2, METAL3, 0.6, y + 0.5, 2, 2)
        for i in range(0, last + 1, 2):
            via(parent, METAL1, METAL2, pmos_x + i * PMOS_PITCH + 1.6, y + 0.5, 2, 2)
    vwire(parent, METAL3, 0.6, low_tap_y + 0.15, tap_y + 0.85, BUS)
    pins['vcc'] = (METAL2, (0.0, tap_y + 0.1, pmos_right + 2.5, tap_y + 0.9))

    # Join the fold gates to the fold tracks through the left bus
    fold_y = pmos_y + 20.6
    hwire(parent, METAL2, min(gate_xs + [left_bus['fold']]) - 0.2, max(gate_xs) + 0.145, fold_y, WIRE)
    land(left_bus['fold'], fold_y, METAL2)

    # Place the caps on the amplifier side
    caps_x = ring_right + 0.6
    cbias_x, cbias_y = caps_x + 0.6, pmos_y - 3.0 - CBIAS_SIZE
    cb0_x, cb0_y = caps_x + 0.6, cbias_y - 0.6 - 2.0 - 0.6 - CB0_SIZE
    place(parent, pcell('cmim', w=um(CBIAS_SIZE), l=um(CBIAS_SIZE)), cbias_x, cbias_y)
    place(parent, pcell('cmim', w=um(CB0_SIZE), l=um(CB0_SIZE)), cb0_x, cb0_y)
    res_x = [caps_x + CB0_SIZE + 2.6 + RB_PITCH * k for k in range(RB0_UNITS + 1)]
    res_y = cb0_y
    bias_x = res_x[-1] + 2.2
    right_edge = max(caps_x + CBIAS_SIZE + 1.2, pmos_right + 3.3, bias_x + 1.1)

    # Run bias from the PMOS drains to the right edge, both top plates and the resistors
    hwire(parent, METAL2, pmos_x + 2.0, right_edge, bias_y, 1.2)
    pins['bias'] = (METAL2, (right_edge - 1.0, bias_y - 0.6, right_edge, bias_y + 0.6))
    via(parent, METAL2, TOPMETAL1, cbias_x + CBIAS_SIZE / 2, bias_y, 2, 2, (1, 2))
    box(parent, TOPMETAL1, cbias_x + CBIAS_SIZE / 2 - 0.82, cbias_y + CBIAS_SIZE - 1.0,
        cbias_x + CBIAS_SIZE / 2 + 0.82, bias_y)
    via(parent, METAL2, METAL3, bias_x, bias_y, 2, 2)
    vwire(parent, METAL3, bias_x, res_y - 0.28, bias_y, BUS)
    top_plate_y = cb0_y + CB0_SIZE - 2.0
    via(parent, METAL3, TOPMETAL1, bias_x, top_plate_y, 2, 2)
    box(parent, TOPMETAL1, cb0_x + CB0_SIZE - 1.0, top_plate_y - 0.82, bias_x, top_plate_y + 0.82)

    # Place R_B0's units and R_B1 in a row, R_B1 last and R_B0 folded back from
    # the bias end, whose unit shares R_B1's foot
    rb_heads = heads(rb_cell)
    for x in res_x:
        place(parent, rb_cell, x, res_y)
    for unit in range(RB0_UNITS - 1):
        head = rb_heads[1 - unit % 2]
        left = res_x[RB0_UNITS - 2 - unit]
        box(parent, METAL1, left + head.left, res_y + head.bottom, left + RB_PITCH + head.right, res_y + head.top)
    box(parent, METAL1, res_x[RB0_UNITS - 1] + 0.02, res_y - 0.43, bias_x + 0.145, res_y - 0.13)
    via(parent, METAL1, METAL3, bias_x, res_y - 0.28, 2, 2)
    box(parent, METAL1, res_x[-1] + 0.02, res_y + 10.13, right_edge, res_y + 10.43)
    pins['b1'] = (METAL1, (right_edge - 1.0, res_y + 10.13, right_edge, res_y + 10.43))

    # Join base at the last R_B0 foot and cb0's bottom plate, out on Metal2
    base_y = cb0_y - 1.1
    box(parent, METAL5, cb0_x + CB0_SIZE - 0.6, cb0_y - 1.6, cb0_x + CB0_SIZE + 0.6, cb0_y - 0.6)
    via(parent, METAL1, METAL5, cb0_x + CB0_SIZE, base_y, 2, 2)
    box(parent, METAL1, cb0_x + CB0_SIZE - 0.15, base_y - 0.15, res_x[0] + 0.4, base_y + 0.15)
    box(parent, METAL1, res_x[0] + 0.1, base_y - 0.15, res_x[0] + 0.4, res_y - 0.13)
    hwire(parent, METAL2, cb0_x + CB0_SIZE - 0.15, right_edge, base_y, 0.3)
    pins['base'] = (METAL2, (right_edge - 1.0, base_y - 0.15, right_edge, base_y + 0.15))

    # Tie cbias's bottom plate to the right gnd bus on Metal4
    plate_y = cbias_y + CBIAS_SIZE / 2
    box(parent, METAL5, caps_x - 0.5, plate_y - 0.5, caps_x + 0.1, plate_y + 0.5)
    pins['cbias'] = (METAL5, (caps_x, cbias_y - 0.6, cbias_x + CBIAS_SIZE + 0.6, cbias_y + CBIAS_SIZE + 0.6))
    via(parent, METAL4, METAL5, caps_x - 0.1, plate_y, 2, 2)
    hwire(parent, METAL4, right_bus['gnd'] - 0.2, caps_x - 0.1, plate_y, 0.5)
    land(right_bus['gnd'], plate_y, METAL4, 1, 2)

    # Bring stack out on Metal4 under cbias, clear of the trim lines at any cbias size
    stack_y = plate_y + 2.0
    land(right_bus['stack'], stack_y, METAL4, 1, 2)
    hwire(parent, METAL4, right_bus['stack'] - 0.35, right_edge, stack_y, 0.5)
    pins['stack'] = (METAL4, (right_edge - 1.0, stack_y - 0.25, right_edge, stack_y + 0.25))

    # Bring iref out to the left edge on Metal4
    iref_y = row_y(1) + 2.0
    land(left_bus['iref'], iref_y, METAL4, 1, 2)
    hwire(parent, METAL4, 0.0, left_bus['iref'] + 0.35, iref_y, 0.5)
    pins['iref'] = (METAL4, (0.0, iref_y - 0.25, 1.0, iref_y + 0.25))

    # Place the gate filter below the trim lines, cgate against cb0's left edge
    cgate_x, cgate_y = caps_x - 0.9 - CGATE_SIZE, 0.6
    cgate_plate, cgate_top = mim(parent, CGATE_SIZE, cgate_x - PLATE_MARGIN, cgate_y + CGATE_SIZE + PLATE_MARGIN)
    rgate = resistor((RGATE[0], FILTER_STRIPE), b=RGATE_BENDS)
    rgate_x, rgate_y = left_bus['gnd'] + 0.1, cgate_y + CGATE_SIZE - 2.0
    place(parent, rgate, rgate_x, rgate_y, rotation=3)

    # Join rgate's heads to the gate and iref buses
    for net, head in zip(('gate', 'iref'), sorted(heads(rgate), key=lambda head: head.left)):
        head_y = rgate_y - head.center().x
        box(parent, METAL1, left_bus[net], head_y - 0.23, rgate_x - 0.13, head_y + 0.23)
        land(left_bus[net], head_y, METAL1, 2, 2)

    # Join cgate's top plate to the gate bus on Metal2
    gate_y = cgate_top.top - 1.0
    via(parent, METAL2, TOPMETAL1, cgate_x - 1.4, gate_y, 2, 2, (1, 1))
    box(parent, TOPMETAL1, cgate_x - 2.22, gate_y - 0.82, cgate_x + 1.5, gate_y + 0.82)
    hwire(parent, METAL2, left_bus['gate'] - 0.145, cgate_x - 1.4, gate_y, 0.3)
    land(left_bus['gate'], gate_y, METAL2)

    # Tie cgate's bottom plate up to the gnd ring
    strap_x = cgate_x + CGATE_SIZE / 2
    box(parent, METAL5, strap_x - 0.5, cgate_y + CGATE_SIZE, strap_x + 0.5, ring_y[0] + 0.9)
    pins['cgate'] = (METAL5, (cgate_plate.left, cgate_plate.bottom, cgate_plate.right, cgate_plate.top))
    via(parent, METAL1, METAL5, strap_x, ring_y[0] + 0.5, 2, 2)

    # Draw the side buses over their tracks and drops
    for x, ys in reach.items():
        vwire(parent, METAL3, x, min(ys) - 0.35, max(ys) + 0.35, BUS)
    return pins


# Amplifier and bias mirror, drawn in the top cell from the array's first unit
top = layout.create_cell('lna_core')
pins = {}
npn = pcell('npn13G2', Nx=1)
columns = len(ROW_PATTERN)
east_unit = (columns - 1) * UNIT_PITCH
north_row = (ARRAY_ROWS - 1) * ROW_PITCH
north = north_row + 8.5
q1_xs = [col * UNIT_PITCH for col, role in enumerate(ROW_PATTERN) if role == 'A']
qb_xs = [col * UNIT_PITCH for col, role in enumerate(ROW_PATTERN) if role == 'B']
west_frame = (-4.6, -3.6)
east_frame = (east_unit + 3.6, east_unit + 4.6)
b1_trunk = (-12.4, -8.0)
base_trunk = (-13.6, -13.0)
bias_trunk = (-14.6, -14.0)
e1_sheet = (-1.0, east_unit + 0.4)
gnd_sheet = (e1_sheet[1] + 1.9, e1_sheet[1] + 1.9 + GND_WIDTH)
c1_trunk = (gnd_sheet[1] + 2.0, gnd_sheet[1] + 7.0)
c1_hop = east_unit + 1.6
stack_route = (north_row + 7.3, north_row + 7.8)


def north_pin(name, layer, x1, x2, bottom):
    # Run a strap from bottom up to the north edge and make its end a port
    box(top, layer, x1, bottom, x2, north)
    pins[name] = (layer, (x1, north - PIN_DEPTH, x2, north))


# Tie the substrate below every row, with a gnd frame at both ends and a Metal4
# strap along each tie, because the R_EB currents must not run along the tie's
# own Metal1
tap = pcell('ptap1', w=um(columns * UNIT_PITCH), l=um(TAP_HEIGHT))
tap_rows = [BOTTOM_TAP_Y] + [row * ROW_PITCH + TAP_Y for row in range(ARRAY_ROWS)]
for y in tap_rows:
    place(top, tap, -UNIT_PITCH / 2, y)
    box(top, METAL1, west_frame[0], y + 0.12, -3.0, y + 0.38)
    box(top, METAL1, east_unit + 3.0, y + 0.12, east_frame[1], y + 0.38)
    hwire(top, METAL4, west_frame[0], east_frame[1], y + 0.25, 1.0)
    via(top, METAL1, METAL4, centre(west_frame), y + 0.25, 2, 2)
    via(top, METAL1, TOPMETAL1, centre(east_frame), y + 0.25, 2, 2)
for frame in (west_frame, east_frame):
    box(top, METAL1, frame[0], tap_rows[0], frame[1], tap_rows[-1] + TAP_HEIGHT)

# Fill pSD between rows, because the kit merges pSD gaps under 0.31 um
for row in range(ARRAY_ROWS):
    y = row * ROW_PITCH
    box(top, PSD, -UNIT_PITCH / 2, y + NPN_TOP, east_unit + UNIT_PITCH / 2, y + ROW_PITCH + NPN_BOTTOM)

reb = resistor(REB)
reb_heads = heads(reb)
for row in range(ARRAY_ROWS):
    y = row * ROW_PITCH
    for col in range(columns):
        place(top, npn, col * UNIT_PITCH, y)

    # Short every pin of the dummies to the frame
    for x, frame in ((0.0, west_frame[0]), (east_unit, east_frame[1])):
        box(top, METAL1, x - 0.35, y - 1.26, x + 0.35, y + 1.25)
        box(top, METAL1, frame, y + 1.01, x, y + 1.25)

    # Take the Q1 pins up to the row straps and the emitter sheet. The emitter
    # rises through four TopVia1 and one TopVia2, so that its upper pads stay small.
    for x in q1_xs:
        box(top, METAL1, x - 0.15, y + COLLECTOR_Y, x + 0.15, y + C1_STRAP + 0.3)
        via(top, METAL1, METAL2, x, y + C1_STRAP + 0.3)
        via(top, METAL1, METAL3, x, y + BASE_Y, 4, 1)
        via(top, METAL2, METAL3, x, y, 4, 3)
        via(top, METAL3, TOPMETAL2, x, y, 4, 3, (2, 2), (1, 1))

    # Take each Q_B collector to the bias bus, its base to the base bus and its emitter to its R_EB
    for x in qb_xs:
        via(top, METAL1, METAL2, x, y + COLLECTOR_Y, 2, 1)
        box(top, METAL2, x - 0.35, y + COLLECTOR_Y - 0.1, x + 0.35, y + 3.2)
        via(top, METAL2, METAL4, x, y + 3.05, 2, 1)
        box(top, METAL3, x - 0.35, y + 2.9, x + 0.35, y + 3.2)
        via(top, METAL1, METAL2, x, y + BASE_Y, 2, 1)
        box(top, METAL2, x - 0.35, y + BASE_BUS[1], x + 0.35, y + BASE_Y + 0.1)
        stub = x + 1.8
        reb_y = y + REB_Y
        box(top, METAL2, x + 0.8, y - 0.3, stub + 0.2, y + 0.3)
        box(top, METAL2, stub - 0.2, y - 0.3, stub + 0.2, reb_y + reb_heads[0].top)
        place(top, reb, stub - REB[0] / 2, reb_y)
        via(top, METAL1, METAL2, stub, reb_y + reb_heads[0].center().y)
        box(top, METAL1, stub - 3.0, reb_y + reb_heads[1].bottom, stub + 3.0, y + TAP_Y + 0.38)
        via(top, METAL1, METAL4, stub, y + TAP_Y - 0.15, 2, 2)

    # Gather c1 eastwards, under each Q_B's risers on Metal1, and up to Metal3 past the e1 sheet
    for count, (x, end) in enumerate(zip(q1_xs, q1_xs[1:] + [c1_hop]), 1):
        current = count * Q1_UNIT_CURRENT
        c1_top = y + C1_STRAP + max(C1_WIDTH, current / METAL2_CURRENT)
        left = x - 0.3
        for qb in [qb for qb in qb_xs if x < qb < end]:
            box(top, METAL2, left, y + C1_STRAP, qb - 0.64, c1_top)
            box(top, METAL1, qb - 2.56, c1_top - max(C1_WIDTH, current / METAL1_CURRENT), qb + 4.21, c1_top)
            for jump_x in (qb - 1.6, qb + 3.25):
                via(top, METAL1, METAL2, jump_x, (y + C1_STRAP + c1_top) / 2, 5, 1)
            left = qb + 2.29
        box(top, METAL2, left, y + C1_STRAP, end + 0.3, c1_top)
    via(top, METAL2, METAL3, c1_hop, (y + C1_STRAP + c1_top) / 2, 4, 2)
    box(top, METAL3, c1_hop - 0.8, y + C1_STRAP, c1_trunk[1], c1_top)

    # Row straps
    box(top, METAL3, b1_trunk[0], y + B1_STRAP[0], q1_xs[-1] + 0.8, y + B1_STRAP[1])
    box(top, METAL4, bias_trunk[0], y + BIAS_BUS[0], qb_xs[-1] + 0.35, y + BIAS_BUS[1])
    box(top, METAL2, base_trunk[0], y + BASE_BUS[0], qb_xs[-1] + 0.35, y + BASE_BUS[1])

# Split the e1 sheet into strips joined at the pin, so that no TopMetal2 is wider than 30 um.
# The sheet is drawn on TopMetal2, because TopMetal1 couples more to c1, b1 and the bias bus
# under it. It drops to the TopMetal1 pin north of the last row's c1 strap.
cuts = [(strip + 1) * E1_STRIP_UNITS * UNIT_PITCH - UNIT_PITCH / 2 for strip in range(columns // E1_STRIP_UNITS)]
edges = [e1_sheet[0]] + [x for cut in cuts if cut < e1_sheet[1] - 5 for x in (cut - 1.0, cut + 1.0)] + [e1_sheet[1]]
e1_drop = north - 3.05
for left, right in zip(edges[::2], edges[1::2]):
    box(top, TOPMETAL2, left, BOTTOM_TAP_Y + 0.7, right, north)
    via(top, TOPMETAL1, TOPMETAL2, centre((left, right)), e1_drop, top2_vias=(int((right - left + 0.06) / 1.96), 1))
north_pin('e1', TOPMETAL1, *e1_sheet, e1_drop - 0.95)

# Draw the mirror's trunks and the b1 trunk down to Cin on the DAC side
box(top, METAL4, bias_trunk[0], BIAS_BUS[0], bias_trunk[1], north_row + BIAS_BUS[1])
box(top, METAL2, base_trunk[0], BASE_BUS[0], base_trunk[1], north_row + BASE_BUS[1])
# The link to Cin's plate is a field of 10 by 16 Via3 and Via4 under 4 by 8
# TopVia1, between Cin and the DAC's gnd strap, because each Via3 and Via4 is
# 9 ohm in the kit's extraction rules and the link is in series with Q1's base.
# The row straps stay on Metal3 alone: doubling them on Metal4 saved 0.3 ohm
# but added 20 fF to b1, which cost more noise than it saved.
b1_link_y = LADDER_TOP + 3.94
box(top, METAL3, b1_trunk[0], b1_link_y - 3.6, b1_trunk[1], north_row + B1_STRAP[1])
via(top, METAL3, TOPMETAL1, centre(b1_trunk), b1_link_y, 10, 16, (4, 8))

# Input ladder under the array: Cin down the west with b1 on its top plates, Cp east of it
cin = mim_array(top, CIN_SIZE, CIN_UNITS, b1_trunk[1] - 1.0, LADDER_TOP)
box(top, TOPMETAL1, b1_trunk[0], cin[0][1].top - 2.0, b1_trunk[1] + 4.0, b1_link_y + 3.5)
cp_plate, cp_top = mim(top, CP_SIZE, cin[0][0].right + MIM_GAP, LADDER_TOP)
box(top, TOPMETAL1, cin[0][1].right - 2.0, cp_top.bottom + 2.0, cp_top.left + 2.0, cp_top.top - 2.0)

# Tie Cp's bottom plate up into the e1 stack of the Q1 unit nearest its middle
fits = [x for x in q1_xs if cp_plate.left + 0.5 <= x - 0.7 and x + 5.3 <= cp_plate.right - 0.5]
if not fits:
    sys.exit('no Q1 unit sits over Cp')
e1_x = min(fits, key=lambda x: abs(x + 2.3 - cp_plate.center().x))
box(top, METAL5, e1_x - 0.7, cp_plate.top - 1.0, e1_x + 5.3, 0.0)

# Run c1 up its trunk to the pin, and across on TopMetal1 to Cg, whose bottom plate takes g2 to its pin
box(top, METAL3, c1_trunk[0], C1_STRAP, c1_trunk[1], north)
via(top, METAL3, TOPMETAL1, centre(c1_trunk), north - 1.5, 4, 3)
north_pin('c1', TOPMETAL1, *c1_trunk, north - PIN_DEPTH)
# Cg sits at the top left of a slot of its own, so that the second stage and
# Cby keep their places whatever its size
if CG_SIZE > CG_SLOT:
    sys.exit('Cg is larger than its slot')
cg_plate, cg_top = mim(top, CG_SIZE, c1_trunk[1] + 2.0, VCC_ROUTE[0] - 1.0)
cg_slot_right = c1_trunk[1] + 2.0 + CG_SLOT + 2 * PLATE_MARGIN
cg_slot_bottom = VCC_ROUTE[0] - 1.0 - CG_SLOT - 2 * PLATE_MARGIN
c1_link_y = cg_top.center().y
# A field of 5 by 12 vias at the slot's middle takes the trunk up to a TopMetal1
# strap that joins Cg and the pin directly, so that no 9 ohm via stands in
# series with L_LD1 or Cg, and the field stays clear of the vcc route whatever Cg's size
field_y = VCC_ROUTE[0] - 1.0 - PLATE_MARGIN - CG_SLOT / 2
via(top, METAL3, TOPMETAL1, centre(c1_trunk), field_y, 5, 12)
box(top, TOPMETAL1, c1_trunk[0], c1_link_y - 2.0, cg_top.left + 2.0, c1_link_y + 2.0)
box(top, TOPMETAL1, c1_trunk[0], min(field_y, c1_link_y) - 5.0, c1_trunk[1], north)
north_pin('g2', METAL5, cg_plate.right - 3.5, cg_plate.right - 0.5, cg_plate.top - 1.0)

# Lay the Cby row under the gnd sheet and the second stage, the third unit under the first
cby_top = min(-10.0, cg_slot_bottom - 4.0)
cby_left = max(gnd_sheet[0], cp_plate.right + MIM_GAP)
if cby_left > gnd_sheet[1] - 10.0:
    sys.exit('Cby has left the gnd sheet')
cby = mim_array(top, CBY_SIZE, 2, cby_left, cby_top, across=True)
cby.append(mim(top, CBY_SIZE, cby_left, cby[0][0].bottom - MIM_GAP))
join(top, cby[0], cby[2])

# Draw the gnd sheet from the pin down to the first Cby plate, on TopMetal1 over the
# array's edge and on Metal5 at its foot, with a TopVia1 field between them
foot = (max(cby_top, LADDER_TOP) + 1.5, -3.0)
north_pin('gnd', TOPMETAL1, *gnd_sheet, foot[0])
box(top, METAL5, gnd_sheet[0], max(cby_top, LADDER_TOP) + 0.5, gnd_sheet[1], foot[1])
box(top, METAL5, cby_left, cby_top - 1.0, gnd_sheet[1], foot[1])
field = (east_frame[1] + 1.5, gnd_sheet[1] - 0.5)
via(top, METAL5, TOPMETAL1, centre(field), centre(foot), int((field[1] - field[0] + 0.42) / 0.84),
    int((foot[1] - foot[0] - 1.3) / 0.84))

# Second stage, from the west edge of its block
stage_x = cg_slot_right + MIM_GAP + 1.0
rail = (cby_top - 0.5, -6.5)
q2 = pcell('npn13G2', Nx=Q2_FINGERS)
q2_x, q2_y = stage_x + 10.0, 1.0
q2_span = (q2_x - 0.925, q2_x + (Q2_FINGERS - 1) * FINGER_PITCH + 0.925)
place(top, q2, q2_x, q2_y)

# Tie the substrate below Q2 and below the diodes, down to the gnd rail on Metal5
block_tap = pcell('ptap1', w='21u', l=um(TAP_HEIGHT))
gnd_drop = stage_x + 27.2
for y in (BOTTOM_TAP_Y, TAP_Y):
    place(top, block_tap, stage_x + 6.65, y)
    via(top, METAL1, METAL4, gnd_drop, y + 0.25, 3, 1)
box(top, METAL4, gnd_drop - 0.4, centre(rail) - 1.0, gnd_drop + 0.4, 12.8)
via(top, METAL4, METAL5, gnd_drop, centre(rail), 2, 3)

# Take the Q2 emitter up to TopMetal1, north to its pin and south to Cby, through
# stacks of 8 by 3 lower vias, because each 9 ohm via degenerates Q2's emitter
for finger in range(0, Q2_FINGERS, 2):
    via(top, METAL2, TOPMETAL1, q2_x + (finger + 0.5) * FINGER_PITCH, q2_y - 0.01, 8, 3, (4, 3))
box(top, TOPMETAL1, q2_span[0] - 0.5, q2_y - 2.2, q2_span[1] + 0.6, q2_y + 2.2)
e2_strap = (stage_x + 9.0, stage_x + 24.0)
if not (cby[1][1].left + 1.0 < e2_strap[0] and e2_strap[1] < cby[1][1].right - 1.0):
    sys.exit('the e2 strap misses the second Cby unit')
north_pin('e2', TOPMETAL1, *e2_strap, cby[1][1].top - 3.0)

# Run the base west to the b2 strap and the collector east to Cpk
# The base is tapped every second finger, with 8 vias a tap, because the PCell's
# base bar is 0.24 um of Metal1 (about 7 ohm end to end) and each via is 9 ohm
for finger in range(0, Q2_FINGERS, 2):
    via(top, METAL1, METAL3, q2_x + 1.25 + finger * FINGER_PITCH, q2_y + BASE_Y, 8, 1)
b2_strap = (stage_x - 2.5, stage_x + 1.5)
box(top, METAL3, b2_strap[0], q2_y + BASE_Y - 2.0, q2_x + (Q2_FINGERS - 2) * FINGER_PITCH + 1.26,
    q2_y + BASE_Y + 0.1)
north_pin('b2', METAL3, *b2_strap, q2_y + BASE_Y - 2.0)
c2_y = q2_y + 1.24
via(top, METAL1, METAL3, q2_span[1] - 1.4, c2_y, 4, 1)
box(top, METAL3, q2_span[1] - 2.16, c2_y - 0.1, stage_x + 31.8, c2_y + 0.56)
via(top, METAL3, TOPMETAL1, stage_x + 31.0, c2_y + 0.23, 2, 2)
box(top, TOPMETAL1, stage_x + 30.18, c2_y - 0.6, stage_x + 36.0, c2_y + 1.05)

# Hang Rstack, Rfeed and R_B2 from one stack bar, fed along the north edge from the DAC side
resistor_y = 8.6
rb2_x, rfeed_x, rstack_x = stage_x, stage_x + 5.5, stage_x + 8.0
ends = {}
for x, size in ((rb2_x, RB2), (rfeed_x, RFEED), (rstack_x, RSTACK)):
    cell = resistor(size)
    place(top, cell, x, resistor_y)
    ends[size] = [resistor_y + head.center().y for head in heads(cell)]
stack_bar = ends[RB2][0]
box(top, METAL1, stage_x - 1.6, stack_bar - 0.15, rstack_x + 0.48, stack_bar + 0.15)
via(top, METAL1, METAL2, stage_x - 1.3, stack_bar)
box(top, METAL2, stage_x - 1.6, stack_bar - 0.15, stage_x - 1.0, stack_route[1])
box(top, METAL2, STACK_RISER[0], stack_route[0], stage_x - 1.0, stack_route[1])
via(top, METAL1, METAL3, rb2_x + 0.25, ends[RB2][1] + 0.2, 2, 2)

# Diode stack: collector and base joined by a bar west of each unit
d1_x, d2_x, diode_y = stage_x + 14.0, stage_x + 22.5, 12.5
place(top, npn, d1_x, diode_y)
place(top, npn, d2_x, diode_y)
d1_top = ends[RSTACK][1]
box(top, METAL1, rstack_x + 0.02, d1_top - 0.15, d1_x - 3.8, d1_top + 0.15)
for x, bar in ((d1_x, d1_x - 4.2), (d2_x, d2_x - 4.0)):
    box(top, METAL1, bar, diode_y + BASE_Y - 0.12, bar + 0.4, diode_y + COLLECTOR_Y + 0.12)
    box(top, METAL1, bar, diode_y + COLLECTOR_Y - 0.12, x, diode_y + COLLECTOR_Y + 0.12)
    box(top, METAL1, bar, diode_y + BASE_Y - 0.12, x, diode_y + BASE_Y + 0.12)
box(top, METAL1, d1_x - 4.2, diode_y + BASE_Y - 0.12, d1_x - 3.8, d1_top + 0.15)
box(top, METAL2, d1_x + 0.8, diode_y - 0.3, d2_x - 3.6, diode_y + 0.3)
via(top, METAL1, METAL2, d2_x - 3.8, diode_y, 1, 2)
box(top, METAL2, d2_x + 0.8, diode_y - 0.3, gnd_drop + 0.4, diode_y + 0.3)
via(top, METAL2, METAL4, gnd_drop, diode_y, 2, 2)

# Lay R_LD and R_pk along the north edge
rld_y, rld_end = 31.0, stage_x + 50.6
rpk_end = stage_x + 55.7
place(top, resistor(RLD, 'rsil'), rld_end, rld_y, rotation=1)
place(top, resistor(RPK, 'rsil'), rpk_end, rld_y, rotation=1)
rld_west = rld_end - RLD[1] - 0.33
rpk_west = rpk_end - RPK[1] - 0.33

# Join vcc from Rfeed and R_LD to its pin and to the route from the DAC
feed_top = ends[RFEED][1]
box(top, METAL1, rld_west, feed_top - 0.15, rfeed_x + 0.48, feed_top + 0.15)
box(top, METAL1, rld_west, feed_top - 0.15, rld_west + 0.53, north - 0.5)
via(top, METAL1, METAL3, rld_west + 0.28, north - 1.2, 2, 2)
north_pin('vcc', METAL3, stage_x + 2.5, stage_x + 4.5, north - PIN_DEPTH)
box(top, METAL4, stage_x + 2.6, VCC_ROUTE[0], stage_x + 4.4, north - 1.0)
via(top, METAL3, METAL4, stage_x + 3.5, north - 1.6, 2, 2)

# Join ld2 between R_LD and R_pk, and take pk down to Metal5
box(top, METAL1, rld_end + 0.07, rld_y + 0.02, rpk_west + 0.26, rld_y + 3.98)
via(top, METAL1, METAL3, (rld_end + rpk_west + 0.33) / 2, rld_y + 2.0, 2, 4)
north_pin('ld2', METAL3, rld_end + 0.1, rpk_west + 0.23, rld_y + 1.0)
pk_x = rpk_end + 0.5
box(top, METAL1, rpk_end + 0.07, rld_y + 0.02, pk_x + 0.4, rld_y + 3.98)
via(top, METAL1, METAL5, pk_x, rld_y + 2.0, 2, 4)

# Put Cpk in the second-stage block, c2 up to its pin and its bottom plate down to the rail
cpk_plate, cpk_top = mim(top, CPK_SIZE, stage_x + 34.0, CPK_SIZE + 2 * PLATE_MARGIN + BOTTOM_TAP_Y - 0.3)
north_pin('c2', TOPMETAL1, stage_x + 40.0, stage_x + 50.0, cpk_top.top - 3.0)
box(top, METAL5, stage_x - 2.0, rail[0], cpk_plate.right, rail[1])
box(top, METAL5, cpk_plate.left, rail[0], cpk_plate.right, cpk_plate.bottom + 1.0)

# Run R_bleed down east of the second Cby unit, e2 at its top and gnd at its foot
bleed_x = cby[1][0].right + 3.0
bleed_top = cby[1][1].top - 3.0
bleed = resistor(RBLEED)
bleed_y = bleed_top - heads(bleed)[1].center().y
place(top, bleed, bleed_x, bleed_y)
via(top, METAL1, TOPMETAL1, bleed_x + 0.25, bleed_top + 0.2, 2, 2)
box(top, TOPMETAL1, cby[1][1].right - 3.0, bleed_top - 0.9, bleed_x + 1.1, bleed_top + 0.9)
bleed_foot = bleed_y + heads(bleed)[0].center().y
via(top, METAL1, METAL5, bleed_x + 0.25, bleed_foot - 0.2, 2, 2)
box(top, METAL5, cby[1][0].right - 1.0, bleed_foot - 0.6, bleed_x + 1.1, max(bleed_foot + 0.4, cby[1][0].bottom + 5.0))

# Stack Cout on the east edge, pk from R_pk on Metal5, rfout out on the top plates
cout = mim_array(top, COUT_SIZE, COUT_UNITS, max(bleed_x + 3.7, pk_x + 3.0, cpk_plate.right + MIM_GAP), north)
box(top, METAL5, pk_x - 0.3, rld_y + 0.5, cout[0][0].left + 1.0, rld_y + 3.5)
east_edge = cout[0][0].right + PIN_DEPTH
box(top, TOPMETAL1, cout[0][1].right - 2.0, cout[-1][1].bottom, east_edge, cout[0][1].top)
pins['rfout'] = (TOPMETAL1, (east_edge - PIN_DEPTH, cout[-1][1].bottom, east_edge, cout[0][1].top))

# Put C2 beside the lower Cin unit, its bottom plate bridged to the third Cby unit
c2_bottom = max(cin[-1][0].bottom, cby[2][0].bottom + 1.5)
c2_plate, c2_top = mim(top, C2_SIZE, cin[-1][0].right + MIM_GAP, c2_bottom + C2_SIZE + 2 * PLATE_MARGIN)
if not (cby[2][0].bottom + 1.0 < c2_plate.bottom and c2_plate.top < cby[2][0].top - 1.0):
    sys.exit('C2 is out of reach of the third Cby unit')
box(top, METAL5, c2_plate.right - 1.0, c2_plate.bottom + 1.0, cby[2][0].left + 1.0, c2_plate.top - 1.0)


# Place the DAC west of the amplifier, its top on the north edge
dac = layout.create_cell('trim_dac')
dac_pins = draw_dac(dac)
dac_box = dac.dbbox()
dx, dy = DAC_EAST - dac_box.right, north - dac_box.top
place(top, dac, dx, dy)
for name, (layer, (left, bottom, right, upper)) in dac_pins.items():
    dac_pins[name] = (layer, (left + dx, bottom + dy, right + dx, upper + dy))
for name in ('iref', 'trim3', 'trim2', 'trim1', 'trim0'):
    pins[name] = dac_pins[name]


def pin_y(name):
    return centre(dac_pins[name][1][1::2])


# Join bias across to the array's bias trunk on Metal4
y = pin_y('bias')
box(top, METAL2, DAC_EAST - 0.5, y - 0.6, bias_trunk[0] + 0.4, y + 0.6)
via(top, METAL2, METAL4, centre(bias_trunk), y, 2, 2)

# Join base across, then up the base trunk to the array's bottom row
y = pin_y('base')
box(top, METAL2, DAC_EAST - 0.5, y - 0.15, base_trunk[1], y + 0.15)
box(top, METAL2, base_trunk[0], y - 0.15, base_trunk[1], BASE_BUS[0] + 0.2)

# Join b1 from R_B1's head across to the b1 trunk, narrow below the via field,
# because it carries only the base current and each um adds to b1's load
y = pin_y('b1')
box(top, METAL1, DAC_EAST - 0.5, y - 0.15, centre(b1_trunk) + 0.3, y + 0.15)
via(top, METAL1, METAL3, centre(b1_trunk), y, 2, 2)
box(top, METAL3, centre(b1_trunk) - 0.4, y - 0.5, centre(b1_trunk) + 0.4, b1_link_y)

# Run stack up the riser west of the trunks to the route along the north edge
y = pin_y('stack')
riser = centre(STACK_RISER)
box(top, METAL4, DAC_EAST - 0.5, y - 0.25, riser + 0.1, y + 0.25)
via(top, METAL3, METAL4, riser, y, 1, 2)
box(top, METAL3, STACK_RISER[0], y - 0.35, STACK_RISER[1], centre(stack_route) + 0.25)
via(top, METAL2, METAL3, riser, centre(stack_route))

# Run the DAC's gnd from cbias's bottom plate to the gnd sheet's foot, on Metal5
# across the trunks and on a Metal4 strap of its own under the array, to keep
# the DAC's current out of the ties that carry the R_EB currents
cbias = dac_pins['cbias'][1]
if not cbias[1] + 2.0 < DAC_GND_Y < cbias[3] - 2.0:
    sys.exit('the DAC gnd strap misses cbias')
box(top, METAL5, cbias[2] - 1.0, DAC_GND_Y - 1.0, west_frame[0] - 1.0, DAC_GND_Y + 1.0)
hwire(top, METAL4, west_frame[0] - 2.5, centre(east_frame) + 0.5, DAC_GND_Y, 1.5)
for x in (west_frame[0] - 2.0, centre(east_frame)):
    via(top, METAL4, METAL5, x, DAC_GND_Y, 2, 2)

# Take vcc from the east end of the DAC's well-tie rail along the north edge to
# the second stage, and from its west end down to the decoupling
layer, (x1, y1, x2, y2) = dac_pins['vcc']
vcc_y = (y1 + y2) / 2
rail_end = x2 - 1.5
via(top, METAL2, METAL4, rail_end, vcc_y, 2, 2)
box(top, METAL4, rail_end - 0.35, VCC_ROUTE[0], rail_end + 0.35, vcc_y + 0.3)
box(top, METAL4, rail_end - 0.35, VCC_ROUTE[0], stage_x + 4.4, VCC_ROUTE[1])
via(top, METAL2, TOPMETAL1, x1 + 3.0, vcc_y - 0.3, 2, 2, (2, 1))

# Put the supply decoupling under the DAC, vcc down the west edge and gnd from cgate's bottom plate
cdec = mim_array(top, CDEC_SIZE, CDEC_UNITS, dx, dac_box.bottom + dy - MIM_GAP, across=True)
box(top, TOPMETAL1, x1 + 2.18, cdec[0][1].top - 2.0, x1 + 5.0, vcc_y + 0.52)
cgate = dac_pins['cgate'][1]
tab = [(max(plate.left, cgate[0]) + 1.0, min(plate.right, cgate[2]) - 1.0) for plate, _ in cdec
       if plate.right > cgate[0] + 4.0]
box(top, METAL5, tab[0][0], cdec[0][0].top - 1.0, tab[0][1], cgate[1] + 1.0)

# Bring lg and rfin down to the south edge, next to each other
south = top.dbbox().bottom
lg_strap = (cin[-1][0].right - 6.0, cin[-1][0].right)
box(top, METAL5, lg_strap[0], south, lg_strap[1], cin[-1][0].bottom + 1.0)
pins['lg'] = (METAL5, (lg_strap[0], south, lg_strap[1], south + PIN_DEPTH))
rfin_x = c2_top.center().x
box(top, TOPMETAL1, rfin_x - 3.0, south, rfin_x + 3.0, c2_top.bottom + 2.0)
pins['rfin'] = (TOPMETAL1, (rfin_x - 3.0, south, rfin_x + 3.0, south + PIN_DEPTH))

# Label every port on its metal, in the top cell
for name, (layer, (x1, y1, x2, y2)) in sorted(pins.items()):
    top.shapes(layout.layer(layer, PORT_TEXT)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))
    print(f'pin {name:6s} layer {layer:3d} ({x1:.2f}, {y1:.2f}, {x2:.2f}, {y2:.2f})')

os.makedirs('build/gds', exist_ok=True)
layout.write('build/gds/lna_core.gds')
core = top.dbbox()
print(f'wrote build/gds/lna_core.gds, core {core.width():.2f} x {core.height():.2f} um '
      f'({core.left:.2f}, {core.bottom:.2f}) to ({core.right:.2f}, {core.top:.2f})')
