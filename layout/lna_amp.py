# Amplifier layout
import sys
from types import SimpleNamespace

from drawing import (BASE_Y, COLLECTOR_Y, FINGER_PITCH, METAL1, METAL2, METAL3, METAL4, METAL5, MIM_GAP, NPN_BOTTOM,
                     NPN_TOP, PIN_DEPTH, PLATE_MARGIN, PSD, TOPMETAL1, TOPMETAL2, box, centre, heads, hwire, join, mim,
                     mim_array, pcell, place, resistor, um, via)

# MIM sizes (um), from netlist/lna_amp.sp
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

# Resistor sizes, width and length (um)
RLD = (4.0, 47.60)
RPK = (4.0, 3.20)
RFEED = (0.5, 15.0)
RSTACK = (0.5, 12.0)
RB2 = (0.5, 7.50)
RBLEED = (0.5, 100.0)

# Other device sizes
Q2_FINGERS = 8

# Transistor array. Every row is dummy, Q1 Q1 Q_B Q1 Q1 Q1 Q1 Q_B Q1 Q1,
# dummy. The row is symmetric, so Q1 and Q_B share its centre without
# mirroring, and each R_EB lies just above its Q_B, east of the emitter.
ROW_PATTERN = 'DAABAAAABAAD'
ARRAY_ROWS = 4
UNIT_PITCH = 6.7
ROW_PITCH = 10.5

# Row straps and substrate ties, from the row's centre line
B1_STRAP = (-2.2, -1.04)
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
# TopMetal1 sheet that runs down to the Cby plates. The vcc route from the DAC
# runs along the north edge at VCC_ROUTE, just north of Cg's slot.
GND_WIDTH = 28.0
LADDER_TOP = -15.0
VCC_ROUTE = (35.3, 36.5)
B1_TRUNK = (-12.4, -8.0)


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
    gnd_sheet = (e1_sheet[1] + 1.9, e1_sheet[1] + 1.9 + GND_WIDTH)
    c1_trunk = (gnd_sheet[1] + 2.0, gnd_sheet[1] + 7.0)
    c1_hop = east_unit + 1.6
    stack_route = (north_row + 7.3, north_row + 7.8)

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
        hwire(top, METAL4, west_frame[0], east_frame[1], y + 0.25, 1.0)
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
                box(top, METAL1, qb - 2.56, c1_top - max(C1_WIDTH, current / METAL1_CURRENT), qb + 4.21, c1_top)
                for jump_x in (qb - 1.6, qb + 3.25):
                    via(top, METAL1, METAL2, jump_x, (y + C1_STRAP + c1_top) / 2, 5, 1)
                left = qb + 2.29
            box(top, METAL2, left, y + C1_STRAP, end + 0.3, c1_top)
        via(top, METAL2, METAL3, c1_hop, (y + C1_STRAP + c1_top) / 2, 4, 2)
        box(top, METAL3, c1_hop - 0.8, y + C1_STRAP, c1_trunk[1], c1_top)

        # Draw the b1 strap
        box(top, METAL3, B1_TRUNK[0], y + B1_STRAP[0], q1_xs[-1] + 0.8, y + B1_STRAP[1])

    # Split the e1 sheet into strips joined at the pin, so that no TopMetal2 is wider than 30 um.
    # The sheet is drawn on TopMetal2, because TopMetal1 couples more to c1, b1 and the bias bus
    # under it. It drops to the TopMetal1 pin north of the last row's c1 strap.
    cuts = [(strip + 1) * E1_STRIP_UNITS * UNIT_PITCH - UNIT_PITCH / 2 for strip in range(columns // E1_STRIP_UNITS)]
    edges = [e1_sheet[0]] + [x for cut in cuts if cut < e1_sheet[1] - 5 for x in (cut - 1.0, cut + 1.0)] + [e1_sheet[1]]
    e1_drop = north - 3.05
    for left, right in zip(edges[::2], edges[1::2]):
        box(top, TOPMETAL2, left, BOTTOM_TAP_Y + 0.7, right, north)
        via(top, TOPMETAL1, TOPMETAL2, centre((left, right)), e1_drop,
            top2_vias=(int((right - left + 0.06) / 1.96), 1))
    north_pin('e1', TOPMETAL1, *e1_sheet, e1_drop - 0.95)

    # Draw the b1 trunk down to Cin on the DAC side
    # The link to Cin's plate is a field of 10 by 16 Via3 and Via4 under 4 by 8
    # TopVia1, between Cin and the DAC's gnd strap, because each Via3 and Via4 is
    # 9 ohm in the kit's extraction rules and the link is in series with Q1's base.
    # The row straps stay on Metal3 alone: doubling them on Metal4 saved 0.3 ohm
    # but added 20 fF to b1, which cost more noise than it saved.
    b1_link_y = LADDER_TOP + 3.94
    box(top, METAL3, B1_TRUNK[0], b1_link_y - 3.6, B1_TRUNK[1], north_row + B1_STRAP[1])
    via(top, METAL3, TOPMETAL1, centre(B1_TRUNK), b1_link_y, 10, 16, (4, 8))

    # Input ladder under the array: Cin down the west with b1 on its top plates, Cp east of it
    cin = mim_array(top, CIN_SIZE, CIN_UNITS, B1_TRUNK[1] - 1.0, LADDER_TOP)
    box(top, TOPMETAL1, B1_TRUNK[0], cin[0][1].top - 2.0, B1_TRUNK[1] + 4.0, b1_link_y + 3.5)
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

    # Join vcc from Rfeed and R_LD to its pin, and drop its Metal4 strap to the route from the DAC
    feed_top = ends[RFEED][1]
    box(top, METAL1, rld_west, feed_top - 0.15, rfeed_x + 0.48, feed_top + 0.15)
    box(top, METAL1, rld_west, feed_top - 0.15, rld_west + 0.53, north - 0.5)
    via(top, METAL1, METAL3, rld_west + 0.28, north - 1.2, 2, 2)
    north_pin('vcc', METAL3, stage_x + 2.5, stage_x + 4.5, north - PIN_DEPTH)
    vcc_strap = (stage_x + 2.6, stage_x + 4.4)
    box(top, METAL4, vcc_strap[0], VCC_ROUTE[0], vcc_strap[1], north - 1.0)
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
    box(top, METAL5, cby[1][0].right - 1.0, bleed_foot - 0.6, bleed_x + 1.1,
        max(bleed_foot + 0.4, cby[1][0].bottom + 5.0))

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

    return SimpleNamespace(pins=pins, north=north, rows=rows, row_taps=tap_rows[1:], qb_xs=qb_xs,
                           west_frame=west_frame, east_frame=east_frame, b1_trunk=B1_TRUNK, b1_link_y=b1_link_y,
                           stack_route=stack_route, stack_end=stage_x - 1.0, vcc_route=VCC_ROUTE,
                           vcc_strap=vcc_strap, cin=cin, c2_top=c2_top)


def draw_decoupling(top, left, top_edge):
    # Place the supply decoupling across a row from its top-left corner
    return mim_array(top, CDEC_SIZE, CDEC_UNITS, left, top_edge, across=True)
