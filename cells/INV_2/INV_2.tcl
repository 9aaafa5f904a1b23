# INV_2 generator: two fingers of INV_1's devices around a shared drain.
#
# A enters on the left li1 track through a poly contact in the mid-row
# channel, whose poly runs on through the channel to both gates.  Y is the
# shared drain, and the two sources reach the rails.

set vertical [dict get $T vertical]
set wn [dict get $T columns shared nfet_max]
set wp [dict get $T columns shared pfet_max]
set yn [expr {[dict get $vertical ndiff_bottom] + $wn / 2.0}]
set yp [expr {[dict get $vertical pdiff_bottom] + $wp / 2.0}]
set height [dict get $T height]
set li [expr {[template::value $template::rules li_width] / 2.0}]
set li_space [template::value $template::rules li_spacing]
set offset [draw::contact_offset]

# Columns: A's contact, a source, a gate, Y, a gate, a source
set pin_a [draw::track 0]
set contact_a [expr {[dict get $T polycon_edge_gap] + $li}]
set a_right [expr {$contact_a + $li}]
set source_1 [expr {$a_right + $li_space + $li}]
set gate_1 [expr {$source_1 + $offset}]
set drain [expr {$gate_1 + $offset}]
set gate_2 [expr {$drain + $offset}]
set source_2 [expr {$gate_2 + $offset}]
set sites [draw::sites_past $source_2]

draw::begin INV_2 $sites logic

foreach gate [list $gate_1 $gate_2] {
    draw::fet nfet_01v8 $wn $gate $yn [draw::contact_height n $yn]
    draw::fet pfet_01v8_hvt $wp $gate $yp [draw::contact_height p $yp]
}

# Gate poly through the channel, joined at A's contact level
set half_gate [expr {[dict get $T gate_length] / 2.0}]
set channel_bottom [expr {$yn + $wn / 2.0}]
set channel_top [expr {$yp - $wp / 2.0}]
foreach gate [list $gate_1 $gate_2] {
    draw::rect poly [expr {$gate - $half_gate}] $channel_bottom [expr {$gate + $half_gate}] $channel_top
}
set contact_y [expr {[dict get $vertical ndiff_top] + [template::value $template::rules polycon_to_ndiff] + $li}]
draw::poly_contact $contact_a $contact_y
draw::rect poly $contact_a [expr {$contact_y - $half_gate}] $gate_2 [expr {$contact_y + $half_gate}]

# Sources to the rails
foreach source [list $source_1 $source_2] {
    draw::rect locali [expr {$source - $li}] 0 [expr {$source + $li}] $yn
    draw::rect locali [expr {$source - $li}] $yp [expr {$source + $li}] $height
}

# Pin strips over the met1 tracks.  Y widens from its drain to the next li1 track.
set tracks [dict get $T pin_tracks]
set low [expr {[lindex $tracks 0] - $li}]
set high [expr {[lindex $tracks end] + $li}]
draw::rect locali [expr {$drain - $li}] $yn [expr {$drain + $li}] $yp
draw::pin A locali [expr {$pin_a - $li}] $low $a_right $high
draw::pin Y locali [expr {$drain - $li}] $low [expr {[draw::track_right $drain] + $li}] $high
draw::rail_pins
