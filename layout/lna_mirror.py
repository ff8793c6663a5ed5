# Bias mirror layout
from types import SimpleNamespace

from drawing import (BASE_Y, COLLECTOR_Y, METAL1, METAL2, METAL3, METAL4, METAL5, box, centre, heads, place, resistor,
                     via)

# Resistor sizes, width and length (um), from netlist/lna_mirror.sp
REB = (12.8, 0.5)
RB1 = (1.0, 10.0)

# Bias bus, base drop and R_EB, from the row's centre line
BIAS_BUS = (2.85, 3.25)
BASE_DROP = -2.95
REB_Y = 4.69

# Bias trunk west of the array, with R_B1 between it and the lg trunk. Base runs down each
# Q_B column on Metal5 and joins under the array, away from the lg straps.
BIAS_TRUNK = (-14.6, -14.0)
BASE_JOIN = -7.0
RB1_PLACE = (-16.5, 4.0)


def draw_mirror(top, array):
    reb = resistor(REB)
    reb_heads = heads(reb)
    qb_xs = array.qb_xs
    for y, tap_y in zip(array.rows, array.row_taps):
        # Take each Q_B collector to the bias bus, its base to the base bus and its emitter to its R_EB
        for x in qb_xs:
            via(top, METAL1, METAL2, x, y + COLLECTOR_Y, 2, 1)
            box(top, METAL2, x - 0.35, y + COLLECTOR_Y - 0.1, x + 0.35, y + 3.2)
            via(top, METAL2, METAL4, x, y + 3.05, 2, 1)
            box(top, METAL3, x - 0.35, y + 2.9, x + 0.35, y + 3.2)
            via(top, METAL1, METAL2, x, y + BASE_Y, 2, 1)
            box(top, METAL2, x - 0.35, y + BASE_DROP - 0.3, x + 0.35, y + BASE_Y + 0.1)
            via(top, METAL2, METAL5, x, y + BASE_DROP, 2, 2)
            stub = x + 1.8
            reb_y = y + REB_Y
            box(top, METAL2, x + 0.8, y - 0.3, stub + 0.2, y + 0.3)
            box(top, METAL2, stub - 0.2, y - 0.3, stub + 0.2, reb_y + reb_heads[0].top)
            place(top, reb, stub - REB[0] / 2, reb_y)
            via(top, METAL1, METAL2, stub, reb_y + reb_heads[0].center().y)
            box(top, METAL1, stub - 3.0, reb_y + reb_heads[1].bottom, stub + 3.0, tap_y + 0.38)
            via(top, METAL1, METAL4, stub, tap_y - 0.15, 2, 2)

        # Draw the bias bus along the row
        box(top, METAL4, BIAS_TRUNK[0], y + BIAS_BUS[0], qb_xs[-1] + 0.35, y + BIAS_BUS[1])

    # Draw the bias trunk that joins the rows, and the base drops down the Q_B columns to their join
    north_row = array.rows[-1]
    box(top, METAL4, BIAS_TRUNK[0], BIAS_BUS[0], BIAS_TRUNK[1], north_row + BIAS_BUS[1])
    for x in qb_xs:
        box(top, METAL5, x - 0.4, BASE_JOIN - 0.4, x + 0.4, north_row + BASE_DROP + 0.4)
    box(top, METAL5, qb_xs[0] - 0.4, BASE_JOIN - 0.4, qb_xs[-1] + 0.4, BASE_JOIN + 0.4)

    # Feed lg from the bias trunk through R_B1, its head on Metal1 under both trunks to the lg trunk
    rb1 = resistor(RB1)
    x, y = RB1_PLACE
    place(top, rb1, x, y)
    foot, head = (y + end.center().y for end in heads(rb1))
    box(top, METAL1, x + 0.02, foot - 0.15, BIAS_TRUNK[1], foot + 0.15)
    via(top, METAL1, METAL4, centre(BIAS_TRUNK) - 0.1, foot, 2, 2)
    lg_x = centre(array.lg_trunk)
    box(top, METAL1, x + 0.02, head - 0.15, lg_x + 0.3, head + 0.15)
    via(top, METAL1, METAL3, lg_x, head, 2, 2)
    return SimpleNamespace(bias_trunk=BIAS_TRUNK, bias_foot=BIAS_BUS[0], base_drop=(qb_xs[0], BASE_JOIN))
