# Amplifier layout
import sys
from types import SimpleNamespace

from drawing import (BASE_Y, COLLECTOR_Y, FINGER_PITCH, METAL1, METAL2, METAL3, METAL4, METAL5, NPN_BOTTOM,
                     NPN_TOP, PIN_DEPTH, PLATE_MARGIN, PSD, TOPMETAL1, TOPMETAL2, box, centre, heads, mim,
                     mim_array, pcell, place, resistor, um, via)

# MIM sizes (um), from netlist/lna_amp.sp
CP_SIZE = 13.36
CIN_SIZE = 63.0
CIN_UNITS = 2
C2_SIZE = 8.24
CG_SIZE = 35.2
CG_SLOT = 35.2
CPK_SIZE = 20.05
CBY_SIZE = 33.6
COUT_SIZE = 63.10
COUT_UNITS = 2
CDEC_SIZE = 58.0
CDEC_UNITS = 2

# Resistor sizes, width and length (um)
RLD = (4.0, 47.60)
RPK = (4.0, 3.20)
RFEED = (0.5, 15.0)
RSTACK = (0.5, 12.0)
RB2 = (0.5, 7.50)
RBLEED = (0.5, 100.0)
BLEED_BENDS = 4

# Stripe length of the folded bleed. LVS counts each bend as 2 w + ps, 0.45 um
# more than the kit's model does, so the stripes are cut between the two counts:
# 100.5 um to LVS, which must hold it within 1 %, and 98.7 um to the model.
BLEED_STRIPE = 19.15

# Other device sizes
Q2_FINGERS = 8

# Transistor array. Every row is dummy, two Q1, Q_B, four Q1, Q_B, two Q1,
# dummy, all in one orientation. The row is symmetric, so Q1 and Q_B share its
# centre without mirroring, and each R_EB lies just above its Q_B.
ROW_PATTERN = 'DAABAAAABAAD'
ARRAY_ROWS = 3
UNIT_PITCH = 6.7
ROW_PITCH = 10.5

# Row straps and substrate ties, from the row's centre line
LG_STRAP = (-2.2, -1.04)
TAP_Y = 6.2
BOTTOM_TAP_Y = -4.3
TAP_HEIGHT = 0.5
E1_STRIP_UNITS = 4

# The c1 strap runs on Metal2 from C1_STRAP upwards, well clear of the emitter
# stacks and of the lg strap, and crosses each Q_B on Metal1. Each piece is as
# wide as the collectors west of it need at code 15 (0.37 mA a unit) within the
# kit's DC limits of Metal1 and Metal2 (mA/um), and never under C1_WIDTH.
# A crossing stays inside C1_CROSSING, between the Q_B collector and the lower
# head of its R_EB. At a 0.05 um gap Magic's Metal1 coupling is infinite, and
# ext2spice never returns.
C1_STRAP = 3.1
C1_WIDTH = 0.6
C1_CROSSING = (1.45, 4.0)
Q1_UNIT_CURRENT = 0.37
METAL1_CURRENT, METAL2_CURRENT = 1.0, 2.0

# Floorplan. Every coil pin is on the north edge. The lg trunk runs up the
# west side of the array to its pin, with Cin's column west of it and Cp
# under the array. East of the array come the c1 trunk, Cg's slot, the gnd
# pin, Cby, Q2, Cpk, R_LD and Cout. A gnd spine runs under the second stage,
# and the diodes of Q2's base stack sit south of it, east of the decoupling.
LG_TRUNK = (-11.0, -8.0)
INPUT_EAST = -23.5
CP_TOP = -5.8
SPINE = (-13.0, -9.0)
PIN_GAP = 2.0
GND_WIDTH = 6.0
GBY_WIDTH = 6.0
STACK_LANE = 214.7


def draw_amp(top):
    pins = {}
    npn = pcell('npn13G2', Nx=1)
    columns = len(ROW_PATTERN)
    east_unit = (columns - 1) * UNIT_PITCH
    north_row = (ARRAY_ROWS - 1) * ROW_PITCH
    north = north_row + 8.5
    rows = [row * ROW_PITCH for row in range(ARRAY_ROWS)]
    q1_xs = [col * UNIT_PITCH for col, role in enumerate(ROW_PATTERN) if role == 'A']
    qb_xs = [col * UNIT_PITCH for col, role in enumerate(ROW_PATTERN) if role == 'B']
    west_frame = (-4.6, -3.6)
    east_frame = (east_unit + 3.6, east_unit + 4.6)
    e1_sheet = (-1.0, east_unit + 0.4)
    c1_trunk = (east_frame[1] + 3.0, east_frame[1] + 8.0)
    c1_hop = east_unit + 1.6

    def north_pin(name, layer, x1, x2, bottom):
        # Run a strap from bottom up to the north edge and make its end a port
        box(top, layer, x1, bottom, x2, north)
        pins[name] = (layer, (x1, north - PIN_DEPTH, x2, north))

    # The Q1 and Q_B array is drawn here rather than in lna_mirror.py, because its
    # pattern, pitch and straps follow the Q1 count, and the mirror only hooks up
    # the Q_B places that the pattern leaves.

    # Tie the substrate below every row, with a gnd frame at both ends and a Metal4
    # strap along each tie, because the R_EB currents must not run along the tie's
    # own Metal1
    tap = pcell('ptap1', w=um(columns * UNIT_PITCH), l=um(TAP_HEIGHT))
    tap_rows = [BOTTOM_TAP_Y] + [y + TAP_Y for y in rows]
    for y in tap_rows:
        place(top, tap, -UNIT_PITCH / 2, y)
        box(top, METAL1, west_frame[0], y + 0.12, -3.0, y + 0.38)
        box(top, METAL1, east_unit + 3.0, y + 0.12, east_frame[1], y + 0.38)
        box(top, METAL4, west_frame[0], y - 0.75, east_frame[1], y + 0.25)
        via(top, METAL1, METAL4, centre(west_frame), y + 0.25, 2, 2)
        via(top, METAL1, TOPMETAL1, centre(east_frame), y + 0.25, 2, 2)
    for frame in (west_frame, east_frame):
        box(top, METAL1, frame[0], tap_rows[0], frame[1], tap_rows[-1] + TAP_HEIGHT)

    # Fill pSD between rows, because the kit merges pSD gaps under 0.31 um
    for y in rows:
        box(top, PSD, -UNIT_PITCH / 2, y + NPN_TOP, east_unit + UNIT_PITCH / 2, y + ROW_PITCH + NPN_BOTTOM)

    # Place the units row by row
    for y in rows:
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

        # Gather c1 eastwards, under each Q_B's risers on Metal1, and up to Metal3 past the e1 sheet
        for count, (x, end) in enumerate(zip(q1_xs, q1_xs[1:] + [c1_hop]), 1):
            current = count * Q1_UNIT_CURRENT
            c1_top = y + C1_STRAP + max(C1_WIDTH, current / METAL2_CURRENT)
            left = x - 0.3
            for qb in [qb for qb in qb_xs if x < qb < end]:
                box(top, METAL2, left, y + C1_STRAP, qb - 0.64, c1_top)
                crossing_top = min(c1_top, y + C1_CROSSING[1])
                crossing_bottom = crossing_top - max(C1_WIDTH, current / METAL1_CURRENT)
                if crossing_bottom < y + C1_CROSSING[0]:
                    sys.exit('the c1 crossing at a Q_B is too narrow for its current')
                box(top, METAL1, qb - 2.56, crossing_bottom, qb + 4.21, crossing_top)
                for jump_x in (qb - 1.6, qb + 3.25):
                    via(top, METAL1, METAL2, jump_x, (y + C1_STRAP + c1_top) / 2, 5, 1)
                left = qb + 2.29
            box(top, METAL2, left, y + C1_STRAP, end + 0.3, c1_top)
        via(top, METAL2, METAL3, c1_hop, (y + C1_STRAP + c1_top) / 2, 4, 2)
        box(top, METAL3, c1_hop - 0.8, y + C1_STRAP, c1_trunk[1], c1_top)

        # Draw the lg strap
        box(top, METAL3, LG_TRUNK[0], y + LG_STRAP[0], q1_xs[-1] + 0.8, y + LG_STRAP[1])

    # Split the e1 sheet into strips joined at the pin, so that no TopMetal2 is wider than 30 um.
    # The sheet is drawn on TopMetal2, because TopMetal1 couples more to c1, lg and the bias bus
    # under it. It drops to the TopMetal1 pin north of the last row's c1 strap.
    cuts = [(strip + 1) * E1_STRIP_UNITS * UNIT_PITCH - UNIT_PITCH / 2 for strip in range(columns // E1_STRIP_UNITS)]
    edges = [e1_sheet[0]] + [x for cut in cuts if cut < e1_sheet[1] - 5 for x in (cut - 1.0, cut + 1.0)] + [e1_sheet[1]]
    e1_drop = north - 3.05
    for left, right in zip(edges[::2], edges[1::2]):
        box(top, TOPMETAL2, left, BOTTOM_TAP_Y + 0.7, right, north)
        via(top, TOPMETAL1, TOPMETAL2, centre((left, right)), e1_drop,
            top2_vias=(int((right - left + 0.06) / 1.96), 1))
    north_pin('e1', TOPMETAL1, *e1_sheet, e1_drop - 0.95)

    # Run the lg trunk from its pin down the west side of the array to a via field beside the bottom tie
    # The field lifts lg to TopMetal1 for Cp's top plate with 64 Via3, 64 Via4 and 16 TopVia1,
    # because each Via3 and Via4 is 9 ohm in the kit's extraction rules. The row straps stay
    # on Metal3 alone: doubling them on Metal4 saved 0.3 ohm but added 20 fF to the base node.
    lg_field_y = BOTTOM_TAP_Y - 0.2
    box(top, METAL3, LG_TRUNK[0], lg_field_y - 2.2, LG_TRUNK[1], north)
    pins['lg'] = (METAL3, (LG_TRUNK[0], north - PIN_DEPTH, LG_TRUNK[1], north))
    via(top, METAL3, TOPMETAL1, centre(LG_TRUNK), lg_field_y, 8, 8, (4, 4))

    # Put Cp under the array, its top plate on lg and its bottom plate tied up into the e1 stack of the second unit
    e1_x = q1_xs[0]
    cp_plate, cp_top = mim(top, CP_SIZE, e1_x + 2.0 - CP_SIZE - 2 * PLATE_MARGIN, CP_TOP)
    if cp_plate.left < LG_TRUNK[1] + 1.0:
        sys.exit('Cp runs into the lg field')
    box(top, TOPMETAL1, LG_TRUNK[0], cp_top.top - 2.0, cp_top.left + 2.0, lg_field_y)
    box(top, METAL5, e1_x - 3.0, cp_plate.top - 1.0, e1_x + 1.0, 0.5)

    # Run c1 up its trunk to the pin, and across on TopMetal1 to Cg, whose bottom plate takes g2 to its pin
    box(top, METAL3, c1_trunk[0], C1_STRAP, c1_trunk[1], north)
    via(top, METAL3, TOPMETAL1, centre(c1_trunk), north - 1.5, 4, 3)
    north_pin('c1', TOPMETAL1, *c1_trunk, north - PIN_DEPTH)
    # Cg sits at the top left of a slot of its own, so that the second stage and
    # Cby keep their places whatever its size
    if CG_SIZE > CG_SLOT:
        sys.exit('Cg is larger than its slot')
    slot_left = c1_trunk[1] + 2.0
    slot_right = slot_left + CG_SLOT + 2 * PLATE_MARGIN
    cg_plate, cg_top = mim(top, CG_SIZE, slot_left, north - 1.0)
    c1_link_y = cg_top.center().y
    # A field of 5 by 12 vias at the slot's middle takes the trunk up to a TopMetal1
    # strap that joins Cg and the pin directly, so that no 9 ohm via stands in
    # series with L_LD1 or Cg
    field_y = north - 1.0 - PLATE_MARGIN - CG_SLOT / 2
    via(top, METAL3, TOPMETAL1, centre(c1_trunk), field_y, 5, 12)
    box(top, TOPMETAL1, c1_trunk[0], c1_link_y - 2.0, cg_top.left + 2.0, c1_link_y + 2.0)
    box(top, TOPMETAL1, c1_trunk[0], min(field_y, c1_link_y) - 5.0, c1_trunk[1], north)
    north_pin('g2', METAL5, cg_plate.right - 3.5, cg_plate.right - 0.5, cg_plate.top - 1.0)

    # Lay the gnd spine under the second stage, on Metal5 for the plates and ties and TopMetal2 for its length
    spine_east = STACK_LANE - 5.0
    box(top, METAL5, east_frame[0] - 0.5, SPINE[0], spine_east, SPINE[1])
    box(top, TOPMETAL2, east_frame[0] - 0.5, SPINE[0], spine_east, SPINE[1])

    def spine_field(x, width):
        via(top, METAL5, TOPMETAL2, x, centre(SPINE), 1, 1, (int((width - 0.42) / 0.84), 6), (int(width / 2.0), 2))

    # Take the tie rows' east ends down to the spine on TopMetal1
    tie_column = (centre(east_frame) - 0.9, centre(east_frame) + 0.8)
    box(top, TOPMETAL1, tie_column[0], SPINE[0] + 1.0, tie_column[1], tap_rows[-1] + 0.75)
    spine_field(centre(tie_column), 5.0)

    # Run the gnd pin down between Cg's slot and Cby to the spine
    gnd = (slot_right + PIN_GAP, slot_right + PIN_GAP + GND_WIDTH)
    north_pin('gnd', TOPMETAL1, *gnd, SPINE[0] + 1.0)
    spine_field(centre(gnd), GND_WIDTH)

    # Put Cby east of the gnd pin, with its bottom plate lifted to the gby pin along its west side
    # and its top plate running straight up to the cby pin. The gby strap takes TopMetal1, so that
    # e2, cby and gby sit side by side on one metal.
    gby = (gnd[1] + PIN_GAP, gnd[1] + PIN_GAP + GBY_WIDTH)
    cby_plate, cby_top = mim(top, CBY_SIZE, gby[1] + 1.64 - PLATE_MARGIN + 0.36, north - 1.0)
    box(top, METAL5, gby[0], cby_plate.bottom, cby_plate.left + 1.0, north)
    north_pin('gby', TOPMETAL1, gby[0], gby[1], cby_plate.bottom)
    via(top, METAL5, TOPMETAL1, centre(gby), centre((cby_plate.bottom, north)), 1, 1,
        (int((GBY_WIDTH - 0.42) / 0.84), int((north - cby_plate.bottom - 0.84) / 0.84)))
    north_pin('cby', TOPMETAL1, cby_top.left, cby_top.right, cby_top.top - 2.0)

    # Place Q2 against the north edge, east of Cby
    q2 = pcell('npn13G2', Nx=Q2_FINGERS)
    q2_x, q2_y = cby_plate.right + 0.5 + 3.35, north - 5.5
    q2_span = (q2_x - 0.925, q2_x + (Q2_FINGERS - 1) * FINGER_PITCH + 0.925)
    place(top, q2, q2_x, q2_y)

    # Take the Q2 emitter up to TopMetal1 and straight north to its pin, because each 9 ohm via
    # degenerates Q2's emitter. Via2 fills the emitter bar in stacks of 8 by 3, and Via3 to
    # TopVia1 fill one pad over the bar and the collector north of it, where nothing else is
    # above Metal2.
    for finger in range(0, Q2_FINGERS, 2):
        via(top, METAL2, METAL3, q2_x + (finger + 0.5) * FINGER_PITCH, q2_y - 0.01, 8, 3)
    via(top, METAL3, TOPMETAL1, centre(q2_span), q2_y + 1.15, 30, 9, (17, 4))
    north_pin('e2', TOPMETAL1, cby_top.right + PIN_GAP, q2_span[1] + 0.6, q2_y - 2.2)

    # Run the base to the b2 riser east of Q2 and the collector east under it to Cpk
    # The base is tapped every second finger, with 8 vias a tap, because the PCell's
    # base bar is 0.24 um of Metal1 (about 7 ohm end to end) and each via is 9 ohm
    for finger in range(0, Q2_FINGERS, 2):
        via(top, METAL1, METAL3, q2_x + 1.25 + finger * FINGER_PITCH, q2_y + BASE_Y, 8, 1)
    b2_riser = (q2_x + 18.0, q2_x + 22.0)
    b2_bottom = q2_y + BASE_Y - 2.0
    box(top, METAL3, q2_x - 0.65, b2_bottom, b2_riser[1], q2_y + BASE_Y + 0.1)
    north_pin('b2', METAL3, *b2_riser, b2_bottom)
    c2_y = q2_y + 1.24
    via(top, METAL1, METAL2, q2_span[1] - 1.4, c2_y, 4, 1)
    c2_stack = b2_riser[1] + 1.5
    box(top, METAL2, q2_span[1] - 2.2, c2_y - 0.19, c2_stack + 0.5, c2_y + 0.61)
    via(top, METAL2, TOPMETAL1, c2_stack, c2_y + 0.21, 2, 2, (1, 1))

    # Tie the substrate below Q2 to the spine down a Metal5 column west of the base strap
    q2_tap_y = q2_y - 5.3
    place(top, pcell('ptap1', w=um(20.0), l=um(TAP_HEIGHT)), q2_x - 3.0, q2_tap_y)
    tap_column = q2_x - 2.5
    via(top, METAL1, METAL5, tap_column, q2_tap_y + 0.25, 2, 2)
    box(top, METAL5, tap_column - 0.6, SPINE[1] - 1.0, tap_column + 0.6, q2_tap_y + 0.55)

    # Hang R_B2 from the b2 riser, stack at its foot
    rb2 = resistor(RB2)
    rb2_x = centre(b2_riser) - 0.25
    rb2_head, rb2_foot = heads(rb2)[1].center().y, heads(rb2)[0].center().y
    rb2_y = q2_tap_y - 2.7 - rb2_head
    place(top, rb2, rb2_x, rb2_y)
    box(top, METAL3, b2_riser[0], rb2_y + rb2_head - 0.5, b2_riser[1], b2_bottom)
    via(top, METAL1, METAL3, rb2_x + 0.25, rb2_y + rb2_head + 0.2, 2, 2)
    stack_y = rb2_y + rb2_foot
    via(top, METAL1, METAL2, rb2_x + 0.25, stack_y)
    box(top, METAL2, rb2_x - 0.1, stack_y - 0.2, STACK_LANE + 0.3, stack_y + 0.2)
    via(top, METAL2, METAL3, STACK_LANE, stack_y)

    # Fold the bleed into four bends between Q2 and R_B2, e2 from the emitter bar at its head, gnd at its foot
    bleed = resistor((RBLEED[0], BLEED_STRIPE), b=BLEED_BENDS)
    bleed_foot, bleed_head = heads(bleed)
    bleed_x = q2_x + 15.7 - bleed_head.center().x
    bleed_y = q2_tap_y - 2.7 - bleed_head.center().y
    place(top, bleed, bleed_x, bleed_y)
    head_x = bleed_x + bleed_head.center().x
    box(top, METAL2, q2_span[1] - 0.5, q2_y - 0.3, head_x + 0.3, q2_y + 0.3)
    box(top, METAL2, head_x - 0.3, bleed_y + bleed_head.center().y, head_x + 0.3, q2_y + 0.3)
    via(top, METAL1, METAL2, head_x, bleed_y + bleed_head.center().y)
    foot_x = bleed_x + bleed_foot.center().x
    box(top, METAL1, foot_x - 0.23, SPINE[1] - 1.5, foot_x + 0.23, bleed_y + bleed_foot.top)
    via(top, METAL1, METAL5, foot_x, SPINE[1] - 1.0, 2, 2)

    # Put Cpk east of the c2 stack, c2 up to its pin and its bottom plate down to the spine
    cpk_plate, cpk_top = mim(top, CPK_SIZE, c2_stack + 1.4, north - 1.0)
    box(top, TOPMETAL1, c2_stack - 0.7, c2_y - 0.9, cpk_top.left + 2.0, c2_y + 1.3)
    north_pin('c2', TOPMETAL1, cpk_top.left, cpk_top.right, cpk_top.top - 2.0)
    box(top, METAL5, cpk_plate.left, SPINE[0], cpk_plate.left + 4.0, cpk_plate.bottom + 1.0)
    if spine_east < cpk_plate.left + 4.0:
        sys.exit('the spine misses Cpk')

    # Stand R_LD and R_pk up east of Cpk, joined at ld2 on the north edge
    rld_cell, rpk_cell = resistor(RLD, 'rsil'), resistor(RPK, 'rsil')
    head_y = north - 1.5
    rld_x, rpk_x = cpk_plate.right + 2.5, cpk_plate.right + 9.0
    rld_y = head_y - heads(rld_cell)[1].center().y
    rpk_y = head_y - heads(rpk_cell)[1].center().y
    place(top, rld_cell, rld_x, rld_y)
    place(top, rpk_cell, rpk_x, rpk_y)
    box(top, METAL1, rld_x + 0.02, head_y - 0.35, rpk_x + 3.98, head_y + 0.35)
    via(top, METAL1, METAL3, (rld_x + 4.0 + rpk_x) / 2, head_y, 2, 2)
    north_pin('ld2', METAL3, rld_x + 4.3, rpk_x - 0.3, head_y - 0.4)
    rld_foot = (rld_x + 2.0, rld_y + heads(rld_cell)[0].center().y)
    via(top, METAL1, TOPMETAL1, *rld_foot, 4, 1, (2, 1))

    # Stack Cout on the east edge, pk from R_pk on Metal5, rfout out on the top plates
    pk_y = rpk_y + heads(rpk_cell)[0].center().y
    via(top, METAL1, METAL5, rpk_x + 2.0, pk_y, 2, 2)
    cout = mim_array(top, COUT_SIZE, COUT_UNITS, rpk_x + 7.0, north)
    box(top, METAL5, rpk_x + 1.2, pk_y - 0.5, cout[0][0].left + 1.0, pk_y + 0.5)
    east_edge = cout[0][0].right + PIN_DEPTH
    box(top, TOPMETAL1, cout[0][1].right - 2.0, cout[-1][1].bottom, east_edge, cout[0][1].top)
    pins['rfout'] = (TOPMETAL1, (east_edge - PIN_DEPTH, cout[-1][1].bottom, east_edge, cout[0][1].top))

    # Input: Cin down the west column, its top plate out to the cin pin beside lg, rfin on its bottom plate
    cin_left = INPUT_EAST - CIN_SIZE - 2 * PLATE_MARGIN
    cin = mim_array(top, CIN_SIZE, CIN_UNITS, cin_left, north)
    upper = cin[0][1]
    north_pin('cin', TOPMETAL1, upper.right - 8.0, upper.right, upper.top - 2.0)
    lower = cin[-1][0]
    pins['rfin'] = (METAL5, (lower.left, lower.bottom + 4.0, lower.left + PIN_DEPTH, lower.bottom + 10.0))

    # Hang C2 under Cin, its top plate lifted to Cin's plate and its bottom plate out to the gc2 pin
    c2_plate, c2_top = mim(top, C2_SIZE, cin_left, lower.bottom - 5.0)
    tab_x = c2_top.center().x
    box(top, METAL5, tab_x - 2.0, lower.bottom - 3.0, tab_x + 2.0, lower.bottom + 1.0)
    via(top, METAL5, TOPMETAL1, tab_x, lower.bottom - 1.9, 1, 1, (3, 1))
    box(top, TOPMETAL1, tab_x - 1.6, c2_top.top - 2.0, tab_x + 1.6, lower.bottom - 1.3)
    pins['gc2'] = (METAL5, (c2_plate.left, c2_plate.bottom + 1.0, c2_plate.left + PIN_DEPTH, c2_plate.top - 1.0))

    # Lay the diode stack with Rfeed and Rstack south of the spine, between the decoupling and Cout,
    # stack on the lane that rises to R_B2 and vcc at Rfeed's head
    feed_x, rstack_x = STACK_LANE + 2.0, STACK_LANE + 4.5
    feed_cell, rstack_cell = resistor(RFEED), resistor(RSTACK)
    feed_top = rld_foot[1] - 7.5
    feed_y = feed_top - heads(feed_cell)[1].center().y
    place(top, feed_cell, feed_x, feed_y)
    bar_y = feed_y + heads(feed_cell)[0].center().y
    rstack_y = bar_y - heads(rstack_cell)[1].center().y
    place(top, rstack_cell, rstack_x, rstack_y)
    box(top, METAL1, STACK_LANE - 0.4, bar_y - 0.15, rstack_x + 0.48, bar_y + 0.15)
    via(top, METAL1, METAL3, STACK_LANE, bar_y, 2, 2)
    box(top, METAL3, STACK_LANE - 0.3, bar_y - 0.5, STACK_LANE + 0.3, stack_y + 0.3)
    via(top, METAL1, TOPMETAL1, feed_x + 0.25, feed_top + 0.2, 2, 2, (1, 1))
    box(top, TOPMETAL1, feed_x - 0.65, feed_top - 0.5, feed_x + 1.15, rld_foot[1] - 1.0)

    # Diodes: collector and base joined by a bar west of each unit, d2's emitter to gnd
    d1_x, d2_x, diode_y = rstack_x + 5.5, rstack_x + 14.0, rstack_y - 6.0
    place(top, npn, d1_x, diode_y)
    place(top, npn, d2_x, diode_y)
    d1_top = rstack_y + heads(rstack_cell)[0].center().y
    box(top, METAL1, rstack_x + 0.02, d1_top - 0.15, d1_x - 3.8, d1_top + 0.15)
    for x, bar in ((d1_x, d1_x - 4.2), (d2_x, d2_x - 4.0)):
        box(top, METAL1, bar, diode_y + BASE_Y - 0.12, bar + 0.4, diode_y + COLLECTOR_Y + 0.12)
        box(top, METAL1, bar, diode_y + COLLECTOR_Y - 0.12, x, diode_y + COLLECTOR_Y + 0.12)
        box(top, METAL1, bar, diode_y + BASE_Y - 0.12, x, diode_y + BASE_Y + 0.12)
    box(top, METAL1, d1_x - 4.2, diode_y + COLLECTOR_Y - 0.12, d1_x - 3.8, d1_top + 0.15)
    box(top, METAL2, d1_x + 0.8, diode_y - 0.3, d2_x - 3.6, diode_y + 0.3)
    via(top, METAL1, METAL2, d2_x - 3.8, diode_y, 1, 2)

    # Tie the substrate under the diodes, and take it and d2's emitter west to the gnd bar on Metal5
    diode_tap_y = diode_y - 5.0
    place(top, pcell('ptap1', w=um(d2_x - d1_x + 6.0), l=um(TAP_HEIGHT)), d1_x - 3.0, diode_tap_y)
    gnd_bar = (spine_east - 4.0, spine_east)
    box(top, METAL1, gnd_bar[0], diode_tap_y + 0.04, d1_x - 1.0, diode_tap_y + 0.46)
    via(top, METAL1, METAL5, centre(gnd_bar), diode_tap_y + 0.25, 2, 2)
    box(top, METAL2, d2_x + 0.8, diode_y - 0.3, d2_x + 4.0, diode_y + 0.3)
    box(top, METAL2, d2_x + 3.4, diode_tap_y - 1.8, d2_x + 4.0, diode_y + 0.3)
    box(top, METAL2, gnd_bar[0], diode_tap_y - 1.8, d2_x + 4.0, diode_tap_y - 1.2)
    via(top, METAL2, METAL5, centre(gnd_bar), diode_tap_y - 1.5, 2, 2)
    box(top, METAL5, gnd_bar[0], diode_tap_y - 2.0, gnd_bar[1], SPINE[1])

    return SimpleNamespace(pins=pins, rows=rows, row_taps=tap_rows[1:], qb_xs=qb_xs, lg_trunk=LG_TRUNK,
                           input_east=INPUT_EAST, spine=SPINE, cby_bottom=cby_plate.bottom, stack_lane=STACK_LANE,
                           stack_bar_y=bar_y, rld_foot=rld_foot)


def draw_decoupling(top, left, top_edge):
    # Place the supply decoupling down a column from its top-left corner
    return mim_array(top, CDEC_SIZE, CDEC_UNITS, left, top_edge)
