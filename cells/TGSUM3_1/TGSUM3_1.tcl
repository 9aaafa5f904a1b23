# TGSUM3_1 generator: X = A ^ B ^ C, two transmission-gate multiplexer parts of layout/tgmux.tcl.
#
# The first part turns B into b_n and b_buf and selects between them by A, so
# that its output is p = A ^ B.  The second does the same with C, selected
# by p, and its output is X.  In both parts A1's inverter takes a0_n, and p
# crosses from the first part's output to the second part's select pad on a
# met1 jumper along the pins' lower track, past the C pin, which therefore
# reaches one track higher.

set tracks [dict get $T pin_tracks]
set li [expr {[template::value $template::rules li_width] / 2.0}]
set part [expr {$tgmux::sites * [dict get $T site_width]}]

draw::begin TGSUM3_1 [expr {2 * $tgmux::sites}] logic
set first [tgmux::draw {A0 B A1 b_n S A X p a0_n b_n a1_n b_buf s_n a_n m m1} 1]
draw::at $part {
    set second [tgmux::draw {A0 C A1 c_n S p X X a0_n c_n a1_n c_buf s_n p_n m m2} 1 1]
}

# p: a label on the first part's output wire, and the jumper to the second
# part's select pad
set p_wire [dict get $first x_out]
draw::net_label p locali [expr {$p_wire - $li}] [expr {[lindex $tracks 0] - $li}] \
    [expr {$p_wire + $li}] [expr {[lindex $tracks end] + $li}]
draw::jumper [lindex $tracks 1] $p_wire [expr {$part + [dict get $second pad_s]}]
draw::rail_pins
