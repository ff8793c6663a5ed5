# Bias mirror layout
from types import SimpleNamespace

from drawing import BASE_Y, COLLECTOR_Y, METAL1, METAL2, METAL3, METAL4, box, heads, place, resistor, via

# R_EB size, width and length (um), from netlist/lna_mirror.sp
REB = (7.8, 0.5)

# Buses and R_EB, from the row's centre line
BIAS_BUS = (2.85, 3.25)
BASE_BUS = (-3.5, -3.1)
REB_Y = 4.69

# Trunks west of the array, on the DAC side
BIAS_TRUNK = (-14.6, -14.0)
BASE_TRUNK = (-13.6, -13.0)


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
            box(top, METAL2, x - 0.35, y + BASE_BUS[1], x + 0.35, y + BASE_Y + 0.1)
            stub = x + 1.8
            reb_y = y + REB_Y
            box(top, METAL2, x + 0.8, y - 0.3, stub + 0.2, y + 0.3)
            box(top, METAL2, stub - 0.2, y - 0.3, stub + 0.2, reb_y + reb_heads[0].top)
            place(top, reb, stub - REB[0] / 2, reb_y)
            via(top, METAL1, METAL2, stub, reb_y + reb_heads[0].center().y)
            box(top, METAL1, stub - 3.0, reb_y + reb_heads[1].bottom, stub + 3.0, tap_y + 0.38)
            via(top, METAL1, METAL4, stub, tap_y - 0.15, 2, 2)

        # Draw the bias and base buses along the row
        box(top, METAL4, BIAS_TRUNK[0], y + BIAS_BUS[0], qb_xs[-1] + 0.35, y + BIAS_BUS[1])
        box(top, METAL2, BASE_TRUNK[0], y + BASE_BUS[0], qb_xs[-1] + 0.35, y + BASE_BUS[1])

    # Draw the trunks that join the rows
    north_row = array.rows[-1]
    box(top, METAL4, BIAS_TRUNK[0], BIAS_BUS[0], BIAS_TRUNK[1], north_row + BIAS_BUS[1])
    box(top, METAL2, BASE_TRUNK[0], BASE_BUS[0], BASE_TRUNK[1], north_row + BASE_BUS[1])
    return SimpleNamespace(bias_trunk=BIAS_TRUNK, base_trunk=BASE_TRUNK, base_foot=BASE_BUS[0])
