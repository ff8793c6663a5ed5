# LNA core layout
import os
import sys

from drawing import (METAL1, METAL2, METAL3, METAL4, METAL5, MIM_GAP, PIN_DEPTH, TOPMETAL1, box, centre, db, hwire,
                     layout, place, via)
import lna_amp
import lna_dac
import lna_mirror

# Port text datatype
PORT_TEXT = 25

# Floorplan. The amplifier is drawn from the array's first unit. The DAC sits
# west of the array, with the mirror's trunks, the stack riser and the b1 trunk between.
DAC_EAST = -17.0
DAC_GND_Y = -6.0
STACK_RISER = (-15.6, -15.0)

# Draw the amplifier and the mirror in the top cell
top = layout.create_cell('lna_core')
amp = lna_amp.draw_amp(top)
mirror = lna_mirror.draw_mirror(top, amp)
pins = dict(amp.pins)
north = amp.north

# Run stack along the north edge from the riser to the amplifier's stack bar
box(top, METAL2, STACK_RISER[0], amp.stack_route[0], amp.stack_end, amp.stack_route[1])

# Place the DAC west of the amplifier, its top on the north edge
dac = layout.create_cell('trim_dac')
dac_pins = lna_dac.draw_dac(dac)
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
box(top, METAL2, DAC_EAST - 0.5, y - 0.6, mirror.bias_trunk[0] + 0.4, y + 0.6)
via(top, METAL2, METAL4, centre(mirror.bias_trunk), y, 2, 2)

# Join base across, then up the base trunk to the array's bottom row
y = pin_y('base')
box(top, METAL2, DAC_EAST - 0.5, y - 0.15, mirror.base_trunk[1], y + 0.15)
box(top, METAL2, mirror.base_trunk[0], y - 0.15, mirror.base_trunk[1], mirror.base_foot + 0.2)

# Join b1 from R_B1's head across to the b1 trunk, narrow below the via field,
# because it carries only the base current and each um adds to b1's load
y = pin_y('b1')
b1_x = centre(amp.b1_trunk)
box(top, METAL1, DAC_EAST - 0.5, y - 0.15, b1_x + 0.3, y + 0.15)
via(top, METAL1, METAL3, b1_x, y, 2, 2)
box(top, METAL3, b1_x - 0.4, y - 0.5, b1_x + 0.4, amp.b1_link_y)

# Run stack up the riser west of the trunks to the route along the north edge
y = pin_y('stack')
riser = centre(STACK_RISER)
box(top, METAL4, DAC_EAST - 0.5, y - 0.25, riser + 0.1, y + 0.25)
via(top, METAL3, METAL4, riser, y, 1, 2)
box(top, METAL3, STACK_RISER[0], y - 0.35, STACK_RISER[1], centre(amp.stack_route) + 0.25)
via(top, METAL2, METAL3, riser, centre(amp.stack_route))

# Run the DAC's gnd from cbias's bottom plate to the gnd sheet's foot, on Metal5
# across the trunks and on a Metal4 strap of its own under the array, to keep
# the DAC's current out of the ties that carry the R_EB currents
cbias = dac_pins['cbias'][1]
if not cbias[1] + 2.0 < DAC_GND_Y < cbias[3] - 2.0:
    sys.exit('the DAC gnd strap misses cbias')
west_frame, east_frame = amp.west_frame, amp.east_frame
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
box(top, METAL4, rail_end - 0.35, amp.vcc_route[0], rail_end + 0.35, vcc_y + 0.3)
box(top, METAL4, rail_end - 0.35, amp.vcc_route[0], amp.vcc_strap[1], amp.vcc_route[1])
via(top, METAL2, TOPMETAL1, x1 + 3.0, vcc_y - 0.3, 2, 2, (2, 1))

# Put the supply decoupling under the DAC, vcc down the west edge and gnd from cgate's bottom plate
cdec = lna_amp.draw_decoupling(top, dx, dac_box.bottom + dy - MIM_GAP)
box(top, TOPMETAL1, x1 + 2.18, cdec[0][1].top - 2.0, x1 + 5.0, vcc_y + 0.52)
cgate = dac_pins['cgate'][1]
tab = [(max(plate.left, cgate[0]) + 1.0, min(plate.right, cgate[2]) - 1.0) for plate, _ in cdec
       if plate.right > cgate[0] + 4.0]
box(top, METAL5, tab[0][0], cdec[0][0].top - 1.0, tab[0][1], cgate[1] + 1.0)

# Bring lg and rfin down to the south edge, next to each other
south = top.dbbox().bottom
cin = amp.cin
lg_strap = (cin[-1][0].right - 6.0, cin[-1][0].right)
box(top, METAL5, lg_strap[0], south, lg_strap[1], cin[-1][0].bottom + 1.0)
pins['lg'] = (METAL5, (lg_strap[0], south, lg_strap[1], south + PIN_DEPTH))
rfin_x = amp.c2_top.center().x
box(top, TOPMETAL1, rfin_x - 3.0, south, rfin_x + 3.0, amp.c2_top.bottom + 2.0)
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
