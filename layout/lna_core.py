# LNA core layout
import os
import sys

from drawing import METAL2, METAL3, METAL4, METAL5, PIN_DEPTH, TOPMETAL1, box, centre, db, layout, place, via
import lna_amp
import lna_dac
import lna_mirror

# Port text datatype
PORT_TEXT = 25

# Floorplan. The amplifier is drawn from the array's first unit. The DAC sits
# under Cp, the array and Cg with its bias riser on the mirror's bias trunk.
# The decoupling column stands east of it under the gnd spine, past a lane for
# base, and the iref and trim lines drop to the south edge between Cin's
# column and the DAC.
DAC_TOP = -21.0
LANE_GAP = 6.0
PIN_PITCH = 0.8

# Draw the amplifier and the mirror in the top cell
top = layout.create_cell('lna_core')
amp = lna_amp.draw_amp(top)
mirror = lna_mirror.draw_mirror(top, amp)
pins = dict(amp.pins)

# Place the DAC with its bias riser under the bias trunk
dac = layout.create_cell('trim_dac')
dac_pins = lna_dac.draw_dac(dac)
dac_box = dac.dbbox()
dx = centre(mirror.bias_trunk) - centre(dac_pins['bias'][1][0::2])
dy = DAC_TOP - dac_box.top
place(top, dac, dx, dy)
for name, (layer, (left, bottom, right, upper)) in dac_pins.items():
    dac_pins[name] = (layer, (left + dx, bottom + dy, right + dx, upper + dy))
dac_east = dac_box.right + dx
if dx < amp.input_east + 5 * PIN_PITCH + 1.0:
    sys.exit('the DAC leaves no lane beside Cin')


def pin_y(name):
    return centre(dac_pins[name][1][1::2])


# Extend the bias trunk down to the DAC's riser
box(top, METAL4, mirror.bias_trunk[0], dac_pins['bias'][1][1], mirror.bias_trunk[1], mirror.bias_foot + 0.4)

# Take base up a lane east of the DAC, west on Metal4 over the DAC's fold gates, clear of the vcc tap on
# its well tie, and up to the mirror's base join
lane = dac_east + 1.5
y = pin_y('base')
route_y = pin_y('vcc') - 1.2
box(top, METAL2, dac_east - 0.5, y - 0.15, lane + 0.3, y + 0.15)
via(top, METAL2, METAL3, lane, y)
box(top, METAL3, lane - 0.25, y - 0.3, lane + 0.25, route_y + 0.3)
via(top, METAL3, METAL4, lane, route_y)
base_x, base_y = mirror.base_drop
box(top, METAL4, base_x - 0.3, route_y - 0.15, lane + 0.3, route_y + 0.15)
via(top, METAL4, METAL5, base_x, route_y, 2, 1)
box(top, METAL5, base_x - 0.4, route_y - 0.3, base_x + 0.4, base_y)

# Put the supply decoupling east of the DAC and of the gby strap, under Cby and the spine, whose Metal5 joins
# its bottom plate. Its top plates are vcc on TopMetal1, so they must stay east of the gnd pin and gby, which
# come down on TopMetal1 to the spine and to Cby's plate.
gby_east = amp.pins['gby'][1][2]
cdec = lna_amp.draw_decoupling(top, max(dac_east, gby_east) + LANE_GAP, amp.cby_bottom - 0.8)
plate, upper = cdec[0]
if plate.right > amp.stack_lane - 1.0 or plate.top < amp.spine[1]:
    sys.exit('the decoupling misses the spine or runs into the stack lane')

# Run stack east under the decoupling to the stack lane
y = pin_y('stack')
box(top, METAL4, dac_east - 0.5, y - 0.25, amp.stack_lane + 0.35, y + 0.25)
via(top, METAL3, METAL4, amp.stack_lane, y, 1, 2)
box(top, METAL3, amp.stack_lane - 0.3, y - 0.5, amp.stack_lane + 0.3, amp.stack_bar_y)

# Bridge the DAC's gnd from cbias's bottom plate to the decoupling's
cbias = dac_pins['cbias'][1]
y = centre(cbias[1::2])
box(top, METAL5, cbias[2] - 1.0, y - 1.0, plate.left + 1.0, y + 1.0)

# Take vcc from the east end of the DAC's well-tie rail to the decoupling's top plates on TopMetal1,
# and on from there to R_LD's foot
layer, (x1, y1, x2, y2) = dac_pins['vcc']
vcc_y = (y1 + y2) / 2
rail_end = x2 - 1.5
via(top, METAL2, TOPMETAL1, rail_end, vcc_y, 2, 2, (2, 1))
box(top, TOPMETAL1, rail_end - 1.0, vcc_y - 0.8, upper.left + 2.0, vcc_y + 1.0)
foot_x, foot_y = amp.rld_foot
box(top, TOPMETAL1, upper.right - 2.0, foot_y - 3.0, foot_x + 2.0, foot_y + 1.0)

# Drop iref and the trim lines to the south edge in the lane beside Cin, and vcc from the lower decoupling unit
south = min(dac_box.bottom + dy, cdec[-1][0].bottom)
lower = cdec[-1][1]
box(top, TOPMETAL1, lower.center().x - 5.0, south, lower.center().x + 5.0, lower.bottom + 2.0)
pins['vcc'] = (TOPMETAL1, (lower.center().x - 5.0, south, lower.center().x + 5.0, south + PIN_DEPTH))
for k, name in enumerate(('iref', 'trim3', 'trim2', 'trim1', 'trim0')):
    x = amp.input_east + 1.0 + k * PIN_PITCH
    y = pin_y(name)
    box(top, METAL4, x - 0.2, y - 0.15, dx + 0.5, y + 0.15)
    via(top, METAL3, METAL4, x, y)
    box(top, METAL3, x - 0.15, south, x + 0.15, y + 0.2)
    pins[name] = (METAL3, (x - 0.15, south, x + 0.15, south + PIN_DEPTH))

# Label every port on its metal, in the top cell
for name, (layer, (x1, y1, x2, y2)) in sorted(pins.items()):
    top.shapes(layout.layer(layer, PORT_TEXT)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))
    print(f'pin {name:6s} layer {layer:3d} ({x1:.2f}, {y1:.2f}, {x2:.2f}, {y2:.2f})')

os.makedirs('build/gds', exist_ok=True)
layout.write('build/gds/lna_core.gds')
core = top.dbbox()
print(f'wrote build/gds/lna_core.gds, core {core.width():.2f} x {core.height():.2f} um '
      f'({core.left:.2f}, {core.bottom:.2f}) to ({core.right:.2f}, {core.top:.2f})')
