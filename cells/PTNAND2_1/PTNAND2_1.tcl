# PTNAND2_1 generator: Y = !(A & B), a pass network with a level restorer.
#
# From left to right the n row holds one strip (a_n, MNA, MLOW, x, MPASS, B)
# and the output nfet MNY, and the p row holds MPA over MNA, the restorer
# MREST and MPY over MNY.  Pads sit in the mid-row channel, A's gates join
# through a second poly lane under the raised pfets, and x crosses to MPY's
# pad on one met1 jumper, because the restorer's loop (MPY drives Y, which
# gates MREST, whose drain is x, which gates MPY) cannot close on li1 alone.

set rules $template::rules
set vertical [dict get $T vertical]
set height [dict get $T height]
set li [expr {[template::value $rules li_width] / 2.0}]
set li_space [template::value $rules li_spacing]
set li_end [template::value $rules li_licon_end]
set licon [template::value $rules licon_size]
set half_gate [expr {[dict get $T gate_length] / 2.0}]
set poly_space [template::value $rules poly_spacing]
set poly_to_diff [template::value $rules poly_to_diff]
set offset [draw::contact_offset]
set diff_end [dict get $T contacts strip_end]
lassign [draw::pad_half] pad_width pad_height

set sites 8
set width [expr {$sites * [dict get $T site_width]}]
draw::begin PTNAND2_1 $sites logic

# Schematic widths are the minimum and the shared column's limits.  The
# narrow pfets sit against the top so that a second poly lane and an li1
# lane pass under them, and MNA sits on the bottom.
set n_bottom [dict get $vertical ndiff_bottom]
set n_top [dict get $vertical ndiff_top]
set p_bottom [dict get $vertical pdiff_bottom]
set p_top [dict get $vertical pdiff_top]
set wn_inner [template::value $rules fet_min_width]
set wn [dict get $T columns shared nfet_max]
set wp_inner $wn_inner
set wp_output [dict get $T columns shared pfet_max]
set y_inner_n [expr {$n_bottom + $wn_inner / 2.0}]
set yn [expr {$n_bottom + $wn / 2.0}]
set y_high_p [expr {$p_top - $wp_inner / 2.0}]
set y_output_p [expr {$p_bottom + $wp_output / 2.0}]
set n_li_bottom [expr {$yn - $licon / 2.0 - $li_end}]
set n_li_top [expr {$yn + $licon / 2.0 + $li_end}]
set inner_li_bottom [expr {$y_inner_n - $licon / 2.0 - $li_end}]
set p_li_bottom [expr {$y_high_p - $licon / 2.0 - $li_end}]
set p_li_top [expr {$y_high_p + $licon / 2.0 + $li_end}]

# Channel levels, with the pads lowest
set pad_y [expr {$n_top + [template::value $rules polycon_to_ndiff] + $licon / 2.0}]
set pad_li_bottom [expr {$pad_y - $licon / 2.0 - $li_end}]
set pad_li_top [expr {$pad_y + $licon / 2.0 + $li_end}]
set lane_top [expr {$p_li_bottom - $li_space}]
set lane_bottom [expr {$lane_top - 2.0 * $li}]
set poly_lane_bottom [expr {$pad_y + $pad_height + $poly_space}]
set poly_lane_top [expr {$poly_lane_bottom + [dict get $T gate_length]}]
set jumper_y [lindex [dict get $T pin_tracks] 2]

# Columns, left to right.  A's pin and pad take the left edge as in INV_1.
# The a_n contacts keep li1 spacing to the pin, and a_n's wire keeps it to
# the wider pad beside it.
set pin_a [draw::track 0]
set contact_a [expr {[dict get $T polycon_edge_gap] + $li}]
set a_right [expr {$contact_a + $li}]
set a_n_wire [expr {$a_right + $li_space}]
set a_n [expr {max($pin_a + $li + $li_space + $li, $a_n_wire + 3.0 * $li + $li_space - 2.0 * $offset)}]
set gate_na [expr {$a_n + $offset}]
set source_na [expr {$gate_na + $offset}]

# MNA's source reaches MLOW's ground contact through the diffusion, and
# MLOW's wider diffusion starts the poly.4 space past MNA's gate.
set gate_low [expr {$gate_na + $half_gate + $poly_to_diff + $diff_end + $offset}]
set ground_low [expr {$gate_low - $offset}]
set x_n [expr {$gate_low + $offset}]
set gate_pass [expr {$x_n + $offset}]
set b_n [expr {$gate_pass + $offset}]
set pad_low [expr {$gate_na + $half_gate + $poly_space + $pad_width}]
set x_riser [expr {$pad_low + $li + $li_space}]

# Output inverter against the right edge, Y on its left
set source_y [expr {$width - [dict get $T cell_diff_gap] - $diff_end}]
set gate_y [expr {$source_y - $offset}]
set y_n [expr {$gate_y - $offset}]

# The Y and B pins reach the li1 track at or right of their contacts
set site [dict get $T site_width]
set y_track [draw::track [expr {round(($y_n - $pin_a) / $site)}]]
set y_right [expr {max($y_track, $y_n) + $li}]
set b_right [expr {[draw::track [expr {int(ceil(($b_n - $pin_a) / $site))}]] + $li}]
set pad_x [expr {$y_right + $li_space + $li}]
set pad_rest [expr {$gate_y - $half_gate - $poly_space - $pad_width}]

# MREST's gate keeps the poly spacing to A's poly lane
set gate_rest [expr {$gate_pass + 2.0 * $half_gate + $poly_space}]
set x_p [expr {$gate_rest - $offset}]
set vpwr_rest [expr {$gate_rest + $offset}]

# n row
draw::fet nfet_01v8 $wn_inner $gate_na $y_inner_n $licon
draw::drop_contact ndiff $source_na $n_bottom [expr {$n_bottom + $wn_inner}]
draw::fet nfet_01v8 $wn $gate_low $yn $licon
draw::fet nfet_01v8 $wn $gate_pass $yn $licon
draw::fet nfet_01v8 $wn $gate_y $yn $licon

# p row
draw::fet pfet_01v8_hvt $wp_inner $gate_na $y_high_p $licon
draw::fet pfet_01v8_hvt $wp_inner $gate_rest $y_high_p $licon
set output_li_bottom [expr {$jumper_y + $li + $li_space}]
set output_contact [expr {2.0 * ($y_output_p - $li_end - $output_li_bottom)}]
draw::fet pfet_01v8_hvt $wp_output $gate_y $y_output_p $output_contact

# A: MNA and MPA share a gate, its pad sits at the edge, and a poly lane
# above MLOW's pad carries A on to MPASS.
draw::rect poly [expr {$gate_na - $half_gate}] [expr {$n_bottom + $wn_inner}] \
    [expr {$gate_na + $half_gate}] [expr {$p_top - $wp_inner}]
draw::poly_contact $contact_a $pad_y
draw::rect poly $contact_a [expr {$pad_y - $half_gate}] $gate_na [expr {$pad_y + $half_gate}]
draw::rect poly [expr {$gate_pass - $half_gate}] $n_top [expr {$gate_pass + $half_gate}] $poly_lane_top
draw::rect poly [expr {$gate_na - $half_gate}] $poly_lane_bottom [expr {$gate_pass + $half_gate}] $poly_lane_top

# a_n: MLOW's pad, and a wire from it to both inverter drains
draw::rect poly [expr {$gate_low - $half_gate}] $n_top [expr {$gate_low + $half_gate}] $pad_y
draw::poly_contact $pad_low $pad_y
draw::rect locali $a_n_wire $inner_li_bottom [expr {$a_n_wire + 2.0 * $li}] $p_li_top
draw::rect locali $a_n_wire $pad_li_bottom [expr {$pad_low + $li}] $pad_li_top

# Y: MREST's pad joins the output drains, which meet in one wire
draw::rect poly [expr {$gate_rest - $half_gate}] [expr {$pad_y - $half_gate}] \
    [expr {$gate_rest + $half_gate}] [expr {$p_top - $wp_inner}]
draw::rect poly [expr {$gate_rest - $half_gate}] [expr {$pad_y - $half_gate}] $pad_rest [expr {$pad_y + $half_gate}]
draw::poly_contact $pad_rest $pad_y
set y_wire [expr {$y_n - $li}]
draw::rect locali [expr {$pad_rest - $li}] $pad_li_bottom $y_wire $pad_li_top

# x: a riser from the shared drain to the li1 lane, on to MREST's drain,
# and the jumper to MPY's and MNY's pad beyond the Y wire
draw::rect poly [expr {$gate_y - $half_gate}] $n_top [expr {$gate_y + $half_gate}] $p_bottom
draw::poly_contact $pad_x $pad_y
draw::rect locali $x_riser $n_li_bottom [expr {$x_riser + 2.0 * $li}] $lane_top
draw::rect locali $x_riser $lane_bottom [expr {$x_p + $li}] $lane_top
draw::rect locali [expr {$x_p - $li}] $lane_bottom [expr {$x_p + $li}] $p_li_bottom
draw::rect locali [expr {$pad_x - $li}] $pad_li_bottom [expr {$pad_x + $li}] [expr {$jumper_y + $li}]
draw::jumper $jumper_y [expr {$x_riser + $li}] $pad_x

# Supply contacts to the rails
foreach x [list $ground_low $source_y] {
    draw::rect locali [expr {$x - $li}] 0 [expr {$x + $li}] $n_li_top
}
foreach {x bottom} [list $source_na $p_li_bottom $vpwr_rest $p_li_bottom $source_y $output_li_bottom] {
    draw::rect locali [expr {$x - $li}] $bottom [expr {$x + $li}] $height
}

# Labels and pins.  Each label crosses the midline, because a label wholly
# inside one half would leave the body pin there without its port.
set tracks [dict get $T pin_tracks]
set low [expr {[lindex $tracks 0] - $li}]
set high [expr {[lindex $tracks end] + $li}]
set output_li_top [expr {$y_output_p + $output_contact / 2.0 + $li_end}]
draw::net_label a_n locali $a_n_wire $pad_li_bottom [expr {$a_n_wire + 2.0 * $li}] $lane_top
draw::net_label x locali $x_riser $pad_li_bottom [expr {$x_riser + 2.0 * $li}] $lane_top
draw::rect locali [expr {$pin_a - $li}] $pad_li_bottom $a_right $pad_li_top
draw::pin A locali [expr {$pin_a - $li}] $low [expr {$pin_a + $li}] $high
draw::pin B locali [expr {$b_n - $li}] $n_li_bottom $b_right [expr {$lane_bottom - $li_space}]
draw::pin Y locali [expr {min($y_wire, $y_track - $li)}] $n_li_bottom $y_right $output_li_top
draw::rail_pins
