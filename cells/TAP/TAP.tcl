# TAP generator: a ptap under VGND and an ntap under VPWR, one site wide.
# The implant bands are swapped (psdm below, nsdm above) and no hvtp is drawn.

draw::begin TAP 1 tap
set centre [expr {[dict get $T site_width] / 2.0}]
draw::tap psd $centre
draw::tap nsd $centre
draw::rail_pins
