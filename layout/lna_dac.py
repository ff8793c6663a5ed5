# Bias trim DAC
import sys

from drawing import (GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PLATE_MARGIN, PSD, THICKOX, TOPMETAL1,
                     box, heads, hwire, mim, pcell, place, resistor, stripe_length, um, via, vwire)

# MIM sizes (um), the mirror's cb0 and cbias with the DAC's own cgate
CB0_SIZE = 26.0
CBIAS_SIZE = 36.0
CGATE_SIZE = 40.0

# Resistor sizes, width and length (um), the mirror's R_B0 with the gate filter
RB = (1.0, 10.0)
RB0_UNITS = 4
RGATE = (0.5, 288.0)
RGATE_BENDS = 5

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

# PMOS fold row: the output units, the four diodes spread evenly about the
# row's centre and the stack feed unit at the centre
FOLD_OUTPUTS = 22
FOLD_UNITS = FOLD_OUTPUTS + 5
FOLD_CENTRE = (FOLD_UNITS - 1) / 2
FOLD_DIODES = tuple(sorted(round(FOLD_CENTRE + side * FOLD_CENTRE * spread) for side in (-1, 1)
                           for spread in (0.75, 0.25)))
FOLD_FEED = int(FOLD_CENTRE)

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

# Stripe length of the bent gate filter resistor
FILTER_STRIPE = stripe_length(RGATE, RGATE_BENDS)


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

    # Tie it across the array too, in the channel under the top row, on track 4's line: the ring ties
    # alone lie 40.8 um apart, which leaves a strip of the middle row 20.4 um from both, and LU.b allows
    # 20 um. No unit in the top row is switched, so tracks 2 to 5 are free there and no Metal1 drop
    # crosses the tie. It lies inside the thick oxide as the units do, 0.27 um in.
    if any(r == 3 and 2 <= track <= 5 for r, _, track in taps):
        sys.exit('a switch track runs in the channel of the array tie')
    tie_left, tie_right, tie_y = col_x(-1), col_x(13) + 4.68, track_y(3, 4) - 0.5
    place(parent, pcell('ptap1', w='1u', l=um(tie_right - tie_left)), tie_right, tie_y, rotation=1)
    box(parent, METAL1, left_bus['gnd'], tie_y + 0.1, right_bus['gnd'], tie_y + 0.9)
    for x in (left_bus['gnd'], right_bus['gnd']):
        land(x, tie_y + 0.5, METAL1, 2, 2)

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
    res_x = [caps_x + CB0_SIZE + 2.6 + RB_PITCH * k for k in range(RB0_UNITS)]
    res_y = cb0_y
    bias_x = res_x[-1] + 2.2
    right_edge = max(caps_x + CBIAS_SIZE + 1.2, pmos_right + 3.3, bias_x + 1.1)

    # Run bias from the PMOS drains to the right edge, both top plates and the resistors,
    # and up past the row's west end on Metal4 to the mirror
    hwire(parent, METAL2, pmos_x + 2.0, right_edge, bias_y, 1.2)
    bias_tap = pmos_x + 2.6
    via(parent, METAL2, METAL4, bias_tap, bias_y, 2, 2)
    vwire(parent, METAL4, bias_tap, bias_y - 0.5, tap_y + 1.0, 0.6)
    pins['bias'] = (METAL4, (bias_tap - 0.3, tap_y, bias_tap + 0.3, tap_y + 1.0))
    via(parent, METAL2, TOPMETAL1, cbias_x + CBIAS_SIZE / 2, bias_y, 2, 2, (1, 2))
    box(parent, TOPMETAL1, cbias_x + CBIAS_SIZE / 2 - 0.82, cbias_y + CBIAS_SIZE - 1.0,
        cbias_x + CBIAS_SIZE / 2 + 0.82, bias_y)
    via(parent, METAL2, METAL3, bias_x, bias_y, 2, 2)
    vwire(parent, METAL3, bias_x, res_y - 0.28, bias_y, BUS)
    top_plate_y = cb0_y + CB0_SIZE - 2.0
    via(parent, METAL3, TOPMETAL1, bias_x, top_plate_y, 2, 2)
    box(parent, TOPMETAL1, cb0_x + CB0_SIZE - 1.0, top_plate_y - 0.82, bias_x, top_plate_y + 0.82)

    # Place R_B0's units in a row, folded back from the bias end
    rb_heads = heads(rb_cell)
    for x in res_x:
        place(parent, rb_cell, x, res_y)
    for unit in range(RB0_UNITS - 1):
        head = rb_heads[1 - unit % 2]
        left = res_x[RB0_UNITS - 2 - unit]
        box(parent, METAL1, left + head.left, res_y + head.bottom, left + RB_PITCH + head.right, res_y + head.top)
    box(parent, METAL1, res_x[-1] + 0.02, res_y - 0.43, bias_x + 0.145, res_y - 0.13)
    via(parent, METAL1, METAL3, bias_x, res_y - 0.28, 2, 2)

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

    # Place the gate filter below the trim lines, cgate beside cb0, their bottom plates 0.8 um apart:
    # both are wider than 10 um and run side by side for 19 um, which needs 0.6 um (M5.f)
    cgate_x, cgate_y = caps_x - 1.4 - CGATE_SIZE, 0.6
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
