# INV_2 generator: two fingers of INV_1's devices around a shared drain.
#
# One diffusion strip, centred in the cell, holds a source, a gate, Y's
# drain on the middle li1 track, a gate and a source.  A has no column of
# its own: its poly contact sits in the mid-row channel over the left
# source, at INV_1's distance from the edge, and its poly runs on through
# the channel to both gates.  A's pin is the li1 round that contact on the
# left li1 track, between the left source's contacts, which are cut short
# so that the pin spans two met1 tracks.  The sources reach the rails.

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
set offset [draw::contact_offset]
set strip_end [dict get $T contacts strip_end]
set gap [dict get $T cell_diff_gap]
set tracks [dict get $T pin_tracks]

# Columns: a source, a gate, Y, a gate, a source.  The strip starts one
# edge gap in, and then moves right by half of what the sites leave over.
set source_1 [expr {$gap + $strip_end}]
set sites [draw::sites_past [expr {$source_1 + 4.0 * $offset}]]
set spare [expr {$sites * [dict get $T site_width] - 2.0 * $gap - 4.0 * $offset - 2.0 * $strip_end}]
set source_1 [expr {$source_1 + [template::floor_to [expr {$spare / 2.0}] [dict get $T grid]]}]
set gate_1 [expr {$source_1 + $offset}]
set drain [expr {$gate_1 + $offset}]
set gate_2 [expr {$drain + $offset}]
set source_2 [expr {$gate_2 + $offset}]
set pin_a [draw::track 0]
set contact_a [expr {[dict get $T polycon_edge_gap] + $li}]
set a_right [expr {$contact_a + $li}]

# A's pin spans the met1 tracks on either side of its contact.
set contact_y [expr {[dict get $vertical ndiff_top] + [template::value $rules polycon_to_ndiff] + $li}]
set a_low [lindex $tracks [expr {[lsearch -real -sorted -bisect $tracks $contact_y]}]]
set a_high [lindex $tracks [expr {[lsearch -real -sorted -bisect $tracks $contact_y] + 1}]]
set a_bottom [expr {$a_low - $li}]
set a_top [expr {$a_high + $li}]

draw::begin INV_2 $sites logic

foreach gate [list $gate_1 $gate_2] {
    draw::fet nfet_01v8 $wn $gate $yn [draw::contact_height n $yn]
    draw::fet pfet_01v8_hvt $wp $gate $yp [draw::contact_height p $yp]
}

# The left source's contacts keep li1 spacing to A's pin: one licon below
# it, and above it the full contact less its lower end.
set n_bottom [dict get $vertical ndiff_bottom]
set p_bottom [dict get $vertical pdiff_bottom]
set low_top [expr {$a_bottom - $li_space}]
set high_bottom [expr {$a_top + $li_space}]
set p_contact_top [expr {$yp + [draw::contact_height p $yp] / 2.0}]
draw::drop_contact ndiff $source_1 $n_bottom [expr {$n_bottom + $wn}]
draw::diff_contact ndiff $source_1 [expr {$low_top - $li_end - $licon}] [expr {$low_top - $li_end}]
draw::drop_contact pdiff $source_1 $p_bottom [expr {$p_bottom + $wp}]
draw::diff_contact pdiff $source_1 [expr {$high_bottom + $li_end}] $p_contact_top

# Gate poly through the channel, joined at A's contact level
set half_gate [expr {[dict get $T gate_length] / 2.0}]
set channel_bottom [expr {$yn + $wn / 2.0}]
set channel_top [expr {$yp - $wp / 2.0}]
foreach gate [list $gate_1 $gate_2] {
    draw::rect poly [expr {$gate - $half_gate}] $channel_bottom [expr {$gate + $half_gate}] $channel_top
}
draw::poly_contact $contact_a $contact_y
draw::rect poly $contact_a [expr {$contact_y - $half_gate}] $gate_2 [expr {$contact_y + $half_gate}]

# Sources to the rails
draw::rect locali [expr {$source_1 - $li}] 0 [expr {$source_1 + $li}] $low_top
draw::rect locali [expr {$source_1 - $li}] $high_bottom [expr {$source_1 + $li}] $height
draw::rect locali [expr {$source_2 - $li}] 0 [expr {$source_2 + $li}] $yn
draw::rect locali [expr {$source_2 - $li}] $yp [expr {$source_2 + $li}] $height

# Pin strips.  Y runs over every met1 track and widens from its drain to
# the next li1 track.
set low [expr {[lindex $tracks 0] - $li}]
set high [expr {[lindex $tracks end] + $li}]
draw::rect locali [expr {$drain - $li}] $yn [expr {$drain + $li}] $yp
draw::pin A locali [expr {$pin_a - $li}] $a_bottom $a_right $a_top
draw::pin Y locali [expr {$drain - $li}] $low [expr {[draw::track_right $drain] + $li}] $high
draw::rail_pins
