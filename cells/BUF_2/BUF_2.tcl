# BUF_2 generator: INV_1's pair, then two fingers of it on a_n.
#
# One diffusion strip holds a_n, A's gate, the shared supply contacts, the
# second stage's gates and X, and the last supply contacts.  A enters on the
# left li1 track as in INV_1.  a_n crosses the channel on li1 to a pad on the
# second stage's first gate, which keeps the poly spacing to A's gate, so X
# stands a little further from that gate.  The last supply contacts are
# short, so that X's pin reaches the next li1 track over three met1 tracks.

set rules $template::rules
set vertical [dict get $T vertical]
set wn [dict get $T columns shared nfet_max]
set wp [dict get $T columns shared pfet_max]
set yn [expr {[dict get $vertical ndiff_bottom] + $wn / 2.0}]
set yp [expr {[dict get $vertical pdiff_bottom] + $wp / 2.0}]
set height [dict get $T height]
set li [expr {[template::value $rules li_width] / 2.0}]
set li_space [template::value $rules li_spacing]
set li_end [template::value $rules li_licon_end]
set licon [template::value $rules licon_size]
set poly_space [template::value $rules poly_spacing]
set half_gate [expr {[dict get $T gate_length] / 2.0}]
set offset [draw::contact_offset]
lassign [draw::pad_half] pad_width pad_height
set tracks [dict get $T pin_tracks]

# Columns
set pin_a [draw::track 0]
set contact_a [expr {[dict get $T polycon_edge_gap] + $li}]
set a_right [expr {$contact_a + $li}]
set a_n [expr {$a_right + $li_space + $li}]
set gate_a [expr {$a_n + $offset}]
set supply [expr {$gate_a + $offset}]
set gate_1 [expr {$supply + $offset}]
set pad_n [expr {$gate_a + $half_gate + $poly_space + $pad_width}]
set x_drain [expr {max($gate_1 + $offset, $pad_n + 2.0 * $li + $li_space)}]
set gate_2 [expr {$x_drain + $offset}]
set supply_2 [expr {$gate_2 + $offset}]
set x_right [expr {[draw::track_right $x_drain] + $li}]
set sites [draw::sites_past $supply_2]

draw::begin BUF_2 $sites logic

# Devices.  The second stage's first gate loses its contact on X before
# the second gate is drawn, whose contact at x_drain serves both.
set n_bottom [dict get $vertical ndiff_bottom]
set p_bottom [dict get $vertical pdiff_bottom]
foreach gate [list $gate_a $gate_1 $gate_2] {
    draw::fet nfet_01v8 $wn $gate $yn [draw::contact_height n $yn]
    draw::fet pfet_01v8_hvt $wp $gate $yp [draw::contact_height p $yp]
    if {$gate == $gate_1} {
        draw::drop_contact ndiff [expr {$gate_1 + $offset}] $n_bottom [expr {$n_bottom + $wn}]
        draw::drop_contact pdiff [expr {$gate_1 + $offset}] $p_bottom [expr {$p_bottom + $wp}]
    }
}

# Short supply contacts: both at the right end, where X's pin passes
# between them, and the middle one's ground contact, which a_n's wire passes
set low_top [expr {[lindex $tracks 1] - $li - $li_space}]
set high_bottom [expr {[lindex $tracks 3] + $li + $li_space}]
foreach x [list $supply $supply_2] {
    draw::drop_contact ndiff $x $n_bottom [expr {$n_bottom + $wn}]
    draw::diff_contact ndiff $x [expr {$low_top - $li_end - $licon}] [expr {$low_top - $li_end}]
}
draw::drop_contact pdiff $supply_2 $p_bottom [expr {$p_bottom + $wp}]
draw::diff_contact pdiff $supply_2 [expr {$high_bottom + $li_end}] [expr {$high_bottom + $li_end + $licon}]

# Gate poly through the channel; A's contact and the stub to its gate, and
# a_n's pad on the first gate of the second stage with the poly to the second
set channel_bottom [expr {$yn + $wn / 2.0}]
set channel_top [expr {$yp - $wp / 2.0}]
foreach gate [list $gate_a $gate_1 $gate_2] {
    draw::rect poly [expr {$gate - $half_gate}] $channel_bottom [expr {$gate + $half_gate}] $channel_top
}
set pad_y [expr {[dict get $vertical ndiff_top] + [template::value $rules polycon_to_ndiff] + $li}]
draw::poly_contact $contact_a $pad_y
draw::rect poly $contact_a [expr {$pad_y - $half_gate}] $gate_a [expr {$pad_y + $half_gate}]
draw::poly_contact $pad_n $pad_y
draw::rect poly $pad_n [expr {$pad_y - $half_gate}] $gate_2 [expr {$pad_y + $half_gate}]

# Supplies to the rails
foreach x [list $supply $supply_2] {
    draw::rect locali [expr {$x - $li}] 0 [expr {$x + $li}] $low_top
}
draw::rect locali [expr {$supply - $li}] $yp [expr {$supply + $li}] $height
draw::rect locali [expr {$supply_2 - $li}] $high_bottom [expr {$supply_2 + $li}] $height

# a_n: its drains, and the wire across the channel to its pad
set pad_li_bottom [expr {$pad_y - $licon / 2.0 - $li_end}]
set pad_li_top [expr {$pad_y + $licon / 2.0 + $li_end}]
draw::rect locali [expr {$a_n - $li}] $yn [expr {$a_n + $li}] $yp
draw::rect locali [expr {$a_n - $li}] $pad_li_bottom [expr {$pad_n + $li}] $pad_li_top
draw::net_label a_n locali [expr {$a_n - $li}] $pad_li_bottom [expr {$a_n + $li}] $yp

# Pins: A as in INV_1, X from its drains to the next li1 track between the
# short supply contacts
set low [expr {[lindex $tracks 0] - $li}]
set high [expr {[lindex $tracks end] + $li}]
draw::rect locali [expr {$x_drain - $li}] $yn [expr {$x_drain + $li}] $yp
draw::pin A locali [expr {$pin_a - $li}] $low $a_right $high
draw::pin X locali [expr {$x_drain - $li}] [expr {[lindex $tracks 1] - $li}] $x_right [expr {[lindex $tracks 3] + $li}]
draw::rail_pins
