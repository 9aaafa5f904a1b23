# TGMUX2_1 generator: X = S ? A1 : A0, the transmission-gate multiplexer part of layout/tgmux.tcl.

draw::begin TGMUX2_1 $tgmux::sites logic
tgmux::draw {A0 A0 A1 A1 S S X X a0_n a0_n a1_n a1_n s_n s_n m m}
draw::rail_pins
