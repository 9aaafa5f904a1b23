# FILL_1 generator: rails, wells, implant bands and hvtp, one site wide.

draw::begin FILL_1 1 fill
draw::rail_pins
