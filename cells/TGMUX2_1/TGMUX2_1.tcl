# TGMUX2_1 generator: X = S ? A1 : A0, two transmission gates and a static output stage.
#
# From left to right the cell holds the inner inverter (MNS over MPS), the
# transmission gates as one crossed pair (A0, MN0 over MP0, m, MN1 over MP1,
# A1) and the output stage (X, MNX over MPX, the shared rail contacts, MNM
# over MPM, m_n).  In the pair S runs on poly from MP0's gate down to MN1's
# and on to the inverter's gate, and s_n leaves it on two lanes, one beside
# each diffusion, to pads at either end.  The A0, m and A1 wires wall in the
# pair, so s_n and m cross them on met1 jumpers.

set rules $template::rules
set vertical [dict get $T vertical]
set height [dict get $T height]
set site [dict get $T site_width]
set li [expr {[template::value $rules li_width] / 2.0}]
set li_space [template::value $rules li_spacing]
set li_end [template::value $rules li_licon_end]
set licon [template::value $rules licon_size]
set half_gate [expr {[dict get $T gate_length] / 2.0}]
set lane [template::value $rules poly_width]
set poly_space [template::value $rules poly_spacing]
set poly_to_diff [template::value $rules poly_to_diff]
set offset [draw::contact_offset]
set diff_end [expr {$licon / 2.0 + [template::value $rules licon_diff_end]}]
set strip_gap [expr {2.0 * $diff_end + [template::value $rules diff_spacing]}]
lassign [draw::pad_half] pad_width pad_height

set sites 9
set width [expr {$sites * $site}]
draw::begin TGMUX2_1 $sites logic

# Schematic widths are the minimum and, for the output inverter, the shared
# column's limits.  Minimum nfets sit on the bottom and minimum pfets against
# the top, which leaves the crossed pair room for three poly lanes.
set n_bottom [dict get $vertical ndiff_bottom]
set p_bottom [dict get $vertical pdiff_bottom]
set p_top [dict get $vertical pdiff_top]
set wn_inner [template::value $rules fet_min_width]
set wp_inner $wn_inner
set wn [dict get $T columns shared nfet_max]
set wp [dict get $T columns shared pfet_max]
set y_inner_n [expr {$n_bottom + $wn_inner / 2.0}]
set y_inner_p [expr {$p_top - $wp_inner / 2.0}]
set yn [expr {$n_bottom + $wn / 2.0}]
set yp [expr {$p_bottom + $wp / 2.0}]
set inner_n_top [expr {$n_bottom + $wn_inner}]
set inner_p_bottom [expr {$p_top - $wp_inner}]
set n_top [expr {$n_bottom + $wn}]
set li_low [dict get $T li_rail_limit]
set li_high [expr {$height - $li_low}]

# Pads sit at INV_1's level in the channel, clear of the output nfet.  The
# jumpers take the two tracks across it, m the lower and s_n the upper.
set pad_y [expr {[dict get $vertical ndiff_top] + [template::value $rules polycon_to_ndiff] + $licon / 2.0}]
set pad_bottom [expr {$pad_y - $pad_height}]
set pad_top [expr {$pad_y + $pad_height}]
set pad_li_bottom [expr {$pad_y - $licon / 2.0 - $li_end}]
set pad_li_top [expr {$pad_y + $licon / 2.0 + $li_end}]
set tracks [dict get $T pin_tracks]
set m_track [lindex $tracks 1]
set s_n_track [lindex $tracks 2]

# Poly lanes of the pair.  s_n joins its near pad from below and leaves
# MP1 along the p diffusion.  S runs between them, and over the near pad to
# the inverter.
set s_n_low_top $pad_bottom
set s_n_low_bottom [expr {$s_n_low_top - $lane}]
set s_n_high_top [expr {$inner_p_bottom - $poly_to_diff}]
set s_n_high_bottom [expr {$s_n_high_top - $lane}]
set s_top [expr {$s_n_high_bottom - $poly_space}]
set s_bottom [expr {$s_top - $lane}]
set s_over_bottom [expr {$pad_top + $poly_space}]
set s_over_top [expr {$s_over_bottom + $lane}]

# Inner inverter against the left edge, with S's pad in front of it as in
# INV_1 and s_n on its right.
set rail_inner [expr {[dict get $T cell_diff_gap] + $diff_end}]
set gate_s [expr {$rail_inner + $offset}]
set s_n [expr {$gate_s + $offset}]
set pin_s [draw::track 0]
set pad_s [expr {[dict get $T polycon_edge_gap] + $li}]

# The near s_n pad keeps the poly spacing to the inverter's gate, and its
# li1 joins the s_n wire beside it.
set pad_s_n [expr {$gate_s + $half_gate + $poly_space + $pad_width}]

# Crossed pair, one strip gap to the right
set a0 [expr {$s_n + $strip_gap}]
set gate_0 [expr {$a0 + $offset}]
set m [expr {$gate_0 + $offset}]
set gate_1 [expr {$m + $offset}]
set a1 [expr {$gate_1 + $offset}]

# The A1 wire steps towards m round the far s_n pad, and X follows that pad.
set a1_step [expr {$m + $li + $li_space}]
set pad_s_n_far [expr {$a1_step + 2.0 * $li + $li_space + $li}]
set x_out [expr {max($a1 + $strip_gap, $pad_s_n_far + 2.0 * $li + $li_space)}]
set gate_x [expr {$x_out + $offset}]
set rail_x [expr {$gate_x + $offset}]

# Output stage.  m_n's pad keeps li1 spacing to the X wire, because its li1
# rises past MPX's drain, and m's pad keeps the poly spacing to it.  m_n
# takes the right edge and steps clear of m's pad.
set pad_m_n [expr {$x_out + 2.0 * $li + $li_space}]
set pad_m [expr {$pad_m_n + 2.0 * $pad_width + $poly_space}]
set m_n [expr {$width - [dict get $T cell_diff_gap] - $diff_end}]
set gate_m [expr {$m_n - $offset}]
set rail_m [expr {$gate_m - $offset}]
set m_n_left [expr {max($m_n - $li, $pad_m + $li + $li_space)}]

# Pins reach the li1 track at or left of their wires
set a0_track [draw::track [expr {int(floor(($a0 - $pin_s) / $site))}]]
set a1_track [draw::track [expr {int(floor(($a1 - $pin_s) / $site))}]]
set x_track [draw::track [expr {int(floor(($x_out - $pin_s) / $site))}]]

# n row
draw::fet nfet_01v8 $wn_inner $gate_s $y_inner_n [draw::contact_height n $y_inner_n]
draw::fet nfet_01v8 $wn_inner $gate_0 $y_inner_n [draw::contact_height n $y_inner_n]
draw::fet nfet_01v8 $wn_inner $gate_1 $y_inner_n [draw::contact_height n $y_inner_n]
set output_n_contact [expr {2.0 * ($pad_li_bottom - $li_space - $li_end - $yn)}]
draw::fet nfet_01v8 $wn $gate_x $yn $output_n_contact
draw::fet nfet_01v8 $wn_inner $gate_m $y_inner_n $licon

# p row
draw::fet pfet_01v8_hvt $wp_inner $gate_s $y_inner_p [draw::contact_height p $y_inner_p]
draw::fet pfet_01v8_hvt $wp_inner $gate_0 $y_inner_p [draw::contact_height p $y_inner_p]
draw::fet pfet_01v8_hvt $wp_inner $gate_1 $y_inner_p [draw::contact_height p $y_inner_p]
draw::fet pfet_01v8_hvt $wp $gate_x $yp [draw::contact_height p $yp]
draw::fet pfet_01v8_hvt $wp_inner $gate_m $y_inner_p [draw::contact_height p $y_inner_p]

# Rail contacts.  The output stage's source contacts sit closer than licon
# spacing, so each rail keeps one of them, MNX's ground contact clear of m's
# pad and MPM's supply contact.  MNS's ground contact and m_n's drain contact
# drop as low as the li1 rail allows, so that the S pin and m's pad clear
# their li1.
set low_contact [expr {$li_low + $li_end}]
draw::drop_contact ndiff $rail_m $n_bottom $inner_n_top
draw::drop_contact pdiff $rail_x $p_bottom $p_top
foreach x [list $rail_inner $m_n] {
    draw::drop_contact ndiff $x $n_bottom $inner_n_top
    draw::diff_contact ndiff $x $low_contact [expr {$low_contact + $licon}]
}

# S: the inverter's gate with its pad, the run over the s_n pad to MP0's
# gate, and the lane between the pair's gates down to MN1
draw::rect poly [expr {$gate_s - $half_gate}] $inner_n_top [expr {$gate_s + $half_gate}] $inner_p_bottom
draw::poly_contact $pad_s $pad_y
draw::rect poly $pad_s [expr {$pad_y - $half_gate}] $gate_s [expr {$pad_y + $half_gate}]
draw::rect poly [expr {$gate_s - $half_gate}] $s_over_bottom [expr {$gate_0 + $half_gate}] $s_over_top
draw::rect poly [expr {$gate_0 - $half_gate}] $s_bottom [expr {$gate_0 + $half_gate}] $inner_p_bottom
draw::rect poly [expr {$gate_0 - $half_gate}] $s_bottom [expr {$gate_1 + $half_gate}] $s_top
draw::rect poly [expr {$gate_1 - $half_gate}] $inner_n_top [expr {$gate_1 + $half_gate}] $s_top

# s_n from MN0's gate to the near pad and from MP1's gate to the far pad
draw::rect poly [expr {$gate_0 - $half_gate}] $inner_n_top [expr {$gate_0 + $half_gate}] $s_n_low_top
draw::rect poly [expr {$pad_s_n - $pad_width}] $s_n_low_bottom [expr {$gate_0 + $half_gate}] $s_n_low_top
draw::poly_contact $pad_s_n $pad_y
draw::rect poly [expr {$gate_1 - $half_gate}] $s_n_high_bottom [expr {$gate_1 + $half_gate}] $inner_p_bottom
draw::rect poly [expr {$gate_1 - $half_gate}] $s_n_high_bottom [expr {$pad_s_n_far + $half_gate}] $s_n_high_top
draw::rect poly [expr {$pad_s_n_far - $half_gate}] $pad_y [expr {$pad_s_n_far + $half_gate}] $s_n_high_top
draw::poly_contact $pad_s_n_far $pad_y

# Output stage gates and their pads
draw::rect poly [expr {$gate_x - $half_gate}] $n_top [expr {$gate_x + $half_gate}] $p_bottom
draw::poly_contact $pad_m_n $pad_y
draw::rect poly $gate_x [expr {$pad_y - $half_gate}] $pad_m_n [expr {$pad_y + $half_gate}]
draw::rect poly [expr {$gate_m - $half_gate}] $inner_n_top [expr {$gate_m + $half_gate}] $inner_p_bottom
draw::poly_contact $pad_m $pad_y
draw::rect poly $pad_m [expr {$pad_y - $half_gate}] $gate_m [expr {$pad_y + $half_gate}]

# s_n: the inverter's drains, the near pad and the jumper to the far pad
draw::rect locali [expr {$s_n - $li}] $li_low [expr {$s_n + $li}] $li_high
draw::rect locali [expr {$s_n - $li}] $pad_li_bottom [expr {$pad_s_n + $li}] $pad_li_top
draw::rect locali [expr {$pad_s_n_far - $li}] $pad_li_bottom [expr {$pad_s_n_far + $li}] [expr {$s_n_track + $li}]
draw::jumper $s_n_track $s_n $pad_s_n_far

# m: the pair's shared drains and the jumper to MNM's and MPM's pad
draw::rect locali [expr {$m - $li}] $li_low [expr {$m + $li}] $li_high
draw::rect locali [expr {$pad_m - $li}] [expr {$m_track - $li}] [expr {$pad_m + $li}] $pad_li_top
draw::jumper $m_track $m $pad_m

# m_n: the wire at the right edge, and a lane over m's pad to MNX's and
# MPX's pad
set m_n_bottom [expr {$pad_li_top + $li_space}]
set m_n_top [expr {$m_n_bottom + 2.0 * $li}]
draw::rect locali $m_n_left $li_low [expr {$m_n_left + 2.0 * $li}] $li_high
draw::rect locali [expr {$pad_m_n - $li}] $m_n_bottom [expr {$m_n_left + 2.0 * $li}] $m_n_top
draw::rect locali [expr {$pad_m_n - $li}] $pad_li_bottom [expr {$pad_m_n + $li}] $m_n_top

# Supply contacts to the rails
foreach {x y} [list $rail_inner [expr {$low_contact + $licon / 2.0}] $rail_x $yn] {
    draw::rect locali [expr {$x - $li}] 0 [expr {$x + $li}] $y
}
foreach x [list $rail_inner $rail_m] {
    draw::rect locali [expr {$x - $li}] $y_inner_p [expr {$x + $li}] $height
}

# Pin wires.  A0, A1 and X widen to an li1 track above and below the pads
# beside them.  A1 widens from its step, so that the step joins it at full
# li1 width.
set a0_clear_bottom [expr {$pad_li_bottom - $li_space}]
set a0_clear_top [expr {$pad_li_top + $li_space}]
set far_clear_bottom $a0_clear_bottom
set far_clear_top [expr {$s_n_track + $li + $li_space}]
set a1_left [expr {min($a1_track - $li, $a1_step)}]
foreach {x left bottom top} [list $a0 [expr {$a0_track - $li}] $a0_clear_bottom $a0_clear_top \
                                 $a1 $a1_left $far_clear_bottom $far_clear_top \
                                 $x_out [expr {$x_track - $li}] $far_clear_bottom $far_clear_top] {
    draw::rect locali $left $li_low [expr {$x + $li}] $bottom
    draw::rect locali $left $top [expr {$x + $li}] $li_high
}
draw::rect locali [expr {$x_out - $li}] $li_low [expr {$x_out + $li}] $li_high

# Labels and pins.  Each label crosses the midline, because a label wholly
# inside one half would leave the body pin there without its port.
draw::net_label s_n locali [expr {$s_n - $li}] $pad_li_bottom [expr {$s_n + $li}] $m_n_top
draw::net_label m locali [expr {$m - $li}] $pad_li_bottom [expr {$m + $li}] $m_n_top
draw::net_label m_n locali $m_n_left $pad_li_bottom [expr {$m_n_left + 2.0 * $li}] $m_n_top
draw::pin S locali [expr {$pin_s - $li}] [expr {$m_track - $li}] [expr {$pad_s + $li}] [expr {$s_n_track + $li}]
draw::pin A0 locali [expr {$a0 - $li}] $li_low [expr {$a0 + $li}] $li_high
draw::pin A1 locali $a1_step $far_clear_bottom [expr {$a1_step + 2.0 * $li}] $far_clear_top
draw::pin X locali [expr {$x_out - $li}] $yn [expr {$x_out + $li}] $yp
draw::rail_pins
