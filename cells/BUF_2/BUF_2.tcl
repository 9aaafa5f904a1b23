# BUF_2 generator: INV_1's pair, then two fingers of it on a_n.
#
# One diffusion strip holds, left to right, a_n, A's gate, the shared supply
# contacts, the second stage's first gate, X, its second gate and the last
# supply contacts.  A's pad sits on its own gate in the mid-row channel, and
# A's pin runs up the middle supply column between short contacts.  a_n's
# drains join on li1 past A's pad at the left edge, and a met1 jumper carries
# a_n over both pins to its pad beside the second gate, right of X's pin.

set rules $template::rules
set vertical [dict get $T vertical]
set wn [dict get $T columns shared nfet_max]
set wp [dict get $T columns shared pfet_max]
set yn [expr {[dict get $vertical ndiff_bottom] + $wn / 2.0}]
set yp [expr {[dict get $vertical pdiff_bottom] + $wp / 2.0}]
set height [dict get $T height]
set site [dict get $T site_width]
set li [expr {[template::value $rules li_width] / 2.0}]
set li_space [template::value $rules li_spacing]
set li_end [template::value $rules li_licon_end]
set licon [template::value $rules licon_size]
set poly_space [template::value $rules poly_spacing]
set half_gate [expr {[dict get $T gate_length] / 2.0}]
set offset [draw::contact_offset]
set strip_end [dict get $T contacts strip_end]
set pad_width [lindex [draw::pad_half] 0]
set tracks [dict get $T pin_tracks]

# Columns.  a_n's wire keeps half the li1 spacing to the side edge and the
# whole spacing to A's pad, and A's pad keeps the poly spacing to the first
# X gate.
set wire_left [expr {$li_space / 2.0}]
set wire_right [expr {$wire_left + 2.0 * $li}]
set gate_a [expr {max([dict get $T cell_diff_gap] + $strip_end + $offset, $wire_right + $li_space + $licon / 2.0)}]
set a_n [expr {$gate_a - $offset}]
set supply [expr {$gate_a + $offset}]
set gate_1 [expr {max($supply + $offset, $gate_a + $pad_width + $poly_space + $half_gate)}]
set x_drain [expr {$gate_1 + $offset}]
set gate_2 [expr {$x_drain + $offset}]
set supply_2 [expr {$gate_2 + $offset}]
set pin_a [draw::track_left $supply]
set x_right [expr {[draw::track_right $x_drain] + $li}]
set pad_n [expr {max($gate_2, $x_right + $li_space + $licon / 2.0)}]
set pad_edge [expr {$pad_n + $licon / 2.0 + [dict get $T polycon_edge_gap]}]
set sites [expr {max([draw::sites_past $supply_2], int(ceil($pad_edge / $site - 1e-6)))}]

draw::begin BUF_2 $sites logic

# Devices.  The second stage's first gate loses its contact on X before
# the second gate is drawn, whose contact at x_drain serves both.
set n_bottom [dict get $vertical ndiff_bottom]
set p_bottom [dict get $vertical pdiff_bottom]
foreach gate [list $gate_a $gate_1 $gate_2] {
    draw::fet nfet_01v8 $wn $gate $yn [draw::contact_height n $yn]
    draw::fet pfet_01v8_hvt $wp $gate $yp [draw::contact_height p $yp]
    if {$gate == $gate_1} {
        draw::drop_contact ndiff $x_drain $n_bottom [expr {$n_bottom + $wn}]
        draw::drop_contact pdiff $x_drain $p_bottom [expr {$p_bottom + $wp}]
    }
}

# Short supply contacts, between which A's pin and a_n's pad pass
set low_top [expr {[lindex $tracks 1] - $li - $li_space}]
set high_bottom [expr {[lindex $tracks 3] + $li + $li_space}]
foreach x [list $supply $supply_2] {
    draw::drop_contact ndiff $x $n_bottom [expr {$n_bottom + $wn}]
    draw::diff_contact ndiff $x [expr {$low_top - $li_end - $licon}] [expr {$low_top - $li_end}]
    draw::drop_contact pdiff $x $p_bottom [expr {$p_bottom + $wp}]
    draw::diff_contact pdiff $x [expr {$high_bottom + $li_end}] [expr {$high_bottom + $li_end + $licon}]
}

# A's pad li1 covers the two lower pin tracks whole, because the LEF holds
# li1 as horizontal strips and a via landing counts only inside one strip.
# a_n's contacts are shortened to keep the li1 spacing to it.
set pad_y [expr {[dict get $vertical ndiff_top] + [template::value $rules polycon_to_ndiff] + $licon / 2.0}]
set pad_li_bottom [expr {[lindex $tracks 1] - $li}]
set pad_li_top [expr {[lindex $tracks 2] + $li}]
set contact_low [expr {[dict get $T li_rail_limit] + $li_end}]
set contact_high [expr {$height - $contact_low}]
draw::drop_contact ndiff $a_n $n_bottom [expr {$n_bottom + $wn}]
draw::diff_contact ndiff $a_n $contact_low [expr {$pad_li_bottom - $li_space - $li_end}]
draw::drop_contact pdiff $a_n $p_bottom [expr {$p_bottom + $wp}]
draw::diff_contact pdiff $a_n [expr {$pad_li_top + $li_space + $li_end}] $contact_high

# Gate poly through the channel, A's pad on its gate, and a_n's pad beside
# the second gate with the poly to both X gates
set channel_bottom [expr {$yn + $wn / 2.0}]
set channel_top [expr {$yp - $wp / 2.0}]
foreach gate [list $gate_a $gate_1 $gate_2] {
    draw::rect poly [expr {$gate - $half_gate}] $channel_bottom [expr {$gate + $half_gate}] $channel_top
}
draw::poly_contact $gate_a $pad_y
draw::poly_contact $pad_n $pad_y
draw::rect poly [expr {$gate_1 - $half_gate}] [expr {$pad_y - $half_gate}] $pad_n [expr {$pad_y + $half_gate}]

# Supplies to the rails
foreach x [list $supply $supply_2] {
    draw::rect locali [expr {$x - $li}] 0 [expr {$x + $li}] $low_top
    draw::rect locali [expr {$x - $li}] $high_bottom [expr {$x + $li}] $height
}

# a_n: the wire between its drains, and the jumper from its upper drain to
# its pad
set jumper_y [lindex $tracks 3]
draw::rect locali $wire_left [expr {$contact_low - $li_end}] $wire_right [expr {$contact_high + $li_end}]
draw::rect locali [expr {$pad_n - $li}] $pad_li_bottom [expr {$pad_n + $li}] [expr {$jumper_y + $li}]
draw::jumper $jumper_y $a_n $pad_n
draw::net_label a_n locali $wire_left $pad_li_bottom $wire_right $pad_li_top

# Pins: A from its pad up the middle supply column, X from its drains to
# the next li1 track
set low [expr {[lindex $tracks 0] - $li}]
set high [expr {[lindex $tracks end] + $li}]
draw::rect locali [expr {$gate_a - $li}] $pad_li_bottom [expr {$pin_a + $li}] $pad_li_top
draw::rect locali [expr {$x_drain - $li}] $yn [expr {$x_drain + $li}] $yp
draw::pin A locali [expr {$pin_a - $li}] [expr {[lindex $tracks 1] - $li}] [expr {$pin_a + $li}] [expr {[lindex $tracks 3] + $li}]
draw::pin X locali [expr {$x_drain - $li}] $low $x_right $high
draw::rail_pins
