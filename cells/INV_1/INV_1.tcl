# INV_1 generator: one nfet and one pfet on a shared gate.
#
# A enters on the left li1 track through a poly contact in the mid-row
# channel, and Y leaves on the right li1 track.  Both pins span every met1
# track between the rails.

set vertical [dict get $T vertical]
set wn [dict get $T columns shared nfet_max]
set wp [dict get $T columns shared pfet_max]
set yn [expr {[dict get $vertical ndiff_bottom] + $wn / 2.0}]
set yp [expr {[dict get $vertical pdiff_bottom] + $wp / 2.0}]
set height [dict get $T height]
set li [expr {[template::value $template::rules li_width] / 2.0}]
set li_space [template::value $template::rules li_spacing]

draw::begin INV_1 3 logic

# Gate column
set pin_a [draw::track 0]
set pin_y [draw::track 2]
set contact_a [expr {[dict get $T polycon_edge_gap] + $li}]
set a_right [expr {$contact_a + $li}]
set source [expr {$a_right + $li_space + $li}]
set gate [expr {$source + [draw::contact_offset]}]
set drain [expr {$gate + [draw::contact_offset]}]

draw::fet nfet_01v8 $wn $gate $yn [draw::contact_height n $yn]
draw::fet pfet_01v8_hvt $wp $gate $yp [draw::contact_height p $yp]

# Gate poly through the channel, and out to A's contact
set half_gate [expr {[dict get $T gate_length] / 2.0}]
set channel_bottom [expr {$yn + $wn / 2.0}]
set channel_top [expr {$yp - $wp / 2.0}]
draw::rect poly [expr {$gate - $half_gate}] $channel_bottom [expr {$gate + $half_gate}] $channel_top
set contact_y [expr {[dict get $vertical ndiff_top] + [template::value $template::rules polycon_to_ndiff] + $li}]
draw::poly_contact $contact_a $contact_y
draw::rect poly $contact_a [expr {$contact_y - $half_gate}] $gate [expr {$contact_y + $half_gate}]

# Sources to the rails
draw::rect locali [expr {$source - $li}] 0 [expr {$source + $li}] $yn
draw::rect locali [expr {$source - $li}] $yp [expr {$source + $li}] $height

# Pin strips over the met1 tracks
set tracks [dict get $T pin_tracks]
set low [expr {[lindex $tracks 0] - $li}]
set high [expr {[lindex $tracks end] + $li}]
draw::rect locali [expr {$drain - $li}] $yn [expr {$drain + $li}] $yp
draw::pin A locali [expr {$pin_a - $li}] $low $a_right $high
draw::pin Y locali [expr {$drain - $li}] $low [expr {$pin_y + $li}] $high
draw::rail_pins
